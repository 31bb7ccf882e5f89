Autonul datasheet
=================

Autonul is a variable-gain difference amplifier for the front end of an
integrated Hall-effect current sensor on SKY130, and it removes its own
op-amp offset at start-up. A two-stage Miller op-amp sits in a tapped
res_high_po feedback network with gains of 4, 8, 16 and 32, and its output
is referred to the 0.70 V reference REF.

After reset release a successive-approximation state machine trims the
op-amp's input offset, MSB first. The correction comes from a twelve-stage
M/3M sub-binary PMOS current ladder whose two collectors feed two PMOS
compensation mirrors, and these inject their currents into the op-amp's
first-stage drains. A clocked StrongARM comparator watches the output while
the op-amp runs in open loop, so the comparator's own offset is divided by
the op-amp's gain. The detection and compensation scheme follows
*Methodology for the Digital Calibration of Analog Circuits and Systems
Using Sub-binary Radix DACs* (sections II to VI).

The IP runs from 1.62 to 1.98 V and from -40 to 125 C on the kit's 1.8 V
devices.

Block diagram
-------------

::

                 +------------------------- fbnet (2 x 100 kOhm res_high_po) ----------------+
      INP ---+---| P string INP..REF              taps PT4..PT32, NT4..NT32    N string INN..OUT |--- OUT
      INN ---+   +---------------------------------------+-----------------------------------+
                                                          |
                    G1 G0, CAL, AZ ---> inswitch (lvt NMOS switches, gain decode)
                                                          | AP  AM
                                                   +------+------+
                          IBIAS (10 uA) ---------->|    opamp    |-------------------+------> OUT
                                                   |  D1     D2  |                   |
                                                   +--+------+---+                   |
                                               IA     ^      ^    IB            comparator <-- REF
                                              compmirror (lvt PMOS, 1:1)             | Q
                                                      ^      ^                       v
                                               MA     |      |    MB          sar_cal (d_cosim)
                                              collectors (NMOS diodes LA, LB)   CLK, RST_N in
                                                      ^      ^                 TRIM[11:0], DONE out
                                               LA     |      |    LB                 |
                               VBP (4 uA) ----> ladder (12 x M/3M, pfet_01v8) <-- trimdrive <--+

The op-amp, compensation mirrors, ladder and collectors are drawn in Magic.
Every other block is a hand-written schematic, and sar_cal is SystemVerilog.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - Supply, 1.62 to 1.98 V.
   * - VSS
     - ground
     - Ground and substrate.
   * - INP
     - analog input
     - Non-inverting input. The P string of the feedback network runs from INP to REF.
   * - INN
     - analog input
     - Inverting input. The N string runs from INN to OUT.
   * - REF
     - analog input
     - 0.70 V reference. OUT is referred to it, the comparator compares OUT with it, and it
       is the Hall plate's common mode.
   * - OUT
     - analog output
     - Amplifier output, OUT - REF = G (INP - INN).
   * - IBIAS
     - bias input
     - A 10 uA current must be sunk from this pin. A local mirror sets the op-amp tail,
       the second-stage load and the ladder current from it.
   * - G1, G0
     - digital input
     - Gain select, static (see the gain table).
   * - CLK
     - digital input
     - Calibration clock, 20 kHz. It can be stopped after DONE.
   * - RST_N
     - digital input
     - Active-low reset. Its release starts a calibration.
   * - DONE
     - digital output
     - Asserted when the search has ended and the amplifier is in normal mode.
   * - TRIM0 to TRIM11
     - digital output
     - Trim code readback, TRIM11 is the MSB. Code 0 gives the most negative correction
       and 4095 the most positive.

.. list-table::
   :header-rows: 1

   * - G1
     - G0
     - Gain
   * - 0
     - 0
     - 4
   * - 0
     - 1
     - 8
   * - 1
     - 0
     - 16
   * - 1
     - 1
     - 32

The tap for gain G lies at N/(G + 1) from the input end of each string, and
the resistance of the source counts in that distance. With the 2 kOhm plate
the gain-32 tap lies about 2 kOhm from the input, so the gain at 32 depends
on the plate resistance. The design estimate in *Autonul architecture*
(section Signal path) is about 6% of gain for a 20% change in plate
resistance. This has not been simulated.

The gain at each setting is measured by the closed bench at 10 Hz, from the
Hall plate model to OUT, at every corner and temperature. Project rows hold
each within 15% of nominal, which leaves room for the plate's fixed 1 kOhm
against the corner spread of res_high_po and still catches a wrong tap, a
factor of 2:

.. begin gains

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Setting 4
     - Setting 8
     - Setting 16
     - Setting 32
   * - tt
     - -40
     - 3.98359
     - 7.94388
     - 15.7952
     - 31.2766
   * - tt
     - 27
     - 3.99174
     - 7.97199
     - 15.888
     - 31.5657
   * - tt
     - 125
     - 4.00876
     - 8.0293
     - 16.0752
     - 32.147
   * - ss_cold
     - -40
     - 4.00834
     - 8.03166
     - 16.1197
     - 32.5062
   * - ss_cold
     - 27
     - 4.01561
     - 8.05767
     - 16.2079
     - 32.7899
   * - ss_cold
     - 125
     - 4.03162
     - 8.11289
     - 16.3927
     - 33.3841
   * - ff_hot
     - -40
     - 3.94808
     - 7.81848
     - 15.3431
     - 29.6505
   * - ff_hot
     - 27
     - 3.95686
     - 7.84826
     - 15.4394
     - 29.9399
   * - ff_hot
     - 125
     - 3.97444
     - 7.90569
     - 15.6201
     - 30.4694

.. end gains

Every offset at gain 32 in this datasheet is divided by the gain that the
calib bench measures in the same run with a 1 mV input step, held by a
project row within 15% of 32:

.. begin calib_gains

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal
     - Samples
     - Least of samples
     - Greatest of samples
   * - tt
     - 31.558
     - 8
     - 31.0348
     - 31.9957
   * - ss_cold
     - 32.4953
     - none
     -
     -
   * - ff_hot
     - 30.4436
     - none
     -
     -

.. end calib_gains

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply, VDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - Reference, REF
     -
     - 0.70
     -
     - V
   * - Bias current sunk from IBIAS
     -
     - 10
     -
     - uA
   * - Clock, CLK
     -
     - 20
     -
     - kHz
   * - Load on OUT, to VSS
     -
     - 10 pF parallel 20 kOhm
     -
     -
   * - Source
     -
     - Hall plate, bridge of four 2 kOhm resistors
     -
     -

The testbenches feed REF through 100 Ohm and CLK through 1 kOhm with 5 ns
edges. The plate's bias contacts sit at REF + 0.2 V and REF - 0.2 V, so both
sense contacts rest at REF. The limits are held at three corners, and the
benches that sweep temperature also run -40, 27 and 125 C at each of them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - res_high_po and MIM
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 125 C
     - low

Mismatch samples run at their corner's own supply and temperature, with
fixed seeds. The other pairings that the ranges allow are recorded in
*Crossing runs*.

Electrical characteristics
--------------------------

Every transistor bench simulates the opamp, compmirror, ladder and
collectors as extracted from their layouts (capacitance only), and
trimdrive, fbnet, inswitch, comparator and digbuf as schematics. The Status
column calls this the extracted core. Rows from the real-number model, the
logic bench and the OpenROAD flow name that source instead.

The wording and limits of the rows are those of the signoff configuration,
which holds the specification's limits unchanged. The noise row keeps the
specification's wording, although its bench runs on the extracted core too.
A row with no limit has no worst value, so its Least and Greatest columns
apply.

.. begin run

The tables come from the whole run ``signoff run signoff/autonul.toml`` of
2026-12-24. Benches that this run did not simulate are listed as not run.

.. end run

.. begin characteristics

.. list-table::
   :header-rows: 1
   :widths: 34 9 8 7 12 8 8 14

   * - Characteristic
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - Offset after calibration, gain 32, inputs at REF through the Hall plate model, typical corner (whole circuit)
     - at most 200
     - 27.112
     - uV
     - tt
     - 27.112
     - 27.112
     - met, extracted core
   * - Offset after calibration, gain 32, inputs at REF through the Hall plate model (whole circuit, extracted core)
     - at most 200
     - 51.518
     - uV
     - ff_hot
     - 0.57547
     - 51.518
     - met, extracted core
   * - Done flag after reset release (whole circuit)
     - at most 1.5
     - 1.315
     - ms
     - tt
     - 1.315
     - 1.315
     - met, extracted core
   * - Offset after calibration for every mismatch sample (model fed each sample's transistor offset, gain, pole, weights and comparator offset)
     - at most 200
     - 45.846
     - uV
     - tt sample 6
     - 0.718
     - 45.846
     - met, model
   * - Model offset after calibration against the whole circuit at the same corner
     - at most 60
     - 4.5442
     - uV
     - ff_hot
     - 1.3515
     - 4.5442
     - met, model against the extracted core
   * - Correction range, half span, input-referred
     - at least 10
     - 19.027
     - mV
     - ss_cold temp=-40
     - 19.027
     - 29.966
     - met, extracted core
   * - Distance from zero to the nearer end of the correction window, every sample
     - at least 0
     - 15.639
     - mV
     - ss_cold sample 14
     - 15.639
     - 31.594
     - met, extracted core
   * - Largest gap between sorted correction values, input-referred
     - at most 80
     - 54.624
     - uV
     - ff_hot temp=27
     - 38.43
     - 54.624
     - met, extracted core
   * - Largest gap between sorted correction values, every sample
     - at most 80
     - 55.33
     - uV
     - tt sample 17
     - 34.573
     - 55.33
     - met, extracted core
   * - Closed-loop -3 dB bandwidth at gain 32 into 10 pF parallel 20 kOhm (extracted core)
     - at least 200
     - 247.22
     - kHz
     - ss_cold temp=125
     - 247.22
     - 461.8
     - met, extracted core
   * - Phase margin of the op-amp as unity-gain follower into 10 pF parallel 20 kOhm (extracted core)
     - at least 50
     - 67.165
     - deg
     - ff_hot temp=125
     - 67.165
     - 86.173
     - met, extracted core
   * - Phase margin of the closed-loop amplifier at each gain setting into 10 pF parallel 20 kOhm
     - at least 50
     - 73.489
     - deg
     - ff_hot gain=4 temp=125
     - 73.489
     - 90.314
     - met, extracted core
   * - Supply current with the clock stopped, after calibration
     - at most 0.3
     - 0.19637
     - mA
     - tt
     - 0.19637
     - 0.19637
     - met, extracted core
   * - Input-referred noise at 10 kHz, gain 32, from .noise on the schematic (an estimate: ngspice has no periodic noise analysis)
     - at most 35
     - 48.789
     - nV/rtHz
     - ff_hot
     - 34.497
     - 48.789
     - missed, extracted core (stretch)
   * - Failed checks of the self-checking Icarus bench of the calibration state machine against the model
     - at most 0
     - 0
     -
     - tt
     - 0
     - 0
     - met, logic bench
   * - Unknown outputs of the calibration state machine after reset in Icarus
     - at most 0
     - 0
     -
     - tt
     - 0
     - 0
     - met, logic bench
   * - DRC, routing and antenna violations of the calibration logic after the stock OpenROAD flow
     - at most 0
     - 0
     -
     - tt
     - 0
     - 0
     - met, flow
   * - Worst setup slack of the routed calibration logic at slow and fast corners with a 5% derate
     - at least 0
     - 14997
     - ns
     - tt
     - 14997
     - 14997
     - met, flow
   * - Worst hold slack of the routed calibration logic at slow and fast corners with a 5% derate
     - at least 0
     - 0.233
     - ns
     - tt
     - 0.233
     - 0.233
     - met, flow
   * - Worst offset change at -40 and 125 C with the code held from a 27 C calibration, every sample (op-amp as follower through the reset switches); the specification asks for the figure and sets no limit
     - no limit
     - 57.358
     - uV
     - tt sample 1
     - 17.811
     - 314.05
     - measured, extracted core (stretch)
   * - Offset after calibration, gain 32, inputs at REF through the Hall plate model, every mismatch sample at the typical corner (whole circuit)
     - at most 200
     - 46.308
     - uV
     - tt sample 6
     - 13.269
     - 46.308
     - met, extracted core
   * - Model offset after calibration against the whole circuit, every mismatch sample at the typical corner
     - at most 60
     - 4.0752
     - uV
     - tt sample 3
     - 0.9765
     - 4.0752
     - met, model against the extracted core
   * - Closed-loop gain at setting 4, from the Hall plate model to OUT at 10 Hz, within 15% of nominal
     - at least 3.4, at most 4.6
     - 3.9481
     -
     - ff_hot temp=-40
     - 3.9481
     - 4.0316
     - met, extracted core
   * - Closed-loop gain at setting 8, from the Hall plate model to OUT at 10 Hz, within 15% of nominal
     - at least 6.8, at most 9.2
     - 7.8185
     -
     - ff_hot temp=-40
     - 7.8185
     - 8.1129
     - met, extracted core
   * - Closed-loop gain at setting 16, from the Hall plate model to OUT at 10 Hz, within 15% of nominal
     - at least 13.6, at most 18.4
     - 15.343
     -
     - ff_hot temp=-40
     - 15.343
     - 16.393
     - met, extracted core
   * - Closed-loop gain at setting 32, from the Hall plate model to OUT at 10 Hz, within 15% of nominal
     - at least 27.2, at most 36.8
     - 29.651
     -
     - ff_hot temp=-40
     - 29.651
     - 33.384
     - met, extracted core
   * - Gain that the calibration run measures with its 1 mV step, within 15% of 32; every gain-32 row divides by it
     - at least 27.2, at most 36.8
     - 30.444
     -
     - ff_hot
     - 30.444
     - 32.495
     - met, extracted core
   * - Time from the comparator's decision to the clock edge that samples it, worst of the twelve decisions
     - at least 20
     - 24.974
     - us
     - ss_cold
     - 24.974
     - 24.987
     - met, extracted core
   * - Model offset at the whole circuit's final code less the whole circuit's offset
     - at least -60, at most 60
     - 4.5442
     - uV
     - ff_hot
     - 1.3515
     - 4.5442
     - met, model against the extracted core
   * - Model offset at the whole circuit's final code less the whole circuit's offset, every mismatch sample at the typical corner
     - at least -60, at most 60
     - 4.0752
     - uV
     - tt sample 3
     - -0.9765
     - 4.0752
     - met, model against the extracted core
   * - Whole circuit's follower offset at code 0 less the model's v0, evidence that the block runs draw the whole circuit's values
     - at least -20, at most 20
     - 1.6094
     - uV
     - tt
     - 0.015406
     - 1.6094
     - met, model against the extracted core
   * - Whole circuit's follower offset at code 0 less the model's v0, every mismatch sample at the typical corner
     - at least -20, at most 20
     - 1.6332
     - uV
     - tt sample 4
     - 1.5445
     - 1.6332
     - met, model against the extracted core
   * - Worst difference between the model and the block runs at check codes beside the calibrated codes (2211, 2688), as a fraction of the LSB weight w0
     - at most 0.5
     - 0.098614
     -
     - ss_cold
     - 0.066328
     - 0.098614
     - met, model
   * - Offset after calibration in the model, mismatch samples 1 to 3 at the typical corner
     - at most 200
     - 23.493
     - uV
     - tt sample 1
     - 9.1938
     - 23.493
     - met, model

.. end characteristics

Calibration
-----------

The calibration switches put the op-amp in one of three modes:

.. list-table::
   :header-rows: 1

   * - CAL
     - AZ
     - Tap switches
     - AP (op-amp +)
     - AM (op-amp -)
     - Mode
   * - 1
     - 1
     - open
     - REF
     - OUT
     - unity-gain reset
   * - 1
     - 0
     - open
     - REF
     - REF
     - open-loop detection
   * - 0
     - x
     - G1 G0 taps
     - P tap
     - N tap
     - amplifier

The sequence after reset release is:

- RST_N is synchronised in two flip-flops.
- Each bit takes two clocks. In the reset clock its trial value is set on
  TRIM[11:0] and the follower settles. In the detection clock the output runs
  away from REF by the residual offset times the op-amp's 25 us gain.
- STROBE rises at the falling clock edge, 25 us into detection, and the
  comparator decides on that edge.
- At the next rising clock edge the bit is cleared if OUT > REF.
- DONE is asserted 26 clocks after the first rising edge after release. At
  20 kHz this is 1.30 to 1.35 ms after reset release, depending on where the
  release falls in the clock period.
- DONE sets CAL = 0, and the code stays on TRIM[11:0].

The supply current row of the electrical characteristics is measured with
the clock stopped after DONE. A new calibration needs a new reset. Note that the search keeps a bit only when the output stays at or
below REF, so the residual that it leaves lies below zero, within one search
window and the comparator's input-referred offset.

Offset before and after trim
----------------------------

The offset before trim is the trim bench's untrimmed_mv. The bench holds the
op-amp as a follower through the reset switches and reads its input-referred
offset at codes 0 and 4095, and untrimmed_mv is the middle of the two, which
is the offset that the trim must remove from the centre of its window.

The offset after trim is offset_signed_uv, the output offset at gain 32 read
100 us after DONE and divided by the gain that the same run measures with a
1 mV input step. The calib bench runs the whole circuit with the logic in
d_cosim. The model bench runs block simulations at the same corner or sample
and then the real-number model with the same sar_cal RTL.

Offset before trim in mV, nominal at each temperature and over the mismatch
samples:

.. begin before_trim

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal, -40 C
     - Nominal, 27 C
     - Nominal, 125 C
     - Samples
     - Least of samples
     - Greatest of samples
   * - tt
     - -0.5300
     - -0.5246
     - -0.5381
     - 30
     - -2.1830
     - 1.2536
   * - ss_cold
     - -0.5958
     - -0.6218
     - -0.6305
     - 30
     - -2.2158
     - 1.2244
   * - ff_hot
     - -0.4024
     - -0.3885
     - -0.4138
     - 30
     - -2.1092
     - 1.3586

.. end before_trim

Offset after trim in uV, signed:

.. begin after_trim

.. list-table::
   :header-rows: 1

   * - Corner
     - Bench
     - Source
     - Nominal
     - Samples
     - Least of samples
     - Greatest of samples
   * - tt
     - calib
     - extracted core
     - -27.112
     - 8
     - -46.3077
     - -13.269
   * - tt
     - model
     - model
     - -24.173
     - 30
     - -45.8462
     - 5.8224
   * - ss_cold
     - calib
     - extracted core
     - -0.575468
     - none
     -
     -
   * - ss_cold
     - model
     - model
     - 0.776
     - none
     -
     -
   * - ff_hot
     - calib
     - extracted core
     - -51.5182
     - none
     -
     -
   * - ff_hot
     - model
     - model
     - -46.974
     - none
     -
     -

.. end after_trim

Each mismatch sample at tt:

.. begin typical_samples

.. list-table::
   :header-rows: 1

   * - Sample
     - Before trim (mV), trim
     - After trim (uV), calib
     - After trim (uV), model
   * - 1
     - -0.4351
     - -22.5162
     - -23.4927
   * - 2
     - 0.2277
     - -18.6588
     - -17.3174
   * - 3
     - -0.2629
     - -13.269
     - -9.1938
   * - 4
     - -0.6053
     - -16.7704
     - -15.2679
   * - 5
     - 0.8136
     - -34.0706
     - -32.3054
   * - 6
     - -0.1318
     - -46.3077
     - -45.8462
   * - 7
     - 1.2536
     - -16.3947
     - -13.0637
   * - 8
     - -0.3403
     - -22.4536
     - -9.0347
   * - 9
     - -0.5835
     - not run
     - -10.7819
   * - 10
     - -0.2109
     - not run
     - -16.6585
   * - 11
     - -0.4131
     - not run
     - 5.8224
   * - 12
     - -0.1964
     - not run
     - -14.7811
   * - 13
     - -1.1677
     - not run
     - -2.7128
   * - 14
     - -2.1830
     - not run
     - -15.3413
   * - 15
     - -1.0591
     - not run
     - -40.2367
   * - 16
     - -1.1099
     - not run
     - -35.1958
   * - 17
     - 0.4322
     - not run
     - -25.4075
   * - 18
     - 0.5223
     - not run
     - -31.7844
   * - 19
     - -0.1408
     - not run
     - -35.7855
   * - 20
     - -0.2162
     - not run
     - -0.718
   * - 21
     - -0.3281
     - not run
     - -22.8071
   * - 22
     - 0.5960
     - not run
     - -35.0757
   * - 23
     - -0.4833
     - not run
     - -34.5961
   * - 24
     - -0.9502
     - not run
     - -7.6427
   * - 25
     - 0.1438
     - not run
     - -10.978
   * - 26
     - 0.0468
     - not run
     - -7.8911
   * - 27
     - -0.5690
     - not run
     - -18.9308
   * - 28
     - -0.8952
     - not run
     - -26.3905
   * - 29
     - -0.7822
     - not run
     - -15.4263
   * - 30
     - 0.6874
     - not run
     - -14.2934

.. end typical_samples

Drift after a 27 C calibration
------------------------------

The drift bench chooses each mismatch sample's code at 27 C, with the
follower's own offset sign standing in for the comparator, and holds that
code. It then reads the follower's offset at -40 and 125 C. The ladder
current is set by the bias reference while gm1 falls with temperature, so a
code set at 27 C moves the offset by a share of its correction. The
specification asks for this figure and sets no limit. Background
recalibration against drift is later work.

.. begin drift_summary

.. list-table::
   :header-rows: 1

   * - Figure (uV)
     - Least
     - Sample
     - Greatest
     - Sample
   * - Change at -40 C
     - -302.916
     - 14
     - 273.616
     - 7
   * - Change at 125 C
     - -309.001
     - 7
     - 314.053
     - 14
   * - Worst change
     - 17.8114
     - 12
     - 314.053
     - 14

.. end drift_summary

.. begin drift_samples

.. list-table::
   :header-rows: 1

   * - Sample
     - Code
     - Offset magnitude at 27 C (uV)
     - Change at -40 C (uV)
     - Change at 125 C (uV)
     - Worst (uV)
   * - 1
     - 2246
     - 21.8242
     - -57.3578
     - 10.1305
     - 57.3578
   * - 2
     - 2209
     - 18.0943
     - 64.0257
     - -106.57
     - 106.57
   * - 3
     - 2225
     - 12.8554
     - -9.4845
     - -59.3583
     - 59.3583
   * - 4
     - 2306
     - 16.2557
     - -34.2294
     - 14.5831
     - 34.2294
   * - 5
     - 2176
     - 33.012
     - 244.06
     - -295.268
     - 295.268
   * - 6
     - 2217
     - 0.174479
     - 32.4599
     - -65.5484
     - 65.5484
   * - 7
     - 2130
     - 15.8904
     - 273.616
     - -309.001
     - 309.001
   * - 8
     - 2244
     - 21.7581
     - -27.2464
     - 7.983
     - 27.2464
   * - 9
     - 2250
     - 12.7857
     - -81.2717
     - 49.2522
     - 81.2717
   * - 10
     - 2225
     - 25.0216
     - -0.3637
     - -31.8709
     - 31.8709
   * - 11
     - 2243
     - 1.90387
     - -10.7177
     - -22.9182
     - 22.9182
   * - 12
     - 2242
     - 15.5202
     - -1.6206
     - -17.8114
     - 17.8114
   * - 13
     - 2339
     - 3.33276
     - -203.891
     - 174.874
     - 203.891
   * - 14
     - 2385
     - 21.9152
     - -302.916
     - 314.053
     - 314.053
   * - 15
     - 2320
     - 40.1683
     - -92.7967
     - 63.6646
     - 92.7967
   * - 16
     - 2320
     - 35.6775
     - -90.4705
     - 50.4158
     - 90.4705
   * - 17
     - 2194
     - 28.8536
     - 87.5493
     - -135.635
     - 135.635
   * - 18
     - 2185
     - 33.0476
     - 122.216
     - -192.264
     - 192.264
   * - 19
     - 2217
     - 36.3374
     - -7.4835
     - -45.0446
     - 45.0446
   * - 20
     - 2240
     - 1.83242
     - 31.6628
     - -29.9761
     - 31.6628
   * - 21
     - 2240
     - 23.5018
     - 25.9687
     - -71.162
     - 71.162
   * - 22
     - 2186
     - 36.938
     - 153.803
     - -201.171
     - 201.171
   * - 23
     - 2304
     - 35.7632
     - -41.1907
     - 39.1965
     - 41.1907
   * - 24
     - 2314
     - 8.41585
     - -122.856
     - 41.0681
     - 122.856
   * - 25
     - 2213
     - 9.61635
     - 75.3813
     - -94.6927
     - 94.6927
   * - 26
     - 2211
     - 8.88116
     - 71.2026
     - -99.8788
     - 99.8788
   * - 27
     - 2249
     - 12.5936
     - -56.7424
     - 13.1923
     - 56.7424
   * - 28
     - 2313
     - 29.8535
     - -99.6265
     - 81.6663
     - 99.6265
   * - 29
     - 2310
     - 17.456
     - -81.6878
     - 48.2427
     - 81.6878
   * - 30
     - 2182
     - 15.6783
     - 176.295
     - -239.481
     - 239.481

.. end drift_samples

Noise
-----

The noise is input-referred at 10 kHz and gain 32, from .noise on the
amplifier in normal mode at each corner, without the comparator and the
logic. ngspice has no periodic noise analysis and its devices are silent in
transient, so the figure is an estimate. The contributors are grouped by
device from the densities that .noise writes, and they add as powers.

In the whole run named above, the specification's stretch limit of
35 nV/rtHz is missed. The stretch row gates nothing, and it stands as an
open item.

.. begin noise

.. list-table::
   :header-rows: 1

   * - Contributor (nV/rtHz)
     - tt
     - ss_cold
     - ff_hot
   * - Total, input-referred
     - 41.0731
     - 34.4969
     - 48.7888
   * - Input pair
     - 15.642
     - 13.312
     - 18.645
   * - NMOS load
     - 20.537
     - 15.865
     - 26.611
   * - Load degeneration
     - 8.774
     - 6.698
     - 11.173
   * - Second stage
     - 0.590
     - 0.540
     - 0.842
   * - Bias mirror
     - 0.634
     - 0.596
     - 0.880
   * - Tap and calibration switches
     - 3.408
     - 4.560
     - 3.564
   * - Feedback network
     - 8.450
     - 7.790
     - 9.292
   * - Hall plate, REF source and load
     - 5.757
     - 5.073
     - 6.626
   * - Trim path (drivers, ladder, collectors, mirrors)
     - 28.752
     - 24.666
     - 32.485
   * - Other devices
     - 0.000
     - 0.000
     - 0.001

.. end noise

Plots
-----

.. begin plots

.. figure:: plot_calibration.png
   :width: 100%

   Calibration transient at tt, gain 32, inputs at REF through the Hall
   plate model. OUT - REF is drawn on a scale that is linear within 1 mV and
   logarithmic beyond, and the code is read from TRIM[11:0] at VDD/2. The 1
   mV input step at 1.5 ms measures the gain. Whole circuit on the extracted
   core, from the whole run ``signoff run signoff/autonul.toml`` of
   2026-12-24.

.. figure:: plot_correction.png
   :width: 100%

   Correction values near zero at tt, 27 C, as sums of the single-bit
   weights of the trim bench, sorted. The legend gives the largest gap
   inside the whole correction window. Extracted core, from the whole run
   ``signoff run signoff/autonul.toml`` of 2026-12-24.

.. figure:: plot_closed_loop.png
   :width: 100%

   Closed-loop response at each gain setting at tt, 27 C, into 10 pF
   parallel 20 kOhm, from a differential signal at the Hall plate's sense
   contacts. Extracted core, from the whole run ``signoff run
   signoff/autonul.toml`` of 2026-12-24.

.. figure:: plot_record.png
   :width: 100%

   Offsets after calibration of the normal draw of the model's 1000-offset
   record, with the specification's limit. Model, from ``make record`` of
   2026-12-24.

.. end plots

Layout
------

The drawn blocks, from ``make layout``, with the pictures drawn by
doc/layout_png.py:

.. figure:: layout_opamp.png
   :width: 100%

   opamp: the lvt input pair in a common-centroid array with dummies, the
   NMOS load, the second stage and the MIM compensation capacitor.

.. figure:: layout_compmirror.png
   :width: 100%

   compmirror: the two lvt PMOS mirrors interdigitated in one row.

.. figure:: layout_ladder.png
   :width: 100%

   ladder: the M/3M stages and the terminator as an array of identical
   units inside a ring of dummies, with the input source beside it.

.. figure:: layout_collectors.png
   :width: 100%

   collectors: the NMOS collector diodes and their outputs in one row.

Regenerating
------------

After a whole run (``signoff run signoff/autonul.toml``) and ``make record``:

::

    make datasheet

This runs doc/datasheet.py, which fills the tables from
build/signoff/autonul/spec, and doc/plots.py, which draws the plots from the
same run and the record. Both stop with an error when a file, a figure or a
line that they need is missing or cannot be read.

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
                 VBP -> gmref -> VBT (2.8 uA) -> ladder (12 x M/3M, pfet_01v8) <-- trimdrive <--+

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
     - 3.98281
     - 7.94079
     - 15.7829
     - 31.2287
   * - tt
     - 27
     - 3.99077
     - 7.96783
     - 15.8709
     - 31.4975
   * - tt
     - 125
     - 4.00725
     - 8.02041
     - 16.034
     - 31.9712
   * - ss_cold
     - -40
     - 4.00765
     - 8.02864
     - 16.107
     - 32.454
   * - ss_cold
     - 27
     - 4.01469
     - 8.05369
     - 16.1913
     - 32.7208
   * - ss_cold
     - 125
     - 4.03105
     - 8.10795
     - 16.3672
     - 33.2673
   * - ff_hot
     - -40
     - 3.94728
     - 7.81539
     - 15.3313
     - 29.6068
   * - ff_hot
     - 27
     - 3.95555
     - 7.84312
     - 15.4196
     - 29.8658
   * - ff_hot
     - 125
     - 3.96708
     - 7.87913
     - 15.5216
     - 30.1061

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
     - 31.4865
     - 8
     - 30.9812
     - 31.9294
   * - ss_cold
     - 32.4403
     - none
     -
     -
   * - ff_hot
     - 30.0805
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
collectors as extracted from their layouts (capacitance only), and gmref,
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
     - 13.333
     - uV
     - tt
     - 13.333
     - 13.333
     - met, extracted core
   * - Offset after calibration, gain 32, inputs at REF through the Hall plate model (whole circuit, extracted core)
     - at most 200
     - 13.333
     - uV
     - tt
     - 0.23736
     - 13.333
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
     - 41.321
     - uV
     - tt sample 29
     - 0.9262
     - 41.321
     - met, model
   * - Model offset after calibration against the whole circuit at the same corner
     - at most 60
     - 0.82605
     - uV
     - ff_hot
     - 0.61346
     - 0.82605
     - met, model against the extracted core
   * - Correction range, half span, input-referred
     - at least 10
     - 14.825
     - mV
     - ss_cold temp=-40
     - 14.825
     - 17.771
     - met, extracted core
   * - Distance from zero to the nearer end of the correction window, every sample
     - at least 0
     - 9.8335
     - mV
     - ss_cold sample 3
     - 9.8335
     - 19.09
     - met, extracted core
   * - Largest gap between sorted correction values, input-referred
     - at most 80
     - 35.708
     - uV
     - ff_hot temp=27
     - 29.652
     - 35.708
     - met, extracted core
   * - Largest gap between sorted correction values, every sample
     - at most 80
     - 38.462
     - uV
     - tt sample 24
     - 22.089
     - 38.462
     - met, extracted core
   * - Closed-loop -3 dB bandwidth at gain 32 into 10 pF parallel 20 kOhm (extracted core)
     - at least 200
     - 246.47
     - kHz
     - ss_cold temp=125
     - 246.47
     - 464.13
     - met, extracted core
   * - Phase margin of the op-amp as unity-gain follower into 10 pF parallel 20 kOhm (extracted core)
     - at least 50
     - 62.66
     - deg
     - ff_hot temp=125
     - 62.66
     - 80.946
     - met, extracted core
   * - Phase margin of the closed-loop amplifier at each gain setting into 10 pF parallel 20 kOhm
     - at least 50
     - 71.643
     - deg
     - ff_hot gain=4 temp=-40
     - 71.643
     - 90.438
     - met, extracted core
   * - Supply current with the clock stopped, after calibration
     - at most 0.3
     - 0.20097
     - mA
     - tt
     - 0.20097
     - 0.20097
     - met, extracted core
   * - Input-referred noise at 10 kHz, gain 32, from .noise on the schematic (an estimate: ngspice has no periodic noise analysis)
     - at most 35
     - 34.716
     - nV/rtHz
     - ff_hot
     - 24.313
     - 34.716
     - met, extracted core (stretch)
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
   * - Worst offset change at -40 and 125 C with the code held from a 27 C calibration, every mismatch sample at the typical corner (op-amp as follower through the reset switches)
     - at most 100
     - 178.38
     - uV
     - tt sample 4
     - 14.819
     - 178.38
     - missed, extracted core (stretch)
   * - Worst offset change at -40 and 125 C with the code held from a 27 C calibration, nominal circuit at the slow and fast corners
     - at most 100
     - 58.973
     - uV
     - ff_hot
     - 32.107
     - 58.973
     - met, extracted core
   * - Offset after calibration, gain 32, inputs at REF through the Hall plate model, every mismatch sample at the typical corner (whole circuit)
     - at most 200
     - 36.102
     - uV
     - tt sample 2
     - 3.4141
     - 36.102
     - met, extracted core
   * - Model offset after calibration against the whole circuit, every mismatch sample at the typical corner
     - at most 60
     - 4.0066
     - uV
     - tt sample 4
     - 0.8024
     - 4.0066
     - met, model against the extracted core
   * - Closed-loop gain at setting 4, from the Hall plate model to OUT at 10 Hz, within 15% of nominal
     - at least 3.4, at most 4.6
     - 3.9473
     -
     - ff_hot temp=-40
     - 3.9473
     - 4.031
     - met, extracted core
   * - Closed-loop gain at setting 8, from the Hall plate model to OUT at 10 Hz, within 15% of nominal
     - at least 6.8, at most 9.2
     - 7.8154
     -
     - ff_hot temp=-40
     - 7.8154
     - 8.108
     - met, extracted core
   * - Closed-loop gain at setting 16, from the Hall plate model to OUT at 10 Hz, within 15% of nominal
     - at least 13.6, at most 18.4
     - 15.331
     -
     - ff_hot temp=-40
     - 15.331
     - 16.367
     - met, extracted core
   * - Closed-loop gain at setting 32, from the Hall plate model to OUT at 10 Hz, within 15% of nominal
     - at least 27.2, at most 36.8
     - 29.607
     -
     - ff_hot temp=-40
     - 29.607
     - 33.267
     - met, extracted core
   * - Gain that the calibration run measures with its 1 mV step, within 15% of 32; every gain-32 row divides by it
     - at least 27.2, at most 36.8
     - 30.081
     -
     - ff_hot
     - 30.081
     - 32.44
     - met, extracted core
   * - Time from the comparator's decision to the clock edge that samples it, worst of the twelve decisions
     - at least 20
     - 24.971
     - us
     - ss_cold
     - 24.971
     - 24.987
     - met, extracted core
   * - Model offset at the whole circuit's final code less the whole circuit's offset
     - at least -60, at most 60
     - -0.82605
     - uV
     - ff_hot
     - -0.82605
     - 0.721
     - met, model against the extracted core
   * - Model offset at the whole circuit's final code less the whole circuit's offset, every mismatch sample at the typical corner
     - at least -60, at most 60
     - -4.0066
     - uV
     - tt sample 4
     - -4.0066
     - 2.7492
     - met, model against the extracted core
   * - Whole circuit's follower offset at code 0 less the model's v0, evidence that the block runs draw the whole circuit's values
     - at least -20, at most 20
     - 0.68212
     - uV
     - tt
     - 0.24191
     - 0.68212
     - met, model against the extracted core
   * - Whole circuit's follower offset at code 0 less the model's v0, every mismatch sample at the typical corner
     - at least -20, at most 20
     - 0.65294
     - uV
     - tt sample 3
     - 0.6282
     - 0.65294
     - met, model against the extracted core
   * - Worst difference between the model and the block runs at check codes beside the calibrated codes (2211, 2688), as a fraction of the LSB weight w0
     - at most 0.5
     - 0.074748
     -
     - ss_cold
     - 0.0288
     - 0.074748
     - met, model
   * - Offset after calibration in the model, mismatch samples 1 to 3 at the typical corner
     - at most 200
     - 35.299
     - uV
     - tt sample 2
     - 3.1955
     - 35.299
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
     - -0.6435
     - -0.5606
     - -0.5225
     - 30
     - -2.3462
     - 0.7522
   * - ss_cold
     - -0.7734
     - -0.7234
     - -0.6851
     - 30
     - -2.5762
     - 0.5207
   * - ff_hot
     - -0.4408
     - -0.3413
     - -0.2317
     - 30
     - -2.0267
     - 1.1652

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
     - -13.3327
     - 8
     - -36.1015
     - -3.41406
   * - tt
     - model
     - model
     - -12.6117
     - 30
     - -41.3206
     - 4.8068
   * - ss_cold
     - calib
     - extracted core
     - -0.237359
     - none
     -
     -
   * - ss_cold
     - model
     - model
     - 0.3761
     - none
     -
     -
   * - ff_hot
     - calib
     - extracted core
     - -4.52785
     - none
     -
     -
   * - ff_hot
     - model
     - model
     - -5.3539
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
     - 0.0570
     - -5.7605
     - -3.1955
   * - 2
     - -0.5273
     - -36.1015
     - -35.2991
   * - 3
     - -1.2052
     - -17.1878
     - -14.4386
   * - 4
     - -1.8145
     - -3.41406
     - -7.4207
   * - 5
     - -0.4481
     - -4.63362
     - -2.9482
   * - 6
     - -1.4240
     - -8.69773
     - -3.9287
   * - 7
     - 0.2994
     - -12.1448
     - -12.2138
   * - 8
     - -0.3048
     - -14.8369
     - -15.2979
   * - 9
     - -0.1616
     - not run
     - -24.5449
   * - 10
     - -2.3462
     - not run
     - -19.5216
   * - 11
     - -0.7321
     - not run
     - -2.7844
   * - 12
     - -0.1245
     - not run
     - -14.1106
   * - 13
     - -1.0883
     - not run
     - -22.5187
   * - 14
     - -0.5618
     - not run
     - -16.6553
   * - 15
     - -1.9093
     - not run
     - -8.3444
   * - 16
     - -1.0287
     - not run
     - -14.6997
   * - 17
     - -0.8278
     - not run
     - -13.8439
   * - 18
     - -1.9626
     - not run
     - -28.0347
   * - 19
     - -0.9328
     - not run
     - -33.0378
   * - 20
     - 0.7522
     - not run
     - -33.6216
   * - 21
     - 0.0138
     - not run
     - 4.8068
   * - 22
     - -1.2525
     - not run
     - 4.2662
   * - 23
     - -2.2992
     - not run
     - -0.9262
   * - 24
     - -1.8912
     - not run
     - -6.7731
   * - 25
     - 0.1520
     - not run
     - -5.0386
   * - 26
     - -0.2911
     - not run
     - -26.1927
   * - 27
     - -0.7573
     - not run
     - -8.979
   * - 28
     - -0.3164
     - not run
     - -13.6055
   * - 29
     - -0.2047
     - not run
     - -41.3206
   * - 30
     - 0.1515
     - not run
     - -29.4461

.. end typical_samples

Correction span and gmref
-------------------------

The correction in volts is the ladder's current difference divided by gm1.
gmref biases the ladder from a replica of one pair unit of the op-amp, with
its tail at the input pair's current density and its gates 1/34 of REF
apart, so the ladder current follows gm1 over process, supply and
temperature and the half span stays near 16 mV. The replica's own offset
scales the span of each mismatch sample, which the trim_cover row absorbs.
The trim bench prints the half span, the ladder bias at code 0 (the current
of gmref's PMOS diode, which the ladder source mirrors), gmref's supply
current and the current that its divider draws from REF.

.. begin span

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - Half span (mV)
     - Ladder bias (uA)
     - gmref supply (uA)
     - Divider from REF (uA)
   * - tt
     - -40
     - 15.8084
     - 3.19062
     - 9.04167
     - 0.846635
   * - tt
     - 27
     - 16.3416
     - 2.76861
     - 8.67368
     - 0.822891
   * - tt
     - 125
     - 17.0298
     - 2.4643
     - 8.43344
     - 0.775981
   * - ss_cold
     - -40
     - 14.8255
     - 3.16751
     - 8.91889
     - 0.755662
   * - ss_cold
     - 27
     - 15.4894
     - 2.77019
     - 8.61911
     - 0.734467
   * - ss_cold
     - 125
     - 16.2797
     - 2.47339
     - 8.40465
     - 0.692591
   * - ff_hot
     - -40
     - 16.7668
     - 3.16595
     - 9.04499
     - 0.97708
   * - ff_hot
     - 27
     - 17.1789
     - 2.74627
     - 8.67495
     - 0.949689
   * - ff_hot
     - 125
     - 17.7715
     - 2.44394
     - 8.43341
     - 0.895571

.. end span

gmref needs no start-up circuit, because its tail hangs from VBP like the
op-amp's. The calib bench ramps the supply in 10 us and the supply bench in
50 us, and both print the time until VBT stays within 5 mV of its value at
DONE, measured up to the reset release at 60 us:

.. begin gmref_startup

.. list-table::
   :header-rows: 1

   * - Corner
     - Bench
     - Supply ramp (us)
     - Least (us)
     - Greatest (us)
   * - tt
     - calib
     - 10
     - 9.97402
     - 9.97402
   * - tt
     - supply
     - 50
     - 49.8623
     - 49.8623
   * - ss_cold
     - calib
     - 10
     - 9.97107
     - 9.97107
   * - ff_hot
     - calib
     - 10
     - 9.97664
     - 9.97664

.. end gmref_startup

Drift after a 27 C calibration
------------------------------

The drift bench chooses the code at 27 C, with the follower's own offset
sign standing in for the comparator, and holds that code. It then reads the
follower's offset at -40 and 125 C. A project row holds the worst change to
100 uV over the 30 mismatch samples at tt and on the nominal circuit at
ss_cold and ff_hot. What remains is the untrimmed offset times the span's
residual change with temperature, and the op-amp's own offset drift, which
follows the difference between the load's diode node D1 and the second
stage's gate D2. In the whole run named above the nominal circuit holds the
limit at ss_cold and ff_hot, and 4 of the 30 samples at tt exceed it, so the
samples' row is a stretch row listed as open. The plot of the drift against
the untrimmed offset is under Plots. Background recalibration against drift
is later work.

.. begin drift_summary

.. list-table::
   :header-rows: 1

   * - Figure (uV)
     - Least
     - Sample
     - Greatest
     - Sample
   * - Change at -40 C
     - -178.377
     - 4
     - 54.6884
     - 21
   * - Change at 125 C
     - -123.242
     - 21
     - 145.841
     - 4
   * - Worst change
     - 14.8194
     - 26
     - 178.377
     - 4

.. end drift_summary

.. begin drift_samples

.. list-table::
   :header-rows: 1

   * - Corner
     - Sample
     - Untrimmed offset (mV)
     - Code
     - Offset magnitude at 27 C (uV)
     - Change at -40 C (uV)
     - Change at 125 C (uV)
     - Worst (uV)
   * - ff_hot
     - nominal
     - -0.3413
     - 2248
     - 21.214
     - -54.2803
     - 58.9733
     - 58.9733
   * - ss_cold
     - nominal
     - -0.7234
     - 2325
     - 3.62633
     - -32.1066
     - 13.8407
     - 32.1066
   * - tt
     - 1
     - 0.0570
     - 2216
     - 5.63206
     - -46.9224
     - -13.4939
     - 46.9224
   * - tt
     - 2
     - -0.5273
     - 2306
     - 7.30698
     - 10.8829
     - -50.9946
     - 50.9946
   * - tt
     - 3
     - -1.2052
     - 2386
     - 16.7703
     - -84.6967
     - 66.0151
     - 84.6967
   * - tt
     - 4
     - -1.8145
     - 2437
     - 3.34496
     - -178.377
     - 145.841
     - 178.377
   * - tt
     - 5
     - -0.4481
     - 2310
     - 4.57235
     - -40.6641
     - 10.3647
     - 40.6641
   * - tt
     - 6
     - -1.4240
     - 2380
     - 8.42699
     - -72.494
     - 33.9022
     - 72.494
   * - tt
     - 7
     - 0.2994
     - 2197
     - 11.8161
     - -40.1806
     - -14.0824
     - 40.1806
   * - tt
     - 8
     - -0.3048
     - 2244
     - 14.4421
     - 5.74697
     - -23.272
     - 23.272
   * - tt
     - 9
     - -0.1616
     - 2241
     - 19.4869
     - -66.5679
     - -16.8337
     - 66.5679
   * - tt
     - 10
     - -2.3462
     - 2442
     - 27.8263
     - -89.2467
     - 58.2625
     - 89.2467
   * - tt
     - 11
     - -0.7321
     - 2337
     - 2.73274
     - -71.0165
     - 45.0039
     - 71.0165
   * - tt
     - 12
     - -0.1245
     - 2225
     - 21.6983
     - -50.0022
     - -30.5119
     - 50.0022
   * - tt
     - 13
     - -1.0883
     - 2328
     - 23.773
     - -49.5683
     - -19.2619
     - 49.5683
   * - tt
     - 14
     - -0.5618
     - 2249
     - 19.8385
     - -4.7269
     - -47.9274
     - 47.9274
   * - tt
     - 15
     - -1.9093
     - 2401
     - 11.3844
     - -30.2297
     - 16.9704
     - 30.2297
   * - tt
     - 16
     - -1.0287
     - 2354
     - 15.8815
     - -152.535
     - 100.022
     - 152.535
   * - tt
     - 17
     - -0.8278
     - 2338
     - 14.9427
     - 28.3325
     - -23.2554
     - 28.3325
   * - tt
     - 18
     - -1.9626
     - 2440
     - 10.8575
     - -126.199
     - 75.2134
     - 126.199
   * - tt
     - 19
     - -0.9328
     - 2341
     - 5.79084
     - -80.6901
     - 58.7815
     - 80.6901
   * - tt
     - 20
     - 0.7522
     - 2145
     - 1.19781
     - 27.9639
     - -75.91
     - 75.91
   * - tt
     - 21
     - 0.0138
     - 2216
     - 27.8101
     - 54.6884
     - -123.242
     - 123.242
   * - tt
     - 22
     - -1.2525
     - 2373
     - 0.483755
     - -69.3425
     - 38.3659
     - 69.3425
   * - tt
     - 23
     - -2.2992
     - 2566
     - 1.81936
     - -67.6147
     - 56.6085
     - 67.6147
   * - tt
     - 24
     - -1.8912
     - 2389
     - 6.26185
     - -82.249
     - 37.2501
     - 82.249
   * - tt
     - 25
     - 0.1520
     - 2211
     - 6.55354
     - -76.2647
     - 0.68869
     - 76.2647
   * - tt
     - 26
     - -0.2911
     - 2306
     - 26.2376
     - -2.9171
     - -14.8194
     - 14.8194
   * - tt
     - 27
     - -0.7573
     - 2338
     - 8.74808
     - -72.5924
     - 4.67138
     - 72.5924
   * - tt
     - 28
     - -0.3164
     - 2312
     - 12.7619
     - -59.2843
     - 44.8657
     - 59.2843
   * - tt
     - 29
     - -0.2047
     - 2243
     - 11.1081
     - -18.9005
     - -36.7101
     - 36.7101
   * - tt
     - 30
     - 0.1515
     - 2210
     - 29.9952
     - -43.8584
     - -31.1581
     - 43.8584

.. end drift_samples

Noise
-----

The noise is input-referred at 10 kHz and gain 32, from .noise on the
amplifier in normal mode at each corner, without the comparator and the
logic. ngspice has no periodic noise analysis and its devices are silent in
transient, so the figure is an estimate. The contributors are grouped by
device from the densities that .noise writes, and they add as powers.

In the whole run named above the specification's stretch limit of
35 nV/rtHz is met at every corner, by 0.3 nV/rtHz at ff_hot. The load's
12 kOhm degeneration, the 40/4 collector units and gmref's lower ladder
current brought ff_hot down from 48.8 nV/rtHz. The collectors and
compensation mirrors now run in weak inversion at 1.2 to 1.6 uA a side, where
their channel noise follows the current and not the device area, so the trim
path's share falls only with the ladder current.

.. begin noise

.. list-table::
   :header-rows: 1

   * - Contributor (nV/rtHz)
     - tt
     - ss_cold
     - ff_hot
   * - Total, input-referred
     - 28.6849
     - 24.3131
     - 34.716
   * - Input pair
     - 15.582
     - 13.283
     - 18.476
   * - NMOS load
     - 14.373
     - 10.946
     - 19.113
   * - Load degeneration
     - 7.676
     - 5.777
     - 10.012
   * - Second stage
     - 0.886
     - 0.803
     - 1.666
   * - Bias mirror
     - 0.906
     - 0.854
     - 1.605
   * - Tap and calibration switches
     - 3.407
     - 4.557
     - 3.564
   * - Feedback network
     - 8.449
     - 7.789
     - 9.291
   * - Hall plate, REF source and load
     - 5.756
     - 5.073
     - 6.625
   * - Trim path (drivers, ladder, collectors, mirrors)
     - 14.028
     - 12.368
     - 15.811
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

.. figure:: plot_startup.png
   :width: 100%

   Supply ramp and gmref's output VBT in the calibration transient at tt.
   VBT is up well before the reset release, and later trim edges kick it for
   a few microseconds. Whole circuit on the extracted core, from the whole
   run ``signoff run signoff/autonul.toml`` of 2026-12-24.

.. figure:: plot_drift.png
   :width: 100%

   Offset change at -40 and 125 C with the code held from a 27 C
   calibration, against the untrimmed offset of the same mismatch sample at
   tt (30 samples). Extracted core, from the whole run ``signoff run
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
   NMOS load over its 12 kOhm degeneration resistors, the second stage on
   straps of its own and the MIM compensation capacitor with its bottom
   plate on OUT.

.. figure:: layout_compmirror.png
   :width: 100%

   compmirror: the two lvt PMOS mirrors interdigitated in one row.

.. figure:: layout_ladder.png
   :width: 100%

   ladder: the M/3M stages and the terminator as an array of identical
   units inside a ring of dummies, with the input source beside it.

.. figure:: layout_collectors.png
   :width: 100%

   collectors: the 40/4 NMOS collector diodes and their outputs in one row.

Regenerating
------------

After a whole run (``signoff run signoff/autonul.toml``) and ``make record``:

::

    make datasheet

This runs doc/datasheet.py, which fills the tables from
build/signoff/autonul/spec, and doc/plots.py, which draws the plots from the
same run and the record. Both stop with an error when a file, a figure or a
line that they need is missing or cannot be read.

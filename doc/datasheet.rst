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

Every analog block is a hand-written schematic drawn in Magic, and sar_cal
is SystemVerilog. The top level is not drawn; its route capacitors come from
a floorplan of the drawn blocks.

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
     - 3.98205
     - 7.93689
     - 15.767
     - 31.1879
   * - tt
     - 27
     - 3.99127
     - 7.96816
     - 15.8665
     - 31.4772
   * - tt
     - 125
     - 4.0103
     - 8.02936
     - 16.0533
     - 31.9943
   * - ss_cold
     - -40
     - 4.0062
     - 8.02217
     - 16.0802
     - 32.3653
   * - ss_cold
     - 27
     - 4.01455
     - 8.05162
     - 16.1767
     - 32.6551
   * - ss_cold
     - 125
     - 4.03353
     - 8.11484
     - 16.3779
     - 33.2504
   * - ff_hot
     - -40
     - 3.94687
     - 7.81297
     - 15.3239
     - 29.6119
   * - ff_hot
     - 27
     - 3.95636
     - 7.84474
     - 15.4228
     - 29.8884
   * - ff_hot
     - 125
     - 3.97036
     - 7.88895
     - 15.5466
     - 30.1651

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
     - 31.4661
     - 8
     - 31.013
     - 31.7943
   * - ss_cold
     - 32.3517
     - none
     -
     -
   * - ff_hot
     - 30.1397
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

Every transistor bench simulates all ten analog blocks as extracted from
their layouts (capacitance only), with the top level's route capacitors from
the floorplan. The Status column calls this every leaf extracted. Rows from
the real-number model, the logic bench and the OpenROAD flow name that source
instead.

The wording and limits of the rows are those of the signoff configuration,
which holds the specification's limits unchanged. Some rows keep the
specification's wording ("extracted core", "on the schematic"), although
their benches run with every leaf extracted.
A row with no limit has no worst value, so its Least and Greatest columns
apply.

.. begin run

The tables come from the whole run ``signoff run signoff/autonul.toml`` of
2026-12-25. Benches that this run did not simulate are listed as not run.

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
     - 13.31
     - uV
     - tt
     - 13.31
     - 13.31
     - met, every leaf extracted
   * - Offset after calibration, gain 32, inputs at REF through the Hall plate model (whole circuit, extracted core)
     - at most 200
     - 26.507
     - uV
     - ff_hot
     - 0.76967
     - 26.507
     - met, every leaf extracted
   * - Done flag after reset release (whole circuit)
     - at most 1.5
     - 1.315
     - ms
     - tt
     - 1.315
     - 1.315
     - met, every leaf extracted
   * - Offset after calibration for every mismatch sample (model fed each sample's transistor offset, gain, pole, weights and comparator offset)
     - at most 200
     - 20.875
     - uV
     - tt sample 15
     - 0.5949
     - 20.875
     - met, model
   * - Model offset after calibration against the whole circuit at the same corner
     - at most 60
     - 1.7316
     - uV
     - ff_hot
     - 0.55867
     - 1.7316
     - met, model against every leaf extracted
   * - Correction range, half span, input-referred
     - at least 10
     - 14.813
     - mV
     - ss_cold temp=-40
     - 14.813
     - 17.78
     - met, every leaf extracted
   * - Distance from zero to the nearer end of the correction window, every sample
     - at least 0
     - 12.011
     - mV
     - ss_cold sample 2
     - 12.011
     - 18.768
     - met, every leaf extracted
   * - Largest gap between sorted correction values, input-referred
     - at most 80
     - 35.728
     - uV
     - ff_hot temp=27
     - 29.631
     - 35.728
     - met, every leaf extracted
   * - Largest gap between sorted correction values, every sample
     - at most 80
     - 37.45
     - uV
     - tt sample 12
     - 25.853
     - 37.45
     - met, every leaf extracted
   * - Closed-loop -3 dB bandwidth at gain 32 into 10 pF parallel 20 kOhm (extracted core)
     - at least 200
     - 246.53
     - kHz
     - ss_cold temp=125
     - 246.53
     - 464.14
     - met, every leaf extracted
   * - Phase margin of the op-amp as unity-gain follower into 10 pF parallel 20 kOhm (extracted core)
     - at least 50
     - 62.727
     - deg
     - ff_hot temp=125
     - 62.727
     - 80.986
     - met, every leaf extracted
   * - Phase margin of the closed-loop amplifier at each gain setting into 10 pF parallel 20 kOhm
     - at least 50
     - 71.486
     - deg
     - ff_hot gain=4 temp=-40
     - 71.486
     - 90.436
     - met, every leaf extracted
   * - Supply current with the clock stopped, after calibration
     - at most 0.3
     - 0.21869
     - mA
     - tt
     - 0.21869
     - 0.21869
     - met, every leaf extracted
   * - Input-referred noise at 10 kHz, gain 32, from .noise on the schematic (an estimate: ngspice has no periodic noise analysis)
     - at most 35
     - 34.72
     - nV/rtHz
     - ff_hot
     - 24.303
     - 34.72
     - met, every leaf extracted (stretch)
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
     - 122.65
     - uV
     - tt sample 18
     - 10.022
     - 122.65
     - missed, every leaf extracted (stretch)
   * - Worst offset change at -40 and 125 C with the code held from a 27 C calibration, nominal circuit at the slow and fast corners
     - at most 100
     - 58.849
     - uV
     - ff_hot
     - 32.268
     - 58.849
     - met, every leaf extracted
   * - Offset after calibration, gain 32, inputs at REF through the Hall plate model, every mismatch sample at the typical corner (whole circuit)
     - at most 200
     - 16.31
     - uV
     - tt sample 6
     - 1.1088
     - 16.31
     - met, every leaf extracted
   * - Model offset after calibration against the whole circuit, every mismatch sample at the typical corner
     - at most 60
     - 7.2437
     - uV
     - tt sample 2
     - 0.2593
     - 7.2437
     - met, model against every leaf extracted
   * - Closed-loop gain at setting 4, from the Hall plate model to OUT at 10 Hz, within 15% of nominal
     - at least 3.4, at most 4.6
     - 3.9469
     -
     - ff_hot temp=-40
     - 3.9469
     - 4.0335
     - met, every leaf extracted
   * - Closed-loop gain at setting 8, from the Hall plate model to OUT at 10 Hz, within 15% of nominal
     - at least 6.8, at most 9.2
     - 7.813
     -
     - ff_hot temp=-40
     - 7.813
     - 8.1148
     - met, every leaf extracted
   * - Closed-loop gain at setting 16, from the Hall plate model to OUT at 10 Hz, within 15% of nominal
     - at least 13.6, at most 18.4
     - 15.324
     -
     - ff_hot temp=-40
     - 15.324
     - 16.378
     - met, every leaf extracted
   * - Closed-loop gain at setting 32, from the Hall plate model to OUT at 10 Hz, within 15% of nominal
     - at least 27.2, at most 36.8
     - 29.612
     -
     - ff_hot temp=-40
     - 29.612
     - 33.25
     - met, every leaf extracted
   * - Gain that the calibration run measures with its 1 mV step, within 15% of 32; every gain-32 row divides by it
     - at least 27.2, at most 36.8
     - 30.14
     -
     - ff_hot
     - 30.14
     - 32.352
     - met, every leaf extracted
   * - Time from the comparator's decision to the clock edge that samples it, worst of the twelve decisions
     - at least 20
     - 24.972
     - us
     - ss_cold
     - 24.972
     - 24.984
     - met, every leaf extracted
   * - Model offset at the whole circuit's final code less the whole circuit's offset
     - at least -60, at most 60
     - -1.7316
     - uV
     - ff_hot
     - -1.7316
     - 0.7793
     - met, model against every leaf extracted
   * - Model offset at the whole circuit's final code less the whole circuit's offset, every mismatch sample at the typical corner
     - at least -60, at most 60
     - 7.2437
     - uV
     - tt sample 2
     - 0.2593
     - 7.2437
     - met, model against every leaf extracted
   * - Whole circuit's follower offset at code 0 less the model's v0, evidence that the block runs draw the whole circuit's values
     - at least -20, at most 20
     - 1.2108
     - uV
     - ff_hot
     - 0.34401
     - 1.2108
     - met, model against every leaf extracted
   * - Whole circuit's follower offset at code 0 less the model's v0, every mismatch sample at the typical corner
     - at least -20, at most 20
     - 0.76373
     - uV
     - tt sample 3
     - 0.65544
     - 0.76373
     - met, model against every leaf extracted
   * - Worst difference between the model and the block runs at check codes beside the calibrated codes (2211, 2688), as a fraction of the LSB weight w0
     - at most 0.5
     - 0.074685
     -
     - ss_cold
     - 0.0287
     - 0.074685
     - met, model
   * - Offset after calibration in the model, mismatch samples 1 to 3 at the typical corner
     - at most 200
     - 14.199
     - uV
     - tt sample 1
     - 4.7428
     - 14.199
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
     - -0.5226
     - 30
     - -1.7794
     - 0.4751
   * - ss_cold
     - -0.7732
     - -0.7232
     - -0.6850
     - 30
     - -1.9819
     - 0.2459
   * - ff_hot
     - -0.4410
     - -0.3415
     - -0.2319
     - 30
     - -1.4558
     - 0.8614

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
     - every leaf extracted
     - -13.3096
     - 8
     - -16.3098
     - 5.54621
   * - tt
     - model
     - model
     - -12.5303
     - 30
     - -19.8455
     - 20.8752
   * - ss_cold
     - calib
     - every leaf extracted
     - -0.769666
     - none
     -
     -
   * - ss_cold
     - model
     - model
     - -0.211
     - none
     -
     -
   * - ff_hot
     - calib
     - every leaf extracted
     - 26.5066
     - none
     -
     -
   * - ff_hot
     - model
     - model
     - 24.775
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
     - 0.1415
     - -14.4586
     - -14.1993
   * - 2
     - -1.4817
     - -11.9865
     - -4.7428
   * - 3
     - 0.4674
     - -14.5799
     - -13.8966
   * - 4
     - -1.0666
     - -11.018
     - -9.342
   * - 5
     - 0.0796
     - -8.50186
     - 1.4884
   * - 6
     - -1.0275
     - -16.3098
     - 5.8813
   * - 7
     - -0.2353
     - 5.54621
     - 7.7351
   * - 8
     - -1.5319
     - 1.1088
     - 12.6521
   * - 9
     - -1.1151
     - not run
     - -3.4864
   * - 10
     - -1.1109
     - not run
     - -2.1658
   * - 11
     - 0.0219
     - not run
     - -12.3847
   * - 12
     - 0.2816
     - not run
     - -5.9408
   * - 13
     - -0.4936
     - not run
     - 5.6256
   * - 14
     - -1.7794
     - not run
     - -9.122
   * - 15
     - -1.2737
     - not run
     - 20.8752
   * - 16
     - 0.4751
     - not run
     - -9.8481
   * - 17
     - -0.5688
     - not run
     - -7.3893
   * - 18
     - -1.5098
     - not run
     - -11.0839
   * - 19
     - -0.2372
     - not run
     - -7.7562
   * - 20
     - -0.4757
     - not run
     - -9.8293
   * - 21
     - -0.7418
     - not run
     - 9.7839
   * - 22
     - -0.0837
     - not run
     - 6.9682
   * - 23
     - -0.9477
     - not run
     - 6.1982
   * - 24
     - -0.1858
     - not run
     - 14.5662
   * - 25
     - -0.4390
     - not run
     - 9.1923
   * - 26
     - 0.2280
     - not run
     - 0.5949
   * - 27
     - 0.3481
     - not run
     - -19.8455
   * - 28
     - 0.4277
     - not run
     - -1.7215
   * - 29
     - -0.8293
     - not run
     - -13.9844
   * - 30
     - -0.3736
     - not run
     - -10.2074

.. end typical_samples

Correction span and gmref
-------------------------

The correction in volts is the ladder's current difference divided by gm1.
gmref biases the ladder from a replica of four pair units a side of the
op-amp, with its tail at the input pair's current density and its gates 1/34 of REF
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
     - 15.8094
     - 3.10069
     - 26.5939
     - 0.801399
   * - tt
     - 27
     - 16.3426
     - 2.713
     - 26.3882
     - 0.778904
   * - tt
     - 125
     - 17.0309
     - 2.44976
     - 26.3404
     - 0.734464
   * - ss_cold
     - -40
     - 14.8126
     - 3.01901
     - 25.9926
     - 0.715281
   * - ss_cold
     - 27
     - 15.4806
     - 2.67348
     - 26.0158
     - 0.6952
   * - ss_cold
     - 125
     - 16.2725
     - 2.4288
     - 26.0738
     - 0.65553
   * - ff_hot
     - -40
     - 16.7788
     - 3.12238
     - 26.8648
     - 0.924895
   * - ff_hot
     - 27
     - 17.1884
     - 2.72526
     - 26.6129
     - 0.898943
   * - ff_hot
     - 125
     - 17.7802
     - 2.45586
     - 26.5279
     - 0.847673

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
     - 9.97596
     - 9.97596
   * - tt
     - supply
     - 50
     - 49.8643
     - 49.8643
   * - ss_cold
     - calib
     - 10
     - 9.97253
     - 9.97253
   * - ff_hot
     - calib
     - 10
     - 9.9791
     - 9.9791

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
     - -122.653
     - 18
     - 24.3993
     - 26
   * - Change at 125 C
     - -60.3935
     - 26
     - 74.1005
     - 18
   * - Worst change
     - 10.0217
     - 13
     - 122.653
     - 18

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
     - -0.3415
     - 2248
     - 21.1225
     - -54.2409
     - 58.8493
     - 58.8493
   * - ss_cold
     - nominal
     - -0.7232
     - 2325
     - 3.94999
     - -32.2684
     - 13.9505
     - 32.2684
   * - tt
     - 1
     - 0.1415
     - 2212
     - 14.0628
     - 0.2345
     - -37.1492
     - 37.1492
   * - tt
     - 2
     - -1.4817
     - 2386
     - 11.6496
     - -74.9493
     - 61.3818
     - 74.9493
   * - tt
     - 3
     - 0.4674
     - 2193
     - 14.199
     - -33.6868
     - -12.7158
     - 33.6868
   * - tt
     - 4
     - -1.0666
     - 2345
     - 10.7707
     - -42.5005
     - 17.4462
     - 42.5005
   * - tt
     - 5
     - 0.0796
     - 2214
     - 8.22309
     - -13.7522
     - -14.7688
     - 14.7688
   * - tt
     - 6
     - -1.0275
     - 2341
     - 15.8337
     - -61.8507
     - 20.7848
     - 61.8507
   * - tt
     - 7
     - -0.2353
     - 2244
     - 27.545
     - -62.7505
     - -25.2577
     - 62.7505
   * - tt
     - 8
     - -1.5319
     - 2378
     - 31.2651
     - -69.5759
     - 21.7996
     - 69.5759
   * - tt
     - 9
     - -1.1151
     - 2369
     - 5.03488
     - -109.38
     - 51.1044
     - 109.38
   * - tt
     - 10
     - -1.1109
     - 2368
     - 0.608882
     - -95.7455
     - 62.0938
     - 95.7455
   * - tt
     - 11
     - 0.0219
     - 2216
     - 14.376
     - 12.8603
     - -43.6304
     - 43.6304
   * - tt
     - 12
     - 0.2816
     - 2196
     - 7.76473
     - -3.08087
     - -37.2425
     - 37.2425
   * - tt
     - 13
     - -0.4936
     - 2310
     - 8.81137
     - -10.0217
     - -2.52693
     - 10.0217
   * - tt
     - 14
     - -1.7794
     - 2401
     - 13.1365
     - -92.1275
     - 63.9074
     - 92.1275
   * - tt
     - 15
     - -1.2737
     - 2373
     - 16.8305
     - -110.135
     - 62.324
     - 110.135
   * - tt
     - 16
     - 0.4751
     - 2185
     - 10.888
     - -5.7801
     - -26.4259
     - 26.4259
   * - tt
     - 17
     - -0.5688
     - 2322
     - 9.31962
     - -69.919
     - 42.1819
     - 69.919
   * - tt
     - 18
     - -1.5098
     - 2385
     - 11.9905
     - -122.653
     - 74.1005
     - 122.653
   * - tt
     - 19
     - -0.2372
     - 2244
     - 9.83968
     - -29.0646
     - -11.9751
     - 29.0646
   * - tt
     - 20
     - -0.4757
     - 2305
     - 10.2451
     - -3.5711
     - -32.0743
     - 32.0743
   * - tt
     - 21
     - -0.7418
     - 2337
     - 13.2577
     - -72.0814
     - 39.4758
     - 72.0814
   * - tt
     - 22
     - -0.0837
     - 2224
     - 25.6937
     - -55.1676
     - -13.8737
     - 55.1676
   * - tt
     - 23
     - -0.9477
     - 2339
     - 7.1473
     - -66.8582
     - -16.7992
     - 66.8582
   * - tt
     - 24
     - -0.1858
     - 2248
     - 31.7549
     - -70.5671
     - 14.5464
     - 70.5671
   * - tt
     - 25
     - -0.4390
     - 2310
     - 7.46544
     - -49.9151
     - -10.4828
     - 49.9151
   * - tt
     - 26
     - 0.2280
     - 2196
     - 28.6527
     - 24.3993
     - -60.3935
     - 60.3935
   * - tt
     - 27
     - 0.3481
     - 2197
     - 19.6663
     - -27.3962
     - -49.9495
     - 49.9495
   * - tt
     - 28
     - 0.4277
     - 2196
     - 3.50072
     - -13.2473
     - -45.4017
     - 45.4017
   * - tt
     - 29
     - -0.8293
     - 2338
     - 17.076
     - -28.5446
     - 6.8629
     - 28.5446
   * - tt
     - 30
     - -0.3736
     - 2306
     - 10.6118
     - -40.4948
     - -24.3197
     - 40.4948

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
     - 28.6795
     - 24.3026
     - 34.7203
   * - Input pair
     - 15.582
     - 13.284
     - 18.475
   * - NMOS load
     - 14.373
     - 10.946
     - 19.112
   * - Load degeneration
     - 7.676
     - 5.777
     - 10.012
   * - Second stage
     - 0.886
     - 0.803
     - 1.665
   * - Bias mirror
     - 0.906
     - 0.854
     - 1.606
   * - Tap and calibration switches
     - 3.407
     - 4.557
     - 3.563
   * - Feedback network
     - 8.453
     - 7.779
     - 9.308
   * - Hall plate, REF source and load
     - 5.756
     - 5.073
     - 6.625
   * - Trim path (drivers, ladder, collectors, mirrors)
     - 14.014
     - 12.352
     - 15.814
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
   mV input step at 1.5 ms measures the gain. Whole circuit with every leaf
   extracted, from the whole run ``signoff run signoff/autonul.toml`` of
   2026-12-24.

.. figure:: plot_correction.png
   :width: 100%

   Correction values near zero at tt, 27 C, as sums of the single-bit
   weights of the trim bench, sorted. The legend gives the largest gap
   inside the whole correction window. Every leaf extracted, from the whole
   run ``signoff run signoff/autonul.toml`` of 2026-12-24.

.. figure:: plot_closed_loop.png
   :width: 100%

   Closed-loop response at each gain setting at tt, 27 C, into 10 pF
   parallel 20 kOhm, from a differential signal at the Hall plate's sense
   contacts. Every leaf extracted, from the whole run ``signoff run
   signoff/autonul.toml`` of 2026-12-24.

.. figure:: plot_startup.png
   :width: 100%

   Supply ramp and gmref's output VBT in the calibration transient at tt.
   VBT is up well before the reset release, and later trim edges kick it for
   a few microseconds. Whole circuit with every leaf extracted, from the
   whole run ``signoff run signoff/autonul.toml`` of 2026-12-24.

.. figure:: plot_drift.png
   :width: 100%

   Offset change at -40 and 125 C with the code held from a 27 C
   calibration, against the untrimmed offset of the same mismatch sample at
   tt (30 samples). Every leaf extracted, from the whole run ``signoff run
   signoff/autonul.toml`` of 2026-12-24.

.. figure:: plot_record.png
   :width: 100%

   Offsets after calibration of the normal draw of the model's 1000-offset
   record, with the specification's limit. Model, from ``make record`` of
   2026-12-25.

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

.. figure:: layout_gmref.png
   :width: 100%

   gmref: the replica pair drawn as the op-amp's array, the tail and the
   ladder bias diode beside it, the divider bars between dummies and the
   4/8 NMOS load units interdigitated in two rows.

.. figure:: layout_fbnet.png
   :width: 100%

   fbnet: the two tapped res_high_po strings interdigitated segment by
   segment, a dummy at each end.

.. figure:: layout_inswitch.png
   :width: 100%

   inswitch: the P and N tap switches mirrored about one axis, the decode
   gates in a row above.

.. figure:: layout_comparator.png
   :width: 100%

   comparator: the lvt input pair in common centroid with dummies, the latch
   and reset devices mirrored about the pair's axis, the clock inverter at
   the left end and the SR latch at the right. Its routing leaves a
   systematic offset of 11.3 mV (extracted comparator alone at tt, scratch
   deck of 2026-12-24, doc/failures.rst), which the op-amp's gain divides to
   about 6 uV in detection.

.. figure:: layout_trimdrive.png
   :width: 100%

   trimdrive: twelve columns of two inverters at the ladder's column pitch.

.. figure:: layout_digbuf.png
   :width: 100%

   digbuf: the two inverters of the CLK and RST_N input buffer in one row.

Regenerating
------------

After a whole run (``signoff run signoff/autonul.toml``) and ``make record``:

::

    make datasheet

This runs doc/datasheet.py, which fills the tables from
build/signoff/autonul/spec, and doc/plots.py, which draws the plots from the
same run and the record. Both stop with an error when a file, a figure or a
line that they need is missing or cannot be read.

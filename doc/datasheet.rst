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
                                              compmirror (PMOS, cascoded 1:1)        | Q
                                                      ^      ^                       v
                                               MA     |      |    MB          sar_cal (d_cosim)
                                              collectors (NMOS, cascoded 1:1)   CLK, RST_N in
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
     - 3.98233
     - 7.93793
     - 15.7709
     - 31.2031
   * - tt
     - 27
     - 3.99153
     - 7.96919
     - 15.8705
     - 31.4931
   * - tt
     - 125
     - 4.0102
     - 8.02972
     - 16.0562
     - 32.009
   * - ss_cold
     - -40
     - 4.00649
     - 8.02327
     - 16.0845
     - 32.3823
   * - ss_cold
     - 27
     - 4.01485
     - 8.05276
     - 16.1811
     - 32.6729
   * - ss_cold
     - 125
     - 4.03371
     - 8.11577
     - 16.3822
     - 33.2688
   * - ff_hot
     - -40
     - 3.94713
     - 7.81394
     - 15.3275
     - 29.6254
   * - ff_hot
     - 27
     - 3.95655
     - 7.84561
     - 15.4263
     - 29.9022
   * - ff_hot
     - 125
     - 3.96965
     - 7.88809
     - 15.5471
     - 30.1742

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
     - 31.4825
     - 8
     - 31.0283
     - 31.8119
   * - ss_cold
     - 32.3688
     - none
     -
     -
   * - ff_hot
     - 30.1564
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
     - 7.1246
     - uV
     - tt
     - 7.1246
     - 7.1246
     - met, every leaf extracted
   * - Offset after calibration, gain 32, inputs at REF through the Hall plate model (whole circuit, extracted core)
     - at most 200
     - 13.579
     - uV
     - ff_hot
     - 7.1246
     - 13.579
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
     - 26.531
     - uV
     - tt sample 17
     - 0.0904
     - 26.531
     - met, model
   * - Model offset after calibration against the whole circuit at the same corner
     - at most 60
     - 0.8624
     - uV
     - ff_hot
     - 0.60439
     - 0.8624
     - met, model against every leaf extracted
   * - Correction range, half span, input-referred
     - at least 10
     - 14.375
     - mV
     - ss_cold temp=-40
     - 14.375
     - 15.719
     - met, every leaf extracted
   * - Distance from zero to the nearer end of the correction window, every sample
     - at least 0
     - 11.058
     - mV
     - ss_cold sample 2
     - 11.058
     - 16.432
     - met, every leaf extracted
   * - Largest gap between sorted correction values, input-referred
     - at most 80
     - 29.21
     - uV
     - ff_hot temp=27
     - 27.139
     - 29.21
     - met, every leaf extracted
   * - Largest gap between sorted correction values, every sample
     - at most 80
     - 31.843
     - uV
     - tt sample 12
     - 23.498
     - 31.843
     - met, every leaf extracted
   * - Closed-loop -3 dB bandwidth at gain 32 into 10 pF parallel 20 kOhm (extracted core)
     - at least 200
     - 246.59
     - kHz
     - ss_cold temp=125
     - 246.59
     - 464.23
     - met, every leaf extracted
   * - Phase margin of the op-amp as unity-gain follower into 10 pF parallel 20 kOhm (extracted core)
     - at least 50
     - 62.889
     - deg
     - ff_hot temp=125
     - 62.889
     - 81.246
     - met, every leaf extracted
   * - Phase margin of the closed-loop amplifier at each gain setting into 10 pF parallel 20 kOhm
     - at least 50
     - 71.523
     - deg
     - ff_hot gain=4 temp=-40
     - 71.523
     - 90.414
     - met, every leaf extracted
   * - Supply current with the clock stopped, after calibration
     - at most 0.3
     - 0.22069
     - mA
     - tt
     - 0.22069
     - 0.22069
     - met, every leaf extracted
   * - Input-referred noise at 10 kHz, gain 32, from .noise on the schematic (an estimate: ngspice has no periodic noise analysis)
     - at most 35
     - 34.123
     - nV/rtHz
     - ff_hot
     - 24.285
     - 34.123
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
     - 130.01
     - uV
     - tt sample 29
     - 7.3019
     - 130.01
     - missed, every leaf extracted (stretch)
   * - Worst offset change at -40 and 125 C with the code held from a 27 C calibration, nominal circuit at the slow and fast corners
     - at most 100
     - 91.033
     - uV
     - ff_hot
     - 19.169
     - 91.033
     - met, every leaf extracted
   * - Largest change of the trim chain's current gain (D1 - D2 over LA - LB) at codes 0, 2048 and 4095 from its 27 C value, at -40 and 125 C, nominal circuit
     - at most 1
     - 0.056669
     - %
     - ff_hot
     - 0.033693
     - 0.056669
     - met, every leaf extracted
   * - Offset after calibration, gain 32, inputs at REF through the Hall plate model, every mismatch sample at the typical corner (whole circuit)
     - at most 200
     - 18.676
     - uV
     - tt sample 7
     - 0.64441
     - 18.676
     - met, every leaf extracted
   * - Model offset after calibration against the whole circuit, every mismatch sample at the typical corner
     - at most 60
     - 7.5409
     - uV
     - tt sample 2
     - 0.371
     - 7.5409
     - met, model against every leaf extracted
   * - Closed-loop gain at setting 4, from the Hall plate model to OUT at 10 Hz, within 15% of nominal
     - at least 3.4, at most 4.6
     - 3.9471
     -
     - ff_hot temp=-40
     - 3.9471
     - 4.0337
     - met, every leaf extracted
   * - Closed-loop gain at setting 8, from the Hall plate model to OUT at 10 Hz, within 15% of nominal
     - at least 6.8, at most 9.2
     - 7.8139
     -
     - ff_hot temp=-40
     - 7.8139
     - 8.1158
     - met, every leaf extracted
   * - Closed-loop gain at setting 16, from the Hall plate model to OUT at 10 Hz, within 15% of nominal
     - at least 13.6, at most 18.4
     - 15.328
     -
     - ff_hot temp=-40
     - 15.328
     - 16.382
     - met, every leaf extracted
   * - Closed-loop gain at setting 32, from the Hall plate model to OUT at 10 Hz, within 15% of nominal
     - at least 27.2, at most 36.8
     - 29.625
     -
     - ff_hot temp=-40
     - 29.625
     - 33.269
     - met, every leaf extracted
   * - Gain that the calibration run measures with its 1 mV step, within 15% of 32; every gain-32 row divides by it
     - at least 27.2, at most 36.8
     - 30.156
     -
     - ff_hot
     - 30.156
     - 32.369
     - met, every leaf extracted
   * - Time from the comparator's decision to the clock edge that samples it, worst of the twelve decisions
     - at least 20
     - 24.973
     - us
     - ss_cold
     - 24.973
     - 24.985
     - met, every leaf extracted
   * - Model offset at the whole circuit's final code less the whole circuit's offset
     - at least -60, at most 60
     - -0.8624
     - uV
     - ff_hot
     - -0.8624
     - 0.8612
     - met, model against every leaf extracted
   * - Model offset at the whole circuit's final code less the whole circuit's offset, every mismatch sample at the typical corner
     - at least -60, at most 60
     - 7.5409
     - uV
     - tt sample 2
     - 0.371
     - 7.5409
     - met, model against every leaf extracted
   * - Whole circuit's follower offset at code 0 less the model's v0, evidence that the block runs draw the whole circuit's values
     - at least -20, at most 20
     - 2.2368
     - uV
     - ff_hot
     - -0.19702
     - 2.2368
     - met, model against every leaf extracted
   * - Whole circuit's follower offset at code 0 less the model's v0, every mismatch sample at the typical corner
     - at least -20, at most 20
     - -0.17451
     - uV
     - tt sample 2
     - -0.17451
     - -0.13629
     - met, model against every leaf extracted
   * - Worst difference between the model and the block runs at check codes that no parameter is fitted from, two in each half of the code range (708, 1640, 2211, 2688), as a fraction of the LSB weight w0
     - at most 0.5
     - 0.11709
     -
     - ss_cold
     - 0.086228
     - 0.11709
     - met, model
   * - Offset after calibration in the model, mismatch samples 1 to 3 at the typical corner
     - at most 200
     - 11.925
     - uV
     - tt sample 3
     - 1.2123
     - 11.925
     - met, model
   * - Model offset at the whole circuit's final code less the whole circuit's offset, with 4 mV added to the threshold of the op-amp's INM input units so that the code ends below 2048
     - at least -60, at most 60
     - 0.22077
     - uV
     - tt
     - 0.22077
     - 0.22077
     - met, model against every leaf extracted
   * - Whole circuit's follower offset at code 0 less the model's v0, with 4 mV added to the threshold of the op-amp's INM input units
     - at least -20, at most 20
     - -0.24766
     - uV
     - tt
     - -0.24766
     - -0.24766
     - met, model against every leaf extracted
   * - Whole circuit's final code with 4 mV added to the threshold of the op-amp's INM input units, evidence that agree_shift holds the model below 2048
     - at most 2047
     - 1568
     -
     - tt
     - 1568
     - 1568
     - met, model against every leaf extracted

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
     - -0.6074
     - -0.5257
     - -0.4763
     - 30
     - -1.7080
     - 0.6610
   * - ss_cold
     - -0.7428
     - -0.6919
     - -0.6486
     - 30
     - -1.9153
     - 0.4832
   * - ff_hot
     - -0.4029
     - -0.3043
     - -0.1655
     - 30
     - -1.3623
     - 0.9573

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
     - -7.12459
     - 8
     - -4.54981
     - 18.676
   * - tt
     - model
     - model
     - -6.5202
     - 30
     - -26.531
     - 17.736
   * - ss_cold
     - calib
     - every leaf extracted
     - -11.1404
     - none
     -
     -
   * - ss_cold
     - model
     - model
     - -10.2792
     - none
     -
     -
   * - ff_hot
     - calib
     - every leaf extracted
     - 13.5792
     - none
     -
     -
   * - ff_hot
     - model
     - model
     - 12.7168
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
     - -0.1175
     - -0.644413
     - 1.2123
   * - 2
     - -1.5775
     - 1.34345
     - 8.8844
   * - 3
     - 0.4778
     - 11.5541
     - 11.9251
   * - 4
     - -1.1537
     - 8.63728
     - 9.3515
   * - 5
     - 0.0840
     - -3.58677
     - -3.7506
   * - 6
     - -1.1536
     - -4.54981
     - -9.2248
   * - 7
     - 0.0070
     - 18.676
     - 13.1348
   * - 8
     - -1.4376
     - -2.80706
     - -4.3513
   * - 9
     - -0.6983
     - not run
     - -23.9511
   * - 10
     - -0.6699
     - not run
     - -17.3352
   * - 11
     - 0.1833
     - not run
     - -13.847
   * - 12
     - 0.3345
     - not run
     - 6.7726
   * - 13
     - -0.4612
     - not run
     - -4.3588
   * - 14
     - -1.7080
     - not run
     - 0.1091
   * - 15
     - -0.8870
     - not run
     - -2.2028
   * - 16
     - 0.2579
     - not run
     - -11.9641
   * - 17
     - -0.2545
     - not run
     - -26.531
   * - 18
     - -1.3274
     - not run
     - -12.1452
   * - 19
     - -0.1393
     - not run
     - 11.7198
   * - 20
     - -0.6825
     - not run
     - -14.7271
   * - 21
     - -0.6529
     - not run
     - 16.4003
   * - 22
     - -0.1498
     - not run
     - -10.2175
   * - 23
     - -0.5191
     - not run
     - 3.0575
   * - 24
     - -0.0841
     - not run
     - 3.487
   * - 25
     - -0.2271
     - not run
     - 1.4145
   * - 26
     - -0.0021
     - not run
     - 17.736
   * - 27
     - 0.6610
     - not run
     - -15.1267
   * - 28
     - 0.4603
     - not run
     - -16.2326
   * - 29
     - -1.2728
     - not run
     - -0.0904
   * - 30
     - -0.3397
     - not run
     - 10.9108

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
     - 14.7100
     - 3.10069
     - 26.5939
     - 0.801399
   * - tt
     - 27
     - 15.0372
     - 2.713
     - 26.3882
     - 0.778904
   * - tt
     - 125
     - 15.4698
     - 2.44976
     - 26.3404
     - 0.734464
   * - ss_cold
     - -40
     - 14.3752
     - 3.01901
     - 25.9926
     - 0.715281
   * - ss_cold
     - 27
     - 14.7533
     - 2.67348
     - 26.0158
     - 0.6952
   * - ss_cold
     - 125
     - 15.2164
     - 2.4288
     - 26.0738
     - 0.65553
   * - ff_hot
     - -40
     - 15.0037
     - 3.12238
     - 26.8648
     - 0.924895
   * - ff_hot
     - 27
     - 15.2930
     - 2.72526
     - 26.6129
     - 0.898943
   * - ff_hot
     - 125
     - 15.7190
     - 2.45586
     - 26.5279
     - 0.847673

.. end span

Trim chain gain
---------------

The collectors and the compensation mirrors carry the ladder's two currents to
the first-stage drains. Each mirror is cascoded on its diode and its output at
one gate bias (VCN for the NMOS collectors, VCP for the PMOS mirrors, both from
a 1 uA self-cascode generator in compmirror), so every diode and its output run
at the same drain voltage at every code and temperature. The trim bench reads
the chain's gain, the current difference D1 - D2 over LA - LB, at codes 0, 2048
and 4095 and at -40, 27 and 125 C on the nominal circuit. The difference
cancels the junction leakage that reaches D1 and D2 alike when hot. The
chain_gain_temperature row holds the largest change from the 27 C value to 1%.

.. begin chain

.. list-table::
   :header-rows: 1

   * - Corner
     - Run temperature (C)
     - Code
     - Gain at -40 C
     - Gain at 27 C
     - Gain at 125 C
     - Largest change (%)
   * - tt
     -
     - 0
     - 0.999908
     - 1.00022
     - 0.999888
     - 0.0331927
   * - tt
     -
     - 2048
     - 0.999981
     - 1.00024
     - 1.00031
     - 0.0258938
   * - tt
     -
     - 4095
     - 0.999863
     - 1.0002
     - 0.999879
     - 0.0336933
   * - tt
     - -40
     - 0
     - 0.999908
     - 1.00022
     - 0.999888
     - 0.0331927
   * - tt
     - -40
     - 2048
     - 0.999981
     - 1.00024
     - 1.00031
     - 0.0258938
   * - tt
     - -40
     - 4095
     - 0.999863
     - 1.0002
     - 0.999879
     - 0.0336933
   * - tt
     - 125
     - 0
     - 0.999908
     - 1.00022
     - 0.999888
     - 0.0331927
   * - tt
     - 125
     - 2048
     - 0.999981
     - 1.00024
     - 1.00031
     - 0.0258938
   * - tt
     - 125
     - 4095
     - 0.999863
     - 1.0002
     - 0.999879
     - 0.0336933
   * - tt
     - 27
     - 0
     - 0.999908
     - 1.00022
     - 0.999888
     - 0.0331927
   * - tt
     - 27
     - 2048
     - 0.999981
     - 1.00024
     - 1.00031
     - 0.0258938
   * - tt
     - 27
     - 4095
     - 0.999863
     - 1.0002
     - 0.999879
     - 0.0336933
   * - ss_cold
     -
     - 0
     - 0.999408
     - 0.999882
     - 0.999749
     - 0.0474056
   * - ss_cold
     -
     - 2048
     - 0.999548
     - 0.999929
     - 1.00013
     - 0.0381027
   * - ss_cold
     -
     - 4095
     - 0.99934
     - 0.999848
     - 0.999732
     - 0.0508077
   * - ss_cold
     - -40
     - 0
     - 0.999408
     - 0.999882
     - 0.999749
     - 0.0474056
   * - ss_cold
     - -40
     - 2048
     - 0.999548
     - 0.999929
     - 1.00013
     - 0.0381027
   * - ss_cold
     - -40
     - 4095
     - 0.99934
     - 0.999848
     - 0.999732
     - 0.0508077
   * - ss_cold
     - 125
     - 0
     - 0.999408
     - 0.999882
     - 0.999749
     - 0.0474056
   * - ss_cold
     - 125
     - 2048
     - 0.999548
     - 0.999929
     - 1.00013
     - 0.0381027
   * - ss_cold
     - 125
     - 4095
     - 0.99934
     - 0.999848
     - 0.999732
     - 0.0508077
   * - ss_cold
     - 27
     - 0
     - 0.999408
     - 0.999882
     - 0.999749
     - 0.0474056
   * - ss_cold
     - 27
     - 2048
     - 0.999548
     - 0.999929
     - 1.00013
     - 0.0381027
   * - ss_cold
     - 27
     - 4095
     - 0.99934
     - 0.999848
     - 0.999732
     - 0.0508077
   * - ff_hot
     -
     - 0
     - 1.00037
     - 1.00055
     - 0.999983
     - 0.0566688
   * - ff_hot
     -
     - 2048
     - 1.00038
     - 1.00053
     - 1.00048
     - 0.0149921
   * - ff_hot
     -
     - 4095
     - 1.00034
     - 1.00054
     - 0.999981
     - 0.0558698
   * - ff_hot
     - -40
     - 0
     - 1.00037
     - 1.00055
     - 0.999983
     - 0.0566688
   * - ff_hot
     - -40
     - 2048
     - 1.00038
     - 1.00053
     - 1.00048
     - 0.0149921
   * - ff_hot
     - -40
     - 4095
     - 1.00034
     - 1.00054
     - 0.999981
     - 0.0558698
   * - ff_hot
     - 125
     - 0
     - 1.00037
     - 1.00055
     - 0.999983
     - 0.0566688
   * - ff_hot
     - 125
     - 2048
     - 1.00038
     - 1.00053
     - 1.00048
     - 0.0149921
   * - ff_hot
     - 125
     - 4095
     - 1.00034
     - 1.00054
     - 0.999981
     - 0.0558698
   * - ff_hot
     - 27
     - 0
     - 1.00037
     - 1.00055
     - 0.999983
     - 0.0566688
   * - ff_hot
     - 27
     - 2048
     - 1.00038
     - 1.00053
     - 1.00048
     - 0.0149921
   * - ff_hot
     - 27
     - 4095
     - 1.00034
     - 1.00054
     - 0.999981
     - 0.0558698

.. end chain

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
     - 9.97608
     - 9.97608
   * - tt
     - supply
     - 50
     - 49.8644
     - 49.8644
   * - ss_cold
     - calib
     - 10
     - 9.97269
     - 9.97269
   * - ff_hot
     - calib
     - 10
     - 9.97922
     - 9.97922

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
     - -130.011
     - 29
     - 42.4237
     - 11
   * - Change at 125 C
     - -90.215
     - 27
     - 104.73
     - 29
   * - Worst change
     - 7.30186
     - 13
     - 130.011
     - 29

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
     - -0.3043
     - 2248
     - 6.99317
     - -55.0018
     - 91.0326
     - 91.0326
   * - ss_cold
     - nominal
     - -0.6919
     - 2324
     - 18.479
     - -19.1691
     - 2.9561
     - 19.1691
   * - tt
     - 1
     - -0.1175
     - 2242
     - 0.666236
     - -61.0353
     - 33.9976
     - 61.0353
   * - tt
     - 2
     - -1.5775
     - 2432
     - 23.5438
     - -76.2682
     - 67.8626
     - 76.2682
   * - tt
     - 3
     - 0.4778
     - 2192
     - 15.9738
     - -32.9784
     - -3.7606
     - 32.9784
   * - tt
     - 4
     - -1.1537
     - 2369
     - 16.9562
     - -59.6613
     - 43.3843
     - 59.6613
   * - tt
     - 5
     - 0.0840
     - 2213
     - 3.45571
     - -27.3028
     - 12.482
     - 27.3028
   * - tt
     - 6
     - -1.1536
     - 2369
     - 4.43699
     - -83.5813
     - 49.3297
     - 83.5813
   * - tt
     - 7
     - 0.0070
     - 2213
     - 19.9256
     - -20.7726
     - -38.926
     - 38.926
   * - tt
     - 8
     - -1.4376
     - 2378
     - 2.77643
     - -47.0289
     - 12.351
     - 47.0289
   * - tt
     - 9
     - -0.6983
     - 2324
     - 24.4081
     - -18.5356
     - -24.4659
     - 24.4659
   * - tt
     - 10
     - -0.6699
     - 2320
     - 17.1196
     - -8.0496
     - -4.4615
     - 8.0496
   * - tt
     - 11
     - 0.1833
     - 2200
     - 14.5836
     - 42.4237
     - -52.4595
     - 52.4595
   * - tt
     - 12
     - 0.3345
     - 2192
     - 25.8219
     - 3.7149
     - -28.1712
     - 28.1712
   * - tt
     - 13
     - -0.4612
     - 2312
     - 5.28534
     - -7.30186
     - 4.86695
     - 7.30186
   * - tt
     - 14
     - -1.7080
     - 2402
     - 4.39933
     - -56.8001
     - 33.8299
     - 56.8001
   * - tt
     - 15
     - -0.8870
     - 2338
     - 27.9541
     - -28.2793
     - -4.7212
     - 28.2793
   * - tt
     - 16
     - 0.2579
     - 2196
     - 12.732
     - -76.341
     - 53.67
     - 76.341
   * - tt
     - 17
     - -0.2545
     - 2245
     - 24.7841
     - -20.5707
     - 11.7708
     - 20.5707
   * - tt
     - 18
     - -1.3274
     - 2376
     - 13.5611
     - -84.6052
     - 50.0135
     - 84.6052
   * - tt
     - 19
     - -0.1393
     - 2240
     - 14.7743
     - -1.5493
     - -26.1667
     - 26.1667
   * - tt
     - 20
     - -0.6825
     - 2322
     - 14.0345
     - -51.665
     - 20.8445
     - 51.665
   * - tt
     - 21
     - -0.6529
     - 2328
     - 4.66554
     - -56.0779
     - 36.5404
     - 56.0779
   * - tt
     - 22
     - -0.1498
     - 2242
     - 7.83499
     - -69.211
     - 21.4792
     - 69.211
   * - tt
     - 23
     - -0.5191
     - 2308
     - 26.2685
     - 27.3364
     - -89.7845
     - 89.7845
   * - tt
     - 24
     - -0.0841
     - 2243
     - 5.97348
     - -52.9307
     - 19.8094
     - 52.9307
   * - tt
     - 25
     - -0.2271
     - 2242
     - 26.4775
     - -35.7519
     - -15.0143
     - 35.7519
   * - tt
     - 26
     - -0.0021
     - 2216
     - 9.47507
     - -39.7808
     - 7.08252
     - 39.7808
   * - tt
     - 27
     - 0.6610
     - 2176
     - 15.123
     - 37.4109
     - -90.215
     - 90.215
   * - tt
     - 28
     - 0.4603
     - 2192
     - 16.8198
     - -13.8448
     - -27.7066
     - 27.7066
   * - tt
     - 29
     - -1.2728
     - 2385
     - 4.3869
     - -130.011
     - 104.73
     - 130.011
   * - tt
     - 30
     - -0.3397
     - 2305
     - 13.7286
     - -34.0433
     - -15.5647
     - 34.0433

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
     - 28.3634
     - 24.2846
     - 34.1233
   * - Input pair
     - 15.584
     - 13.284
     - 18.485
   * - NMOS load
     - 14.356
     - 10.941
     - 19.077
   * - Load degeneration
     - 7.661
     - 5.773
     - 9.978
   * - Second stage
     - 0.859
     - 0.772
     - 1.639
   * - Bias mirror
     - 0.876
     - 0.822
     - 1.531
   * - Tap and calibration switches
     - 3.407
     - 4.557
     - 3.564
   * - Feedback network
     - 8.453
     - 7.779
     - 9.311
   * - Hall plate, REF source and load
     - 5.756
     - 5.073
     - 6.627
   * - Trim path (drivers, ladder, collectors, mirrors)
     - 13.383
     - 12.327
     - 14.520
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
   2026-12-25.

.. figure:: plot_correction.png
   :width: 100%

   Correction values near zero at tt, 27 C, as sums of the single-bit
   weights of the trim bench, sorted. The legend gives the largest gap
   inside the whole correction window. Every leaf extracted, from the whole
   run ``signoff run signoff/autonul.toml`` of 2026-12-25.

.. figure:: plot_closed_loop.png
   :width: 100%

   Closed-loop response at each gain setting at tt, 27 C, into 10 pF
   parallel 20 kOhm, from a differential signal at the Hall plate's sense
   contacts. Every leaf extracted, from the whole run ``signoff run
   signoff/autonul.toml`` of 2026-12-25.

.. figure:: plot_startup.png
   :width: 100%

   Supply ramp and gmref's output VBT in the calibration transient at tt.
   VBT is up well before the reset release, and later trim edges kick it for
   a few microseconds. Whole circuit with every leaf extracted, from the
   whole run ``signoff run signoff/autonul.toml`` of 2026-12-25.

.. figure:: plot_drift.png
   :width: 100%

   Offset change at -40 and 125 C with the code held from a 27 C
   calibration, against the untrimmed offset of the same mismatch sample at
   tt (30 samples). Every leaf extracted, from the whole run ``signoff run
   signoff/autonul.toml`` of 2026-12-25.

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

   compmirror: the cascode bias at the left, then the lvt cascodes and the
   two 8/4 PMOS mirrors interdigitated in one n-well.

.. figure:: layout_ladder.png
   :width: 100%

   ladder: the M/3M stages and the terminator as an array of identical
   units inside a ring of dummies, with the input source beside it.

.. figure:: layout_collectors.png
   :width: 100%

   collectors: the 40/4 NMOS collector diodes and their outputs in one row,
   continued by their 40/2 cascodes.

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

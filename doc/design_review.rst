Design review
=============

The plan was reviewed once before any circuit existed, and a second reading
of the plan added one case (R1 below). A later review of the layout, model,
logic and fault plan added DR9 to DR12, a review of the built IP added
DR13 to DR17, DR21, DR22 and DR25 to DR27, and a review of the drift, noise
and repair plan added DR18 to DR20, DR23 and DR24, and a review of CI on a
second machine and of the leaves still to be drawn added DR28, DR30 and DR32,
and a review of the trim chain and of the model below code 2048 added DR29 and
DR31.
Each line gives the failing case, its
severity, the fix and the bench or run that covers it now. Figures come from
the benches named in the last column, run with the opamp, compmirror, ladder
and collectors extracted from their layouts and the other blocks from their
schematics, in the whole run of 2026-12-24 (``signoff run
signoff/autonul.toml``), unless the line names another run. That run was
made after gmref, the 12 kOhm load degeneration and the 40/4 collectors were
built. DR1, DR2, DR17, DR18 to DR20, DR23, DR24 and DR27 cite it. The other rows keep the
figures of the earlier runs of the same day that closed them, before those
changes, and were not rerun one by one. Every row that covers them holds in
the later whole run. DR28, DR30 and DR32 cite the last whole run of
2026-12-24, made with all ten leaves extracted from their layouts, in which
every row that covers the other cases holds as well. DR29 and DR31 cite the
whole run of 2026-12-25 with the cascoded chain and every leaf extracted,
which holds every row and misses only the stretch row drift_after_27c.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A pfet_01v8 input pair at a 0.70 V common mode needs its common source
       above the supply at ss, -40 C, 1.62 V, and a pfet_01v8 comparator pair
       sits below threshold there.
     - high
     - Both input pairs are pfet_01v8_lvt.
     - follower prints tail_vsd_v at every corner and temperature (0.205 V
       at ss_cold, -40 C), and the crossing runs of doc/crossings.rst (0.205 V
       at slow_cold and slow_passive_low, -40 C).
   * - DR2
     - Small ladder units and pfet_01v8 mirrors run out of gate drive at ss,
       -40 C and clip the correction near codes 0 and 4095.
     - medium
     - Ladder units of 10/2.5 (W/L = 4, 25 um2), compensation mirrors of
       pfet_01v8_lvt 8/4.
     - trim prints the ladder source VSD and the collector output VDS at
       codes 0 and 4095 (0.261 V and 0.800 V at ss_cold, -40 C), and the
       trim_range, trim_cover and trim_gap_mismatch rows.
   * - DR3
     - The gain-4 tap resistance with the op-amp input capacitance puts the
       feedback pole near the loop crossover, and a minimum AZ switch adds a
       pole inside the reset follower.
     - medium
     - Strings of about 100 kOhm, INM capacitance as a budget line,
       nfet_01v8_lvt switches of 4/0.15 (0.85 kOhm at ss, -40 C, 1.62 V in a
       scratch deck of the switch alone).
     - loop at every gain and temperature (pm_loop), and follower prints
       pm_az_deg through the real AZ switch.
   * - DR4
     - A PMOS StrongARM evaluating while its clock is low decides on the edge
       at which the logic reads it.
     - medium
     - The comparator evaluates on the rising edge of its CLK port, and an SR
       latch holds Q.
     - calib prints strobe_q_ns, from STROBE rising to the latch decision, and strobe_margin_us to the sampling edge (7.3 ns and 24.99 us at tt), and offset_cal. The planted fault comparator_polarity, the comparator's inputs swapped, fails offset_cal_tt. A scratch run of the comparator alone gave 6 to 12 ns from CLK to Q at tt.
   * - DR5
     - With AZ still driving its switches after DONE, the inverting input is
       tied to OUT or REF in normal operation.
     - medium
     - The AZ switches are enabled only while CAL = 1 (decoded in inswitch).
     - calib measures the closed-loop gain with its 1 mV step beside
       offset_uv. The logic bench (logic_bench) samples CAL and AZ in both
       clock phases for six clocks after DONE in each of its 412
       calibrations and finds them low. The switch enables are decoded in
       inswitch and are covered by calib alone.
   * - DR6
     - The gain-32 bandwidth misses at ss, 125 C with cap high, and the
       phase margin is least at ff, -40 C with cap low.
     - medium
     - Cc of 2.4 pF with a 24 uA tail, p2 above 1.5 times the GBW.
     - closed (bw_gain32), follower (pm_follower) and loop (pm_loop) at
       -40, 27 and 125 C at every corner, and again at the crossing corners
       (doc/crossings.rst: bw_gain32 at least 239 kHz, pm_follower 66.2 deg,
       pm_loop 72.9 deg).
   * - DR7
     - The noise budget left out the NMOS load and the switches.
     - medium (stretch row)
     - Degenerated NMOS load, the load, switches and trim path budgeted on
       their own lines. The stretch row stays unmet rather than enlarge the
       load.
     - noise prints vn_nv and its largest contributors.
   * - DR8
     - The comparator term of the residual used the DC gain and 2 sigma.
     - low
     - Budget with the 25 us gain and the worst of 30 samples.
     - model prints gain_25us, the op-amp's gain 25 us into detection that
       it uses, and comparator_mv at every corner and mismatch sample. Over
       the 30 samples of offset_cal_mismatch at tt the gain lies between 1123 and
       1239 and the comparator offset between -12.9 and 17.8 mV, at most
       16 uV at the input.
   * - R1
     - No bench holds a 27 C code at other temperatures, and a nominal
       circuit hides the drift because its correction is small.
     - medium
     - drift chooses each mismatch sample's code at 27 C, holds it with the
       sample's mismatch, and reads the offset at -40 and 125 C.
     - drift (project row drift_after_27c, printed, no limit in the
       specification).
   * - DR9
     - The logic bench compared the search with the nearest code sum, but a
       sub-binary search stops up to one search window below the threshold,
       so correct logic would fail it most of the time.
     - high
     - The bench checks the code against a bit-by-bit reference search of its
       own and the residual against one search window below zero.
     - logic_bench on clean RTL (0 failures in 11948 checks over 407
       offsets, with a search window of 50.5 uV at tt), and the planted
       fault keep_or_clear, which fails logic_bench in the whole run (819
       failures on a patched copy run by hand).
   * - DR10
     - The plan put the ladder's input source in the array of 10/2.5 units,
       but the circuit's source is two 4/1 fingers that mirror the op-amp's
       bias diode; drawn as a unit it fails LVS or loses current.
     - medium
     - The source stays two 4/1 fingers with the bias diode's finger
       geometry, in column 0 beside the array inside the dummy ring.
     - LVS of the ladder (signoff/ladder.toml), and trim_range on the
       extracted ladder at every corner. The planted fault mirror_output
       shows that LVS of a drawn block catches one misdrawn unit.
   * - DR11
     - circuits/autonul.spice included its leaves, so a command bench that
       puts the extracted netlist first would meet a second definition of
       each leaf, and its d_cosim path would keep a literal $ROOT.
     - medium
     - circuits/autonul.spice wires the leaves without including them;
       benches/whole.inc includes the leaves and then the top.
     - agree writes the calib deck with the run's netlist first and the
       project root in place of $ROOT, and model_agreement and agree_samples
       are met on the extracted core (at most 4.5 uV, at ff_hot).
   * - DR12
     - The trim DAC is not additive: at tt the offset at code 2047 lies
       about 0.96 mV below the sum of its single-bit weights, so a linear
       model lands codes away from the circuit.
     - medium
     - trim adds operating points at codes 1023, 2047, 3071 and 3072 and
       prints superposition_uv, the worst difference from the weights' sums.
       The model's block deck instantiates the leaves in the order of
       circuits/autonul.spice and measures the comparator inside that
       netlist. The model first carried a bow of the linear sum; DR16
       replaced it near the calibrated codes.
     - trim prints superposition_uv at every corner; the post script's tests
       hold a case with a known 500 uV error. model_agreement and
       agree_samples: the model picks the circuit's code in all seven agree
       runs (three corners and four tt samples), and agree prints
       v0_difference_uv within 1.7 uV, so the block runs draw the whole
       circuit's mismatch. The planted fault trimdrive_sense fails
       offset_cal_mismatch_short through the weights of the block runs.
   * - DR13
     - Nothing held the gain. With the gain-32 tap switches on the gain-16
       taps, closed read a gain of 15.9 and bw_gain32 passed at 499 kHz, and
       calib passed at 27.9 uV, because every gain-32 row divides by the gain
       that its own run measures.
     - high
     - closed prints gain4, gain8, gain16 and gain32 and calib its step gain,
       each held within 15% of nominal (DR25) by the project rows gain4 to
       gain32 and calib_gain. The planted fault gain_tap wires the gain-32
       tap switches of inswitch to the gain-16 taps.
     - gain4 to gain32 at every corner and temperature (gain 32 from 29.65
       at ff_hot, -40 C to 33.38), calib_gain at every corner (30.44 to
       32.50), and gain_tap, which fails gain32 in the whole run. A scratch
       copy with the switches of settings 4, 8 and 16 on the next higher
       gain's tap and those of 32 on the gain-16 tap failed all four gain
       rows at tt (gains of 7.9 to 8.0 at setting 4, 15.8 to 16.1 at 8, 31.3 to 32.1 at 16 and 15.8 to 16.1 at 32, with bw_gain32 met at 566 kHz). calib on a scratch copy with the
       gain_tap patch read a gain of 15.88, so calib_gain missed while
       offset_cal_tt was met at 27.9 uV.
   * - DR14
     - Nothing held the detection phase. STROBE at the start of detection
       still calibrated the whole circuit at tt to 168 uV with
       strobe_margin_us at -0.015, and AZ held high through the search passed
       the logic bench, because the model's comparator ignored CAL and AZ and
       took an AZ edge 100 us old.
     - high
     - The model ramps only while CAL = 1 and AZ = 0, timed from the fall of
       AZ, and evaluates STROBE after every other event of its time step.
       The logic bench checks AZ in both clocks of every bit and STROBE
       exactly 25 us after AZ falls. The project row strobe_margin holds
       calib's strobe_margin_us at 20 us or more.
     - logic_bench (11948 checks), and strobe_margin at every corner (24.974
       to 24.987 us). On scratch copies of rtl/sar_cal.sv, ``assign az =
       !done`` failed 10704 checks and ``assign strobe = detect`` 5760 checks
       of the logic bench, and the second slip gave strobe_margin_us of
       -0.016 us (strobe_margin missed) with offset_cal_tt still met at 159 uV in calib at tt. Both slips stay scratch runs.
   * - DR15
     - The agreement row could not fail for a wrong model, because both
       searches stop within one window below zero: a model with v0 2 mV off
       or every weight 8% low still agreed to 24 uV.
     - high
     - agree prints same_code_uv (the model's offset at the circuit's code
       less the circuit's offset), v0_difference_uv and code_difference.
       Project rows hold same_code_uv to 60 uV and v0_difference_uv to 20 uV
       at every corner and on the four agree samples.
     - agree_same_code (1.4 to 4.5 uV), agree_same_code_samples (-1.0 to
       4.1 uV), agree_v0 and agree_v0_samples (0.02 to 1.63 uV). On scratch
       copies at tt, a model with v0 read 2 mV off gave error_uv 15.2 uV (model_agreement met), same_code_uv 2068 uV and v0_difference_uv -1998 uV (both rows missed) and a code 124 away, and one with
       every weight 8% low gave error_uv 10.1 uV (met), same_code_uv -2040 uV (missed), v0_difference_uv 1.6 uV (met) and a code 154 away.
   * - DR16
     - The bow was off by more than one LSB near the calibrated codes at
       ff_hot (bow_fit_uv 184 uV against a w0 of 48.7 uV).
     - medium
     - The bow fitted from points that bracket the calibrated codes still
       missed at ff_hot (1.06 of w0, doc/failures.rst), because a bit's step
       depends on what the collectors already carry. The model now takes the
       steps u_0 to u_10 on top of bit 11 from the block runs, and prints
       check_uv, its worst difference from the block runs at codes it is not
       built from (DR29 gives the half below 2048). The project row
       model_check holds check_uv to half of w0.
     - model_check at every corner (0.086 to 0.117 of w0 in the whole run of
       2026-12-25). A scratch copy
       whose model took the single-bit weights above 2048 gave check_uv of 573 uV (11.7 of w0, model_check missed) at
       ff_hot.
   * - DR17
     - Every final code of the 1000-offset record lay in 2058 to 2452, so
       bits 9 and 10 were never kept, and a 509 uV gap at either bit went
       unseen.
     - medium
     - A second seeded draw of 1000 offsets spreads v0 evenly over 10 mV
       either side of the nominal v0. Both draws print the fraction within
       200 uV, each miss and the range of codes reached.
     - ``make record`` of 2026-12-25 (doc/record.rst): the normal draw reaches codes 1572 to 2693 and the uniform draw codes 649 to 3666, and both keep 1000 of 1000 offsets within 200 uV (worst -18.4 and -18.5 uV).
   * - DR18
     - The offset drifted with the correction after a 27 C calibration:
       with a ladder current fixed by the bench reference while gm1 falls
       with temperature, a code chosen at 27 C moved the offset by about
       180 uV for each mV of untrimmed offset, 314 uV at worst over the 30
       samples at tt.
     - high
     - gmref biases the ladder from a replica of one pair unit driven by
       REF/34, so the ladder current follows gm1. XMN2 was narrowed to 32/0.5
       so that D2 sits near D1 over the 12 kOhm degeneration, which removed
       a systematic offset drift of 241 uV on the nominal circuit. The drift
       row holds 100 uV.
     - drift_after_27c_corners (32.1 uV at ss_cold and 59.0 uV at ff_hot, met) and drift_after_27c
       over 30 samples at tt (14.8 to 178.4 uV, 4 of 30 samples above 100 uV, missed, a stretch row listed in signoff/pending). The trim bench's half span at tt reads 15.81, 16.34 and 17.03 mV at -40,
       27 and 125 C (-3.3% and +4.2% of its 27 C value).
       The remaining drift and the attempts are in doc/failures.rst.
   * - DR19
     - The trim path carried most of the noise: 41.1 nV/rtHz at tt and 48.8
       at ff_hot, the collectors 27.4 of it (flicker of 20/1 units in weak
       inversion), the load 20.5 and the pair 15.6.
     - medium
     - Collector units of 40/4 (L of 4 um, standard threshold, LA at most
       0.569 V at ss, -40 C), the load degeneration at 12 kOhm, and a
       ladder current that gmref holds near 2.8 uA.
     - noise_gain32 (24.3 nV/rtHz at ss_cold, 28.7 at tt and 34.7 at ff_hot, met), with the contributors at every corner in
       the datasheet. The trim path now gives 12.4, 14.0 and 15.8 nV/rtHz at those corners.
   * - DR20
     - The output stage reached OUT through a single via2 and via3 cut, and
       the XMP2 rows drew 100 uA through 0.23 um tap-ring sides.
     - medium
     - OUT runs on metal3 straps with 3 x 2 via2 arrays at each XMP2 row and a
       4 x 5 array at XMN2's drain band, VDD on two metal3 straps with 3 x 2
       arrays on every XMP2 row, XMN2's source on a metal2 strap of its own,
       the VDD and VSS pins beside the second stage, and Cc's metal3 bottom
       plate on OUT.
     - ``signoff run signoff/opamp.toml`` (DRC and LVS clean, pm_follower on
       the op-amp alone) and every row of the whole run on the extracted
       core. The extraction holds capacitance only, so no bench sees the
       cuts themselves.
   * - DR21
     - The planted fault trimdrive_sense reran offset_cal_mismatch, 30 model
       runs, and took 928 s of a 2382 s run on 8 cores.
     - medium
     - The fault fails offset_cal_mismatch_short, samples 1 to 3 of the same
       row at tt (930, 414 and 785 uV under the patch in the review).
     - trimdrive_sense in the whole run (offset_cal_mismatch_short from 460 to 994 uV under the patch, 6 min of wall time for its three runs). The whole run's
       time is in the README.
   * - DR22
     - The documents claimed more than was run: 90 samples of
       offset_cal_mismatch (the run has 30, at tt), the wrong worst hold
       path, a row on the STROBE phase that did not exist, every figure of
       doc/failures.rst from the schematic, and a run time of 24 min 24 s
       for a run of 37.5 minutes.
     - low
     - Each statement was corrected against the run that made it.
     - DR8 above, README and doc/failures.rst (hold at the rst_n port to
       the first synchroniser flip-flop, 0.233 ns, and 0.240 ns inside the
       logic, ``make flow``), strobe_margin (DR14), the opening of
       doc/failures.rst, and the README's run time from this run.
   * - DR23
     - Most benches would never have seen gmref: the follower, trim, drift,
       closed, noise, loop and model block decks wired the leaves themselves
       and tied the ladder to the op-amp's VBP.
     - high
     - benches/trimpath.inc wires gmref, trimdrive, ladder, collectors and
       compmirror in the order of circuits/autonul.spice, and every deck
       that wires the trim path includes it. gmref is in [library] and in
       the model's and agree's cell lists.
     - tests/test_trimpath.py (the include against the top level's order and
       wiring, and every deck's use of it), and agree_v0 and
       agree_v0_samples (0.24 to 0.68 uV at the three corners and the four tt samples).
   * - DR24
     - The replica's output node could not be VBT: a PMOS diode there sits
       above the replica's common source at ff, 125 C and reverses the
       output device.
     - high
     - The difference current sinks into an NMOS diode beside the mirror
       load, and a separate NMOS output mirrors it into the PMOS diode at
       VBT. The span is set near 16 mV so that the ladder bias stays at or
       below 4 uA at ss, -40 C.
     - trim prints both replica VSDs (0.35 to 0.71 V over every trim run), VBT
       (0.42 to 1.11 V), the ladder source VSD (0.25 V at least, at ss_cold, -40 C) and the
       ladder bias (3.17 uA nominal at ss_cold, -40 C and 3.58 uA at most over its samples) at codes 0 and 4095, at every corner
       and in the crossing runs of doc/crossings.rst.
   * - DR25
     - A 3% gain window fails the circuit as built: closed gives 29.65 at
       gain 32 at ff_hot, -40 C, because the plate's 1 kOhm counted in each
       tap stays fixed while res_high_po moves by corner, and the loop gain
       costs about 2% more.
     - high
     - The gain rows hold 15% of nominal, which still catches a wrong tap (a
       factor of 2). The datasheet gives the measured gain at every corner.
     - gain4 to gain32 and calib_gain (DR13), and the gain tables of
       doc/datasheet.rst.
   * - DR26
     - A code difference cannot be held by a row: near a tie at bit 6 or 7
       the two searches end 64 to 128 codes apart with both offsets inside
       the window.
     - medium
     - same_code_uv and v0_difference_uv are held (DR15), and
       code_difference is printed without a limit.
     - agree prints code_difference (0 in all seven agree runs of this
       whole run).
   * - DR27
     - The cost budget was already exceeded: 37.5 minutes on 8 cores, about
       130 minutes of single-thread jobs before the faults, and trim set each
       of its 18 points with alterparam and reset.
     - medium
     - trim and drift set their codes with alter on sources, the trim driver
       fault aims at a short row, the calib, trim and model decks use KLU,
       and each bench prints its time.
     - The README gives the whole run's time and the sum of its runs:
       59 min 18 s on 8 cores and 391 min of CPU time in the later whole run of 2026-12-24 (51 min 25 s and 358 min before gmref), still over the 30 and 150 minutes that the run aims at, so the overrun is in signoff/pending with the attempts in doc/failures.rst.
   * - DR28
     - The CPU-time wrapper's test asserted a cpu_s above zero, rounded to
       0.1 s, for a child of about 50 ms. On a faster machine of 8 cores it
       printed 0.0 and CI stopped in pytest after 24 s.
     - high
     - The wrapper prints cpu_s to the millisecond. Its sum of own and
       children's usage is tested with known figures, and the printed figure
       is held to at least the CPU time that the child reports of itself,
       which holds at any speed. Every test was read for a figure that
       depends on the machine: the logic bench's test no longer asserts its
       cpu_s, the run-time tests read fixed logs, and the record's test
       checks the date only.
     - tests/test_cputime.py and tests/test_logic.py, and CI on a clean clone.
   * - DR29
     - Below 2048 the model was a bow fitted from codes 1023, 1536 and 2047,
       never held against transistors, although about one part in seven
       calibrates there and the record's normal draw reached code 1098.
       model_check looked only at 2211 and 2688, and no calib or agree run
       ended below 2048.
     - high
     - Below 2048 the model takes the lower bits' steps on top of bit 10, as
       on top of bit 11 above it, and below 1024 each step moves from its
       single-bit weight toward that step in proportion to the weight set
       above it. The bow is gone. model_check holds four check codes that no
       parameter is fitted from, 708 and 1640 below 2048 and 2211 and 2688
       above. The agree_shift bench adds 4 mV to the threshold of the
       op-amp's INM units by alter, in the whole circuit and the block runs
       alike, so that a nominal part calibrates below 2048.
     - model_check at every corner (0.086 to 0.117 of w0), and agree_shift at
       tt: the whole circuit and the model both end at code 1568, same_code_uv
       0.22 uV and v0_difference_uv -0.25 uV, held by agree_shift_same_code,
       agree_shift_v0 and agree_shift_code (at most 2047). The record's normal
       draw reaches codes 1572 to 2693 and the uniform draw 649 to 3666
       (``make record`` of 2026-12-25).
   * - DR30
     - ngspice falls back from gmin stepping to source stepping without
       stopping, and those follower points lay up to 67 uV off
       (trim_gap_mismatch 94.7 against 55.3 uV), yet no deck or post script
       noticed, and the trim and drift decks ran at an unstated reltol.
     - high
     - The posts of trim, follower and drift and the model's block runs fail
       when the log shows source stepping or a transient operating point,
       and each of those decks states its reltol (1e-3, 1e-4 in the model's
       block deck). With trimdrive extracted, op fell back at tt -40 C and
       ss_cold 27 C, so the trim bench and the model's block deck now solve
       their points in one dc sweep over a code node, which fell back in
       none of the trim driver's nine runs and kept the gap within 0.01 uV
       of op's. At reltol 1e-3 a point holds to about 0.2% of its offset
       (37 uV at code 0, tt -40 C), which moves the gap by under 0.1 uV.
     - tests/test_runtime.py and tests/test_trimgap.py (a logged trim run
       with gmin stepping off fails), and a scratch copy with
       ``gminsteps=0``: the trim bench at ss_cold, 9 samples and three
       temperatures, failed in all 12 runs instead of printing gaps of up
       to 79.3 uV (2026-12-24); with the dc sweep and every leaf extracted,
       the same copy at ss_cold, 3 samples and three temperatures, failed in
       all 6 runs (2026-12-25). No run of the last whole run fell back: its
       trim, drift, follower and model logs show no source stepping and no
       transient operating point.
   * - DR31
     - The collector outputs sat near 1.1 V while their diodes sat at 0.4 to
       0.58 V, and the compensation mirrors' outputs sat at D1 and D2 while
       their diodes sat at MA and MB. The chain's gain was 1.07 to 1.12, rose
       2.7% from -40 to 125 C and moved with the code.
     - medium
     - Every diode and its output in the chain have a cascode at one gate
       bias, VCN for the collectors (40/2) and VCP for the mirrors (lvt 8/2),
       with the diode's gate on the input node, so LA and MA keep their
       voltages. A 1 uA self-cascode generator in compmirror, in weak
       inversion like the cascodes, sets both biases. The mirrors became four
       standard-threshold 8/4 units a side, whose matching constant is half
       that of lvt. The trim bench prints the chain's gain at codes 0, 2048
       and 4095 at -40, 27 and 125 C on the nominal circuit, and
       superposition_2047_uv.
     - chain_gain_temperature at every corner (largest change 0.034%, 0.051%
       and 0.057% at tt, ss_cold and ff_hot, gains 0.9993 to 1.0006), and
       superposition_2047_uv of -86.6, -92.7 and -41.7 uV there (0.96 mV at
       tt before). drift_after_27c is still missed at one sample (130.0 uV at
       tt sample 29, the next 90.2 uV), from the ladder's current division,
       which changes with temperature (doc/failures.rst), and stays in
       signoff/pending.
   * - DR32
     - One 40/2 replica unit a side spreads the half span by about 10% (one
       sigma), and ss_cold sample 28 reached 10.96 mV, 1 mV above the
       locked 10 mV.
     - medium
     - Four 40/2 units a side in common centroid at the op-amp pair's
       current density (tail 24 uA), with identical 4/8 load, diode and
       output units. One sigma of the ladder bias over 30 samples at tt fell
       from 8.8% to 3.9% in a scratch bench of gmref alone. The divider's
       segments went to 27.5 kOhm, 0.955 uA at most at the crossing corners.
     - trim_range and trim_cover over the samples (least half span 12.75 mV at
       ss_cold sample 19, least trim_cover 12.01 mV, ladder bias 3.30 uA at
       most at ss_cold, in the last whole run), and the
       trim crossing runs of doc/crossings.rst.

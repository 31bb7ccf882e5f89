Design review
=============

The plan was reviewed once before any circuit existed, and a second reading
of the plan added one case (R1 below). A later review of the layout, model,
logic and fault plan added DR9 to DR12. Each line gives the failing case, its
severity, the fix and the bench or run that covers it now. Figures come from
the benches named in the last column, run with the opamp, compmirror, ladder
and collectors extracted from their layouts and the other blocks from their
schematics, in the whole run of 2026-12-24 (``signoff run
signoff/autonul.toml``), unless the line names another run.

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
       codes 0 and 4095 (0.243 V and 0.779 V at ss_cold, -40 C), and the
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
       the 90 samples of offset_cal_mismatch the gain lies between 1123 and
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
     - logic_bench on clean RTL (0 failures in 1647 checks over 407
       offsets, with a search window of 50.5 uV at tt), and the planted
       fault keep_or_clear, which fails logic_bench in the whole run (818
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
       are met on the extracted core (at most 31.8 uV, at ss_cold).
   * - DR12
     - The trim DAC is not additive: at tt the offset at code 2047 lies
       about 0.96 mV below the sum of its single-bit weights, so a linear
       model lands codes away from the circuit.
     - medium
     - trim adds operating points at codes 1023, 2047, 3071 and 3072 and
       prints superposition_uv, the worst difference from the weights' sums.
       The model carries a bow fitted from codes 1023, 2047, 3071, 3072 and
       4095, its block deck instantiates the leaves in the order of
       circuits/autonul.spice and measures the comparator inside that
       netlist.
     - trim prints superposition_uv at every corner; the post script's tests
       hold a case with a known 500 uV error. model_agreement and
       agree_samples: the model picks the circuit's code at tt, ff_hot and
       three of four tt samples, one code away at ss_cold and two at tt
       sample 1, and agree prints v0_difference_uv within 1.7 uV, so the block runs
       draw the whole circuit's mismatch. The planted fault trimdrive_sense
       fails offset_cal_mismatch through the weights of the block runs.

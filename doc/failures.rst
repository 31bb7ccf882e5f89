Design failures
===============

Each note gives what failed, why, and what changed. Figures that name a bench
come from ``signoff sim`` runs of that bench, and the others from scratch decks
of the single block, run outside CI and not kept in the project. The notes on
the op-amp, the trim path and the comparator were written before the layout
existed, so their figures are from the schematic. Later simulated figures come
from runs with the opamp, compmirror, ladder and collectors extracted from
their layouts unless the note says otherwise, and the hold figures from the
flow's routed logic.

Op-amp
------

gm1 out of reach at 10 uA a side
  The lvt PMOS pair's gm/Id saturates near 16, so gm1 topped out near
  0.16 mS and the gain-32 bandwidth would have been about 190 kHz at ss,
  125 C with cap high. The tail went to 24 uA with four 40/2 devices a side,
  and Cc came down to 2.4 pF (257 kHz there now, closed bench at ss_cold).

DC gain of 60 dB
  With the pair at L = 1 um its output resistance (340 kOhm) limited the
  first stage. L = 2 um gives 66 to 70 dB (64 dB at ff, 125 C).

Flicker noise of the NMOS load
  Two 8/2 devices a side with 10 kOhm gave 28 nV/rtHz from the load alone.
  The load was enlarged to two 32/2 a side. The phase margin then fell to
  57 deg at ff, -40 C, and Rz went from 1.5 to 4.4 kOhm to bring it back.

Input pair in triode when hot
  With 15 kOhm of degeneration D1 reached 0.87 V while the common source
  fell to 0.90 V at 125 C. The offset was -26 mV at ff with res high and
  -160 mV at fs, and the gain-32 amplifier fell to a gain of 3. The
  degeneration went to 7.5 kOhm, which keeps D1 at least 0.17 V below the
  common source.

Low gain at fs, 125 C
  A 28/0.5 second stage held D2 near 0.72 V, which left the D2 side of the
  pair 0.17 V of VSD and 48 dB of gain. An 80/0.5 device brings D2 within
  50 mV of D1 and gives 58.8 dB there, with 0.06 mV of systematic offset at
  tt.

Loop break that loaded the output
  A 1 kH inductor break loaded OUT and showed 13 deg of false phase at
  10 Hz. The follower and loop benches use Middlebrook's double injection.

False 25 us gain
  The untrimmed offset of about 1 mV drove OUT to a rail within 25 us, so
  the 25 us open-loop gain read 45. The measurement nulls the offset from a
  follower operating point first and then steps the input by 50 uV.

Empty noise contributions
  ngspice writes per-device noise vectors only when .noise has its
  points-per-summary argument, so the noise bench gives it.

Trim path
---------

Gap above budget with a one-unit dump
  With a single dump unit after stage 0 (a two-unit leg) the largest gap
  was 56.9 uV at tt and 63.6 uV at ff, 125 C, and 68.9 uV on the worst
  mismatch sample. In weak inversion the kit's models bring the ladder's
  ratio near the LSB down to about 1.70, where a linear network gives 1.83.
  Two dump units in parallel (a 1.5-unit leg) raise bit 1 over bit 0 to
  1.83 to 1.93. The gap is then about 50 uV at tt and 55 uV at ff, 125 C.

Collector diodes too high
  At W/L = 40 the collector diodes sat at 0.611 V with 4.3 uA at ss,
  -40 C, above the 0.6 V that keeps the steering devices pinched off. Four
  20/1 units a side (W/L = 80) held them at 0.583 V. The units are now 40/4
  (W/L = 40 again) against flicker noise, which the lower ladder current of
  gmref allows: 0.569 V at 3.1 uA there (trim bench, schematic).

Divider of gmref above 1 uA
  gmref's first divider, 35 segments of 20 kOhm (res_high_po 0.69/38.7),
  drew 1.27 uA from REF at ff, -40 C with res low in a scratch deck of the
  block. 34 segments of 26 kOhm (0.69/52) draw 0.98 uA there and set Vx to
  REF/34, 20.6 mV, which also lifts the span by 3%. The crossing runs then
  found 1.009 uA at slow_passive_low, -40 C. The segments went to 27.5 kOhm
  (0.69/55), which keeps Vx and draws 0.955 uA there at most (trim at the four
  crossing corners, every leaf but trimdrive extracted, 2026-12-24).

Collector noise that does not fall with area
  With the collectors at 40/4 (two fingers) the trim path still gave
  15.8 nV/rtHz at ff_hot, the collectors 13 of it. Units of 40/8, lvt 40/8,
  lvt 20/8 and 80/8 gave 34.21 to 34.48 nV/rtHz in all against 34.65
  (noise bench on the schematic at ff_hot, one run each),
  because at 1.2 to 1.6 uA a side the units sit in weak inversion, where
  their channel noise is shot noise of the current and does not depend on
  size. The collectors keep 40/4, which holds LA at 0.57 V at ss, -40 C.

Systematic offset drift from the 12 kOhm load
  Raising the load degeneration from 7.5 to 12 kOhm lifted D1 by 60 mV while
  D2 stayed at the second stage's gate voltage, 110 mV below D1. The
  untrimmed offset of the nominal circuit went from -0.43 to -1.14 mV and
  moved by -229 uV from 27 to 125 C, and the drift bench read 241 uV on the
  nominal circuit at tt. XMN2 was narrowed in steps (drift at tt, nominal
  schematic): W = 56 gave 168 uV, 40 gave 105 uV, 32 gave 35 uV and 24 gave
  108 uV of the opposite sign. 10 kOhm with W = 48 gave 10 uV but 36.4
  nV/rtHz at ff_hot. XMN2 is now 32/0.5, with the follower's phase margin
  still 63.5 deg at ff_hot (schematic).

Drift over the mismatch samples
  The drift row is missed on the samples, and stays open in
  signoff/pending with its best figure. Three attempts, each run with
  ``signoff sim`` on the schematic unless noted:

  - gmref as first built, with XMN2 at 80/0.5: 241 uV on the nominal
    circuit at tt, from the systematic offset above.
  - XMN2 at 32/0.5: 35 uV nominal at tt, 17 and 46 uV at ss_cold and
    ff_hot, and 26 to 157 uV over the 30 samples at tt. The change at 125 C
    follows the code at +0.55 uV a code and the change at -40 C at -0.43,
    so the correction itself still moves by about +7% and -5% of its value,
    against +17% and -16% before gmref.
  - The replica's tail at 4, 6 and 8 uA (two, three and four fingers, with
    four, three and two output units to keep the span): the half span moved
    by -4.0/+4.6%, -3.3/+4.2% and -3.0/+4.0% from 27 C to -40 and 125 C at
    tt, so the replica's inversion level is not the lever.

  A probe of the follower at tt showed the ladder source's current over
  the op-amp unit's gm within 1.7% from -40 to 125 C, the collectors and
  compensation mirrors gaining 2.7% (1.072 to 1.101 of the ladder current,
  their outputs sitting at higher VDS than their diodes), and the op-amp's
  effective transconductance for an injected current moving 2.4% against
  its unit gm. The remaining tilt is in those mirrors and in the op-amp,
  not in gmref.

Trim chain gain off 1 and moving with temperature
  The collector outputs sat at MA, 1.1 to 1.4 V, while their diodes sat at
  LA, 0.4 to 0.58 V, and the compensation mirrors' outputs sat at D1 and D2,
  0.5 V below their diodes at MA. The collectors gained 1.06 to 1.10 and the
  mirrors 1.01 to 1.03, so the chain's gain was 1.07 to 1.12 and rose 2.7%
  from -40 to 125 C at tt (scratch deck of the follower with the trim path,
  every leaf extracted). Every diode and its output now have a cascode at one
  gate bias, with the diode's gate on the input node, so LA and MA keep the
  voltages they had. The first bias, a 2/1 diode over a 1/8 device, ran in
  strong inversion and held VCN near 0.88 V at every temperature while the
  cascodes' Vgs fell, so the diode-side cascodes reached triode at 125 C and
  the gain rose by 0.9 to 1.5% there (scratch deck of the two leaves with
  ideal ladder currents, tt, ss and ff). A 10/1 diode over a 1/3 device in
  weak inversion tracks the cascodes, and the gain moves by 0.03% at tt from
  -40 to 125 C (trim bench, every leaf extracted).

Drift after the cascoded chain
  With the chain's gain flat the drift row is still missed on the samples.
  Three more attempts, each with the drift bench at tt over 30 samples:

  - Cascoded chain with the lvt mirrors of two 8/4 units, the two chain
    leaves from their schematics and the others extracted: 110.7 uV at
    sample 6, one sample above 100 uV.
  - Standard-threshold mirrors of four 8/4 units a side, whose matching
    constant is 5.9 against 10.9 mV um for lvt: 122.2 uV at sample 29 in the
    same configuration, and 130.0 uV at sample 29 with every leaf extracted,
    the next sample at 90.2 uV. One sample is above 100 uV in both. The
    mirrors are kept, because they halve the mirrors' share of the spread
    below and lower the trim path's noise at ff_hot from 15.8 to 14.4 nV/rtHz.
  - The ladder source and gmref's PMOS diode at 32/4 instead of 8/1, which
    takes the diode's 0.5 V of extra VSD out of the ladder bias (trim path
    from schematics): 99.3 uV against 110.3 uV with the same draws, but one
    trim point at tt, 27 C fell to source stepping. It was not kept, because
    the ladder's source would need several slots of the drawn array.

  The rest is in the ladder. Its current division changes with temperature:
  the share of bit 0 in the ladder current is 35% lower at -40 C than at
  125 C, bit 4's 10%, bit 8's 2.8%, while bit 11's is 1.7% higher (scratch
  deck at tt, every leaf from its schematic). A lower bit's step on top of bit 11
  therefore moves by about -5% at -40 C and +5% at 125 C against the code-0
  offset, and the nominal circuit's drift at a fixed code follows the bit
  pattern: -174 to +4 uV at -40 C and -41 to +159 uV at 125 C over codes 2150
  to 2600, with 27 uV rms about a line of -0.25 and +0.32 uV a code (same
  scratch setup). The
  samples end at codes 2186 to 2560. Alters of each device group's delvto by
  one sigma gave, after a 27 C search, -33/+30 uV for the A side of the input
  pair (through its code), 15 to 20 uV for each mirror group, 5 to 10 uV for
  each collector group and under 10 uV for the load and gmref (nominal
  circuit at tt, schematics). A ladder whose division holds over temperature
  was not tried.

Span of the mismatch samples below 12.5 mV
  The replica's own offset scales each sample's half span by
  (Vx + Vos)/Vx. The plan took three sigma of a pair unit's offset near
  3 mV, about 15% of Vx. Over the 30 samples of the whole run the half span
  spread from -24% to +15% of nominal at tt (12.36 to 18.84 mV) and reached
  10.96 mV at ss_cold sample 28, so four ss_cold samples and one tt sample
  lie below the 12.5 mV that the plan sets, while the ladder bias rose to
  3.58 uA at ss_cold. A larger Vx shrinks the spread in proportion, and
  REF/26 with a 2:5 output mirror would keep the bias under 4 uA. It was not
  run.

  A scratch bench of the op-amp's bias and gmref alone, with a row of 30
  samples at tt (``signoff sim`` of a scratch copy of the project, schematic),
  printed the ladder bias of each sample. One sigma of the bias over the
  samples, as a fraction of its mean, measures the replica's spread:

  - one 40/2 unit a side, as built: 8.8%;
  - two units a side (tail 12 uA, load and diode doubled): 6.8%;
  - four units a side with the load and diode drawn four times wider
    (16/8) and the three 4/8 output units: 3.7%, but the nominal bias fell
    from 2.77 to 2.53 uA and its ratio to tt moved at ss_cold and ff_hot,
    because the 16/8 diode and the 4/8 outputs no longer match;
  - four units a side with every load, diode and output unit the same
    4/8 device (twelve a side, four and three): 3.9%, with the nominal bias
    unchanged at all three corners (2.77, 3.15 and 2.45 uA).

  The last is built. Its tail carries 24 uA, so gmref draws 26 uA instead
  of 9 uA, and the supply current rises by about 17 uA. A larger Vx was not
  taken, because tanh compression of the replica, which follows
  temperature, grows with it.

Pin currents of an extracted leaf
  The trim bench read gmref's supply current, its divider current and the
  ladder bias from device names (``@m.xgm.xpd...``), which an extracted
  layout renames (X0 to X133). The bench now reads currents at the leaves'
  pins through the zero-volt sources that ``.probe i(xgm,1)`` and its like
  insert, which read the same from a schematic and a layout; the offsets
  moved by less than 0.01 nV. The ladder bias is now the ladder's own supply
  current, 2.71 uA at tt against 2.77 uA in the bias diode.

Trim bench precision
  ngspice's ``echo`` keeps six significant digits, about 0.1 uV on a 25 mV
  offset. The bench writes its points with ``print`` and ``numdgt=12``.

Variable names in bench output
  ``echo "..._code$code_v"`` reads a variable named ``code_v``, and every run
  failed. The figure names are written with ``{$code}``.

Stale value after a failed operating point
  A failed ``op`` would have repeated the previous point's value. The bench
  destroys its plots before each point, so a failed point leaves its line
  out and the post script stops with an error.

Comparator and logic
--------------------

Fast comparator decided wrongly at default tolerances
  The first comparator had a wide tail switch and decided in about 2 ns. A
  -5 mV input came out as Q = 1, and ramps flipped at random within
  +/-10 mV. Trapezoidal steps longer than twice the regeneration time
  constant flip its sign, and on fF nodes the charge tolerance hides this
  from the step control. The tail is now a weak lvt device, the latch PMOS
  are standard-Vt and the latch NMOS longer, for more gain before
  regeneration, and the decks that clock the comparator set
  ``reltol=1e-4``. Decisions then hold to +/-0.2 to 1.2 mV at every corner.

Latch capacitors broke the offset
  72 fF MIM capacitors on the latch nodes made the default tolerances
  clean, but they delayed the latch until the input pair's drains saturated
  near the tail. The latch mismatch then dominated, and one mismatch sample
  moved from -8 mV at tt to -44 mV at ff, 125 C. The capacitors are gone,
  and the tolerance is set in the deck instead, at a cost of 13 to 42% of
  the calib CPU time.

vlnggen wrote empty file names
  With only ``.sv`` sources vlnggen wrote a library and an object folder
  with empty names. The Makefile copies the wrapper to ``sar_cosim.v``,
  passes ``-sv --top-module sar_cosim`` and checks that the library exists.

Unknown outputs in an Icarus reset test
  A testbench that set ``rst_n = 0`` only at its declaration made no falling
  edge, so every flip-flop stayed unknown. Reset must be driven low from an
  initial block after time 0. The RTL is unchanged.

Hold margin lost after routing
  With ``HOLD_SLACK_MARGIN`` at 0.1 ns the routed logic, timed at the fast
  corner alone, kept 0.090 ns on the removal check of the search registers
  against the synchronised reset. The flow repairs hold on estimated
  parasitics with both corners loaded in one session, and its figure came
  out above the one-corner figure on the extracted parasitics. The margin
  is 0.2 ns now. At the fast corner the worst hold path is then the removal
  check from the rst_n port to the first synchroniser flip-flop (0.233 ns),
  and the worst path inside the logic is trim[11] to itself (0.240 ns), from
  ``make flow`` of 2026-12-24.

Benches
-------

Supply parameter missing in the control section
  The first calib run voided every measure, because ``vdd`` is a deck
  parameter and not a vector in the control section. The whole-circuit
  include exports the threshold with ``.csparam half = {vdd/2}``.

Comparator output as the timing probe
  Measuring the delay from STROBE to a crossing of Q fails for every
  decision that leaves Q unchanged, and a failed measure voids the run. The
  calib bench measures to the latch decision instead, where one of the two
  latch nodes rises at every evaluation.

Noise contributors by device name
  With the op-amp extracted, the noise bench's sums over named devices
  (``onoise.m.xamp.xma1...``) met vectors that no longer existed, because
  the extracted netlist numbers its devices, and ngspice voided the run. The
  deck now writes every device's density to a file, and
  ``autonul.noiseparts`` groups the devices by their terminals in the run's
  netlist. It fails when the groups do not add up to the total within 1%.
  At tt the schematic and the extracted core give 41.06 and 41.07 nV/rtHz
  (``signoff sim signoff/autonul.toml noise --corner tt``, with and without
  ``--schematic``).

Source stepping in the trim bench
  Each operating point of the trim bench takes about 2 s, most of it in
  gmin stepping, so the 99 trim runs of the whole run cost more than an
  hour of CPU time. With gmin stepping switched off (``.option noopiter
  gminsteps=0``) ngspice used source stepping and each point took half the
  time, but several points of a run came out up to 67 uV away from the
  gmin-stepped solution (ss_cold sample 9), and trim_gap_mismatch read
  94.7 uV against 55.3 uV. The benches keep ngspice's default stepping, and
  KLU in place of Sparse saves about 12% of each operating point with the
  same results to the printed digit.

A fallback that nothing noticed
  ngspice falls back from gmin stepping to source stepping, or to a
  transient operating point, without stopping, and the trim, drift,
  follower and model decks printed whatever it reached. The posts of the
  trim, follower and drift benches and the model's block runs now fail when
  the log shows either, and the decks state their reltol (1e-3, and 1e-4 in
  the model's block deck). A scratch copy with ``gminsteps=0`` added to the
  trim path include, run as the trim bench at ss_cold with 9 samples and the
  three temperatures (2026-12-24), failed in all 12 runs with "an operating
  point left gmin stepping", where it had printed gaps of up to 79.3 uV.

Source stepping with the extracted trim driver
  With trimdrive extracted, the trim bench's operating points fell back to
  source stepping at tt -40 C and at ss_cold 27 C, and the check above
  failed trim_gap there. Scratch copies of the tt -40 C deck (2026-12-24)
  tried four ways to its 18 points:

  - op with ``gminsteps=100``: had not finished after 10 minutes;
  - op at reltol 1e-4 and 1e-5: fell back at 2 and at 8 points;
  - op with ``itl1=500``: no fallback, but code 2048 lay 76 uV off the
    figure that the other ways agree on;
  - one dc sweep over the points, the bits set from a code node by
    behavioural sources, at reltol 1e-3: no fallback, in 14 s against 25 s.

  The trim bench and the model's block deck now sweep their points with dc.
  The check still catches a fallback there: the scratch copy with
  ``gminsteps=0``, run as the swept trim bench at ss_cold with 3 samples and
  the three temperatures (2026-12-25), failed in all 6 runs. No run of the
  trim driver's configuration fell back (nine runs), and where
  op had not fallen back the gap stayed within 0.01 uV of op's (31.430
  against 31.432 uV at ss_cold 27 C, 32.207 against 32.206 uV at tt -40 C).

A vector that shadowed a node in the trim bench
  The first swept trim bench named a vector ``vbt`` and then read
  ``v(vbt)[k]``, and ngspice stopped with "indexing a scalar (vbt)" in all
  three runs of the trim driver's configuration at tt. The level of VBT is
  now read into ``vbt_level``.

Operating points at reltol 1e-3 hold to about 0.2% of the offset
  The same copies showed that at reltol 1e-3 an offset depends on the path
  that reaches it. At code 0, tt -40 C, op read -16.4458 mV, and op at
  reltol 1e-4 and 1e-5 and one dc sweep read -16.4084 mV within 0.01 uV:
  37 uV, 0.23% of the offset, apart. The spread grows with the offset (8 uV
  at code 2048, 30 uV at 4095). The trim gap, a difference between near
  codes, moved by under 0.1 uV and the range by 0.2%, and tighter tolerances
  fell back more often, so the trim and drift decks stay at reltol 1e-3 and
  say so. The model's block deck runs at 1e-4.

Systematic offset of the drawn comparator
  The extracted comparator decides at +11.3 mV (CIN - REF, tt, nominal)
  against 0.1 mV as a schematic, in a scratch deck of the comparator alone
  that bisects with eleven strobes (2026-12-24). Without its extracted
  capacitors it reads 0.08 mV. Removing one coupling capacitor at a time
  moved the offset by up to 35 mV (CKB to LM, 1.62 fF): about 15 to 25 mV a
  fF on LP and LM, because the weak-inversion pair leaves little signal when
  the latch closes. The block routes every net on metal1 tracks stacked in
  one channel, so a stub from the PMOS row crosses the tracks above its own
  and not its partner's, and the two sides differ by 0.1 to 0.3 fF (LM to
  RSTN 0.57 against LP to SETN 0.26 fF, INM to DM 0.90 against INP to DP
  0.61 fF). Running each pair's tracks over the same span gave 12.8 mV and
  was not kept. In detection the op-amp's gain of about 1940 divides the
  offset to about 6 uV at the input, and offset_cal holds at the three
  corners, but with mismatch the comparator's offset reached 23.1 mV in 16
  samples at tt, near the block deck's +-24 mV bisection. The bisection now
  spans +-48 mV and the model fails at its edge. A drawing of two mirrored
  halves, each routing its own side's nets, would remove the systematic
  part; it is not drawn yet.

Source stepping at code 4095 with the cascoded chain
  In the trim driver's own configuration (trimdrive extracted, the other
  leaves from their schematics) the trim bench fell back to source stepping
  at ss_cold in all three temperatures, at code 4095 of the dc sweep, where
  the LB side of the cascoded chain carries no current and its nodes are
  held only by leakage, and in some of the chain-gain operating points.
  trimpost refuses those runs, so trim_gap of that configuration is open in
  signoff/pending. ``.option itl1=400`` and ``.option rshunt=1e12`` in the
  deck changed nothing (``signoff sim signoff/trimdrive.toml trim --corner
  ss_cold``). With every leaf extracted no run of the whole run fell back.

Other ways to faster operating points
  At a mismatch sample each follower operating point of the model deck took
  about 4.7 s (137 s for 29 points at tt sample 6, run alone), against
  about 1.5 s at the nominal corner, and gmin stepping is most of it. None
  of these kept the answer:

  - Fewer gmin steps (``.option gminsteps=3``) ran 2.4 times faster but
    moved single points by up to 0.5 uV, and with ``reltol=1e-6`` added it
    settled at a false operating point with OUT at the upper rail.
  - Nodesets on the op-amp's nodes (OUT, AP, AM, D1, D2) solved code 0 of
    the trim deck directly, but at the default reltol the result lay 11 to 477 uV from
    the gmin-stepped one. With ``reltol=1e-7`` the answer was exact, but
    only codes with bit 11 set solved directly, and the trim points took as
    long as before.
  - A DC sweep from one code to the next took longer than a fresh
    operating point, because a full-swing step of a trim input does not
    converge from the previous solution either.

  The default gmin stepping gave the same offsets to 0.01 uV at reltol
  from 1e-3 to 1e-7 in those runs, so the benches kept it. With trimdrive
  extracted it no longer did (see the two notes above on the dc sweep and
  on reltol 1e-3).

  Three more ways were tried on the swept trim deck at tt -40 C with every
  leaf extracted (scratch copies, 2026-12-25), where one sweep of 18 points
  takes about 28 500 Newton iterations, about 1600 a point:

  - Continuation: each bit's level ramped from one code's value to the
    next's over 4, 10 or 20 steps of the sweep, so that each step starts
    close to the last. It took 100 000 to 122 000 iterations, because a
    sweep point still fails to converge from the point before and falls
    back to gmin stepping, now at more points.
  - ``gminfactor`` of 30, 100 and 1000 in place of the default: 30 000 to
    35 000 iterations and the same figures.
  - Nodesets on every node of the op-amp and the trim path but the ladder
    and the trim driver, taken from a solved point at code 2048: code 2047
    then solved in 51 iterations against 1632, within 0.06 uV. KLU
    refused the nodesets (the copy ran on Sparse), and the values would have
    to come from a first solve of each corner and sample and be written into
    the netlist that the run reads, which one ngspice run does not do. Not
    built.

  So the whole CI run stays over the 150 minutes of CPU time that it aims at
  (signoff/pending).

CPU time rounded to zero on a fast machine
  The CPU-time wrapper printed cpu_s to 0.1 s, and its test asserted a
  figure above zero for a child of about 50 ms. On a faster machine it
  printed 0.0 and CI stopped in pytest. The wrapper prints milliseconds, its
  sum is tested with known usage figures, and the printed figure is held to
  at least the CPU time that the child reports of itself. The logic bench's
  test no longer asserts its cpu_s, which depends on the machine.

No CPU time from ngspice
  This ngspice build answers ``rusage totalcputime`` with its elapsed time,
  which a run of twelve copies on eight cores showed (12.6 s elapsed
  against 7.8 s of user time), and its ``shell`` command does nothing in
  batch mode. The decks therefore print run_s, ngspice's elapsed time of
  one run on one thread, which bounds its CPU time from above. The command
  benches print cpu_s from the operating system's account of their
  simulator runs.

VBT settling read from the whole transient
  The first start-up figure of gmref, the last time at which VBT was more
  than 5 mV from its value at DONE, read 675 us in the calib bench at tt,
  because each trim edge of the search kicks VBT by up to 17 mV for a few
  microseconds through the ladder source's gate capacitance. VBT itself was
  settled 10 us after the supply ramp began. The benches now measure the
  settling up to the reset release at 60 us.

Results lost between operating points
  In the drift bench every ``op`` makes a new plot, so vectors kept with
  ``let`` vanished before the drift was computed. The bench carries the code
  and the offsets in control variables.

Keyword as a function name in the logic bench
  A testbench function named ``inside`` stopped iverilog with a syntax
  error, because ``inside`` is a SystemVerilog operator. The function is
  ``correctable`` now.

Unpacked array parameters in Icarus
  Icarus 13 rejects a ``localparam`` that is an unpacked array ("sorry:
  unpacked array parameters are not supported yet"). The reset points of
  the logic bench are initialised variables.

String arms of a conditional in Icarus
  iverilog would not elaborate a conditional operator whose arms were a
  string literal and a ``$sformatf`` call ("Data types bool and string of
  ternary do not match"). The logic bench chooses its message with ``if``
  and ``else``.

Layout
------

Cells left by an earlier run
  LVS of the ladder showed VDD shorted to the substrate and thousands of
  licon errors. Magic had loaded the ``ladder.mag`` left in build/layout by
  the previous run, and the new array was drawn over the old one at another
  pitch. The layout rule of the Makefile now deletes the block's own cells
  before its script runs.

P+ implant gap in the ladder
  At a 3.6 um column pitch the p+ implant around the input source lay
  0.375 um from its neighbours' implant, against 0.38 um in the KLayout
  deck (psdm.1). Magic merges implant gaps only below about 0.37 um, so the
  gap stayed. The pitch is 3.62 um, which leaves 0.395 um.

Latch-up tap distance in the ladder
  Magic's rules found p-diffusion in the middle of the array more than
  15 um from an n-tap (LU.3, 80 places), because the only taps were in the
  ring. Every ladder unit now carries a tap strip above its gate contact,
  and the strips join into rows. The row pitch went from 11.0 to 11.4 um.

N+ implant gap at the ladder's ring
  The top row of unit taps lay 0.375 um from the ring's n+ implant
  (nsdm.1). The top side of the ring moved up by 0.1 um.

Guard ring corners in the op-amp
  The kit's guard ring with metal1 contact rows on all four sides broke the
  mcon spacing and the metal1 width where the rows meet at the corners. The
  top and bottom contact rows stop about 0.5 um short of the corners, and
  plain metal1 closes the ring.

Bias diode vias in the op-amp
  The drain vias of the bias diode ran past the ends of the device strips
  into the gate strap and broke the metal1 spacing. Each via now stays
  inside its strip.

Output inverters of the comparator drawn at the wrong width
  The comparator's output-inverter NMOS were first drawn with the 1/0.15
  logic unit against 0.5/0.15 in the schematic, and LVS failed on size.
  They now take the 0.5/0.15 unit of the reset switches.

Unequal DP and DM loads in the comparator
  The first drawing of the A B B A pair gave DP 7.56 fF against 6.36 fF on
  DM, because DP's track was longer, DP strips faced TAIL strips across the
  unit gaps and the INM track ran beside DP. The unit drains were
  reassigned so that DP faces DM, and the tracks below were reordered
  (INP LP DP DM LM INM) with spans symmetric about the axis, for 9.53 and
  9.75 fF.

Integer division in a layout script
  In digbuf's script ``$width / 2`` with integer widths gave 0, so two
  devices were placed 0.5 um off onto their neighbours, and LVS found every
  port shorted to the substrate. The script divides by 2.0.

Port stubs of the switch block in the gain fault
  In the copy that the gain_tap fault builds, the jogged XSP32 riser ended
  on the same x as the now unconnected PT32 port stub and shorted PT16 to
  PT32. Every port stub stops 0.5 um short of the jog level. A metal2 jog
  drawn right to left was also too short, because the track procedure
  padded its ends assuming x1 < x2; it pads by the smaller and larger ends.

Model
-----

Model below code 2048
  The bow fitted from codes 1023, 1536 and 2047 was never held against
  transistors below 2048. The model now takes the lower bits' steps on top
  of bit 10 there, as on top of bit 11 above it. Below 1024 the plain sum of
  the single-bit weights missed code 708 by 0.50 w0 at tt and 0.58 w0 at
  ss_cold, and code 1023 by 1.5 w0, so each step moves from w_i toward its
  step on top of bit 10 in proportion to the weight already set above it.
  Moving the steps between 1024 and 2047 toward those on top of bit 11 helped
  the nominal runs but doubled the error on one mismatch sample, and was
  dropped (model bench at tt, ss_cold and ff_hot and 3 samples at tt, chain
  leaves from their schematics).

Block runs read again at every reset
  The first model deck set the trim code with alterparam and reset, and
  every reset read the whole netlist and the kit's models again, so one run
  of the block deck took more than six minutes. The deck now sets its
  sources with alter and reads the netlist once. The operating points came
  out the same to the last printed digit (tt sample 1, run by hand).

Mode shift at a saturated code
  The gain-32 offset was first taken at codes 0 and 4095, where the offset
  times 32 drives OUT into a rail (a step gain of 2.9 at code 0). The shift
  is now measured at codes 2048 and 3072, both inside the swing, and taken
  as a line in the follower offset, because the two modes hold OUT at
  different levels and the op-amp's finite gain makes the shift move with
  the residual.

A linear bow of the correction
  The non-additivity of the trim DAC is not a function of the linear sum
  alone (codes 1758 and 2176 lie 0.07 mV apart in that sum and 0.49 mV
  apart in their error), and a square of the sum of the weights fitted it to
  210 uV rms over 67 codes at tt. With x |x|^0.5 and x |x| terms, fitted from
  the five multi-bit points alone, the error at codes near the calibrated
  one (2112 to 2372) stayed within 3.2 uV (`signoff sim` of a scratch trim
  deck with 67 codes at tt, schematic of that day with the core extracted).

A comparator transient that did not end
  The comparator offset was first found with a fresh transient for each
  bisection step. One of those transients, at tt sample 23, ran for 20
  minutes without finishing, and at a sample with mismatch each step took
  about 9 s against 1.4 s at the nominal corner. The bisection now runs in
  one transient that stops 90 ns after each STROBE edge, sets the next input
  with alter and resumes, so the circuit is solved once: 17 s for the same
  sample, with the same threshold (2.81 mV).

Block runs outside signoff draw other mismatch
  A block deck run by hand from a run folder gave another v0 (-25.13 mV
  against -24.49 mV) than the same deck under signoff. signoff's start-up
  file sets HSPICE compatibility, which changes the mismatch draws. Hand
  runs of the block deck are made with signoff's start-up folder in
  SPICE_USERINIT_DIR.

A bow that misses near the calibrated codes at ff_hot
  The bow of the model, fitted from codes 1023, 2047, 3071, 3072 and 4095,
  left 184 uV at those points at ff_hot against a w0 of 48.7 uV, and the
  model less the transistors reached +160 uV near the calibrated codes. Three
  changes were tried on the nominal extracted core at tt, ss_cold and
  ff_hot, against 46 to 68 follower points from scratch copies of the model
  block deck with more codes (`signoff sim` of that copy, one run a corner):

  - The same bow fitted from 2112, 2176, 2304, 2560 and 4095, which bracket
    the calibrated codes: fit residual 13.8, 11.6 and 51.4 uV (0.27, 0.30
    and 1.06 of w0), and up to 283 uV between 1856 and 2688 at ff_hot.
  - The same points with 2047 and 3072 added: 20.9, 17.9 and 107.8 uV at
    the fit points, up to 127 uV near the calibrated codes at ff_hot.
  - The bow on the weights measured on top of bit 11: up to 50 uV at the fit
    points and 30 uV near the calibrated codes, worse than without it.

  The cause is that a bit's step depends on what LA already carries, not on
  the linear sum. From code 0 each bit alone steps by w_i, but once bit 11
  loads the collectors a lower bit steps by u_i, which differs from w_i by
  -13% to -3% at tt and by +18.5% to -6% at ff_hot, and these steps add up:
  a pair of lower bits on top of bit 11 lands within 3.4 uV of the sum of
  their u_i from 2144 to 2688 at all three corners. The model now measures
  u_0 to u_10 at codes 2049 to 3072 and sums them on top of code 2048 for
  every code with bit 11. Below 2048 it keeps the bow, fitted from 1023,
  1536 and 2047, which only the record's uniform draw reaches. The model
  bench checks itself at 2211 and 2688, codes that it is not built from
  (3.4 uV at tt and 3.3 uV at ff_hot, 0.07 of w0).

The end of the correction window in the logic bench
  With the comparator offset of the model bench (vc = -0.19 mV at tt), the
  logic bench counted two residual failures at v0 = 0, where code 0 lies
  above the comparator threshold and every bit is rightly cleared. An offset
  now counts as inside the window when code 0 lies at or below that
  threshold and code 4095 at or above it.

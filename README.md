# Autonul

Autonul is a self-calibrating variable-gain amplifier for the front end of an
integrated Hall-effect current sensor on SKY130. A two-stage Miller op-amp sits
in a tapped res_high_po difference network with gains of 4, 8, 16 and 32, and its
output is referred to the 0.70 V reference REF. At start-up a successive
approximation state machine trims the op-amp's input offset through a twelve-stage
M/3M sub-binary PMOS current ladder. The ladder's two collectors feed two PMOS
compensation mirrors that inject their currents into the op-amp's first-stage
drains. A clocked StrongARM comparator watches the op-amp output in open loop, so
its own offset is divided by the op-amp's gain. The IP runs from 1.62 to 1.98 V
and from -40 to 125 C on the kit's 1.8 V devices.

```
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
```

| Block | File | Contents |
|---|---|---|
| opamp | circuits/opamp.spice | bias mirror, lvt input pair (ABBA), degenerated NMOS load, second stage, Cc and Rz |
| compmirror | circuits/compmirror.spice | two lvt PMOS mirrors, L = 4 um |
| ladder | circuits/ladder.spice | input source, twelve M/3M stages with steering pairs, terminator (typed out by circuits/gen_ladder.py) |
| collectors | circuits/collectors.spice | NMOS collector diodes at LA and LB and their outputs |
| trimdrive | circuits/trimdrive.spice | inverters that drive the steering gates |
| fbnet | circuits/fbnet.spice | two tapped res_high_po strings |
| inswitch | circuits/inswitch.spice | tap and calibration switches, gain decode |
| comparator | circuits/comparator.spice | lvt PMOS StrongARM evaluating on CLK rising, SR latch |
| digbuf | circuits/digbuf.spice | input buffer of the CLK and RST_N pins |
| sar_cal | rtl/sar_cal.sv | calibration state machine, run in ngspice through d_cosim and Verilator |

circuits/autonul.spice wires the blocks and the logic together. The decks in
benches/ are plain ngspice decks, each named after the figure that it measures.

## Results

<!-- results: written by doc/results.py -->

Figures from `signoff run signoff/autonul.toml`, the whole run at every corner, temperature and mismatch sample. The Status column says where each figure comes from: "extracted core" means that opamp, compmirror, ladder and collectors ran as extracted from their layouts and trimdrive, fbnet, inswitch, comparator and digbuf as schematics. A row with no limit has no worst value, so read its Least and Greatest columns.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Offset after calibration, gain 32, inputs at REF through the Hall plate model, typical corner (whole circuit) | at most 200 | 27.112 | uV | tt | 27.112 | 27.112 | met, extracted core |
| Offset after calibration, gain 32, inputs at REF through the Hall plate model (whole circuit, extracted core) | at most 200 | 51.518 | uV | ff_hot | 0.57547 | 51.518 | met, extracted core |
| Done flag after reset release (whole circuit) | at most 1.5 | 1.315 | ms | tt | 1.315 | 1.315 | met, extracted core |
| Offset after calibration for every mismatch sample (model fed each sample's transistor offset, gain, pole, weights and comparator offset) | at most 200 | 42.577 | uV | tt sample 19 | 0.1689 | 42.577 | met, model |
| Model offset after calibration against the whole circuit at the same corner | at most 60 | 31.76 | uV | ss_cold | 2.0169 | 31.76 | met, model against the extracted core |
| Correction range, half span, input-referred | at least 10 | 19.027 | mV | ss_cold temp=-40 | 19.027 | 29.966 | met, extracted core |
| Distance from zero to the nearer end of the correction window, every sample | at least 0 | 15.639 | mV | ss_cold sample 14 | 15.639 | 31.594 | met, extracted core |
| Largest gap between sorted correction values, input-referred | at most 80 | 54.624 | uV | ff_hot temp=27 | 38.422 | 54.624 | met, extracted core |
| Largest gap between sorted correction values, every sample | at most 80 | 55.33 | uV | tt sample 17 | 34.573 | 55.33 | met, extracted core |
| Closed-loop -3 dB bandwidth at gain 32 into 10 pF parallel 20 kOhm (extracted core) | at least 200 | 247.22 | kHz | ss_cold temp=125 | 247.22 | 461.8 | met, extracted core |
| Phase margin of the op-amp as unity-gain follower into 10 pF parallel 20 kOhm (extracted core) | at least 50 | 67.165 | deg | ff_hot temp=125 | 67.165 | 86.173 | met, extracted core |
| Phase margin of the closed-loop amplifier at each gain setting into 10 pF parallel 20 kOhm | at least 50 | 73.489 | deg | ff_hot gain=4 temp=125 | 73.489 | 90.314 | met, extracted core |
| Supply current with the clock stopped, after calibration | at most 0.3 | 0.19637 | mA | tt | 0.19637 | 0.19637 | met, extracted core |
| Input-referred noise at 10 kHz, gain 32, from .noise on the schematic (an estimate: ngspice has no periodic noise analysis) | at most 35 | 48.789 | nV/rtHz | ff_hot | 34.497 | 48.789 | missed, extracted core (stretch) |
| Failed checks of the self-checking Icarus bench of the calibration state machine against the model | at most 0 | 0 |  | tt | 0 | 0 | met, logic bench |
| Unknown outputs of the calibration state machine after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met, logic bench |
| DRC, routing and antenna violations of the calibration logic after the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met, flow |
| Worst setup slack of the routed calibration logic at slow and fast corners with a 5% derate | at least 0 | 14997 | ns | tt | 14997 | 14997 | met, flow |
| Worst hold slack of the routed calibration logic at slow and fast corners with a 5% derate | at least 0 | 0.233 | ns | tt | 0.233 | 0.233 | met, flow |
| Worst offset change at -40 and 125 C with the code held from a 27 C calibration, every sample (op-amp as follower through the reset switches); the specification asks for the figure and sets no limit | no limit | 57.358 | uV | tt sample 1 | 17.811 | 314.05 | measured, extracted core (stretch) |
| Offset after calibration, gain 32, inputs at REF through the Hall plate model, every mismatch sample at the typical corner (whole circuit) | at most 200 | 46.308 | uV | tt sample 6 | 13.269 | 46.308 | met, extracted core |
| Model offset after calibration against the whole circuit, every mismatch sample at the typical corner | at most 60 | 10.418 | uV | tt sample 1 | 0.6893 | 10.418 | met, model against the extracted core |

<!-- end of results -->

## Use

The calibration at the typical corner, which prints the final code and the offset:

    make calib

The calib bench simulates the whole circuit for 1.7 ms with the logic in d_cosim.
At the typical corner it took 43 s of CPU time on one thread (user time of
`signoff sim signoff/autonul.toml calib --corner tt`, schematic).

The tests, as CI runs them (pytest on the measurement code, then `signoff run`
whole on each configuration in signoff/):

    make test

`signoff` is a tool that the project needs and does not contain. It runs the
benches at every corner and holds each figure to the specification's limits in
signoff/autonul.limits.toml, which is a locked copy. Only a run whose last line
is SIGNOFF PASS is signed off. Rows and parts that are not met or not built yet
are listed in signoff/pending, and CI prints that list.

The whole run, `signoff run signoff/autonul.toml -j 8`, took 24 min 24 s of
wall time on 8 cores (2026-12-24, extracted core), of which the planted faults
took 11 min 26 s. CI also runs signoff/opamp.toml,
signoff/compmirror.toml, signoff/ladder.toml and signoff/collectors.toml, which
check DRC, LVS and one row on each drawn block alone.

The layout of the drawn blocks, into build/layout/ (`make all` draws it too):

    make layout

The crossing runs, kept outside CI and recorded in doc/crossings.rst:

    make crossings

## Layout

Four blocks are drawn, each by a short Magic Tcl script in layout/ that places
the kit's device generators and draws the wires with box and paint. Every
bench of signoff/autonul.toml simulates them from their extracted layouts; the
other blocks are simulated from their schematics. doc/layout_png.py (run with
$PYTHON_EXE) draws the pictures from build/layout/.

| Block | Size (um) | Area (um2) | Arrangement |
|---|---|---|---|
| opamp | 108.77 x 73.83 | 8030 | input pair common-centroid, A B B A over B A A B, with a dummy at each end of both rows, in a tap ring; NMOS load row dummy, A, B, B, A, dummy, sharing the pair's columns; degeneration resistors stacked in one orientation; second-stage NMOS level with the load row; Cc (MIM) under the output PMOS; bias row and its filter resistor above |
| compmirror | 57.73 x 14.06 | 812 | one row of eight 8/4 lvt units, the two mirrors interdigitated and mirrored about the row's centre (diode A, output B, output A, diode B, then the same in reverse), a dummy at each end, in one n-well whose top side is the VDD bus |
| ladder | 64.05 x 86.05 | 5512 | regular array of identical 10/2.5 units (the twelve M/3M stages and the terminator) inside a ring of dummies, 111 units with 49 dummies; the input source, two 4/1 fingers of the bias diode's geometry, in column 0 beside the array |
| collectors | 40.00 x 25.22 | 1009 | one row of diode and output units of both sides, DA DB OA OB mirrored about the centre with the sides exchanged, dummies at both ends, substrate guard ring |

![opamp](doc/layout_opamp.png)
![compmirror](doc/layout_compmirror.png)
![ladder](doc/layout_ladder.png)
![collectors](doc/layout_collectors.png)

## Planted faults

Each planted fault is a patch under tests/faults/ whose first lines say that it
is a deliberate test bug. `signoff run` applies it to a copy of the project and
checks that the named check fails there.

| Fault | Configuration | Patch | Must fail |
|---|---|---|---|
| comparator_polarity | signoff/autonul.toml | the comparator's INP and INM swapped in circuits/autonul.spice | offset_cal_tt |
| mirror_output | signoff/compmirror.toml | one output unit of a compensation mirror drawn onto the other first-stage drain in layout/compmirror.tcl (copy built with `make layout`) | LVS |
| keep_or_clear | signoff/autonul.toml | the two arms of the decision in rtl/sar_cal.sv exchanged, so that the trial bit is kept when CMP = 1 and cleared when CMP = 0 | logic_bench |
| trimdrive_sense | signoff/autonul.toml | bit 8's GA and GB outputs exchanged at the ports of circuits/trimdrive.spice, so that the bit steers the wrong way | offset_cal_mismatch, through the weights that the model takes from its block runs |

## Calibration

| CAL | AZ | Taps | AP | AM | Mode |
|---|---|---|---|---|---|
| 1 | 1 | open | REF | OUT | unity-gain reset |
| 1 | 0 | open | REF | REF | open-loop detection |
| 0 | x | G1 G0 | P tap | N tap | amplifier |

rst_n is synchronised in two flip-flops. Each bit then takes a reset clock, in
which its trial value is set and the follower settles, and a detection clock, in
which the output runs away from REF by the residual offset times the op-amp's
25 us gain. STROBE rises at the falling clock edge in the middle of detection, the
comparator decides on that edge, and the bit is cleared at the next rising edge if
OUT > REF. DONE rises 26 clocks after the first edge, and the code stays on
TRIM[11:0] as readback. Code 0 gives the most negative correction and 4095 the most
positive.

## Model

model/autonul_model.sv is a real-number SystemVerilog model of the calibration
loop around the same rtl/sar_cal.sv. Its parameters come from block runs of the
extracted core at the corner or mismatch sample in question
(benches/model_blocks.inc, run by autonul/model.py):

| Parameter | Block run |
|---|---|
| v0, w0 to w11 | follower offset at code 0 and at each bit alone |
| bow_a, bow_b | least-squares bow from codes 1023, 2047, 3071, 3072 and 4095 |
| a0, p1 | open-loop gain and pole, AC with the loop broken at the inverting input |
| swing_low, swing_high | OUT - REF at the rails in detection |
| vc | comparator offset, a bisection of seven STROBE edges in one transient |
| shift, shift_slope | gain-32 offset less follower offset at codes 2048 and 3072, as a line in the follower offset |

The residual at code c is v(c) = v0 + s(c) + g(s(c)) - sum of b_i g(w_i), with
s(c) the sum of the weights of the set bits and g(x) = bow_a x |x|^0.5 +
bow_b x |x|. The bow keeps the single-bit weights exact and bends the sum of
several bits. In the detection clock OUT - REF = a0 v(c) (1 - exp(-p1 t)),
clipped at the swing, and the comparator gives 1 above vc. The offset after
calibration is v(code) plus the mode shift.

The block deck instantiates the leaves in the order of circuits/autonul.spice,
so that a mismatch sample draws the same values there as in the whole circuit.
The agree bench (autonul/agree.py) runs the calib deck with the run's netlist
first and the model at the same corner or sample, and prints error_uv, the
difference of their signed offsets, and v0_difference_uv, the whole circuit's
follower offset at code 0 in the reset clock before the first trial less the
model's v0.

The 1000-offset record, after a whole run:

    make record

draws v0 from the spread of the model bench's mismatch samples at tt with a
fixed seed, keeps the nominal typical parameters, and writes doc/record.rst.

## Logic bench

The logic bench runs rtl/sar_cal.sv inside the real-number model of the loop
in Icarus (benches/logic_tb.sv), with the model parameters of the typical
corner on the extracted core (tests/cases/model_parameters_tt.txt). It
calibrates 407 offsets, spread over the correction window with its two ends
and four values just outside it. Each code must equal that of a reference
search in the testbench, which takes its decisions from the model's residual,
gain and comparator offset 25 us into detection and never from CMP. For an
offset inside the window the residual, less the comparator term, must lie
within one search window below zero (50.5 uV, which is w0 at tt). An offset is inside the window when code 0 lies at or below the comparator threshold and code 4095 at or above it. DONE must
rise 26 clocks after the first rising edge after reset release, CAL must stay
high during the search, and CAL and AZ must stay low for six clocks after
DONE. Five more runs assert reset in the middle of a search, from the
synchroniser to the detection of bit 0, and check the reset values and the
code of the search that follows.

The reset test (benches/logic_reset_tb.sv) starts with rst_n and CMP
unknown, drives rst_n low at 1 ns and keeps CMP unknown with the clock
running. It counts the output bits that are X or Z at six points: after the first rising and falling edges, in the second clock, just
before release, just after release and just before the next rising edge.

    signoff sim signoff/autonul.toml logic --corner tt

| Figure | Clean RTL | keep_or_clear applied | Limit |
|---|---|---|---|
| failures | 0 | 818 | at most 0 |
| unknown_outputs | 0 | 0 | at most 0 |
| checks | 1647 | 1647 | |
| offsets | 407 | 407 | |

Both columns were printed on 2026-12-24. The clean column is from the command
above. The fault column is from `python3 -m autonul.logic` on a copy of the
project with tests/faults/keep_or_clear.patch applied, where every code and
residual check failed; the whole signoff run applies the same patch as the
planted fault keep_or_clear. The phase of STROBE within the detection clock is
not checked here, because the model's decision depends only on the sign of the
residual; the calib bench's strobe_margin_us covers it on the transistors.

## Calibration logic flow

The calibration logic is also taken alone through the stock OpenROAD flow
(OpenROAD-flow-scripts, platform sky130hd), as a check that rtl/sar_cal.sv
synthesises, routes and meets timing in the kit's cells. flow/run.py runs
synthesis, floorplan, placement, clock tree, routing and finishing into
build/flow/, with the design config and constraints in flow/. It then times the
routed logic on its extracted parasitics one corner at a time, with the slow
(ss, -40 C, 1.60 V) and the fast (ff, -40 C, 1.95 V) Liberty views of the kit
and the 5% early and late derate of flow/constraint.sdc. The flow bench of
signoff/autonul.toml runs the same script.

    make flow

| Figure | Value (2026-12-24) | Limit |
|---|---|---|
| violations (detailed route DRC and antenna) | 0 | at most 0 |
| setup_slack_ns | 14997.31 | at least 0 |
| hold_slack_ns | 0.233 | at least 0 |

The setup figure is the half-period path from cmp, whose delay counts from the
falling edge that strobes the comparator. The worst hold path is the removal
check of the search registers against the synchronised reset at the fast
corner. The routed block has 133 cells (29 flip-flops, 8 clock buffers and 23
repair buffers among them) besides 30 tap cells and the fillers, on a die of
60 x 60 um with 61% of the core used. A run took 1 min 26 s of wall time on one
thread.

## Documents

- doc/design_review.rst: the review table and the bench that covers each case.
- doc/failures.rst: design failures met, with cause and fix.
- doc/crossings.rst: the crossing runs, with their command and what each printed.
- doc/datasheet.rst: the datasheet, its tables written by doc/datasheet.py from the last whole run and its plots by doc/plots.py (`make datasheet`).
- doc/record.rst: the model's 1000-offset record (`make record`).

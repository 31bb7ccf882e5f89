# Autonul

Autonul is a self-calibrating variable-gain amplifier for the front end of an
integrated Hall-effect current sensor on SKY130. A two-stage Miller op-amp sits
in a tapped res_high_po difference network with gains of 4, 8, 16 and 32, and its
output is referred to the 0.70 V reference REF. At start-up a successive
approximation state machine trims the op-amp's input offset through a twelve-stage
M/3M sub-binary PMOS current ladder. The ladder's two collectors feed two PMOS
compensation mirrors that inject their currents into the op-amp's first-stage
drains. Every mirror of that chain is cascoded on its diode and its output, so
its gain stays at 1 at every code and temperature. A clocked StrongARM comparator watches the op-amp output in open loop, so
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
                                         compmirror (PMOS, cascoded 1:1)        | Q
                                                 ^      ^                       v
                                          MA     |      |    MB          sar_cal (d_cosim)
                                         collectors (NMOS, cascoded 1:1)   CLK, RST_N in
                                                 ^      ^                 TRIM[11:0], DONE out
                                          LA     |      |    LB                 |
            VBP -> gmref -> VBT (2.8 uA) -> ladder (12 x M/3M, pfet_01v8) <-- trimdrive <--+
```

| Block | File | Contents |
|---|---|---|
| opamp | circuits/opamp.spice | bias mirror, lvt input pair (ABBA), degenerated NMOS load, second stage, Cc and Rz |
| gmref | circuits/gmref.spice | replica of four lvt pair units a side driven by REF/34, NMOS mirror load and difference diode, PMOS diode at VBT that biases the ladder source |
| compmirror | circuits/compmirror.spice | two PMOS mirrors of 8/4 units with lvt cascodes at VCP, and the 1 uA generators of VCP and VCN |
| ladder | circuits/ladder.spice | input source, twelve M/3M stages with steering pairs, terminator (typed out by circuits/gen_ladder.py) |
| collectors | circuits/collectors.spice | NMOS collector diodes at LA and LB and their outputs, 40/4 units, with 40/2 cascodes at VCN |
| trimdrive | circuits/trimdrive.spice | inverters that drive the steering gates |
| fbnet | circuits/fbnet.spice | two tapped res_high_po strings |
| inswitch | circuits/inswitch.spice | tap and calibration switches, gain decode |
| comparator | circuits/comparator.spice | lvt PMOS StrongARM evaluating on CLK rising, SR latch |
| digbuf | circuits/digbuf.spice | input buffer of the CLK and RST_N pins |
| sar_cal | rtl/sar_cal.sv | calibration state machine, run in ngspice through d_cosim and Verilator |

circuits/autonul.spice wires the blocks and the logic together. The decks in
benches/ are plain ngspice decks, each named after the figure that it measures.
Every deck that wires the trim path itself includes benches/trimpath.inc, which
places gmref, trimdrive, ladder, collectors and compmirror in the order of
circuits/autonul.spice, so that a mismatch sample draws the same values in the
block decks and in the whole circuit.

The ladder current follows gm1. gmref drives a replica of four 40/2 pair units
a side, drawn as the op-amp's pair and with its tail at the input pair's
current density, from REF and REF/34 below it. The difference current sinks
into an NMOS diode, and a separate NMOS output mirrors it into the PMOS diode at
VBT, which the ladder's input source mirrors. The correction half span is then
a ratio of matched transconductances times a fixed fraction of REF, about
16 mV at every corner. Four units a side keep the replica's own offset to
about 4% of REF/34 (one sigma), against 9% for one unit, so the span spreads
half as much over the mismatch samples.

## Results

<!-- results: written by doc/results.py -->

Figures from `signoff run signoff/autonul.toml`, the whole run at every corner, temperature and mismatch sample. The Status column says where each figure comes from: "every leaf extracted" means that all ten leaves ran as extracted from their layouts (capacitance only), with the top level's route capacitors taken from the floorplan, since the top level itself is not drawn. A row with no limit has no worst value, so read its Least and Greatest columns.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Offset after calibration, gain 32, inputs at REF through the Hall plate model, typical corner (whole circuit) | at most 200 | 7.1246 | uV | tt | 7.1246 | 7.1246 | met, every leaf extracted |
| Offset after calibration, gain 32, inputs at REF through the Hall plate model (whole circuit, extracted core) | at most 200 | 13.579 | uV | ff_hot | 7.1246 | 13.579 | met, every leaf extracted |
| Done flag after reset release (whole circuit) | at most 1.5 | 1.315 | ms | tt | 1.315 | 1.315 | met, every leaf extracted |
| Offset after calibration for every mismatch sample (model fed each sample's transistor offset, gain, pole, weights and comparator offset) | at most 200 | 26.531 | uV | tt sample 17 | 0.0904 | 26.531 | met, model |
| Model offset after calibration against the whole circuit at the same corner | at most 60 | 0.8624 | uV | ff_hot | 0.60439 | 0.8624 | met, model against every leaf extracted |
| Correction range, half span, input-referred | at least 10 | 14.375 | mV | ss_cold temp=-40 | 14.375 | 15.719 | met, every leaf extracted |
| Distance from zero to the nearer end of the correction window, every sample | at least 0 | 11.058 | mV | ss_cold sample 2 | 11.058 | 16.432 | met, every leaf extracted |
| Largest gap between sorted correction values, input-referred | at most 80 | 29.21 | uV | ff_hot temp=27 | 27.139 | 29.21 | met, every leaf extracted |
| Largest gap between sorted correction values, every sample | at most 80 | 31.843 | uV | tt sample 12 | 23.498 | 31.843 | met, every leaf extracted |
| Closed-loop -3 dB bandwidth at gain 32 into 10 pF parallel 20 kOhm (extracted core) | at least 200 | 246.59 | kHz | ss_cold temp=125 | 246.59 | 464.23 | met, every leaf extracted |
| Phase margin of the op-amp as unity-gain follower into 10 pF parallel 20 kOhm (extracted core) | at least 50 | 62.889 | deg | ff_hot temp=125 | 62.889 | 81.246 | met, every leaf extracted |
| Phase margin of the closed-loop amplifier at each gain setting into 10 pF parallel 20 kOhm | at least 50 | 71.523 | deg | ff_hot gain=4 temp=-40 | 71.523 | 90.414 | met, every leaf extracted |
| Supply current with the clock stopped, after calibration | at most 0.3 | 0.22069 | mA | tt | 0.22069 | 0.22069 | met, every leaf extracted |
| Input-referred noise at 10 kHz, gain 32, from .noise on the schematic (an estimate: ngspice has no periodic noise analysis) | at most 35 | 34.123 | nV/rtHz | ff_hot | 24.285 | 34.123 | met, every leaf extracted (stretch) |
| Failed checks of the self-checking Icarus bench of the calibration state machine against the model | at most 0 | 0 |  | tt | 0 | 0 | met, logic bench |
| Unknown outputs of the calibration state machine after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met, logic bench |
| DRC, routing and antenna violations of the calibration logic after the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met, flow |
| Worst setup slack of the routed calibration logic at slow and fast corners with a 5% derate | at least 0 | 14997 | ns | tt | 14997 | 14997 | met, flow |
| Worst hold slack of the routed calibration logic at slow and fast corners with a 5% derate | at least 0 | 0.233 | ns | tt | 0.233 | 0.233 | met, flow |
| Worst offset change at -40 and 125 C with the code held from a 27 C calibration, every mismatch sample at the typical corner (op-amp as follower through the reset switches) | at most 100 | 130.01 | uV | tt sample 29 | 7.3019 | 130.01 | missed, every leaf extracted (stretch) |
| Worst offset change at -40 and 125 C with the code held from a 27 C calibration, nominal circuit at the slow and fast corners | at most 100 | 91.033 | uV | ff_hot | 19.169 | 91.033 | met, every leaf extracted |
| Largest change of the trim chain's current gain (D1 - D2 over LA - LB) at codes 0, 2048 and 4095 from its 27 C value, at -40 and 125 C, nominal circuit | at most 1 | 0.056669 | % | ff_hot | 0.033693 | 0.056669 | met, every leaf extracted |
| Offset after calibration, gain 32, inputs at REF through the Hall plate model, every mismatch sample at the typical corner (whole circuit) | at most 200 | 18.676 | uV | tt sample 7 | 0.64441 | 18.676 | met, every leaf extracted |
| Model offset after calibration against the whole circuit, every mismatch sample at the typical corner | at most 60 | 7.5409 | uV | tt sample 2 | 0.371 | 7.5409 | met, model against every leaf extracted |
| Closed-loop gain at setting 4, from the Hall plate model to OUT at 10 Hz, within 15% of nominal | at least 3.4, at most 4.6 | 3.9471 |  | ff_hot temp=-40 | 3.9471 | 4.0337 | met, every leaf extracted |
| Closed-loop gain at setting 8, from the Hall plate model to OUT at 10 Hz, within 15% of nominal | at least 6.8, at most 9.2 | 7.8139 |  | ff_hot temp=-40 | 7.8139 | 8.1158 | met, every leaf extracted |
| Closed-loop gain at setting 16, from the Hall plate model to OUT at 10 Hz, within 15% of nominal | at least 13.6, at most 18.4 | 15.328 |  | ff_hot temp=-40 | 15.328 | 16.382 | met, every leaf extracted |
| Closed-loop gain at setting 32, from the Hall plate model to OUT at 10 Hz, within 15% of nominal | at least 27.2, at most 36.8 | 29.625 |  | ff_hot temp=-40 | 29.625 | 33.269 | met, every leaf extracted |
| Gain that the calibration run measures with its 1 mV step, within 15% of 32; every gain-32 row divides by it | at least 27.2, at most 36.8 | 30.156 |  | ff_hot | 30.156 | 32.369 | met, every leaf extracted |
| Time from the comparator's decision to the clock edge that samples it, worst of the twelve decisions | at least 20 | 24.973 | us | ss_cold | 24.973 | 24.985 | met, every leaf extracted |
| Model offset at the whole circuit's final code less the whole circuit's offset | at least -60, at most 60 | -0.8624 | uV | ff_hot | -0.8624 | 0.8612 | met, model against every leaf extracted |
| Model offset at the whole circuit's final code less the whole circuit's offset, every mismatch sample at the typical corner | at least -60, at most 60 | 7.5409 | uV | tt sample 2 | 0.371 | 7.5409 | met, model against every leaf extracted |
| Whole circuit's follower offset at code 0 less the model's v0, evidence that the block runs draw the whole circuit's values | at least -20, at most 20 | 2.2368 | uV | ff_hot | -0.19702 | 2.2368 | met, model against every leaf extracted |
| Whole circuit's follower offset at code 0 less the model's v0, every mismatch sample at the typical corner | at least -20, at most 20 | -0.17451 | uV | tt sample 2 | -0.17451 | -0.13629 | met, model against every leaf extracted |
| Worst difference between the model and the block runs at check codes that no parameter is fitted from, two in each half of the code range (708, 1640, 2211, 2688), as a fraction of the LSB weight w0 | at most 0.5 | 0.11709 |  | ss_cold | 0.086228 | 0.11709 | met, model |
| Offset after calibration in the model, mismatch samples 1 to 3 at the typical corner | at most 200 | 11.925 | uV | tt sample 3 | 1.2123 | 11.925 | met, model |
| Model offset at the whole circuit's final code less the whole circuit's offset, with 4 mV added to the threshold of the op-amp's INM input units so that the code ends below 2048 | at least -60, at most 60 | 0.22077 | uV | tt | 0.22077 | 0.22077 | met, model against every leaf extracted |
| Whole circuit's follower offset at code 0 less the model's v0, with 4 mV added to the threshold of the op-amp's INM input units | at least -20, at most 20 | -0.24766 | uV | tt | -0.24766 | -0.24766 | met, model against every leaf extracted |
| Whole circuit's final code with 4 mV added to the threshold of the op-amp's INM input units, evidence that agree_shift holds the model below 2048 | at most 2047 | 1568 |  | tt | 1568 | 1568 | met, model against every leaf extracted |

<!-- end of results -->

## Use

The calibration at the typical corner, which builds what it needs (the logic
for d_cosim and the drawn blocks) and prints the final code, the offset, the
DONE time and the CPU time of the run:

    make calib

The calib bench simulates the whole circuit for 1.7 ms with the logic in
d_cosim and every leaf extracted from its layout. On 2026-12-25, on a machine
of 8 cores whose CPU model reads AMD EPYC, `make calib` printed code 2313,
offset_uv 13.3096, done_ms 1.315, gmref_settle_us 9.976, run_s 57.85
(ngspice's elapsed time) and cpu_s 65.703 (the CPU time of signoff and ngspice
together), in 1 min 6 s of wall time. That calib run is the yardstick for the
run times below: machines of 8 cores differ by up to four times.

The tests, as CI runs them (pytest on the measurement code, then `signoff run`
whole on each configuration in signoff/):

    make test

CI (.ci/run) installs the Python packages into a virtual environment in
build/venv and puts it first on PATH, so that it also runs on a system Python
that refuses pip installs.

`signoff` is a tool that the project needs and does not contain. It runs the
benches at every corner and holds each figure to the specification's limits in
signoff/autonul.limits.toml, which is a locked copy. Only a run whose last line
is SIGNOFF PASS is signed off. Rows and parts that are not met or not built yet
are listed in signoff/pending, and CI prints that list.

The whole run of `signoff run signoff/autonul.toml` on 2026-12-25, with the
cascoded trim chain, every leaf extracted and the faults included, took 37 min
3 s of wall time on an AMD EPYC machine of 8 cores, where a calib run at tt
alone takes 1 min 15 s, and 251 min of CPU time (user and system time of
signoff and every simulator that it waited for). Its runs add up to 252 min
(model 89, trim 77, agree 29, calib 27, drift 15, agree_shift 4, the rest 11),
and the four planted faults took 3 min 5 s of wall time after the rows. The
same benches took 1.6 to 2.3 times as long as in the whole run of 2026-12-24
before the chain was cascoded (20 min 32 s and 140 min), while a calib run
alone took 1 min 15 s against 1 min 6 s. The rest of that rise appears only
with the runs side by side, and its cause was not looked into. CI also runs
the configuration of each drawn leaf (signoff/opamp.toml, gmref, compmirror,
ladder, collectors, trimdrive, fbnet, inswitch, comparator and digbuf), which
checks DRC, LVS and one row on that leaf alone. Before the chain was cascoded,
CI as a whole (.ci/run on a clean clone, empty HOME, 2026-12-25, same machine)
took 23 min 56 s to 26 min 9 s of wall time and 154 to 173 min of CPU time
(the shell's `times` for its children), under the 60 minutes but over the 150
minutes of CPU that it aims at; the overrun and the ways tried to cut it are
in signoff/pending and doc/failures.rst.

Each bench prints its time. The decks print run_s, the elapsed time that
ngspice reports at the end of the run, because this ngspice build gives no CPU
time of its own. A deck runs on one thread, so run_s bounds its CPU time from
above. The command benches (model, agree, logic, flow) print cpu_s, the CPU
time of their simulator runs.

The layout of the drawn blocks, into build/layout/ (`make all` draws it too):

    make layout

The crossing runs, kept outside CI and recorded in doc/crossings.rst:

    make crossings

## Layout

Every leaf is drawn, each by a short Magic Tcl script in layout/ that places
the kit's device generators and draws the wires with box and paint. Every
bench of signoff/autonul.toml simulates the leaves from their extracted
layouts (capacitance only). The top level is not drawn. Its route capacitors
come from a floorplan of the drawn leaves, which doc/floorplan.py reads from
the leaves' layouts and writes into circuits/autonul.spice and
doc/floorplan.rst (`make floorplan`); a test fails when the two disagree.
doc/layout_png.py (run with $PYTHON_EXE) draws the pictures from build/layout/.

| Block | Size (um) | Area (um2) | Arrangement |
|---|---|---|---|
| opamp | 108.90 x 77.94 | 8487 | input pair common-centroid, A B B A over B A A B, with a dummy at each end of both rows, in a tap ring; NMOS load row dummy, A, B, B, A, dummy, sharing the pair's columns; 12 kOhm degeneration resistors stacked in one orientation under the load row and the second stage; second-stage NMOS level with the load row; Cc (MIM) under the output PMOS with its metal3 bottom plate on OUT; OUT, VDD and the XMN2 source on straps of their own with via arrays of at least 2 x 2 cuts, and the VDD and VSS pins beside the second stage; bias row and its filter resistor above |
| compmirror | 141.40 x 13.00 | 1838 | bias NMOS (the VCN self-cascode beside its copy, all in one orientation) in a substrate ring at the left; one n-well ring holding the bias PMOS, a row of eight lvt 8/2 cascodes (CDA COA COA CDA, CDB COB COB CDB) and a row of sixteen 8/4 mirror units, DA DB OA OB OA OB DA DB mirrored about the centre, so all four devices share the row's centroid, a dummy at each end |
| ladder | 64.05 x 86.05 | 5512 | regular array of identical 10/2.5 units (the twelve M/3M stages and the terminator) inside a ring of dummies, 111 units with 49 dummies; the input source, two 4/1 fingers of the bias diode's geometry, in column 0 beside the array |
| collectors | 200.80 x 25.22 | 5064 | one row of 40/4 diode and output units (two fingers each) of both sides, DA DB OA OB mirrored about the centre with the sides exchanged, continued by the four 40/2 cascodes CDA CDB COB COA, so each side's pair shares one centroid, dummies at both ends, substrate guard ring |
| gmref | 164.40 x 61.43 | 10099 | replica pair drawn as the op-amp's array (40/2 lvt units, A B B A over B A A B, a dummy at each end of both rows) in one n-well strapped to CS; tail and ladder bias diode in one VDD well beside it; divider of 34 horizontal 0.69 um bars between a dummy at top and bottom; two rows of eighteen 4/8 NMOS units, A B A B A B D O O D B A B A B A between end dummies, gates facing a shared NA and NB channel |
| fbnet | 32.67 x 30.27 | 989 | one row of 24 vertical 0.69 um res_high_po bars, one a segment, in one orientation, the P and N twins side by side (P1 N1 N2 P2, P3 N3 N4 P4 and on), a dummy at each end with both heads on VSS, every port on the tap edge that faces inswitch, substrate guard ring |
| inswitch | 25.42 x 17.69 | 450 | one row of fourteen identical lvt 4/0.15 switches, each P switch mirrored about the centre from its N switch of the same gain (4, 8, 16, 32 outward), XSAP opposite XSAR, XSAZ opposite a dummy, a dummy at each end; decode gates in a row of their own above, the gain NOR3 gates centred on the axis, each enable reaching both switches of its pair over equal lengths |
| comparator | 31.60 x 20.08 | 634 | input pair in common centroid, dummy A B B A dummy (A is XM1, B is XM2) with the tail on the axis; cross-coupled PMOS, latch NMOS, reset switches and output inverters mirrored about the same axis; clock inverter at the left end and SR latch at the right, in one n-well; every net on metal1 tracks in two channels, which leaves the sides 0.1 to 0.3 fF apart and a systematic offset of 11.3 mV (extracted comparator alone at tt, scratch deck of 2026-12-24, doc/failures.rst) |
| trimdrive | 43.44 x 5.65 | 251 | twelve columns at the ladder's 3.62 um pitch, bit 11 on the left, each with its GA and GB inverters side by side in one row between a p-tap VSS rail and an n-tap VDD rail in one n-well; TRIM pins on the bottom edge, GA and GB pins on the top edge 0.5 um either side of each column centre, where the ladder's steering gate pins sit |
| digbuf | 3.00 x 5.46 | 16 | two inverters side by side in one row at a 1.4 um pitch, each PMOS over its NMOS on one gate, between a p-tap VSS rail and an n-tap VDD rail in one n-well |

![opamp](doc/layout_opamp.png)
![compmirror](doc/layout_compmirror.png)
![ladder](doc/layout_ladder.png)
![collectors](doc/layout_collectors.png)
![gmref](doc/layout_gmref.png)
![fbnet](doc/layout_fbnet.png)
![inswitch](doc/layout_inswitch.png)
![comparator](doc/layout_comparator.png)
![trimdrive](doc/layout_trimdrive.png)
![digbuf](doc/layout_digbuf.png)

## Planted faults

Each planted fault is a patch under tests/faults/ whose first lines say that it
is a deliberate test bug. `signoff run` applies it to a copy of the project and
checks that the named check fails there.

| Fault | Configuration | Patch | Must fail |
|---|---|---|---|
| comparator_polarity | signoff/autonul.toml | the comparator's INP and INM swapped in circuits/autonul.spice | offset_cal_tt |
| mirror_output | signoff/compmirror.toml | one output unit of a compensation mirror drawn onto the other first-stage drain in layout/compmirror.tcl (copy built with `make layout`) | LVS |
| keep_or_clear | signoff/autonul.toml | the two arms of the decision in rtl/sar_cal.sv exchanged, so that the trial bit is kept when CMP = 1 and cleared when CMP = 0 | logic_bench |
| trimdrive_sense | signoff/autonul.toml | bit 8's GA and GB outputs exchanged at the ports of circuits/trimdrive.spice and layout/trimdrive.tcl alike, so that the drawn block still matches and the bit steers the wrong way (copy built with `make layout`) | offset_cal_mismatch_short (samples 1 to 3 of offset_cal_mismatch), through the weights that the model takes from its block runs |
| gain_tap | signoff/autonul.toml | the gain-32 tap switches wired to the gain-16 taps in circuits/inswitch.spice and layout/inswitch.tcl alike, so that the drawn block still matches (copy built with `make layout`) | gain32, the closed bench's gain at setting 32 |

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
extracted leaves at the corner or mismatch sample in question
(benches/model_blocks.inc, run by autonul/model.py). The 38 follower points
are solved in one dc sweep over a code node (doc/failures.rst):

| Parameter | Block run |
|---|---|
| v0, w0 to w11 | follower offset at code 0 and at each bit alone |
| u0 to u10 | follower offset at 2048 plus each lower bit, less that at 2048 |
| t0 to t9 | follower offset at 1024 plus each lower bit, less that at 1024 |
| a0, p1 | open-loop gain and pole, AC with the loop broken at the inverting input |
| swing_low, swing_high | OUT - REF at the rails in detection |
| vc | comparator offset, a bisection of eight STROBE edges over +-48 mV in one transient; the model bench fails on an offset at the range's edge |
| shift, shift_slope | gain-32 offset less follower offset at codes 2048 and 3072, as a line in the follower offset |

A bit's step depends on what the collectors already carry. On top of bit 11
a lower bit moves the offset by u_i and on top of bit 10 by t_i, which differ
from its step w_i from code 0. With the cascoded chain they are 0.6% to 2.1%
smaller at tt and ss_cold, and at ff_hot up to 18% larger at bit 0. Steps
taken on top of the same upper bit add up to within a small fraction of w0
near the calibrated codes. The residual at code c, with b_i its bits, is:

| Codes | v(c) |
|---|---|
| 2048 to 4095 | v0 + w11 + sum of b_i u_i over i = 0 to 10 |
| 1024 to 2047 | v0 + w10 + sum of b_i t_i over i = 0 to 9 |
| 0 to 1023 | v0 + sum of b_i (w_i + (t_i - w_i) a_i / w10) over i = 0 to 9, with a_i the sum of w_j over the set bits j above i |

Below 1024 the bits are thus added from the top down, and each step moves
from w_i toward t_i in proportion to the weight already set above it. For a
chain whose offset is a smooth function of the steered current this rule is
exact to first order in the function's curvature. In scratch block runs of the
schematics at tt with more codes, the plain sum of the w_i missed code 1023 by
1.5 w0 and this rule by 0.03 w0.

Without the threshold shift of the agree_shift bench, every final code of the
whole run, of the whole circuit and of the model, keeps bit 11. Both draws of
the offset record reach codes below 2048 (doc/record.rst), the normal draw
through the lower tail of the samples' v0.

The op-amp leaves its follower state when AZ falls. While CAL = 1 and
AZ = 0, OUT - REF = a0 v(c) (1 - exp(-p1 t)), timed from the fall of AZ and
clipped at the swing; otherwise OUT rests at REF + v(c). STROBE is evaluated
after every other event of its time step, so an AZ edge on the same clock
edge is seen first, and the comparator gives 1 above vc. The offset after
calibration is v(code) plus the mode shift.

The model bench prints offset_uv and the 25 us gain that it used, and
check_uv, the worst difference between the model and the block runs at the
check codes, which the model is not built from. Two lie above 2048 beside
the calibrated codes (2211 and 2688) and two below it (708, which the
record's uniform draw reaches, and 1640, near the highest code at which a search
can end below 2048). The project row model_check holds check_uv to half of w0
at every corner.

The block deck instantiates the leaves in the order of circuits/autonul.spice,
so that a mismatch sample draws the same values there as in the whole circuit.
The agree bench (autonul/agree.py) runs the calib deck with the run's netlist
first and the model at the same corner or sample. It prints:

| Figure | Meaning | Row |
|---|---|---|
| error_uv | model's offset after calibration less the whole circuit's, magnitude | model_agreement (60 uV, every corner), agree_samples (4 samples at tt) |
| same_code_uv | model's offset at the whole circuit's final code less the whole circuit's offset | agree_same_code, agree_same_code_samples (+/-60 uV) |
| v0_difference_uv | whole circuit's follower offset at code 0, read in the reset clock before the first trial, less the model's v0 | agree_v0, agree_v0_samples (+/-20 uV) |
| code_difference | model's final code less the whole circuit's | none |

Both searches stop within one search window below zero, so error_uv alone
would pass a model whose v0 or weights are wrong. same_code_uv compares the
two at the same code, and v0_difference_uv shows that the block runs draw the
whole circuit's mismatch. code_difference has no limit, because in a
sub-binary ladder nearly equal corrections can lie hundreds of codes apart.

A nominal part calibrates above 2048, so the agree_shift bench runs the same
command with `--shift 0.004` to hold the model below it. The command then adds
4 mV to the delvto of every unit of the op-amp's input pair whose gate is INM,
by alter before the first analysis, in the whole-circuit deck and in the block
deck alike. The units are found by their gate in the run's netlist, because
the extracted op-amp numbers its devices (16 fingers of 10/2 on that side).
The shift lowers their threshold magnitude and raises the follower offset by
about 3.6 mV at tt, so the search clears bit 11 and ends near code 1570.
circuits/ stays unchanged. Its rows at tt are:

| Row | Figure | Limit |
|---|---|---|
| agree_shift_same_code | same_code_uv | +/-60 uV |
| agree_shift_v0 | v0_difference_uv | +/-20 uV |
| agree_shift_code | circuit_code, the whole circuit's final code | at most 2047 |

The offset record, after a whole run:

    make record

calibrates two seeded draws of 1000 offsets at code 0 in the model with the
nominal typical parameters. The first draws v0 from the spread of the model
bench's mismatch samples at tt. The second spreads v0 evenly over 10 mV either
side of the nominal v0, so that every bit is kept and cleared. Both print the
fraction within 200 uV, each miss and the range of codes reached, and the
record is written to doc/record.rst.

## Logic bench

The logic bench runs rtl/sar_cal.sv inside the real-number model of the loop
in Icarus (benches/logic_tb.sv), with the model parameters of the typical
corner on the extracted core (tests/cases/model_parameters_tt.txt, from
`signoff sim signoff/autonul.toml model --corner tt --samples 0`). It
calibrates 407 offsets, spread over the correction window with its two ends
and four values just outside it. Five more runs assert reset in the middle of
a search, from the synchroniser to the detection of bit 0, and check the reset
values and the code of the search that follows. Each calibration checks:

- the code against a reference search in the testbench, which takes its
  decisions from the model's residual, gain and comparator offset 25 us into
  detection and never from CMP;
- for an offset inside the window (code 0 at or below the comparator
  threshold and code 4095 at or above it), the residual less the comparator
  term within one search window below zero (50.5 uV at tt);
- DONE 26 clocks after the first rising edge after reset release, CAL high
  during the search, and CAL and AZ low for six clocks after DONE;
- for every bit, AZ high in the reset clock and low in the detection clock
  with one fall at the detection edge, and STROBE rising once, exactly 25 us
  after AZ falls, with no STROBE before bit 11 or after bit 0.

The reset test (benches/logic_reset_tb.sv) starts with rst_n and CMP
unknown, drives rst_n low at 1 ns and keeps CMP unknown with the clock
running. It counts the output bits that are X or Z at six points: after the
first rising and falling edges, in the second clock, just before release, just
after release and just before the next rising edge.

    signoff sim signoff/autonul.toml logic --corner tt

| RTL | failures | checks | Failed checks | Model code, offset_uv at tt |
|---|---|---|---|---|
| clean | 0 | 11948 | none | 2248, 24.2 |
| keep_or_clear patch | 819 | 11948 | code 407, residual 407, reset 5 | 0, 25558 |
| `assign az = !done;` | 10704 | 11948 | az 4944, strobe 4944, code 404, residual 407, reset 5 | 2306, 161.5 |
| `assign strobe = detect;` | 5760 | 11948 | strobe 4944, code 404, residual 407, reset 5 | 4095, 23985 |

unknown_outputs is 0 for every row. The clean row is from the command above
and the others from the same benches on scratch copies of rtl/sar_cal.sv, run
by hand with iverilog and vvp on 2026-12-24. The last two slips (AZ held high
through the search, STROBE at the start of detection) are scratch runs only,
not planted faults. The whole signoff run applies the keep_or_clear patch as
the planted fault keep_or_clear. The model columns are from model/calibrate.sv
with the same parameters.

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
check from the rst_n port to the first synchroniser flip-flop at the fast
corner (0.233 ns), and the worst hold path inside the logic is trim[11] to
itself (0.240 ns). The routed block has 133 cells (29 flip-flops, 8 clock buffers and 23
repair buffers among them) besides 30 tap cells and the fillers, on a die of
60 x 60 um with 61% of the core used. The `make flow` run of 2026-12-24 printed cpu_s 152.6,
the CPU time of the flow's tools on one thread.

## Documents

- doc/design_review.rst: the review table and the bench that covers each case.
- doc/failures.rst: design failures met, with cause and fix.
- doc/crossings.rst: the crossing runs, with their command and what each printed.
- doc/datasheet.rst: the datasheet, its tables written by doc/datasheet.py from the last whole run and its plots by doc/plots.py (`make datasheet`).
- doc/record.rst: the model's offset record, two draws of 1000 offsets (`make record`).

* Block runs of the model: the leaves wired as in circuits/autonul.spice, the logic replaced by sources

* The leaves are instantiated in the order of circuits/autonul.spice, so that a
* mismatch sample draws the same values here as in the whole circuit. Nothing
* before them draws mismatch. The decks that include this file put the run's
* header and netlist first.

* KLU as in the whole-circuit decks, reltol as for the comparator there. The
* model bench fails a run whose log shows a fallback from gmin stepping.
.option reltol=1e-4 klu

* SUPPLIES AND REFERENCES
.csparam half = {vdd/2}
vdd vdd 0 {vdd}
vrefsrc refsrc 0 0.70
rref refsrc ref 100
ibias ibias 0 10u

* HALL PLATE MODEL
vbiasp platep 0 0.90
vbiasn platen 0 0.50
rplate1 platep sensep 2k
rplate2 sensep platen 2k
rplate3 platep senseb 2k
rplate4 senseb platen 2k
vstep sensen senseb 0

* MODES
* CAL = 1, AZ = 1 is the reset follower, CAL = 1, AZ = 0 detection, CAL = 0 the
* amplifier at gain 32. The control section sets these sources and the trim
* point with alter, so the netlist is read once.
.csparam vdd_level = {vdd}
vcal cal 0 {vdd}
vaz az 0 {vdd}
vg1 g1 0 {vdd}
vg0 g0 0 {vdd}

* TRIM LEVELS
* Bit b of the code on node TRIMCODE (one volt a code step), at 0 or vdd; the
* 0.5 keeps floor clear of rounding.
btrim0 trim0 0 v = {vdd} * (floor((v(trimcode) + 0.5) / 1) - 2 * floor((v(trimcode) + 0.5) / 2))
btrim1 trim1 0 v = {vdd} * (floor((v(trimcode) + 0.5) / 2) - 2 * floor((v(trimcode) + 0.5) / 4))
btrim2 trim2 0 v = {vdd} * (floor((v(trimcode) + 0.5) / 4) - 2 * floor((v(trimcode) + 0.5) / 8))
btrim3 trim3 0 v = {vdd} * (floor((v(trimcode) + 0.5) / 8) - 2 * floor((v(trimcode) + 0.5) / 16))
btrim4 trim4 0 v = {vdd} * (floor((v(trimcode) + 0.5) / 16) - 2 * floor((v(trimcode) + 0.5) / 32))
btrim5 trim5 0 v = {vdd} * (floor((v(trimcode) + 0.5) / 32) - 2 * floor((v(trimcode) + 0.5) / 64))
btrim6 trim6 0 v = {vdd} * (floor((v(trimcode) + 0.5) / 64) - 2 * floor((v(trimcode) + 0.5) / 128))
btrim7 trim7 0 v = {vdd} * (floor((v(trimcode) + 0.5) / 128) - 2 * floor((v(trimcode) + 0.5) / 256))
btrim8 trim8 0 v = {vdd} * (floor((v(trimcode) + 0.5) / 256) - 2 * floor((v(trimcode) + 0.5) / 512))
btrim9 trim9 0 v = {vdd} * (floor((v(trimcode) + 0.5) / 512) - 2 * floor((v(trimcode) + 0.5) / 1024))
btrim10 trim10 0 v = {vdd} * (floor((v(trimcode) + 0.5) / 1024) - 2 * floor((v(trimcode) + 0.5) / 2048))
btrim11 trim11 0 v = {vdd} * (floor((v(trimcode) + 0.5) / 2048) - 2 * floor((v(trimcode) + 0.5) / 4096))

* TRIM POINTS
* Point k of vindex puts the k-th point of this table on TRIMCODE: the 38
* follower points in the order of the control section, then 4095.
vindex trimindex 0 0
btrimcode trimcode 0 v = pwl(v(trimindex), 0,0, 1,1, 2,2, 3,4, 4,8, 5,16, 6,32, 7,64, 8,128, 9,256,
+ 10,512, 11,1024, 12,2048, 13,2049, 14,2050, 15,2052, 16,2056, 17,2064, 18,2080, 19,2112,
+ 20,2176, 21,2304, 22,2560, 23,3072, 24,1025, 25,1026, 26,1028, 27,1032, 28,1040, 29,1056,
+ 30,1088, 31,1152, 32,1280, 33,1536, 34,708, 35,1640, 36,2211, 37,2688, 38,4095)

* COMPARATOR STIMULUS
* The comparator sees CIN in place of OUT, set from REF, and one STROBE edge.
vcin cin ref 0
vstrobe strobe 0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
vclk clk 0 0
vrst rst_n 0 0

* LEAVES
xfb 0 sensep sensen ref out pt4 pt8 pt16 pt32 nt4 nt8 nt16 nt32 fbnet
xsw vdd 0 g0 g1 cal az pt4 pt8 pt16 pt32 nt4 nt8 nt16 nt32 ref out ap am inswitch
xamp vdd 0 ap amx out ibias vbp d1 d2 opamp
.include trimpath.inc
xcmp vdd 0 cin ref strobe cmp comparator
xbclk vdd 0 clk clkbuf digbuf
xbrst vdd 0 rst_n rstbuf digbuf

* LOAD
cload out 0 10p
rload out 0 20k

* LOOP BREAK
* A DC path from the switches to the inverting input, and the AC drive beside it
lbreak am amx 1T
cbreak amx acin 1
vac acin 0 dc 0 ac 1

.control
set num_threads=1
set numdgt=12
echo "" > block_points.txt

* FOLLOWER AT THE TRIM POINTS
* Code 0 and each bit alone give v0 and the weights, 2048 with each lower bit the
* steps on top of bit 11, and 1024 with each lower bit the steps on top of bit 10.
* The model is not built from 708, 1640, 2211 and 2688, which check it near the
* calibrated codes. The points are solved in one dc sweep, not one op each: a
* sweep that stops early leaves the later points out, and the model bench then
* fails.
destroy all
dc vindex 0 37 1
let follower = v(out) - v(ref)
let points = length(follower)
let k = 0
foreach code 0 1 2 4 8 16 32 64 128 256 512 1024 2048 2049 2050 2052 2056 2064 2080 2112 2176 2304 2560 3072 1025 1026 1028 1032 1040 1056 1088 1152 1280 1536 708 1640 2211 2688
  if k < points
    let follower_$code = follower[k]
    print follower_$code >> block_points.txt
  end
  let k = k + 1
end

* OPEN LOOP AT CODE 2048
* The loop is closed for DC through lbreak and opened for AC by it.
alter vindex dc = 12
destroy all
ac dec 50 0.1 100meg
let gain = mag(v(out) / v(amx))
meas ac a0 find gain at=0.1
let corner_gain = a0 / sqrt(2)
meas ac f1 when gain=corner_gain fall=1
let p1 = 2 * pi * f1
print a0 >> block_points.txt
print p1 >> block_points.txt

* RAILS IN DETECTION
* The offset at code 0 is negative and drives OUT low, at 4095 high.
alter vaz dc = 0
foreach code 0 4095
  let index = 38 * $code / 4095
  alter vindex dc = $&index
  destroy all
  op
  let rail_$code = v(out) - v(ref)
  print rail_$code >> block_points.txt
end
alter vaz dc = $&vdd_level

* AMPLIFIER AT GAIN 32
* The offset at codes 2048 and 3072, whose follower offsets are above, with the
* gain from the 1 mV step between two operating points, as in calib. Both codes
* leave the gain-32 output well inside its swing.
alter vcal dc = 0
foreach index 12 23
  if $index = 12
    set code = 2048
  else
    set code = 3072
  end
  alter vindex dc = $index
  alter vstep dc = 0
  destroy all
  op
  let rest_out = v(out) - v(ref)
  set rest_out = "$&rest_out"
  alter vstep dc = -1m
  op
  let gain_$code = (v(out) - v(ref) - $rest_out) / 1m
  let amplifier_$code = $rest_out / gain_$code
  print amplifier_$code >> block_points.txt
  print gain_$code >> block_points.txt
end
alter vstep dc = 0
alter vcal dc = $&vdd_level

* COMPARATOR OFFSET
* Bisection on CIN - REF over +-48 mV, eight STROBE edges to 0.375 mV, in one
* transient that stops 90 ns after each rising edge, sets CIN for the next edge
* and resumes, so the circuit is solved once. CMP is 1 when CIN - REF is above
* the offset. The op-amp waits at its lower rail in detection, which keeps the
* steps long. The threshold moves by about 0.3 mV with the op-amp's state and
* the step limit, a fraction of a uV at the input.
alter vaz dc = 0
alter vindex dc = 0
set low = -48e-3
set high = 48e-3
set middle = 0
alter vcin dc = 0
set next = 190e-9
destroy all
stop when time > $next
tran 10n 2u
repeat 8
  let last = length(v(cmp)) - 1
  if v(cmp)[last] > half
    set high = $middle
  else
    set low = $middle
  end
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vcin dc = $middle
  let next_time = $next + 200e-9
  set next = "$&next_time"
  delete all
  stop when time > $next
  resume
end
let comparator = ($low + $high) / 2
print comparator >> block_points.txt
.endc

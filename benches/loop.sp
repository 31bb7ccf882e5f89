Autonul amplifier loop gain at the gain set by the parameter gain, by double injection

.include ../circuits/opamp.spice
.include ../circuits/fbnet.spice
.include ../circuits/inswitch.spice
.include ../circuits/trimdrive.spice
.include ../circuits/ladder.spice
.include ../circuits/collectors.spice
.include ../circuits/compmirror.spice
.include ../circuits/gmref.spice

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vrefsrc refsrc 0 0.70
rref refsrc ref 100
ibias ibias 0 10u

* HALL PLATE MODEL
vbiasp platep 0 0.90
vbiasn platen 0 0.50
rplate1 platep sensep 2k
rplate2 sensep platen 2k
rplate3 platep sensen 2k
rplate4 sensen platen 2k

* GAIN SELECT, NORMAL MODE
* G1 G0 = 00, 01, 10, 11 for gains 4, 8, 16, 32
vg1 g1src 0 {(gain >= 16) ? vdd : 0}
vg0 g0src 0 {(gain == 8) ? vdd : ((gain == 32) ? vdd : 0)}
rg1 g1src g1 1k
rg0 g0src g0 1k
rcal cal 0 1k
raz az 0 1k

* TRIM CODE
* 2304 (bits 11 and 8) splits the ladder current about evenly between D1 and D2.
vtrimhi trimhi 0 {vdd}
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 0 trim3 1k
rtrim4 0 trim4 1k
rtrim5 0 trim5 1k
rtrim6 0 trim6 1k
rtrim7 0 trim7 1k
rtrim8 trimhi trim8 1k
rtrim9 0 trim9 1k
rtrim10 0 trim10 1k
rtrim11 trimhi trim11 1k

* AMPLIFIER
* The probe sits between the op-amp output, which carries the load, and the feedback network.
xfb 0 sensep sensen ref fb pt4 pt8 pt16 pt32 nt4 nt8 nt16 nt32 fbnet
xsw vdd 0 g0 g1 cal az pt4 pt8 pt16 pt32 nt4 nt8 nt16 nt32 ref fb ap am inswitch
xamp vdd 0 ap am out ibias vbp d1 d2 opamp
.include trimpath.inc
vprobe fb out dc 0 ac 1
iprobe 0 fb dc 0 ac 0
cload out 0 10p
rload out 0 20k

.control
set num_threads=1

* VOLTAGE AND CURRENT INJECTION
ac dec 40 1 1g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1 1g

* LOOP GAIN
* Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = -ac1.v(out) / ac1.v(fb)
let ti = ac2.i(vprobe) / (1 - ac2.i(vprobe))
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_ph = 180 / pi * cph(loop)
settype decibel loop_db
setscale ac2.frequency

let crossover = 0
meas ac crossover when loop_db = 0 fall=1
if crossover > 0
  meas ac phase_c find loop_ph at=crossover
  let pm_deg = 180 + phase_c
  let crossover_khz = crossover / 1e3
  echo "pm_deg = $&pm_deg"
  echo "crossover_khz = $&crossover_khz"
end
let loop_dc_db = loop_db[0]
echo "loop_dc_db = $&loop_dc_db"

* RUN TIME
rusage totalcputime
.endc

.end

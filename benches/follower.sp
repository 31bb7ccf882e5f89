Autonul op-amp as a unity-gain follower, loop gain by double injection

.include ../circuits/opamp.spice
.include ../circuits/fbnet.spice
.include ../circuits/inswitch.spice
.include ../circuits/trimdrive.spice
.include ../circuits/ladder.spice
.include ../circuits/collectors.spice
.include ../circuits/compmirror.spice
.include ../circuits/gmref.spice

* The offset is read at the default reltol, stated here, and the post script
* fails a run whose log shows a fallback from gmin stepping.
.option reltol=1e-3

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vrefsrc refsrc 0 0.70
rref refsrc ref 100
ibias ibias 0 10u
ibiasz ibiasz 0 10u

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

* PLAIN FOLLOWER
* The probe sits between the output and the inverting input. vprobe carries
* the voltage injection and iprobe the current injection.
xamp vdd 0 ref fb out ibias vbp d1 d2 opamp
.include trimpath.inc
vprobe fb out dc 0 ac 1
iprobe 0 fb dc 0 ac 0
cload out 0 10p
rload out 0 20k

* FOLLOWER THROUGH THE RESET SWITCH
* CAL = 1 and AZ = 1 close AP to REF and AM to the output through the real switches.
xampz vdd 0 apz amz outz ibiasz vbpz d1z d2z opamp
xgmz vdd 0 vbpz ref vbtz gmref
xladz vdd 0 vbtz ga0 ga1 ga2 ga3 ga4 ga5 ga6 ga7 ga8 ga9 ga10 ga11
+ gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 gb8 gb9 gb10 gb11 laz lbz ladder
xcolz 0 laz lbz maz mbz vcnz collectors
xmirz vdd 0 vbpz maz mbz d1z d2z vcnz compmirror
xswz vdd 0 g0z g1z calz azz pt4 pt8 pt16 pt32 nt4 nt8 nt16 nt32 ref fbz apz amz inswitch
xfbz 0 sensep sensen ref fbz pt4 pt8 pt16 pt32 nt4 nt8 nt16 nt32 fbnet
vprobez fbz outz dc 0 ac 1
iprobez 0 fbz dc 0 ac 0
cloadz outz 0 10p
rloadz outz 0 20k
rg0z g0z 0 1k
rg1z g1z 0 1k
rcalz vdd calz 1k
razz vdd azz 1k

* HALL PLATE MODEL
vbiasp platep 0 0.90
vbiasn platen 0 0.50
rplate1 platep sensep 2k
rplate2 sensep platen 2k
rplate3 platep sensen 2k
rplate4 sensen platen 2k

.control
set num_threads=1

* OPERATING POINT
op
let tail_vsd_v = v(vdd) - v(xamp.tail)
echo "tail_vsd_v = $&tail_vsd_v"
let offset_mv = (v(out) - v(ref)) * 1e3
echo "offset_mv = $&offset_mv"
echo "d1_v = $&v(d1)"
echo "d2_v = $&v(d2)"

* VOLTAGE INJECTION, THEN CURRENT INJECTION
ac dec 40 1 1g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
alter @vprobez[acmag] = 0
alter @iprobez[acmag] = 1
ac dec 40 1 1g

* LOOP GAIN
* Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv = -ac1.v(out) / ac1.v(fb)
let ti = ac2.i(vprobe) / (1 - ac2.i(vprobe))
let loop = (tv * ti - 1) / (tv + ti + 2)
let tvz = -ac1.v(outz) / ac1.v(fbz)
let tiz = ac2.i(vprobez) / (1 - ac2.i(vprobez))
let loopz = (tvz * tiz - 1) / (tvz + tiz + 2)
let loop_db = db(loop)
let loop_ph = 180 / pi * cph(loop)
let loopz_db = db(loopz)
let loopz_ph = 180 / pi * cph(loopz)
settype decibel loop_db loopz_db
setscale ac2.frequency

let ugf = 0
meas ac ugf when loop_db = 0 fall=1
if ugf > 0
  meas ac phase_u find loop_ph at=ugf
  let pm_deg = 180 + phase_u
  let ugf_mhz = ugf / 1e6
  echo "pm_deg = $&pm_deg"
  echo "ugf_mhz = $&ugf_mhz"
end
let dc_gain_db = loop_db[0]
echo "dc_gain_db = $&dc_gain_db"

let ugfz = 0
meas ac ugfz when loopz_db = 0 fall=1
if ugfz > 0
  meas ac phasez_u find loopz_ph at=ugfz
  let pm_az_deg = 180 + phasez_u
  echo "pm_az_deg = $&pm_az_deg"
end

* RUN TIME
rusage totalcputime
.endc

.end

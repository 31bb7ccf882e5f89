Autonul amplifier at gain 32, closed-loop response from a differential Hall plate signal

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
* The signal sources sit in series with the sense contacts, half of it on each side.
vbiasp platep 0 0.90
vbiasn platen 0 0.50
rplate1 platep sensep 2k
rplate2 sensep platen 2k
rplate3 platep sensen 2k
rplate4 sensen platen 2k
vsigp inp sensep dc 0 ac 0.5
vsign inn sensen dc 0 ac 0.5 180

* GAIN 32, NORMAL MODE
* The control section also steps G1 and G0 through the other gains.
.csparam vdd_level = {vdd}
vg1 g1 0 {vdd}
vg0 g0 0 {vdd}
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
xfb 0 inp inn ref out pt4 pt8 pt16 pt32 nt4 nt8 nt16 nt32 fbnet
xsw vdd 0 g0 g1 cal az pt4 pt8 pt16 pt32 nt4 nt8 nt16 nt32 ref out ap am inswitch
xamp vdd 0 ap am out ibias vbp d1 d2 opamp
.include trimpath.inc
cload out 0 10p
rload out 0 20k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 10 100meg

let response = mag(v(out) - v(ref))
let gain = response[0]
let corner_level = gain / sqrt(2)
let bw = 0
meas ac bw when response = corner_level fall=1
if bw > 0
  let bw_khz = bw / 1e3
  echo "bw_khz = $&bw_khz"
end
echo "gain32 = $&gain"
wrdata closed_gain32.txt response

* THE OTHER GAINS
* Their responses are written for the datasheet, and their bandwidths printed.
foreach target 4 8 16
  let select_g1 = 0
  let select_g0 = 0
  if $target = 8
    let select_g0 = vdd_level
  end
  if $target = 16
    let select_g1 = vdd_level
  end
  alter vg1 dc = $&select_g1
  alter vg0 dc = $&select_g0
  ac dec 40 10 100meg
  let response = mag(v(out) - v(ref))
  let gain_here = response[0]
  let corner_level = gain_here / sqrt(2)
  meas ac bw_here when response = corner_level fall=1
  let bw_here_khz = bw_here / 1e3
  echo "gain{$target} = $&gain_here"
  echo "bw_gain{$target}_khz = $&bw_here_khz"
  wrdata closed_gain{$target}.txt response
end

* RUN TIME
rusage totalcputime
.endc

.end

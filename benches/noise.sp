Autonul amplifier input-referred noise at gain 32

* KLU gives wrong .noise results, so this deck uses the sparse solver.
.options sparse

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
vsig inp sensep dc 0 ac 1

* GAIN 32, NORMAL MODE
rg1 vdd g1 1k
rg0 vdd g0 1k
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
xfb 0 inp sensen ref out pt4 pt8 pt16 pt32 nt4 nt8 nt16 nt32 fbnet
xsw vdd 0 g0 g1 cal az pt4 pt8 pt16 pt32 nt4 nt8 nt16 nt32 ref out ap am inswitch
xamp vdd 0 ap am out ibias vbp d1 d2 opamp
.include trimpath.inc
cload out 0 10p
rload out 0 20k

.control
set num_threads=1
noise v(out) vsig dec 10 1k 100k 1
setplot noise1

* CONTRIBUTORS
* Device names differ between the schematic and an extracted netlist, so every
* device's output density is written out and autonul.noiseparts groups them.
set filetype=ascii
write noise_parts.raw

* INPUT-REFERRED DENSITY AT 10 KHZ
let point = 10
let gain = onoise_spectrum[point] / inoise_spectrum[point]
let vn_nv = inoise_spectrum[point] * 1e9
echo "vn_nv = $&vn_nv"
echo "noise_gain = $&gain"

* RUN TIME
rusage totalcputime
.endc

.end

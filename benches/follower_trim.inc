* Op-amp held as a follower through the reset switches, trim bits from the code on node TRIMCODE

.include ../circuits/opamp.spice
.include ../circuits/inswitch.spice
.include ../circuits/fbnet.spice
.include ../circuits/trimdrive.spice
.include ../circuits/ladder.spice
.include ../circuits/collectors.spice
.include ../circuits/compmirror.spice
.include ../circuits/gmref.spice

* KLU solves the operating points about 12% faster than Sparse. The offsets are
* read in uV at the default reltol, stated here, and the post script fails a run
* whose log shows a fallback from gmin stepping. At this reltol a point stops
* within about 0.2% of the offset of the one that reltol 1e-5 gives (37 uV at
* code 0, tt -40 C): the trim gap, a difference between near codes, moved by
* under 0.1 uV, and the drift is read at a code whose offset is a few hundred
* uV at most.
.option reltol=1e-3 klu

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vrefsrc refsrc 0 0.70
rref refsrc ref 100
ibias ibias 0 10u

* CONTROLS
* CAL = 1 and AZ = 1 hold the op-amp as a follower, taps open
rcal vdd cal 1k
raz vdd az 1k
rg1 vdd g1 1k
rg0 vdd g0 1k

* TRIM LEVELS
* Bit b of the code on node TRIMCODE (one volt a code step), at 0 or vdd through
* the logic's 1 kOhm; the 0.5 keeps floor clear of rounding. The deck drives
* TRIMCODE: the trim bench sweeps its points with dc, the drift bench sets each
* code of its search with alter.
btrim0 trimsrc0 0 v = {vdd} * (floor((v(trimcode) + 0.5) / 1) - 2 * floor((v(trimcode) + 0.5) / 2))
btrim1 trimsrc1 0 v = {vdd} * (floor((v(trimcode) + 0.5) / 2) - 2 * floor((v(trimcode) + 0.5) / 4))
btrim2 trimsrc2 0 v = {vdd} * (floor((v(trimcode) + 0.5) / 4) - 2 * floor((v(trimcode) + 0.5) / 8))
btrim3 trimsrc3 0 v = {vdd} * (floor((v(trimcode) + 0.5) / 8) - 2 * floor((v(trimcode) + 0.5) / 16))
btrim4 trimsrc4 0 v = {vdd} * (floor((v(trimcode) + 0.5) / 16) - 2 * floor((v(trimcode) + 0.5) / 32))
btrim5 trimsrc5 0 v = {vdd} * (floor((v(trimcode) + 0.5) / 32) - 2 * floor((v(trimcode) + 0.5) / 64))
btrim6 trimsrc6 0 v = {vdd} * (floor((v(trimcode) + 0.5) / 64) - 2 * floor((v(trimcode) + 0.5) / 128))
btrim7 trimsrc7 0 v = {vdd} * (floor((v(trimcode) + 0.5) / 128) - 2 * floor((v(trimcode) + 0.5) / 256))
btrim8 trimsrc8 0 v = {vdd} * (floor((v(trimcode) + 0.5) / 256) - 2 * floor((v(trimcode) + 0.5) / 512))
btrim9 trimsrc9 0 v = {vdd} * (floor((v(trimcode) + 0.5) / 512) - 2 * floor((v(trimcode) + 0.5) / 1024))
btrim10 trimsrc10 0 v = {vdd} * (floor((v(trimcode) + 0.5) / 1024) - 2 * floor((v(trimcode) + 0.5) / 2048))
btrim11 trimsrc11 0 v = {vdd} * (floor((v(trimcode) + 0.5) / 2048) - 2 * floor((v(trimcode) + 0.5) / 4096))
rtrim0 trimsrc0 trim0 1k
rtrim1 trimsrc1 trim1 1k
rtrim2 trimsrc2 trim2 1k
rtrim3 trimsrc3 trim3 1k
rtrim4 trimsrc4 trim4 1k
rtrim5 trimsrc5 trim5 1k
rtrim6 trimsrc6 trim6 1k
rtrim7 trimsrc7 trim7 1k
rtrim8 trimsrc8 trim8 1k
rtrim9 trimsrc9 trim9 1k
rtrim10 trimsrc10 trim10 1k
rtrim11 trimsrc11 trim11 1k

* HALL PLATE MODEL
vbiasp platep 0 0.90
vbiasn platen 0 0.50
rplate1 platep sensep 2k
rplate2 sensep platen 2k
rplate3 platep sensen 2k
rplate4 sensen platen 2k

* DEVICE UNDER TEST
xfb 0 sensep sensen ref out pt4 pt8 pt16 pt32 nt4 nt8 nt16 nt32 fbnet
xsw vdd 0 g0 g1 cal az pt4 pt8 pt16 pt32 nt4 nt8 nt16 nt32 ref out ap am inswitch
xamp vdd 0 ap am out ibias vbp d1 d2 opamp
.include trimpath.inc
cload out 0 10p
rload out 0 20k

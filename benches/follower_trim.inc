* Op-amp held as a follower through the reset switches, trim bits from sources vtrim0 to vtrim11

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
* whose log shows a fallback from gmin stepping.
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
* The decks set each bit's source to 0 or vdd_level with alter, so that the
* circuit is read only once.
.csparam vdd_level = {vdd}
vtrim0 trimsrc0 0 0
vtrim1 trimsrc1 0 0
vtrim2 trimsrc2 0 0
vtrim3 trimsrc3 0 0
vtrim4 trimsrc4 0 0
vtrim5 trimsrc5 0 0
vtrim6 trimsrc6 0 0
vtrim7 trimsrc7 0 0
vtrim8 trimsrc8 0 0
vtrim9 trimsrc9 0 0
vtrim10 trimsrc10 0 0
vtrim11 trimsrc11 0 0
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

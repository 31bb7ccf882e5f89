* Whole circuit at gain 32 with both inputs at REF through the Hall plate model

* LEAF BLOCKS AND TOP LEVEL
.include ../circuits/opamp.spice
.include ../circuits/compmirror.spice
.include ../circuits/gmref.spice
.include ../circuits/ladder.spice
.include ../circuits/collectors.spice
.include ../circuits/trimdrive.spice
.include ../circuits/fbnet.spice
.include ../circuits/inswitch.spice
.include ../circuits/comparator.spice
.include ../circuits/digbuf.spice
.include ../circuits/autonul.spice

* The comparator regenerates on fF nodes in a few ns. At the default reltol the
* transient steps over it and decisions at ff, 125 C can be wrong by tens of mV.
* KLU takes about 16% less CPU time than Sparse on the calib transient.
.option reltol=1e-4 klu

* SUPPLIES AND REFERENCES
.csparam half = {vdd/2}
vdd vdd 0 pwl(0 0 {ramp} {vdd})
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
vstep sensen senseb pwl(0 0 {step_at} 0 {step_at + 1u} -1m)

* GAIN SELECT, CLOCK AND RESET
rg1 vdd g1 1k
rg0 vdd g0 1k
vclk clksrc 0 pulse(0 {vdd} 25u 5n 5n 25u 50u {clock_pulses})
rclk clksrc clk 1k
vrst rstsrc 0 pwl(0 0 60u 0 60.005u {vdd})
rrst rstsrc rst_n 1k

* DEVICE UNDER TEST
xdut vdd 0 sensep sensen ref out ibias g1 g0 clk rst_n done
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 autonul
cload out 0 10p
rload out 0 20k

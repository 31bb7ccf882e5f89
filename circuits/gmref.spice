.subckt gmref VDD VSS VBP REF VBT

* REPLICA TAIL
* three fingers of the op-amp's 4/1 bias unit, 6 uA, the pair's 3 uA a unit
XMT CS VBP VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16

* REPLICA PAIR
* one 40/2 lvt unit of the op-amp's pair a side, well on the common source, so
* that gm of a unit follows gm1 / 4 over process, supply and temperature.
* The gate at REF - VX carries more current and drives the output side.
XRA NA REF CS CS sky130_fd_pr__pfet_01v8_lvt W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRB NB REFX CS CS sky130_fd_pr__pfet_01v8_lvt W=40 L=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* REF DIVIDER
* VX = REF / 34, 20.6 mV, well below 2 n UT so that the pair stays linear.
* 34 segments of 26 kOhm in one width, 0.97 uA from REF at ff, -40 C, res low.
XRX1 REF REFX VSS sky130_fd_pr__res_high_po_0p69 l=52
XRX2 REFX X2 VSS sky130_fd_pr__res_high_po_0p69 l=52
XRX3 X2 X3 VSS sky130_fd_pr__res_high_po_0p69 l=52
XRX4 X3 X4 VSS sky130_fd_pr__res_high_po_0p69 l=52
XRX5 X4 X5 VSS sky130_fd_pr__res_high_po_0p69 l=52
XRX6 X5 X6 VSS sky130_fd_pr__res_high_po_0p69 l=52
XRX7 X6 X7 VSS sky130_fd_pr__res_high_po_0p69 l=52
XRX8 X7 X8 VSS sky130_fd_pr__res_high_po_0p69 l=52
XRX9 X8 X9 VSS sky130_fd_pr__res_high_po_0p69 l=52
XRX10 X9 X10 VSS sky130_fd_pr__res_high_po_0p69 l=52
XRX11 X10 X11 VSS sky130_fd_pr__res_high_po_0p69 l=52
XRX12 X11 X12 VSS sky130_fd_pr__res_high_po_0p69 l=52
XRX13 X12 X13 VSS sky130_fd_pr__res_high_po_0p69 l=52
XRX14 X13 X14 VSS sky130_fd_pr__res_high_po_0p69 l=52
XRX15 X14 X15 VSS sky130_fd_pr__res_high_po_0p69 l=52
XRX16 X15 X16 VSS sky130_fd_pr__res_high_po_0p69 l=52
XRX17 X16 X17 VSS sky130_fd_pr__res_high_po_0p69 l=52
XRX18 X17 X18 VSS sky130_fd_pr__res_high_po_0p69 l=52
XRX19 X18 X19 VSS sky130_fd_pr__res_high_po_0p69 l=52
XRX20 X19 X20 VSS sky130_fd_pr__res_high_po_0p69 l=52
XRX21 X20 X21 VSS sky130_fd_pr__res_high_po_0p69 l=52
XRX22 X21 X22 VSS sky130_fd_pr__res_high_po_0p69 l=52
XRX23 X22 X23 VSS sky130_fd_pr__res_high_po_0p69 l=52
XRX24 X23 X24 VSS sky130_fd_pr__res_high_po_0p69 l=52
XRX25 X24 X25 VSS sky130_fd_pr__res_high_po_0p69 l=52
XRX26 X25 X26 VSS sky130_fd_pr__res_high_po_0p69 l=52
XRX27 X26 X27 VSS sky130_fd_pr__res_high_po_0p69 l=52
XRX28 X27 X28 VSS sky130_fd_pr__res_high_po_0p69 l=52
XRX29 X28 X29 VSS sky130_fd_pr__res_high_po_0p69 l=52
XRX30 X29 X30 VSS sky130_fd_pr__res_high_po_0p69 l=52
XRX31 X30 X31 VSS sky130_fd_pr__res_high_po_0p69 l=52
XRX32 X31 X32 VSS sky130_fd_pr__res_high_po_0p69 l=52
XRX33 X32 X33 VSS sky130_fd_pr__res_high_po_0p69 l=52
XRX34 X33 VSS VSS sky130_fd_pr__res_high_po_0p69 l=52

* MIRROR LOAD
* 4/8 units, long so that the mirror adds little to the replica's own offset.
* Three units a side carry 2.55 uA, and the difference diode's one unit about
* the same 0.9 uA, so both replica drains sit within a few mV.
XLA1 NA NA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLA2 NA NA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLA3 NA NA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLB1 NB NA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLB2 NB NA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLB3 NB NA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DIFFERENCE DIODE
* sinks gm Vx, the replica's output current, which never reaches VBT directly
XND1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT TO VBT
* three units, 2.7 uA at tt into the PMOS diode
XNO1 VBT NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNO2 VBT NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNO3 VBT NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LADDER BIAS DIODE
* the ladder source's two 4/1 fingers, 1:1
XPD VBT VBT VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

.ends gmref

.subckt gmref VDD VSS VBP REF VBT

* REPLICA TAIL
* twelve fingers of the op-amp's 4/1 bias unit, 24 uA, the pair's 3 uA a unit
XMT CS VBP VDD VDD sky130_fd_pr__pfet_01v8 W=48 L=1 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06

* REPLICA PAIR
* four 40/2 lvt units of the op-amp's pair a side, well on the common source, so
* that gm follows gm1 over process, supply and temperature. Four units a side
* bring one sigma of the replica's offset to about 4% of VX (9% with one unit).
* The gate at REF - VX carries more current and drives the output side.
* Junction areas are those of the drawn unit, four fingers of 10 um with the
* drain on the two inner strips.
XRA1 NA REF CS CS sky130_fd_pr__pfet_01v8_lvt W=40 L=2 ad=5.8 as=8.7 pd=41.16 ps=61.74
XRA2 NA REF CS CS sky130_fd_pr__pfet_01v8_lvt W=40 L=2 ad=5.8 as=8.7 pd=41.16 ps=61.74
XRA3 NA REF CS CS sky130_fd_pr__pfet_01v8_lvt W=40 L=2 ad=5.8 as=8.7 pd=41.16 ps=61.74
XRA4 NA REF CS CS sky130_fd_pr__pfet_01v8_lvt W=40 L=2 ad=5.8 as=8.7 pd=41.16 ps=61.74
XRB1 NB REFX CS CS sky130_fd_pr__pfet_01v8_lvt W=40 L=2 ad=5.8 as=8.7 pd=41.16 ps=61.74
XRB2 NB REFX CS CS sky130_fd_pr__pfet_01v8_lvt W=40 L=2 ad=5.8 as=8.7 pd=41.16 ps=61.74
XRB3 NB REFX CS CS sky130_fd_pr__pfet_01v8_lvt W=40 L=2 ad=5.8 as=8.7 pd=41.16 ps=61.74
XRB4 NB REFX CS CS sky130_fd_pr__pfet_01v8_lvt W=40 L=2 ad=5.8 as=8.7 pd=41.16 ps=61.74

* REF DIVIDER
* VX = REF / 34, 20.6 mV, well below 2 n UT so that the pair stays linear.
* 34 segments of 27.5 kOhm in one width, under 1 uA from REF at res low and -40 C.
XRX1 REF REFX VSS sky130_fd_pr__res_high_po_0p69 l=55
XRX2 REFX X2 VSS sky130_fd_pr__res_high_po_0p69 l=55
XRX3 X2 X3 VSS sky130_fd_pr__res_high_po_0p69 l=55
XRX4 X3 X4 VSS sky130_fd_pr__res_high_po_0p69 l=55
XRX5 X4 X5 VSS sky130_fd_pr__res_high_po_0p69 l=55
XRX6 X5 X6 VSS sky130_fd_pr__res_high_po_0p69 l=55
XRX7 X6 X7 VSS sky130_fd_pr__res_high_po_0p69 l=55
XRX8 X7 X8 VSS sky130_fd_pr__res_high_po_0p69 l=55
XRX9 X8 X9 VSS sky130_fd_pr__res_high_po_0p69 l=55
XRX10 X9 X10 VSS sky130_fd_pr__res_high_po_0p69 l=55
XRX11 X10 X11 VSS sky130_fd_pr__res_high_po_0p69 l=55
XRX12 X11 X12 VSS sky130_fd_pr__res_high_po_0p69 l=55
XRX13 X12 X13 VSS sky130_fd_pr__res_high_po_0p69 l=55
XRX14 X13 X14 VSS sky130_fd_pr__res_high_po_0p69 l=55
XRX15 X14 X15 VSS sky130_fd_pr__res_high_po_0p69 l=55
XRX16 X15 X16 VSS sky130_fd_pr__res_high_po_0p69 l=55
XRX17 X16 X17 VSS sky130_fd_pr__res_high_po_0p69 l=55
XRX18 X17 X18 VSS sky130_fd_pr__res_high_po_0p69 l=55
XRX19 X18 X19 VSS sky130_fd_pr__res_high_po_0p69 l=55
XRX20 X19 X20 VSS sky130_fd_pr__res_high_po_0p69 l=55
XRX21 X20 X21 VSS sky130_fd_pr__res_high_po_0p69 l=55
XRX22 X21 X22 VSS sky130_fd_pr__res_high_po_0p69 l=55
XRX23 X22 X23 VSS sky130_fd_pr__res_high_po_0p69 l=55
XRX24 X23 X24 VSS sky130_fd_pr__res_high_po_0p69 l=55
XRX25 X24 X25 VSS sky130_fd_pr__res_high_po_0p69 l=55
XRX26 X25 X26 VSS sky130_fd_pr__res_high_po_0p69 l=55
XRX27 X26 X27 VSS sky130_fd_pr__res_high_po_0p69 l=55
XRX28 X27 X28 VSS sky130_fd_pr__res_high_po_0p69 l=55
XRX29 X28 X29 VSS sky130_fd_pr__res_high_po_0p69 l=55
XRX30 X29 X30 VSS sky130_fd_pr__res_high_po_0p69 l=55
XRX31 X30 X31 VSS sky130_fd_pr__res_high_po_0p69 l=55
XRX32 X31 X32 VSS sky130_fd_pr__res_high_po_0p69 l=55
XRX33 X32 X33 VSS sky130_fd_pr__res_high_po_0p69 l=55
XRX34 X33 VSS VSS sky130_fd_pr__res_high_po_0p69 l=55

* MIRROR LOAD
* 4/8 units, long so that the mirror adds little to the replica's own offset.
* Twelve units a side carry 10.2 uA, and the difference diode's four units about
* the same 0.9 uA a unit, so both replica drains sit within a few mV.
XLA1 NA NA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLA2 NA NA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLA3 NA NA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLA4 NA NA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLA5 NA NA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLA6 NA NA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLA7 NA NA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLA8 NA NA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLA9 NA NA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLA10 NA NA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLA11 NA NA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLA12 NA NA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLB1 NB NA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLB2 NB NA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLB3 NB NA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLB4 NB NA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLB5 NB NA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLB6 NB NA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLB7 NB NA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLB8 NB NA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLB9 NB NA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLB10 NB NA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLB11 NB NA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLB12 NB NA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DIFFERENCE DIODE
* sinks gm Vx, the replica's output current, which never reaches VBT directly
XND1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XND2 NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XND3 NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XND4 NB NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT TO VBT
* three units against the diode's four, 2.7 uA at tt into the PMOS diode
XNO1 VBT NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNO2 VBT NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNO3 VBT NB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LADDER BIAS DIODE
* the ladder source's two 4/1 fingers, 1:1
XPD VBT VBT VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

.ends gmref

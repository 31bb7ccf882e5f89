.subckt opamp VDD VSS INP INM OUT IBIAS VBP D1 D2

* BIAS MIRROR
* reference diode, 5 fingers of 4/1, 10 uA at 2 uA a finger
XMBD IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
* 20 kOhm into VBP, a filter with the 3 pF of gates on the mirror line
* Each resistor takes the model of its drawn width, as the extracted netlist does.
XRBF IBIAS VBP VSS sky130_fd_pr__res_high_po_0p69 l=38.7
* tail, 12 fingers for 24 uA, VSD 0.2 V at ss -40 C 1.62 V
XMT TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 W=48 L=1 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06

* INPUT PAIR
* lvt, well on the common source, four 40/2 a side for gm1 0.18 mS at 12 uA.
* gm/Id of this device saturates near 16, so the tail carries 24 uA rather than 20.
* placed A B B A over B A A B with a dummy at each row end (A drives D2, B drives D1)
* Junction areas are those of the drawn unit, four fingers of 10 um with the
* drain on the two inner strips.
XMA1 D2 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=40 L=2 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMA2 D2 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=40 L=2 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMA3 D2 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=40 L=2 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMA4 D2 INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=40 L=2 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMB1 D1 INM TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=40 L=2 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMB2 D1 INM TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=40 L=2 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMB3 D1 INM TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=40 L=2 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMB4 D1 INM TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=40 L=2 ad=5.8 as=8.7 pd=41.16 ps=61.74

* DEGENERATED LOAD
* two 32/2 a side, 128 um2 of gate against flicker, Vgs near 0.6 V at 14 uA
XML1 D1 D1 S1 VSS sky130_fd_pr__nfet_01v8 W=32 L=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XML2 D1 D1 S1 VSS sky130_fd_pr__nfet_01v8 W=32 L=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XML3 D2 D1 S2 VSS sky130_fd_pr__nfet_01v8 W=32 L=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XML4 D2 D1 S2 VSS sky130_fd_pr__nfet_01v8 W=32 L=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
* 12 kOhm, 0.16 V at 13 uA (0.22 V hot with res high), gm R near 3 against the
* load's flicker. D1 must stay 0.15 V under the pair's common source, which falls
* to 0.9 V at 125 C.
XRL1 S1 VSS VSS sky130_fd_pr__res_high_po_2p85 l=101.5
XRL2 S2 VSS VSS sky130_fd_pr__res_high_po_2p85 l=101.5

* SECOND STAGE
* 115 uA at OUT = 0.70 V. W/L 64 lifts D2 toward D1 over the 12 kOhm degeneration,
* which sets the systematic offset and its drift after a 27 C calibration
* (35 uV nominal at tt against 241 uV at W = 80). gm2 is still 1 mS.
XMN2 OUT D2 VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* 75 fingers of the bias unit, 150 uA
XMP2 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8 W=300 L=1 nf=75 ad=44.08 as=44.08 pd=326.04 ps=326.04

* COMPENSATION
* 2.4 pF, GBW 11 MHz at tt, gain-32 bandwidth above 200 kHz at ss 125 C with cap high.
* The metal3 bottom plate (second terminal) is on OUT, away from the substrate noise at CZ.
XCC CZ OUT sky130_fd_pr__cap_mim_m3_1 w=34.5 l=34.5
* nulling resistor 4.4 kOhm against 1/gm2 of 1 kOhm, left-half-plane zero near
* 20 MHz, about p2
XRZ CZ D2 VSS sky130_fd_pr__res_high_po_1p41 l=17.65

.ends opamp

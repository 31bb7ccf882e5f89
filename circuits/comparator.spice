.subckt comparator VDD VSS INP INM CLK Q

* CLOCK INVERTER
* CKB low is evaluation, so the latch decides on the rising edge of CLK
* drives about 10 fF of tail and reset gates in well under 1 ns
XMCKN CKB CLK VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* twice the NMOS width for a symmetric edge
XMCKP CKB CLK VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TAIL
* The tail is a weak lvt device, 5.4 to 7.7 uA over the corners, so the pair runs
* in weak inversion for the most gain before the latch closes. Decks that use the
* block must set reltol=1e-4. At the default the transient steps over the fast
* regeneration and decisions at ff, 125 C can be wrong for inputs of 20 mV.
XMT TAIL CKB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* INPUT PAIR
* lvt for a 0.70 V common mode, 4 um2 a side keeps the worst of 30 offsets near 10 mV
* Each side is two 4/0.5 units, drawn A B B A with a dummy at each end.
XM1A DP INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* second unit of XM1
XM1B DP INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matched to XM1
XM2A DM INM TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* second unit of XM2
XM2B DM INM TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CROSS-COUPLED LATCH
* standard Vt, so DP and DM rise further before the latch closes and the pair
* integrates more of the input difference first
XM3 LP LM DP VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matched to XM3
XM4 LM LP DM VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 um2 for matching, regeneration still within tens of ns on the tail current
XM5 LP LM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matched to XM5
XM6 LM LP VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET
* clears about 10 fF in a few ns while CLK is low, smallest width that does it
XMR1 DP CKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* matched to XMR1
XMR2 DM CKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* clears the latch outputs, as XMR1
XMR3 LP CKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* matched to XMR3
XMR4 LM CKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTPUT INVERTERS
* equal small loads on LP and LM, threshold near VDD/2
XMIN1 RSTN LP VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* twice the NMOS width for a symmetric threshold
XMIP1 RSTN LP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matched to XMIN1
XMIN2 SETN LM VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* matched to XMIP1
XMIP2 SETN LM VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR LATCH
* NAND pair holds Q while SETN and RSTN are both high (CLK low)
* series NMOS at twice the inverter width
XMSN1 Q SETN SQ VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* series partner of XMSN1
XMSN2 SQ QB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* single PMOS pull-up, drives the logic input bridge and a short wire
XMSP1 Q SETN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* parallel partner of XMSP1
XMSP2 Q QB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror of XMSN1
XMRN1 QB RSTN RQ VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* series partner of XMRN1
XMRN2 RQ Q VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror of XMSP1
XMRP1 QB RSTN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror of XMSP2
XMRP2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends

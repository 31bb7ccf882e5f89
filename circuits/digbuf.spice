.subckt digbuf VDD VSS A Y

* FIRST INVERTER
* about 2 fF of input, so a 1 kOhm source adds only a few ps to a 5 ns edge
XMN1 AB A VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* twice the NMOS width puts the threshold near VDD/2
XMP1 AB A VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SECOND INVERTER
* fanout of two from AB, restores a sharp edge for the logic input bridge
XMN2 Y AB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* twice the NMOS width for a symmetric edge
XMP2 Y AB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends

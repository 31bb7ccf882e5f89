.subckt collectors VSS LA LB MA MB VCN

* LA COLLECTOR
* Four 40/4 units, two fingers each. W/L 40 holds LA at 0.58 V at 4 uA at ss,
* -40 C, 1.62 V, so the steering devices stay pinched off at every code and the
* standard threshold suffices. 640 um2 a side against the flicker of weak inversion.
XDA1 XA LA VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XDA2 XA LA VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XDA3 XA LA VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XDA4 XA LA VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
* 1:1 output, same units
XOA1 YA LA VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XOA2 YA LA VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XOA3 YA LA VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XOA4 YA LA VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
* Cascodes at VCN over the diode and the output hold XA and YA at one voltage,
* 0.17 to 0.25 V, so the 1:1 holds while MA sits 0.7 V above LA, at every code and
* temperature. The diode's gate stays on LA, so LA keeps its headroom. 40/2, two
* fingers of the units' 20 um, weak inversion like the bottom units; L = 2 for an
* intrinsic gain that keeps XA and YA within a few mV.
XCDA LA VCN XA VSS sky130_fd_pr__nfet_01v8 W=40 L=2 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XCOA MA VCN YA VSS sky130_fd_pr__nfet_01v8 W=40 L=2 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* LB COLLECTOR
* same units as the LA side
XDB1 XB LB VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XDB2 XB LB VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XDB3 XB LB VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XDB4 XB LB VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XOB1 YB LB VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XOB2 YB LB VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XOB3 YB LB VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XOB4 YB LB VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XCDB LB VCN XB VSS sky130_fd_pr__nfet_01v8 W=40 L=2 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XCOB MB VCN YB VSS sky130_fd_pr__nfet_01v8 W=40 L=2 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

.ends collectors

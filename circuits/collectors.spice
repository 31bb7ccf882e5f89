.subckt collectors VSS LA LB MA MB

* LA COLLECTOR
* Four 40/4 units, two fingers each. W/L 40 holds LA at 0.58 V at 4 uA at ss,
* -40 C, 1.62 V, so the steering devices stay pinched off at every code and the
* standard threshold suffices. 640 um2 a side against the flicker of weak inversion.
XDA1 LA LA VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XDA2 LA LA VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XDA3 LA LA VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XDA4 LA LA VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
* 1:1 output, same units
XOA1 MA LA VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XOA2 MA LA VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XOA3 MA LA VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XOA4 MA LA VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* LB COLLECTOR
* same units as the LA side
XDB1 LB LB VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XDB2 LB LB VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XDB3 LB LB VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XDB4 LB LB VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
* 1:1 output, same units
XOB1 MB LB VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XOB2 MB LB VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XOB3 MB LB VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XOB4 MB LB VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

.ends collectors

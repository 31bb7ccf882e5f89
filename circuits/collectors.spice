.subckt collectors VSS LA LB MA MB

* LA COLLECTOR
* Four 20/1 units (W/L 80) hold LA below 0.6 V at 4 uA at ss, -40 C, 1.62 V,
* so the ladder's steering devices stay pinched off at every code.
XDA1 LA LA VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDA2 LA LA VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDA3 LA LA VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDA4 LA LA VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 1:1 output, same units
XOA1 MA LA VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XOA2 MA LA VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XOA3 MA LA VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XOA4 MA LA VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* LB COLLECTOR
* same units as the LA side
XDB1 LB LB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDB2 LB LB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDB3 LB LB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDB4 LB LB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 1:1 output, same units
XOB1 MB LB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XOB2 MB LB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XOB3 MB LB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XOB4 MB LB VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends collectors

.subckt compmirror VDD VSS VBP MA MB D1 D2 VCN

* IA MIRROR
* Four 8/4 units a side of the standard-threshold PMOS, whose matching constant is
* about half that of lvt: the mirrors' Vt mismatch offsets the op-amp through the
* trim current, and that part scales with the units' gm/Id over temperature, so
* it is the largest part of the drift after a 27 C calibration that the area
* sets. 128 um2 a side. Vsg is 1.24 V at 3.2 uA at ss, -40 C, 1.62 V; the gate
* stays on MA, so the collector output keeps 0.22 V over its cascode.
XDA1 XA MA VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDA2 XA MA VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDA3 XA MA VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDA4 XA MA VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1:1 into D1
XOA1 YA MA VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XOA2 YA MA VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XOA3 YA MA VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XOA4 YA MA VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Cascodes at VCP over the diode and the output hold XA and YA at one voltage,
* 0.17 to 0.25 V under VDD, while D1 sits 0.4 to 0.6 V under MA. lvt for
* headroom, two 8/2 units each; they carry no matching that the ratio needs.
XCDA1 MA VCP XA VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCDA2 MA VCP XA VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCOA1 D1 VCP YA VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCOA2 D1 VCP YA VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* IB MIRROR
* same units, interdigitated with the IA mirror about a common centroid
XDB1 XB MB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDB2 XB MB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDB3 XB MB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDB4 XB MB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XOB1 YB MB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XOB2 YB MB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XOB3 YB MB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XOB4 YB MB VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCDB1 MB VCP XB VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCDB2 MB VCP XB VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCOB1 D2 VCP YB VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCOB2 D2 VCP YB VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CASCODE BIAS
* 1 uA from the op-amp's bias line, half a finger of its 4/1 unit
XBS VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VCN: a self-cascode. The 10/1 diode runs in weak inversion like the collector
* cascodes, so VCN falls with temperature as their Vgs does, and the 1/3 device
* under it sets the bottom units' drains at 0.17 to 0.25 V.
XGN2 VCN VCN NX VSS sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XGN1 NX VCN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* a copy of the VCN stack sinks 1 uA from the VCP generator
XSN2 VCP VCN SX VSS sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSN1 SX VCN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VCP: the same self-cascode in lvt PMOS, like the cascodes it biases
XGP2 VCP VCP PX VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XGP1 PX VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends compmirror

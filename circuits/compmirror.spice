.subckt compmirror VDD MA MB D1 D2

* IA MIRROR
* lvt, two 8/4 units a side. Vsg is 0.84 V at 4 uA at ss, -40 C, 1.62 V, which
* leaves 0.78 V on the collector output. Long L keeps the ratio flat while D1 moves.
XDA1 MA MA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDA2 MA MA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1:1 into D1
XOA1 D1 MA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XOA2 D1 MA VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* IB MIRROR
* same units, interdigitated with the IA mirror about a common centroid
XDB1 MB MB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDB2 MB MB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1:1 into D2
XOB1 D2 MB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XOB2 D2 MB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends compmirror

* Lines of an extracted netlist: the op-amp's input pair and the comparator's

.subckt opamp VDD VSS INP INM OUT IBIAS VBP D1 D2
X7 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=134.56 ps=957 w=10 l=2
X17 D2 INP tail tail sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X19 D1 INM tail tail sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=2
X37 tail INM D1 tail sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=2
X42 tail INM D1 tail
+ sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X43 tail INP D2 tail sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X44 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=0 ps=0 w=10 l=2
X51 tail INM D1 tail sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X60 D1 D1 S1 VSS sky130_fd_pr__nfet_01v8 ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=2
.ends

.subckt comparator VDD VSS INP INM CLK Q
X0 dm INM tail VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X2 tail INP dp VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X22 tail INM dm VDD sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
.ends

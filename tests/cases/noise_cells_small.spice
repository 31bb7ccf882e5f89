* op-amp devices of the small noise case
.subckt opamp VDD VSS INP INM OUT IBIAS VBP D1 D2
X18 D2 INP tail tail sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X19 D2 D1 s2 VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=2
X0 s2 VSS VSS sky130_fd_pr__res_high_po_2p85 l=63.42
X7 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=37.7 ps=268.7 w=8 l=2
.ends opamp

.subckt fbnet VSS INP INN REF OUT PT4 PT8 PT16 PT32 NT4 NT8 NT16 NT32

* Both strings are 100 kOhm of 0.69 um res_high_po (471.0 Ohm/um plus 526 Ohm of
* heads at tt, 27 C). Taps sit at 2.06, 4.94, 10.22 and 19.2 kOhm from the input
* end so that, with the 1 kOhm of a plate contact added, N/p - 1 gives 32, 16, 8
* and 4. Every segment is one bar, drawn at w 0.69 and the l given, which keeps
* the value that it had as a 1 um wide bar.

* P STRING
* 2.06 kOhm, input to gain-32 tap, drawn 0.69 x 3.26
XRP1 INP PT32 VSS sky130_fd_pr__res_high_po_0p69 l=3.26
* 2.88 kOhm to the gain-16 tap, drawn 0.69 x 5.0
XRP2 PT32 PT16 VSS sky130_fd_pr__res_high_po_0p69 l=5.0
* 5.28 kOhm to the gain-8 tap, drawn 0.69 x 10.09
XRP3 PT16 PT8 VSS sky130_fd_pr__res_high_po_0p69 l=10.09
* 8.98 kOhm to the gain-4 tap, drawn 0.69 x 17.95
XRP4 PT8 PT4 VSS sky130_fd_pr__res_high_po_0p69 l=17.95
* 80.8 kOhm to REF as eight 10.1 kOhm units, each drawn 0.69 x 20.33
XRP5 PT4 P5 VSS sky130_fd_pr__res_high_po_0p69 l=20.33
XRP6 P5 P6 VSS sky130_fd_pr__res_high_po_0p69 l=20.33
XRP7 P6 P7 VSS sky130_fd_pr__res_high_po_0p69 l=20.33
XRP8 P7 P8 VSS sky130_fd_pr__res_high_po_0p69 l=20.33
XRP9 P8 P9 VSS sky130_fd_pr__res_high_po_0p69 l=20.33
XRP10 P9 P10 VSS sky130_fd_pr__res_high_po_0p69 l=20.33
XRP11 P10 P11 VSS sky130_fd_pr__res_high_po_0p69 l=20.33
XRP12 P11 REF VSS sky130_fd_pr__res_high_po_0p69 l=20.33

* N STRING
* same segments as the P string, input to OUT
XRN1 INN NT32 VSS sky130_fd_pr__res_high_po_0p69 l=3.26
XRN2 NT32 NT16 VSS sky130_fd_pr__res_high_po_0p69 l=5.0
XRN3 NT16 NT8 VSS sky130_fd_pr__res_high_po_0p69 l=10.09
XRN4 NT8 NT4 VSS sky130_fd_pr__res_high_po_0p69 l=17.95
XRN5 NT4 N5 VSS sky130_fd_pr__res_high_po_0p69 l=20.33
XRN6 N5 N6 VSS sky130_fd_pr__res_high_po_0p69 l=20.33
XRN7 N6 N7 VSS sky130_fd_pr__res_high_po_0p69 l=20.33
XRN8 N7 N8 VSS sky130_fd_pr__res_high_po_0p69 l=20.33
XRN9 N8 N9 VSS sky130_fd_pr__res_high_po_0p69 l=20.33
XRN10 N9 N10 VSS sky130_fd_pr__res_high_po_0p69 l=20.33
XRN11 N10 N11 VSS sky130_fd_pr__res_high_po_0p69 l=20.33
XRN12 N11 OUT VSS sky130_fd_pr__res_high_po_0p69 l=20.33

.ends fbnet

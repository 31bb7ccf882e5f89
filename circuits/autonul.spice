* Autonul top level: leaf blocks, the calibration logic and its bridges
* The leaves are wired here and included by the decks, so that a deck can put an
* extracted netlist of a leaf in their place.

.subckt autonul VDD VSS INP INN REF OUT IBIAS G1 G0 CLK RST_N DONE
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11

* SIGNAL PATH
xfb VSS INP INN REF OUT PT4 PT8 PT16 PT32 NT4 NT8 NT16 NT32 fbnet
xsw VDD VSS G0 G1 CAL AZ PT4 PT8 PT16 PT32 NT4 NT8 NT16 NT32 REF OUT AP AM inswitch
xamp VDD VSS AP AM OUT IBIAS VBP D1 D2 opamp

* TRIM PATH
xgm VDD VSS VBP REF VBT gmref
xdrv VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11
+ GA0 GA1 GA2 GA3 GA4 GA5 GA6 GA7 GA8 GA9 GA10 GA11
+ GB0 GB1 GB2 GB3 GB4 GB5 GB6 GB7 GB8 GB9 GB10 GB11 trimdrive
xlad VDD VSS VBT GA0 GA1 GA2 GA3 GA4 GA5 GA6 GA7 GA8 GA9 GA10 GA11
+ GB0 GB1 GB2 GB3 GB4 GB5 GB6 GB7 GB8 GB9 GB10 GB11 LA LB ladder
xcol VSS LA LB MA MB VCN collectors
xmir VDD VSS VBP MA MB D1 D2 VCN compmirror

* DETECTION
xcmp VDD VSS OUT REF STROBE CMP comparator

* DIGITAL INPUT BUFFERS
xbclk VDD VSS CLK CLKBUF digbuf
xbrst VDD VSS RST_N RSTBUF digbuf

* CALIBRATION LOGIC
* The logic runs in d_cosim. Its inputs and outputs cross through bridges with
* set delays, and reach the analog only through the blocks' own inverters.
abin [CMP RSTBUF CLKBUF] [dcmp drst dclk] logic_in
.model logic_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=100p fall_delay=100p
asar [dcmp drst dclk] [ddone dstrobe daz dcal dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0] sar
.model sar d_cosim simulation="$ROOT/build/sar_cosim.so" delay=1n
about [ddone dstrobe daz dcal dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0]
+ [DONE STROBE AZ CAL TRIM11 TRIM10 TRIM9 TRIM8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* ROUTE ESTIMATES
* Written by doc/floorplan.py from the floorplan of the drawn leaves: the half
* perimeter of each net's pins at 0.09 fF/um.
CrAM AM VSS 3.84f
CrAP AP VSS 4.06f
CrAZ AZ VSS 15.98f
CrCAL CAL VSS 16.22f
CrCLKBUF CLKBUF VSS 4.65f
CrCMP CMP VSS 2.27f
CrD1 D1 VSS 4.61f
CrD2 D2 VSS 10.52f
CrGA0 GA0 VSS 0.25f
CrGA1 GA1 VSS 0.25f
CrGA2 GA2 VSS 0.25f
CrGA3 GA3 VSS 0.25f
CrGA4 GA4 VSS 0.25f
CrGA5 GA5 VSS 0.25f
CrGA6 GA6 VSS 0.25f
CrGA7 GA7 VSS 0.25f
CrGA8 GA8 VSS 0.25f
CrGA9 GA9 VSS 0.25f
CrGA10 GA10 VSS 0.25f
CrGA11 GA11 VSS 0.25f
CrGB0 GB0 VSS 0.25f
CrGB1 GB1 VSS 0.25f
CrGB2 GB2 VSS 0.25f
CrGB3 GB3 VSS 0.25f
CrGB4 GB4 VSS 0.25f
CrGB5 GB5 VSS 0.25f
CrGB6 GB6 VSS 0.25f
CrGB7 GB7 VSS 0.25f
CrGB8 GB8 VSS 0.25f
CrGB9 GB9 VSS 0.25f
CrGB10 GB10 VSS 0.25f
CrGB11 GB11 VSS 0.25f
CrLA LA VSS 8.36f
CrLB LB VSS 9.29f
CrMA MA VSS 5.70f
CrMB MB VSS 6.82f
CrNT4 NT4 VSS 0.63f
CrNT8 NT8 VSS 0.90f
CrNT16 NT16 VSS 1.38f
CrNT32 NT32 VSS 1.64f
CrOUT OUT VSS 14.18f
CrPT4 PT4 VSS 0.34f
CrPT8 PT8 VSS 0.48f
CrPT16 PT16 VSS 0.42f
CrPT32 PT32 VSS 0.57f
CrREF REF VSS 35.03f
CrRSTBUF RSTBUF VSS 6.45f
CrSTROBE STROBE VSS 4.88f
CrTRIM0 TRIM0 VSS 29.29f
CrTRIM1 TRIM1 VSS 29.61f
CrTRIM2 TRIM2 VSS 29.94f
CrTRIM3 TRIM3 VSS 30.26f
CrTRIM4 TRIM4 VSS 30.59f
CrTRIM5 TRIM5 VSS 30.92f
CrTRIM6 TRIM6 VSS 31.24f
CrTRIM7 TRIM7 VSS 31.57f
CrTRIM8 TRIM8 VSS 31.89f
CrTRIM9 TRIM9 VSS 32.22f
CrTRIM10 TRIM10 VSS 32.55f
CrTRIM11 TRIM11 VSS 32.87f
CrVBP VBP VSS 24.41f
CrVBT VBT VSS 6.00f
CrVCN VCN VSS 3.77f
* END OF ROUTE ESTIMATES

.ends autonul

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
xcol VSS LA LB MA MB collectors
xmir VDD MA MB D1 D2 compmirror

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

.ends autonul

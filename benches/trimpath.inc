* Trim path as wired in circuits/autonul.spice, in its order, so that a mismatch
* sample draws the same values in every deck that includes it. The deck places
* the op-amp first and provides vdd, ref, vbp, trim0 to trim11, d1 and d2.

xgm vdd 0 vbp ref vbt gmref
xdrv vdd 0 trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11
+ ga0 ga1 ga2 ga3 ga4 ga5 ga6 ga7 ga8 ga9 ga10 ga11
+ gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 gb8 gb9 gb10 gb11 trimdrive
xlad vdd 0 vbt ga0 ga1 ga2 ga3 ga4 ga5 ga6 ga7 ga8 ga9 ga10 ga11
+ gb0 gb1 gb2 gb3 gb4 gb5 gb6 gb7 gb8 gb9 gb10 gb11 la lb ladder
xcol 0 la lb ma mb vcn collectors
xmir vdd 0 vbp ma mb d1 d2 vcn compmirror

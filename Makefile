COSIM := build/cosim

.PHONY: all layout floorplan calib flow record crossings test results datasheet clean

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := opamp gmref compmirror ladder collectors fbnet inswitch comparator digbuf trimdrive

all: build/sar_cosim.so layout

# LOGIC FOR D_COSIM
# vlnggen names its library after the first source that ends in .v, so the
# wrapper is copied under that name and read as SystemVerilog (-sv).
build/sar_cosim.so: rtl/sar_cal.sv rtl/sar_cosim.sv
	rm -rf $(COSIM)
	mkdir -p $(COSIM)
	cp rtl/sar_cosim.sv $(COSIM)/sar_cosim.v
	cd $(COSIM) && ngspice vlnggen -- -sv --top-module sar_cosim $(CURDIR)/rtl/sar_cal.sv sar_cosim.v
	test -f $(COSIM)/sar_cosim.so
	cp $(COSIM)/sar_cosim.so $@

# LAYOUT OF THE DRAWN BLOCKS
# Each script draws its block into the folder that it runs in and writes CELL.gds.
layout: $(DRAWN:%=build/layout/%.gds)

# Magic would load a cell left by an earlier run and draw over it, so the
# block's own cells are removed first.
build/layout/%.gds: layout/%.tcl layout/tap_rail.tcl layout/array_helpers.tcl
	mkdir -p build/layout
	rm -f build/layout/$*.mag build/layout/$*_*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/$< > $*.log 2>&1 \
	  || { tail -20 $*.log; exit 1; }
	test -f $@

# FLOORPLAN
# Route capacitors of the top level from the drawn leaves, written into
# circuits/autonul.spice and doc/floorplan.rst.
floorplan: layout
	python3 doc/floorplan.py

# CALIBRATION AT THE TYPICAL CORNER
# The nominal circuit alone, on one thread, with the drawn blocks extracted.
calib: all
	python3 -m autonul.cputime signoff sim signoff/autonul.toml calib --corner tt --samples 0 -j 1

# CALIBRATION LOGIC FLOW
flow:
	flow/run.py

# OFFSET RECORD OF THE MODEL
# 1000 offsets in the model, drawn from the mismatch samples of the last whole run,
# written to doc/record.rst. Outside CI.
record:
	python3 -m autonul.record

# CROSSING RUNS
# Each block's shortest bench at the crossing corners of crossings/crossings.toml,
# outside CI. The logs in build/crossings/ are recorded in doc/crossings.rst.
CROSSING_CORNERS := slow_cold,fast_hot_low,slow_passive_low,fast_passive_high
CROSSING_BENCHES := follower closed loop trim calib

crossings: all
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim crossings/crossings.toml $$bench --corner $(CROSSING_CORNERS) --samples 0 \
	    > build/crossings/$$bench.log 2>&1 || { cat build/crossings/$$bench.log; exit 1; }; \
	  grep -E '^(row|Not a sign-off)' build/crossings/$$bench.log; \
	done

# TESTS
test: all
	python3 -m pytest -q tests
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

# README RESULTS FROM THE LAST WHOLE RUN
results:
	python3 doc/results.py

# DATASHEET FROM THE LAST WHOLE RUN
# Tables and plots from build/signoff/autonul/spec, the histogram from make record.
datasheet:
	python3 doc/datasheet.py
	python3 doc/plots.py

clean:
	rm -rf $(COSIM) build/sar_cosim.so build/layout build/flow

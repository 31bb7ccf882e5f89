COSIM := build/cosim

.PHONY: all layout calib test results clean

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := opamp compmirror ladder collectors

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

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/$< > $*.log 2>&1 \
	  || { tail -20 $*.log; exit 1; }
	test -f $@

# CALIBRATION AT THE TYPICAL CORNER
calib: build/sar_cosim.so
	signoff sim signoff/autonul.toml calib --corner tt

# TESTS
test: build/sar_cosim.so
	python3 -m pytest -q tests
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

# README RESULTS FROM THE LAST WHOLE RUN
results:
	python3 doc/results.py

clean:
	rm -rf $(COSIM) build/sar_cosim.so build/layout

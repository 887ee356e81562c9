# Artsig build, tests and runs outside CI

SIGNOFF ?= signoff
CONFIG  := signoff/artsig.toml
BUILD   := build

PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= python3
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT     := layout/integrator1.tcl layout/wiring.tcl layout/capacitors.tcl layout/switches.tcl layout/ota1.tcl

RTL     := rtl/artsig_logic.sv

.PHONY: all rtl lint layout plot ratios test conversion swing cputime crossings signoff clean

all: rtl lint layout

# LOGIC
rtl: $(BUILD)/rtl/artsig_logic.vvp

$(BUILD)/rtl/artsig_logic.vvp: $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(RTL)

lint: $(RTL)
	verilator --lint-only -Wall $(RTL)

# LAYOUT
# Magic keeps running after a script error, so the scripts announce their end and the
# rules check for it. The lean netlist merges fingers and drops shorted dummies.
layout: $(BUILD)/gds/integrator1.gds $(BUILD)/pex/integrator1.spice

$(BUILD)/gds/integrator1.gds: $(LAYOUT)
	mkdir -p $(dir $@)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/integrator1.tcl < /dev/null > $(BUILD)/gds/integrator1.log 2>&1
	@grep -q "^integrator1: array" $(BUILD)/gds/integrator1.log && test -s $@ || \
	  { tail -20 $(BUILD)/gds/integrator1.log; echo "layout: integrator1.gds was not written" >&2; exit 1; }

$(BUILD)/pex/integrator1.spice: $(BUILD)/gds/integrator1.gds layout/extract.tcl layout/lean.tcl
	mkdir -p $(dir $@)
	rm -f $@ $(BUILD)/pex/integrator1.merged.spice
	cd $(BUILD)/pex && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/extract.tcl < /dev/null > extract.log 2>&1
	@grep -q "^integrator1: extracted" $(BUILD)/pex/extract.log || \
	  { tail -20 $(BUILD)/pex/extract.log; echo "layout: integrator1 was not extracted" >&2; exit 1; }
	tclsh layout/lean.tcl $(BUILD)/pex/integrator1.merged.spice $@

plot: $(BUILD)/gds/integrator1.gds
	$(PYTHON_EXE) layout/plot.py $< doc/integrator1_layout.png

# ratio errors of the first integrator that the extracted wiring causes, by a charge model
ratios: $(BUILD)/pex/integrator1.spice
	python3 layout/ratios.py $<

# TESTS
test:
	tclsh tests/all.tcl

# RUNS
conversion:
	$(SIGNOFF) sim $(CONFIG) conversion --corner typical

# Conversions at the ends of the input range, with the peak integrator swing.
# CORNER=slow runs them at the slow corner.
CORNER ?= typical

swing:
	mkdir -p $(BUILD)/swing
	for vin in 0.2 1.5; do \
	  ARTSIG_VIN=$$vin $(SIGNOFF) sim $(CONFIG) conversion --corner $(CORNER) > $(BUILD)/swing/$(CORNER)_$$vin.txt; \
	  status=$$?; cat $(BUILD)/swing/$(CORNER)_$$vin.txt; [ $$status -eq 0 ] || exit $$status; \
	done

# CPU time of every bench at every corner, from the run folders of `make signoff`.
cputime:
	tclsh doc/cputime.tcl $(BUILD)/signoff/artsig

# Shortest bench of each block at the crossings of the supply, temperature and process ranges.
crossings: layout
	mkdir -p $(BUILD)/crossings
	$(SIGNOFF) sim crossings/artsig_crossings.toml startup ota1 ota2 latch clocks steps -j 2 \
	  > $(BUILD)/crossings/result.txt; status=$$?; cat $(BUILD)/crossings/result.txt; exit $$status

signoff:
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf $(BUILD)

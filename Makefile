# Artsig build, tests and runs outside CI

SIGNOFF ?= signoff
CONFIG  := signoff/artsig.toml
BUILD   := build

RTL     := rtl/artsig_logic.sv

.PHONY: all rtl lint test conversion swing cputime crossings signoff clean

all: rtl lint

# LOGIC
rtl: $(BUILD)/rtl/artsig_logic.vvp

$(BUILD)/rtl/artsig_logic.vvp: $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(RTL)

lint: $(RTL)
	verilator --lint-only -Wall $(RTL)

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
crossings:
	mkdir -p $(BUILD)/crossings
	$(SIGNOFF) sim crossings/artsig_crossings.toml startup ota1 ota2 latch clocks steps -j 2 \
	  > $(BUILD)/crossings/result.txt; status=$$?; cat $(BUILD)/crossings/result.txt; exit $$status

signoff:
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf $(BUILD)

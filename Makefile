# Artsig build, tests and runs outside CI

SIGNOFF ?= signoff
CONFIG  := signoff/artsig.toml
BUILD   := build

RTL     := rtl/artsig_logic.sv

.PHONY: all rtl lint test conversion swing crossings signoff clean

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

# Peak integrator swing at the ends of the input range, typical corner.
swing:
	mkdir -p $(BUILD)/swing
	for vin in 0.2 1.5; do \
	  ARTSIG_VIN=$$vin $(SIGNOFF) sim $(CONFIG) conversion --corner typical | tee $(BUILD)/swing/vin_$$vin.txt; \
	done

# Shortest bench of each block at the crossings of the supply, temperature and process ranges.
crossings:
	mkdir -p $(BUILD)/crossings
	$(SIGNOFF) sim crossings/artsig_crossings.toml startup ota1 ota2 latch clocks steps -j 2 \
	  > $(BUILD)/crossings/result.txt; status=$$?; cat $(BUILD)/crossings/result.txt; exit $$status

signoff:
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf $(BUILD)

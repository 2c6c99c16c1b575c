# =============================================================================
# Makefile - builds netlists and logic, runs tests
# =============================================================================
export PDK_ROOT ?= /opt/pdk
export PDK      ?= ihp-sg13g2

PYTHON  ?= python3
comma   := ,
BUILD   := build
LEAVES  := $(basename $(notdir $(wildcard xschem/*.sch)))

# -----------------------------------------------------------------------------
# Leaf netlists from xschem
# -----------------------------------------------------------------------------
XSCHEM_FLAGS := -n -s -q -x --rcfile xschem/xschemrc \
                --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlist simulator clean
all: netlist logic simulator layout

include rtl/logic.mk
include layout/layout.mk

netlist: $(LEAVES:%=$(BUILD)/xschem/%.spice)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem $(XSCHEM_FLAGS) -o $(abspath $(@D)) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

# -----------------------------------------------------------------------------
# Simulator workaround, loaded by ngspice after the kit's PSP103
# -----------------------------------------------------------------------------
GUARD := $(BUILD)/simulator/psp_guard.osdi

simulator: $(GUARD)

$(GUARD): simulator/psp_guard.c
	@mkdir -p $(@D)
	$(CC) -O2 -fPIC -shared -Wall -Wextra -Werror -o $@ $< -ldl

clean:
	rm -rf $(BUILD)

# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------
.PHONY: test
test: netlist logic simulator
	$(PYTHON) -m pytest -q tests

# -----------------------------------------------------------------------------
# Crossings and trim range with mismatch, outside CI
# -----------------------------------------------------------------------------
CROSSINGS     := cross_slow_cold,cross_fast_low,cross_ss_fast_rc,cross_ff_slow_rc
TRIM_CORNERS  := slow_cold,fast_hot,$(CROSSINGS)
BLOCK_BENCHES := ref_startup divider osc_period tdc_null comparator_loop
SIM_CORES     ?= 3
TRIM_SAMPLES  ?= 30

.PHONY: crossings trim-range array-steps range-edge

crossings: netlist simulator layout
	@mkdir -p $(BUILD)/logs
	/usr/bin/time -o $(BUILD)/logs/crossings.time -f 'cpu_s = %U + %S, wall_s = %e' \
		signoff sim benches/crossings.toml $(BLOCK_BENCHES) --corner $(CROSSINGS) \
		--samples 0 -j $(SIM_CORES) --out $(BUILD)/crossings \
		> $(BUILD)/logs/crossings.log 2>&1; \
	status=$$?; cat $(BUILD)/logs/crossings.log $(BUILD)/logs/crossings.time; exit $$status

# The script reads the samples even when signoff reports a failed row, so
# the log keeps every figure; the target still fails afterwards.
trim-range: netlist simulator layout
	@mkdir -p $(BUILD)/logs
	/usr/bin/time -o $(BUILD)/logs/trim_range.time -f 'cpu_s = %U + %S, wall_s = %e' \
		signoff sim benches/trim_range.toml trim_range --corner $(TRIM_CORNERS) \
		--samples $(TRIM_SAMPLES) -j $(SIM_CORES) --out $(BUILD)/trim_range \
		> $(BUILD)/logs/trim_range.log 2>&1; \
	status=$$?; cat $(BUILD)/logs/trim_range.log $(BUILD)/logs/trim_range.time; \
	$(PYTHON) scripts/trim_range.py $(BUILD)/trim_range --samples $(TRIM_SAMPLES) \
		--corners $(TRIM_CORNERS) > $(BUILD)/logs/trim_range.txt; \
	result=$$?; cat $(BUILD)/logs/trim_range.txt; \
	[ $$status -eq 0 ] && [ $$result -eq 0 ]

# -----------------------------------------------------------------------------
# Carry steps of the drawn array at typical, outside CI
# -----------------------------------------------------------------------------
array-steps: netlist simulator layout
	@mkdir -p $(BUILD)/logs
	/usr/bin/time -o $(BUILD)/logs/array_steps.time -f 'cpu_s = %U + %S, wall_s = %e' \
		signoff sim benches/array_steps.toml array_steps --corner tt \
		--out $(BUILD)/array_steps > $(BUILD)/logs/array_steps.log 2>&1; \
	status=$$?; cat $(BUILD)/logs/array_steps.time; \
	$(PYTHON) scripts/array_steps.py --range fast $(BUILD)/array_steps/spec/array_steps/tt/run.log \
		> $(BUILD)/logs/array_steps.txt; \
	result=$$?; cat $(BUILD)/logs/array_steps.txt; \
	[ $$status -eq 0 ] && [ $$result -eq 0 ]

# -----------------------------------------------------------------------------
# Calibration requested on a RANGE edge at slow_cold, outside CI
# -----------------------------------------------------------------------------
range-edge: netlist logic simulator layout
	@mkdir -p $(BUILD)/logs
	/usr/bin/time -o $(BUILD)/logs/range_edge.time -f 'cpu_s = %U + %S, wall_s = %e' \
		signoff sim benches/range_edge.toml calibrate_range_edge --corner slow_cold \
		--samples 0 --out $(BUILD)/range_edge > $(BUILD)/logs/range_edge.log 2>&1; \
	status=$$?; cat $(BUILD)/logs/range_edge.log $(BUILD)/logs/range_edge.time; exit $$status

# -----------------------------------------------------------------------------
# Frozen-trim drift over temperature and supply, outside CI
# -----------------------------------------------------------------------------
DRIFT_CORNERS := tt,drift_0c,drift_50c,drift_70c,drift_1v08,drift_1v14,drift_1v26,drift_1v32

.PHONY: drift jitter

drift: netlist simulator layout
	@mkdir -p $(BUILD)/logs
	/usr/bin/time -o $(BUILD)/logs/drift.time -f 'cpu_s = %U + %S, wall_s = %e' \
		signoff sim benches/drift.toml drift --corner $(DRIFT_CORNERS) \
		--samples 0 -j $(SIM_CORES) --out $(BUILD)/drift > $(BUILD)/logs/drift.log 2>&1; \
	status=$$?; cat $(BUILD)/logs/drift.log $(BUILD)/logs/drift.time; \
	$(PYTHON) scripts/drift.py $(BUILD)/drift --corners $(DRIFT_CORNERS) \
		> $(BUILD)/logs/drift.txt; \
	result=$$?; cat $(BUILD)/logs/drift.txt; \
	[ $$status -eq 0 ] && [ $$result -eq 0 ]

# -----------------------------------------------------------------------------
# Cycle-jitter estimate from .noise at typical, outside CI
# -----------------------------------------------------------------------------
jitter: netlist simulator layout
	@mkdir -p $(BUILD)/logs
	/usr/bin/time -o $(BUILD)/logs/jitter.time -f 'cpu_s = %U + %S, wall_s = %e' \
		signoff sim benches/jitter.toml jitter --corner tt --samples 0 \
		--out $(BUILD)/jitter > $(BUILD)/logs/jitter.log 2>&1; \
	status=$$?; cat $(BUILD)/logs/jitter.log $(BUILD)/logs/jitter.time; \
	$(PYTHON) scripts/jitter.py $(BUILD)/jitter/spec/jitter/tt > $(BUILD)/logs/jitter.txt; \
	result=$$?; cat $(BUILD)/logs/jitter.txt; \
	[ $$status -eq 0 ] && [ $$result -eq 0 ]

# -----------------------------------------------------------------------------
# Frequency spread at the power-on trim word, error model, outside CI
# -----------------------------------------------------------------------------
.PHONY: uncalibrated
UNCAL_CORNERS := tt,slow_cold,fast_hot

uncalibrated: netlist simulator layout
	@mkdir -p $(BUILD)/logs
	/usr/bin/time -o $(BUILD)/logs/uncalibrated.time -f 'cpu_s = %U + %S, wall_s = %e' \
		signoff sim signoff/willow_tick.toml model --corner $(UNCAL_CORNERS) \
		--samples 0 -j $(SIM_CORES) --out $(BUILD)/uncalibrated \
		> $(BUILD)/logs/uncalibrated.log 2>&1; \
	status=$$?; cat $(BUILD)/logs/uncalibrated.log $(BUILD)/logs/uncalibrated.time; \
	$(PYTHON) scripts/uncalibrated.py \
		$(foreach corner,$(subst $(comma), ,$(UNCAL_CORNERS)),$(BUILD)/uncalibrated/spec/model/$(corner)/params.json) \
		> $(BUILD)/logs/uncalibrated.txt; \
	result=$$?; cat $(BUILD)/logs/uncalibrated.txt; \
	[ $$status -eq 0 ] && [ $$result -eq 0 ]

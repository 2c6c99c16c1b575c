# =============================================================================
# Makefile - builds netlists and logic, runs tests
# =============================================================================
export PDK_ROOT ?= /opt/pdk
export PDK      ?= ihp-sg13g2

PYTHON  ?= python3
BUILD   := build
LEAVES  := $(basename $(notdir $(wildcard xschem/*.sch)))

# -----------------------------------------------------------------------------
# Leaf netlists from xschem
# -----------------------------------------------------------------------------
XSCHEM_FLAGS := -n -s -q -x --rcfile xschem/xschemrc \
                --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlist clean
all: netlist logic

include rtl/logic.mk

netlist: $(LEAVES:%=$(BUILD)/xschem/%.spice)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem $(XSCHEM_FLAGS) -o $(abspath $(@D)) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

clean:
	rm -rf $(BUILD)

# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------
.PHONY: test
test: netlist logic
	$(PYTHON) -m pytest -q tests

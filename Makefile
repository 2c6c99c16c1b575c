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

.PHONY: all netlist simulator clean
all: netlist logic simulator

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

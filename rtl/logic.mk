# =============================================================================
# logic.mk - d_cosim library and tests of the calibration logic
# =============================================================================
# Included by the Makefile, or run alone with make -f rtl/logic.mk, from the
# repository root.

PYTHON    ?= python3
LOGIC_DIR := build/logic
LOGIC_SO  := $(LOGIC_DIR)/willow_logic.so
LOGIC_RTL := rtl/willow_logic.v rtl/cal_logic.sv

.PHONY: logic logic-test logic-bench

logic: $(LOGIC_SO)

# vlnggen works in the current folder and names the library after the first
# .v file, so the top goes first. It exits 0 on a Verilator error, hence the
# final test for the library.
$(LOGIC_SO): $(LOGIC_RTL)
	rm -rf $(LOGIC_DIR)
	mkdir -p $(LOGIC_DIR)
	cd $(LOGIC_DIR) && ngspice vlnggen $(addprefix $(CURDIR)/,$(LOGIC_RTL)) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(LOGIC_DIR)/vlnggen.log; echo "$@ was not built"; exit 1; }

logic-test: $(LOGIC_SO)
	$(PYTHON) -m pytest -q tests/test_logic.py

# self-checking bench, as the sign-off runs it
logic-bench:
	@mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -Wall -o $(LOGIC_DIR)/tb_cal_logic.vvp tests/logic/tb_cal_logic.sv rtl/cal_logic.sv
	vvp -n $(LOGIC_DIR)/tb_cal_logic.vvp

# =============================================================================
# rules.mk - project layout rule check of osc_trim
# =============================================================================
PYTHON_EXE := $(or $(PYTHON_EXE),/opt/eda/bin/python3)
RULE_GDS   := build/gds/osc_trim.gds
RULE_CELL  := osc_trim

.PHONY: rulecheck
rulecheck: $(RULE_GDS)
	$(PYTHON_EXE) scripts/rule_check.py $(RULE_GDS) --cell $(RULE_CELL)

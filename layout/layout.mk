# =============================================================================
# layout.mk - osc_trim GDS from its Magic script
# =============================================================================
MAGIC := magic -dnull -noconsole \
         -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout
layout: build/gds/osc_trim.gds

# Magic writes the generated device cells into its working folder, so it
# runs in build/layout. A Tcl error stops the script before the GDS is
# written, and stdin from /dev/null ends the session there.
build/gds/osc_trim.gds: layout/osc_trim.tcl
	@mkdir -p build/layout $(@D)
	@rm -f $@
	cd build/layout && OSC_TRIM_GDS=$(abspath $@) $(MAGIC) $(abspath $<) \
	    < /dev/null > osc_trim.log 2>&1
	@test -s $@ || { tail -20 build/layout/osc_trim.log; echo "osc_trim.gds was not written"; exit 1; }

include layout/rules.mk

# LVS source of the drawn block: the core, the array and the level that
# joins them, in one file
OSC_TRIM_SOURCES := build/xschem/osc_core.spice spice/cap_array.spice spice/osc_trim.spice

layout: build/osc_trim/osc_trim.spice

build/osc_trim/osc_trim.spice: $(OSC_TRIM_SOURCES)
	@mkdir -p $(@D)
	cat $^ > $@

# -----------------------------------------------------------------------------
# Picture of the drawn block, committed in doc/figures
# -----------------------------------------------------------------------------
.PHONY: layout-png
layout-png: build/gds/osc_trim.gds
	$(PYTHON_EXE) scripts/render_layout.py $< doc/figures/osc_trim_layout.png \
	    --layers $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp --width 800 --height 800

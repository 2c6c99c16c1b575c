* =============================================================================
* capacitor.spice - cap_cmim stand-in of 1.5 fF/um2 and no fringe
* =============================================================================
.subckt cap_cmim PLUS MINUS w=1u l=1u
c1 PLUS MINUS {1.5e-3 * w * l}
.ends

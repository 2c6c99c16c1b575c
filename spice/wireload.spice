* =============================================================================
* wireload.spice - estimated wire loads of the schematic top level
* =============================================================================
* Attached by flattened names, so the leaf schematics stay clean for LVS.
* Estimates for the top-level routes that no layout holds yet, at
* 0.08 fF/um on Metal2/3. The drawn osc_trim brings its own extracted loads.

* bias lines running to every block
cw_vpg    xdut.vpg            0 25f
cw_vpc    xdut.vpc            0 25f
* divider taps to the converter and the comparator
cw_vb1    xdut.vb1            0 15f
cw_vb2    xdut.vb2            0 15f
* integrator plates inside the converter
cw_pla    xdut.xtdc.plate_a   0 4f
cw_plb    xdut.plb            0 8f
* clock from the core to the logic, the pin and the converter
cw_clk    xdut.clk            0 20f
* trim lines from the logic to osc_trim
cw_trim8  xdut.trim8          0 10f
cw_trim7  xdut.trim7          0 10f
cw_trim6  xdut.trim6          0 10f
cw_trim5  xdut.trim5          0 10f
cw_trim4  xdut.trim4          0 10f
cw_trim3  xdut.trim3          0 10f
cw_trim2  xdut.trim2          0 10f
cw_trim1  xdut.trim1          0 10f
cw_trim0  xdut.trim0          0 10f
* phase lines from the logic to the converter and the comparator
cw_sen    xdut.sen            0 10f
cw_chg    xdut.chg            0 8f
cw_flip   xdut.flip           0 8f
cw_cmp    xdut.cmp            0 8f
cw_rst    xdut.rst            0 8f
cw_az     xdut.az             0 8f
cw_stb    xdut.stb            0 8f
cw_dec    xdut.dec            0 5f

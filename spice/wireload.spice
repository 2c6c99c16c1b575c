* =============================================================================
* wireload.spice - estimated wire loads of the schematic top level
* =============================================================================
* Attached by flattened names, so the leaf schematics stay clean for LVS.
* Estimates from the planned floorplan: 0.08 fF/um on Metal2/3 routing,
* 0.03 fF/um for TopMetal1 over the array.

* timing node: top plates of 511 units and the base capacitor
cw_tnode  xdut.xosc.tnode     0 40f
* local routes inside the oscillator core, about 12 um each
cw_h      xdut.xosc.xcore.h      0 1f
cw_l      xdut.xosc.xcore.l      0 1f
cw_lb     xdut.xosc.xcore.lb     0 1f
cw_q      xdut.xosc.xcore.q      0 1f
cw_qb     xdut.xosc.xcore.qb     0 1f
cw_nq1    xdut.xosc.xcore.nq1    0 1f
cw_nr1    xdut.xosc.xcore.nr1    0 1f
cw_dis    xdut.xosc.xcore.dis    0 1f
cw_psrc   xdut.xosc.xcore.psrc   0 1f
cw_nsnk   xdut.xosc.xcore.nsnk   0 1f
cw_ppark  xdut.xosc.xcore.ppark  0 1f
cw_npark  xdut.xosc.xcore.npark  0 1f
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
* trim lines across the array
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

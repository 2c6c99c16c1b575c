* =============================================================================
* willow_tick.spice - top level of the IP
* =============================================================================
.subckt willow_tick EN RANGE CAL_REQ TWIN CLK TRIM8 TRIM7 TRIM6 TRIM5 TRIM4
+ TRIM3 TRIM2 TRIM1 TRIM0 DONE VDD VSS

* -----------------------------------------------------------------------------
* Pin buffers for the analog blocks
* -----------------------------------------------------------------------------
Xbuf_en  ENA  EN    VDD VSS sg13g2_buf_1
Xbuf_rng RNGA RANGE VDD VSS sg13g2_buf_1

* -----------------------------------------------------------------------------
* Bias
* -----------------------------------------------------------------------------
Xref ENA VPG VPC VDD VSS ptat_ref
Xsb  SEN VPG VPC VPGS VPCS VDD VSS sense_bias
Xdiv SEN VPGS VPCS VB1 VB2 VDD VSS bias_divider

* -----------------------------------------------------------------------------
* Oscillator with trim array
* -----------------------------------------------------------------------------
Xosc RNGA TRIM8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK VPG VPC
+ VDD VSS osc_trim

* -----------------------------------------------------------------------------
* Dual-slope converter and comparator
* -----------------------------------------------------------------------------
Xtdc SEN RNGA CHG FLIP CMP RST VPGS VPCS VB1 VB2 PLB VDD VSS tdc
Xcmp SEN AZ CMP STB VB1 PLB DEC VPGS VPCS VDD VSS comparator

* -----------------------------------------------------------------------------
* Calibration logic with its kit-cell interface
* -----------------------------------------------------------------------------
Xlogic EN RANGE CAL_REQ TWIN CLK DEC TRIM8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2
+ TRIM1 TRIM0 DONE SEN CHG FLIP CMP RST AZ STB VDD VSS cal_logic_io

.ends willow_tick

* =============================================================================
* osc_trim.spice - oscillator core with its trim array
* =============================================================================
.subckt osc_trim RNG TRIM8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CLKI VPG VPC VDD VSS
Xcore  RNG TNODE CLKI VPG VPC VDD VSS osc_core
Xarray TNODE TRIM8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS cap_array
.ends osc_trim

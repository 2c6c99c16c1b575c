* timing node of a three-unit core, schematic style
.subckt core RNG TNODE CLKI VPG VPC VDD VSS
XCbase TNODE VSS cap_cmim w=14e-6 l=14e-6 m=1
XMsw CLKI TNODE VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
.ends

.subckt array TNODE TRIM1 TRIM0 VDD VSS
XC1_0 TNODE BOT1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC1_1 TNODE BOT1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC0_0 TNODE BOT0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XMsw1 BOT1 TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMsw0 BOT0 TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends

.subckt osc_trim RNG TRIM1 TRIM0
+ CLKI VPG VPC VDD VSS
Xcore RNG TNODE CLKI VPG VPC VDD VSS core
Xarray TNODE TRIM1 TRIM0 VDD VSS array
.ends osc_trim

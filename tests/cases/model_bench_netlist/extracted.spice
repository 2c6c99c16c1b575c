* The cells of a bench
* osc_trim, extracted
.subckt osc_trim RNG TRIM1 TRIM0 CLKI VPG VPC VDD VSS
X0 tnode net_1 cap_cmim l=1.3u w=1.3u
X1 tnode net_1 cap_cmim l=1.3u w=1.3u
X2 tnode net_0 cap_cmim l=1.3u w=1.3u
X3 tnode tnode cap_cmim l=1.3u w=1.3u
X4 tnode VSS cap_cmim l=14u w=14u
X5 net_1 TRIM1 VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=0.13u pre_layout=0
Cw0 CLKI RNG 8.0e-17
Cw1 VSS tnode 1.0e-14
Cw2 net_1 tnode 4.0e-15
Cw3 net_1 VSS 2.0e-15
Cw4 TRIM0 net_0 1.0e-15
Cw5 net_0 net_1 5.0e-16
Cw6 CLKI tnode 2.5f
.ends
* ptat_ref
.subckt ptat_ref EN VPG VPC VDD VSS
R1 VPG VSS 1meg
.ends

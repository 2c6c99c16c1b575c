* =============================================================================
* comparator.spice - bias and comparator stand-ins with a 0.7 mV offset
* =============================================================================
* DEC is high while INB - VB1 is below 0.7 mV, so the bisection must end at
* +0.7 mV.
.subckt ptat_ref EN VPG VPC VDD VSS
bpg VPG VSS v = 0.8 * v(EN) / 1.2
bpc VPC VSS v = 0.5 * v(EN) / 1.2
.ends

.subckt sense_bias SEN VPG VPC VPGS VPCS VDD VSS
bgs set_gs VSS v = 0.86 * v(SEN) / 1.2
rgs set_gs VPGS 1k
cgs VPGS VSS 1n
bcs set_cs VSS v = 0.5 * v(SEN) / 1.2
rcs set_cs VPCS 1k
ccs VPCS VSS 1n
.ends

.subckt bias_divider SEN VPG VPC VB1 VB2 VDD VSS
bb1 set_b1 VSS v = 0.5 * v(SEN) / 1.2
rb1 set_b1 VB1 1k
cb1 VB1 VSS 1n
bb2 VB2 VSS v = 0.3 * v(VB1)
.ends

.subckt comparator SEN AZ CMP STB VB1 INB DEC VPG VPC VDD VSS
rin INB input 1
bout out1 VSS v = v(input) - v(VB1) - 0.7e-3
bdec DEC VSS v = 1.2 * (v(out1) < 0)
.ends

.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1 m=1
rds d s 1e12
.ends

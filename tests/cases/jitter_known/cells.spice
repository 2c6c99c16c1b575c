.subckt ptat_ref EN VPG VPC VDD VSS
XM1 ngate ngate VSS VSS sg13_lv_nmos w=2u l=16u ng=1 m=1
XR1_1 r1_top r1_1 VSS rppd w=0.5e-6 l=850e-6 m=1 b=0
XR1_2 r1_1 r1_end VSS rppd w=0.5e-6 l=850e-6 m=1 b=0
.ends

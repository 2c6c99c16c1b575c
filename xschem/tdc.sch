v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
tdc.sch - dual-slope integrator with steered source
============================================================} -700 -360 0 0 0.4 0.4 {}
C {ipin.sym} -600 -100 0 0 {name=p1 lab=SEN}
C {ipin.sym} -600 -60 0 0 {name=p2 lab=RNG}
C {ipin.sym} -600 -20 0 0 {name=p3 lab=CHG}
C {ipin.sym} -600 20 0 0 {name=p4 lab=FLIP}
C {ipin.sym} -600 60 0 0 {name=p5 lab=CMP}
C {ipin.sym} -600 100 0 0 {name=p6 lab=RST}
C {ipin.sym} -600 140 0 0 {name=p7 lab=VPG}
C {ipin.sym} -600 180 0 0 {name=p8 lab=VPC}
C {ipin.sym} -600 220 0 0 {name=p9 lab=VB1}
C {ipin.sym} -600 260 0 0 {name=p10 lab=VB2}
C {iopin.sym} -600 300 0 0 {name=p11 lab=PLB}
C {iopin.sym} -600 340 0 0 {name=p12 lab=VDD}
C {iopin.sym} -600 380 0 0 {name=p13 lab=VSS}
T {--------------------------------------------
Current cells, 2/3 I_U each
--------------------------------------------} 100 -200 0 0 0.3 0.3 {}
T {Each cell is two strings of three unit mirror devices and one unit cascode.
A string of three acts as one L = 24 um device, so a cell gives 2/3 I_U
and C_int can stay inside 2 to 3 pF at V0 near 0.35 V.
Cell 1 runs on both ranges, cells 2 to 8 only with RNG high (ratio 8 by repetition).} 100 -110 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 80 0 0 {name=MM1A1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 50 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 80 0 0 {name=l2 lab=VPG}
C {lab_pin.sym} 220 110 0 1 {name=l3 lab=cell1_a1}
C {lab_pin.sym} 220 80 0 1 {name=l4 lab=VDD}
T {2u/8u: unit mirror device} 140 122 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 240 0 0 {name=MM1A2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 210 0 1 {name=l5 lab=cell1_a1}
C {lab_pin.sym} 180 240 0 0 {name=l6 lab=VPG}
C {lab_pin.sym} 220 270 0 1 {name=l7 lab=cell1_a2}
C {lab_pin.sym} 220 240 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MM1A3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l9 lab=cell1_a2}
C {lab_pin.sym} 180 400 0 0 {name=l10 lab=VPG}
C {lab_pin.sym} 220 430 0 1 {name=l11 lab=cell1_cas}
C {lab_pin.sym} 220 400 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 80 0 0 {name=MM1B1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 50 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 440 80 0 0 {name=l14 lab=VPG}
C {lab_pin.sym} 480 110 0 1 {name=l15 lab=cell1_b1}
C {lab_pin.sym} 480 80 0 1 {name=l16 lab=VDD}
T {2u/8u: unit mirror device} 400 122 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 240 0 0 {name=MM1B2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 210 0 1 {name=l17 lab=cell1_b1}
C {lab_pin.sym} 440 240 0 0 {name=l18 lab=VPG}
C {lab_pin.sym} 480 270 0 1 {name=l19 lab=cell1_b2}
C {lab_pin.sym} 480 240 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 400 0 0 {name=MM1B3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 370 0 1 {name=l21 lab=cell1_b2}
C {lab_pin.sym} 440 400 0 0 {name=l22 lab=VPG}
C {lab_pin.sym} 480 430 0 1 {name=l23 lab=cell1_cas}
C {lab_pin.sym} 480 400 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MC1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=l25 lab=cell1_cas}
C {lab_pin.sym} 180 600 0 0 {name=l26 lab=VPC}
C {lab_pin.sym} 220 630 0 1 {name=l27 lab=cell1_out}
C {lab_pin.sym} 220 600 0 1 {name=l28 lab=VDD}
T {2u/2u: unit cascode} 140 642 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 80 0 0 {name=MM2A1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 50 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 740 80 0 0 {name=l30 lab=VPG}
C {lab_pin.sym} 780 110 0 1 {name=l31 lab=cell2_a1}
C {lab_pin.sym} 780 80 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 240 0 0 {name=MM2A2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 210 0 1 {name=l33 lab=cell2_a1}
C {lab_pin.sym} 740 240 0 0 {name=l34 lab=VPG}
C {lab_pin.sym} 780 270 0 1 {name=l35 lab=cell2_a2}
C {lab_pin.sym} 780 240 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 400 0 0 {name=MM2A3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 370 0 1 {name=l37 lab=cell2_a2}
C {lab_pin.sym} 740 400 0 0 {name=l38 lab=VPG}
C {lab_pin.sym} 780 430 0 1 {name=l39 lab=cell2_cas}
C {lab_pin.sym} 780 400 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 80 0 0 {name=MM2B1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 50 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1000 80 0 0 {name=l42 lab=VPG}
C {lab_pin.sym} 1040 110 0 1 {name=l43 lab=cell2_b1}
C {lab_pin.sym} 1040 80 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 240 0 0 {name=MM2B2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 210 0 1 {name=l45 lab=cell2_b1}
C {lab_pin.sym} 1000 240 0 0 {name=l46 lab=VPG}
C {lab_pin.sym} 1040 270 0 1 {name=l47 lab=cell2_b2}
C {lab_pin.sym} 1040 240 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 400 0 0 {name=MM2B3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 370 0 1 {name=l49 lab=cell2_b2}
C {lab_pin.sym} 1000 400 0 0 {name=l50 lab=VPG}
C {lab_pin.sym} 1040 430 0 1 {name=l51 lab=cell2_cas}
C {lab_pin.sym} 1040 400 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 600 0 0 {name=MC2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 570 0 1 {name=l53 lab=cell2_cas}
C {lab_pin.sym} 740 600 0 0 {name=l54 lab=VPC}
C {lab_pin.sym} 780 630 0 1 {name=l55 lab=fast}
C {lab_pin.sym} 780 600 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 80 0 0 {name=MM3A1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 50 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1300 80 0 0 {name=l58 lab=VPG}
C {lab_pin.sym} 1340 110 0 1 {name=l59 lab=cell3_a1}
C {lab_pin.sym} 1340 80 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 240 0 0 {name=MM3A2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 210 0 1 {name=l61 lab=cell3_a1}
C {lab_pin.sym} 1300 240 0 0 {name=l62 lab=VPG}
C {lab_pin.sym} 1340 270 0 1 {name=l63 lab=cell3_a2}
C {lab_pin.sym} 1340 240 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 400 0 0 {name=MM3A3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 370 0 1 {name=l65 lab=cell3_a2}
C {lab_pin.sym} 1300 400 0 0 {name=l66 lab=VPG}
C {lab_pin.sym} 1340 430 0 1 {name=l67 lab=cell3_cas}
C {lab_pin.sym} 1340 400 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 80 0 0 {name=MM3B1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 50 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1560 80 0 0 {name=l70 lab=VPG}
C {lab_pin.sym} 1600 110 0 1 {name=l71 lab=cell3_b1}
C {lab_pin.sym} 1600 80 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 240 0 0 {name=MM3B2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 210 0 1 {name=l73 lab=cell3_b1}
C {lab_pin.sym} 1560 240 0 0 {name=l74 lab=VPG}
C {lab_pin.sym} 1600 270 0 1 {name=l75 lab=cell3_b2}
C {lab_pin.sym} 1600 240 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 400 0 0 {name=MM3B3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 370 0 1 {name=l77 lab=cell3_b2}
C {lab_pin.sym} 1560 400 0 0 {name=l78 lab=VPG}
C {lab_pin.sym} 1600 430 0 1 {name=l79 lab=cell3_cas}
C {lab_pin.sym} 1600 400 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 600 0 0 {name=MC3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 570 0 1 {name=l81 lab=cell3_cas}
C {lab_pin.sym} 1300 600 0 0 {name=l82 lab=VPC}
C {lab_pin.sym} 1340 630 0 1 {name=l83 lab=fast}
C {lab_pin.sym} 1340 600 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 80 0 0 {name=MM4A1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 50 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1860 80 0 0 {name=l86 lab=VPG}
C {lab_pin.sym} 1900 110 0 1 {name=l87 lab=cell4_a1}
C {lab_pin.sym} 1900 80 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 240 0 0 {name=MM4A2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 210 0 1 {name=l89 lab=cell4_a1}
C {lab_pin.sym} 1860 240 0 0 {name=l90 lab=VPG}
C {lab_pin.sym} 1900 270 0 1 {name=l91 lab=cell4_a2}
C {lab_pin.sym} 1900 240 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 400 0 0 {name=MM4A3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 370 0 1 {name=l93 lab=cell4_a2}
C {lab_pin.sym} 1860 400 0 0 {name=l94 lab=VPG}
C {lab_pin.sym} 1900 430 0 1 {name=l95 lab=cell4_cas}
C {lab_pin.sym} 1900 400 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 80 0 0 {name=MM4B1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 50 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 2120 80 0 0 {name=l98 lab=VPG}
C {lab_pin.sym} 2160 110 0 1 {name=l99 lab=cell4_b1}
C {lab_pin.sym} 2160 80 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 240 0 0 {name=MM4B2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 210 0 1 {name=l101 lab=cell4_b1}
C {lab_pin.sym} 2120 240 0 0 {name=l102 lab=VPG}
C {lab_pin.sym} 2160 270 0 1 {name=l103 lab=cell4_b2}
C {lab_pin.sym} 2160 240 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 400 0 0 {name=MM4B3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 370 0 1 {name=l105 lab=cell4_b2}
C {lab_pin.sym} 2120 400 0 0 {name=l106 lab=VPG}
C {lab_pin.sym} 2160 430 0 1 {name=l107 lab=cell4_cas}
C {lab_pin.sym} 2160 400 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 600 0 0 {name=MC4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 570 0 1 {name=l109 lab=cell4_cas}
C {lab_pin.sym} 1860 600 0 0 {name=l110 lab=VPC}
C {lab_pin.sym} 1900 630 0 1 {name=l111 lab=fast}
C {lab_pin.sym} 1900 600 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 80 0 0 {name=MM5A1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 50 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 2420 80 0 0 {name=l114 lab=VPG}
C {lab_pin.sym} 2460 110 0 1 {name=l115 lab=cell5_a1}
C {lab_pin.sym} 2460 80 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 240 0 0 {name=MM5A2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 210 0 1 {name=l117 lab=cell5_a1}
C {lab_pin.sym} 2420 240 0 0 {name=l118 lab=VPG}
C {lab_pin.sym} 2460 270 0 1 {name=l119 lab=cell5_a2}
C {lab_pin.sym} 2460 240 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 400 0 0 {name=MM5A3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 370 0 1 {name=l121 lab=cell5_a2}
C {lab_pin.sym} 2420 400 0 0 {name=l122 lab=VPG}
C {lab_pin.sym} 2460 430 0 1 {name=l123 lab=cell5_cas}
C {lab_pin.sym} 2460 400 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 80 0 0 {name=MM5B1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 50 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 2680 80 0 0 {name=l126 lab=VPG}
C {lab_pin.sym} 2720 110 0 1 {name=l127 lab=cell5_b1}
C {lab_pin.sym} 2720 80 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 240 0 0 {name=MM5B2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 210 0 1 {name=l129 lab=cell5_b1}
C {lab_pin.sym} 2680 240 0 0 {name=l130 lab=VPG}
C {lab_pin.sym} 2720 270 0 1 {name=l131 lab=cell5_b2}
C {lab_pin.sym} 2720 240 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 400 0 0 {name=MM5B3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 370 0 1 {name=l133 lab=cell5_b2}
C {lab_pin.sym} 2680 400 0 0 {name=l134 lab=VPG}
C {lab_pin.sym} 2720 430 0 1 {name=l135 lab=cell5_cas}
C {lab_pin.sym} 2720 400 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2440 600 0 0 {name=MC5 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 570 0 1 {name=l137 lab=cell5_cas}
C {lab_pin.sym} 2420 600 0 0 {name=l138 lab=VPC}
C {lab_pin.sym} 2460 630 0 1 {name=l139 lab=fast}
C {lab_pin.sym} 2460 600 0 1 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 80 0 0 {name=MM6A1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 50 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 2980 80 0 0 {name=l142 lab=VPG}
C {lab_pin.sym} 3020 110 0 1 {name=l143 lab=cell6_a1}
C {lab_pin.sym} 3020 80 0 1 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 240 0 0 {name=MM6A2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 210 0 1 {name=l145 lab=cell6_a1}
C {lab_pin.sym} 2980 240 0 0 {name=l146 lab=VPG}
C {lab_pin.sym} 3020 270 0 1 {name=l147 lab=cell6_a2}
C {lab_pin.sym} 3020 240 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 400 0 0 {name=MM6A3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 370 0 1 {name=l149 lab=cell6_a2}
C {lab_pin.sym} 2980 400 0 0 {name=l150 lab=VPG}
C {lab_pin.sym} 3020 430 0 1 {name=l151 lab=cell6_cas}
C {lab_pin.sym} 3020 400 0 1 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 80 0 0 {name=MM6B1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3280 50 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 3240 80 0 0 {name=l154 lab=VPG}
C {lab_pin.sym} 3280 110 0 1 {name=l155 lab=cell6_b1}
C {lab_pin.sym} 3280 80 0 1 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 240 0 0 {name=MM6B2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3280 210 0 1 {name=l157 lab=cell6_b1}
C {lab_pin.sym} 3240 240 0 0 {name=l158 lab=VPG}
C {lab_pin.sym} 3280 270 0 1 {name=l159 lab=cell6_b2}
C {lab_pin.sym} 3280 240 0 1 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 400 0 0 {name=MM6B3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3280 370 0 1 {name=l161 lab=cell6_b2}
C {lab_pin.sym} 3240 400 0 0 {name=l162 lab=VPG}
C {lab_pin.sym} 3280 430 0 1 {name=l163 lab=cell6_cas}
C {lab_pin.sym} 3280 400 0 1 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 600 0 0 {name=MC6 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 570 0 1 {name=l165 lab=cell6_cas}
C {lab_pin.sym} 2980 600 0 0 {name=l166 lab=VPC}
C {lab_pin.sym} 3020 630 0 1 {name=l167 lab=fast}
C {lab_pin.sym} 3020 600 0 1 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3560 80 0 0 {name=MM7A1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 50 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 3540 80 0 0 {name=l170 lab=VPG}
C {lab_pin.sym} 3580 110 0 1 {name=l171 lab=cell7_a1}
C {lab_pin.sym} 3580 80 0 1 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3560 240 0 0 {name=MM7A2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 210 0 1 {name=l173 lab=cell7_a1}
C {lab_pin.sym} 3540 240 0 0 {name=l174 lab=VPG}
C {lab_pin.sym} 3580 270 0 1 {name=l175 lab=cell7_a2}
C {lab_pin.sym} 3580 240 0 1 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3560 400 0 0 {name=MM7A3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 370 0 1 {name=l177 lab=cell7_a2}
C {lab_pin.sym} 3540 400 0 0 {name=l178 lab=VPG}
C {lab_pin.sym} 3580 430 0 1 {name=l179 lab=cell7_cas}
C {lab_pin.sym} 3580 400 0 1 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3820 80 0 0 {name=MM7B1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3840 50 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} 3800 80 0 0 {name=l182 lab=VPG}
C {lab_pin.sym} 3840 110 0 1 {name=l183 lab=cell7_b1}
C {lab_pin.sym} 3840 80 0 1 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3820 240 0 0 {name=MM7B2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3840 210 0 1 {name=l185 lab=cell7_b1}
C {lab_pin.sym} 3800 240 0 0 {name=l186 lab=VPG}
C {lab_pin.sym} 3840 270 0 1 {name=l187 lab=cell7_b2}
C {lab_pin.sym} 3840 240 0 1 {name=l188 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3820 400 0 0 {name=MM7B3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3840 370 0 1 {name=l189 lab=cell7_b2}
C {lab_pin.sym} 3800 400 0 0 {name=l190 lab=VPG}
C {lab_pin.sym} 3840 430 0 1 {name=l191 lab=cell7_cas}
C {lab_pin.sym} 3840 400 0 1 {name=l192 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3560 600 0 0 {name=MC7 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 570 0 1 {name=l193 lab=cell7_cas}
C {lab_pin.sym} 3540 600 0 0 {name=l194 lab=VPC}
C {lab_pin.sym} 3580 630 0 1 {name=l195 lab=fast}
C {lab_pin.sym} 3580 600 0 1 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4120 80 0 0 {name=MM8A1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4140 50 0 1 {name=l197 lab=VDD}
C {lab_pin.sym} 4100 80 0 0 {name=l198 lab=VPG}
C {lab_pin.sym} 4140 110 0 1 {name=l199 lab=cell8_a1}
C {lab_pin.sym} 4140 80 0 1 {name=l200 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4120 240 0 0 {name=MM8A2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4140 210 0 1 {name=l201 lab=cell8_a1}
C {lab_pin.sym} 4100 240 0 0 {name=l202 lab=VPG}
C {lab_pin.sym} 4140 270 0 1 {name=l203 lab=cell8_a2}
C {lab_pin.sym} 4140 240 0 1 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4120 400 0 0 {name=MM8A3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4140 370 0 1 {name=l205 lab=cell8_a2}
C {lab_pin.sym} 4100 400 0 0 {name=l206 lab=VPG}
C {lab_pin.sym} 4140 430 0 1 {name=l207 lab=cell8_cas}
C {lab_pin.sym} 4140 400 0 1 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4380 80 0 0 {name=MM8B1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4400 50 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} 4360 80 0 0 {name=l210 lab=VPG}
C {lab_pin.sym} 4400 110 0 1 {name=l211 lab=cell8_b1}
C {lab_pin.sym} 4400 80 0 1 {name=l212 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4380 240 0 0 {name=MM8B2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4400 210 0 1 {name=l213 lab=cell8_b1}
C {lab_pin.sym} 4360 240 0 0 {name=l214 lab=VPG}
C {lab_pin.sym} 4400 270 0 1 {name=l215 lab=cell8_b2}
C {lab_pin.sym} 4400 240 0 1 {name=l216 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4380 400 0 0 {name=MM8B3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4400 370 0 1 {name=l217 lab=cell8_b2}
C {lab_pin.sym} 4360 400 0 0 {name=l218 lab=VPG}
C {lab_pin.sym} 4400 430 0 1 {name=l219 lab=cell8_cas}
C {lab_pin.sym} 4400 400 0 1 {name=l220 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4120 600 0 0 {name=MC8 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4140 570 0 1 {name=l221 lab=cell8_cas}
C {lab_pin.sym} 4100 600 0 0 {name=l222 lab=VPC}
C {lab_pin.sym} 4140 630 0 1 {name=l223 lab=fast}
C {lab_pin.sym} 4140 600 0 1 {name=l224 lab=VDD}
T {--------------------------------------------
Enables, steering and park
--------------------------------------------} 100 780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=ME1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l225 lab=cell1_out}
C {lab_pin.sym} 180 900 0 0 {name=l226 lab=sen_b}
C {lab_pin.sym} 220 930 0 1 {name=l227 lab=source}
C {lab_pin.sym} 220 900 0 1 {name=l228 lab=VDD}
T {min: enable, series with cascode} 140 942 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 900 0 0 {name=ME2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 870 0 1 {name=l229 lab=fast}
C {lab_pin.sym} 440 900 0 0 {name=l230 lab=fast_off}
C {lab_pin.sym} 480 930 0 1 {name=l231 lab=source}
C {lab_pin.sym} 480 900 0 1 {name=l232 lab=VDD}
T {min: RNG group enable} 400 942 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MSA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l233 lab=source}
C {lab_pin.sym} 780 900 0 0 {name=l234 lab=chg_b}
C {lab_pin.sym} 820 930 0 1 {name=l235 lab=plate_a}
C {lab_pin.sym} 820 900 0 1 {name=l236 lab=VDD}
T {0.5u: holds the source node near 0.45 V} 740 942 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 900 0 0 {name=MSB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 870 0 1 {name=l237 lab=source}
C {lab_pin.sym} 1080 900 0 0 {name=l238 lab=flip_b}
C {lab_pin.sym} 1120 930 0 1 {name=l239 lab=PLB}
C {lab_pin.sym} 1120 900 0 1 {name=l240 lab=VDD}
T {0.5u: matches MSA} 1040 942 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 900 0 0 {name=MSP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l241 lab=source}
C {lab_pin.sym} 1380 900 0 0 {name=l242 lab=chg_d}
C {lab_pin.sym} 1420 930 0 1 {name=l243 lab=park_mid}
C {lab_pin.sym} 1420 900 0 1 {name=l244 lab=VDD}
T {0.5u: park while idle} 1340 942 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1060 0 0 {name=MSP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1030 0 1 {name=l245 lab=park_mid}
C {lab_pin.sym} 1380 1060 0 0 {name=l246 lab=flip_d}
C {lab_pin.sym} 1420 1090 0 1 {name=l247 lab=VB2}
C {lab_pin.sym} 1420 1060 0 1 {name=l248 lab=VDD}
T {second gate of park} 1340 1102 0 0 0.2 0.2 {}
T {Gate at VSS lets each steering switch work as a common-gate stage.
The source node then sits near 0.45 V in every phase, so its
parasitic charge barely moves when the current is redirected.} 1700 860 0 0 0.22 0.22 {}
T {--------------------------------------------
Integrator and plate switches
--------------------------------------------} 100 1220 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 200 1350 0 0 {name=CA model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1320 0 1 {name=l249 lab=plate_a}
C {lab_pin.sym} 200 1380 0 1 {name=l250 lab=PLB}
T {28u x 28u: half of C_int, top on A} 140 1392 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 1350 0 0 {name=CB model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 1320 0 1 {name=l251 lab=PLB}
C {lab_pin.sym} 460 1380 0 1 {name=l252 lab=plate_a}
T {half of C_int, top on B} 400 1392 0 0 0.2 0.2 {}
T {C_int = 2.36 pF sets V0 = I_tdc T_int / C_int near 0.35 V at tt.
The halves are anti-parallel so each plate carries one bottom plate.} 100 1450 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1350 0 0 {name=MAR1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1320 0 1 {name=l253 lab=plate_a}
C {lab_pin.sym} 780 1350 0 0 {name=l254 lab=a_ref}
C {lab_pin.sym} 820 1380 0 1 {name=l255 lab=VB1}
C {lab_pin.sym} 820 1350 0 1 {name=l256 lab=VSS}
T {min: A to VB1, NMOS side} 740 1392 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1350 0 0 {name=MAR1P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1320 0 1 {name=l257 lab=VB1}
C {lab_pin.sym} 1080 1350 0 0 {name=l258 lab=a_ref_b}
C {lab_pin.sym} 1120 1380 0 1 {name=l259 lab=plate_a}
C {lab_pin.sym} 1120 1350 0 1 {name=l260 lab=VDD}
T {min: A to VB1, PMOS side} 1040 1392 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1350 0 0 {name=MAR2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1320 0 1 {name=l261 lab=plate_a}
C {lab_pin.sym} 1380 1350 0 0 {name=l262 lab=RST}
C {lab_pin.sym} 1420 1380 0 1 {name=l263 lab=VB2}
C {lab_pin.sym} 1420 1350 0 1 {name=l264 lab=VSS}
T {min: A to VB2 in reset} 1340 1392 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1350 0 0 {name=MAOFF l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1320 0 1 {name=l265 lab=plate_a}
C {lab_pin.sym} 1680 1350 0 0 {name=l266 lab=sen_b}
C {lab_pin.sym} 1720 1380 0 1 {name=l267 lab=VB2}
C {lab_pin.sym} 1720 1350 0 1 {name=l268 lab=VSS}
T {min: A parked when SEN low} 1640 1392 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1350 0 0 {name=MBR2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1320 0 1 {name=l269 lab=PLB}
C {lab_pin.sym} 1980 1350 0 0 {name=l270 lab=b_park}
C {lab_pin.sym} 2020 1380 0 1 {name=l271 lab=VB2}
C {lab_pin.sym} 2020 1350 0 1 {name=l272 lab=VSS}
T {min: B to VB2 while parked} 1940 1392 0 0 0.2 0.2 {}
T {--------------------------------------------
Control decode
--------------------------------------------} 100 1670 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1800 0 0 {name=MPSEN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 1 {name=l273 lab=VDD}
C {lab_pin.sym} 180 1800 0 0 {name=l274 lab=SEN}
C {lab_pin.sym} 220 1830 0 1 {name=l275 lab=sen_b}
C {lab_pin.sym} 220 1800 0 1 {name=l276 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1900 0 0 {name=MNSEN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1870 0 1 {name=l277 lab=sen_b}
C {lab_pin.sym} 180 1900 0 0 {name=l278 lab=SEN}
C {lab_pin.sym} 220 1930 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 220 1900 0 1 {name=l280 lab=VSS}
T {min: static logic} 140 1942 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1800 0 0 {name=MPRA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1770 0 1 {name=l281 lab=VDD}
C {lab_pin.sym} 480 1800 0 0 {name=l282 lab=SEN}
C {lab_pin.sym} 520 1830 0 1 {name=l283 lab=fast_off}
C {lab_pin.sym} 520 1800 0 1 {name=l284 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1800 0 0 {name=MPRB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1770 0 1 {name=l285 lab=VDD}
C {lab_pin.sym} 680 1800 0 0 {name=l286 lab=RNG}
C {lab_pin.sym} 720 1830 0 1 {name=l287 lab=fast_off}
C {lab_pin.sym} 720 1800 0 1 {name=l288 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1900 0 0 {name=MNRA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1870 0 1 {name=l289 lab=fast_off}
C {lab_pin.sym} 480 1900 0 0 {name=l290 lab=SEN}
C {lab_pin.sym} 520 1930 0 1 {name=l291 lab=rng_mid}
C {lab_pin.sym} 520 1900 0 1 {name=l292 lab=VSS}
T {min: NAND of SEN and RNG} 440 1942 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2000 0 0 {name=MNRB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1970 0 1 {name=l293 lab=rng_mid}
C {lab_pin.sym} 480 2000 0 0 {name=l294 lab=RNG}
C {lab_pin.sym} 520 2030 0 1 {name=l295 lab=VSS}
C {lab_pin.sym} 520 2000 0 1 {name=l296 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1800 0 0 {name=MPCHG1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 1 {name=l297 lab=VDD}
C {lab_pin.sym} 980 1800 0 0 {name=l298 lab=CHG}
C {lab_pin.sym} 1020 1830 0 1 {name=l299 lab=chg_b}
C {lab_pin.sym} 1020 1800 0 1 {name=l300 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1900 0 0 {name=MNCHG1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1870 0 1 {name=l301 lab=chg_b}
C {lab_pin.sym} 980 1900 0 0 {name=l302 lab=CHG}
C {lab_pin.sym} 1020 1930 0 1 {name=l303 lab=VSS}
C {lab_pin.sym} 1020 1900 0 1 {name=l304 lab=VSS}
T {min} 940 1942 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 1800 0 0 {name=MPCHG2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 1770 0 1 {name=l305 lab=VDD}
C {lab_pin.sym} 1230 1800 0 0 {name=l306 lab=chg_b}
C {lab_pin.sym} 1270 1830 0 1 {name=l307 lab=chg_d}
C {lab_pin.sym} 1270 1800 0 1 {name=l308 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1900 0 0 {name=MNCHG2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 1870 0 1 {name=l309 lab=chg_d}
C {lab_pin.sym} 1230 1900 0 0 {name=l310 lab=chg_b}
C {lab_pin.sym} 1270 1930 0 1 {name=l311 lab=VSS}
C {lab_pin.sym} 1270 1900 0 1 {name=l312 lab=VSS}
T {min: park closes after MSA opens} 1190 1942 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1800 0 0 {name=MPFLP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 1 {name=l313 lab=VDD}
C {lab_pin.sym} 1480 1800 0 0 {name=l314 lab=FLIP}
C {lab_pin.sym} 1520 1830 0 1 {name=l315 lab=flip_b}
C {lab_pin.sym} 1520 1800 0 1 {name=l316 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1900 0 0 {name=MNFLP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1870 0 1 {name=l317 lab=flip_b}
C {lab_pin.sym} 1480 1900 0 0 {name=l318 lab=FLIP}
C {lab_pin.sym} 1520 1930 0 1 {name=l319 lab=VSS}
C {lab_pin.sym} 1520 1900 0 1 {name=l320 lab=VSS}
T {min} 1440 1942 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 1800 0 0 {name=MPFLP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 1770 0 1 {name=l321 lab=VDD}
C {lab_pin.sym} 1730 1800 0 0 {name=l322 lab=flip_b}
C {lab_pin.sym} 1770 1830 0 1 {name=l323 lab=flip_d}
C {lab_pin.sym} 1770 1800 0 1 {name=l324 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 1900 0 0 {name=MNFLP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 1870 0 1 {name=l325 lab=flip_d}
C {lab_pin.sym} 1730 1900 0 0 {name=l326 lab=flip_b}
C {lab_pin.sym} 1770 1930 0 1 {name=l327 lab=VSS}
C {lab_pin.sym} 1770 1900 0 1 {name=l328 lab=VSS}
T {min: park closes after MSB opens} 1690 1942 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 1800 0 0 {name=MPFA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2070 1770 0 1 {name=l329 lab=VDD}
C {lab_pin.sym} 2030 1800 0 0 {name=l330 lab=RST}
C {lab_pin.sym} 2070 1830 0 1 {name=l331 lab=free_1}
C {lab_pin.sym} 2070 1800 0 1 {name=l332 lab=VDD}
T {min: set-reset latch} 1990 1842 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 1960 0 0 {name=MPFB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2070 1930 0 1 {name=l333 lab=free_1}
C {lab_pin.sym} 2030 1960 0 0 {name=l334 lab=sen_b}
C {lab_pin.sym} 2070 1990 0 1 {name=l335 lab=free_2}
C {lab_pin.sym} 2070 1960 0 1 {name=l336 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 2120 0 0 {name=MPFC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2070 2090 0 1 {name=l337 lab=free_2}
C {lab_pin.sym} 2030 2120 0 0 {name=l338 lab=b_park}
C {lab_pin.sym} 2070 2150 0 1 {name=l339 lab=b_free}
C {lab_pin.sym} 2070 2120 0 1 {name=l340 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 2280 0 0 {name=MNFA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 2250 0 1 {name=l341 lab=b_free}
C {lab_pin.sym} 2030 2280 0 0 {name=l342 lab=RST}
C {lab_pin.sym} 2070 2310 0 1 {name=l343 lab=VSS}
C {lab_pin.sym} 2070 2280 0 1 {name=l344 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2280 0 0 {name=MNFB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 2250 0 1 {name=l345 lab=b_free}
C {lab_pin.sym} 2280 2280 0 0 {name=l346 lab=sen_b}
C {lab_pin.sym} 2320 2310 0 1 {name=l347 lab=VSS}
C {lab_pin.sym} 2320 2280 0 1 {name=l348 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 2280 0 0 {name=MNFC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2570 2250 0 1 {name=l349 lab=b_free}
C {lab_pin.sym} 2530 2280 0 0 {name=l350 lab=b_park}
C {lab_pin.sym} 2570 2310 0 1 {name=l351 lab=VSS}
C {lab_pin.sym} 2570 2280 0 1 {name=l352 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2850 1800 0 0 {name=MPPA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2870 1770 0 1 {name=l353 lab=VDD}
C {lab_pin.sym} 2830 1800 0 0 {name=l354 lab=FLIP}
C {lab_pin.sym} 2870 1830 0 1 {name=l355 lab=park_1}
C {lab_pin.sym} 2870 1800 0 1 {name=l356 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2850 1960 0 0 {name=MPPB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2870 1930 0 1 {name=l357 lab=park_1}
C {lab_pin.sym} 2830 1960 0 0 {name=l358 lab=CMP}
C {lab_pin.sym} 2870 1990 0 1 {name=l359 lab=park_2}
C {lab_pin.sym} 2870 1960 0 1 {name=l360 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2850 2120 0 0 {name=MPPC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2870 2090 0 1 {name=l361 lab=park_2}
C {lab_pin.sym} 2830 2120 0 0 {name=l362 lab=b_free}
C {lab_pin.sym} 2870 2150 0 1 {name=l363 lab=b_park}
C {lab_pin.sym} 2870 2120 0 1 {name=l364 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 2280 0 0 {name=MNPA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2870 2250 0 1 {name=l365 lab=b_park}
C {lab_pin.sym} 2830 2280 0 0 {name=l366 lab=FLIP}
C {lab_pin.sym} 2870 2310 0 1 {name=l367 lab=VSS}
C {lab_pin.sym} 2870 2280 0 1 {name=l368 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 2280 0 0 {name=MNPB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 2250 0 1 {name=l369 lab=b_park}
C {lab_pin.sym} 3080 2280 0 0 {name=l370 lab=CMP}
C {lab_pin.sym} 3120 2310 0 1 {name=l371 lab=VSS}
C {lab_pin.sym} 3120 2280 0 1 {name=l372 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3350 2280 0 0 {name=MNPC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3370 2250 0 1 {name=l373 lab=b_park}
C {lab_pin.sym} 3330 2280 0 0 {name=l374 lab=b_free}
C {lab_pin.sym} 3370 2310 0 1 {name=l375 lab=VSS}
C {lab_pin.sym} 3370 2280 0 1 {name=l376 lab=VSS}
T {FLIP sets the latch and RST or a low SEN clears it. Plate B is released
from the start of FLIP to the start of RST, even if FLIP falls before CMP rises.} 2050 2420 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3650 1800 0 0 {name=MPREF1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3670 1770 0 1 {name=l377 lab=VDD}
C {lab_pin.sym} 3630 1800 0 0 {name=l378 lab=b_park}
C {lab_pin.sym} 3670 1830 0 1 {name=l379 lab=a_ref}
C {lab_pin.sym} 3670 1800 0 1 {name=l380 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 1900 0 0 {name=MNREF1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3670 1870 0 1 {name=l381 lab=a_ref}
C {lab_pin.sym} 3630 1900 0 0 {name=l382 lab=b_park}
C {lab_pin.sym} 3670 1930 0 1 {name=l383 lab=VSS}
C {lab_pin.sym} 3670 1900 0 1 {name=l384 lab=VSS}
T {min: A clamp one gate after B release} 3590 1942 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 1800 0 0 {name=MPREF2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 1770 0 1 {name=l385 lab=VDD}
C {lab_pin.sym} 3880 1800 0 0 {name=l386 lab=a_ref}
C {lab_pin.sym} 3920 1830 0 1 {name=l387 lab=a_ref_b}
C {lab_pin.sym} 3920 1800 0 1 {name=l388 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 1900 0 0 {name=MNREF2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 1870 0 1 {name=l389 lab=a_ref_b}
C {lab_pin.sym} 3880 1900 0 0 {name=l390 lab=a_ref}
C {lab_pin.sym} 3920 1930 0 1 {name=l391 lab=VSS}
C {lab_pin.sym} 3920 1900 0 1 {name=l392 lab=VSS}
T {min} 3840 1942 0 0 0.2 0.2 {}

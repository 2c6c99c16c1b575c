v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -400 -1160 1400 -1160 {}
T {bias_divider.sch - PTAT copy into a common-centroid tap string} -400 -1150 0 0 0.5 0.5 {}
L 4 -400 -1110 1400 -1110 {}
C {ipin.sym} -360 -1040 0 0 {name=p1 lab=SEN}
C {ipin.sym} -360 -1010 0 0 {name=p2 lab=VPG}
C {ipin.sym} -360 -980 0 0 {name=p3 lab=VPC}
C {opin.sym} -360 -950 0 0 {name=p4 lab=VB1}
C {opin.sym} -360 -920 0 0 {name=p5 lab=VB2}
C {iopin.sym} -360 -890 0 0 {name=p6 lab=VDD}
C {iopin.sym} -360 -860 0 0 {name=p7 lab=VSS}
L 4 -200 -1050 400 -1050 {}
T {Enable} -200 -1080 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -880 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -910 0 1 {name=l1 lab=SENB}
C {lab_pin.sym} -120 -880 0 0 {name=l2 lab=SEN}
C {lab_pin.sym} -80 -850 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -80 -880 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -980 0 0 {name=MIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -1010 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -120 -980 0 0 {name=l6 lab=SEN}
C {lab_pin.sym} -80 -950 0 1 {name=l7 lab=SENB}
C {lab_pin.sym} -80 -980 0 1 {name=l8 lab=VDD}
T {minimum inverter, SEN is a full CMOS level} -200 -820 0 0 0.2 0.2 {}
L 4 -200 -750 400 -750 {}
T {PTAT copy, 16 unit sources} -200 -780 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -660 0 0 {name=MU_1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -690 0 1 {name=l9 lab=top_source}
C {lab_pin.sym} -120 -660 0 0 {name=l10 lab=VPG}
C {lab_pin.sym} -80 -630 0 1 {name=l11 lab=top_drain1}
C {lab_pin.sym} -80 -660 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -560 0 0 {name=MC_1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -590 0 1 {name=l13 lab=top_drain1}
C {lab_pin.sym} -120 -560 0 0 {name=l14 lab=VPC}
C {lab_pin.sym} -80 -530 0 1 {name=l15 lab=VB1}
C {lab_pin.sym} -80 -560 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -660 0 0 {name=MU_2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 -690 0 1 {name=l17 lab=top_source}
C {lab_pin.sym} 0 -660 0 0 {name=l18 lab=VPG}
C {lab_pin.sym} 40 -630 0 1 {name=l19 lab=top_drain2}
C {lab_pin.sym} 40 -660 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -560 0 0 {name=MC_2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 -590 0 1 {name=l21 lab=top_drain2}
C {lab_pin.sym} 0 -560 0 0 {name=l22 lab=VPC}
C {lab_pin.sym} 40 -530 0 1 {name=l23 lab=VB1}
C {lab_pin.sym} 40 -560 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -660 0 0 {name=MU_3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 -690 0 1 {name=l25 lab=top_source}
C {lab_pin.sym} 120 -660 0 0 {name=l26 lab=VPG}
C {lab_pin.sym} 160 -630 0 1 {name=l27 lab=top_drain3}
C {lab_pin.sym} 160 -660 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -560 0 0 {name=MC_3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 -590 0 1 {name=l29 lab=top_drain3}
C {lab_pin.sym} 120 -560 0 0 {name=l30 lab=VPC}
C {lab_pin.sym} 160 -530 0 1 {name=l31 lab=VB1}
C {lab_pin.sym} 160 -560 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -660 0 0 {name=MU_4 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -690 0 1 {name=l33 lab=top_source}
C {lab_pin.sym} 240 -660 0 0 {name=l34 lab=VPG}
C {lab_pin.sym} 280 -630 0 1 {name=l35 lab=top_drain4}
C {lab_pin.sym} 280 -660 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -560 0 0 {name=MC_4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -590 0 1 {name=l37 lab=top_drain4}
C {lab_pin.sym} 240 -560 0 0 {name=l38 lab=VPC}
C {lab_pin.sym} 280 -530 0 1 {name=l39 lab=VB1}
C {lab_pin.sym} 280 -560 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -660 0 0 {name=MU_5 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -690 0 1 {name=l41 lab=top_source}
C {lab_pin.sym} 360 -660 0 0 {name=l42 lab=VPG}
C {lab_pin.sym} 400 -630 0 1 {name=l43 lab=top_drain5}
C {lab_pin.sym} 400 -660 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -560 0 0 {name=MC_5 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -590 0 1 {name=l45 lab=top_drain5}
C {lab_pin.sym} 360 -560 0 0 {name=l46 lab=VPC}
C {lab_pin.sym} 400 -530 0 1 {name=l47 lab=VB1}
C {lab_pin.sym} 400 -560 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -660 0 0 {name=MU_6 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -690 0 1 {name=l49 lab=top_source}
C {lab_pin.sym} 480 -660 0 0 {name=l50 lab=VPG}
C {lab_pin.sym} 520 -630 0 1 {name=l51 lab=top_drain6}
C {lab_pin.sym} 520 -660 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -560 0 0 {name=MC_6 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -590 0 1 {name=l53 lab=top_drain6}
C {lab_pin.sym} 480 -560 0 0 {name=l54 lab=VPC}
C {lab_pin.sym} 520 -530 0 1 {name=l55 lab=VB1}
C {lab_pin.sym} 520 -560 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -660 0 0 {name=MU_7 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -690 0 1 {name=l57 lab=top_source}
C {lab_pin.sym} 600 -660 0 0 {name=l58 lab=VPG}
C {lab_pin.sym} 640 -630 0 1 {name=l59 lab=top_drain7}
C {lab_pin.sym} 640 -660 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -560 0 0 {name=MC_7 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -590 0 1 {name=l61 lab=top_drain7}
C {lab_pin.sym} 600 -560 0 0 {name=l62 lab=VPC}
C {lab_pin.sym} 640 -530 0 1 {name=l63 lab=VB1}
C {lab_pin.sym} 640 -560 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -420 0 0 {name=MU_8 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -450 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} -120 -420 0 0 {name=l66 lab=VPG}
C {lab_pin.sym} -80 -390 0 1 {name=l67 lab=mid_drain}
C {lab_pin.sym} -80 -420 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -320 0 0 {name=MC_8 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -350 0 1 {name=l69 lab=mid_source}
C {lab_pin.sym} -120 -320 0 0 {name=l70 lab=VPC}
C {lab_pin.sym} -80 -290 0 1 {name=l71 lab=VB1}
C {lab_pin.sym} -80 -320 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -420 0 0 {name=MU_9 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 -450 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 0 -420 0 0 {name=l74 lab=VPG}
C {lab_pin.sym} 40 -390 0 1 {name=l75 lab=mid_drain}
C {lab_pin.sym} 40 -420 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -320 0 0 {name=MC_9 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 40 -350 0 1 {name=l77 lab=mid_source}
C {lab_pin.sym} 0 -320 0 0 {name=l78 lab=VPC}
C {lab_pin.sym} 40 -290 0 1 {name=l79 lab=VB1}
C {lab_pin.sym} 40 -320 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -420 0 0 {name=MU_10 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 -450 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 120 -420 0 0 {name=l82 lab=VPG}
C {lab_pin.sym} 160 -390 0 1 {name=l83 lab=mid_drain}
C {lab_pin.sym} 160 -420 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -320 0 0 {name=MC_10 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 -350 0 1 {name=l85 lab=mid_source}
C {lab_pin.sym} 120 -320 0 0 {name=l86 lab=VPC}
C {lab_pin.sym} 160 -290 0 1 {name=l87 lab=VB1}
C {lab_pin.sym} 160 -320 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -420 0 0 {name=MU_11 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -450 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 240 -420 0 0 {name=l90 lab=VPG}
C {lab_pin.sym} 280 -390 0 1 {name=l91 lab=mid_drain}
C {lab_pin.sym} 280 -420 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -320 0 0 {name=MC_11 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -350 0 1 {name=l93 lab=mid_source}
C {lab_pin.sym} 240 -320 0 0 {name=l94 lab=VPC}
C {lab_pin.sym} 280 -290 0 1 {name=l95 lab=VB1}
C {lab_pin.sym} 280 -320 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -420 0 0 {name=MU_12 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -450 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 360 -420 0 0 {name=l98 lab=VPG}
C {lab_pin.sym} 400 -390 0 1 {name=l99 lab=mid_drain}
C {lab_pin.sym} 400 -420 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -320 0 0 {name=MC_12 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -350 0 1 {name=l101 lab=mid_source}
C {lab_pin.sym} 360 -320 0 0 {name=l102 lab=VPC}
C {lab_pin.sym} 400 -290 0 1 {name=l103 lab=VB1}
C {lab_pin.sym} 400 -320 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -420 0 0 {name=MU_13 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -450 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 480 -420 0 0 {name=l106 lab=VPG}
C {lab_pin.sym} 520 -390 0 1 {name=l107 lab=mid_drain}
C {lab_pin.sym} 520 -420 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -320 0 0 {name=MC_13 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -350 0 1 {name=l109 lab=mid_source}
C {lab_pin.sym} 480 -320 0 0 {name=l110 lab=VPC}
C {lab_pin.sym} 520 -290 0 1 {name=l111 lab=VB1}
C {lab_pin.sym} 520 -320 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -420 0 0 {name=MU_14 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -450 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 600 -420 0 0 {name=l114 lab=VPG}
C {lab_pin.sym} 640 -390 0 1 {name=l115 lab=mid_drain}
C {lab_pin.sym} 640 -420 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -320 0 0 {name=MC_14 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -350 0 1 {name=l117 lab=mid_source}
C {lab_pin.sym} 600 -320 0 0 {name=l118 lab=VPC}
C {lab_pin.sym} 640 -290 0 1 {name=l119 lab=VB1}
C {lab_pin.sym} 640 -320 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -420 0 0 {name=MU_15 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -450 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 720 -420 0 0 {name=l122 lab=VPG}
C {lab_pin.sym} 760 -390 0 1 {name=l123 lab=mid_drain}
C {lab_pin.sym} 760 -420 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -320 0 0 {name=MC_15 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -350 0 1 {name=l125 lab=mid_source}
C {lab_pin.sym} 720 -320 0 0 {name=l126 lab=VPC}
C {lab_pin.sym} 760 -290 0 1 {name=l127 lab=VB1}
C {lab_pin.sym} 760 -320 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -420 0 0 {name=MU_16 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -450 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 840 -420 0 0 {name=l130 lab=VPG}
C {lab_pin.sym} 880 -390 0 1 {name=l131 lab=mid_drain}
C {lab_pin.sym} 880 -420 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -320 0 0 {name=MC_16 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -350 0 1 {name=l133 lab=mid_source}
C {lab_pin.sym} 840 -320 0 0 {name=l134 lab=VPC}
C {lab_pin.sym} 880 -290 0 1 {name=l135 lab=VB1}
C {lab_pin.sym} 880 -320 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -660 0 0 {name=MST l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -690 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 780 -660 0 0 {name=l138 lab=SENB}
C {lab_pin.sym} 820 -630 0 1 {name=l139 lab=top_source}
C {lab_pin.sym} 820 -660 0 1 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -380 0 0 {name=MSM l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -410 0 1 {name=l141 lab=mid_drain}
C {lab_pin.sym} 980 -380 0 0 {name=l142 lab=SENB}
C {lab_pin.sym} 1020 -350 0 1 {name=l143 lab=mid_source}
C {lab_pin.sym} 1020 -380 0 1 {name=l144 lab=VDD}
T {16 units give 320 nA and VB1 = 0.5 V at 27 C} -200 -260 0 0 0.2 0.2 {}
T {MST cuts the sources of seven units and MSM the cascodes of nine.} -200 -240 0 0 0.2 0.2 {}
T {At SEN rise the channels of the first group fill while those of the second partly empty, so their charge on VPG largely cancels (under 1 mV, against 8 to 10 mV for either group alone)} -200 -220 0 0 0.2 0.2 {}
T {MST: 4u/0.5u, under 0.3 mV drop at 140 nA. MSM: 1u/0.5u. Both use 0.5u length because short PMOS leak more with SEN low} -200 -200 0 0 0.2 0.2 {}
L 4 -200 -130 400 -130 {}
T {Tap string, 20 equal bars} -200 -160 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} -100 -60 0 0 {name=RU_1 w=0.5e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -90 0 1 {name=l145 lab=VB1}
C {lab_pin.sym} -100 -30 0 1 {name=l146 lab=upper1}
C {sg13g2_pr/rppd.sym} -20 -60 0 0 {name=RL_1 w=0.5e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -20 -90 0 1 {name=l147 lab=VB2}
C {lab_pin.sym} -20 -30 0 1 {name=l148 lab=lower1}
C {sg13g2_pr/rppd.sym} 60 -60 0 0 {name=RU_2 w=0.5e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 -90 0 1 {name=l149 lab=upper1}
C {lab_pin.sym} 60 -30 0 1 {name=l150 lab=upper2}
C {sg13g2_pr/rppd.sym} 140 -60 0 0 {name=RU_3 w=0.5e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 -90 0 1 {name=l151 lab=upper2}
C {lab_pin.sym} 140 -30 0 1 {name=l152 lab=upper3}
C {sg13g2_pr/rppd.sym} 220 -60 0 0 {name=RL_2 w=0.5e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 -90 0 1 {name=l153 lab=lower1}
C {lab_pin.sym} 220 -30 0 1 {name=l154 lab=lower2}
C {sg13g2_pr/rppd.sym} 300 -60 0 0 {name=RU_4 w=0.5e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -90 0 1 {name=l155 lab=upper3}
C {lab_pin.sym} 300 -30 0 1 {name=l156 lab=upper4}
C {sg13g2_pr/rppd.sym} 380 -60 0 0 {name=RU_5 w=0.5e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 -90 0 1 {name=l157 lab=upper4}
C {lab_pin.sym} 380 -30 0 1 {name=l158 lab=upper5}
C {sg13g2_pr/rppd.sym} 460 -60 0 0 {name=RU_6 w=0.5e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 -90 0 1 {name=l159 lab=upper5}
C {lab_pin.sym} 460 -30 0 1 {name=l160 lab=upper6}
C {sg13g2_pr/rppd.sym} 540 -60 0 0 {name=RL_3 w=0.5e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 -90 0 1 {name=l161 lab=lower2}
C {lab_pin.sym} 540 -30 0 1 {name=l162 lab=lower3}
C {sg13g2_pr/rppd.sym} 620 -60 0 0 {name=RU_7 w=0.5e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -90 0 1 {name=l163 lab=upper6}
C {lab_pin.sym} 620 -30 0 1 {name=l164 lab=upper7}
C {sg13g2_pr/rppd.sym} 700 -60 0 0 {name=RU_8 w=0.5e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -90 0 1 {name=l165 lab=upper7}
C {lab_pin.sym} 700 -30 0 1 {name=l166 lab=upper8}
C {sg13g2_pr/rppd.sym} 780 -60 0 0 {name=RL_4 w=0.5e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -90 0 1 {name=l167 lab=lower3}
C {lab_pin.sym} 780 -30 0 1 {name=l168 lab=lower4}
C {sg13g2_pr/rppd.sym} 860 -60 0 0 {name=RU_9 w=0.5e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 -90 0 1 {name=l169 lab=upper8}
C {lab_pin.sym} 860 -30 0 1 {name=l170 lab=upper9}
C {sg13g2_pr/rppd.sym} 940 -60 0 0 {name=RU_10 w=0.5e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 -90 0 1 {name=l171 lab=upper9}
C {lab_pin.sym} 940 -30 0 1 {name=l172 lab=upper10}
C {sg13g2_pr/rppd.sym} 1020 -60 0 0 {name=RU_11 w=0.5e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 -90 0 1 {name=l173 lab=upper10}
C {lab_pin.sym} 1020 -30 0 1 {name=l174 lab=upper11}
C {sg13g2_pr/rppd.sym} 1100 -60 0 0 {name=RL_5 w=0.5e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -90 0 1 {name=l175 lab=lower4}
C {lab_pin.sym} 1100 -30 0 1 {name=l176 lab=lower5}
C {sg13g2_pr/rppd.sym} 1180 -60 0 0 {name=RU_12 w=0.5e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1180 -90 0 1 {name=l177 lab=upper11}
C {lab_pin.sym} 1180 -30 0 1 {name=l178 lab=upper12}
C {sg13g2_pr/rppd.sym} 1260 -60 0 0 {name=RU_13 w=0.5e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 -90 0 1 {name=l179 lab=upper12}
C {lab_pin.sym} 1260 -30 0 1 {name=l180 lab=upper13}
C {sg13g2_pr/rppd.sym} 1340 -60 0 0 {name=RL_6 w=0.5e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1340 -90 0 1 {name=l181 lab=lower5}
C {lab_pin.sym} 1340 -30 0 1 {name=l182 lab=VSS}
C {sg13g2_pr/rppd.sym} 1420 -60 0 0 {name=RU_14 w=0.5e-6 l=154.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 -90 0 1 {name=l183 lab=upper13}
C {lab_pin.sym} 1420 -30 0 1 {name=l184 lab=VB2}
T {0.5u x 154.5u bar: 14 above VB2 and 6 below set VB2 = 0.3 VB1; 20 bars (1.58 MOhm) set VB1 = 0.5 V with 16 units} -200 280 0 0 0.2 0.2 {}
T {placed in the drawn order, mirrored about the centre, so both groups share one centroid} -200 300 0 0 0.2 0.2 {}
L 4 -200 370 400 370 {}
T {Tap decoupling} -200 340 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} -100 450 0 0 {name=C1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 420 0 1 {name=l185 lab=VB1}
C {lab_pin.sym} -100 480 0 1 {name=l186 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 450 0 0 {name=C2 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 420 0 1 {name=l187 lab=VB2}
C {lab_pin.sym} 100 480 0 1 {name=l188 lab=VSS}
T {18u square, 0.5 pF: filters the taps and settles within 6 us} -200 510 0 0 0.2 0.2 {}

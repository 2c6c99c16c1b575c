v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -400 -1160 1400 -1160 {}
T {ptat_ref.sch - subthreshold PTAT current reference} -400 -1150 0 0 0.5 0.5 {}
T {typed out by scripts/bias_schematics.py; edit the script, not this file} -400 -1100 0 0 0.2 0.2 {}
L 4 -400 -1110 1400 -1110 {}
C {ipin.sym} -360 -1040 0 0 {name=p1 lab=EN}
C {opin.sym} -360 -1010 0 0 {name=p2 lab=VPG}
C {opin.sym} -360 -980 0 0 {name=p3 lab=VPC}
C {iopin.sym} -360 -950 0 0 {name=p4 lab=VDD}
C {iopin.sym} -360 -920 0 0 {name=p5 lab=VSS}
L 4 -200 -1050 400 -1050 {}
T {Cascode mirror} -200 -1080 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -960 0 0 {name=MPA l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -990 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -120 -960 0 0 {name=l2 lab=VPG}
C {lab_pin.sym} -80 -930 0 1 {name=l3 lab=mirror_a}
C {lab_pin.sym} -80 -960 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -860 0 0 {name=MCA l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -890 0 1 {name=l5 lab=mirror_a}
C {lab_pin.sym} -120 -860 0 0 {name=l6 lab=VPC}
C {lab_pin.sym} -80 -830 0 1 {name=l7 lab=ngate}
C {lab_pin.sym} -80 -860 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -960 0 0 {name=MPB l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -990 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 80 -960 0 0 {name=l10 lab=VPG}
C {lab_pin.sym} 120 -930 0 1 {name=l11 lab=mirror_b}
C {lab_pin.sym} 120 -960 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -860 0 0 {name=MCB l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -890 0 1 {name=l13 lab=mirror_b}
C {lab_pin.sym} 80 -860 0 0 {name=l14 lab=VPC}
C {lab_pin.sym} 120 -830 0 1 {name=l15 lab=VPG}
C {lab_pin.sym} 120 -860 0 1 {name=l16 lab=VDD}
T {unit source, 2u/8u and 2u/2u, shared by every block} -200 -800 0 0 0.2 0.2 {}
L 4 -200 -730 400 -730 {}
T {PTAT pair} -200 -760 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -640 0 0 {name=M1 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -670 0 1 {name=l17 lab=ngate}
C {lab_pin.sym} -120 -640 0 0 {name=l18 lab=ngate}
C {lab_pin.sym} -80 -610 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -80 -640 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -640 0 0 {name=M2_1 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -670 0 1 {name=l21 lab=VPG}
C {lab_pin.sym} 20 -640 0 0 {name=l22 lab=ngate}
C {lab_pin.sym} 60 -610 0 1 {name=l23 lab=r1_top}
C {lab_pin.sym} 60 -640 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -640 0 0 {name=M2_2 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -670 0 1 {name=l25 lab=VPG}
C {lab_pin.sym} 140 -640 0 0 {name=l26 lab=ngate}
C {lab_pin.sym} 180 -610 0 1 {name=l27 lab=r1_top}
C {lab_pin.sym} 180 -640 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -640 0 0 {name=M2_3 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -670 0 1 {name=l29 lab=VPG}
C {lab_pin.sym} 260 -640 0 0 {name=l30 lab=ngate}
C {lab_pin.sym} 300 -610 0 1 {name=l31 lab=r1_top}
C {lab_pin.sym} 300 -640 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -640 0 0 {name=M2_4 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -670 0 1 {name=l33 lab=VPG}
C {lab_pin.sym} 380 -640 0 0 {name=l34 lab=ngate}
C {lab_pin.sym} 420 -610 0 1 {name=l35 lab=r1_top}
C {lab_pin.sym} 420 -640 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -640 0 0 {name=M2_5 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -670 0 1 {name=l37 lab=VPG}
C {lab_pin.sym} 500 -640 0 0 {name=l38 lab=ngate}
C {lab_pin.sym} 540 -610 0 1 {name=l39 lab=r1_top}
C {lab_pin.sym} 540 -640 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -640 0 0 {name=M2_6 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -670 0 1 {name=l41 lab=VPG}
C {lab_pin.sym} 620 -640 0 0 {name=l42 lab=ngate}
C {lab_pin.sym} 660 -610 0 1 {name=l43 lab=r1_top}
C {lab_pin.sym} 660 -640 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -640 0 0 {name=M2_7 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -670 0 1 {name=l45 lab=VPG}
C {lab_pin.sym} 740 -640 0 0 {name=l46 lab=ngate}
C {lab_pin.sym} 780 -610 0 1 {name=l47 lab=r1_top}
C {lab_pin.sym} 780 -640 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -640 0 0 {name=M2_8 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -670 0 1 {name=l49 lab=VPG}
C {lab_pin.sym} 860 -640 0 0 {name=l50 lab=ngate}
C {lab_pin.sym} 900 -610 0 1 {name=l51 lab=r1_top}
C {lab_pin.sym} 900 -640 0 1 {name=l52 lab=VSS}
T {2u/16u unit: W/L of 1/8 keeps ngate above 0.1 V at ff and hot, so M1 stays saturated; eight repeats of M2 set m = 8} -200 -580 0 0 0.2 0.2 {}
L 4 -200 -510 400 -510 {}
T {R1, 68 bars of rppd} -200 -540 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} -100 -440 0 0 {name=R1_1 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -470 0 1 {name=l53 lab=r1_top}
C {lab_pin.sym} -100 -410 0 1 {name=l54 lab=r1_1}
C {sg13g2_pr/rppd.sym} -10 -440 0 0 {name=R1_2 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -10 -470 0 1 {name=l55 lab=r1_1}
C {lab_pin.sym} -10 -410 0 1 {name=l56 lab=r1_2}
C {sg13g2_pr/rppd.sym} 80 -440 0 0 {name=R1_3 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 -470 0 1 {name=l57 lab=r1_2}
C {lab_pin.sym} 80 -410 0 1 {name=l58 lab=r1_3}
C {sg13g2_pr/rppd.sym} 170 -440 0 0 {name=R1_4 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 170 -470 0 1 {name=l59 lab=r1_3}
C {lab_pin.sym} 170 -410 0 1 {name=l60 lab=r1_4}
C {sg13g2_pr/rppd.sym} 260 -440 0 0 {name=R1_5 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -470 0 1 {name=l61 lab=r1_4}
C {lab_pin.sym} 260 -410 0 1 {name=l62 lab=r1_5}
C {sg13g2_pr/rppd.sym} 350 -440 0 0 {name=R1_6 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 -470 0 1 {name=l63 lab=r1_5}
C {lab_pin.sym} 350 -410 0 1 {name=l64 lab=r1_6}
C {sg13g2_pr/rppd.sym} 440 -440 0 0 {name=R1_7 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 -470 0 1 {name=l65 lab=r1_6}
C {lab_pin.sym} 440 -410 0 1 {name=l66 lab=r1_7}
C {sg13g2_pr/rppd.sym} 530 -440 0 0 {name=R1_8 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 530 -470 0 1 {name=l67 lab=r1_7}
C {lab_pin.sym} 530 -410 0 1 {name=l68 lab=r1_8}
C {sg13g2_pr/rppd.sym} 620 -440 0 0 {name=R1_9 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -470 0 1 {name=l69 lab=r1_8}
C {lab_pin.sym} 620 -410 0 1 {name=l70 lab=r1_9}
C {sg13g2_pr/rppd.sym} 710 -440 0 0 {name=R1_10 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 710 -470 0 1 {name=l71 lab=r1_9}
C {lab_pin.sym} 710 -410 0 1 {name=l72 lab=r1_10}
C {sg13g2_pr/rppd.sym} 800 -440 0 0 {name=R1_11 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -470 0 1 {name=l73 lab=r1_10}
C {lab_pin.sym} 800 -410 0 1 {name=l74 lab=r1_11}
C {sg13g2_pr/rppd.sym} 890 -440 0 0 {name=R1_12 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 890 -470 0 1 {name=l75 lab=r1_11}
C {lab_pin.sym} 890 -410 0 1 {name=l76 lab=r1_12}
C {sg13g2_pr/rppd.sym} 980 -440 0 0 {name=R1_13 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 -470 0 1 {name=l77 lab=r1_12}
C {lab_pin.sym} 980 -410 0 1 {name=l78 lab=r1_13}
C {sg13g2_pr/rppd.sym} 1070 -440 0 0 {name=R1_14 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1070 -470 0 1 {name=l79 lab=r1_13}
C {lab_pin.sym} 1070 -410 0 1 {name=l80 lab=r1_14}
C {sg13g2_pr/rppd.sym} 1160 -440 0 0 {name=R1_15 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 -470 0 1 {name=l81 lab=r1_14}
C {lab_pin.sym} 1160 -410 0 1 {name=l82 lab=r1_15}
C {sg13g2_pr/rppd.sym} 1250 -440 0 0 {name=R1_16 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 -470 0 1 {name=l83 lab=r1_15}
C {lab_pin.sym} 1250 -410 0 1 {name=l84 lab=r1_16}
C {sg13g2_pr/rppd.sym} 1340 -440 0 0 {name=R1_17 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1340 -470 0 1 {name=l85 lab=r1_16}
C {lab_pin.sym} 1340 -410 0 1 {name=l86 lab=r1_17}
C {sg13g2_pr/rppd.sym} -100 -330 0 0 {name=R1_18 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -360 0 1 {name=l87 lab=r1_17}
C {lab_pin.sym} -100 -300 0 1 {name=l88 lab=r1_18}
C {sg13g2_pr/rppd.sym} -10 -330 0 0 {name=R1_19 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -10 -360 0 1 {name=l89 lab=r1_18}
C {lab_pin.sym} -10 -300 0 1 {name=l90 lab=r1_19}
C {sg13g2_pr/rppd.sym} 80 -330 0 0 {name=R1_20 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 -360 0 1 {name=l91 lab=r1_19}
C {lab_pin.sym} 80 -300 0 1 {name=l92 lab=r1_20}
C {sg13g2_pr/rppd.sym} 170 -330 0 0 {name=R1_21 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 170 -360 0 1 {name=l93 lab=r1_20}
C {lab_pin.sym} 170 -300 0 1 {name=l94 lab=r1_21}
C {sg13g2_pr/rppd.sym} 260 -330 0 0 {name=R1_22 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -360 0 1 {name=l95 lab=r1_21}
C {lab_pin.sym} 260 -300 0 1 {name=l96 lab=r1_22}
C {sg13g2_pr/rppd.sym} 350 -330 0 0 {name=R1_23 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 -360 0 1 {name=l97 lab=r1_22}
C {lab_pin.sym} 350 -300 0 1 {name=l98 lab=r1_23}
C {sg13g2_pr/rppd.sym} 440 -330 0 0 {name=R1_24 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 -360 0 1 {name=l99 lab=r1_23}
C {lab_pin.sym} 440 -300 0 1 {name=l100 lab=r1_24}
C {sg13g2_pr/rppd.sym} 530 -330 0 0 {name=R1_25 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 530 -360 0 1 {name=l101 lab=r1_24}
C {lab_pin.sym} 530 -300 0 1 {name=l102 lab=r1_25}
C {sg13g2_pr/rppd.sym} 620 -330 0 0 {name=R1_26 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -360 0 1 {name=l103 lab=r1_25}
C {lab_pin.sym} 620 -300 0 1 {name=l104 lab=r1_26}
C {sg13g2_pr/rppd.sym} 710 -330 0 0 {name=R1_27 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 710 -360 0 1 {name=l105 lab=r1_26}
C {lab_pin.sym} 710 -300 0 1 {name=l106 lab=r1_27}
C {sg13g2_pr/rppd.sym} 800 -330 0 0 {name=R1_28 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -360 0 1 {name=l107 lab=r1_27}
C {lab_pin.sym} 800 -300 0 1 {name=l108 lab=r1_28}
C {sg13g2_pr/rppd.sym} 890 -330 0 0 {name=R1_29 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 890 -360 0 1 {name=l109 lab=r1_28}
C {lab_pin.sym} 890 -300 0 1 {name=l110 lab=r1_29}
C {sg13g2_pr/rppd.sym} 980 -330 0 0 {name=R1_30 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 -360 0 1 {name=l111 lab=r1_29}
C {lab_pin.sym} 980 -300 0 1 {name=l112 lab=r1_30}
C {sg13g2_pr/rppd.sym} 1070 -330 0 0 {name=R1_31 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1070 -360 0 1 {name=l113 lab=r1_30}
C {lab_pin.sym} 1070 -300 0 1 {name=l114 lab=r1_31}
C {sg13g2_pr/rppd.sym} 1160 -330 0 0 {name=R1_32 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 -360 0 1 {name=l115 lab=r1_31}
C {lab_pin.sym} 1160 -300 0 1 {name=l116 lab=r1_32}
C {sg13g2_pr/rppd.sym} 1250 -330 0 0 {name=R1_33 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 -360 0 1 {name=l117 lab=r1_32}
C {lab_pin.sym} 1250 -300 0 1 {name=l118 lab=r1_33}
C {sg13g2_pr/rppd.sym} 1340 -330 0 0 {name=R1_34 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1340 -360 0 1 {name=l119 lab=r1_33}
C {lab_pin.sym} 1340 -300 0 1 {name=l120 lab=r1_34}
C {sg13g2_pr/rppd.sym} -100 -220 0 0 {name=R1_35 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -250 0 1 {name=l121 lab=r1_34}
C {lab_pin.sym} -100 -190 0 1 {name=l122 lab=r1_35}
C {sg13g2_pr/rppd.sym} -10 -220 0 0 {name=R1_36 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -10 -250 0 1 {name=l123 lab=r1_35}
C {lab_pin.sym} -10 -190 0 1 {name=l124 lab=r1_36}
C {sg13g2_pr/rppd.sym} 80 -220 0 0 {name=R1_37 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 -250 0 1 {name=l125 lab=r1_36}
C {lab_pin.sym} 80 -190 0 1 {name=l126 lab=r1_37}
C {sg13g2_pr/rppd.sym} 170 -220 0 0 {name=R1_38 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 170 -250 0 1 {name=l127 lab=r1_37}
C {lab_pin.sym} 170 -190 0 1 {name=l128 lab=r1_38}
C {sg13g2_pr/rppd.sym} 260 -220 0 0 {name=R1_39 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -250 0 1 {name=l129 lab=r1_38}
C {lab_pin.sym} 260 -190 0 1 {name=l130 lab=r1_39}
C {sg13g2_pr/rppd.sym} 350 -220 0 0 {name=R1_40 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 -250 0 1 {name=l131 lab=r1_39}
C {lab_pin.sym} 350 -190 0 1 {name=l132 lab=r1_40}
C {sg13g2_pr/rppd.sym} 440 -220 0 0 {name=R1_41 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 -250 0 1 {name=l133 lab=r1_40}
C {lab_pin.sym} 440 -190 0 1 {name=l134 lab=r1_41}
C {sg13g2_pr/rppd.sym} 530 -220 0 0 {name=R1_42 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 530 -250 0 1 {name=l135 lab=r1_41}
C {lab_pin.sym} 530 -190 0 1 {name=l136 lab=r1_42}
C {sg13g2_pr/rppd.sym} 620 -220 0 0 {name=R1_43 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -250 0 1 {name=l137 lab=r1_42}
C {lab_pin.sym} 620 -190 0 1 {name=l138 lab=r1_43}
C {sg13g2_pr/rppd.sym} 710 -220 0 0 {name=R1_44 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 710 -250 0 1 {name=l139 lab=r1_43}
C {lab_pin.sym} 710 -190 0 1 {name=l140 lab=r1_44}
C {sg13g2_pr/rppd.sym} 800 -220 0 0 {name=R1_45 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -250 0 1 {name=l141 lab=r1_44}
C {lab_pin.sym} 800 -190 0 1 {name=l142 lab=r1_45}
C {sg13g2_pr/rppd.sym} 890 -220 0 0 {name=R1_46 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 890 -250 0 1 {name=l143 lab=r1_45}
C {lab_pin.sym} 890 -190 0 1 {name=l144 lab=r1_46}
C {sg13g2_pr/rppd.sym} 980 -220 0 0 {name=R1_47 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 -250 0 1 {name=l145 lab=r1_46}
C {lab_pin.sym} 980 -190 0 1 {name=l146 lab=r1_47}
C {sg13g2_pr/rppd.sym} 1070 -220 0 0 {name=R1_48 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1070 -250 0 1 {name=l147 lab=r1_47}
C {lab_pin.sym} 1070 -190 0 1 {name=l148 lab=r1_48}
C {sg13g2_pr/rppd.sym} 1160 -220 0 0 {name=R1_49 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 -250 0 1 {name=l149 lab=r1_48}
C {lab_pin.sym} 1160 -190 0 1 {name=l150 lab=r1_49}
C {sg13g2_pr/rppd.sym} 1250 -220 0 0 {name=R1_50 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 -250 0 1 {name=l151 lab=r1_49}
C {lab_pin.sym} 1250 -190 0 1 {name=l152 lab=r1_50}
C {sg13g2_pr/rppd.sym} 1340 -220 0 0 {name=R1_51 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1340 -250 0 1 {name=l153 lab=r1_50}
C {lab_pin.sym} 1340 -190 0 1 {name=l154 lab=r1_51}
C {sg13g2_pr/rppd.sym} -100 -110 0 0 {name=R1_52 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -140 0 1 {name=l155 lab=r1_51}
C {lab_pin.sym} -100 -80 0 1 {name=l156 lab=r1_52}
C {sg13g2_pr/rppd.sym} -10 -110 0 0 {name=R1_53 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -10 -140 0 1 {name=l157 lab=r1_52}
C {lab_pin.sym} -10 -80 0 1 {name=l158 lab=r1_53}
C {sg13g2_pr/rppd.sym} 80 -110 0 0 {name=R1_54 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 -140 0 1 {name=l159 lab=r1_53}
C {lab_pin.sym} 80 -80 0 1 {name=l160 lab=r1_54}
C {sg13g2_pr/rppd.sym} 170 -110 0 0 {name=R1_55 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 170 -140 0 1 {name=l161 lab=r1_54}
C {lab_pin.sym} 170 -80 0 1 {name=l162 lab=r1_55}
C {sg13g2_pr/rppd.sym} 260 -110 0 0 {name=R1_56 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -140 0 1 {name=l163 lab=r1_55}
C {lab_pin.sym} 260 -80 0 1 {name=l164 lab=r1_56}
C {sg13g2_pr/rppd.sym} 350 -110 0 0 {name=R1_57 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 -140 0 1 {name=l165 lab=r1_56}
C {lab_pin.sym} 350 -80 0 1 {name=l166 lab=r1_57}
C {sg13g2_pr/rppd.sym} 440 -110 0 0 {name=R1_58 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 -140 0 1 {name=l167 lab=r1_57}
C {lab_pin.sym} 440 -80 0 1 {name=l168 lab=r1_58}
C {sg13g2_pr/rppd.sym} 530 -110 0 0 {name=R1_59 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 530 -140 0 1 {name=l169 lab=r1_58}
C {lab_pin.sym} 530 -80 0 1 {name=l170 lab=r1_59}
C {sg13g2_pr/rppd.sym} 620 -110 0 0 {name=R1_60 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -140 0 1 {name=l171 lab=r1_59}
C {lab_pin.sym} 620 -80 0 1 {name=l172 lab=r1_60}
C {sg13g2_pr/rppd.sym} 710 -110 0 0 {name=R1_61 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 710 -140 0 1 {name=l173 lab=r1_60}
C {lab_pin.sym} 710 -80 0 1 {name=l174 lab=r1_61}
C {sg13g2_pr/rppd.sym} 800 -110 0 0 {name=R1_62 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -140 0 1 {name=l175 lab=r1_61}
C {lab_pin.sym} 800 -80 0 1 {name=l176 lab=r1_62}
C {sg13g2_pr/rppd.sym} 890 -110 0 0 {name=R1_63 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 890 -140 0 1 {name=l177 lab=r1_62}
C {lab_pin.sym} 890 -80 0 1 {name=l178 lab=r1_63}
C {sg13g2_pr/rppd.sym} 980 -110 0 0 {name=R1_64 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 -140 0 1 {name=l179 lab=r1_63}
C {lab_pin.sym} 980 -80 0 1 {name=l180 lab=r1_64}
C {sg13g2_pr/rppd.sym} 1070 -110 0 0 {name=R1_65 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1070 -140 0 1 {name=l181 lab=r1_64}
C {lab_pin.sym} 1070 -80 0 1 {name=l182 lab=r1_65}
C {sg13g2_pr/rppd.sym} 1160 -110 0 0 {name=R1_66 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 -140 0 1 {name=l183 lab=r1_65}
C {lab_pin.sym} 1160 -80 0 1 {name=l184 lab=r1_66}
C {sg13g2_pr/rppd.sym} 1250 -110 0 0 {name=R1_67 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1250 -140 0 1 {name=l185 lab=r1_66}
C {lab_pin.sym} 1250 -80 0 1 {name=l186 lab=r1_67}
C {sg13g2_pr/rppd.sym} 1340 -110 0 0 {name=R1_68 w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1340 -140 0 1 {name=l187 lab=r1_67}
C {lab_pin.sym} 1340 -80 0 1 {name=l188 lab=r1_end}
T {0.5u x 100u bar: 200 squares at minimum width; 68 bars (13,600 squares, 3.46 MOhm) give I_U = 20 nA at 27 C} -200 -40 0 0 0.2 0.2 {}
L 4 -200 50 400 50 {}
T {Cascode bias} -200 20 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 130 0 0 {name=MF l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 100 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} -120 130 0 0 {name=l190 lab=VPG}
C {lab_pin.sym} -80 160 0 1 {name=l191 lab=VPC}
C {lab_pin.sym} -80 130 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 130 0 0 {name=MK_1 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 100 0 1 {name=l193 lab=VPC}
C {lab_pin.sym} 40 130 0 0 {name=l194 lab=ngate}
C {lab_pin.sym} 80 160 0 1 {name=l195 lab=follow_mid}
C {lab_pin.sym} 80 130 0 1 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 230 0 0 {name=MK_2 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 200 0 1 {name=l197 lab=follow_mid}
C {lab_pin.sym} 40 230 0 0 {name=l198 lab=ngate}
C {lab_pin.sym} 80 260 0 1 {name=l199 lab=follow_low}
C {lab_pin.sym} 80 230 0 1 {name=l200 lab=VSS}
T {MF: 1u/4u follower puts VPC one NMOS Vgs below VPG, about 0.2 V of Vsd on each unit mirror device} -200 290 0 0 0.2 0.2 {}
T {MK: two stacked pair units sink about half of I_U} -200 310 0 0 0.2 0.2 {}
L 4 500 50 1100 50 {}
T {Enable} 500 20 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 130 0 0 {name=ME1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 100 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 580 130 0 0 {name=l202 lab=EN}
C {lab_pin.sym} 620 160 0 1 {name=l203 lab=VPG}
C {lab_pin.sym} 620 130 0 1 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 130 0 0 {name=ME2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 100 0 1 {name=l205 lab=VDD}
C {lab_pin.sym} 720 130 0 0 {name=l206 lab=EN}
C {lab_pin.sym} 760 160 0 1 {name=l207 lab=VPC}
C {lab_pin.sym} 760 130 0 1 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 130 0 0 {name=MSW1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 100 0 1 {name=l209 lab=r1_end}
C {lab_pin.sym} 860 130 0 0 {name=l210 lab=EN}
C {lab_pin.sym} 900 160 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 900 130 0 1 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 130 0 0 {name=MSW2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 100 0 1 {name=l213 lab=follow_low}
C {lab_pin.sym} 1000 130 0 0 {name=l214 lab=EN}
C {lab_pin.sym} 1040 160 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 1040 130 0 1 {name=l216 lab=VSS}
T {ME: small pull-ups, off leakage well under 1 nA} 500 190 0 0 0.2 0.2 {}
T {MSW: minimum length for the highest threshold. These cut the leakage of the long, low-threshold pair devices while EN is low} 500 210 0 0 0.2 0.2 {}
L 4 500 310 1100 310 {}
T {Start-up} 500 280 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 390 0 0 {name=MS1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 360 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 580 390 0 0 {name=l218 lab=VPG}
C {lab_pin.sym} 620 420 0 1 {name=l219 lab=kick}
C {lab_pin.sym} 620 390 0 1 {name=l220 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 390 0 0 {name=MS2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 360 0 1 {name=l221 lab=EN}
C {lab_pin.sym} 720 390 0 0 {name=l222 lab=kick}
C {lab_pin.sym} 760 420 0 1 {name=l223 lab=ngate}
C {lab_pin.sym} 760 390 0 1 {name=l224 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 390 0 0 {name=MS3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 360 0 1 {name=l225 lab=kick}
C {lab_pin.sym} 860 390 0 0 {name=l226 lab=kick}
C {lab_pin.sym} 900 420 0 1 {name=l227 lab=EN}
C {lab_pin.sym} 900 390 0 1 {name=l228 lab=VSS}
T {MS2: 0.5u/1u injector. Its source is EN, so it cannot inject while EN is low} 500 450 0 0 0.2 0.2 {}
T {MS3: 0.5u/1u diode, discharges kick into EN when EN falls and blocks while EN is high} 500 470 0 0 0.2 0.2 {}
T {MS1: unit mirror size, charges kick to VDD once VPG carries I_U, then MS1, MS2 and MS3 carry no current} 500 490 0 0 0.2 0.2 {}

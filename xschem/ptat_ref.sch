v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -400 -1160 1400 -1160 {}
T {ptat_ref.sch - subthreshold PTAT current reference} -400 -1150 0 0 0.5 0.5 {}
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
T {R1, 8 bars of rppd} -200 -540 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} -100 -440 0 0 {name=R1_1 w=0.5e-6 l=850e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -470 0 1 {name=l53 lab=r1_top}
C {lab_pin.sym} -100 -410 0 1 {name=l54 lab=r1_1}
C {sg13g2_pr/rppd.sym} -10 -440 0 0 {name=R1_2 w=0.5e-6 l=850e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -10 -470 0 1 {name=l55 lab=r1_1}
C {lab_pin.sym} -10 -410 0 1 {name=l56 lab=r1_2}
C {sg13g2_pr/rppd.sym} 80 -440 0 0 {name=R1_3 w=0.5e-6 l=850e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 -470 0 1 {name=l57 lab=r1_2}
C {lab_pin.sym} 80 -410 0 1 {name=l58 lab=r1_3}
C {sg13g2_pr/rppd.sym} 170 -440 0 0 {name=R1_4 w=0.5e-6 l=850e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 170 -470 0 1 {name=l59 lab=r1_3}
C {lab_pin.sym} 170 -410 0 1 {name=l60 lab=r1_4}
C {sg13g2_pr/rppd.sym} 260 -440 0 0 {name=R1_5 w=0.5e-6 l=850e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -470 0 1 {name=l61 lab=r1_4}
C {lab_pin.sym} 260 -410 0 1 {name=l62 lab=r1_5}
C {sg13g2_pr/rppd.sym} 350 -440 0 0 {name=R1_6 w=0.5e-6 l=850e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 -470 0 1 {name=l63 lab=r1_5}
C {lab_pin.sym} 350 -410 0 1 {name=l64 lab=r1_6}
C {sg13g2_pr/rppd.sym} 440 -440 0 0 {name=R1_7 w=0.5e-6 l=850e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 -470 0 1 {name=l65 lab=r1_6}
C {lab_pin.sym} 440 -410 0 1 {name=l66 lab=r1_7}
C {sg13g2_pr/rppd.sym} 530 -440 0 0 {name=R1_8 w=0.5e-6 l=850e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 530 -470 0 1 {name=l67 lab=r1_7}
C {lab_pin.sym} 530 -410 0 1 {name=l68 lab=r1_end}
T {0.5u x 850u bar, folded in layout: 1,700 squares at minimum width; 8 bars (13,600 squares, 3.46 MOhm) give I_U = 20 nA at 27 C} -200 -40 0 0 0.2 0.2 {}
L 4 -200 50 400 50 {}
T {Cascode bias} -200 20 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 130 0 0 {name=MF l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 100 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} -120 130 0 0 {name=l70 lab=VPG}
C {lab_pin.sym} -80 160 0 1 {name=l71 lab=VPC}
C {lab_pin.sym} -80 130 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 130 0 0 {name=MK_1 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 100 0 1 {name=l73 lab=VPC}
C {lab_pin.sym} 40 130 0 0 {name=l74 lab=ngate}
C {lab_pin.sym} 80 160 0 1 {name=l75 lab=follow_mid}
C {lab_pin.sym} 80 130 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 230 0 0 {name=MK_2 l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 200 0 1 {name=l77 lab=follow_mid}
C {lab_pin.sym} 40 230 0 0 {name=l78 lab=ngate}
C {lab_pin.sym} 80 260 0 1 {name=l79 lab=follow_low}
C {lab_pin.sym} 80 230 0 1 {name=l80 lab=VSS}
T {MF: 1u/4u follower puts VPC one NMOS Vgs below VPG, about 0.2 V of Vsd on each unit mirror device} -200 290 0 0 0.2 0.2 {}
T {MK: two stacked pair units sink about half of I_U} -200 310 0 0 0.2 0.2 {}
L 4 500 50 1100 50 {}
T {Enable} 500 20 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 130 0 0 {name=ME1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 100 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 580 130 0 0 {name=l82 lab=EN}
C {lab_pin.sym} 620 160 0 1 {name=l83 lab=VPG}
C {lab_pin.sym} 620 130 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 130 0 0 {name=ME2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 100 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 720 130 0 0 {name=l86 lab=EN}
C {lab_pin.sym} 760 160 0 1 {name=l87 lab=VPC}
C {lab_pin.sym} 760 130 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 130 0 0 {name=MSW1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 100 0 1 {name=l89 lab=r1_end}
C {lab_pin.sym} 860 130 0 0 {name=l90 lab=EN}
C {lab_pin.sym} 900 160 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 900 130 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 130 0 0 {name=MSW2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 100 0 1 {name=l93 lab=follow_low}
C {lab_pin.sym} 1000 130 0 0 {name=l94 lab=EN}
C {lab_pin.sym} 1040 160 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1040 130 0 1 {name=l96 lab=VSS}
T {ME: small pull-ups, off leakage well under 1 nA} 500 190 0 0 0.2 0.2 {}
T {MSW: minimum length for the highest threshold. These cut the leakage of the long, low-threshold pair devices while EN is low} 500 210 0 0 0.2 0.2 {}
L 4 500 310 1100 310 {}
T {Start-up} 500 280 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 390 0 0 {name=MS1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 360 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 580 390 0 0 {name=l98 lab=VPG}
C {lab_pin.sym} 620 420 0 1 {name=l99 lab=kick}
C {lab_pin.sym} 620 390 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 390 0 0 {name=MS2 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 360 0 1 {name=l101 lab=EN}
C {lab_pin.sym} 720 390 0 0 {name=l102 lab=kick}
C {lab_pin.sym} 760 420 0 1 {name=l103 lab=ngate}
C {lab_pin.sym} 760 390 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 390 0 0 {name=MS3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 360 0 1 {name=l105 lab=kick}
C {lab_pin.sym} 860 390 0 0 {name=l106 lab=kick}
C {lab_pin.sym} 900 420 0 1 {name=l107 lab=EN}
C {lab_pin.sym} 900 390 0 1 {name=l108 lab=VSS}
T {MS2: 0.5u/1u injector. Its source is EN, so it cannot inject while EN is low} 500 450 0 0 0.2 0.2 {}
T {MS3: 0.5u/1u diode, discharges kick into EN when EN falls and blocks while EN is high} 500 470 0 0 0.2 0.2 {}
T {MS1: unit mirror size, charges kick to VDD once VPG carries I_U, then MS1, MS2 and MS3 carry no current} 500 490 0 0 0.2 0.2 {}

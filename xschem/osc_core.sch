v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {osc_core.sch - relaxation oscillator core, comparators and latch} -400 -560 0 0 0.5 0.5 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=RNG}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=TNODE}
C {opin.sym} -300 -340 0 0 {name=p3 lab=CLKI}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=VPG}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=VPC}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=VSS}

T {range decode} 0 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=Mrp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=RNG}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=RNGB}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=Mri l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l5 lab=RNGB}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=RNG}
C {lab_pin.sym} 20 -270 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=l8 lab=VSS}

T {sink bias: unit copy into cascoded diode} 300 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=Mb1m l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -400 0 0 {name=l10 lab=VPG}
C {lab_pin.sym} 320 -370 0 1 {name=l11 lab=pb1}
C {lab_pin.sym} 320 -400 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=Mb1c l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l13 lab=pb1}
C {lab_pin.sym} 280 -300 0 0 {name=l14 lab=VPC}
C {lab_pin.sym} 320 -270 0 1 {name=l15 lab=VNG}
C {lab_pin.sym} 320 -300 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=Mb1n l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l17 lab=VNG}
C {lab_pin.sym} 280 -200 0 0 {name=l18 lab=VNC}
C {lab_pin.sym} 320 -170 0 1 {name=l19 lab=nb1}
C {lab_pin.sym} 320 -200 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=Mb1g l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l21 lab=nb1}
C {lab_pin.sym} 280 -100 0 0 {name=l22 lab=VNG}
C {lab_pin.sym} 320 -70 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 320 -100 0 1 {name=l24 lab=VSS}
T {sink unit: 1u/8u holds 20 nA in weak inversion} 300 -40 0 0 0.2 0.2 {}

T {cascode gate bias} 600 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=Mb2m l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 580 -400 0 0 {name=l26 lab=VPG}
C {lab_pin.sym} 620 -370 0 1 {name=l27 lab=pb2}
C {lab_pin.sym} 620 -400 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=Mb2c l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l29 lab=pb2}
C {lab_pin.sym} 580 -300 0 0 {name=l30 lab=VPC}
C {lab_pin.sym} 620 -270 0 1 {name=l31 lab=VNC}
C {lab_pin.sym} 620 -300 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=Mb2d l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l33 lab=VNC}
C {lab_pin.sym} 580 -200 0 0 {name=l34 lab=VNC}
C {lab_pin.sym} 620 -170 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 620 -200 0 1 {name=l36 lab=VSS}
T {0.3u/20u: strong inversion, VNC above VNG by a Vdsat} 600 -140 0 0 0.2 0.2 {}

T {range switches: the range units stay biased and are cut at their drains} 900 -480 0 0 0.3 0.3 {}
T {gates never leave VPG and VNG, so a RANGE edge puts no gate charge on them} 900 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -350 0 0 {name=Msrp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -380 0 1 {name=l37 lab=PSRC}
C {lab_pin.sym} 880 -350 0 0 {name=l38 lab=RNGB}
C {lab_pin.sym} 920 -320 0 1 {name=l39 lab=PSRCR}
C {lab_pin.sym} 920 -350 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=Msrn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l41 lab=NSNKR}
C {lab_pin.sym} 880 -200 0 0 {name=l42 lab=RNG}
C {lab_pin.sym} 920 -170 0 1 {name=l43 lab=NSNK}
C {lab_pin.sym} 920 -200 0 1 {name=l44 lab=VSS}
T {0.3u/0.13u: 160 nA at most, a few mV across} 900 -130 0 0 0.2 0.2 {}

T {charge sources: unit 0 always on, units 1 to 8 with RNG} 0 0 0 0 0.3 0.3 {}
T {nine units on the fast range, because the comparator delay does not scale with the slope} 0 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=Mpm0 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} -20 100 0 0 {name=l62 lab=VPG}
C {lab_pin.sym} 20 130 0 1 {name=l63 lab=pc0}
C {lab_pin.sym} 20 100 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=Mpc0 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l65 lab=pc0}
C {lab_pin.sym} -20 200 0 0 {name=l66 lab=VPC}
C {lab_pin.sym} 20 230 0 1 {name=l67 lab=PSRC}
C {lab_pin.sym} 20 200 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 100 0 0 {name=Mpm1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 70 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 130 100 0 0 {name=l70 lab=VPG}
C {lab_pin.sym} 170 130 0 1 {name=l71 lab=pc1}
C {lab_pin.sym} 170 100 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 200 0 0 {name=Mpc1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 170 0 1 {name=l73 lab=pc1}
C {lab_pin.sym} 130 200 0 0 {name=l74 lab=VPC}
C {lab_pin.sym} 170 230 0 1 {name=l75 lab=PSRCR}
C {lab_pin.sym} 170 200 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 100 0 0 {name=Mpm2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 280 100 0 0 {name=l78 lab=VPG}
C {lab_pin.sym} 320 130 0 1 {name=l79 lab=pc2}
C {lab_pin.sym} 320 100 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=Mpc2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l81 lab=pc2}
C {lab_pin.sym} 280 200 0 0 {name=l82 lab=VPC}
C {lab_pin.sym} 320 230 0 1 {name=l83 lab=PSRCR}
C {lab_pin.sym} 320 200 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 100 0 0 {name=Mpm3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 70 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 430 100 0 0 {name=l86 lab=VPG}
C {lab_pin.sym} 470 130 0 1 {name=l87 lab=pc3}
C {lab_pin.sym} 470 100 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 200 0 0 {name=Mpc3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 170 0 1 {name=l89 lab=pc3}
C {lab_pin.sym} 430 200 0 0 {name=l90 lab=VPC}
C {lab_pin.sym} 470 230 0 1 {name=l91 lab=PSRCR}
C {lab_pin.sym} 470 200 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=Mpm4 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 580 100 0 0 {name=l94 lab=VPG}
C {lab_pin.sym} 620 130 0 1 {name=l95 lab=pc4}
C {lab_pin.sym} 620 100 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=Mpc4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l97 lab=pc4}
C {lab_pin.sym} 580 200 0 0 {name=l98 lab=VPC}
C {lab_pin.sym} 620 230 0 1 {name=l99 lab=PSRCR}
C {lab_pin.sym} 620 200 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 100 0 0 {name=Mpm5 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 70 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 730 100 0 0 {name=l102 lab=VPG}
C {lab_pin.sym} 770 130 0 1 {name=l103 lab=pc5}
C {lab_pin.sym} 770 100 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 200 0 0 {name=Mpc5 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 170 0 1 {name=l105 lab=pc5}
C {lab_pin.sym} 730 200 0 0 {name=l106 lab=VPC}
C {lab_pin.sym} 770 230 0 1 {name=l107 lab=PSRCR}
C {lab_pin.sym} 770 200 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=Mpm6 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 880 100 0 0 {name=l110 lab=VPG}
C {lab_pin.sym} 920 130 0 1 {name=l111 lab=pc6}
C {lab_pin.sym} 920 100 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=Mpc6 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l113 lab=pc6}
C {lab_pin.sym} 880 200 0 0 {name=l114 lab=VPC}
C {lab_pin.sym} 920 230 0 1 {name=l115 lab=PSRCR}
C {lab_pin.sym} 920 200 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 100 0 0 {name=Mpm7 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 70 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 1030 100 0 0 {name=l118 lab=VPG}
C {lab_pin.sym} 1070 130 0 1 {name=l119 lab=pc7}
C {lab_pin.sym} 1070 100 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 200 0 0 {name=Mpc7 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 170 0 1 {name=l121 lab=pc7}
C {lab_pin.sym} 1030 200 0 0 {name=l122 lab=VPC}
C {lab_pin.sym} 1070 230 0 1 {name=l123 lab=PSRCR}
C {lab_pin.sym} 1070 200 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=Mpm8 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 1180 100 0 0 {name=l126 lab=VPG}
C {lab_pin.sym} 1220 130 0 1 {name=l127 lab=pc8}
C {lab_pin.sym} 1220 100 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=Mpc8 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l129 lab=pc8}
C {lab_pin.sym} 1180 200 0 0 {name=l130 lab=VPC}
C {lab_pin.sym} 1220 230 0 1 {name=l131 lab=PSRCR}
C {lab_pin.sym} 1220 200 0 1 {name=l132 lab=VDD}

T {discharge sinks: same split as the sources} 0 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Mnc0 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l133 lab=NSNK}
C {lab_pin.sym} -20 400 0 0 {name=l134 lab=VNC}
C {lab_pin.sym} 20 430 0 1 {name=l135 lab=nc0}
C {lab_pin.sym} 20 400 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=Mnm0 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l137 lab=nc0}
C {lab_pin.sym} -20 500 0 0 {name=l138 lab=VNG}
C {lab_pin.sym} 20 530 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 400 0 0 {name=Mnc1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 370 0 1 {name=l141 lab=NSNKR}
C {lab_pin.sym} 130 400 0 0 {name=l142 lab=VNC}
C {lab_pin.sym} 170 430 0 1 {name=l143 lab=nc1}
C {lab_pin.sym} 170 400 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 500 0 0 {name=Mnm1 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 470 0 1 {name=l145 lab=nc1}
C {lab_pin.sym} 130 500 0 0 {name=l146 lab=VNG}
C {lab_pin.sym} 170 530 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 170 500 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=Mnc2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l149 lab=NSNKR}
C {lab_pin.sym} 280 400 0 0 {name=l150 lab=VNC}
C {lab_pin.sym} 320 430 0 1 {name=l151 lab=nc2}
C {lab_pin.sym} 320 400 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=Mnm2 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l153 lab=nc2}
C {lab_pin.sym} 280 500 0 0 {name=l154 lab=VNG}
C {lab_pin.sym} 320 530 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 320 500 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 400 0 0 {name=Mnc3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 370 0 1 {name=l157 lab=NSNKR}
C {lab_pin.sym} 430 400 0 0 {name=l158 lab=VNC}
C {lab_pin.sym} 470 430 0 1 {name=l159 lab=nc3}
C {lab_pin.sym} 470 400 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 500 0 0 {name=Mnm3 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 470 0 1 {name=l161 lab=nc3}
C {lab_pin.sym} 430 500 0 0 {name=l162 lab=VNG}
C {lab_pin.sym} 470 530 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 470 500 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=Mnc4 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l165 lab=NSNKR}
C {lab_pin.sym} 580 400 0 0 {name=l166 lab=VNC}
C {lab_pin.sym} 620 430 0 1 {name=l167 lab=nc4}
C {lab_pin.sym} 620 400 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=Mnm4 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l169 lab=nc4}
C {lab_pin.sym} 580 500 0 0 {name=l170 lab=VNG}
C {lab_pin.sym} 620 530 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 620 500 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 400 0 0 {name=Mnc5 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 370 0 1 {name=l173 lab=NSNKR}
C {lab_pin.sym} 730 400 0 0 {name=l174 lab=VNC}
C {lab_pin.sym} 770 430 0 1 {name=l175 lab=nc5}
C {lab_pin.sym} 770 400 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 500 0 0 {name=Mnm5 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 470 0 1 {name=l177 lab=nc5}
C {lab_pin.sym} 730 500 0 0 {name=l178 lab=VNG}
C {lab_pin.sym} 770 530 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 770 500 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=Mnc6 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l181 lab=NSNKR}
C {lab_pin.sym} 880 400 0 0 {name=l182 lab=VNC}
C {lab_pin.sym} 920 430 0 1 {name=l183 lab=nc6}
C {lab_pin.sym} 920 400 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=Mnm6 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l185 lab=nc6}
C {lab_pin.sym} 880 500 0 0 {name=l186 lab=VNG}
C {lab_pin.sym} 920 530 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 920 500 0 1 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 400 0 0 {name=Mnc7 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 370 0 1 {name=l189 lab=NSNKR}
C {lab_pin.sym} 1030 400 0 0 {name=l190 lab=VNC}
C {lab_pin.sym} 1070 430 0 1 {name=l191 lab=nc7}
C {lab_pin.sym} 1070 400 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 500 0 0 {name=Mnm7 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 470 0 1 {name=l193 lab=nc7}
C {lab_pin.sym} 1030 500 0 0 {name=l194 lab=VNG}
C {lab_pin.sym} 1070 530 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 1070 500 0 1 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=Mnc8 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l197 lab=NSNKR}
C {lab_pin.sym} 1180 400 0 0 {name=l198 lab=VNC}
C {lab_pin.sym} 1220 430 0 1 {name=l199 lab=nc8}
C {lab_pin.sym} 1220 400 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=Mnm8 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l201 lab=nc8}
C {lab_pin.sym} 1180 500 0 0 {name=l202 lab=VNG}
C {lab_pin.sym} 1220 530 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 1220 500 0 1 {name=l204 lab=VSS}

T {steering, with park nodes near the ramp ends to keep the step at each turn small} 0 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=Msp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l205 lab=PSRC}
C {lab_pin.sym} -20 700 0 0 {name=l206 lab=DIS}
C {lab_pin.sym} 20 730 0 1 {name=l207 lab=TNODE}
C {lab_pin.sym} 20 700 0 1 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=Msn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l209 lab=TNODE}
C {lab_pin.sym} -20 800 0 0 {name=l210 lab=DIS}
C {lab_pin.sym} 20 830 0 1 {name=l211 lab=NSNK}
C {lab_pin.sym} 20 800 0 1 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=Mpp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l213 lab=PSRC}
C {lab_pin.sym} 180 700 0 0 {name=l214 lab=DIS}
C {lab_pin.sym} 220 730 0 1 {name=l215 lab=PPARK}
C {lab_pin.sym} 220 700 0 1 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=Mdp l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l217 lab=PPARK}
C {lab_pin.sym} 180 800 0 0 {name=l218 lab=PPARK}
C {lab_pin.sym} 220 830 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 220 800 0 1 {name=l220 lab=VSS}
T {0.15u/20u: park near the lower threshold} 200 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 700 0 0 {name=Mdn l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 670 0 1 {name=l221 lab=VDD}
C {lab_pin.sym} 430 700 0 0 {name=l222 lab=NPARK}
C {lab_pin.sym} 470 730 0 1 {name=l223 lab=NPARK}
C {lab_pin.sym} 470 700 0 1 {name=l224 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 800 0 0 {name=Mpn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 770 0 1 {name=l225 lab=NPARK}
C {lab_pin.sym} 430 800 0 0 {name=l226 lab=DIS}
C {lab_pin.sym} 470 830 0 1 {name=l227 lab=NSNK}
C {lab_pin.sym} 470 800 0 1 {name=l228 lab=VDD}
T {0.15u/10u: park near the upper threshold} 450 850 0 0 0.2 0.2 {}

T {threshold comparators: NMOS against an 80 nA load} 700 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 700 0 0 {name=Mhl l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 670 0 1 {name=l229 lab=VDD}
C {lab_pin.sym} 680 700 0 0 {name=l230 lab=VPG}
C {lab_pin.sym} 720 730 0 1 {name=l231 lab=H}
C {lab_pin.sym} 720 700 0 1 {name=l232 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 800 0 0 {name=Mhi l=60u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l233 lab=H}
C {lab_pin.sym} 680 800 0 0 {name=l234 lab=TNODE}
C {lab_pin.sym} 720 830 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 720 800 0 1 {name=l236 lab=VSS}
T {0.15u/60u: strong inversion puts the upper trip near 0.6 V} 700 850 0 0 0.2 0.2 {}
T {2u/2u load: four units of current, small drain} 700 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 700 0 0 {name=Mll l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 1 {name=l237 lab=VDD}
C {lab_pin.sym} 980 700 0 0 {name=l238 lab=VPG}
C {lab_pin.sym} 1020 730 0 1 {name=l239 lab=L}
C {lab_pin.sym} 1020 700 0 1 {name=l240 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=Mli l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l241 lab=L}
C {lab_pin.sym} 980 800 0 0 {name=l242 lab=TNODE}
C {lab_pin.sym} 1020 830 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} 1020 800 0 1 {name=l244 lab=VSS}
T {0.15u/8u: lower trip near 0.32 V} 1000 850 0 0 0.2 0.2 {}

T {set-reset latch: H low sets discharge, L high sets charge} 0 950 0 0 0.3 0.3 {}
T {1u gates on H and L limit crowbar while those nodes slew} 0 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1050 0 0 {name=Mlip l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1020 0 1 {name=l245 lab=VDD}
C {lab_pin.sym} -20 1050 0 0 {name=l246 lab=L}
C {lab_pin.sym} 20 1080 0 1 {name=l247 lab=LB}
C {lab_pin.sym} 20 1050 0 1 {name=l248 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1150 0 0 {name=Mlin l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1120 0 1 {name=l249 lab=LB}
C {lab_pin.sym} -20 1150 0 0 {name=l250 lab=L}
C {lab_pin.sym} 20 1180 0 1 {name=l251 lab=VSS}
C {lab_pin.sym} 20 1150 0 1 {name=l252 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1050 0 0 {name=Mq1p l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1020 0 1 {name=l253 lab=VDD}
C {lab_pin.sym} 180 1050 0 0 {name=l254 lab=H}
C {lab_pin.sym} 220 1080 0 1 {name=l255 lab=Q}
C {lab_pin.sym} 220 1050 0 1 {name=l256 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 1050 0 0 {name=Mq2p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 1020 0 1 {name=l257 lab=VDD}
C {lab_pin.sym} 330 1050 0 0 {name=l258 lab=QB}
C {lab_pin.sym} 370 1080 0 1 {name=l259 lab=Q}
C {lab_pin.sym} 370 1050 0 1 {name=l260 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1150 0 0 {name=Mq1n l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1120 0 1 {name=l261 lab=Q}
C {lab_pin.sym} 180 1150 0 0 {name=l262 lab=H}
C {lab_pin.sym} 220 1180 0 1 {name=l263 lab=nq1}
C {lab_pin.sym} 220 1150 0 1 {name=l264 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1250 0 0 {name=Mq2n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1220 0 1 {name=l265 lab=nq1}
C {lab_pin.sym} 180 1250 0 0 {name=l266 lab=QB}
C {lab_pin.sym} 220 1280 0 1 {name=l267 lab=VSS}
C {lab_pin.sym} 220 1250 0 1 {name=l268 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1050 0 0 {name=Mr1p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1020 0 1 {name=l269 lab=VDD}
C {lab_pin.sym} 480 1050 0 0 {name=l270 lab=LB}
C {lab_pin.sym} 520 1080 0 1 {name=l271 lab=QB}
C {lab_pin.sym} 520 1050 0 1 {name=l272 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 1050 0 0 {name=Mr2p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 670 1020 0 1 {name=l273 lab=VDD}
C {lab_pin.sym} 630 1050 0 0 {name=l274 lab=Q}
C {lab_pin.sym} 670 1080 0 1 {name=l275 lab=QB}
C {lab_pin.sym} 670 1050 0 1 {name=l276 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1150 0 0 {name=Mr1n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1120 0 1 {name=l277 lab=QB}
C {lab_pin.sym} 480 1150 0 0 {name=l278 lab=LB}
C {lab_pin.sym} 520 1180 0 1 {name=l279 lab=nr1}
C {lab_pin.sym} 520 1150 0 1 {name=l280 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1250 0 0 {name=Mr2n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1220 0 1 {name=l281 lab=nr1}
C {lab_pin.sym} 480 1250 0 0 {name=l282 lab=Q}
C {lab_pin.sym} 520 1280 0 1 {name=l283 lab=VSS}
C {lab_pin.sym} 520 1250 0 1 {name=l284 lab=VSS}

T {drivers: steering and clock} 800 950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1050 0 0 {name=Md1p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1020 0 1 {name=l285 lab=VDD}
C {lab_pin.sym} 780 1050 0 0 {name=l286 lab=QB}
C {lab_pin.sym} 820 1080 0 1 {name=l287 lab=DIS}
C {lab_pin.sym} 820 1050 0 1 {name=l288 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1150 0 0 {name=Md1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1120 0 1 {name=l289 lab=DIS}
C {lab_pin.sym} 780 1150 0 0 {name=l290 lab=QB}
C {lab_pin.sym} 820 1180 0 1 {name=l291 lab=VSS}
C {lab_pin.sym} 820 1150 0 1 {name=l292 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1050 0 0 {name=Md2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1020 0 1 {name=l293 lab=VDD}
C {lab_pin.sym} 980 1050 0 0 {name=l294 lab=QB}
C {lab_pin.sym} 1020 1080 0 1 {name=l295 lab=CLKI}
C {lab_pin.sym} 1020 1050 0 1 {name=l296 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1150 0 0 {name=Md2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1120 0 1 {name=l297 lab=CLKI}
C {lab_pin.sym} 980 1150 0 0 {name=l298 lab=QB}
C {lab_pin.sym} 1020 1180 0 1 {name=l299 lab=VSS}
C {lab_pin.sym} 1020 1150 0 1 {name=l300 lab=VSS}
T {CLKI is high while TNODE discharges} 1000 1210 0 0 0.2 0.2 {}

T {timing capacitor: sets the period at TRIM 0 with the array's parasitics} 1300 600 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1300 750 0 0 {name=Cbase model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 720 0 1 {name=l301 lab=TNODE}
C {lab_pin.sym} 1300 780 0 1 {name=l302 lab=VSS}
T {14u square: 0.30 pF} 1300 810 0 0 0.2 0.2 {}

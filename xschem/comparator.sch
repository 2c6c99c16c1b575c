v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
comparator.sch - auto-zeroed preamplifier and strobed latch
============================================================} -700 -360 0 0 0.4 0.4 {}
C {ipin.sym} -600 -100 0 0 {name=p1 lab=SEN}
C {ipin.sym} -600 -60 0 0 {name=p2 lab=AZ}
C {ipin.sym} -600 -20 0 0 {name=p3 lab=CMP}
C {ipin.sym} -600 20 0 0 {name=p4 lab=STB}
C {ipin.sym} -600 60 0 0 {name=p5 lab=VB1}
C {ipin.sym} -600 100 0 0 {name=p6 lab=INB}
C {opin.sym} -600 140 0 0 {name=p7 lab=DEC}
C {ipin.sym} -600 180 0 0 {name=p8 lab=VPG}
C {ipin.sym} -600 220 0 0 {name=p9 lab=VPC}
C {iopin.sym} -600 260 0 0 {name=p10 lab=VDD}
C {iopin.sym} -600 300 0 0 {name=p11 lab=VSS}
T {--------------------------------------------
Unit sources, 20 nA each
--------------------------------------------} 100 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MEN l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=sen_b}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=supply}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VDD}
T {1u/0.3u: enable, drop under 1 mV, low leakage} 140 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MMB l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=supply}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=VPG}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=unit_b}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VDD}
T {2u/8u: unit mirror} 440 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 160 0 0 {name=MCB l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 130 0 1 {name=l9 lab=unit_b}
C {lab_pin.sym} 480 160 0 0 {name=l10 lab=VPC}
C {lab_pin.sym} 520 190 0 1 {name=l11 lab=tail_bias}
C {lab_pin.sym} 520 160 0 1 {name=l12 lab=VDD}
T {2u/2u: unit cascode} 440 202 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MMR l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l13 lab=supply}
C {lab_pin.sym} 780 0 0 0 {name=l14 lab=VPG}
C {lab_pin.sym} 820 30 0 1 {name=l15 lab=unit_r}
C {lab_pin.sym} 820 0 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 160 0 0 {name=MCR l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 130 0 1 {name=l17 lab=unit_r}
C {lab_pin.sym} 780 160 0 0 {name=l18 lab=VPC}
C {lab_pin.sym} 820 190 0 1 {name=l19 lab=ref2_out}
C {lab_pin.sym} 820 160 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MMS l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l21 lab=supply}
C {lab_pin.sym} 1080 0 0 0 {name=l22 lab=VPG}
C {lab_pin.sym} 1120 30 0 1 {name=l23 lab=unit_s}
C {lab_pin.sym} 1120 0 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 160 0 0 {name=MCS l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 130 0 1 {name=l25 lab=unit_s}
C {lab_pin.sym} 1080 160 0 0 {name=l26 lab=VPC}
C {lab_pin.sym} 1120 190 0 1 {name=l27 lab=sig2_out}
C {lab_pin.sym} 1120 160 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 60 0 0 {name=MND l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l29 lab=tail_bias}
C {lab_pin.sym} 1480 60 0 0 {name=l30 lab=tail_bias}
C {lab_pin.sym} 1520 90 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1520 60 0 1 {name=l32 lab=VSS}
T {1u/4u: tail mirror input} 1440 102 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 60 0 0 {name=MT1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 1780 60 0 0 {name=l34 lab=tail_bias}
C {lab_pin.sym} 1820 90 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1820 60 0 1 {name=l36 lab=VSS}
T {two copies: 40 nA tail} 1740 102 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 60 0 0 {name=MT2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 2080 60 0 0 {name=l38 lab=tail_bias}
C {lab_pin.sym} 2120 90 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 2120 60 0 1 {name=l40 lab=VSS}
T {--------------------------------------------
Stage 1, input offset storage
--------------------------------------------} 100 370 0 0 0.3 0.3 {}
T {AZ closes the output onto the inverting gate and puts the plus gate on VB1.
The storage capacitors then hold VB1 minus the gate voltages of the pair.} 100 440 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 200 560 0 0 {name=CSN model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 530 0 1 {name=l41 lab=gate_n}
C {lab_pin.sym} 200 590 0 1 {name=l42 lab=input}
T {400 fF: kT/C and sharing with B} 140 602 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 560 0 0 {name=CSP model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 530 0 1 {name=l43 lab=gate_p}
C {lab_pin.sym} 500 590 0 1 {name=l44 lab=VB1}
T {matches CSN for equal injection} 440 602 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 560 0 0 {name=MIP l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 530 0 1 {name=l45 lab=mirror}
C {lab_pin.sym} 780 560 0 0 {name=l46 lab=gate_p}
C {lab_pin.sym} 820 590 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 820 560 0 1 {name=l48 lab=VSS}
T {0.5u/4u: lifts VDS of the pair for gain} 740 602 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 560 0 0 {name=MIN l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 530 0 1 {name=l49 lab=out1}
C {lab_pin.sym} 1080 560 0 0 {name=l50 lab=gate_n}
C {lab_pin.sym} 1120 590 0 1 {name=l51 lab=tail}
C {lab_pin.sym} 1120 560 0 1 {name=l52 lab=VSS}
T {matches MIP} 1040 602 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 460 0 0 {name=MLD l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 430 0 1 {name=l53 lab=supply}
C {lab_pin.sym} 1380 460 0 0 {name=l54 lab=mirror}
C {lab_pin.sym} 1420 490 0 1 {name=l55 lab=mirror}
C {lab_pin.sym} 1420 460 0 1 {name=l56 lab=VDD}
T {1u/2u: mirror pole above 1 MHz} 1340 502 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 460 0 0 {name=MLO l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 430 0 1 {name=l57 lab=supply}
C {lab_pin.sym} 1680 460 0 0 {name=l58 lab=mirror}
C {lab_pin.sym} 1720 490 0 1 {name=l59 lab=out1}
C {lab_pin.sym} 1720 460 0 1 {name=l60 lab=VDD}
T {matches MLD} 1640 502 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 560 0 0 {name=MZN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 530 0 1 {name=l61 lab=out1}
C {lab_pin.sym} 1980 560 0 0 {name=l62 lab=zero}
C {lab_pin.sym} 2020 590 0 1 {name=l63 lab=gate_n}
C {lab_pin.sym} 2020 560 0 1 {name=l64 lab=VSS}
T {min: feedback switch} 1940 602 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 560 0 0 {name=MZP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 530 0 1 {name=l65 lab=VB1}
C {lab_pin.sym} 2280 560 0 0 {name=l66 lab=zero}
C {lab_pin.sym} 2320 590 0 1 {name=l67 lab=gate_p}
C {lab_pin.sym} 2320 560 0 1 {name=l68 lab=VSS}
T {min: matches MZN} 2240 602 0 0 0.2 0.2 {}
T {--------------------------------------------
Input side of the storage capacitor
--------------------------------------------} 100 770 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=MXVN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l69 lab=input}
C {lab_pin.sym} 180 900 0 0 {name=l70 lab=cmp_b}
C {lab_pin.sym} 220 930 0 1 {name=l71 lab=VB1}
C {lab_pin.sym} 220 900 0 1 {name=l72 lab=VSS}
T {min: input on VB1 outside CMP} 140 942 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 900 0 0 {name=MXVP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 870 0 1 {name=l73 lab=VB1}
C {lab_pin.sym} 480 900 0 0 {name=l74 lab=CMP}
C {lab_pin.sym} 520 930 0 1 {name=l75 lab=input}
C {lab_pin.sym} 520 900 0 1 {name=l76 lab=VDD}
T {min: PMOS half} 440 942 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MXIN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l77 lab=input}
C {lab_pin.sym} 780 900 0 0 {name=l78 lab=cmp_d}
C {lab_pin.sym} 820 930 0 1 {name=l79 lab=INB}
C {lab_pin.sym} 820 900 0 1 {name=l80 lab=VSS}
T {min: input on plate B in CMP} 740 942 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 900 0 0 {name=MXIP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 870 0 1 {name=l81 lab=INB}
C {lab_pin.sym} 1080 900 0 0 {name=l82 lab=cmp_db}
C {lab_pin.sym} 1120 930 0 1 {name=l83 lab=input}
C {lab_pin.sym} 1120 900 0 1 {name=l84 lab=VDD}
T {min: PMOS half} 1040 942 0 0 0.2 0.2 {}
T {--------------------------------------------
Stage 2, offset stored on the coupling capacitors
--------------------------------------------} 100 1170 0 0 0.3 0.3 {}
T {The reference half couples to VSS and only holds its own auto-zero level.} 100 1240 0 0 0.22 0.22 {}
C {sg13g2_pr/cap_cmim.sym} 200 1360 0 0 {name=CCR model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1330 0 1 {name=l85 lab=ref2_gate}
C {lab_pin.sym} 200 1390 0 1 {name=l86 lab=VSS}
T {200 fF: dilutes switch charge} 140 1402 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1360 0 0 {name=CCS model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 1330 0 1 {name=l87 lab=sig2_gate}
C {lab_pin.sym} 500 1390 0 1 {name=l88 lab=out1}
T {matches CCR} 440 1402 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1360 0 0 {name=MAR2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1330 0 1 {name=l89 lab=ref2_out}
C {lab_pin.sym} 780 1360 0 0 {name=l90 lab=ref2_gate}
C {lab_pin.sym} 820 1390 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 820 1360 0 1 {name=l92 lab=VSS}
T {0.5u/4u: gain 16 to 40} 740 1402 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1360 0 0 {name=MAS2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1330 0 1 {name=l93 lab=sig2_out}
C {lab_pin.sym} 1080 1360 0 0 {name=l94 lab=sig2_gate}
C {lab_pin.sym} 1120 1390 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1120 1360 0 1 {name=l96 lab=VSS}
T {matches MAR2} 1040 1402 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1360 0 0 {name=MZR2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1330 0 1 {name=l97 lab=ref2_out}
C {lab_pin.sym} 1380 1360 0 0 {name=l98 lab=zero}
C {lab_pin.sym} 1420 1390 0 1 {name=l99 lab=ref2_gate}
C {lab_pin.sym} 1420 1360 0 1 {name=l100 lab=VSS}
T {min: feedback switch} 1340 1402 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1360 0 0 {name=MZS2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1330 0 1 {name=l101 lab=sig2_out}
C {lab_pin.sym} 1680 1360 0 0 {name=l102 lab=zero}
C {lab_pin.sym} 1720 1390 0 1 {name=l103 lab=sig2_gate}
C {lab_pin.sym} 1720 1360 0 1 {name=l104 lab=VSS}
T {min} 1640 1402 0 0 0.2 0.2 {}
T {--------------------------------------------
Regenerative latch and hold
--------------------------------------------} 100 1620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1750 0 0 {name=MLT l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1720 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 180 1750 0 0 {name=l106 lab=stb_b}
C {lab_pin.sym} 220 1780 0 1 {name=l107 lab=tail}
C {lab_pin.sym} 220 1750 0 1 {name=l108 lab=VDD}
T {1u: tail, on while STB high} 140 1792 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1910 0 0 {name=MLR l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1880 0 1 {name=l109 lab=tail}
C {lab_pin.sym} 480 1910 0 0 {name=l110 lab=ref2_out}
C {lab_pin.sym} 520 1940 0 1 {name=l111 lab=latch_r}
C {lab_pin.sym} 520 1910 0 1 {name=l112 lab=VDD}
T {1u/0.5u: input pair, low offset} 440 1952 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1910 0 0 {name=MLS l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1880 0 1 {name=l113 lab=tail}
C {lab_pin.sym} 780 1910 0 0 {name=l114 lab=sig2_out}
C {lab_pin.sym} 820 1940 0 1 {name=l115 lab=latch_s}
C {lab_pin.sym} 820 1910 0 1 {name=l116 lab=VDD}
T {matches MLR} 740 1952 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2110 0 0 {name=MXR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 2080 0 1 {name=l117 lab=latch_r}
C {lab_pin.sym} 480 2110 0 0 {name=l118 lab=decide_s}
C {lab_pin.sym} 520 2140 0 1 {name=l119 lab=decide_r}
C {lab_pin.sym} 520 2110 0 1 {name=l120 lab=VDD}
T {0.3u: cross-coupled} 440 2152 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2110 0 0 {name=MXS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2080 0 1 {name=l121 lab=latch_s}
C {lab_pin.sym} 780 2110 0 0 {name=l122 lab=decide_r}
C {lab_pin.sym} 820 2140 0 1 {name=l123 lab=decide_s}
C {lab_pin.sym} 820 2110 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2270 0 0 {name=MYR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2240 0 1 {name=l125 lab=decide_r}
C {lab_pin.sym} 480 2270 0 0 {name=l126 lab=decide_s}
C {lab_pin.sym} 520 2300 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 520 2270 0 1 {name=l128 lab=VSS}
T {0.3u: cross-coupled} 440 2312 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2270 0 0 {name=MYS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2240 0 1 {name=l129 lab=decide_s}
C {lab_pin.sym} 780 2270 0 0 {name=l130 lab=decide_r}
C {lab_pin.sym} 820 2300 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 820 2270 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2110 0 0 {name=MRR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2080 0 1 {name=l133 lab=decide_r}
C {lab_pin.sym} 1080 2110 0 0 {name=l134 lab=stb_b}
C {lab_pin.sym} 1120 2140 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1120 2110 0 1 {name=l136 lab=VSS}
T {min: reset while STB low} 1040 2152 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2110 0 0 {name=MRS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2080 0 1 {name=l137 lab=decide_s}
C {lab_pin.sym} 1380 2110 0 0 {name=l138 lab=stb_b}
C {lab_pin.sym} 1420 2140 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1420 2110 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1910 0 0 {name=MRPR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1880 0 1 {name=l141 lab=latch_r}
C {lab_pin.sym} 1080 1910 0 0 {name=l142 lab=stb_b}
C {lab_pin.sym} 1120 1940 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1120 1910 0 1 {name=l144 lab=VSS}
T {min: clears the pair drains} 1040 1952 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1910 0 0 {name=MRPS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1880 0 1 {name=l145 lab=latch_s}
C {lab_pin.sym} 1380 1910 0 0 {name=l146 lab=stb_b}
C {lab_pin.sym} 1420 1940 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 1420 1910 0 1 {name=l148 lab=VSS}
T {A lower sig2_out means INB below VB1 and sets decide_s.
The NOR pair keeps DEC after STB falls.} 1700 1910 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2110 0 0 {name=MHA1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 2080 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 1680 2110 0 0 {name=l150 lab=decide_r}
C {lab_pin.sym} 1720 2140 0 1 {name=l151 lab=hold_a}
C {lab_pin.sym} 1720 2110 0 1 {name=l152 lab=VDD}
T {min: NOR set-reset latch} 1640 2152 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2270 0 0 {name=MHA2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 2240 0 1 {name=l153 lab=hold_a}
C {lab_pin.sym} 1680 2270 0 0 {name=l154 lab=dec_b}
C {lab_pin.sym} 1720 2300 0 1 {name=l155 lab=DEC}
C {lab_pin.sym} 1720 2270 0 1 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 2270 0 0 {name=MHA3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 2240 0 1 {name=l157 lab=DEC}
C {lab_pin.sym} 1930 2270 0 0 {name=l158 lab=decide_r}
C {lab_pin.sym} 1970 2300 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1970 2270 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2270 0 0 {name=MHA4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2240 0 1 {name=l161 lab=DEC}
C {lab_pin.sym} 2180 2270 0 0 {name=l162 lab=dec_b}
C {lab_pin.sym} 2220 2300 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 2220 2270 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 2110 0 0 {name=MHB1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2470 2080 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 2430 2110 0 0 {name=l166 lab=decide_s}
C {lab_pin.sym} 2470 2140 0 1 {name=l167 lab=hold_b}
C {lab_pin.sym} 2470 2110 0 1 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 2270 0 0 {name=MHB2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2470 2240 0 1 {name=l169 lab=hold_b}
C {lab_pin.sym} 2430 2270 0 0 {name=l170 lab=DEC}
C {lab_pin.sym} 2470 2300 0 1 {name=l171 lab=dec_b}
C {lab_pin.sym} 2470 2270 0 1 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2270 0 0 {name=MHB3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 2240 0 1 {name=l173 lab=dec_b}
C {lab_pin.sym} 2680 2270 0 0 {name=l174 lab=decide_s}
C {lab_pin.sym} 2720 2300 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 2720 2270 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 2270 0 0 {name=MHB4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2970 2240 0 1 {name=l177 lab=dec_b}
C {lab_pin.sym} 2930 2270 0 0 {name=l178 lab=DEC}
C {lab_pin.sym} 2970 2300 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 2970 2270 0 1 {name=l180 lab=VSS}
T {--------------------------------------------
Control decode
--------------------------------------------} 100 2370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2500 0 0 {name=MPSEN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2470 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} 180 2500 0 0 {name=l182 lab=SEN}
C {lab_pin.sym} 220 2530 0 1 {name=l183 lab=sen_b}
C {lab_pin.sym} 220 2500 0 1 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2600 0 0 {name=MNSEN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2570 0 1 {name=l185 lab=sen_b}
C {lab_pin.sym} 180 2600 0 0 {name=l186 lab=SEN}
C {lab_pin.sym} 220 2630 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 220 2600 0 1 {name=l188 lab=VSS}
T {min: static logic} 140 2642 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 2500 0 0 {name=MPSTB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 2470 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 430 2500 0 0 {name=l190 lab=STB}
C {lab_pin.sym} 470 2530 0 1 {name=l191 lab=stb_b}
C {lab_pin.sym} 470 2500 0 1 {name=l192 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 2600 0 0 {name=MNSTB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 2570 0 1 {name=l193 lab=stb_b}
C {lab_pin.sym} 430 2600 0 0 {name=l194 lab=STB}
C {lab_pin.sym} 470 2630 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 470 2600 0 1 {name=l196 lab=VSS}
T {min} 390 2642 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2500 0 0 {name=MPCMP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 2470 0 1 {name=l197 lab=VDD}
C {lab_pin.sym} 680 2500 0 0 {name=l198 lab=CMP}
C {lab_pin.sym} 720 2530 0 1 {name=l199 lab=cmp_b}
C {lab_pin.sym} 720 2500 0 1 {name=l200 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2600 0 0 {name=MNCMP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2570 0 1 {name=l201 lab=cmp_b}
C {lab_pin.sym} 680 2600 0 0 {name=l202 lab=CMP}
C {lab_pin.sym} 720 2630 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 720 2600 0 1 {name=l204 lab=VSS}
T {min: VB1 side opens first} 640 2642 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 2500 0 0 {name=MPCMP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 2470 0 1 {name=l205 lab=VDD}
C {lab_pin.sym} 930 2500 0 0 {name=l206 lab=cmp_b}
C {lab_pin.sym} 970 2530 0 1 {name=l207 lab=cmp_d}
C {lab_pin.sym} 970 2500 0 1 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 2600 0 0 {name=MNCMP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 2570 0 1 {name=l209 lab=cmp_d}
C {lab_pin.sym} 930 2600 0 0 {name=l210 lab=cmp_b}
C {lab_pin.sym} 970 2630 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 970 2600 0 1 {name=l212 lab=VSS}
T {min} 890 2642 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2500 0 0 {name=MPCMP3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2470 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 1180 2500 0 0 {name=l214 lab=cmp_d}
C {lab_pin.sym} 1220 2530 0 1 {name=l215 lab=cmp_db}
C {lab_pin.sym} 1220 2500 0 1 {name=l216 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2600 0 0 {name=MNCMP3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2570 0 1 {name=l217 lab=cmp_db}
C {lab_pin.sym} 1180 2600 0 0 {name=l218 lab=cmp_d}
C {lab_pin.sym} 1220 2630 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 1220 2600 0 1 {name=l220 lab=VSS}
T {min: plate side closes last} 1140 2642 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2500 0 0 {name=MPZA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2470 0 1 {name=l221 lab=VDD}
C {lab_pin.sym} 1480 2500 0 0 {name=l222 lab=AZ}
C {lab_pin.sym} 1520 2530 0 1 {name=l223 lab=zero_mid}
C {lab_pin.sym} 1520 2500 0 1 {name=l224 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2660 0 0 {name=MPZB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2630 0 1 {name=l225 lab=zero_mid}
C {lab_pin.sym} 1480 2660 0 0 {name=l226 lab=sen_b}
C {lab_pin.sym} 1520 2690 0 1 {name=l227 lab=zero_b}
C {lab_pin.sym} 1520 2660 0 1 {name=l228 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2820 0 0 {name=MNZA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2790 0 1 {name=l229 lab=zero_b}
C {lab_pin.sym} 1480 2820 0 0 {name=l230 lab=AZ}
C {lab_pin.sym} 1520 2850 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 1520 2820 0 1 {name=l232 lab=VSS}
T {min: NOR of AZ and sen_b} 1440 2862 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 2820 0 0 {name=MNZB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 2790 0 1 {name=l233 lab=zero_b}
C {lab_pin.sym} 1730 2820 0 0 {name=l234 lab=sen_b}
C {lab_pin.sym} 1770 2850 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 1770 2820 0 1 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 2500 0 0 {name=MPZERO l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2070 2470 0 1 {name=l237 lab=VDD}
C {lab_pin.sym} 2030 2500 0 0 {name=l238 lab=zero_b}
C {lab_pin.sym} 2070 2530 0 1 {name=l239 lab=zero}
C {lab_pin.sym} 2070 2500 0 1 {name=l240 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 2600 0 0 {name=MNZERO l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 2570 0 1 {name=l241 lab=zero}
C {lab_pin.sym} 2030 2600 0 0 {name=l242 lab=zero_b}
C {lab_pin.sym} 2070 2630 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} 2070 2600 0 1 {name=l244 lab=VSS}
T {min} 1990 2642 0 0 0.2 0.2 {}
T {The auto-zero switches also close while SEN is low,
so no storage node floats in power-down.} 2300 2500 0 0 0.22 0.22 {}

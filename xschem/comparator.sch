v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 1550 0 0 {name=p1 lab=SEN}
C {ipin.sym} 1560 1550 0 0 {name=p2 lab=AZ}
C {ipin.sym} 720 1550 0 0 {name=p3 lab=CMP}
C {ipin.sym} 380 1550 0 0 {name=p4 lab=STB}
C {ipin.sym} -600 60 0 0 {name=p5 lab=VB1}
C {ipin.sym} -200 1160 0 0 {name=p6 lab=INB}
C {opin.sym} 4400 560 0 0 {name=p7 lab=DEC}
C {ipin.sym} -600 180 0 0 {name=p8 lab=VPG}
C {ipin.sym} -600 220 0 0 {name=p9 lab=VPC}
C {iopin.sym} -600 260 0 0 {name=p10 lab=VDD}
C {iopin.sym} -600 300 0 0 {name=p11 lab=VSS}
T {============================================================
comparator.sch - auto-zeroed preamplifier and strobed latch
============================================================} -700 -400 0 0 0.4 0.4 {}
T {--------------------------------------------
Unit sources, 20 nA each
--------------------------------------------} -100 -100 0 0 0.3 0.3 {}
T {1u/0.3u: enable, drop under 1 mV, low leakage} 890 158 0 0 0.2 0.2 {}
T {2u/8u: unit mirror} 1570 438 0 0 0.2 0.2 {}
T {2u/2u: unit cascode} 1570 558 0 0 0.2 0.2 {}
T {1u/4u: tail mirror input} 1570 958 0 0 0.2 0.2 {}
T {two copies: 40 nA tail} 890 958 0 0 0.2 0.2 {}
T {--------------------------------------------
Stage 1, input offset storage
--------------------------------------------} -100 160 0 0 0.3 0.3 {}
T {AZ closes the output onto the inverting gate and puts the plus gate on VB1.
The storage capacitors then hold VB1 minus the gate voltages of the pair.} -100 230 0 0 0.22 0.22 {}
T {400 fF: kT/C and sharing with B} 500 890 0 0 0.2 0.2 {}
T {matches CSN for equal injection} 500 610 0 0 0.2 0.2 {}
T {0.5u/4u: lifts VDS of the pair for gain} 890 738 0 0 0.2 0.2 {}
T {matches MIP} 1170 738 0 0 0.2 0.2 {}
T {1u/2u: mirror pole above 1 MHz} 890 558 0 0 0.2 0.2 {}
T {matches MLD} 1170 558 0 0 0.2 0.2 {}
T {min: feedback switch} 1370 878 0 0 0.2 0.2 {}
T {min: matches MZN} 710 438 0 0 0.2 0.2 {}
T {--------------------------------------------
Input side of the storage capacitor
--------------------------------------------} -100 900 0 0 0.3 0.3 {}
T {min: input on VB1 outside CMP} 30 718 0 0 0.2 0.2 {}
T {min: PMOS half} 290 718 0 0 0.2 0.2 {}
T {min: input on plate B in CMP} 30 1078 0 0 0.2 0.2 {}
T {min: PMOS half} 290 1078 0 0 0.2 0.2 {}
T {--------------------------------------------
Stage 2, offset stored on the coupling capacitors
--------------------------------------------} 1700 -100 0 0 0.3 0.3 {}
T {The reference half couples to VSS and only holds its own auto-zero level.} 1700 -20 0 0 0.22 0.22 {}
T {200 fF: dilutes switch charge} 2340 950 0 0 0.2 0.2 {}
T {matches CCR} 1720 750 0 0 0.2 0.2 {}
T {0.5u/4u: gain 16 to 40} 2570 758 0 0 0.2 0.2 {}
T {matches MAR2} 2010 758 0 0 0.2 0.2 {}
T {min: feedback switch} 2770 958 0 0 0.2 0.2 {}
T {min} 2210 958 0 0 0.2 0.2 {}
T {--------------------------------------------
Regenerative latch and hold
--------------------------------------------} 2900 -100 0 0 0.3 0.3 {}
T {1u: tail, on while STB high} 3250 298 0 0 0.2 0.2 {}
T {1u/0.5u: input pair, low offset} 3110 478 0 0 0.2 0.2 {}
T {matches MLR} 3410 478 0 0 0.2 0.2 {}
T {0.3u: cross-coupled} 3110 658 0 0 0.2 0.2 {}
T {0.3u: cross-coupled} 3110 838 0 0 0.2 0.2 {}
T {min: reset while STB low} 2950 838 0 0 0.2 0.2 {}
T {min: clears the pair drains} 2950 578 0 0 0.2 0.2 {}
T {0.15u/4u: keeper, on once its side has won, so the winner's
latch node stays up after its input device turns off} 2700 860 0 0 0.2 0.2 {}
T {min: keeper gate} 2700 720 0 0 0.2 0.2 {}
T {min: keeper gate} 3680 720 0 0 0.2 0.2 {}
T {matches MKR} 3430 860 0 0 0.2 0.2 {}
T {A lower sig2_out means INB below VB1 and sets decide_s.
The NOR pair keeps DEC after STB falls.} 3800 1220 0 0 0.22 0.22 {}
T {min: NOR set-reset latch} 3890 358 0 0 0.2 0.2 {}
T {--------------------------------------------
Control decode
--------------------------------------------} -100 1330 0 0 0.3 0.3 {}
T {min: static logic} 170 1658 0 0 0.2 0.2 {}
T {min} 510 1658 0 0 0.2 0.2 {}
T {min: VB1 side opens first} 850 1658 0 0 0.2 0.2 {}
T {min} 1090 1658 0 0 0.2 0.2 {}
T {min: plate side closes last} 1350 1658 0 0 0.2 0.2 {}
T {min: NOR of AZ and sen_b} 1710 1798 0 0 0.2 0.2 {}
T {min} 2190 1658 0 0 0.2 0.2 {}
T {The auto-zero switches also close while SEN is low,
so no storage node floats in power-down.} 2300 1500 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 120 0 0 {name=MEN l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 400 0 0 {name=MMB l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 520 0 0 {name=MCB l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 400 0 0 {name=MMR l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2540 520 0 0 {name=MCR l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 400 0 0 {name=MMS l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 520 0 0 {name=MCS l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 920 0 0 {name=MND l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 920 0 0 {name=MT1 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 920 0 0 {name=MT2 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 540 860 1 0 {name=CSN model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 540 580 1 0 {name=CSP model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 700 0 0 {name=MIP l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 700 0 0 {name=MIN l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 520 0 0 {name=MLD l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 520 0 0 {name=MLO l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 840 0 0 {name=MZN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 400 0 0 {name=MZP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 680 0 0 {name=MXVN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 680 2 0 {name=MXVP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MXIN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1040 2 0 {name=MXIP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2380 920 0 0 {name=CCR model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1760 720 1 0 {name=CCS model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2540 720 0 0 {name=MAR2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 720 0 0 {name=MAS2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 920 0 0 {name=MZR2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 920 0 0 {name=MZS2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3220 260 0 0 {name=MLT l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 440 0 0 {name=MLR l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 440 0 0 {name=MLS l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3080 620 0 0 {name=MXR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3380 620 0 0 {name=MXS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 800 0 0 {name=MYR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3380 800 0 0 {name=MYS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 800 0 0 {name=MRR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3580 800 0 0 {name=MRS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 540 0 0 {name=MRPR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3580 540 0 0 {name=MRPS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2980 620 2 1 {name=MKR l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 620 2 0 {name=MKS l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3000 620 0 1 {name=l200 lab=VDD}
C {lab_pin.sym} 3480 620 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 3000 650 0 1 {name=l202 lab=latch_tail}
C {lab_pin.sym} 3480 650 0 0 {name=l203 lab=latch_tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 590 0 0 {name=MPKR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 680 0 0 {name=MNKR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3640 590 0 1 {name=MPKS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3640 680 0 1 {name=MNKS l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2880 560 0 1 {name=l204 lab=VDD}
C {lab_pin.sym} 2880 590 0 1 {name=l205 lab=VDD}
C {lab_pin.sym} 2880 680 0 1 {name=l206 lab=VSS}
C {lab_pin.sym} 2880 710 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 3620 560 0 0 {name=l208 lab=VDD}
C {lab_pin.sym} 3620 590 0 0 {name=l209 lab=VDD}
C {lab_pin.sym} 3620 680 0 0 {name=l210 lab=VSS}
C {lab_pin.sym} 3620 710 0 0 {name=l211 lab=VSS}
C {lab_wire.sym} 2920 620 0 0 {name=l212 lab=keep_r}
C {lab_wire.sym} 3560 620 0 0 {name=l213 lab=keep_s}
C {sg13g2_pr/sg13_lv_pmos.sym} 3860 320 0 0 {name=MHA1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3860 440 0 0 {name=MHA2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3860 600 0 0 {name=MHA3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4060 600 0 0 {name=MHA4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3860 800 0 0 {name=MHB1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3860 940 0 0 {name=MHB2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3860 1100 0 0 {name=MHB3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4060 1100 0 0 {name=MHB4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 1480 0 0 {name=MPSEN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 1620 0 0 {name=MNSEN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1480 0 0 {name=MPSTB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1620 0 0 {name=MNSTB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 1480 0 0 {name=MPCMP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1620 0 0 {name=MNCMP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 1480 0 0 {name=MPCMP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 1620 0 0 {name=MNCMP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1480 0 0 {name=MPCMP3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1620 0 0 {name=MNCMP3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1480 0 0 {name=MPZA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1620 0 0 {name=MPZB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1760 0 0 {name=MNZA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1760 0 0 {name=MNZB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 1480 0 0 {name=MPZERO l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1620 0 0 {name=MNZERO l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 150 0 1 {name=l1 lab=supply}
C {lab_pin.sym} 840 120 0 0 {name=l2 lab=sen_b}
C {lab_pin.sym} 880 90 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 880 120 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 1520 400 0 0 {name=l5 lab=VPG}
C {lab_pin.sym} 1560 370 0 1 {name=l6 lab=supply}
C {lab_pin.sym} 1560 400 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 1520 520 0 0 {name=l8 lab=VPC}
C {lab_pin.sym} 1560 520 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 2520 400 0 0 {name=l10 lab=VPG}
C {lab_pin.sym} 2560 370 0 1 {name=l11 lab=supply}
C {lab_pin.sym} 2560 400 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 2520 520 0 0 {name=l13 lab=VPC}
C {lab_pin.sym} 2560 520 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 1960 400 0 0 {name=l15 lab=VPG}
C {lab_pin.sym} 2000 370 0 1 {name=l16 lab=supply}
C {lab_pin.sym} 2000 400 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1960 520 0 0 {name=l18 lab=VPC}
C {lab_pin.sym} 2000 520 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1560 950 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 1560 920 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 880 950 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 880 920 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1160 950 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 1160 920 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 510 580 0 0 {name=l26 lab=VB1}
C {lab_pin.sym} 880 700 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1160 700 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 880 490 0 1 {name=l29 lab=supply}
C {lab_pin.sym} 880 520 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 1160 490 0 1 {name=l31 lab=supply}
C {lab_pin.sym} 1160 520 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 1320 840 0 0 {name=l33 lab=zero}
C {lab_pin.sym} 1360 840 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 700 370 0 1 {name=l35 lab=VB1}
C {lab_pin.sym} 660 400 0 0 {name=l36 lab=zero}
C {lab_pin.sym} 700 400 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} -20 680 0 0 {name=l38 lab=cmp_b}
C {lab_pin.sym} 20 710 0 1 {name=l39 lab=VB1}
C {lab_pin.sym} 20 680 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 280 680 0 1 {name=l41 lab=CMP}
C {lab_pin.sym} 240 710 0 0 {name=l42 lab=VB1}
C {lab_pin.sym} 240 680 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} -20 1040 0 0 {name=l44 lab=cmp_d}
C {lab_pin.sym} 20 1040 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 280 1040 0 1 {name=l46 lab=cmp_db}
C {lab_pin.sym} 240 1040 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 2380 950 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 2560 750 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 2560 720 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 2000 750 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 2000 720 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 2720 920 0 0 {name=l53 lab=zero}
C {lab_pin.sym} 2760 920 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 2160 920 0 0 {name=l55 lab=zero}
C {lab_pin.sym} 2200 920 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 3200 260 0 0 {name=l57 lab=stb_b}
C {lab_pin.sym} 3240 230 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 3240 260 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 3100 440 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 3400 440 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 3100 620 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 3400 620 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 3100 830 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 3100 800 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 3400 830 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 3400 800 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 2900 800 0 0 {name=l68 lab=stb_b}
C {lab_pin.sym} 2940 830 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 2940 800 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 3560 800 0 0 {name=l71 lab=stb_b}
C {lab_pin.sym} 3600 830 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 3600 800 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 2900 540 0 0 {name=l74 lab=stb_b}
C {lab_pin.sym} 2940 570 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 2940 540 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 3560 540 0 0 {name=l77 lab=stb_b}
C {lab_pin.sym} 3600 570 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 3600 540 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 3880 290 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 3880 320 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 3880 440 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 3880 630 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 3880 600 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 4080 630 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 4080 600 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 3880 770 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 3880 800 0 1 {name=l88 lab=VDD}
C {lab_pin.sym} 3880 940 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 3880 1130 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 3880 1100 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 4080 1130 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 4080 1100 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 160 1450 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 160 1480 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 160 1650 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 160 1620 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 500 1450 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 500 1480 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 500 1650 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 500 1620 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 840 1450 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 840 1480 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 840 1650 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 840 1620 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 1080 1450 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 1080 1480 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 1080 1650 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 1080 1620 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 1340 1450 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} 1340 1480 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 1340 1650 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 1340 1620 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 1700 1450 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 1700 1480 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 1700 1620 0 1 {name=l116 lab=VDD}
C {lab_pin.sym} 1700 1790 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 1700 1760 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 1900 1790 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1900 1760 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 2180 1450 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 2180 1480 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 2180 1650 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 2180 1620 0 1 {name=l124 lab=VSS}
C {lab_wire.sym} 960 1480 0 0 {name=l125 lab=cmp_b}
C {lab_wire.sym} 1210 1480 0 0 {name=l126 lab=cmp_d}
C {lab_wire.sym} 1340 1550 0 0 {name=l127 lab=cmp_db}
C {lab_wire.sym} 3980 1050 0 0 {name=l128 lab=dec_b}
C {lab_wire.sym} 3500 390 0 0 {name=l129 lab=decide_r}
C {lab_wire.sym} 3210 680 0 0 {name=l130 lab=decide_s}
C {lab_wire.sym} 830 860 0 0 {name=l131 lab=gate_n}
C {lab_wire.sym} 770 700 0 0 {name=l132 lab=gate_p}
C {lab_wire.sym} 3880 380 0 0 {name=l133 lab=hold_a}
C {lab_wire.sym} 3880 870 0 0 {name=l134 lab=hold_b}
C {lab_wire.sym} 130 650 0 0 {name=l135 lab=input}
C {lab_wire.sym} 3020 510 0 0 {name=l136 lab=latch_r}
C {lab_wire.sym} 3500 500 0 0 {name=l137 lab=latch_s}
C {lab_wire.sym} 970 580 0 0 {name=l138 lab=mirror}
C {lab_wire.sym} 1540 720 0 0 {name=l139 lab=out1}
C {lab_wire.sym} 2630 970 0 0 {name=l140 lab=ref2_gate}
C {lab_wire.sym} 2910 440 0 0 {name=l141 lab=ref2_out}
C {lab_wire.sym} 880 1680 0 0 {name=l142 lab=sen_b}
C {lab_wire.sym} 2070 970 0 0 {name=l143 lab=sig2_gate}
C {lab_wire.sym} 2680 340 0 0 {name=l144 lab=sig2_out}
C {lab_wire.sym} 500 1550 0 0 {name=l145 lab=stb_b}
C {lab_wire.sym} 3240 320 0 0 {name=l146 lab=latch_tail}
C {lab_wire.sym} 1020 880 0 0 {name=l154 lab=tail}
C {lab_wire.sym} 1300 970 0 0 {name=l147 lab=tail_bias}
C {lab_wire.sym} 1560 460 0 0 {name=l148 lab=unit_b}
C {lab_wire.sym} 2560 460 0 0 {name=l149 lab=unit_r}
C {lab_wire.sym} 2000 460 0 0 {name=l150 lab=unit_s}
C {lab_wire.sym} 2180 1550 0 0 {name=l151 lab=zero}
C {lab_wire.sym} 2010 1620 0 0 {name=l152 lab=zero_b}
C {lab_wire.sym} 1700 1550 0 0 {name=l153 lab=zero_mid}
N 1560 1480 1560 1550 {lab=AZ}
N 1560 1480 1640 1480 {lab=AZ}
N 1640 1480 1640 1760 {lab=AZ}
N 1640 1480 1660 1480 {lab=AZ}
N 1640 1760 1660 1760 {lab=AZ}
N 720 1550 780 1550 {lab=CMP}
N 780 1480 780 1550 {lab=CMP}
N 780 1480 800 1480 {lab=CMP}
N 780 1550 780 1620 {lab=CMP}
N 780 1620 800 1620 {lab=CMP}
N 3820 550 3820 940 {lab=DEC}
N 3820 550 3880 550 {lab=DEC}
N 3820 940 3820 1150 {lab=DEC}
N 3820 940 3840 940 {lab=DEC}
N 3820 1150 3950 1150 {lab=DEC}
N 3880 470 3880 550 {lab=DEC}
N 3880 470 4080 470 {lab=DEC}
N 3880 550 3880 570 {lab=DEC}
N 3950 1100 3950 1150 {lab=DEC}
N 3950 1100 4040 1100 {lab=DEC}
N 4080 470 4080 560 {lab=DEC}
N 4080 560 4080 570 {lab=DEC}
N 4080 560 4400 560 {lab=DEC}
N -200 1160 20 1160 {lab=INB}
N 20 1070 20 1100 {lab=INB}
N 20 1100 20 1160 {lab=INB}
N 20 1100 240 1100 {lab=INB}
N 240 1070 240 1100 {lab=INB}
N 40 1550 100 1550 {lab=SEN}
N 100 1480 100 1550 {lab=SEN}
N 100 1480 120 1480 {lab=SEN}
N 100 1550 100 1620 {lab=SEN}
N 100 1620 120 1620 {lab=SEN}
N 380 1550 440 1550 {lab=STB}
N 440 1480 440 1550 {lab=STB}
N 440 1480 460 1480 {lab=STB}
N 440 1550 440 1620 {lab=STB}
N 440 1620 460 1620 {lab=STB}
N 840 1510 840 1520 {lab=cmp_b}
N 840 1520 840 1590 {lab=cmp_b}
N 840 1520 910 1520 {lab=cmp_b}
N 910 1480 910 1520 {lab=cmp_b}
N 910 1480 960 1480 {lab=cmp_b}
N 960 1480 1020 1480 {lab=cmp_b}
N 1020 1480 1020 1620 {lab=cmp_b}
N 1020 1480 1040 1480 {lab=cmp_b}
N 1020 1620 1040 1620 {lab=cmp_b}
N 1080 1510 1080 1520 {lab=cmp_d}
N 1080 1520 1080 1590 {lab=cmp_d}
N 1080 1520 1150 1520 {lab=cmp_d}
N 1150 1480 1150 1520 {lab=cmp_d}
N 1150 1480 1210 1480 {lab=cmp_d}
N 1210 1480 1280 1480 {lab=cmp_d}
N 1280 1480 1280 1620 {lab=cmp_d}
N 1280 1480 1300 1480 {lab=cmp_d}
N 1280 1620 1300 1620 {lab=cmp_d}
N 1340 1510 1340 1550 {lab=cmp_db}
N 1340 1550 1340 1590 {lab=cmp_db}
N 3820 440 3820 490 {lab=dec_b}
N 3820 440 3840 440 {lab=dec_b}
N 3820 490 3950 490 {lab=dec_b}
N 3880 970 3880 1050 {lab=dec_b}
N 3880 970 3950 970 {lab=dec_b}
N 3880 1050 3880 1070 {lab=dec_b}
N 3880 1050 3980 1050 {lab=dec_b}
N 3950 490 3950 600 {lab=dec_b}
N 3950 600 3950 970 {lab=dec_b}
N 3950 600 4040 600 {lab=dec_b}
N 3980 1050 4080 1050 {lab=dec_b}
N 4080 1050 4080 1070 {lab=dec_b}
N 2940 750 2940 770 {lab=decide_r}
N 2940 750 3100 750 {lab=decide_r}
N 2840 590 2840 680 {lab=decide_r}
N 2840 680 2840 750 {lab=decide_r}
N 2840 750 2940 750 {lab=decide_r}
N 2880 620 2880 650 {lab=keep_r}
N 2880 620 2960 620 {lab=keep_r}
N 3100 650 3100 700 {lab=decide_r}
N 3100 700 3100 750 {lab=decide_r}
N 3100 700 3220 700 {lab=decide_r}
N 3100 750 3100 770 {lab=decide_r}
N 3220 620 3220 700 {lab=decide_r}
N 3220 620 3340 620 {lab=decide_r}
N 3220 700 3220 800 {lab=decide_r}
N 3220 800 3360 800 {lab=decide_r}
N 3340 390 3340 620 {lab=decide_r}
N 3340 390 3500 390 {lab=decide_r}
N 3340 620 3360 620 {lab=decide_r}
N 3500 390 3670 390 {lab=decide_r}
N 3670 320 3670 390 {lab=decide_r}
N 3670 320 3840 320 {lab=decide_r}
N 3670 390 3670 600 {lab=decide_r}
N 3670 600 3840 600 {lab=decide_r}
N 3040 620 3040 680 {lab=decide_s}
N 3040 620 3060 620 {lab=decide_s}
N 3040 680 3040 800 {lab=decide_s}
N 3040 680 3210 680 {lab=decide_s}
N 3040 800 3060 800 {lab=decide_s}
N 3210 680 3400 680 {lab=decide_s}
N 3400 650 3400 680 {lab=decide_s}
N 3400 680 3400 750 {lab=decide_s}
N 3400 750 3400 770 {lab=decide_s}
N 3400 750 3600 750 {lab=decide_s}
N 3600 750 3600 760 {lab=decide_s}
N 3600 760 3600 770 {lab=decide_s}
N 3600 760 3660 760 {lab=decide_s}
N 3660 760 3670 760 {lab=decide_s}
N 3660 590 3660 680 {lab=decide_s}
N 3660 680 3660 760 {lab=decide_s}
N 3620 620 3620 650 {lab=keep_s}
N 3520 620 3620 620 {lab=keep_s}
N 3670 760 3670 800 {lab=decide_s}
N 3670 800 3800 800 {lab=decide_s}
N 3800 800 3800 1100 {lab=decide_s}
N 3800 800 3840 800 {lab=decide_s}
N 3800 1100 3840 1100 {lab=decide_s}
N 570 860 830 860 {lab=gate_n}
N 830 860 1100 860 {lab=gate_n}
N 1100 700 1100 860 {lab=gate_n}
N 1100 700 1120 700 {lab=gate_n}
N 1100 860 1180 860 {lab=gate_n}
N 1180 860 1180 890 {lab=gate_n}
N 1180 890 1360 890 {lab=gate_n}
N 1360 870 1360 890 {lab=gate_n}
N 570 580 700 580 {lab=gate_p}
N 700 430 700 580 {lab=gate_p}
N 700 580 700 700 {lab=gate_p}
N 700 700 770 700 {lab=gate_p}
N 770 700 840 700 {lab=gate_p}
N 3880 350 3880 380 {lab=hold_a}
N 3880 380 3880 410 {lab=hold_a}
N 3880 830 3880 870 {lab=hold_b}
N 3880 870 3880 910 {lab=hold_b}
N 20 650 130 650 {lab=input}
N 20 1010 240 1010 {lab=input}
N 130 650 240 650 {lab=input}
N 240 630 240 650 {lab=input}
N 240 630 380 630 {lab=input}
N 240 860 240 1010 {lab=input}
N 240 860 380 860 {lab=input}
N 380 630 380 860 {lab=input}
N 380 860 510 860 {lab=input}
N 2940 510 3000 510 {lab=latch_r}
N 3000 510 3020 510 {lab=latch_r}
N 3000 510 3000 590 {lab=latch_r}
N 3020 510 3100 510 {lab=latch_r}
N 3100 470 3100 510 {lab=latch_r}
N 3100 510 3100 590 {lab=latch_r}
N 3400 470 3400 500 {lab=latch_s}
N 3400 500 3400 590 {lab=latch_s}
N 3400 500 3480 500 {lab=latch_s}
N 3480 500 3500 500 {lab=latch_s}
N 3480 500 3480 590 {lab=latch_s}
N 3500 500 3600 500 {lab=latch_s}
N 3600 500 3600 510 {lab=latch_s}
N 820 520 820 570 {lab=mirror}
N 820 520 840 520 {lab=mirror}
N 820 570 880 570 {lab=mirror}
N 880 550 880 570 {lab=mirror}
N 880 570 880 580 {lab=mirror}
N 880 580 880 670 {lab=mirror}
N 880 580 970 580 {lab=mirror}
N 970 580 1060 580 {lab=mirror}
N 1060 520 1060 580 {lab=mirror}
N 1060 520 1120 520 {lab=mirror}
N 1160 550 1160 660 {lab=out1}
N 1160 660 1160 670 {lab=out1}
N 1160 660 1360 660 {lab=out1}
N 1360 660 1360 720 {lab=out1}
N 1360 720 1360 810 {lab=out1}
N 1360 720 1540 720 {lab=out1}
N 1540 720 1730 720 {lab=out1}
N 2380 720 2380 890 {lab=ref2_gate}
N 2380 720 2500 720 {lab=ref2_gate}
N 2500 720 2500 970 {lab=ref2_gate}
N 2500 720 2520 720 {lab=ref2_gate}
N 2500 970 2630 970 {lab=ref2_gate}
N 2630 970 2760 970 {lab=ref2_gate}
N 2760 950 2760 970 {lab=ref2_gate}
N 2560 550 2560 680 {lab=ref2_out}
N 2560 680 2560 690 {lab=ref2_out}
N 2560 680 2760 680 {lab=ref2_out}
N 2760 440 2760 680 {lab=ref2_out}
N 2760 440 2910 440 {lab=ref2_out}
N 2760 680 2760 890 {lab=ref2_out}
N 2910 440 3060 440 {lab=ref2_out}
N 160 1510 160 1580 {lab=sen_b}
N 160 1580 160 1590 {lab=sen_b}
N 160 1580 270 1580 {lab=sen_b}
N 270 1580 270 1680 {lab=sen_b}
N 270 1680 880 1680 {lab=sen_b}
N 880 1680 1500 1680 {lab=sen_b}
N 1500 1620 1500 1680 {lab=sen_b}
N 1500 1620 1620 1620 {lab=sen_b}
N 1620 1620 1620 1820 {lab=sen_b}
N 1620 1620 1660 1620 {lab=sen_b}
N 1620 1820 1840 1820 {lab=sen_b}
N 1840 1760 1840 1820 {lab=sen_b}
N 1840 1760 1860 1760 {lab=sen_b}
N 1790 720 1940 720 {lab=sig2_gate}
N 1940 720 1940 970 {lab=sig2_gate}
N 1940 720 1960 720 {lab=sig2_gate}
N 1940 970 2070 970 {lab=sig2_gate}
N 2070 970 2200 970 {lab=sig2_gate}
N 2200 950 2200 970 {lab=sig2_gate}
N 2000 550 2000 680 {lab=sig2_out}
N 2000 680 2000 690 {lab=sig2_out}
N 2000 680 2200 680 {lab=sig2_out}
N 2200 340 2200 680 {lab=sig2_out}
N 2200 340 2680 340 {lab=sig2_out}
N 2200 680 2200 890 {lab=sig2_out}
N 2680 340 3170 340 {lab=sig2_out}
N 3170 340 3170 440 {lab=sig2_out}
N 3170 440 3360 440 {lab=sig2_out}
N 500 1510 500 1550 {lab=stb_b}
N 500 1550 500 1590 {lab=stb_b}
N 880 730 880 880 {lab=tail}
N 880 880 880 890 {lab=tail}
N 880 880 1160 880 {lab=tail}
N 1160 730 1160 760 {lab=tail}
N 1160 760 1160 880 {lab=tail}
N 1160 880 1160 890 {lab=tail}
N 3100 320 3100 410 {lab=latch_tail}
N 3100 320 3240 320 {lab=latch_tail}
N 3240 290 3240 320 {lab=latch_tail}
N 3240 320 3400 320 {lab=latch_tail}
N 3400 320 3400 410 {lab=latch_tail}
N 820 920 820 980 {lab=tail_bias}
N 820 920 840 920 {lab=tail_bias}
N 820 980 1100 980 {lab=tail_bias}
N 1100 920 1100 970 {lab=tail_bias}
N 1100 920 1120 920 {lab=tail_bias}
N 1100 970 1100 980 {lab=tail_bias}
N 1100 970 1300 970 {lab=tail_bias}
N 1300 970 1500 970 {lab=tail_bias}
N 1500 870 1500 920 {lab=tail_bias}
N 1500 870 1560 870 {lab=tail_bias}
N 1500 920 1500 970 {lab=tail_bias}
N 1500 920 1520 920 {lab=tail_bias}
N 1560 550 1560 870 {lab=tail_bias}
N 1560 870 1560 890 {lab=tail_bias}
N 1560 430 1560 460 {lab=unit_b}
N 1560 460 1560 490 {lab=unit_b}
N 2560 430 2560 460 {lab=unit_r}
N 2560 460 2560 490 {lab=unit_r}
N 2000 430 2000 460 {lab=unit_s}
N 2000 460 2000 490 {lab=unit_s}
N 2180 1510 2180 1550 {lab=zero}
N 2180 1550 2180 1590 {lab=zero}
N 1700 1650 1700 1710 {lab=zero_b}
N 1700 1710 1700 1730 {lab=zero_b}
N 1700 1710 1900 1710 {lab=zero_b}
N 1900 1620 1900 1710 {lab=zero_b}
N 1900 1620 2010 1620 {lab=zero_b}
N 1900 1710 1900 1730 {lab=zero_b}
N 2010 1620 2120 1620 {lab=zero_b}
N 2120 1480 2120 1620 {lab=zero_b}
N 2120 1480 2140 1480 {lab=zero_b}
N 2120 1620 2140 1620 {lab=zero_b}
N 1700 1510 1700 1550 {lab=zero_mid}
N 1700 1550 1700 1590 {lab=zero_mid}

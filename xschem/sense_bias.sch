v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -400 -1060 1800 -1060 {}
T {sense_bias.sch - switched bias lines of the sensing path} -400 -1050 0 0 0.5 0.5 {}
L 4 -400 -1010 1800 -1010 {}
C {ipin.sym} -360 -960 0 0 {name=p1 lab=SEN}
C {ipin.sym} -360 -930 0 0 {name=p2 lab=VPG}
C {ipin.sym} -360 -900 0 0 {name=p3 lab=VPC}
C {opin.sym} -360 -870 0 0 {name=p4 lab=VPGS}
C {opin.sym} -360 -840 0 0 {name=p5 lab=VPCS}
C {iopin.sym} -360 -810 0 0 {name=p6 lab=VDD}
C {iopin.sym} -360 -780 0 0 {name=p7 lab=VSS}

L 4 -200 -960 400 -960 {}
T {Enable} -200 -990 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -880 0 0 {name=MIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -910 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -80 -880 0 1 {name=l2 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -780 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -750 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -80 -780 0 1 {name=l4 lab=VSS}
N -80 -850 -80 -830 {lab=SENB}
N -80 -830 -80 -810 {lab=SENB}
N -80 -830 0 -830 {lab=SENB}
C {lab_pin.sym} 0 -830 0 1 {name=l5 lab=SENB}
N -120 -880 -120 -830 {lab=SEN}
N -120 -830 -120 -780 {lab=SEN}
N -160 -830 -120 -830 {lab=SEN}
C {lab_pin.sym} -160 -830 0 0 {name=l6 lab=SEN}
T {minimum inverter, SEN is a full CMOS level from a kit buffer} 40 -790 0 0 0.2 0.2 {}

L 4 -200 -660 700 -660 {}
T {Copies off VPG and VPC} -200 -690 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -560 0 0 {name=MSW1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -590 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -20 -560 0 0 {name=l8 lab=SENB}
C {lab_pin.sym} 20 -560 0 1 {name=l9 lab=VDD}
N 20 -530 20 -490 {lab=copy1_source}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -460 0 0 {name=MUM1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -460 0 0 {name=l10 lab=VPG}
C {lab_pin.sym} 20 -460 0 1 {name=l11 lab=VDD}
N 20 -430 20 -390 {lab=copy1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -360 0 0 {name=MUC1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -360 0 0 {name=l12 lab=VPC}
C {lab_pin.sym} 20 -360 0 1 {name=l13 lab=VDD}
N 20 -330 20 -310 {lab=VNS}
N 20 -310 20 -290 {lab=VNS}
N 20 -310 80 -310 {lab=VNS}
C {lab_pin.sym} 80 -310 0 1 {name=l14 lab=VNS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -260 0 0 {name=MNC1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -260 0 0 {name=l15 lab=VNCS}
C {lab_pin.sym} 20 -260 0 1 {name=l16 lab=VSS}
N 20 -230 20 -190 {lab=ns1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -160 0 0 {name=MND l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -160 0 0 {name=l17 lab=VNS}
C {lab_pin.sym} 20 -130 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 20 -160 0 1 {name=l19 lab=VSS}
N 80 -310 180 -310 {lab=VNS}
N 180 -310 180 -290 {lab=VNS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -260 0 0 {name=MNOFF l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -260 0 0 {name=l20 lab=SENB}
C {lab_pin.sym} 180 -230 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 180 -260 0 1 {name=l22 lab=VSS}
N 180 -310 280 -310 {lab=VNS}
N 280 -310 280 -290 {lab=VNS}
C {sg13g2_pr/cap_cmim.sym} 280 -260 0 0 {name=CK model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 280 -230 0 1 {name=l23 lab=SEN}
T {MSW1: 0.5u/0.5u, cuts MUM1 at its source. Alone this lifts VPG by 0.65 mV at the SEN rise} -200 -630 0 0 0.2 0.2 {}
T {MUM, MUC: unit source 2u/8u and cascode 2u/2u, as in the reference} -200 -610 0 0 0.2 0.2 {}
T {MNC1, MND: 1u/2u cascode on the 1u/8u sink unit} -200 -100 0 0 0.2 0.2 {}
T {MNOFF, MNCOFF: minimum area, because a longer gate tunnels 1 nA at fast_hot while SEN is low} -200 -80 0 0 0.2 0.2 {}
T {CK: 4.5u square, about 30 fF. The SEN edge lifts VNS near its level, so the sinks start at once} -200 -60 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 -560 0 0 {name=MUM2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -590 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 380 -560 0 0 {name=l25 lab=VPG}
C {lab_pin.sym} 420 -560 0 1 {name=l26 lab=VDD}
N 420 -530 420 -490 {lab=copy2}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -460 0 0 {name=MSW2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -460 0 0 {name=l27 lab=SENB}
C {lab_pin.sym} 420 -460 0 1 {name=l28 lab=VDD}
N 420 -430 420 -390 {lab=copy2_switch}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -360 0 0 {name=MUC2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -360 0 0 {name=l29 lab=VPC}
C {lab_pin.sym} 420 -360 0 1 {name=l30 lab=VDD}
N 420 -330 420 -310 {lab=VNCS}
N 420 -310 420 -290 {lab=VNCS}
N 360 -310 420 -310 {lab=VNCS}
N 360 -310 360 -260 {lab=VNCS}
N 360 -260 380 -260 {lab=VNCS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -260 0 0 {name=MNCB l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 420 -260 0 1 {name=l32 lab=VSS}
N 420 -310 500 -310 {lab=VNCS}
C {lab_pin.sym} 500 -310 0 1 {name=l33 lab=VNCS}
N 500 -310 580 -310 {lab=VNCS}
N 580 -310 580 -290 {lab=VNCS}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -260 0 0 {name=MNCOFF l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -260 0 0 {name=l34 lab=SENB}
C {lab_pin.sym} 580 -230 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 580 -260 0 1 {name=l36 lab=VSS}
T {MSW2: 0.5u/0.5u, cuts MUM2 at its drain. This lowers VPG by 0.55 mV, so the pair leaves about 0.2 mV} 300 -200 0 0 0.2 0.2 {}
T {MNCB: 0.3u/20u, strong inversion puts VNCS a Vdsat above the sink units} 300 -180 0 0 0.2 0.2 {}

L 4 800 -660 1800 -660 {}
T {VPGS diodes and sinks} 800 -690 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -560 0 0 {name=MDG1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -590 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 820 -560 0 1 {name=l38 lab=VDD}
N 780 -560 780 -510 {lab=VPGS}
N 780 -510 820 -510 {lab=VPGS}
N 820 -530 820 -510 {lab=VPGS}
N 820 -510 900 -510 {lab=VPGS}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -560 0 0 {name=MDG2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -590 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 940 -560 0 1 {name=l40 lab=VDD}
N 900 -560 900 -510 {lab=VPGS}
N 900 -510 940 -510 {lab=VPGS}
N 940 -530 940 -510 {lab=VPGS}
N 940 -510 1020 -510 {lab=VPGS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -560 0 0 {name=MDG3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -590 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1060 -560 0 1 {name=l42 lab=VDD}
N 1020 -560 1020 -510 {lab=VPGS}
N 1020 -510 1060 -510 {lab=VPGS}
N 1060 -530 1060 -510 {lab=VPGS}
N 1060 -510 1140 -510 {lab=VPGS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -560 0 0 {name=MDG4 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -590 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1180 -560 0 1 {name=l44 lab=VDD}
N 1140 -560 1140 -510 {lab=VPGS}
N 1140 -510 1180 -510 {lab=VPGS}
N 1180 -530 1180 -510 {lab=VPGS}
N 1180 -510 1260 -510 {lab=VPGS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -560 0 0 {name=MDG5 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 -590 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1300 -560 0 1 {name=l46 lab=VDD}
N 1260 -560 1260 -510 {lab=VPGS}
N 1260 -510 1300 -510 {lab=VPGS}
N 1300 -530 1300 -510 {lab=VPGS}
N 1300 -510 1380 -510 {lab=VPGS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -560 0 0 {name=MDG6 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -590 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1420 -560 0 1 {name=l48 lab=VDD}
N 1380 -560 1380 -510 {lab=VPGS}
N 1380 -510 1420 -510 {lab=VPGS}
N 1420 -530 1420 -510 {lab=VPGS}
N 1420 -510 1540 -510 {lab=VPGS}
C {lab_pin.sym} 1540 -510 0 1 {name=l49 lab=VPGS}
N 1540 -510 1540 -490 {lab=VPGS}
N 1540 -510 1680 -510 {lab=VPGS}
N 1680 -530 1680 -510 {lab=VPGS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -560 0 0 {name=MPU l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -590 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 1640 -560 0 0 {name=l51 lab=SEN}
C {lab_pin.sym} 1680 -560 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -460 0 0 {name=MGS l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -460 0 0 {name=l53 lab=SENB}
C {lab_pin.sym} 1540 -460 0 1 {name=l54 lab=VDD}
N 1540 -430 1540 -410 {lab=sink_top}
N 1420 -410 1540 -410 {lab=sink_top}
C {lab_pin.sym} 1540 -410 0 1 {name=l55 lab=sink_top}
N 1300 -410 1420 -410 {lab=sink_top}
N 1180 -410 1300 -410 {lab=sink_top}
N 1060 -410 1180 -410 {lab=sink_top}
N 940 -410 1060 -410 {lab=sink_top}
N 820 -410 940 -410 {lab=sink_top}
N 820 -410 820 -390 {lab=sink_top}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -360 0 0 {name=MNCG1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -360 0 0 {name=l56 lab=VNCS}
C {lab_pin.sym} 820 -360 0 1 {name=l57 lab=VSS}
N 820 -330 820 -290 {lab=ng1}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -260 0 0 {name=MNG1 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -260 0 0 {name=l58 lab=VNS}
C {lab_pin.sym} 820 -230 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 820 -260 0 1 {name=l60 lab=VSS}
N 940 -410 940 -390 {lab=sink_top}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -360 0 0 {name=MNCG2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -360 0 0 {name=l61 lab=VNCS}
C {lab_pin.sym} 940 -360 0 1 {name=l62 lab=VSS}
N 940 -330 940 -290 {lab=ng2}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -260 0 0 {name=MNG2 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -260 0 0 {name=l63 lab=VNS}
C {lab_pin.sym} 940 -230 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 940 -260 0 1 {name=l65 lab=VSS}
N 1060 -410 1060 -390 {lab=sink_top}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -360 0 0 {name=MNCG3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -360 0 0 {name=l66 lab=VNCS}
C {lab_pin.sym} 1060 -360 0 1 {name=l67 lab=VSS}
N 1060 -330 1060 -290 {lab=ng3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -260 0 0 {name=MNG3 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -260 0 0 {name=l68 lab=VNS}
C {lab_pin.sym} 1060 -230 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1060 -260 0 1 {name=l70 lab=VSS}
N 1180 -410 1180 -390 {lab=sink_top}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -360 0 0 {name=MNCG4 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -360 0 0 {name=l71 lab=VNCS}
C {lab_pin.sym} 1180 -360 0 1 {name=l72 lab=VSS}
N 1180 -330 1180 -290 {lab=ng4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -260 0 0 {name=MNG4 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -260 0 0 {name=l73 lab=VNS}
C {lab_pin.sym} 1180 -230 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 1180 -260 0 1 {name=l75 lab=VSS}
N 1300 -410 1300 -390 {lab=sink_top}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -360 0 0 {name=MNCG5 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -360 0 0 {name=l76 lab=VNCS}
C {lab_pin.sym} 1300 -360 0 1 {name=l77 lab=VSS}
N 1300 -330 1300 -290 {lab=ng5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -260 0 0 {name=MNG5 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -260 0 0 {name=l78 lab=VNS}
C {lab_pin.sym} 1300 -230 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1300 -260 0 1 {name=l80 lab=VSS}
N 1420 -410 1420 -390 {lab=sink_top}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -360 0 0 {name=MNCG6 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -360 0 0 {name=l81 lab=VNCS}
C {lab_pin.sym} 1420 -360 0 1 {name=l82 lab=VSS}
N 1420 -330 1420 -290 {lab=ng6}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -260 0 0 {name=MNG6 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -260 0 0 {name=l83 lab=VNS}
C {lab_pin.sym} 1420 -230 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 1420 -260 0 1 {name=l85 lab=VSS}
T {MDG: six unit diodes without cascode. 120 nA against about 8 pF of source gates on VPGS settle it with a time constant near 2 us} 800 -180 0 0 0.2 0.2 {}
T {A cascode on the diodes put its channel charge onto VPGS when VPCS was released, 3 to 4 mV} 800 -160 0 0 0.2 0.2 {}
T {MNCG, MNG: six cascoded sink units, one for each diode} 800 -140 0 0 0.2 0.2 {}
T {MGS: 1u/0.5u, opens the sinks while VPGS sits at VDD. An LV NMOS unit at zero gate leaks 1 nA at fast_hot} 800 -120 0 0 0.2 0.2 {}
T {MPU: 0.15u/1u, weak pull-up with little leakage into VPGS while sensing} 800 -100 0 0 0.2 0.2 {}

L 4 -200 -20 700 -20 {}
T {VPCS follower} -200 -50 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=MFS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} -20 60 0 0 {name=l87 lab=SENB}
C {lab_pin.sym} 20 60 0 1 {name=l88 lab=VDD}
N 20 90 20 130 {lab=follower_enable}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MFS2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 160 0 0 {name=l89 lab=boost}
C {lab_pin.sym} 20 160 0 1 {name=l90 lab=VDD}
N 20 190 20 230 {lab=follower_drain}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MF l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 260 0 0 {name=l91 lab=VPGS}
C {lab_pin.sym} 20 260 0 1 {name=l92 lab=VSS}
N 20 290 20 320 {lab=VPCS}
N 20 320 180 320 {lab=VPCS}
N 180 320 340 320 {lab=VPCS}
C {lab_pin.sym} 340 320 0 1 {name=l93 lab=VPCS}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 290 0 0 {name=MCU l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 260 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 300 290 0 0 {name=l95 lab=SEN}
C {lab_pin.sym} 340 290 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 350 0 0 {name=MCS l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 350 0 0 {name=l97 lab=SENB}
C {lab_pin.sym} 180 350 0 1 {name=l98 lab=VDD}
N 180 380 180 400 {lab=follower_sink}
N 180 400 180 420 {lab=follower_sink}
N 180 400 340 400 {lab=follower_sink}
N 340 400 340 420 {lab=follower_sink}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 450 0 0 {name=MNF l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 450 0 0 {name=l99 lab=VNS}
C {lab_pin.sym} 180 480 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 180 450 0 1 {name=l101 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 450 0 0 {name=MH1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 450 0 0 {name=l102 lab=boost}
C {lab_pin.sym} 340 480 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 340 450 0 1 {name=l104 lab=VSS}
T {MF, MNF: 1u/4u follower on one sink unit puts VPCS one NMOS Vgs below VPGS} -200 520 0 0 0.2 0.2 {}
T {MFS1, MFS2: open the follower while SEN is low and while boost is high} -200 540 0 0 0.2 0.2 {}
T {MH1: 0.5u/1u, holds VPCS low while boost pulls VPGS down, because the follower would leave VPCS high} -200 560 0 0 0.2 0.2 {}
T {MCS: 1u/0.5u, opens MNF and MH1 while VPCS sits at VDD. MCU: 0.15u/1u weak pull-up} -200 580 0 0 0.2 0.2 {}

L 4 800 -20 1800 -20 {}
T {Start-up boost} 800 -50 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 60 0 0 {name=MDT1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 780 60 0 0 {name=l106 lab=VPGS}
C {lab_pin.sym} 820 60 0 1 {name=l107 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 60 0 0 {name=MDT2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 30 0 1 {name=l108 lab=VDD}
C {lab_pin.sym} 900 60 0 0 {name=l109 lab=VPGS}
C {lab_pin.sym} 940 60 0 1 {name=l110 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 60 0 0 {name=MDT3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 1020 60 0 0 {name=l112 lab=VPGS}
C {lab_pin.sym} 1060 60 0 1 {name=l113 lab=VDD}
N 820 90 820 110 {lab=detect}
N 820 110 820 170 {lab=detect}
N 940 90 940 110 {lab=detect}
N 940 110 940 170 {lab=detect}
N 1060 90 1060 110 {lab=detect}
N 820 110 940 110 {lab=detect}
N 940 110 1060 110 {lab=detect}
N 1060 110 1180 110 {lab=detect}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MNX1 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l114 lab=VNS}
C {lab_pin.sym} 820 200 0 1 {name=l115 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 200 0 0 {name=MNX2 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 200 0 0 {name=l116 lab=VNS}
C {lab_pin.sym} 940 200 0 1 {name=l117 lab=VSS}
N 820 230 820 250 {lab=detect_mid}
N 940 230 940 250 {lab=detect_mid}
N 820 250 940 250 {lab=detect_mid}
N 940 250 940 270 {lab=detect_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 300 0 0 {name=MNXS l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 300 0 0 {name=l118 lab=boost}
C {lab_pin.sym} 940 330 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 940 300 0 1 {name=l120 lab=VSS}
N 1180 110 1180 170 {lab=detect}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 200 0 0 {name=MXD l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 200 0 0 {name=l121 lab=SENB}
C {lab_pin.sym} 1180 230 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 1180 200 0 1 {name=l123 lab=VSS}
N 1180 110 1260 110 {lab=detect}
N 1260 110 1260 160 {lab=detect}
N 1260 160 1300 160 {lab=detect}
N 1260 160 1260 280 {lab=detect}
N 1260 280 1300 280 {lab=detect}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 60 0 0 {name=MBP1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 30 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} 1300 60 0 0 {name=l125 lab=SENB}
C {lab_pin.sym} 1340 60 0 1 {name=l126 lab=VDD}
N 1340 90 1340 130 {lab=nor_mid}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 160 0 0 {name=MBP2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 160 0 1 {name=l127 lab=VDD}
N 1340 190 1340 220 {lab=boost}
N 1340 220 1340 250 {lab=boost}
N 1340 220 1480 220 {lab=boost}
N 1480 220 1480 250 {lab=boost}
N 1480 220 1560 220 {lab=boost}
C {lab_pin.sym} 1560 220 0 1 {name=l128 lab=boost}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 280 0 0 {name=MBN1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 310 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 1340 280 0 1 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 280 0 0 {name=MBN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 280 0 0 {name=l131 lab=SENB}
C {lab_pin.sym} 1480 310 0 1 {name=l132 lab=VSS}
C {lab_pin.sym} 1480 280 0 1 {name=l133 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 200 0 0 {name=MB1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 170 0 1 {name=l134 lab=sink_top}
C {lab_pin.sym} 1620 200 0 0 {name=l135 lab=boost}
C {lab_pin.sym} 1660 200 0 1 {name=l136 lab=VSS}
N 1660 230 1660 270 {lab=boost_mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 300 0 0 {name=MB2 l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 300 0 0 {name=l137 lab=VNS}
C {lab_pin.sym} 1660 330 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 1660 300 0 1 {name=l139 lab=VSS}
T {MDT, MNX: three diode units against two sink units, so detect rises 15 mV above the VPGS target and boost ends} 800 400 0 0 0.2 0.2 {}
T {MNXS: 0.5u/0.5u, opens MNX once boost falls. detect then rails to VDD and the branch draws nothing until SEN falls} 800 420 0 0 0.2 0.2 {}
T {MXD: holds detect low while SEN is low, so boost is high from the SEN edge} 800 440 0 0 0.2 0.2 {}
T {MBP, MBN: NOR of detect and SENB. 0.15u/1u limits the crowbar while detect passes mid-rail} 800 460 0 0 0.2 0.2 {}
T {MB2: 5u/1u mirror of VNS, about 1 uA at tt, pulls VPGS from VDD to its target in 1.5 us. MB1 gates it} 800 480 0 0 0.2 0.2 {}

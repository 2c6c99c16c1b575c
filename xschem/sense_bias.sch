v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense_bias.sch - bias lines of the sensing path, apart from VPG} -400 -560 0 0 0.5 0.5 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=VPG}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=VPC}
C {opin.sym} -300 -340 0 0 {name=p3 lab=VPGS}
C {opin.sym} -300 -310 0 0 {name=p4 lab=VPCS}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=VSS}

T {unit copies off VPG: a constant load, so the oscillator's bias never sees SEN} 0 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MUM1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=VPG}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=copy1}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MUC1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l5 lab=copy1}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=VPC}
C {lab_pin.sym} 20 -270 0 1 {name=l7 lab=VNS}
C {lab_pin.sym} 20 -300 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MNC1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l9 lab=VNS}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=VNCS}
C {lab_pin.sym} 20 -170 0 1 {name=l11 lab=ns1}
C {lab_pin.sym} 20 -200 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MND l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l13 lab=ns1}
C {lab_pin.sym} -20 -100 0 0 {name=l14 lab=VNS}
C {lab_pin.sym} 20 -70 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l16 lab=VSS}
T {1u/8u with 1u/2u cascode: the oscillator's sink unit} 0 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MUM2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 180 -400 0 0 {name=l18 lab=VPG}
C {lab_pin.sym} 220 -370 0 1 {name=l19 lab=copy2}
C {lab_pin.sym} 220 -400 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MUC2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l21 lab=copy2}
C {lab_pin.sym} 180 -300 0 0 {name=l22 lab=VPC}
C {lab_pin.sym} 220 -270 0 1 {name=l23 lab=VNCS}
C {lab_pin.sym} 220 -300 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MNCB l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l25 lab=VNCS}
C {lab_pin.sym} 180 -200 0 0 {name=l26 lab=VNCS}
C {lab_pin.sym} 220 -170 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 220 -200 0 1 {name=l28 lab=VSS}
T {0.3u/20u: strong inversion puts VNCS a Vdsat above VNS} 200 -140 0 0 0.2 0.2 {}

T {VPGS: two cascoded sinks into two cascoded unit diodes, so a sensing unit copies one unit} 400 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MDG1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 380 -400 0 0 {name=l30 lab=VPGS}
C {lab_pin.sym} 420 -370 0 1 {name=l31 lab=dg1}
C {lab_pin.sym} 420 -400 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MDC1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l33 lab=dg1}
C {lab_pin.sym} 380 -300 0 0 {name=l34 lab=VPCS}
C {lab_pin.sym} 420 -270 0 1 {name=l35 lab=VPGS}
C {lab_pin.sym} 420 -300 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MNC2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l37 lab=VPGS}
C {lab_pin.sym} 380 -200 0 0 {name=l38 lab=VNCS}
C {lab_pin.sym} 420 -170 0 1 {name=l39 lab=ng1}
C {lab_pin.sym} 420 -200 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MNG1 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l41 lab=ng1}
C {lab_pin.sym} 380 -100 0 0 {name=l42 lab=VNS}
C {lab_pin.sym} 420 -70 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 420 -100 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MDG2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 580 -400 0 0 {name=l46 lab=VPGS}
C {lab_pin.sym} 620 -370 0 1 {name=l47 lab=dg2}
C {lab_pin.sym} 620 -400 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MDC2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l49 lab=dg2}
C {lab_pin.sym} 580 -300 0 0 {name=l50 lab=VPCS}
C {lab_pin.sym} 620 -270 0 1 {name=l51 lab=VPGS}
C {lab_pin.sym} 620 -300 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MNC3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l53 lab=VPGS}
C {lab_pin.sym} 580 -200 0 0 {name=l54 lab=VNCS}
C {lab_pin.sym} 620 -170 0 1 {name=l55 lab=ng2}
C {lab_pin.sym} 620 -200 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MNG2 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l57 lab=ng2}
C {lab_pin.sym} 580 -100 0 0 {name=l58 lab=VNS}
C {lab_pin.sym} 620 -70 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 620 -100 0 1 {name=l60 lab=VSS}
T {two units: the line settles in a few microseconds after each SEN edge} 400 -40 0 0 0.2 0.2 {}

T {VPCS: follower one NMOS Vgs below VPGS, as VPC in the reference} 800 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -400 0 0 {name=MF l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 780 -400 0 0 {name=l62 lab=VPGS}
C {lab_pin.sym} 820 -370 0 1 {name=l63 lab=VPCS}
C {lab_pin.sym} 820 -400 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MNF l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l65 lab=VPCS}
C {lab_pin.sym} 780 -200 0 0 {name=l66 lab=VNS}
C {lab_pin.sym} 820 -170 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 820 -200 0 1 {name=l68 lab=VSS}
T {1u/4u follower on one unit of sink current} 800 -140 0 0 0.2 0.2 {}

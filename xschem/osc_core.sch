v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 680 390 0 0 {name=p1 lab=RNG}
C {iopin.sym} 1560 880 0 0 {name=p2 lab=TNODE}
C {opin.sym} 2700 670 0 0 {name=p3 lab=CLKI}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=VPG}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=VPC}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=VSS}
T {osc_core.sch - relaxation oscillator core, comparators and latch} -200 -360 0 0 0.5 0.5 {}
T {range decode} 680 240 0 0 0.3 0.3 {}
T {sink bias: unit copy into cascoded diode} 0 240 0 0 0.3 0.3 {}
T {sink unit: 1u/8u holds 20 nA in weak inversion} 0 690 0 0 0.2 0.2 {}
T {cascode gate bias} 340 240 0 0 0.3 0.3 {}
T {0.3u/20u: strong inversion, VNC above VNG by a Vdsat} 340 590 0 0 0.2 0.2 {}
T {range switches: the range units stay biased and are cut at their drains} 1160 -60 0 0 0.3 0.3 {}
T {gates never leave VPG and VNG, so a RANGE edge puts no gate charge on them} 1160 -30 0 0 0.2 0.2 {}
T {0.3u/0.13u: 160 nA at most, a few mV across} 1160 -5 0 0 0.2 0.2 {}
T {charge sources: unit 0 always on, units 1 to 8 with RNG} 0 -130 0 0 0.3 0.3 {}
T {nine units on the fast range, because the comparator delay does not scale with the slope} 0 -100 0 0 0.2 0.2 {}
T {discharge sinks: same split as the sources} 0 1040 0 0 0.3 0.3 {}
T {steering, with park nodes near the ramp ends to keep the step at each turn small} 1160 -130 0 0 0.3 0.3 {}
T {0.15u/20u: park near the lower threshold} 1040 480 0 0 0.2 0.2 {}
T {0.15u/10u: park near the upper threshold} 1020 740 0 0 0.2 0.2 {}
T {threshold comparators: NMOS against an 80 nA load} 1640 230 0 0 0.3 0.3 {}
T {0.15u/60u: strong inversion puts the upper trip near 0.6 V} 1740 460 0 0 0.2 0.2 {}
T {2u/2u load: four units of current, small drain} 1740 485 0 0 0.2 0.2 {}
T {0.15u/8u: lower trip near 0.32 V} 1740 760 0 0 0.2 0.2 {}
T {set-reset latch: H low sets discharge, L high sets charge} 2060 200 0 0 0.3 0.3 {}
T {1u gates on H and L limit crowbar while those nodes slew} 2060 230 0 0 0.2 0.2 {}
T {drivers: steering and clock} 2380 540 0 0 0.3 0.3 {}
T {CLKI is high while TNODE discharges} 2380 790 0 0 0.2 0.2 {}
T {timing capacitor: sets the period at TRIM 0 with the array's parasitics} 1380 940 0 0 0.3 0.3 {}
T {14u square: 0.30 pF} 1380 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 340 0 0 {name=Mrp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 440 0 0 {name=Mri l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 320 0 0 {name=Mb1m l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 420 0 0 {name=Mb1c l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 520 0 0 {name=Mb1n l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 620 0 0 {name=Mb1g l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 320 0 0 {name=Mb2m l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 420 0 0 {name=Mb2c l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 520 0 0 {name=Mb2d l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 220 2 1 {name=Msrp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 760 2 1 {name=Msrn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=Mpm0 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 100 0 0 {name=Mpc0 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=Mpm1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 100 0 0 {name=Mpc1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=Mpm2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 100 0 0 {name=Mpc2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Mpm3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=Mpc3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=Mpm4 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 100 0 0 {name=Mpc4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=Mpm5 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 100 0 0 {name=Mpc5 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=Mpm6 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 100 0 0 {name=Mpc6 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 0 0 0 {name=Mpm7 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 100 0 0 {name=Mpc7 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mpm8 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=Mpc8 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 860 0 0 {name=Mnc0 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 960 0 0 {name=Mnm0 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 860 0 0 {name=Mnc1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 960 0 0 {name=Mnm1 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 860 0 0 {name=Mnc2 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 960 0 0 {name=Mnm2 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 860 0 0 {name=Mnc3 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 960 0 0 {name=Mnm3 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 860 0 0 {name=Mnc4 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 960 0 0 {name=Mnm4 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 860 0 0 {name=Mnc5 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 960 0 0 {name=Mnm5 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 860 0 0 {name=Mnc6 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 960 0 0 {name=Mnm6 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 860 0 0 {name=Mnc7 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 960 0 0 {name=Mnm7 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 860 0 0 {name=Mnc8 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=Mnm8 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 340 0 0 {name=Msp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 480 0 0 {name=Msn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 340 0 1 {name=Mpp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 440 0 0 {name=Mdp l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 560 0 0 {name=Mdn l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 660 0 1 {name=Mpn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 320 0 0 {name=Mhl l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 420 0 0 {name=Mhi l=60u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 620 0 0 {name=Mll l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 720 0 0 {name=Mli l=8u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 620 0 0 {name=Mlip l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 720 0 0 {name=Mlin l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 320 0 0 {name=Mq1p l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 320 0 0 {name=Mq2p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 440 0 0 {name=Mq1n l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 540 0 0 {name=Mq2n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 620 0 0 {name=Mr1p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 620 0 0 {name=Mr2p l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 740 0 0 {name=Mr1n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 840 0 0 {name=Mr2n l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 620 0 0 {name=Md1p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 720 0 0 {name=Md1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 620 0 0 {name=Md2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 720 0 0 {name=Md2n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1480 500 0 0 {name=Cbase model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 310 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 780 340 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 780 470 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 780 440 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 80 320 0 0 {name=l5 lab=VPG}
C {lab_pin.sym} 120 290 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 120 320 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 80 420 0 0 {name=l8 lab=VPC}
C {lab_pin.sym} 120 420 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 80 520 0 0 {name=l10 lab=VNC}
C {lab_pin.sym} 120 520 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 120 650 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 120 620 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 380 320 0 0 {name=l14 lab=VPG}
C {lab_pin.sym} 420 290 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 420 320 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 380 420 0 0 {name=l17 lab=VPC}
C {lab_pin.sym} 420 420 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 420 550 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 420 520 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 980 220 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 980 760 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 1060 0 0 0 {name=l23 lab=VPG}
C {lab_pin.sym} 1100 -30 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 1100 0 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1060 100 0 0 {name=l26 lab=VPC}
C {lab_pin.sym} 1100 100 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l28 lab=VPG}
C {lab_pin.sym} 860 -30 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 860 0 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 820 100 0 0 {name=l31 lab=VPC}
C {lab_pin.sym} 860 100 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 700 0 0 0 {name=l33 lab=VPG}
C {lab_pin.sym} 740 -30 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 740 0 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 700 100 0 0 {name=l36 lab=VPC}
C {lab_pin.sym} 740 100 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l38 lab=VPG}
C {lab_pin.sym} 620 -30 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 580 100 0 0 {name=l41 lab=VPC}
C {lab_pin.sym} 620 100 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 460 0 0 0 {name=l43 lab=VPG}
C {lab_pin.sym} 500 -30 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 500 0 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 460 100 0 0 {name=l46 lab=VPC}
C {lab_pin.sym} 500 100 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 340 0 0 0 {name=l48 lab=VPG}
C {lab_pin.sym} 380 -30 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 380 0 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 340 100 0 0 {name=l51 lab=VPC}
C {lab_pin.sym} 380 100 0 1 {name=l52 lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l53 lab=VPG}
C {lab_pin.sym} 260 -30 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 260 0 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 220 100 0 0 {name=l56 lab=VPC}
C {lab_pin.sym} 260 100 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 100 0 0 0 {name=l58 lab=VPG}
C {lab_pin.sym} 140 -30 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 140 0 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 100 100 0 0 {name=l61 lab=VPC}
C {lab_pin.sym} 140 100 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l63 lab=VPG}
C {lab_pin.sym} 20 -30 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} -20 100 0 0 {name=l66 lab=VPC}
C {lab_pin.sym} 20 100 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1060 860 0 0 {name=l68 lab=VNC}
C {lab_pin.sym} 1100 860 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1060 960 0 0 {name=l70 lab=VNG}
C {lab_pin.sym} 1100 990 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1100 960 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 820 860 0 0 {name=l73 lab=VNC}
C {lab_pin.sym} 860 860 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 820 960 0 0 {name=l75 lab=VNG}
C {lab_pin.sym} 860 990 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 860 960 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 700 860 0 0 {name=l78 lab=VNC}
C {lab_pin.sym} 740 860 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 700 960 0 0 {name=l80 lab=VNG}
C {lab_pin.sym} 740 990 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 740 960 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 580 860 0 0 {name=l83 lab=VNC}
C {lab_pin.sym} 620 860 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 580 960 0 0 {name=l85 lab=VNG}
C {lab_pin.sym} 620 990 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 620 960 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 460 860 0 0 {name=l88 lab=VNC}
C {lab_pin.sym} 500 860 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 460 960 0 0 {name=l90 lab=VNG}
C {lab_pin.sym} 500 990 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 500 960 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 340 860 0 0 {name=l93 lab=VNC}
C {lab_pin.sym} 380 860 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 340 960 0 0 {name=l95 lab=VNG}
C {lab_pin.sym} 380 990 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 380 960 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 220 860 0 0 {name=l98 lab=VNC}
C {lab_pin.sym} 260 860 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 220 960 0 0 {name=l100 lab=VNG}
C {lab_pin.sym} 260 990 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 260 960 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 100 860 0 0 {name=l103 lab=VNC}
C {lab_pin.sym} 140 860 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 100 960 0 0 {name=l105 lab=VNG}
C {lab_pin.sym} 140 990 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 140 960 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} -20 860 0 0 {name=l108 lab=VNC}
C {lab_pin.sym} 20 860 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} -20 960 0 0 {name=l110 lab=VNG}
C {lab_pin.sym} 20 990 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 20 960 0 1 {name=l112 lab=VSS}
C {lab_pin.sym} 1340 340 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1340 480 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 1200 340 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1200 470 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 1200 440 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 1200 530 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 1200 560 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 1200 660 0 0 {name=l120 lab=VDD}
C {lab_pin.sym} 1660 320 0 0 {name=l121 lab=VPG}
C {lab_pin.sym} 1700 290 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 1700 320 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 1700 450 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 1700 420 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 1660 620 0 0 {name=l126 lab=VPG}
C {lab_pin.sym} 1700 590 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 1700 620 0 1 {name=l128 lab=VDD}
C {lab_pin.sym} 1700 750 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 1700 720 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 1900 590 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 1900 620 0 1 {name=l132 lab=VDD}
C {lab_pin.sym} 1900 750 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 1900 720 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 2100 290 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 2100 320 0 1 {name=l136 lab=VDD}
C {lab_pin.sym} 2220 290 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 2220 320 0 1 {name=l138 lab=VDD}
C {lab_pin.sym} 2220 440 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 2220 570 0 1 {name=l140 lab=VSS}
C {lab_pin.sym} 2220 540 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 2100 590 0 1 {name=l142 lab=VDD}
C {lab_pin.sym} 2100 620 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 2220 590 0 1 {name=l144 lab=VDD}
C {lab_pin.sym} 2220 620 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 2220 740 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 2220 870 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 2220 840 0 1 {name=l148 lab=VSS}
C {lab_pin.sym} 2440 590 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 2440 620 0 1 {name=l150 lab=VDD}
C {lab_pin.sym} 2440 750 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 2440 720 0 1 {name=l152 lab=VSS}
C {lab_pin.sym} 2600 590 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 2600 620 0 1 {name=l154 lab=VDD}
C {lab_pin.sym} 2600 750 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 2600 720 0 1 {name=l156 lab=VSS}
C {lab_pin.sym} 1480 530 0 1 {name=l157 lab=VSS}
C {lab_wire.sym} 1790 910 0 0 {name=l158 lab=DIS}
C {lab_wire.sym} 1900 320 0 0 {name=l159 lab=H}
C {lab_wire.sym} 1800 620 0 0 {name=l160 lab=L}
C {lab_wire.sym} 2110 740 0 0 {name=l161 lab=LB}
C {lab_wire.sym} 1170 610 0 0 {name=l162 lab=NPARK}
C {lab_wire.sym} 1270 710 0 0 {name=l163 lab=NSNK}
C {lab_wire.sym} 800 810 0 0 {name=l164 lab=NSNKR}
C {lab_wire.sym} 1170 390 0 0 {name=l165 lab=PPARK}
C {lab_wire.sym} 1270 270 0 0 {name=l166 lab=PSRC}
C {lab_wire.sym} 800 150 0 0 {name=l167 lab=PSRCR}
C {lab_wire.sym} 2190 370 0 0 {name=l168 lab=Q}
C {lab_wire.sym} 2450 670 0 0 {name=l169 lab=QB}
C {lab_wire.sym} 890 220 0 0 {name=l170 lab=RNGB}
C {lab_wire.sym} 390 470 0 0 {name=l171 lab=VNC}
C {lab_wire.sym} 60 470 0 0 {name=l172 lab=VNG}
C {lab_wire.sym} 120 570 0 0 {name=l173 lab=nb1}
C {lab_wire.sym} 1100 910 0 0 {name=l174 lab=nc0}
C {lab_wire.sym} 860 910 0 0 {name=l175 lab=nc1}
C {lab_wire.sym} 740 910 0 0 {name=l176 lab=nc2}
C {lab_wire.sym} 620 910 0 0 {name=l177 lab=nc3}
C {lab_wire.sym} 500 910 0 0 {name=l178 lab=nc4}
C {lab_wire.sym} 380 910 0 0 {name=l179 lab=nc5}
C {lab_wire.sym} 260 910 0 0 {name=l180 lab=nc6}
C {lab_wire.sym} 140 910 0 0 {name=l181 lab=nc7}
C {lab_wire.sym} 20 910 0 0 {name=l182 lab=nc8}
C {lab_wire.sym} 2220 480 0 0 {name=l183 lab=nq1}
C {lab_wire.sym} 2220 790 0 0 {name=l184 lab=nr1}
C {lab_wire.sym} 120 370 0 0 {name=l185 lab=pb1}
C {lab_wire.sym} 420 370 0 0 {name=l186 lab=pb2}
C {lab_wire.sym} 1100 50 0 0 {name=l187 lab=pc0}
C {lab_wire.sym} 860 50 0 0 {name=l188 lab=pc1}
C {lab_wire.sym} 740 50 0 0 {name=l189 lab=pc2}
C {lab_wire.sym} 620 50 0 0 {name=l190 lab=pc3}
C {lab_wire.sym} 500 50 0 0 {name=l191 lab=pc4}
C {lab_wire.sym} 380 50 0 0 {name=l192 lab=pc5}
C {lab_wire.sym} 260 50 0 0 {name=l193 lab=pc6}
C {lab_wire.sym} 140 50 0 0 {name=l194 lab=pc7}
C {lab_wire.sym} 20 50 0 0 {name=l195 lab=pc8}
N 2600 650 2600 670 {lab=CLKI}
N 2600 670 2600 690 {lab=CLKI}
N 2600 670 2700 670 {lab=CLKI}
N 1240 340 1280 340 {lab=DIS}
N 1240 660 1280 660 {lab=DIS}
N 1280 340 1280 480 {lab=DIS}
N 1280 340 1300 340 {lab=DIS}
N 1280 480 1280 660 {lab=DIS}
N 1280 480 1300 480 {lab=DIS}
N 1280 660 1280 910 {lab=DIS}
N 1280 910 1790 910 {lab=DIS}
N 1790 910 2300 910 {lab=DIS}
N 2300 660 2300 910 {lab=DIS}
N 2300 660 2440 660 {lab=DIS}
N 2440 650 2440 660 {lab=DIS}
N 2440 660 2440 690 {lab=DIS}
N 1700 350 1700 360 {lab=H}
N 1700 360 1700 390 {lab=H}
N 1700 360 1770 360 {lab=H}
N 1770 320 1770 360 {lab=H}
N 1770 320 1900 320 {lab=H}
N 1900 320 2040 320 {lab=H}
N 2040 320 2040 440 {lab=H}
N 2040 320 2060 320 {lab=H}
N 2040 440 2180 440 {lab=H}
N 1700 650 1700 660 {lab=L}
N 1700 660 1700 690 {lab=L}
N 1700 660 1770 660 {lab=L}
N 1770 620 1770 660 {lab=L}
N 1770 620 1800 620 {lab=L}
N 1800 620 1840 620 {lab=L}
N 1840 620 1840 720 {lab=L}
N 1840 620 1860 620 {lab=L}
N 1840 720 1860 720 {lab=L}
N 1900 650 1900 660 {lab=LB}
N 1900 660 1900 690 {lab=LB}
N 1900 660 1970 660 {lab=LB}
N 1970 620 1970 660 {lab=LB}
N 1970 620 2040 620 {lab=LB}
N 2040 620 2040 740 {lab=LB}
N 2040 620 2060 620 {lab=LB}
N 2040 740 2110 740 {lab=LB}
N 2110 740 2180 740 {lab=LB}
N 1140 560 1140 610 {lab=NPARK}
N 1140 560 1160 560 {lab=NPARK}
N 1140 610 1170 610 {lab=NPARK}
N 1170 610 1200 610 {lab=NPARK}
N 1200 590 1200 610 {lab=NPARK}
N 1200 610 1200 630 {lab=NPARK}
N 980 710 980 730 {lab=NSNK}
N 980 710 1100 710 {lab=NSNK}
N 1100 710 1100 830 {lab=NSNK}
N 1100 710 1200 710 {lab=NSNK}
N 1200 690 1200 710 {lab=NSNK}
N 1200 710 1270 710 {lab=NSNK}
N 1270 710 1340 710 {lab=NSNK}
N 1340 510 1340 710 {lab=NSNK}
N 20 810 20 830 {lab=NSNKR}
N 20 810 140 810 {lab=NSNKR}
N 140 810 140 830 {lab=NSNKR}
N 140 810 260 810 {lab=NSNKR}
N 260 810 260 830 {lab=NSNKR}
N 260 810 380 810 {lab=NSNKR}
N 380 810 380 830 {lab=NSNKR}
N 380 810 500 810 {lab=NSNKR}
N 500 810 500 830 {lab=NSNKR}
N 500 810 620 810 {lab=NSNKR}
N 620 810 620 830 {lab=NSNKR}
N 620 810 740 810 {lab=NSNKR}
N 740 810 740 830 {lab=NSNKR}
N 740 810 800 810 {lab=NSNKR}
N 800 810 870 810 {lab=NSNKR}
N 860 830 870 830 {lab=NSNKR}
N 870 810 870 830 {lab=NSNKR}
N 870 830 980 830 {lab=NSNKR}
N 980 790 980 830 {lab=NSNKR}
N 1140 390 1140 440 {lab=PPARK}
N 1140 390 1170 390 {lab=PPARK}
N 1140 440 1160 440 {lab=PPARK}
N 1170 390 1200 390 {lab=PPARK}
N 1200 370 1200 390 {lab=PPARK}
N 1200 390 1200 410 {lab=PPARK}
N 980 250 980 270 {lab=PSRC}
N 980 270 1100 270 {lab=PSRC}
N 1100 130 1100 270 {lab=PSRC}
N 1100 270 1200 270 {lab=PSRC}
N 1200 270 1200 310 {lab=PSRC}
N 1200 270 1270 270 {lab=PSRC}
N 1270 270 1340 270 {lab=PSRC}
N 1340 270 1340 310 {lab=PSRC}
N 20 130 20 150 {lab=PSRCR}
N 20 150 140 150 {lab=PSRCR}
N 140 130 140 150 {lab=PSRCR}
N 140 150 260 150 {lab=PSRCR}
N 260 130 260 150 {lab=PSRCR}
N 260 150 380 150 {lab=PSRCR}
N 380 130 380 150 {lab=PSRCR}
N 380 150 500 150 {lab=PSRCR}
N 500 130 500 150 {lab=PSRCR}
N 500 150 620 150 {lab=PSRCR}
N 620 130 620 150 {lab=PSRCR}
N 620 150 740 150 {lab=PSRCR}
N 740 130 740 150 {lab=PSRCR}
N 740 150 800 150 {lab=PSRCR}
N 800 150 870 150 {lab=PSRCR}
N 860 130 870 130 {lab=PSRCR}
N 870 130 870 150 {lab=PSRCR}
N 870 130 980 130 {lab=PSRCR}
N 980 130 980 190 {lab=PSRCR}
N 2100 350 2100 370 {lab=Q}
N 2100 370 2160 370 {lab=Q}
N 2160 370 2160 620 {lab=Q}
N 2160 370 2190 370 {lab=Q}
N 2160 620 2160 840 {lab=Q}
N 2160 620 2180 620 {lab=Q}
N 2160 840 2180 840 {lab=Q}
N 2190 370 2220 370 {lab=Q}
N 2220 350 2220 370 {lab=Q}
N 2220 370 2220 410 {lab=Q}
N 2100 650 2100 670 {lab=QB}
N 2100 670 2220 670 {lab=QB}
N 2170 260 2170 320 {lab=QB}
N 2170 260 2290 260 {lab=QB}
N 2170 320 2180 320 {lab=QB}
N 2170 490 2170 540 {lab=QB}
N 2170 490 2290 490 {lab=QB}
N 2170 540 2180 540 {lab=QB}
N 2220 650 2220 670 {lab=QB}
N 2220 650 2290 650 {lab=QB}
N 2220 670 2220 710 {lab=QB}
N 2290 260 2290 490 {lab=QB}
N 2290 490 2290 620 {lab=QB}
N 2290 620 2290 650 {lab=QB}
N 2290 620 2380 620 {lab=QB}
N 2380 620 2380 670 {lab=QB}
N 2380 620 2400 620 {lab=QB}
N 2380 670 2380 720 {lab=QB}
N 2380 670 2450 670 {lab=QB}
N 2380 720 2400 720 {lab=QB}
N 2450 670 2510 670 {lab=QB}
N 2510 620 2510 670 {lab=QB}
N 2510 620 2560 620 {lab=QB}
N 2510 670 2510 720 {lab=QB}
N 2510 720 2560 720 {lab=QB}
N 680 390 720 390 {lab=RNG}
N 720 340 720 390 {lab=RNG}
N 720 340 740 340 {lab=RNG}
N 720 390 720 440 {lab=RNG}
N 720 440 720 760 {lab=RNG}
N 720 440 740 440 {lab=RNG}
N 720 760 940 760 {lab=RNG}
N 780 370 780 380 {lab=RNGB}
N 780 380 780 410 {lab=RNGB}
N 780 380 850 380 {lab=RNGB}
N 850 220 850 380 {lab=RNGB}
N 850 220 890 220 {lab=RNGB}
N 890 220 940 220 {lab=RNGB}
N 1340 370 1340 410 {lab=TNODE}
N 1340 410 1340 450 {lab=TNODE}
N 1340 410 1480 410 {lab=TNODE}
N 1480 410 1480 470 {lab=TNODE}
N 1480 410 1560 410 {lab=TNODE}
N 1560 410 1560 420 {lab=TNODE}
N 1560 420 1560 720 {lab=TNODE}
N 1560 420 1660 420 {lab=TNODE}
N 1560 720 1560 880 {lab=TNODE}
N 1560 720 1660 720 {lab=TNODE}
N 360 470 360 520 {lab=VNC}
N 360 470 390 470 {lab=VNC}
N 360 520 380 520 {lab=VNC}
N 390 470 420 470 {lab=VNC}
N 420 450 420 470 {lab=VNC}
N 420 470 420 490 {lab=VNC}
N 10 470 10 620 {lab=VNG}
N 10 470 60 470 {lab=VNG}
N 10 620 80 620 {lab=VNG}
N 60 470 120 470 {lab=VNG}
N 120 450 120 470 {lab=VNG}
N 120 470 120 490 {lab=VNG}
N 120 550 120 570 {lab=nb1}
N 120 570 120 590 {lab=nb1}
N 1100 890 1100 910 {lab=nc0}
N 1100 910 1100 930 {lab=nc0}
N 860 890 860 910 {lab=nc1}
N 860 910 860 930 {lab=nc1}
N 740 890 740 910 {lab=nc2}
N 740 910 740 930 {lab=nc2}
N 620 890 620 910 {lab=nc3}
N 620 910 620 930 {lab=nc3}
N 500 890 500 910 {lab=nc4}
N 500 910 500 930 {lab=nc4}
N 380 890 380 910 {lab=nc5}
N 380 910 380 930 {lab=nc5}
N 260 890 260 910 {lab=nc6}
N 260 910 260 930 {lab=nc6}
N 140 890 140 910 {lab=nc7}
N 140 910 140 930 {lab=nc7}
N 20 890 20 910 {lab=nc8}
N 20 910 20 930 {lab=nc8}
N 2220 470 2220 480 {lab=nq1}
N 2220 480 2220 510 {lab=nq1}
N 2220 770 2220 790 {lab=nr1}
N 2220 790 2220 810 {lab=nr1}
N 120 350 120 370 {lab=pb1}
N 120 370 120 390 {lab=pb1}
N 420 350 420 370 {lab=pb2}
N 420 370 420 390 {lab=pb2}
N 1100 30 1100 50 {lab=pc0}
N 1100 50 1100 70 {lab=pc0}
N 860 30 860 50 {lab=pc1}
N 860 50 860 70 {lab=pc1}
N 740 30 740 50 {lab=pc2}
N 740 50 740 70 {lab=pc2}
N 620 30 620 50 {lab=pc3}
N 620 50 620 70 {lab=pc3}
N 500 30 500 50 {lab=pc4}
N 500 50 500 70 {lab=pc4}
N 380 30 380 50 {lab=pc5}
N 380 50 380 70 {lab=pc5}
N 260 30 260 50 {lab=pc6}
N 260 50 260 70 {lab=pc6}
N 140 30 140 50 {lab=pc7}
N 140 50 140 70 {lab=pc7}
N 20 30 20 50 {lab=pc8}
N 20 50 20 70 {lab=pc8}

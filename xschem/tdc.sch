v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -100 1470 0 0 {name=p1 lab=SEN}
C {ipin.sym} 240 1600 0 0 {name=p2 lab=RNG}
C {ipin.sym} 460 1470 0 0 {name=p3 lab=CHG}
C {ipin.sym} 820 1470 0 0 {name=p4 lab=FLIP}
C {ipin.sym} 1740 1620 0 0 {name=p5 lab=CMP}
C {ipin.sym} 1220 1390 0 0 {name=p6 lab=RST}
C {ipin.sym} -600 140 0 0 {name=p7 lab=VPG}
C {ipin.sym} -600 180 0 0 {name=p8 lab=VPC}
C {ipin.sym} -600 220 0 0 {name=p9 lab=VB1}
C {ipin.sym} -600 260 0 0 {name=p10 lab=VB2}
C {iopin.sym} 1160 1000 0 0 {name=p11 lab=PLB}
C {iopin.sym} -600 340 0 0 {name=p12 lab=VDD}
C {iopin.sym} -600 380 0 0 {name=p13 lab=VSS}
T {============================================================
tdc.sch - dual-slope integrator with steered source
============================================================} -700 -400 0 0 0.4 0.4 {}
T {--------------------------------------------
Current cells, 2/3 I_U each
--------------------------------------------} -440 -240 0 0 0.3 0.3 {}
T {Each cell is two strings of three unit mirror devices and one unit cascode.
A string of three acts as one L = 24 um device, so a cell gives 2/3 I_U
and C_int can stay inside 2 to 3 pF at V0 near 0.35 V.
Cell 1 runs on both ranges, cells 2 to 8 only with RNG high (ratio 8 by repetition).} -440 -150 0 0 0.22 0.22 {}
T {2u/8u: unit mirror device} -20 -75 0 0 0.2 0.2 {}
T {2u/8u: unit mirror device} 120 -55 0 0 0.2 0.2 {}
T {2u/2u: unit cascode} 70 378 0 0 0.2 0.2 {}
T {--------------------------------------------
Enables, steering and park
--------------------------------------------} -440 420 0 0 0.3 0.3 {}
T {min: enable, series with cascode} 70 518 0 0 0.2 0.2 {}
T {min: RNG group enable} 330 518 0 0 0.2 0.2 {}
T {0.5u: holds the source node near 0.45 V} 530 718 0 0 0.2 0.2 {}
T {0.5u: matches MSA} 830 718 0 0 0.2 0.2 {}
T {0.5u: park while idle} 1110 718 0 0 0.2 0.2 {}
T {second gate of park} 1110 838 0 0 0.2 0.2 {}
T {Gate at VSS lets each steering switch work as a common-gate stage.
The source node then sits near 0.45 V in every phase, so its
parasitic charge barely moves when the current is redirected.} 1300 560 0 0 0.22 0.22 {}
T {--------------------------------------------
Integrator and plate switches
--------------------------------------------} -440 800 0 0 0.3 0.3 {}
T {28u x 28u: half of C_int, top on A} 560 1080 0 0 0.2 0.2 {}
T {half of C_int, top on B} 560 1105 0 0 0.2 0.2 {}
T {C_int = 2.36 pF sets V0 = I_tdc T_int / C_int near 0.35 V at tt.
The halves are anti-parallel so each plate carries one bottom plate.} -440 1160 0 0 0.22 0.22 {}
T {min: A to VB1, NMOS side} 30 958 0 0 0.2 0.2 {}
T {min: A to VB1, PMOS side} 170 958 0 0 0.2 0.2 {}
T {min: A to VB2 in reset} 310 958 0 0 0.2 0.2 {}
T {min: A parked when SEN low} 450 958 0 0 0.2 0.2 {}
T {min: B to VB2 while parked} 970 1098 0 0 0.2 0.2 {}
T {--------------------------------------------
Control decode
--------------------------------------------} -440 1300 0 0 0.3 0.3 {}
T {min: static logic} 30 1558 0 0 0.2 0.2 {}
T {min: NAND of SEN and RNG} 350 1578 0 0 0.2 0.2 {}
T {min} 590 1558 0 0 0.2 0.2 {}
T {min: park closes after MSA opens} 750 1558 0 0 0.2 0.2 {}
T {min} 950 1558 0 0 0.2 0.2 {}
T {min: park closes after MSB opens} 1110 1558 0 0 0.2 0.2 {}
T {min: set-reset latch} 1350 1458 0 0 0.2 0.2 {}
T {FLIP sets the latch and RST or a low SEN clears it. Plate B is released
from the start of FLIP to the start of RST, even if FLIP falls before CMP rises.} 1320 1880 0 0 0.22 0.22 {}
T {min: A clamp one gate after B release} 2350 1558 0 0 0.2 0.2 {}
T {min} 2510 1558 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MM1A1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MM1A2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MM1A3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 0 0 0 {name=MM1B1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 100 0 0 {name=MM1B2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 200 0 0 {name=MM1B3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 340 0 0 {name=MC1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 0 0 0 {name=MM2A1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 100 0 0 {name=MM2A2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 200 0 0 {name=MM2A3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MM2B1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=MM2B2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MM2B3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 340 0 0 {name=MC2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=MM3A1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 100 0 0 {name=MM3A2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 200 0 0 {name=MM3A3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 0 0 0 {name=MM3B1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 100 0 0 {name=MM3B2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 200 0 0 {name=MM3B3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 340 0 0 {name=MC3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MM4A1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 100 0 0 {name=MM4A2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 200 0 0 {name=MM4A3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MM4B1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 100 0 0 {name=MM4B2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 200 0 0 {name=MM4B3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 340 0 0 {name=MC4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 0 0 0 {name=MM5A1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 100 0 0 {name=MM5A2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 200 0 0 {name=MM5A3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 0 0 0 {name=MM5B1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 100 0 0 {name=MM5B2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 200 0 0 {name=MM5B3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 340 0 0 {name=MC5 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MM6A1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 100 0 0 {name=MM6A2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MM6A3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 0 0 0 {name=MM6B1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 100 0 0 {name=MM6B2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 200 0 0 {name=MM6B3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 340 0 0 {name=MC6 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MM7A1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 100 0 0 {name=MM7A2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 200 0 0 {name=MM7A3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MM7B1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 100 0 0 {name=MM7B2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MM7B3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 340 0 0 {name=MC7 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 0 0 0 {name=MM8A1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 100 0 0 {name=MM8A2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 200 0 0 {name=MM8A3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 0 0 0 {name=MM8B1 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 100 0 0 {name=MM8B2 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 200 0 0 {name=MM8B3 l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 340 0 0 {name=MC8 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 480 0 0 {name=ME1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 480 0 0 {name=ME2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 680 0 0 {name=MSA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 680 0 0 {name=MSB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 680 0 0 {name=MSP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 800 0 0 {name=MSP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 600 920 0 0 {name=CA model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 720 920 2 0 {name=CB model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 920 0 0 {name=MAR1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 920 2 1 {name=MAR1P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 920 0 0 {name=MAR2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 920 0 0 {name=MAOFF l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1060 0 0 {name=MBR2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1420 0 0 {name=MPSEN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1520 0 0 {name=MNSEN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1420 0 0 {name=MPRA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1420 0 0 {name=MPRB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1540 0 0 {name=MNRA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1640 0 0 {name=MNRB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1420 0 0 {name=MPCHG1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1520 0 0 {name=MNCHG1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1420 0 0 {name=MPCHG2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1520 0 0 {name=MNCHG2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 1420 0 0 {name=MPFLP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1520 0 0 {name=MNFLP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1420 0 0 {name=MPFLP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1520 0 0 {name=MNFLP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1420 0 0 {name=MPFA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1520 0 0 {name=MPFB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1620 0 0 {name=MPFC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1760 0 0 {name=MNFA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1760 0 0 {name=MNFB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1760 0 0 {name=MNFC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 1420 0 0 {name=MPPA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 1520 0 0 {name=MPPB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 1620 0 0 {name=MPPC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 1760 0 0 {name=MNPA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1960 1760 0 0 {name=MNPB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1760 0 0 {name=MNPC l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 1420 0 0 {name=MPREF1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2320 1520 0 0 {name=MNREF1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 1420 0 0 {name=MPREF2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 1520 0 0 {name=MNREF2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=VPG}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -20 100 0 0 {name=l4 lab=VPG}
C {lab_pin.sym} 20 100 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=VPG}
C {lab_pin.sym} 20 200 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 100 0 0 0 {name=l8 lab=VPG}
C {lab_pin.sym} 140 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 140 0 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 100 100 0 0 {name=l11 lab=VPG}
C {lab_pin.sym} 140 100 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 100 200 0 0 {name=l13 lab=VPG}
C {lab_pin.sym} 140 200 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 20 340 0 0 {name=l15 lab=VPC}
C {lab_pin.sym} 60 340 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 260 0 0 0 {name=l17 lab=VPG}
C {lab_pin.sym} 300 -30 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 300 0 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 260 100 0 0 {name=l20 lab=VPG}
C {lab_pin.sym} 300 100 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 260 200 0 0 {name=l22 lab=VPG}
C {lab_pin.sym} 300 200 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l24 lab=VPG}
C {lab_pin.sym} 420 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 380 100 0 0 {name=l27 lab=VPG}
C {lab_pin.sym} 420 100 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 380 200 0 0 {name=l29 lab=VPG}
C {lab_pin.sym} 420 200 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 300 340 0 0 {name=l31 lab=VPC}
C {lab_pin.sym} 340 340 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 540 0 0 0 {name=l33 lab=VPG}
C {lab_pin.sym} 580 -30 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 580 0 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 540 100 0 0 {name=l36 lab=VPG}
C {lab_pin.sym} 580 100 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 540 200 0 0 {name=l38 lab=VPG}
C {lab_pin.sym} 580 200 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 660 0 0 0 {name=l40 lab=VPG}
C {lab_pin.sym} 700 -30 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 700 0 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 660 100 0 0 {name=l43 lab=VPG}
C {lab_pin.sym} 700 100 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 660 200 0 0 {name=l45 lab=VPG}
C {lab_pin.sym} 700 200 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 580 340 0 0 {name=l47 lab=VPC}
C {lab_pin.sym} 620 340 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 820 0 0 0 {name=l49 lab=VPG}
C {lab_pin.sym} 860 -30 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 860 0 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 820 100 0 0 {name=l52 lab=VPG}
C {lab_pin.sym} 860 100 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 820 200 0 0 {name=l54 lab=VPG}
C {lab_pin.sym} 860 200 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 940 0 0 0 {name=l56 lab=VPG}
C {lab_pin.sym} 980 -30 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 980 0 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 940 100 0 0 {name=l59 lab=VPG}
C {lab_pin.sym} 980 100 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 940 200 0 0 {name=l61 lab=VPG}
C {lab_pin.sym} 980 200 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 860 340 0 0 {name=l63 lab=VPC}
C {lab_pin.sym} 900 340 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 1100 0 0 0 {name=l65 lab=VPG}
C {lab_pin.sym} 1140 -30 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 1140 0 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1100 100 0 0 {name=l68 lab=VPG}
C {lab_pin.sym} 1140 100 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1100 200 0 0 {name=l70 lab=VPG}
C {lab_pin.sym} 1140 200 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l72 lab=VPG}
C {lab_pin.sym} 1260 -30 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1260 0 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 1220 100 0 0 {name=l75 lab=VPG}
C {lab_pin.sym} 1260 100 0 1 {name=l76 lab=VDD}
C {lab_pin.sym} 1220 200 0 0 {name=l77 lab=VPG}
C {lab_pin.sym} 1260 200 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 1140 340 0 0 {name=l79 lab=VPC}
C {lab_pin.sym} 1180 340 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l81 lab=VPG}
C {lab_pin.sym} 1420 -30 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 1420 0 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1380 100 0 0 {name=l84 lab=VPG}
C {lab_pin.sym} 1420 100 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1380 200 0 0 {name=l86 lab=VPG}
C {lab_pin.sym} 1420 200 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 1500 0 0 0 {name=l88 lab=VPG}
C {lab_pin.sym} 1540 -30 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1540 0 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 1500 100 0 0 {name=l91 lab=VPG}
C {lab_pin.sym} 1540 100 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} 1500 200 0 0 {name=l93 lab=VPG}
C {lab_pin.sym} 1540 200 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 1420 340 0 0 {name=l95 lab=VPC}
C {lab_pin.sym} 1460 340 0 1 {name=l96 lab=VDD}
C {lab_pin.sym} 1660 0 0 0 {name=l97 lab=VPG}
C {lab_pin.sym} 1700 -30 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 1700 0 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 1660 100 0 0 {name=l100 lab=VPG}
C {lab_pin.sym} 1700 100 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 1660 200 0 0 {name=l102 lab=VPG}
C {lab_pin.sym} 1700 200 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l104 lab=VPG}
C {lab_pin.sym} 1820 -30 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 1820 0 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 1780 100 0 0 {name=l107 lab=VPG}
C {lab_pin.sym} 1820 100 0 1 {name=l108 lab=VDD}
C {lab_pin.sym} 1780 200 0 0 {name=l109 lab=VPG}
C {lab_pin.sym} 1820 200 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} 1700 340 0 0 {name=l111 lab=VPC}
C {lab_pin.sym} 1740 340 0 1 {name=l112 lab=VDD}
C {lab_pin.sym} 1940 0 0 0 {name=l113 lab=VPG}
C {lab_pin.sym} 1980 -30 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 1980 0 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 1940 100 0 0 {name=l116 lab=VPG}
C {lab_pin.sym} 1980 100 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 1940 200 0 0 {name=l118 lab=VPG}
C {lab_pin.sym} 1980 200 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 2060 0 0 0 {name=l120 lab=VPG}
C {lab_pin.sym} 2100 -30 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 2100 0 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 2060 100 0 0 {name=l123 lab=VPG}
C {lab_pin.sym} 2100 100 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} 2060 200 0 0 {name=l125 lab=VPG}
C {lab_pin.sym} 2100 200 0 1 {name=l126 lab=VDD}
C {lab_pin.sym} 1980 340 0 0 {name=l127 lab=VPC}
C {lab_pin.sym} 2020 340 0 1 {name=l128 lab=VDD}
C {lab_pin.sym} 20 480 0 0 {name=l129 lab=sen_b}
C {lab_pin.sym} 60 480 0 1 {name=l130 lab=VDD}
C {lab_pin.sym} 280 480 0 0 {name=l131 lab=fast_off}
C {lab_pin.sym} 320 480 0 1 {name=l132 lab=VDD}
C {lab_pin.sym} 480 680 0 0 {name=l133 lab=chg_b}
C {lab_pin.sym} 520 680 0 1 {name=l134 lab=VDD}
C {lab_pin.sym} 780 680 0 0 {name=l135 lab=flip_b}
C {lab_pin.sym} 820 680 0 1 {name=l136 lab=VDD}
C {lab_pin.sym} 1060 680 0 0 {name=l137 lab=chg_d}
C {lab_pin.sym} 1100 680 0 1 {name=l138 lab=VDD}
C {lab_pin.sym} 1100 830 0 1 {name=l139 lab=VB2}
C {lab_pin.sym} 1060 800 0 0 {name=l140 lab=flip_d}
C {lab_pin.sym} 1100 800 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} -20 920 0 0 {name=l142 lab=a_ref}
C {lab_pin.sym} 20 950 0 1 {name=l143 lab=VB1}
C {lab_pin.sym} 20 920 0 1 {name=l144 lab=VSS}
C {lab_pin.sym} 120 920 0 0 {name=l145 lab=a_ref_b}
C {lab_pin.sym} 160 950 0 1 {name=l146 lab=VB1}
C {lab_pin.sym} 160 920 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 260 920 0 0 {name=l148 lab=RST}
C {lab_pin.sym} 300 950 0 1 {name=l149 lab=VB2}
C {lab_pin.sym} 300 920 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} 400 920 0 0 {name=l151 lab=sen_b}
C {lab_pin.sym} 440 950 0 1 {name=l152 lab=VB2}
C {lab_pin.sym} 440 920 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 920 1060 0 0 {name=l154 lab=b_park}
C {lab_pin.sym} 960 1090 0 1 {name=l155 lab=VB2}
C {lab_pin.sym} 960 1060 0 1 {name=l156 lab=VSS}
C {lab_pin.sym} 20 1390 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 20 1420 0 1 {name=l158 lab=VDD}
C {lab_pin.sym} 20 1550 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 20 1520 0 1 {name=l160 lab=VSS}
C {lab_pin.sym} 220 1390 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 220 1420 0 1 {name=l162 lab=VDD}
C {lab_pin.sym} 340 1390 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 340 1420 0 1 {name=l164 lab=VDD}
C {lab_pin.sym} 340 1540 0 1 {name=l165 lab=VSS}
C {lab_pin.sym} 340 1670 0 1 {name=l166 lab=VSS}
C {lab_pin.sym} 340 1640 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 580 1390 0 1 {name=l168 lab=VDD}
C {lab_pin.sym} 580 1420 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 580 1550 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 580 1520 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 740 1390 0 1 {name=l172 lab=VDD}
C {lab_pin.sym} 740 1420 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 740 1550 0 1 {name=l174 lab=VSS}
C {lab_pin.sym} 740 1520 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 940 1390 0 1 {name=l176 lab=VDD}
C {lab_pin.sym} 940 1420 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 940 1550 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 940 1520 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 1100 1390 0 1 {name=l180 lab=VDD}
C {lab_pin.sym} 1100 1420 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} 1100 1550 0 1 {name=l182 lab=VSS}
C {lab_pin.sym} 1100 1520 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 1340 1390 0 1 {name=l184 lab=VDD}
C {lab_pin.sym} 1340 1420 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 1340 1520 0 1 {name=l186 lab=VDD}
C {lab_pin.sym} 1340 1620 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 1340 1790 0 1 {name=l188 lab=VSS}
C {lab_pin.sym} 1340 1760 0 1 {name=l189 lab=VSS}
C {lab_pin.sym} 1460 1790 0 1 {name=l190 lab=VSS}
C {lab_pin.sym} 1460 1760 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 1580 1790 0 1 {name=l192 lab=VSS}
C {lab_pin.sym} 1580 1760 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 1860 1390 0 1 {name=l194 lab=VDD}
C {lab_pin.sym} 1860 1420 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 1860 1520 0 1 {name=l196 lab=VDD}
C {lab_pin.sym} 1860 1620 0 1 {name=l197 lab=VDD}
C {lab_pin.sym} 1860 1790 0 1 {name=l198 lab=VSS}
C {lab_pin.sym} 1860 1760 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 1980 1790 0 1 {name=l200 lab=VSS}
C {lab_pin.sym} 1980 1760 0 1 {name=l201 lab=VSS}
C {lab_pin.sym} 2100 1790 0 1 {name=l202 lab=VSS}
C {lab_pin.sym} 2100 1760 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 2340 1390 0 1 {name=l204 lab=VDD}
C {lab_pin.sym} 2340 1420 0 1 {name=l205 lab=VDD}
C {lab_pin.sym} 2340 1550 0 1 {name=l206 lab=VSS}
C {lab_pin.sym} 2340 1520 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 2500 1390 0 1 {name=l208 lab=VDD}
C {lab_pin.sym} 2500 1420 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} 2500 1550 0 1 {name=l210 lab=VSS}
C {lab_pin.sym} 2500 1520 0 1 {name=l211 lab=VSS}
C {lab_wire.sym} 2370 1460 0 0 {name=l212 lab=a_ref}
C {lab_wire.sym} 2500 1470 0 0 {name=l213 lab=a_ref_b}
C {lab_wire.sym} 1900 1810 0 0 {name=l214 lab=b_free}
C {lab_wire.sym} 1390 1810 0 0 {name=l215 lab=b_park}
C {lab_wire.sym} 20 50 0 0 {name=l216 lab=cell1_a1}
C {lab_wire.sym} 20 150 0 0 {name=l217 lab=cell1_a2}
C {lab_wire.sym} 140 50 0 0 {name=l218 lab=cell1_b1}
C {lab_wire.sym} 140 150 0 0 {name=l219 lab=cell1_b2}
C {lab_wire.sym} 100 250 0 0 {name=l220 lab=cell1_cas}
C {lab_wire.sym} 60 410 0 0 {name=l221 lab=cell1_out}
C {lab_wire.sym} 300 50 0 0 {name=l222 lab=cell2_a1}
C {lab_wire.sym} 300 150 0 0 {name=l223 lab=cell2_a2}
C {lab_wire.sym} 420 50 0 0 {name=l224 lab=cell2_b1}
C {lab_wire.sym} 420 150 0 0 {name=l225 lab=cell2_b2}
C {lab_wire.sym} 380 250 0 0 {name=l226 lab=cell2_cas}
C {lab_wire.sym} 580 50 0 0 {name=l227 lab=cell3_a1}
C {lab_wire.sym} 580 150 0 0 {name=l228 lab=cell3_a2}
C {lab_wire.sym} 700 50 0 0 {name=l229 lab=cell3_b1}
C {lab_wire.sym} 700 150 0 0 {name=l230 lab=cell3_b2}
C {lab_wire.sym} 660 250 0 0 {name=l231 lab=cell3_cas}
C {lab_wire.sym} 860 50 0 0 {name=l232 lab=cell4_a1}
C {lab_wire.sym} 860 150 0 0 {name=l233 lab=cell4_a2}
C {lab_wire.sym} 980 50 0 0 {name=l234 lab=cell4_b1}
C {lab_wire.sym} 980 150 0 0 {name=l235 lab=cell4_b2}
C {lab_wire.sym} 940 250 0 0 {name=l236 lab=cell4_cas}
C {lab_wire.sym} 1140 50 0 0 {name=l237 lab=cell5_a1}
C {lab_wire.sym} 1140 150 0 0 {name=l238 lab=cell5_a2}
C {lab_wire.sym} 1260 50 0 0 {name=l239 lab=cell5_b1}
C {lab_wire.sym} 1260 150 0 0 {name=l240 lab=cell5_b2}
C {lab_wire.sym} 1220 250 0 0 {name=l241 lab=cell5_cas}
C {lab_wire.sym} 1420 50 0 0 {name=l242 lab=cell6_a1}
C {lab_wire.sym} 1420 150 0 0 {name=l243 lab=cell6_a2}
C {lab_wire.sym} 1540 50 0 0 {name=l244 lab=cell6_b1}
C {lab_wire.sym} 1540 150 0 0 {name=l245 lab=cell6_b2}
C {lab_wire.sym} 1500 250 0 0 {name=l246 lab=cell6_cas}
C {lab_wire.sym} 1700 50 0 0 {name=l247 lab=cell7_a1}
C {lab_wire.sym} 1700 150 0 0 {name=l248 lab=cell7_a2}
C {lab_wire.sym} 1820 50 0 0 {name=l249 lab=cell7_b1}
C {lab_wire.sym} 1820 150 0 0 {name=l250 lab=cell7_b2}
C {lab_wire.sym} 1780 250 0 0 {name=l251 lab=cell7_cas}
C {lab_wire.sym} 1980 50 0 0 {name=l252 lab=cell8_a1}
C {lab_wire.sym} 1980 150 0 0 {name=l253 lab=cell8_a2}
C {lab_wire.sym} 2100 50 0 0 {name=l254 lab=cell8_b1}
C {lab_wire.sym} 2100 150 0 0 {name=l255 lab=cell8_b2}
C {lab_wire.sym} 2060 250 0 0 {name=l256 lab=cell8_cas}
C {lab_wire.sym} 610 1460 0 0 {name=l257 lab=chg_b}
C {lab_wire.sym} 780 1490 0 0 {name=l258 lab=chg_d}
C {lab_wire.sym} 760 390 0 0 {name=l259 lab=fast}
C {lab_wire.sym} 270 1470 0 0 {name=l260 lab=fast_off}
C {lab_wire.sym} 970 1460 0 0 {name=l261 lab=flip_b}
C {lab_wire.sym} 1100 1470 0 0 {name=l262 lab=flip_d}
C {lab_wire.sym} 1340 1470 0 0 {name=l263 lab=free_1}
C {lab_wire.sym} 1340 1570 0 0 {name=l264 lab=free_2}
C {lab_wire.sym} 1860 1470 0 0 {name=l265 lab=park_1}
C {lab_wire.sym} 1860 1570 0 0 {name=l266 lab=park_2}
C {lab_wire.sym} 1100 740 0 0 {name=l267 lab=park_mid}
C {lab_wire.sym} 520 870 0 0 {name=l268 lab=plate_a}
C {lab_wire.sym} 340 1590 0 0 {name=l269 lab=rng_mid}
C {lab_wire.sym} 860 1580 0 0 {name=l270 lab=sen_b}
C {lab_wire.sym} 670 630 0 0 {name=l271 lab=source}
N 460 1470 520 1470 {lab=CHG}
N 520 1420 520 1470 {lab=CHG}
N 520 1420 540 1420 {lab=CHG}
N 520 1470 520 1520 {lab=CHG}
N 520 1520 540 1520 {lab=CHG}
N 1740 1520 1740 1620 {lab=CMP}
N 1740 1520 1820 1520 {lab=CMP}
N 1740 1620 1740 1670 {lab=CMP}
N 1740 1670 1920 1670 {lab=CMP}
N 1920 1670 1920 1760 {lab=CMP}
N 1920 1760 1940 1760 {lab=CMP}
N 820 1470 880 1470 {lab=FLIP}
N 880 1360 880 1420 {lab=FLIP}
N 880 1360 1410 1360 {lab=FLIP}
N 880 1420 880 1470 {lab=FLIP}
N 880 1420 900 1420 {lab=FLIP}
N 880 1470 880 1520 {lab=FLIP}
N 880 1520 900 1520 {lab=FLIP}
N 1410 1360 1410 1420 {lab=FLIP}
N 1410 1420 1650 1420 {lab=FLIP}
N 1650 1420 1650 1690 {lab=FLIP}
N 1650 1420 1820 1420 {lab=FLIP}
N 1650 1690 1780 1690 {lab=FLIP}
N 1780 1690 1780 1760 {lab=FLIP}
N 1780 1760 1820 1760 {lab=FLIP}
N 600 950 600 960 {lab=PLB}
N 600 960 720 960 {lab=PLB}
N 720 950 720 960 {lab=PLB}
N 720 960 820 960 {lab=PLB}
N 820 710 820 960 {lab=PLB}
N 820 960 960 960 {lab=PLB}
N 960 960 960 1000 {lab=PLB}
N 960 1000 960 1030 {lab=PLB}
N 960 1000 1160 1000 {lab=PLB}
N 240 1600 280 1600 {lab=RNG}
N 280 1420 280 1600 {lab=RNG}
N 280 1420 300 1420 {lab=RNG}
N 280 1600 280 1640 {lab=RNG}
N 280 1640 300 1640 {lab=RNG}
N 1220 1390 1220 1420 {lab=RST}
N 1220 1420 1280 1420 {lab=RST}
N 1280 1420 1280 1760 {lab=RST}
N 1280 1420 1300 1420 {lab=RST}
N 1280 1760 1300 1760 {lab=RST}
N -100 1470 -40 1470 {lab=SEN}
N -40 1420 -40 1470 {lab=SEN}
N -40 1420 -20 1420 {lab=SEN}
N -40 1470 -40 1520 {lab=SEN}
N -40 1470 90 1470 {lab=SEN}
N -40 1520 -20 1520 {lab=SEN}
N 90 1420 90 1470 {lab=SEN}
N 90 1420 160 1420 {lab=SEN}
N 160 1420 160 1540 {lab=SEN}
N 160 1420 180 1420 {lab=SEN}
N 160 1540 300 1540 {lab=SEN}
N 2340 1450 2340 1460 {lab=a_ref}
N 2340 1460 2340 1490 {lab=a_ref}
N 2340 1460 2370 1460 {lab=a_ref}
N 2370 1460 2410 1460 {lab=a_ref}
N 2410 1420 2410 1460 {lab=a_ref}
N 2410 1420 2460 1420 {lab=a_ref}
N 2410 1460 2410 1520 {lab=a_ref}
N 2410 1520 2460 1520 {lab=a_ref}
N 2500 1450 2500 1470 {lab=a_ref_b}
N 2500 1470 2500 1490 {lab=a_ref_b}
N 1340 1650 1340 1710 {lab=b_free}
N 1340 1710 1340 1730 {lab=b_free}
N 1340 1710 1460 1710 {lab=b_free}
N 1460 1710 1460 1730 {lab=b_free}
N 1460 1710 1580 1710 {lab=b_free}
N 1580 1710 1580 1730 {lab=b_free}
N 1580 1710 1760 1710 {lab=b_free}
N 1760 1620 1760 1710 {lab=b_free}
N 1760 1620 1820 1620 {lab=b_free}
N 1760 1710 1760 1810 {lab=b_free}
N 1760 1810 1900 1810 {lab=b_free}
N 1900 1810 2040 1810 {lab=b_free}
N 2040 1760 2040 1810 {lab=b_free}
N 2040 1760 2060 1760 {lab=b_free}
N 1260 1620 1260 1810 {lab=b_park}
N 1260 1620 1300 1620 {lab=b_park}
N 1260 1810 1390 1810 {lab=b_park}
N 1390 1810 1520 1810 {lab=b_park}
N 1520 1760 1520 1810 {lab=b_park}
N 1520 1760 1540 1760 {lab=b_park}
N 1520 1810 1740 1810 {lab=b_park}
N 1740 1720 1740 1810 {lab=b_park}
N 1740 1720 1860 1720 {lab=b_park}
N 1860 1650 1860 1720 {lab=b_park}
N 1860 1650 1980 1650 {lab=b_park}
N 1860 1720 1860 1730 {lab=b_park}
N 1980 1650 1980 1710 {lab=b_park}
N 1980 1710 1980 1730 {lab=b_park}
N 1980 1710 2100 1710 {lab=b_park}
N 2100 1520 2100 1710 {lab=b_park}
N 2100 1520 2280 1520 {lab=b_park}
N 2100 1710 2100 1730 {lab=b_park}
N 2280 1420 2280 1520 {lab=b_park}
N 2280 1420 2300 1420 {lab=b_park}
N 2280 1520 2300 1520 {lab=b_park}
N 20 30 20 50 {lab=cell1_a1}
N 20 50 20 70 {lab=cell1_a1}
N 20 130 20 150 {lab=cell1_a2}
N 20 150 20 170 {lab=cell1_a2}
N 140 30 140 50 {lab=cell1_b1}
N 140 50 140 70 {lab=cell1_b1}
N 140 130 140 150 {lab=cell1_b2}
N 140 150 140 170 {lab=cell1_b2}
N 20 230 20 250 {lab=cell1_cas}
N 20 250 60 250 {lab=cell1_cas}
N 60 250 60 310 {lab=cell1_cas}
N 60 250 100 250 {lab=cell1_cas}
N 100 250 140 250 {lab=cell1_cas}
N 140 230 140 250 {lab=cell1_cas}
N 60 370 60 410 {lab=cell1_out}
N 60 410 60 450 {lab=cell1_out}
N 300 30 300 50 {lab=cell2_a1}
N 300 50 300 70 {lab=cell2_a1}
N 300 130 300 150 {lab=cell2_a2}
N 300 150 300 170 {lab=cell2_a2}
N 420 30 420 50 {lab=cell2_b1}
N 420 50 420 70 {lab=cell2_b1}
N 420 130 420 150 {lab=cell2_b2}
N 420 150 420 170 {lab=cell2_b2}
N 300 230 300 250 {lab=cell2_cas}
N 300 250 340 250 {lab=cell2_cas}
N 340 250 340 310 {lab=cell2_cas}
N 340 250 380 250 {lab=cell2_cas}
N 380 250 420 250 {lab=cell2_cas}
N 420 230 420 250 {lab=cell2_cas}
N 580 30 580 50 {lab=cell3_a1}
N 580 50 580 70 {lab=cell3_a1}
N 580 130 580 150 {lab=cell3_a2}
N 580 150 580 170 {lab=cell3_a2}
N 700 30 700 50 {lab=cell3_b1}
N 700 50 700 70 {lab=cell3_b1}
N 700 130 700 150 {lab=cell3_b2}
N 700 150 700 170 {lab=cell3_b2}
N 580 230 580 250 {lab=cell3_cas}
N 580 250 620 250 {lab=cell3_cas}
N 620 250 620 310 {lab=cell3_cas}
N 620 250 660 250 {lab=cell3_cas}
N 660 250 700 250 {lab=cell3_cas}
N 700 230 700 250 {lab=cell3_cas}
N 860 30 860 50 {lab=cell4_a1}
N 860 50 860 70 {lab=cell4_a1}
N 860 130 860 150 {lab=cell4_a2}
N 860 150 860 170 {lab=cell4_a2}
N 980 30 980 50 {lab=cell4_b1}
N 980 50 980 70 {lab=cell4_b1}
N 980 130 980 150 {lab=cell4_b2}
N 980 150 980 170 {lab=cell4_b2}
N 860 230 860 250 {lab=cell4_cas}
N 860 250 900 250 {lab=cell4_cas}
N 900 250 900 310 {lab=cell4_cas}
N 900 250 940 250 {lab=cell4_cas}
N 940 250 980 250 {lab=cell4_cas}
N 980 230 980 250 {lab=cell4_cas}
N 1140 30 1140 50 {lab=cell5_a1}
N 1140 50 1140 70 {lab=cell5_a1}
N 1140 130 1140 150 {lab=cell5_a2}
N 1140 150 1140 170 {lab=cell5_a2}
N 1260 30 1260 50 {lab=cell5_b1}
N 1260 50 1260 70 {lab=cell5_b1}
N 1260 130 1260 150 {lab=cell5_b2}
N 1260 150 1260 170 {lab=cell5_b2}
N 1140 230 1140 250 {lab=cell5_cas}
N 1140 250 1180 250 {lab=cell5_cas}
N 1180 250 1180 310 {lab=cell5_cas}
N 1180 250 1220 250 {lab=cell5_cas}
N 1220 250 1260 250 {lab=cell5_cas}
N 1260 230 1260 250 {lab=cell5_cas}
N 1420 30 1420 50 {lab=cell6_a1}
N 1420 50 1420 70 {lab=cell6_a1}
N 1420 130 1420 150 {lab=cell6_a2}
N 1420 150 1420 170 {lab=cell6_a2}
N 1540 30 1540 50 {lab=cell6_b1}
N 1540 50 1540 70 {lab=cell6_b1}
N 1540 130 1540 150 {lab=cell6_b2}
N 1540 150 1540 170 {lab=cell6_b2}
N 1420 230 1420 250 {lab=cell6_cas}
N 1420 250 1460 250 {lab=cell6_cas}
N 1460 250 1460 310 {lab=cell6_cas}
N 1460 250 1500 250 {lab=cell6_cas}
N 1500 250 1540 250 {lab=cell6_cas}
N 1540 230 1540 250 {lab=cell6_cas}
N 1700 30 1700 50 {lab=cell7_a1}
N 1700 50 1700 70 {lab=cell7_a1}
N 1700 130 1700 150 {lab=cell7_a2}
N 1700 150 1700 170 {lab=cell7_a2}
N 1820 30 1820 50 {lab=cell7_b1}
N 1820 50 1820 70 {lab=cell7_b1}
N 1820 130 1820 150 {lab=cell7_b2}
N 1820 150 1820 170 {lab=cell7_b2}
N 1700 230 1700 250 {lab=cell7_cas}
N 1700 250 1740 250 {lab=cell7_cas}
N 1740 250 1740 310 {lab=cell7_cas}
N 1740 250 1780 250 {lab=cell7_cas}
N 1780 250 1820 250 {lab=cell7_cas}
N 1820 230 1820 250 {lab=cell7_cas}
N 1980 30 1980 50 {lab=cell8_a1}
N 1980 50 1980 70 {lab=cell8_a1}
N 1980 130 1980 150 {lab=cell8_a2}
N 1980 150 1980 170 {lab=cell8_a2}
N 2100 30 2100 50 {lab=cell8_b1}
N 2100 50 2100 70 {lab=cell8_b1}
N 2100 130 2100 150 {lab=cell8_b2}
N 2100 150 2100 170 {lab=cell8_b2}
N 1980 230 1980 250 {lab=cell8_cas}
N 1980 250 2020 250 {lab=cell8_cas}
N 2020 250 2020 310 {lab=cell8_cas}
N 2020 250 2060 250 {lab=cell8_cas}
N 2060 250 2100 250 {lab=cell8_cas}
N 2100 230 2100 250 {lab=cell8_cas}
N 580 1450 580 1460 {lab=chg_b}
N 580 1460 580 1490 {lab=chg_b}
N 580 1460 610 1460 {lab=chg_b}
N 610 1460 650 1460 {lab=chg_b}
N 650 1420 650 1460 {lab=chg_b}
N 650 1420 700 1420 {lab=chg_b}
N 650 1460 650 1520 {lab=chg_b}
N 650 1520 700 1520 {lab=chg_b}
N 740 1450 830 1450 {lab=chg_d}
N 740 1490 780 1490 {lab=chg_d}
N 780 1490 830 1490 {lab=chg_d}
N 830 1450 830 1490 {lab=chg_d}
N 320 450 340 450 {lab=fast}
N 340 370 340 390 {lab=fast}
N 340 390 340 450 {lab=fast}
N 340 390 620 390 {lab=fast}
N 620 370 620 390 {lab=fast}
N 620 390 760 390 {lab=fast}
N 760 390 900 390 {lab=fast}
N 900 370 900 390 {lab=fast}
N 900 390 1180 390 {lab=fast}
N 1180 370 1180 390 {lab=fast}
N 1180 390 1460 390 {lab=fast}
N 1460 370 1460 390 {lab=fast}
N 1460 390 1740 390 {lab=fast}
N 1740 370 1740 390 {lab=fast}
N 1740 390 2020 390 {lab=fast}
N 2020 370 2020 390 {lab=fast}
N 220 1450 220 1470 {lab=fast_off}
N 220 1470 270 1470 {lab=fast_off}
N 270 1470 340 1470 {lab=fast_off}
N 340 1450 340 1470 {lab=fast_off}
N 340 1470 340 1510 {lab=fast_off}
N 940 1450 940 1460 {lab=flip_b}
N 940 1460 940 1490 {lab=flip_b}
N 940 1460 970 1460 {lab=flip_b}
N 970 1460 1010 1460 {lab=flip_b}
N 1010 1420 1010 1460 {lab=flip_b}
N 1010 1420 1060 1420 {lab=flip_b}
N 1010 1460 1010 1520 {lab=flip_b}
N 1010 1520 1060 1520 {lab=flip_b}
N 1100 1450 1100 1470 {lab=flip_d}
N 1100 1470 1100 1490 {lab=flip_d}
N 1340 1450 1340 1470 {lab=free_1}
N 1340 1470 1340 1490 {lab=free_1}
N 1340 1550 1340 1570 {lab=free_2}
N 1340 1570 1340 1590 {lab=free_2}
N 1860 1450 1860 1470 {lab=park_1}
N 1860 1470 1860 1490 {lab=park_1}
N 1860 1550 1860 1570 {lab=park_2}
N 1860 1570 1860 1590 {lab=park_2}
N 1100 710 1100 740 {lab=park_mid}
N 1100 740 1100 770 {lab=park_mid}
N 20 870 20 890 {lab=plate_a}
N 20 870 160 870 {lab=plate_a}
N 160 870 160 890 {lab=plate_a}
N 160 870 300 870 {lab=plate_a}
N 300 870 300 890 {lab=plate_a}
N 300 870 440 870 {lab=plate_a}
N 440 870 440 890 {lab=plate_a}
N 440 870 520 870 {lab=plate_a}
N 520 710 520 740 {lab=plate_a}
N 520 740 600 740 {lab=plate_a}
N 520 870 600 870 {lab=plate_a}
N 600 740 600 870 {lab=plate_a}
N 600 870 600 890 {lab=plate_a}
N 600 870 720 870 {lab=plate_a}
N 720 870 720 890 {lab=plate_a}
N 340 1570 340 1590 {lab=rng_mid}
N 340 1590 340 1610 {lab=rng_mid}
N 20 1450 20 1490 {lab=sen_b}
N 20 1490 130 1490 {lab=sen_b}
N 130 1490 130 1690 {lab=sen_b}
N 130 1690 490 1690 {lab=sen_b}
N 490 1580 490 1690 {lab=sen_b}
N 490 1580 860 1580 {lab=sen_b}
N 860 1580 1240 1580 {lab=sen_b}
N 1240 1580 1240 1830 {lab=sen_b}
N 1240 1580 1290 1580 {lab=sen_b}
N 1240 1830 1400 1830 {lab=sen_b}
N 1290 1520 1290 1580 {lab=sen_b}
N 1290 1520 1300 1520 {lab=sen_b}
N 1400 1760 1400 1830 {lab=sen_b}
N 1400 1760 1420 1760 {lab=sen_b}
N 60 510 60 540 {lab=source}
N 60 540 320 540 {lab=source}
N 320 510 320 540 {lab=source}
N 320 540 520 540 {lab=source}
N 520 540 520 630 {lab=source}
N 520 630 520 650 {lab=source}
N 520 630 670 630 {lab=source}
N 670 630 820 630 {lab=source}
N 820 630 820 650 {lab=source}
N 820 630 1100 630 {lab=source}
N 1100 630 1100 650 {lab=source}

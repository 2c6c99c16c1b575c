* =============================================================================
* guard_core.spice - frozen oscillator core for the simulator tests
* =============================================================================
* osc_core, cap_array and osc_trim as netlisted at commit a3b1658, with the
* 18.5 um base capacitor. The PSP103 stop was found on this circuit, so the
* guard tests keep it while the design moves on.
.subckt osc_core RNG TNODE CLKI VPG VPC VDD VSS
*.PININFO RNG:I TNODE:B CLKI:O VPG:I VPC:I VDD:B VSS:B
XMrp RNGB RNG VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMri RNGB RNG VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMb1m pb1 VPG VDD VDD sg13_lv_pmos w=2u l=8u ng=1 m=1
XMb1c VNG VPC pb1 VDD sg13_lv_pmos w=2u l=2u ng=1 m=1
XMb1n VNG VNC nb1 VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
XMb1g nb1 VNG VSS VSS sg13_lv_nmos w=1u l=8u ng=1 m=1
XMb2m pb2 VPG VDD VDD sg13_lv_pmos w=2u l=8u ng=1 m=1
XMb2c VNC VPC pb2 VDD sg13_lv_pmos w=2u l=2u ng=1 m=1
XMb2d VNC VNC VSS VSS sg13_lv_nmos w=0.3u l=20u ng=1 m=1
XMgp1 VPGR RNGB VPG VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMgp2 VPG RNG VPGR VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMgp3 VPGR RNG VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMgn1 VNG RNG VNGR VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMgn2 VNGR RNGB VNG VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMgn3 VNGR RNGB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMpm0 pc0 VPG VDD VDD sg13_lv_pmos w=2u l=8u ng=1 m=1
XMpc0 PSRC VPC pc0 VDD sg13_lv_pmos w=2u l=2u ng=1 m=1
XMpm1 pc1 VPGR VDD VDD sg13_lv_pmos w=2u l=8u ng=1 m=1
XMpc1 PSRC VPC pc1 VDD sg13_lv_pmos w=2u l=2u ng=1 m=1
XMpm2 pc2 VPGR VDD VDD sg13_lv_pmos w=2u l=8u ng=1 m=1
XMpc2 PSRC VPC pc2 VDD sg13_lv_pmos w=2u l=2u ng=1 m=1
XMpm3 pc3 VPGR VDD VDD sg13_lv_pmos w=2u l=8u ng=1 m=1
XMpc3 PSRC VPC pc3 VDD sg13_lv_pmos w=2u l=2u ng=1 m=1
XMpm4 pc4 VPGR VDD VDD sg13_lv_pmos w=2u l=8u ng=1 m=1
XMpc4 PSRC VPC pc4 VDD sg13_lv_pmos w=2u l=2u ng=1 m=1
XMpm5 pc5 VPGR VDD VDD sg13_lv_pmos w=2u l=8u ng=1 m=1
XMpc5 PSRC VPC pc5 VDD sg13_lv_pmos w=2u l=2u ng=1 m=1
XMpm6 pc6 VPGR VDD VDD sg13_lv_pmos w=2u l=8u ng=1 m=1
XMpc6 PSRC VPC pc6 VDD sg13_lv_pmos w=2u l=2u ng=1 m=1
XMpm7 pc7 VPGR VDD VDD sg13_lv_pmos w=2u l=8u ng=1 m=1
XMpc7 PSRC VPC pc7 VDD sg13_lv_pmos w=2u l=2u ng=1 m=1
XMpm8 pc8 VPGR VDD VDD sg13_lv_pmos w=2u l=8u ng=1 m=1
XMpc8 PSRC VPC pc8 VDD sg13_lv_pmos w=2u l=2u ng=1 m=1
XMnc0 NSNK VNC nc0 VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
XMnm0 nc0 VNG VSS VSS sg13_lv_nmos w=1u l=8u ng=1 m=1
XMnc1 NSNK VNC nc1 VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
XMnm1 nc1 VNGR VSS VSS sg13_lv_nmos w=1u l=8u ng=1 m=1
XMnc2 NSNK VNC nc2 VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
XMnm2 nc2 VNGR VSS VSS sg13_lv_nmos w=1u l=8u ng=1 m=1
XMnc3 NSNK VNC nc3 VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
XMnm3 nc3 VNGR VSS VSS sg13_lv_nmos w=1u l=8u ng=1 m=1
XMnc4 NSNK VNC nc4 VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
XMnm4 nc4 VNGR VSS VSS sg13_lv_nmos w=1u l=8u ng=1 m=1
XMnc5 NSNK VNC nc5 VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
XMnm5 nc5 VNGR VSS VSS sg13_lv_nmos w=1u l=8u ng=1 m=1
XMnc6 NSNK VNC nc6 VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
XMnm6 nc6 VNGR VSS VSS sg13_lv_nmos w=1u l=8u ng=1 m=1
XMnc7 NSNK VNC nc7 VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
XMnm7 nc7 VNGR VSS VSS sg13_lv_nmos w=1u l=8u ng=1 m=1
XMnc8 NSNK VNC nc8 VSS sg13_lv_nmos w=1u l=2u ng=1 m=1
XMnm8 nc8 VNGR VSS VSS sg13_lv_nmos w=1u l=8u ng=1 m=1
XMsp TNODE DIS PSRC VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMsn TNODE DIS NSNK VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMpp PSRC DIS PPARK VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMdp PPARK PPARK VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1 m=1
XMdn NPARK NPARK VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1
XMpn NSNK DIS NPARK VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMhl H VPG VDD VDD sg13_lv_pmos w=2u l=2u ng=1 m=1
XMhi H TNODE VSS VSS sg13_lv_nmos w=0.15u l=60u ng=1 m=1
XMll L VPG VDD VDD sg13_lv_pmos w=2u l=2u ng=1 m=1
XMli L TNODE VSS VSS sg13_lv_nmos w=0.15u l=8u ng=1 m=1
XMlip LB L VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 m=1
XMlin LB L VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMq1p Q H VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 m=1
XMq2p Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMq1n Q H nq1 VSS sg13_lv_nmos w=0.15u l=1u ng=1 m=1
XMq2n nq1 QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMr1p QB LB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMr2p QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMr1n QB LB nr1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMr2n nr1 Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMd1p DIS QB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMd1n DIS QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMd2p CLKI QB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMd2n CLKI QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XCbase TNODE VSS cap_cmim w=18.5e-6 l=18.5e-6 m=1
.ends
.subckt cap_array TNODE TRIM8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
* bit 8: 256 units
XMsw8 BOT8 TRIM8 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMkp8 BOT8 TRIM8 TNODE VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XC8_0 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_1 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_2 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_3 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_4 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_5 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_6 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_7 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_8 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_9 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_10 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_11 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_12 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_13 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_14 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_15 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_16 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_17 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_18 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_19 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_20 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_21 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_22 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_23 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_24 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_25 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_26 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_27 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_28 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_29 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_30 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_31 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_32 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_33 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_34 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_35 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_36 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_37 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_38 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_39 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_40 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_41 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_42 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_43 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_44 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_45 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_46 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_47 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_48 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_49 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_50 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_51 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_52 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_53 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_54 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_55 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_56 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_57 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_58 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_59 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_60 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_61 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_62 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_63 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_64 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_65 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_66 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_67 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_68 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_69 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_70 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_71 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_72 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_73 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_74 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_75 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_76 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_77 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_78 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_79 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_80 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_81 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_82 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_83 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_84 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_85 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_86 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_87 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_88 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_89 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_90 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_91 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_92 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_93 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_94 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_95 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_96 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_97 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_98 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_99 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_100 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_101 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_102 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_103 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_104 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_105 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_106 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_107 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_108 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_109 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_110 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_111 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_112 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_113 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_114 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_115 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_116 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_117 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_118 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_119 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_120 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_121 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_122 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_123 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_124 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_125 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_126 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_127 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_128 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_129 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_130 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_131 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_132 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_133 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_134 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_135 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_136 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_137 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_138 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_139 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_140 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_141 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_142 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_143 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_144 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_145 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_146 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_147 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_148 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_149 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_150 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_151 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_152 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_153 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_154 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_155 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_156 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_157 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_158 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_159 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_160 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_161 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_162 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_163 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_164 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_165 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_166 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_167 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_168 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_169 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_170 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_171 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_172 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_173 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_174 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_175 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_176 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_177 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_178 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_179 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_180 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_181 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_182 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_183 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_184 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_185 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_186 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_187 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_188 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_189 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_190 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_191 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_192 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_193 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_194 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_195 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_196 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_197 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_198 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_199 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_200 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_201 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_202 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_203 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_204 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_205 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_206 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_207 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_208 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_209 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_210 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_211 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_212 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_213 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_214 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_215 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_216 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_217 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_218 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_219 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_220 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_221 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_222 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_223 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_224 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_225 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_226 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_227 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_228 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_229 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_230 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_231 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_232 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_233 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_234 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_235 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_236 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_237 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_238 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_239 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_240 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_241 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_242 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_243 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_244 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_245 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_246 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_247 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_248 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_249 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_250 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_251 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_252 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_253 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_254 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_255 TNODE BOT8 cap_cmim w=1.3e-6 l=1.3e-6 m=1
* bit 7: 128 units
XMsw7 BOT7 TRIM7 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMkp7 BOT7 TRIM7 TNODE VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XC7_0 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_1 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_2 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_3 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_4 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_5 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_6 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_7 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_8 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_9 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_10 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_11 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_12 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_13 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_14 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_15 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_16 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_17 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_18 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_19 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_20 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_21 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_22 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_23 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_24 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_25 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_26 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_27 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_28 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_29 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_30 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_31 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_32 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_33 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_34 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_35 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_36 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_37 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_38 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_39 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_40 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_41 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_42 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_43 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_44 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_45 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_46 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_47 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_48 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_49 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_50 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_51 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_52 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_53 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_54 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_55 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_56 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_57 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_58 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_59 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_60 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_61 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_62 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_63 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_64 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_65 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_66 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_67 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_68 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_69 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_70 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_71 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_72 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_73 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_74 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_75 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_76 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_77 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_78 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_79 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_80 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_81 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_82 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_83 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_84 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_85 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_86 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_87 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_88 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_89 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_90 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_91 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_92 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_93 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_94 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_95 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_96 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_97 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_98 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_99 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_100 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_101 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_102 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_103 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_104 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_105 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_106 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_107 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_108 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_109 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_110 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_111 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_112 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_113 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_114 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_115 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_116 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_117 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_118 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_119 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_120 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_121 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_122 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_123 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_124 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_125 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_126 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_127 TNODE BOT7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
* bit 6: 64 units
XMsw6 BOT6 TRIM6 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMkp6 BOT6 TRIM6 TNODE VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XC6_0 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_1 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_2 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_3 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_4 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_5 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_6 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_7 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_8 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_9 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_10 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_11 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_12 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_13 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_14 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_15 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_16 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_17 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_18 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_19 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_20 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_21 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_22 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_23 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_24 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_25 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_26 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_27 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_28 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_29 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_30 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_31 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_32 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_33 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_34 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_35 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_36 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_37 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_38 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_39 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_40 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_41 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_42 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_43 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_44 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_45 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_46 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_47 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_48 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_49 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_50 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_51 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_52 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_53 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_54 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_55 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_56 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_57 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_58 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_59 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_60 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_61 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_62 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_63 TNODE BOT6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
* bit 5: 32 units
XMsw5 BOT5 TRIM5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMkp5 BOT5 TRIM5 TNODE VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XC5_0 TNODE BOT5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_1 TNODE BOT5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_2 TNODE BOT5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_3 TNODE BOT5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_4 TNODE BOT5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_5 TNODE BOT5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_6 TNODE BOT5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_7 TNODE BOT5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_8 TNODE BOT5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_9 TNODE BOT5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_10 TNODE BOT5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_11 TNODE BOT5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_12 TNODE BOT5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_13 TNODE BOT5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_14 TNODE BOT5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_15 TNODE BOT5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_16 TNODE BOT5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_17 TNODE BOT5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_18 TNODE BOT5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_19 TNODE BOT5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_20 TNODE BOT5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_21 TNODE BOT5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_22 TNODE BOT5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_23 TNODE BOT5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_24 TNODE BOT5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_25 TNODE BOT5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_26 TNODE BOT5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_27 TNODE BOT5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_28 TNODE BOT5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_29 TNODE BOT5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_30 TNODE BOT5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_31 TNODE BOT5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
* bit 4: 16 units
XMsw4 BOT4 TRIM4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMkp4 BOT4 TRIM4 TNODE VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XC4_0 TNODE BOT4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC4_1 TNODE BOT4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC4_2 TNODE BOT4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC4_3 TNODE BOT4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC4_4 TNODE BOT4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC4_5 TNODE BOT4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC4_6 TNODE BOT4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC4_7 TNODE BOT4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC4_8 TNODE BOT4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC4_9 TNODE BOT4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC4_10 TNODE BOT4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC4_11 TNODE BOT4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC4_12 TNODE BOT4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC4_13 TNODE BOT4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC4_14 TNODE BOT4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC4_15 TNODE BOT4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
* bit 3: 8 units
XMsw3 BOT3 TRIM3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMkp3 BOT3 TRIM3 TNODE VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XC3_0 TNODE BOT3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC3_1 TNODE BOT3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC3_2 TNODE BOT3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC3_3 TNODE BOT3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC3_4 TNODE BOT3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC3_5 TNODE BOT3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC3_6 TNODE BOT3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC3_7 TNODE BOT3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
* bit 2: 4 units
XMsw2 BOT2 TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMkp2 BOT2 TRIM2 TNODE VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XC2_0 TNODE BOT2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC2_1 TNODE BOT2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC2_2 TNODE BOT2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC2_3 TNODE BOT2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
* bit 1: 2 units
XMsw1 BOT1 TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMkp1 BOT1 TRIM1 TNODE VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XC1_0 TNODE BOT1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC1_1 TNODE BOT1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
* bit 0: 1 units
XMsw0 BOT0 TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMkp0 BOT0 TRIM0 TNODE VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XC0_0 TNODE BOT0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
.ends cap_array
.subckt osc_trim RNG TRIM8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CLKI VPG VPC VDD VSS
Xcore  RNG TNODE CLKI VPG VPC VDD VSS osc_core
Xarray TNODE TRIM8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS cap_array
.ends osc_trim

* =============================================================================
* cap_array.spice - 9-bit binary trim array, typed out by
* scripts/cap_array.py; edit the script, not this file
* =============================================================================
.subckt cap_array TNODE TRIM8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS
* bit 8: 256 units in 8 segments
XMsw8_0 BOT8_0 TRIM8 VSS VSS sg13_hv_nmos w=0.15u l=0.45u ng=1 m=1
XMkp8_0 BOT8_0 TRIM8 TNODE VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XC8_0_0 TNODE BOT8_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_0_1 TNODE BOT8_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_0_2 TNODE BOT8_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_0_3 TNODE BOT8_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_0_4 TNODE BOT8_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_0_5 TNODE BOT8_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_0_6 TNODE BOT8_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_0_7 TNODE BOT8_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_0_8 TNODE BOT8_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_0_9 TNODE BOT8_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_0_10 TNODE BOT8_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_0_11 TNODE BOT8_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_0_12 TNODE BOT8_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_0_13 TNODE BOT8_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_0_14 TNODE BOT8_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_0_15 TNODE BOT8_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_0_16 TNODE BOT8_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_0_17 TNODE BOT8_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_0_18 TNODE BOT8_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_0_19 TNODE BOT8_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_0_20 TNODE BOT8_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_0_21 TNODE BOT8_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_0_22 TNODE BOT8_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_0_23 TNODE BOT8_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_0_24 TNODE BOT8_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_0_25 TNODE BOT8_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_0_26 TNODE BOT8_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_0_27 TNODE BOT8_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_0_28 TNODE BOT8_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_0_29 TNODE BOT8_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_0_30 TNODE BOT8_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_0_31 TNODE BOT8_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XMsw8_1 BOT8_1 TRIM8 VSS VSS sg13_hv_nmos w=0.15u l=0.45u ng=1 m=1
XMkp8_1 BOT8_1 TRIM8 TNODE VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XC8_1_0 TNODE BOT8_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_1_1 TNODE BOT8_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_1_2 TNODE BOT8_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_1_3 TNODE BOT8_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_1_4 TNODE BOT8_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_1_5 TNODE BOT8_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_1_6 TNODE BOT8_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_1_7 TNODE BOT8_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_1_8 TNODE BOT8_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_1_9 TNODE BOT8_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_1_10 TNODE BOT8_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_1_11 TNODE BOT8_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_1_12 TNODE BOT8_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_1_13 TNODE BOT8_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_1_14 TNODE BOT8_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_1_15 TNODE BOT8_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_1_16 TNODE BOT8_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_1_17 TNODE BOT8_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_1_18 TNODE BOT8_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_1_19 TNODE BOT8_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_1_20 TNODE BOT8_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_1_21 TNODE BOT8_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_1_22 TNODE BOT8_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_1_23 TNODE BOT8_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_1_24 TNODE BOT8_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_1_25 TNODE BOT8_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_1_26 TNODE BOT8_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_1_27 TNODE BOT8_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_1_28 TNODE BOT8_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_1_29 TNODE BOT8_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_1_30 TNODE BOT8_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_1_31 TNODE BOT8_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XMsw8_2 BOT8_2 TRIM8 VSS VSS sg13_hv_nmos w=0.15u l=0.45u ng=1 m=1
XMkp8_2 BOT8_2 TRIM8 TNODE VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XC8_2_0 TNODE BOT8_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_2_1 TNODE BOT8_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_2_2 TNODE BOT8_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_2_3 TNODE BOT8_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_2_4 TNODE BOT8_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_2_5 TNODE BOT8_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_2_6 TNODE BOT8_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_2_7 TNODE BOT8_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_2_8 TNODE BOT8_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_2_9 TNODE BOT8_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_2_10 TNODE BOT8_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_2_11 TNODE BOT8_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_2_12 TNODE BOT8_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_2_13 TNODE BOT8_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_2_14 TNODE BOT8_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_2_15 TNODE BOT8_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_2_16 TNODE BOT8_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_2_17 TNODE BOT8_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_2_18 TNODE BOT8_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_2_19 TNODE BOT8_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_2_20 TNODE BOT8_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_2_21 TNODE BOT8_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_2_22 TNODE BOT8_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_2_23 TNODE BOT8_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_2_24 TNODE BOT8_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_2_25 TNODE BOT8_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_2_26 TNODE BOT8_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_2_27 TNODE BOT8_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_2_28 TNODE BOT8_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_2_29 TNODE BOT8_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_2_30 TNODE BOT8_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_2_31 TNODE BOT8_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XMsw8_3 BOT8_3 TRIM8 VSS VSS sg13_hv_nmos w=0.15u l=0.45u ng=1 m=1
XMkp8_3 BOT8_3 TRIM8 TNODE VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XC8_3_0 TNODE BOT8_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_3_1 TNODE BOT8_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_3_2 TNODE BOT8_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_3_3 TNODE BOT8_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_3_4 TNODE BOT8_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_3_5 TNODE BOT8_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_3_6 TNODE BOT8_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_3_7 TNODE BOT8_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_3_8 TNODE BOT8_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_3_9 TNODE BOT8_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_3_10 TNODE BOT8_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_3_11 TNODE BOT8_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_3_12 TNODE BOT8_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_3_13 TNODE BOT8_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_3_14 TNODE BOT8_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_3_15 TNODE BOT8_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_3_16 TNODE BOT8_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_3_17 TNODE BOT8_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_3_18 TNODE BOT8_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_3_19 TNODE BOT8_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_3_20 TNODE BOT8_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_3_21 TNODE BOT8_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_3_22 TNODE BOT8_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_3_23 TNODE BOT8_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_3_24 TNODE BOT8_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_3_25 TNODE BOT8_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_3_26 TNODE BOT8_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_3_27 TNODE BOT8_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_3_28 TNODE BOT8_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_3_29 TNODE BOT8_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_3_30 TNODE BOT8_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_3_31 TNODE BOT8_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XMsw8_4 BOT8_4 TRIM8 VSS VSS sg13_hv_nmos w=0.15u l=0.45u ng=1 m=1
XMkp8_4 BOT8_4 TRIM8 TNODE VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XC8_4_0 TNODE BOT8_4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_4_1 TNODE BOT8_4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_4_2 TNODE BOT8_4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_4_3 TNODE BOT8_4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_4_4 TNODE BOT8_4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_4_5 TNODE BOT8_4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_4_6 TNODE BOT8_4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_4_7 TNODE BOT8_4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_4_8 TNODE BOT8_4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_4_9 TNODE BOT8_4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_4_10 TNODE BOT8_4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_4_11 TNODE BOT8_4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_4_12 TNODE BOT8_4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_4_13 TNODE BOT8_4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_4_14 TNODE BOT8_4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_4_15 TNODE BOT8_4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_4_16 TNODE BOT8_4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_4_17 TNODE BOT8_4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_4_18 TNODE BOT8_4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_4_19 TNODE BOT8_4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_4_20 TNODE BOT8_4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_4_21 TNODE BOT8_4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_4_22 TNODE BOT8_4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_4_23 TNODE BOT8_4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_4_24 TNODE BOT8_4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_4_25 TNODE BOT8_4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_4_26 TNODE BOT8_4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_4_27 TNODE BOT8_4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_4_28 TNODE BOT8_4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_4_29 TNODE BOT8_4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_4_30 TNODE BOT8_4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_4_31 TNODE BOT8_4 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XMsw8_5 BOT8_5 TRIM8 VSS VSS sg13_hv_nmos w=0.15u l=0.45u ng=1 m=1
XMkp8_5 BOT8_5 TRIM8 TNODE VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XC8_5_0 TNODE BOT8_5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_5_1 TNODE BOT8_5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_5_2 TNODE BOT8_5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_5_3 TNODE BOT8_5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_5_4 TNODE BOT8_5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_5_5 TNODE BOT8_5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_5_6 TNODE BOT8_5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_5_7 TNODE BOT8_5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_5_8 TNODE BOT8_5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_5_9 TNODE BOT8_5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_5_10 TNODE BOT8_5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_5_11 TNODE BOT8_5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_5_12 TNODE BOT8_5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_5_13 TNODE BOT8_5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_5_14 TNODE BOT8_5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_5_15 TNODE BOT8_5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_5_16 TNODE BOT8_5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_5_17 TNODE BOT8_5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_5_18 TNODE BOT8_5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_5_19 TNODE BOT8_5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_5_20 TNODE BOT8_5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_5_21 TNODE BOT8_5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_5_22 TNODE BOT8_5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_5_23 TNODE BOT8_5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_5_24 TNODE BOT8_5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_5_25 TNODE BOT8_5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_5_26 TNODE BOT8_5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_5_27 TNODE BOT8_5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_5_28 TNODE BOT8_5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_5_29 TNODE BOT8_5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_5_30 TNODE BOT8_5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_5_31 TNODE BOT8_5 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XMsw8_6 BOT8_6 TRIM8 VSS VSS sg13_hv_nmos w=0.15u l=0.45u ng=1 m=1
XMkp8_6 BOT8_6 TRIM8 TNODE VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XC8_6_0 TNODE BOT8_6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_6_1 TNODE BOT8_6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_6_2 TNODE BOT8_6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_6_3 TNODE BOT8_6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_6_4 TNODE BOT8_6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_6_5 TNODE BOT8_6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_6_6 TNODE BOT8_6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_6_7 TNODE BOT8_6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_6_8 TNODE BOT8_6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_6_9 TNODE BOT8_6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_6_10 TNODE BOT8_6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_6_11 TNODE BOT8_6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_6_12 TNODE BOT8_6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_6_13 TNODE BOT8_6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_6_14 TNODE BOT8_6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_6_15 TNODE BOT8_6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_6_16 TNODE BOT8_6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_6_17 TNODE BOT8_6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_6_18 TNODE BOT8_6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_6_19 TNODE BOT8_6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_6_20 TNODE BOT8_6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_6_21 TNODE BOT8_6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_6_22 TNODE BOT8_6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_6_23 TNODE BOT8_6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_6_24 TNODE BOT8_6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_6_25 TNODE BOT8_6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_6_26 TNODE BOT8_6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_6_27 TNODE BOT8_6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_6_28 TNODE BOT8_6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_6_29 TNODE BOT8_6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_6_30 TNODE BOT8_6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_6_31 TNODE BOT8_6 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XMsw8_7 BOT8_7 TRIM8 VSS VSS sg13_hv_nmos w=0.15u l=0.45u ng=1 m=1
XMkp8_7 BOT8_7 TRIM8 TNODE VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XC8_7_0 TNODE BOT8_7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_7_1 TNODE BOT8_7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_7_2 TNODE BOT8_7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_7_3 TNODE BOT8_7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_7_4 TNODE BOT8_7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_7_5 TNODE BOT8_7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_7_6 TNODE BOT8_7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_7_7 TNODE BOT8_7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_7_8 TNODE BOT8_7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_7_9 TNODE BOT8_7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_7_10 TNODE BOT8_7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_7_11 TNODE BOT8_7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_7_12 TNODE BOT8_7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_7_13 TNODE BOT8_7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_7_14 TNODE BOT8_7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_7_15 TNODE BOT8_7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_7_16 TNODE BOT8_7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_7_17 TNODE BOT8_7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_7_18 TNODE BOT8_7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_7_19 TNODE BOT8_7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_7_20 TNODE BOT8_7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_7_21 TNODE BOT8_7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_7_22 TNODE BOT8_7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_7_23 TNODE BOT8_7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_7_24 TNODE BOT8_7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_7_25 TNODE BOT8_7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_7_26 TNODE BOT8_7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_7_27 TNODE BOT8_7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_7_28 TNODE BOT8_7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_7_29 TNODE BOT8_7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_7_30 TNODE BOT8_7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC8_7_31 TNODE BOT8_7 cap_cmim w=1.3e-6 l=1.3e-6 m=1
* bit 7: 128 units in 4 segments
XMsw7_0 BOT7_0 TRIM7 VSS VSS sg13_hv_nmos w=0.15u l=0.45u ng=1 m=1
XMkp7_0 BOT7_0 TRIM7 TNODE VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XC7_0_0 TNODE BOT7_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_0_1 TNODE BOT7_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_0_2 TNODE BOT7_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_0_3 TNODE BOT7_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_0_4 TNODE BOT7_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_0_5 TNODE BOT7_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_0_6 TNODE BOT7_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_0_7 TNODE BOT7_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_0_8 TNODE BOT7_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_0_9 TNODE BOT7_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_0_10 TNODE BOT7_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_0_11 TNODE BOT7_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_0_12 TNODE BOT7_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_0_13 TNODE BOT7_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_0_14 TNODE BOT7_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_0_15 TNODE BOT7_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_0_16 TNODE BOT7_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_0_17 TNODE BOT7_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_0_18 TNODE BOT7_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_0_19 TNODE BOT7_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_0_20 TNODE BOT7_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_0_21 TNODE BOT7_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_0_22 TNODE BOT7_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_0_23 TNODE BOT7_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_0_24 TNODE BOT7_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_0_25 TNODE BOT7_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_0_26 TNODE BOT7_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_0_27 TNODE BOT7_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_0_28 TNODE BOT7_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_0_29 TNODE BOT7_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_0_30 TNODE BOT7_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_0_31 TNODE BOT7_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XMsw7_1 BOT7_1 TRIM7 VSS VSS sg13_hv_nmos w=0.15u l=0.45u ng=1 m=1
XMkp7_1 BOT7_1 TRIM7 TNODE VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XC7_1_0 TNODE BOT7_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_1_1 TNODE BOT7_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_1_2 TNODE BOT7_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_1_3 TNODE BOT7_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_1_4 TNODE BOT7_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_1_5 TNODE BOT7_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_1_6 TNODE BOT7_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_1_7 TNODE BOT7_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_1_8 TNODE BOT7_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_1_9 TNODE BOT7_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_1_10 TNODE BOT7_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_1_11 TNODE BOT7_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_1_12 TNODE BOT7_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_1_13 TNODE BOT7_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_1_14 TNODE BOT7_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_1_15 TNODE BOT7_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_1_16 TNODE BOT7_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_1_17 TNODE BOT7_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_1_18 TNODE BOT7_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_1_19 TNODE BOT7_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_1_20 TNODE BOT7_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_1_21 TNODE BOT7_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_1_22 TNODE BOT7_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_1_23 TNODE BOT7_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_1_24 TNODE BOT7_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_1_25 TNODE BOT7_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_1_26 TNODE BOT7_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_1_27 TNODE BOT7_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_1_28 TNODE BOT7_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_1_29 TNODE BOT7_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_1_30 TNODE BOT7_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_1_31 TNODE BOT7_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XMsw7_2 BOT7_2 TRIM7 VSS VSS sg13_hv_nmos w=0.15u l=0.45u ng=1 m=1
XMkp7_2 BOT7_2 TRIM7 TNODE VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XC7_2_0 TNODE BOT7_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_2_1 TNODE BOT7_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_2_2 TNODE BOT7_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_2_3 TNODE BOT7_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_2_4 TNODE BOT7_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_2_5 TNODE BOT7_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_2_6 TNODE BOT7_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_2_7 TNODE BOT7_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_2_8 TNODE BOT7_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_2_9 TNODE BOT7_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_2_10 TNODE BOT7_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_2_11 TNODE BOT7_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_2_12 TNODE BOT7_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_2_13 TNODE BOT7_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_2_14 TNODE BOT7_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_2_15 TNODE BOT7_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_2_16 TNODE BOT7_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_2_17 TNODE BOT7_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_2_18 TNODE BOT7_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_2_19 TNODE BOT7_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_2_20 TNODE BOT7_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_2_21 TNODE BOT7_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_2_22 TNODE BOT7_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_2_23 TNODE BOT7_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_2_24 TNODE BOT7_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_2_25 TNODE BOT7_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_2_26 TNODE BOT7_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_2_27 TNODE BOT7_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_2_28 TNODE BOT7_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_2_29 TNODE BOT7_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_2_30 TNODE BOT7_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_2_31 TNODE BOT7_2 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XMsw7_3 BOT7_3 TRIM7 VSS VSS sg13_hv_nmos w=0.15u l=0.45u ng=1 m=1
XMkp7_3 BOT7_3 TRIM7 TNODE VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XC7_3_0 TNODE BOT7_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_3_1 TNODE BOT7_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_3_2 TNODE BOT7_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_3_3 TNODE BOT7_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_3_4 TNODE BOT7_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_3_5 TNODE BOT7_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_3_6 TNODE BOT7_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_3_7 TNODE BOT7_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_3_8 TNODE BOT7_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_3_9 TNODE BOT7_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_3_10 TNODE BOT7_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_3_11 TNODE BOT7_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_3_12 TNODE BOT7_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_3_13 TNODE BOT7_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_3_14 TNODE BOT7_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_3_15 TNODE BOT7_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_3_16 TNODE BOT7_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_3_17 TNODE BOT7_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_3_18 TNODE BOT7_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_3_19 TNODE BOT7_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_3_20 TNODE BOT7_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_3_21 TNODE BOT7_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_3_22 TNODE BOT7_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_3_23 TNODE BOT7_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_3_24 TNODE BOT7_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_3_25 TNODE BOT7_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_3_26 TNODE BOT7_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_3_27 TNODE BOT7_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_3_28 TNODE BOT7_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_3_29 TNODE BOT7_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_3_30 TNODE BOT7_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC7_3_31 TNODE BOT7_3 cap_cmim w=1.3e-6 l=1.3e-6 m=1
* bit 6: 64 units in 2 segments
XMsw6_0 BOT6_0 TRIM6 VSS VSS sg13_hv_nmos w=0.15u l=0.45u ng=1 m=1
XMkp6_0 BOT6_0 TRIM6 TNODE VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XC6_0_0 TNODE BOT6_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_0_1 TNODE BOT6_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_0_2 TNODE BOT6_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_0_3 TNODE BOT6_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_0_4 TNODE BOT6_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_0_5 TNODE BOT6_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_0_6 TNODE BOT6_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_0_7 TNODE BOT6_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_0_8 TNODE BOT6_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_0_9 TNODE BOT6_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_0_10 TNODE BOT6_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_0_11 TNODE BOT6_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_0_12 TNODE BOT6_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_0_13 TNODE BOT6_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_0_14 TNODE BOT6_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_0_15 TNODE BOT6_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_0_16 TNODE BOT6_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_0_17 TNODE BOT6_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_0_18 TNODE BOT6_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_0_19 TNODE BOT6_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_0_20 TNODE BOT6_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_0_21 TNODE BOT6_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_0_22 TNODE BOT6_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_0_23 TNODE BOT6_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_0_24 TNODE BOT6_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_0_25 TNODE BOT6_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_0_26 TNODE BOT6_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_0_27 TNODE BOT6_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_0_28 TNODE BOT6_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_0_29 TNODE BOT6_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_0_30 TNODE BOT6_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_0_31 TNODE BOT6_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XMsw6_1 BOT6_1 TRIM6 VSS VSS sg13_hv_nmos w=0.15u l=0.45u ng=1 m=1
XMkp6_1 BOT6_1 TRIM6 TNODE VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XC6_1_0 TNODE BOT6_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_1_1 TNODE BOT6_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_1_2 TNODE BOT6_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_1_3 TNODE BOT6_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_1_4 TNODE BOT6_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_1_5 TNODE BOT6_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_1_6 TNODE BOT6_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_1_7 TNODE BOT6_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_1_8 TNODE BOT6_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_1_9 TNODE BOT6_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_1_10 TNODE BOT6_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_1_11 TNODE BOT6_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_1_12 TNODE BOT6_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_1_13 TNODE BOT6_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_1_14 TNODE BOT6_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_1_15 TNODE BOT6_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_1_16 TNODE BOT6_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_1_17 TNODE BOT6_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_1_18 TNODE BOT6_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_1_19 TNODE BOT6_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_1_20 TNODE BOT6_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_1_21 TNODE BOT6_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_1_22 TNODE BOT6_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_1_23 TNODE BOT6_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_1_24 TNODE BOT6_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_1_25 TNODE BOT6_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_1_26 TNODE BOT6_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_1_27 TNODE BOT6_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_1_28 TNODE BOT6_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_1_29 TNODE BOT6_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_1_30 TNODE BOT6_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC6_1_31 TNODE BOT6_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
* bit 5: 32 units in 1 segments
XMsw5_0 BOT5_0 TRIM5 VSS VSS sg13_hv_nmos w=0.15u l=0.45u ng=1 m=1
XMkp5_0 BOT5_0 TRIM5 TNODE VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XC5_0_0 TNODE BOT5_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_0_1 TNODE BOT5_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_0_2 TNODE BOT5_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_0_3 TNODE BOT5_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_0_4 TNODE BOT5_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_0_5 TNODE BOT5_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_0_6 TNODE BOT5_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_0_7 TNODE BOT5_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_0_8 TNODE BOT5_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_0_9 TNODE BOT5_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_0_10 TNODE BOT5_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_0_11 TNODE BOT5_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_0_12 TNODE BOT5_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_0_13 TNODE BOT5_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_0_14 TNODE BOT5_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_0_15 TNODE BOT5_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_0_16 TNODE BOT5_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_0_17 TNODE BOT5_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_0_18 TNODE BOT5_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_0_19 TNODE BOT5_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_0_20 TNODE BOT5_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_0_21 TNODE BOT5_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_0_22 TNODE BOT5_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_0_23 TNODE BOT5_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_0_24 TNODE BOT5_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_0_25 TNODE BOT5_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_0_26 TNODE BOT5_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_0_27 TNODE BOT5_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_0_28 TNODE BOT5_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_0_29 TNODE BOT5_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_0_30 TNODE BOT5_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC5_0_31 TNODE BOT5_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
* bit 4: 16 units in 2 segments
XMsw4_0 BOT4_0 TRIM4 VSS VSS sg13_hv_nmos w=0.15u l=0.45u ng=1 m=1
XMkp4_0 BOT4_0 TRIM4 TNODE VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XC4_0_0 TNODE BOT4_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC4_0_1 TNODE BOT4_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC4_0_2 TNODE BOT4_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC4_0_3 TNODE BOT4_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC4_0_4 TNODE BOT4_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC4_0_5 TNODE BOT4_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC4_0_6 TNODE BOT4_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC4_0_7 TNODE BOT4_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XMsw4_1 BOT4_1 TRIM4 VSS VSS sg13_hv_nmos w=0.15u l=0.45u ng=1 m=1
XMkp4_1 BOT4_1 TRIM4 TNODE VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XC4_1_0 TNODE BOT4_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC4_1_1 TNODE BOT4_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC4_1_2 TNODE BOT4_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC4_1_3 TNODE BOT4_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC4_1_4 TNODE BOT4_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC4_1_5 TNODE BOT4_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC4_1_6 TNODE BOT4_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC4_1_7 TNODE BOT4_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
* bit 3: 8 units in 2 segments
XMsw3_0 BOT3_0 TRIM3 VSS VSS sg13_hv_nmos w=0.15u l=0.45u ng=1 m=1
XMkp3_0 BOT3_0 TRIM3 TNODE VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XC3_0_0 TNODE BOT3_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC3_0_1 TNODE BOT3_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC3_0_2 TNODE BOT3_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC3_0_3 TNODE BOT3_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XMsw3_1 BOT3_1 TRIM3 VSS VSS sg13_hv_nmos w=0.15u l=0.45u ng=1 m=1
XMkp3_1 BOT3_1 TRIM3 TNODE VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XC3_1_0 TNODE BOT3_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC3_1_1 TNODE BOT3_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC3_1_2 TNODE BOT3_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC3_1_3 TNODE BOT3_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
* bit 2: 4 units in 2 segments
XMsw2_0 BOT2_0 TRIM2 VSS VSS sg13_hv_nmos w=0.15u l=0.45u ng=1 m=1
XMkp2_0 BOT2_0 TRIM2 TNODE VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XC2_0_0 TNODE BOT2_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC2_0_1 TNODE BOT2_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XMsw2_1 BOT2_1 TRIM2 VSS VSS sg13_hv_nmos w=0.15u l=0.45u ng=1 m=1
XMkp2_1 BOT2_1 TRIM2 TNODE VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XC2_1_0 TNODE BOT2_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XC2_1_1 TNODE BOT2_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
* bit 1: 2 units in 2 segments
XMsw1_0 BOT1_0 TRIM1 VSS VSS sg13_hv_nmos w=0.15u l=0.45u ng=1 m=1
XMkp1_0 BOT1_0 TRIM1 TNODE VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XC1_0_0 TNODE BOT1_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
XMsw1_1 BOT1_1 TRIM1 VSS VSS sg13_hv_nmos w=0.15u l=0.45u ng=1 m=1
XMkp1_1 BOT1_1 TRIM1 TNODE VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XC1_1_0 TNODE BOT1_1 cap_cmim w=1.3e-6 l=1.3e-6 m=1
* bit 0: 1 units in 1 segments
XMsw0_0 BOT0_0 TRIM0 VSS VSS sg13_hv_nmos w=0.15u l=0.45u ng=1 m=1
XMkp0_0 BOT0_0 TRIM0 TNODE VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XC0_0_0 TNODE BOT0_0 cap_cmim w=1.3e-6 l=1.3e-6 m=1
.ends cap_array

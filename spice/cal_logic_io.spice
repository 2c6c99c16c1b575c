* =============================================================================
* cal_logic_io.spice - calibration logic behind kit buffers and bridges
* =============================================================================
* The d_cosim model cal_logic_sim is defined by the deck that uses this cell.
* Bridge levels and thresholds follow .param vdd, so the deck must set it.

.subckt cal_logic_io EN RANGE CAL_REQ TWIN CLK DEC
+ TRIM8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ DONE SEN CHG FLIP CMP RST AZ STB VDD VSS

* -----------------------------------------------------------------------------
* Input buffers
* -----------------------------------------------------------------------------
xin_en      en_b     EN       VDD VSS sg13g2_buf_1
xin_range   range_b  RANGE    VDD VSS sg13g2_buf_1
xin_calreq  calreq_b CAL_REQ  VDD VSS sg13g2_buf_1
xin_twin    twin_b   TWIN     VDD VSS sg13g2_buf_1
xin_clk     clk_b    CLK      VDD VSS sg13g2_buf_1
xin_dec     dec_b    DEC      VDD VSS sg13g2_buf_1

* -----------------------------------------------------------------------------
* Logic
* -----------------------------------------------------------------------------
* Both vectors are listed most significant bit first.
ain  [%vd(en_b VSS) %vd(range_b VSS) %vd(calreq_b VSS) %vd(twin_b VSS)
+     %vd(clk_b VSS) %vd(dec_b VSS)]
+    [en_d range_d calreq_d twin_d clk_d dec_d] cal_logic_adc

alogic [en_d range_d calreq_d twin_d clk_d dec_d]
+      [trim8_d trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+       done_d sen_d chg_d flip_d cmp_d rst_d az_d stb_d] cal_logic_sim

aout [trim8_d trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d
+     done_d sen_d chg_d flip_d cmp_d rst_d az_d stb_d]
+    [%vd(trim8_a VSS) %vd(trim7_a VSS) %vd(trim6_a VSS) %vd(trim5_a VSS)
+     %vd(trim4_a VSS) %vd(trim3_a VSS) %vd(trim2_a VSS) %vd(trim1_a VSS)
+     %vd(trim0_a VSS) %vd(done_a VSS) %vd(sen_a VSS) %vd(chg_a VSS)
+     %vd(flip_a VSS) %vd(cmp_a VSS) %vd(rst_a VSS) %vd(az_a VSS)
+     %vd(stb_a VSS)] cal_logic_dac

* bridge levels
* The threshold sits at mid-supply and the high level at the supply, both
* from .param vdd, because a bridge cannot read its level from a node.
.model cal_logic_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1n fall_delay=1n
.model cal_logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=1n t_fall=1n

* -----------------------------------------------------------------------------
* Output buffers
* -----------------------------------------------------------------------------
xout_trim8  TRIM8    trim8_a  VDD VSS sg13g2_buf_1
xout_trim7  TRIM7    trim7_a  VDD VSS sg13g2_buf_1
xout_trim6  TRIM6    trim6_a  VDD VSS sg13g2_buf_1
xout_trim5  TRIM5    trim5_a  VDD VSS sg13g2_buf_1
xout_trim4  TRIM4    trim4_a  VDD VSS sg13g2_buf_1
xout_trim3  TRIM3    trim3_a  VDD VSS sg13g2_buf_1
xout_trim2  TRIM2    trim2_a  VDD VSS sg13g2_buf_1
xout_trim1  TRIM1    trim1_a  VDD VSS sg13g2_buf_1
xout_trim0  TRIM0    trim0_a  VDD VSS sg13g2_buf_1
xout_done   DONE     done_a   VDD VSS sg13g2_buf_1
xout_sen    SEN      sen_a    VDD VSS sg13g2_buf_1
xout_chg    CHG      chg_a    VDD VSS sg13g2_buf_1
xout_flip   FLIP     flip_a   VDD VSS sg13g2_buf_1
xout_cmp    CMP      cmp_a    VDD VSS sg13g2_buf_1
xout_rst    RST      rst_a    VDD VSS sg13g2_buf_1
xout_az     AZ       az_a     VDD VSS sg13g2_buf_1
xout_stb    STB      stb_a    VDD VSS sg13g2_buf_1

.ends cal_logic_io

* ----------------------------------------------------------------------------
* channel.sp  comwilk readout channel top level
* ----------------------------------------------------------------------------
* The conversion control runs as the d_cosim model wilkinson_logic, which
* the testbench defines with the path of the compiled library. The front
* end (afe) is included by the testbench too.

.subckt channel IN RANGE IBIAS CLK RST_N
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 VALID BUSY
+ VDDA VDDD VSS

Xafe IN IBIAS CLK_BUF L_RANGE L_PLATE_REL L_TRACK L_ARM L_DISCHARGE
+    L_HOLD_OFF_B L_RAMP_RST L_RAMP_EN L_COMP_EN COMP_OUT FOLLOW CSP_OUT HOLD
+    RAMP VDDA VDDD VSS afe

* ----------------------------------------------------------------------------
* Clock, inputs and comparator into the logic
* ----------------------------------------------------------------------------
Xclk_buf   CLK_BUF  CLK      VDDD VSS sg13g2_buf_2
Xrst_buf   RST_BUF  RST_N    VDDD VSS sg13g2_buf_1
Xrange_buf RANGE_IN RANGE    VDDD VSS sg13g2_buf_1
Xcomp_buf  COMP_BUF COMP_OUT VDDD VSS sg13g2_buf_1

Ato_logic [FOLLOW RANGE_IN COMP_BUF RST_BUF CLK_BUF]
+         [d_follow d_range d_comp d_rst_n d_clk] to_logic
.model to_logic adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
+ rise_delay=10p fall_delay=10p

* ----------------------------------------------------------------------------
* Conversion control
* ----------------------------------------------------------------------------
* Vector bits are listed most significant first. CODE, VALID and BUSY leave
* the channel as the logic drives them; only the controls of analog switches
* pass through kit buffers.
Alogic [d_follow d_range d_comp d_rst_n d_clk]
+ [d_plate_rel d_range_q d_track d_arm d_discharge d_hold_off_b d_ramp_rst
+  d_ramp_en d_comp_en d_busy d_valid
+  d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] wilkinson_logic

Afrom_logic
+ [d_plate_rel d_range_q d_track d_arm d_discharge d_hold_off_b d_ramp_rst
+  d_ramp_en d_comp_en d_busy d_valid
+  d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [L_PLATE_REL L_RANGE L_TRACK L_ARM L_DISCHARGE L_HOLD_OFF_B L_RAMP_RST
+  L_RAMP_EN L_COMP_EN BUSY VALID
+  CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0] from_logic
.model from_logic dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd}
+ t_rise=100p t_fall=100p

.ends channel

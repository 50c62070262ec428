* ----------------------------------------------------------------------------
* afe.sp  analog front end with its switch drivers
* ----------------------------------------------------------------------------

.subckt afe IN IBIAS CLK_BUF RANGE_L PLATE_REL_L TRACK_L ARM_L DISCHARGE_L HOLD_OFF_B_L
+ RAMP_RST_L RAMP_EN_L COMP_EN_L COMP_OUT FOLLOW CSP_OUT HOLD RAMP VDDA VDDD VSS

* ----------------------------------------------------------------------------
* Analog blocks
* ----------------------------------------------------------------------------
Xbias IBIAS VREF_IN VREF_PARK VREF_K IB_CSP IB_KRUM IB_PDH IB_RAMP IB_COMP
+     VDDA VSS bias
Xcsp  IN CSP_OUT RANGE_A RANGE_B PLATE_GND VREF_IN VREF_PARK VREF_K IB_CSP
+     IB_KRUM VDDA VSS csp
Xpdh  CSP_OUT HOLD FOLLOW TRACK_A ARM_A COMP_OUT DISCHARGE_A HOLD_OFF_B_A IB_PDH
+     VDDA VDDD VSS pdh
Xramp RAMP HOLD RAMP_RST_A RAMP_EN_A RAMP_EN_B IB_RAMP VDDA VSS ramp
Xcomp HOLD RAMP CLK_COMP AZ_A COMP_OUT IB_COMP VDDA VSS comparator

* wire load estimates
Cw_csp_out CSP_OUT   VSS 4f
Cw_hold    HOLD      VSS 6f
Cw_ramp    RAMP      VSS 6f
Cw_vref_in VREF_IN   VSS 5f
Cw_park    VREF_PARK VSS 5f
Cw_vref_k  VREF_K    VSS 5f
Cw_comp    COMP_OUT  VSS 3f
Cw_follow  FOLLOW    VSS 2f
Cw_clk_comp CLK_COMP VSS 3f

* ----------------------------------------------------------------------------
* Comparator clock
* ----------------------------------------------------------------------------
* The comparator evaluates while CLK_BUF is low. COMP_EN changes just after
* a rising edge of CLK_BUF, while the gate output is held low, so the gated
* clock carries no runt pulse.
Xclk_comp CLK_COMP CLK_BUF COMP_EN_L VDDD VSS sg13g2_nor2b_1

* ----------------------------------------------------------------------------
* Switch drivers
* ----------------------------------------------------------------------------
Xdrv_range     RANGE_A      RANGE_L      VDDD VSS sg13g2_buf_1
Xdrv_range_b   RANGE_B      RANGE_A      VDDD VSS sg13g2_inv_1
Xdrv_plate_gnd PLATE_GND    RANGE_B PLATE_REL_L VDDD VSS sg13g2_nand2_1
Xdrv_track     TRACK_A      TRACK_L      VDDD VSS sg13g2_buf_1
Xdrv_arm       ARM_A        ARM_L        VDDD VSS sg13g2_buf_1
Xdrv_discharge DISCHARGE_A  DISCHARGE_L  VDDD VSS sg13g2_buf_1
Xdrv_hold_off  HOLD_OFF_B_A HOLD_OFF_B_L VDDD VSS sg13g2_buf_1
Xdrv_ramp_rst  RAMP_RST_A   RAMP_RST_L   VDDD VSS sg13g2_buf_1
Xdrv_az        AZ_A         RAMP_RST_L   VDDD VSS sg13g2_buf_1
Xdrv_ramp_en   RAMP_EN_A    RAMP_EN_L    VDDD VSS sg13g2_buf_1
Xdrv_ramp_en_b RAMP_EN_B    RAMP_EN_A    VDDD VSS sg13g2_inv_1

.ends afe

* ----------------------------------------------------------------------------
* held_front.sp  front end driven through one hold cycle
* ----------------------------------------------------------------------------
* Included by the held-voltage benches, which set charge (e-) and
* range_level (0 high gain, 1 low gain).  The controls follow the channel:
* joint reset of HOLD and RAMP, 4 cycles of joint settling, the hit at
* 100 ns, and the output device turned off 12 cycles after the hit.

.param ileak = 0
.param qe    = 1.602176634e-19
.param width = 4n

* supplies, bias and clock
Vdda  VDDA 0 {vdd}
Vddd  VDDD 0 {vddd}
Ibias 0 IBIAS 1u
Rbias IBIAS 0 100meg
Vclk  CLK_SRC 0 pulse(0 {clock_on*vddd} 5n 200p 200p 4.8n 10n)
Rclk  CLK_SRC CLK 1k
Xclk_buf CLK_BUF CLK VDDD 0 sg13g2_buf_2

* controls
Vrange   RANGE_SRC 0 {range_level*vddd}
Rrange   RANGE_SRC RANGE_L 1k
Vhrst    HRST_SRC 0 pwl(0 {vddd} 20n {vddd} 20.2n 0)
Rhrst    HRST_SRC HOLD_RST_L 1k
Vhoff    HOFF_SRC 0 pwl(0 0 20n 0 20.2n {vddd} 215n {vddd} 215.2n 0)
Rhoff    HOFF_SRC HOLD_OFF_B_L 1k
Vrrst    RRST_SRC 0 pwl(0 {vddd} 60n {vddd} 60.2n 0)
Rrrst    RRST_SRC RAMP_RST_L 1k
Vren     RAMP_EN_L 0 0

* sensor
Csensor IN 0 100f
Ileak   0 IN {ileak}
Isensor IN 0 pwl(0 0 100n 0 {100n+0.2n} {charge*qe/width}
+                {100n+width} {charge*qe/width} {100n+width+0.2n} 0)

Xafe IN IBIAS CLK_BUF RANGE_L HOLD_RST_L HOLD_OFF_B_L RAMP_RST_L RAMP_EN_L
+    COMP_OUT CSP_OUT HOLD RAMP VDDA VDDD 0 afe
Ccomp_load COMP_OUT 0 2f

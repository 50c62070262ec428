* ----------------------------------------------------------------------------
* held_front.sp  front end driven through one hold cycle
* ----------------------------------------------------------------------------
* Included by the held-voltage benches, which set charge (e-), range_level
* (0 high gain, 1 low gain), clock_on and settle (cycles). The controls
* follow the channel's full ZERO and IDLE on the 10 ns grid, switching 1 ns
* after each clock edge as the logic does. The operating point is the end of
* a long discharge, so one discharge cycle stands for all of it.

.param ileak  = 0
.param qe     = 1.602176634e-19
.param width  = 4n
.param period = 10n
.param edge   = 6n
.param t_open = {edge + (1 + settle)*period}
.param t_idle = {t_open + 7*period}
.param t_hit  = {t_idle + 12*period}
.param t_wait = {t_hit + 5*period}
.param t_conv = {t_hit + 15*period}
.param t_end  = {t_conv + 1.5*period}
.csparam t_end = {t_end}

* ----------------------------------------------------------------------------
* Supplies, bias and clock
* ----------------------------------------------------------------------------
Vdda  VDDA 0 {vdd}
Vddd  VDDD 0 {vddd}
Ibias 0 IBIAS 1u
Rbias IBIAS 0 100meg
* A stopped clock also gets a one-second period: a pulse source of zero
* height still places a breakpoint at each edge, which made the recovery
* testbench take seven times as long for the same residuals.
Vclk  CLK_SRC 0 pulse(0 {clock_on*vddd} 5n 200p 200p 4.8n {10n + (1 - clock_on)*1})
Rclk  CLK_SRC CLK 1k
Xclk_buf CLK_BUF CLK VDDD 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------
* Discharge for one cycle, settle with RAMP joined, three ramp steps, four
* watch cycles, IDLE, then WAIT_PEAK from the detection and CONVERT. The
* comparator output turns the track sink off at the detection. Without the
* clock, ARM and COMP_EN stay low so that a static comparator state cannot
* hold the sink off.
Vrange   RANGE_SRC 0 {range_level*vddd}
Rrange   RANGE_SRC RANGE_L 1k
Vplate   PLATE_SRC 0 {vddd}
Rplate   PLATE_SRC PLATE_REL_L 1k
Vdis     DIS_SRC   0 pwl(0 {vddd} {edge + period} {vddd} {edge + period + 0.2n} 0)
Rdis     DIS_SRC   DISCHARGE_L 1k
Vrrst    RRST_SRC  0 pwl(0 {vddd} {t_open} {vddd} {t_open + 0.2n} 0)
Rrrst    RRST_SRC  RAMP_RST_L 1k
Vren     REN_SRC   0 pwl(0 0 {t_open} 0 {t_open + 0.2n} {vddd}
+                        {t_open + 3*period} {vddd} {t_open + 3*period + 0.2n} 0)
Rren     REN_SRC   RAMP_EN_L 1k
Vcen     CEN_SRC   0 pwl(0 0 {t_open} 0 {t_open + 0.2n} {clock_on*vddd})
Rcen     CEN_SRC   COMP_EN_L 1k
Vtrack   TRK_SRC   0 pwl(0 {vddd} {t_wait} {vddd} {t_wait + 0.2n} 0)
Rtrack   TRK_SRC   TRACK_L 1k
Varm     ARM_SRC   0 pwl(0 0 {t_idle} 0 {t_idle + 0.2n} {clock_on*vddd}
+                        {t_wait} {clock_on*vddd} {t_wait + 0.2n} 0)
Rarm     ARM_SRC   ARM_L 1k
Vhoff    HOFF_SRC  0 pwl(0 {vddd} {t_conv} {vddd} {t_conv + 0.2n} 0)
Rhoff    HOFF_SRC  HOLD_OFF_B_L 1k

* ----------------------------------------------------------------------------
* Sensor and front end
* ----------------------------------------------------------------------------
Csensor IN 0 100f
Ileak   0 IN {ileak}
Isensor IN 0 pwl(0 0 {t_hit} 0 {t_hit + 0.2n} {charge*qe/width}
+                {t_hit + width} {charge*qe/width} {t_hit + width + 0.2n} 0)

* The operating point starts its search from HOLD and RAMP near the CSP
* baseline; without it the search fails at the slow corner.
.nodeset v(hold)=0.44 v(ramp)=0.44

Xafe IN IBIAS CLK_BUF RANGE_L PLATE_REL_L TRACK_L ARM_L DISCHARGE_L HOLD_OFF_B_L
+    RAMP_RST_L RAMP_EN_L COMP_EN_L COMP_OUT FOLLOW CSP_OUT HOLD RAMP
+    VDDA VDDD 0 afe
Ccomp_load   COMP_OUT 0 2f
Cfollow_load FOLLOW   0 2f

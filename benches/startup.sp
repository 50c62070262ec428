comwilk start-up from zero supplies
* ----------------------------------------------------------------------------
* startup.sp  supplies and bias ramped from zero to the CSP baseline
* ----------------------------------------------------------------------------
* The baseline target is the operating point at full supply.  A run that
* has not settled by its end reports its length, which is past the limit.

.include $ROOT/analog/afe.sp

.param ramp_time   = 10u
.param range_level = 0
.param powered     = 0

Vdda  VDDA 0 pwl(0 {powered*vdd} {ramp_time} {vdd})
Vddd  VDDD 0 pwl(0 {powered*vddd} {ramp_time} {vddd})
Ibias 0 IBIAS pwl(0 {powered*1u} {ramp_time} 1u)
Rbias IBIAS 0 100meg

Vrange   RANGE_SRC 0 pwl(0 {powered*range_level*vddd} {ramp_time} {range_level*vddd})
Rrange   RANGE_SRC RANGE_L 1k
* The logic holds its reset state while the supplies come up: DISCHARGE,
* RAMP_RST, TRACK and HOLD_OFF_B high, so that HOLD and RAMP follow the CSP
* output rather than floating, and the low-gain plates grounded.
Vdis     DIS_SRC  0 pwl(0 {powered*vddd} {ramp_time} {vddd})
Rdis     DIS_SRC  DISCHARGE_L 1k
Vtrack   TRK_SRC  0 pwl(0 {powered*vddd} {ramp_time} {vddd})
Rtrack   TRK_SRC  TRACK_L 1k
Vhoff    HOFF_SRC 0 pwl(0 {powered*vddd} {ramp_time} {vddd})
Rhoff    HOFF_SRC HOLD_OFF_B_L 1k
Vrrst    RRST_SRC 0 pwl(0 {powered*vddd} {ramp_time} {vddd})
Rrrst    RRST_SRC RAMP_RST_L 1k
Rarm     ARM_L     0 1k
Rplate   PLATE_REL_L 0 1k
Rren     RAMP_EN_L 0 1k
Rcen     COMP_EN_L 0 1k
Rclk     CLK_BUF   0 1k

Csensor IN 0 100f

Xafe IN IBIAS CLK_BUF RANGE_L PLATE_REL_L TRACK_L ARM_L DISCHARGE_L HOLD_OFF_B_L
+    RAMP_RST_L RAMP_EN_L COMP_EN_L COMP_OUT FOLLOW CSP_OUT HOLD RAMP
+    VDDA VDDD 0 afe

* While the CSP output is still near 0.2 V, below the PDH input range,
* HOLD and FOLLOW cycle under the discharge sink. A 10 ns step limit
* carries the run through that at the slow corner.
.control
set num_threads=1
let lsb = 0.36 / 256
foreach level 0 1
  alterparam range_level = $level
  alterparam powered = 1
  reset
  op
  let target = v(csp_out)
  set target_v = "$&target"
  alterparam powered = 0
  reset
  tran 50n 220u 0 10n
  let error = abs(v(csp_out) - $target_v)
  let last = length(error) - 1
  let settle = 220
  if error[last] < 2 * lsb
    let index = last
    while index > 0
      if error[index] > 2 * lsb
        break
      end
      let index = index - 1
    end
    let settle = time[index] * 1e6
  end
  echo "diag range $level baseline_v: $target_v"
  echo "settle_us = $&settle"
  destroy all
end
.endc
.end

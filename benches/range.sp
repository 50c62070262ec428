comwilk range change of the front end after power-up
* ----------------------------------------------------------------------------
* range.sp  CSP settling after each range change, from power-up
* ----------------------------------------------------------------------------
* The controls follow the logic. Supplies and IBIAS ramp up in reset, which
* holds DISCHARGE, TRACK, HOLD_OFF_B and RAMP_RST high and the low-gain
* plates grounded, in high gain. Reset is held past the start-up of the
* front end, which takes over 200 us at ss, 1.08 V and 70 C, so that the
* front end has settled when reset is released. At t_release the plates are
* released and RANGE rises three cycles later, as the synchroniser passes
* it on. The other controls keep their reset levels, which are also those
* of the range settle, and RANGE falls again at t_back. Each change prints
* the time the CSP output takes to come within 1 LSB of its level at the
* end of that range.

.include $ROOT/analog/afe.sp
.options method=gear reltol=1e-3

.param t_ramp    = 10u
.param t_release = 400u
.param t_low     = {t_release + 30n}
.param t_back    = {t_release + 50u}
.param t_end     = {t_release + 100u}
.csparam t_low  = {t_low}
.csparam t_back = {t_back}
.csparam t_end  = {t_end}

* ----------------------------------------------------------------------------
* Supplies, bias and controls
* ----------------------------------------------------------------------------
Vdda  VDDA 0 pwl(0 0 {t_ramp} {vdd})
Vddd  VDDD 0 pwl(0 0 {t_ramp} {vddd})
Ibias 0 IBIAS pwl(0 0 {t_ramp} 1u)
Rbias IBIAS 0 100meg

Vrange   RANGE_SRC 0 pwl(0 0 {t_low} 0 {t_low + 0.2n} {vddd}
+                        {t_back} {vddd} {t_back + 0.2n} 0)
Rrange   RANGE_SRC RANGE_L 1k
Vplate   PLATE_SRC 0 pwl(0 0 {t_release} 0 {t_release + 0.2n} {vddd})
Rplate   PLATE_SRC PLATE_REL_L 1k
Vreset   RESET_SRC 0 pwl(0 0 {t_ramp} {vddd})
Rdis     RESET_SRC DISCHARGE_L 1k
Rtrack   RESET_SRC TRACK_L 1k
Rhoff    RESET_SRC HOLD_OFF_B_L 1k
Rrrst    RESET_SRC RAMP_RST_L 1k
Rarm     ARM_L     0 1k
Rren     RAMP_EN_L 0 1k
Rcen     COMP_EN_L 0 1k
Rclk     CLK_BUF   0 1k

* ----------------------------------------------------------------------------
* Sensor and front end
* ----------------------------------------------------------------------------
Csensor IN 0 100f

Xafe IN IBIAS CLK_BUF RANGE_L PLATE_REL_L TRACK_L ARM_L DISCHARGE_L HOLD_OFF_B_L
+    RAMP_RST_L RAMP_EN_L COMP_EN_L COMP_OUT FOLLOW CSP_OUT HOLD RAMP
+    VDDA VDDD 0 afe
Ccomp_load   COMP_OUT 0 2f
Cfollow_load FOLLOW   0 2f

.save v(csp_out)

* ----------------------------------------------------------------------------
* Settling after each change
* ----------------------------------------------------------------------------
* A 10 us ramp and a 10 ns step limit carry the supply ramp through at the
* slow corner, as in the start-up testbench; a 1 us ramp stopped there with
* a time step too small.
.control
set num_threads=1
let lsb = 0.36 / 256
let step = 10n
tran 10n $&t_end 0 10n
linearize v(csp_out)
let out = v(csp_out)
foreach change 1 2
  if $change = 1
    let start = $&t_low
    let stop = $&t_back
  else
    let start = $&t_back
    let stop = $&t_end
  end
  let last = floor(stop / step) - 1
  let settled = out[last]
  let index = last
  while index > 0
    if abs(out[index] - settled) > lsb
      break
    end
    let index = index - 1
  end
  let settle = time[index] - start
  if settle < 0
    let settle = 0
  end
  let settle = settle * 1e6
  echo "diag change $change: settled level $&settled V"
  echo "settle_us = $&settle"
end
.endc
.end

comwilk recovery after a full-scale hit
* ----------------------------------------------------------------------------
* recovery.sp  CSP output 8 us after full scale, each range
* ----------------------------------------------------------------------------
* The comparator clock is stopped, since only the CSP output is judged.
* Each range runs once more without charge, and the post step takes the
* residual against that run at the same instant, because the hold and ramp
* resets before the hit still move the CSP output at the hit time. It also
* counts any crossing of the re-armed threshold.

.include $ROOT/analog/afe.sp
.include $ROOT/benches/held_front.sp
.param range_level = 0
.param charge      = 30000
.param clock_on    = 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam charge = 30000
alterparam range_level = 0
reset
tran 5n 8.3u
linearize v(csp_out)
let out = v(csp_out)
wrdata recovery_high.txt out
setplot tran1
alterparam charge = 120000
alterparam range_level = 1
reset
tran 5n 8.3u
linearize v(csp_out)
let out = v(csp_out)
wrdata recovery_low.txt out

* same runs without charge
alterparam charge = 0
alterparam range_level = 0
reset
tran 5n 8.3u
linearize v(csp_out)
let out = v(csp_out)
wrdata recovery_high_base.txt out
alterparam range_level = 1
reset
tran 5n 8.3u
linearize v(csp_out)
let out = v(csp_out)
wrdata recovery_low_base.txt out
.endc
.end

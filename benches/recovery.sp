comwilk recovery after a full-scale hit
* ----------------------------------------------------------------------------
* recovery.sp  CSP output 8 us after full scale, each range
* ----------------------------------------------------------------------------
* The comparator clock is stopped, since only the CSP output is judged.
* Each range runs once more without charge, and the post step takes the
* residual against that run at the same instant, because the PDH input
* still kicks the CSP output while the controls step before the hit. It
* also counts any crossing of the re-armed threshold.

* At reltol 1e-3 the residuals match the 1e-4 run to the printed digit
* (typical, both ranges) in about 60 % of the time.
.options method=gear reltol=1e-3

.include $ROOT/analog/afe.sp
.include $ROOT/benches/held_front.sp
.param range_level = 0
.param charge      = 30000
.param clock_on    = 0
.param settle      = 30
.csparam t_hit = {t_hit}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "t_hit = $&t_hit" > recovery_timing.txt
foreach level 0 1
  if $level = 0
    set hit_file = recovery_high.txt
    set base_file = recovery_high_base.txt
  else
    set hit_file = recovery_low.txt
    set base_file = recovery_low_base.txt
  end
  foreach scale 1 0
    let q = $scale * 30000 * (1 + 3 * $level)
    alterparam range_level = $level
    alterparam charge = $&q
    reset
    tran 5n 8.6u
    linearize v(csp_out)
    let out = v(csp_out)
    if $scale = 1
      wrdata $hit_file out
    else
      wrdata $base_file out
    end
    destroy all
  end
end
.endc
.end

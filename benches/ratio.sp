comwilk gain ratio of the two ranges
* ----------------------------------------------------------------------------
* ratio.sp  large-signal held-voltage slope in each range
* ----------------------------------------------------------------------------

.options method=gear reltol=1e-3
.include $ROOT/analog/afe.sp
.include $ROOT/benches/held_front.sp
.param range_level = 0
.param charge      = 6000
.param clock_on    = 1
.param settle      = 30

* A fifth and four fifths of full scale in each range, the low-gain charges
* four times the high-gain ones. Against a fit through four charges at a
* 0.1 ns step limit, the two points moved the ratio by 0.0006. At reltol
* 1e-3 and a 1 ns step limit, as in the channel testbench, the ratio at
* typical moves by 0.0024 from its value at 1e-4 and 0.25 ns, in half the
* time.
.control
set num_threads=1
foreach level 0 1
  if $level = 0
    set table = held_high.txt
  else
    set table = held_low.txt
  end
  echo "charge_e held_v" > $table
  foreach step 1 4
    let q = $step * 6000 * (1 + 3 * $level)
    alterparam range_level = $level
    alterparam charge = $&q
    reset
    tran 0.1n $&t_end 0 1n
    let held = v(hold)[length(v(hold)) - 1]
    echo "$&q $&held" >> $table
  end
end
.endc
.end

comwilk gain ratio of the two ranges
* ----------------------------------------------------------------------------
* ratio.sp  large-signal held-voltage slope in each range
* ----------------------------------------------------------------------------

.include $ROOT/analog/afe.sp
.include $ROOT/benches/held_front.sp
.param range_level = 0
.param charge      = 6000
.param clock_on    = 1

.control
set num_threads=1
echo "charge_e held_v" > held_high.txt
foreach q 6000 12000 18000 24000
  alterparam charge = $q
  alterparam range_level = 0
  reset
  tran 0.1n 220n
  let held = v(hold)[length(v(hold)) - 1]
  echo "$q $&held" >> held_high.txt
end
echo "charge_e held_v" > held_low.txt
foreach q 24000 48000 72000 96000
  alterparam charge = $q
  alterparam range_level = 1
  reset
  tran 0.1n 220n
  let held = v(hold)[length(v(hold)) - 1]
  echo "$q $&held" >> held_low.txt
end
.endc
.end

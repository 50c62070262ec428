comwilk held-voltage linearity, low gain
* ----------------------------------------------------------------------------
* linearity_low.sp  held voltage against charge, low gain
* ----------------------------------------------------------------------------

.include $ROOT/analog/afe.sp
.include $ROOT/benches/held_front.sp
.param range_level = 1
.param charge      = 2000
.param clock_on    = 1
.param settle      = 30

* At a 0.25 ns step limit and reltol 1e-3 the held values at slow stay
* within 0.06 mV of a 0.1 ns, 1e-4 run; a 1 ns limit moved the INL by
* 0.06 % FS.
.options method=gear reltol=1e-3
.control
set num_threads=1
echo "charge_e held_v" > held.txt
foreach q 2000 4000 8000 16000 32000 48000 72000 96000 120000
  alterparam charge = $q
  reset
  tran 0.1n $&t_end 0 0.25n
  let held = v(hold)[length(v(hold)) - 1]
  echo "$q $&held" >> held.txt
end
.endc
.end

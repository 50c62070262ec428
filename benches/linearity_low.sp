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

* A 0.25 ns step limit moves the INL at slow by 0.008 % FS against 0.1 ns,
* and a 1 ns limit by 0.06 % FS.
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

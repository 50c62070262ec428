comparator offset testbench: stored offset at 0.44 V
* ----------------------------------------------------------------------------
* comparator_offset.sp  the first offset sweep of the comparator cases alone
* ----------------------------------------------------------------------------
* The mismatch samples of the offset row need only the sweep after the first
* storage, 0.77 us of the 6 us first transient of comparator.sp.
.param offset_only = 1
.include $ROOT/benches/comparator_cases.sp
.end

comparator testbench: stored offset, drift, recovery, delay, kickback and current
* ----------------------------------------------------------------------------
* comparator.sp  every comparator case: offset, drift, recovery, delay, kickback
* ----------------------------------------------------------------------------
.param offset_only = 0
.include $ROOT/benches/comparator_cases.sp
.end

comwilk channel leaving reset in low gain
* ----------------------------------------------------------------------------
* channel_low.sp  channel started with RANGE high, idle, then low-gain hits
* ----------------------------------------------------------------------------
* The logic leaves reset in high gain, so RANGE high makes a range change
* as reset is released.

.param t_stop = 30.4u

Vrange RANGE_SRC 0 {vddd}

.include $ROOT/benches/channel_low_hits.inc
.include $ROOT/benches/channel_front.sp
.end

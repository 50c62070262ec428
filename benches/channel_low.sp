comwilk channel leaving reset in low gain
* ----------------------------------------------------------------------------
* channel_low.sp  channel started with RANGE high
* ----------------------------------------------------------------------------

.param t_stop = 16.15u

Vrange RANGE_SRC 0 {vddd}

.include $ROOT/benches/channel_low_hits.inc
.include $ROOT/benches/channel_front.sp
.end

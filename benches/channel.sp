comwilk channel bench
* ----------------------------------------------------------------------------
* channel.sp  whole channel converting hits in both ranges
* ----------------------------------------------------------------------------

.param t_stop = 30u

* high gain until 13 us, then low gain
Vrange RANGE_SRC 0 pwl(0 0 13u 0 13.0002u {vddd})

.include $ROOT/benches/channel_hits.inc
.include $ROOT/benches/channel_front.sp
.end

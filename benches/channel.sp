comwilk channel bench
* ----------------------------------------------------------------------------
* channel.sp  whole channel converting hits in both ranges
* ----------------------------------------------------------------------------

.param t_stop = 37.7u

* high gain until 19.05 us, then low gain
Vrange RANGE_SRC 0 pwl(0 0 19.05u 0 19.0502u {vddd})

.include $ROOT/benches/channel_hits.inc
.include $ROOT/benches/channel_front.sp
.end

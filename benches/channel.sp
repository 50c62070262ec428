comwilk channel bench
* ----------------------------------------------------------------------------
* channel.sp  whole channel converting hits in both ranges
* ----------------------------------------------------------------------------

.param t_stop = 38.1u

* high gain until 19.25 us, then low gain
Vrange RANGE_SRC 0 pwl(0 0 19.25u 0 19.2502u {vddd})

.include $ROOT/benches/channel_hits.inc
.include $ROOT/benches/channel_front.sp
.end

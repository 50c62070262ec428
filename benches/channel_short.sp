comwilk short channel run
* ----------------------------------------------------------------------------
* channel_short.sp  a few hits in high gain
* ----------------------------------------------------------------------------

.param t_stop = 6.5u

Vrange RANGE_SRC 0 0

.include $ROOT/benches/channel_short_hits.inc
.include $ROOT/benches/channel_front.sp
.end

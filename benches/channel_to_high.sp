comwilk channel changed from low to high gain
* ----------------------------------------------------------------------------
* channel_to_high.sp  RANGE falls during the low-gain range settle
* ----------------------------------------------------------------------------
* The channel enters low gain as reset is released, and RANGE falls 5.8 us
* later, once the CSP has settled in low gain, while BUSY is still high.

.param t_stop = 36.2u

Vrange RANGE_SRC 0 pwl(0 {vddd} 6u {vddd} 6.0002u 0)

.include $ROOT/benches/channel_to_high_hits.inc
.include $ROOT/benches/channel_front.sp
.end

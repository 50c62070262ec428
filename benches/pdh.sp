pdh testbench: zeroing, idle hold resets and a full-scale peak
* ----------------------------------------------------------------------------
* pdh.sp  peak detector and ramp, zeroing, idle and droop
* ----------------------------------------------------------------------------

.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDDA  vdda  0  {vdd}
VDDD  vddd  0  {vddd}

* ----------------------------------------------------------------------------
* Bias stand-in
* ----------------------------------------------------------------------------
IPDH   ib_pdh  0  1u
RPDH   ib_pdh  0  100meg
IRAMP  ib_ramp 0  250n
RRAMP  ib_ramp 0  100meg
VRSTS  vrst_src 0 0.30
RRST   vrst_src vrst 2k
CRST   vrst    0  2p

* ----------------------------------------------------------------------------
* Input, CSP-like source
* ----------------------------------------------------------------------------
* Baseline 0.44 V, full-scale step at 500 ns with a 10 ns rise, back at 600 ns
VINS  in_src 0 PWL(0 0.44 500n 0.44 510n 0.80 600n 0.80 610n 0.44)
RIN   in_src in 10k
CIN   in     0  0.2p

* ----------------------------------------------------------------------------
* Controls on the 10 ns clock grid
* ----------------------------------------------------------------------------
* Reset to 40 ns, RAMP_RST to 80 ns, RAMP_EN 80 to 110 ns, idle hold resets in
* the cycles at 150, 230, 310 and 390 ns, hold from 620 ns for 2.56 us
VHR   hr_src  0 PWL(0 {vddd} 40n {vddd} 40.2n 0
+                   150n 0 150.2n {vddd} 160n {vddd} 160.2n 0
+                   230n 0 230.2n {vddd} 240n {vddd} 240.2n 0
+                   310n 0 310.2n {vddd} 320n {vddd} 320.2n 0
+                   390n 0 390.2n {vddd} 400n {vddd} 400.2n 0)
VHO   ho_src  0 PWL(0 0 40n 0 40.2n {vddd}
+                   150n {vddd} 150.2n 0 160n 0 160.2n {vddd}
+                   230n {vddd} 230.2n 0 240n 0 240.2n {vddd}
+                   310n {vddd} 310.2n 0 320n 0 320.2n {vddd}
+                   390n {vddd} 390.2n 0 400n 0 400.2n {vddd}
+                   620n {vddd} 620.2n 0 3180n 0 3180.2n {vddd})
VRR   rr_src  0 PWL(0 {vddd} 80n {vddd} 80.2n 0)
VRE   re_src  0 PWL(0 0 80n 0 80.2n {vddd} 110n {vddd} 110.2n 0)
VREB  reb_src 0 PWL(0 {vddd} 80n {vddd} 80.2n 0 110n 0 110.2n {vddd})

XBHR  hold_rst   hr_src  vddd 0 sg13g2_buf_1
XBHO  hold_off_b ho_src  vddd 0 sg13g2_buf_1
XBRR  ramp_rst   rr_src  vddd 0 sg13g2_buf_1
XBRE  ramp_en    re_src  vddd 0 sg13g2_buf_1
XBREB ramp_en_b  reb_src vddd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
XPDH  in hold hold_rst hold_off_b vrst ib_pdh vdda 0 pdh
XRAMP ramp hold ramp_rst ramp_en ramp_en_b ib_ramp vdda 0 ramp

* Comparator input load estimate
CCMPP hold 0 5f
CCMPN ramp 0 5f

.control
set num_threads=1
let lsb = 1.406m
save v(in) v(hold) v(ramp) v(xpdh.xcore.gate)
tran 0.1n 3200n
wrdata pdh_wave.txt v(in) v(hold) v(ramp) v(xpdh.xcore.gate)

* Resample on a 0.1 ns grid so that windows are index ranges
linearize v(in) v(hold) v(ramp)
let gap = v(ramp) - v(hold)

* Joint settling at the end of RAMP_RST
let settle_lsb = abs(v(hold)[798] - v(in)[798])/lsb

* Idle margin, from one cycle after each reset to the next
let g1 = vecmin(gap[1700,2300])
let g2 = vecmin(gap[2500,3100])
let g3 = vecmin(gap[3300,3900])
let g4 = vecmin(gap[4100,4900])
let idle_margin_lsb = min(min(g1, g2), min(g3, g4))/lsb
let threshold_lsb = (v(ramp)[1400] - v(in)[1400])/lsb

* Full-scale peak and droop
let peak_error_lsb = (v(hold)[6250] - v(in)[5980])/lsb
let droop_lsb = abs(v(hold)[31790] - v(hold)[6250])/lsb
let late_droop_lsb = abs(v(hold)[31790] - v(hold)[8000])/lsb

echo "settle_lsb = $&settle_lsb"
echo "idle_margin_lsb = $&idle_margin_lsb"
echo "droop_lsb = $&droop_lsb"
echo "late_droop_lsb = $&late_droop_lsb"
echo "threshold_lsb = $&threshold_lsb"
echo "peak_error_lsb = $&peak_error_lsb"
.endc
.end

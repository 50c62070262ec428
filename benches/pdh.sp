pdh testbench: zeroing, idle hold resets, droop and held level against step
* ----------------------------------------------------------------------------
* pdh.sp  peak detector with ramp and comparator load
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
ICOMP  ib_comp 0  1u
RCOMP  ib_comp 0  100meg
VRSTS  vrst_src 0 0.30
RRST   vrst_src vrst 2k
CRST   vrst    0  2p

* ----------------------------------------------------------------------------
* Input, CSP-like source
* ----------------------------------------------------------------------------
* Baseline 0.44 V. Hits rise in 10 ns and fall at the 0.45 V/us of the
* constant-current discharge. The full-scale hit at 500 ns is held from
* 620 ns, a second hit at 1500 ns arrives while HOLD is held off, and eight
* hits from 3350 ns step the peak from 0.05 to 0.40 V above the baseline.
VINS  in_src 0 PWL(0 0.44 500n 0.44 510n 0.80 740n 0.6965 745n 0.44
+ 1500n 0.44 1510n 0.86 1740n 0.7565 1745n 0.44
+ 3350n 0.44 3360n 0.490 3590n 0.3865 3595n 0.44
+ 3750n 0.44 3760n 0.540 3990n 0.4365 3995n 0.44
+ 4150n 0.44 4160n 0.590 4390n 0.4865 4395n 0.44
+ 4550n 0.44 4560n 0.640 4790n 0.5365 4795n 0.44
+ 4950n 0.44 4960n 0.690 5190n 0.5865 5195n 0.44
+ 5350n 0.44 5360n 0.740 5590n 0.6365 5595n 0.44
+ 5750n 0.44 5760n 0.790 5990n 0.6865 5995n 0.44
+ 6150n 0.44 6160n 0.840 6390n 0.7365 6395n 0.44)
RIN   in_src in 10k
CIN   in     0  0.2p

* ----------------------------------------------------------------------------
* Controls on the 10 ns clock grid
* ----------------------------------------------------------------------------
* Start-up reset to 40 ns, RAMP_RST to 80 ns, RAMP_EN 80 to 110 ns, idle hold
* resets in the cycles at 150, 230, 310 and 390 ns, HOLD held off from 620 ns
* for 2.56 us. Every step hit gets one reset cycle, four joint cycles and a
* hold-off 12 cycles after the hit.
VHR   hr_src  0 PWL(0 {vddd} 40n {vddd} 40.2n 0
+ 150n 0 150.2n {vddd} 160n {vddd} 160.2n 0
+ 230n 0 230.2n {vddd} 240n {vddd} 240.2n 0
+ 310n 0 310.2n {vddd} 320n {vddd} 320.2n 0
+ 390n 0 390.2n {vddd} 400n {vddd} 400.2n 0
+ 3200n 0 3200.2n {vddd} 3210n {vddd} 3210.2n 0
+ 3600n 0 3600.2n {vddd} 3610n {vddd} 3610.2n 0
+ 4000n 0 4000.2n {vddd} 4010n {vddd} 4010.2n 0
+ 4400n 0 4400.2n {vddd} 4410n {vddd} 4410.2n 0
+ 4800n 0 4800.2n {vddd} 4810n {vddd} 4810.2n 0
+ 5200n 0 5200.2n {vddd} 5210n {vddd} 5210.2n 0
+ 5600n 0 5600.2n {vddd} 5610n {vddd} 5610.2n 0
+ 6000n 0 6000.2n {vddd} 6010n {vddd} 6010.2n 0)
VHO   ho_src  0 PWL(0 0 40n 0 40.2n {vddd}
+ 150n {vddd} 150.2n 0 160n 0 160.2n {vddd}
+ 230n {vddd} 230.2n 0 240n 0 240.2n {vddd}
+ 310n {vddd} 310.2n 0 320n 0 320.2n {vddd}
+ 390n {vddd} 390.2n 0 400n 0 400.2n {vddd}
+ 620n {vddd} 620.2n 0
+ 3210n 0 3210.2n {vddd} 3470n {vddd} 3470.2n 0
+ 3610n 0 3610.2n {vddd} 3870n {vddd} 3870.2n 0
+ 4010n 0 4010.2n {vddd} 4270n {vddd} 4270.2n 0
+ 4410n 0 4410.2n {vddd} 4670n {vddd} 4670.2n 0
+ 4810n 0 4810.2n {vddd} 5070n {vddd} 5070.2n 0
+ 5210n 0 5210.2n {vddd} 5470n {vddd} 5470.2n 0
+ 5610n 0 5610.2n {vddd} 5870n {vddd} 5870.2n 0
+ 6010n 0 6010.2n {vddd} 6270n {vddd} 6270.2n 0)
VRR   rr_src  0 PWL(0 {vddd} 80n {vddd} 80.2n 0
+ 3200n 0 3200.2n {vddd} 3250n {vddd} 3250.2n 0
+ 3600n 0 3600.2n {vddd} 3650n {vddd} 3650.2n 0
+ 4000n 0 4000.2n {vddd} 4050n {vddd} 4050.2n 0
+ 4400n 0 4400.2n {vddd} 4450n {vddd} 4450.2n 0
+ 4800n 0 4800.2n {vddd} 4850n {vddd} 4850.2n 0
+ 5200n 0 5200.2n {vddd} 5250n {vddd} 5250.2n 0
+ 5600n 0 5600.2n {vddd} 5650n {vddd} 5650.2n 0
+ 6000n 0 6000.2n {vddd} 6050n {vddd} 6050.2n 0)
VRE   re_src  0 PWL(0 0 80n 0 80.2n {vddd} 110n {vddd} 110.2n 0)
VREB  reb_src 0 PWL(0 {vddd} 80n {vddd} 80.2n 0 110n 0 110.2n {vddd})

XBHR  hold_rst   hr_src  vddd 0 sg13g2_buf_1
XBHO  hold_off_b ho_src  vddd 0 sg13g2_buf_1
XBRR  ramp_rst   rr_src  vddd 0 sg13g2_buf_1
XBRE  ramp_en    re_src  vddd 0 sg13g2_buf_1
XBREB ramp_en_b  reb_src vddd 0 sg13g2_buf_1

* Comparator clock, 100 MHz through the source impedance
VCLK  clk_src 0 PULSE(0 {vddd} 5n 200p 200p 4.8n 10n)
RCLK  clk_src clk_in 1k
XBCLK clk clk_in vddd 0 sg13g2_buf_2

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
XPDH  in hold hold_rst hold_off_b vrst ib_pdh vdda 0 pdh
XRAMP ramp hold ramp_rst ramp_en ramp_en_b ib_ramp vdda 0 ramp
XCMP  hold ramp clk cmp_out ib_comp vdda 0 comparator
CCMPO cmp_out 0 2f
Cw_hold hold 0 6f
Cw_ramp ramp 0 6f

.control
set num_threads=1
let lsb = 1.406m
save v(in) v(hold) v(ramp)
tran 0.1n 6400n

* Resample on a 0.1 ns grid so that windows are index ranges
linearize v(in) v(hold) v(ramp)
let gap = v(ramp) - v(hold)

* Zeroing: creep of HOLD after RAMP_RST opens, and the ramp sample error
let creep_lsb = (v(hold)[1480] - v(hold)[795])/lsb
let sample_lsb = (v(ramp)[795] - v(hold)[795])/lsb
let threshold_lsb = (v(ramp)[1400] - v(hold)[1400])/lsb

* Idle margin, from one cycle after each reset to the next reset
let g1 = vecmin(gap[1700,2295])
let g2 = vecmin(gap[2500,3095])
let g3 = vecmin(gap[3300,3895])
let g4 = vecmin(gap[4100,4995])
let idle_margin_lsb = min(min(g1, g2), min(g3, g4))/lsb

* Full-scale peak and droop
let in_peak = vecmax(v(in)[5000,6200])
let peak_error_lsb = (v(hold)[6250] - in_peak)/lsb
let droop_lsb = abs(v(hold)[31790] - v(hold)[6250])/lsb

* Held level against peak, eight steps
let npk = 8
let peak = vector(npk)
let held = vector(npk)
let k = 0
while k < npk
  let t0 = 33500 + 4000*k
  let peak[k] = vecmax(v(in)[t0,t0+1190])
  let held[k] = v(hold)[t0+1250]
  let k = k + 1
end
let pmean = mean(peak)
let hmean = mean(held)
let gain = mean((peak - pmean)*(held - hmean))/mean((peak - pmean)*(peak - pmean))
let resid = held - (hmean + gain*(peak - pmean))
let held_inl_pct = 100*vecmax(abs(resid))/0.36
let step_error_mv = (held - peak)*1000

echo "idle_margin_lsb = $&idle_margin_lsb"
echo "droop_lsb = $&droop_lsb"
echo "diag creep_lsb: $&creep_lsb"
echo "diag sample_lsb: $&sample_lsb"
echo "diag threshold_lsb: $&threshold_lsb"
echo "diag peak_error_lsb: $&peak_error_lsb"
echo "diag held_gain: $&gain"
echo "diag held_inl_pct: $&held_inl_pct"
echo "diag step_error_mv: $&step_error_mv"
.endc
.end

ramp testbench: hold after a sample, then slope and linearity, comparator as load
* ----------------------------------------------------------------------------
* ramp.sp  ramp hold drift, slope and linearity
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
IRAMP  ib_ramp 0  250n
RRAMP  ib_ramp 0  100meg

* ----------------------------------------------------------------------------
* HOLD at the baseline through a CSP-like source resistance
* ----------------------------------------------------------------------------
VHOLD  hold_src 0 0.44
RHOLD  hold_src hold 10k
CHOLD  hold     0  0.5p

* ----------------------------------------------------------------------------
* Controls on the 10 ns clock grid
* ----------------------------------------------------------------------------
* RAMP_RST to 50 ns, RAMP_EN low for 256 cycles, then high for 340 cycles
VRR   rr_src  0 PWL(0 {vddd} 50n {vddd} 50.2n 0)
VRE   re_src  0 PWL(0 0 2610n 0 2610.2n {vddd} 6010n {vddd} 6010.2n 0)
VREB  reb_src 0 PWL(0 {vddd} 2610n {vddd} 2610.2n 0 6010n 0 6010.2n {vddd})

XBRR  ramp_rst   rr_src  vddd 0 sg13g2_buf_1
XBRE  ramp_en    re_src  vddd 0 sg13g2_buf_1
XBREB ramp_en_b  reb_src vddd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Comparator clock, running once RAMP_RST has opened
* ----------------------------------------------------------------------------
VCLK  clk_src 0 PULSE(0 {vddd} 5n 200p 200p 4.8n 10n)
RCLK  clk_src clk_in 1k
XBCLK clk_buf clk_in vddd 0 sg13g2_buf_2
VCEN  cen_src 0 PWL(0 0 56n 0 56.2n {vddd})
RCEN  cen_src comp_en 1k
XGCLK clk_comp clk_buf comp_en vddd 0 sg13g2_nor2b_1

* ----------------------------------------------------------------------------
* Block and its comparator load
* ----------------------------------------------------------------------------
ICOMP ib_comp 0  0.25u
RCOMP ib_comp 0  100meg
XRAMP ramp hold ramp_rst ramp_en ramp_en_b ib_ramp vdda 0 ramp
XCMP  hold ramp clk_comp ramp_rst cmp_out ib_comp vdda 0 comparator
CCMPO cmp_out 0 3f

.control
set num_threads=1
let lsb = 1.406m
save v(ramp)
tran 0.1n 6020n
linearize v(ramp)

* Hold, one cycle after the sample to the end of the 256 idle cycles
let held = v(ramp)[600,26100]
let hold_drift_lsb = max(abs(vecmax(held) - held[0]), abs(vecmin(held) - held[0]))/lsb

* Slope and straight-line fit over cycles 140 to 340 of the run, sampled mid-cycle
let n = 201
let k = vector(n)
let y = k
let idx = 0
while idx < n
  let y[idx] = v(ramp)[40150 + 100*idx]
  let idx = idx + 1
end
let kmean = mean(k)
let ymean = mean(y)
let slope = mean((k - kmean)*(y - ymean))/mean((k - kmean)*(k - kmean))
let fit = ymean + slope*(k - kmean)
let slope_lsb_per_cycle = slope/lsb
let linearity_lsb = vecmax(abs(y - fit))/lsb
let ramp_top_v = v(ramp)[60080]

echo "hold_drift_lsb = $&hold_drift_lsb"
echo "diag slope_lsb_per_cycle: $&slope_lsb_per_cycle"
echo "diag linearity_lsb: $&linearity_lsb"
echo "diag ramp_top_v: $&ramp_top_v"
.endc
.end

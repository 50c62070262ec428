pdh testbench: tracking, thresholds, joins, held steps, droop and follow flag
* ----------------------------------------------------------------------------
* pdh.sp  tracking peak detector with ramp and comparator load
* ----------------------------------------------------------------------------

.options method=gear reltol=1e-4

.param amp   = 0.42
.param nj    = 8
.param vos   = 3m

* ----------------------------------------------------------------------------
* Sequence times
* ----------------------------------------------------------------------------
.param th   = 302n
.param tw   = {th + 40n}
.param tc   = {tw + 120n}
.param td   = {tc + 2590n}
.param tz   = {td + 10n}
.param tzd  = {tz + 1000n}
.param tzo  = {tzd + 300n}
.param tj1  = {tzo + 270n}
.param to1  = {tj1 + nj*10n}
.param tj2  = {to1 + 300n}
.param to2  = {tj2 + nj*10n}
.param tf   = {to2 + 300n}
.param rate = {min(amp/150n, 0.45e6)}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDDA   vdda     0  {vdd}
VDDD   vddd     0  {vddd}
VPDHA  vdda_pdh 0  {vdd}
VPDHD  vddd_pdh 0  {vddd}

* ----------------------------------------------------------------------------
* Bias stand-in
* ----------------------------------------------------------------------------
IPDH   ib_pdh  0  1u
RPDH   ib_pdh  0  100meg
IRAMP  ib_ramp 0  250n
RRAMP  ib_ramp 0  100meg
ICOMP  ib_comp 0  0.25u
RCOMP  ib_comp 0  100meg

* ----------------------------------------------------------------------------
* CSP-like input
* ----------------------------------------------------------------------------
* The hit of height amp rises 90 % in 10 ns and peaks 30 ns after th, then
* returns at the 150 ns small-signal rate of the CSP, at most 0.45 V/us. A
* second hit of full scale arrives late in the conversion, so the full ZERO
* has to follow the CSP down, and the last ramp of IN tests the follow flag.
VINS  in_src 0 PWL(0 0.44 {th} 0.44 {th+1n} {0.44+0.02*amp} {th+10n} {0.44+0.9*amp}
+ {th+20n} {0.44+0.98*amp} {th+30n} {0.44+amp} {th+30n+amp/rate} 0.44
+ {td-18n} 0.44 {td-17n} 0.4472 {td-8n} 0.764 {td+2n} 0.7928 {td+12n} 0.80 {td+812n} 0.44
+ {tf} 0.44 {tf+100n} 0.80 {tf+200n} 0.80 {tf+600n} 0.62)
RIN   in_src in 10k
CIN   in     0  0.2p

* ----------------------------------------------------------------------------
* Controls on the 10 ns grid
* ----------------------------------------------------------------------------
* Every threshold is set the same way: RAMP_RST opens, three ramp steps,
* four watch cycles, then ARM. The full ZERO after DONE discharges for 100
* cycles and settles for 30 with RAMP joined, and two short joins follow.
* WAIT_PEAK starts 4 cycles after the hit, one cycle after a comparator that
* resolves within a cycle has seen the 6 mV hit cross the threshold. Until
* then only COMP, gated by ARM, can turn the track sink off.
VTR   tr_src  0 PWL(0 {vddd} {tw} {vddd} {tw+0.2n} 0 {tz} 0 {tz+0.2n} {vddd})
VARM  arm_src 0 PWL(0 0 100n 0 100.2n {vddd} {tw} {vddd} {tw+0.2n} 0
+ {tzo+80n} 0 {tzo+80.2n} {vddd} {tj1} {vddd} {tj1+0.2n} 0
+ {to1+80n} 0 {to1+80.2n} {vddd} {tj2} {vddd} {tj2+0.2n} 0
+ {to2+80n} 0 {to2+80.2n} {vddd} {tf} {vddd} {tf+0.2n} 0)
VDIS  dis_src 0 PWL(0 0 {tz} 0 {tz+0.2n} {vddd} {tzd} {vddd} {tzd+0.2n} 0)
VHO   ho_src  0 PWL(0 {vddd} {tc} {vddd} {tc+0.2n} 0 {tz} 0 {tz+0.2n} {vddd})
VRR   rr_src  0 PWL(0 {vddd} 20n {vddd} 20.2n 0
+ {tz} 0 {tz+0.2n} {vddd} {tzo} {vddd} {tzo+0.2n} 0
+ {tj1} 0 {tj1+0.2n} {vddd} {to1} {vddd} {to1+0.2n} 0
+ {tj2} 0 {tj2+0.2n} {vddd} {to2} {vddd} {to2+0.2n} 0)
VRE   re_src  0 PWL(0 0 30n 0 30.2n {vddd} 60n {vddd} 60.2n 0
+ {tc} 0 {tc+0.2n} {vddd} {td} {vddd} {td+0.2n} 0
+ {tzo+10n} 0 {tzo+10.2n} {vddd} {tzo+40n} {vddd} {tzo+40.2n} 0
+ {to1+10n} 0 {to1+10.2n} {vddd} {to1+40n} {vddd} {to1+40.2n} 0
+ {to2+10n} 0 {to2+10.2n} {vddd} {to2+40n} {vddd} {to2+40.2n} 0)

XBTR  track      tr_src  vddd 0 sg13g2_buf_1
XBARM arm        arm_src vddd 0 sg13g2_buf_1
XBDIS discharge  dis_src vddd 0 sg13g2_buf_1
XBHO  hold_off_b ho_src  vddd 0 sg13g2_buf_1
XBRR  ramp_rst   rr_src  vddd 0 sg13g2_buf_1
XBRE  ramp_en    re_src  vddd 0 sg13g2_buf_1
XIRE  ramp_en_b  ramp_en vddd 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* Comparator clock
* ----------------------------------------------------------------------------
* The clock runs in the steps, watch cycles, IDLE and WAIT_PEAK. It stops
* for the conversion after 5 cycles, because its input gate current is the
* same clocked or not and its own drift is judged in the comparator bench.
* It also runs in the first five cycles of each join, so that the deliberate
* offset sets the comparator output while ARM is low. The enable changes in
* the low half of the clock to avoid a runt pulse.
VEN   clk_en 0 PWL(0 0 32n 0 32.2n 1 {tc+52n} 1 {tc+52.2n} 0
+ {tzo+12n} 0 {tzo+12.2n} 1 {tj1+52n} 1 {tj1+52.2n} 0
+ {to1+12n} 0 {to1+12.2n} 1 {tj2+52n} 1 {tj2+52.2n} 0
+ {to2+12n} 0 {to2+12.2n} 1 {tf+2n} 1 {tf+2.2n} 0)
VCLK  clk_raw  0 PULSE(0 {vddd} 5n 200p 200p 4.8n 10n)
BCLK  clk_gate 0 V = v(clk_raw) * v(clk_en)
RCLK  clk_gate clk_in 1k
XBCLK clk clk_in vddd 0 sg13g2_buf_2

* Deliberate comparator offset, +vos in the first join and -vos in the
* second. The comparator stores it with its own offset, so after each join
* it sees HOLD against a threshold moved by vos. At 3 mV that leaves the
* threshold above HOLD, and the idle cycles that follow stay as in the
* channel.
VOS   ramp_cmp ramp PWL(0 0 {tj1} 0 {tj1+0.2n} {vos} {to1} {vos} {to1+0.2n} 0
+ {tj2} 0 {tj2+0.2n} {-vos} {to2} {-vos} {to2+0.2n} 0)

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
XPDH  in hold follow track arm cmp_out discharge hold_off_b ib_pdh
+     vdda_pdh vddd_pdh 0 pdh
XRAMP ramp hold ramp_rst ramp_en ramp_en_b ib_ramp vdda 0 ramp
XCMP  hold ramp_cmp clk ramp_rst cmp_out ib_comp vdda 0 comparator

Cw_hold   hold    0 6f
Cw_ramp   ramp    0 6f
Cw_comp   cmp_out 0 3f
Cw_follow follow  0 3f

.control
set num_threads=1
let lsb = 1.406m

* ----------------------------------------------------------------------------
* Hits of 6, 30 and 300 mV, then the full-scale sequence
* ----------------------------------------------------------------------------
set smin = 1e9
set smax = -1e9
set margin = 1e9
foreach amp 0.006 0.03 0.3 0.42
  alterparam amp = $amp
  reset
  save v(in) v(hold) v(ramp) v(follow) v(cmp_out) v(vddd) v(ramp_rst) v(discharge)
  + v(hold_off_b) v(arm) i(vpdha) i(vpdhd)
  if $amp < 0.4
    tran 0.1n 560n 0 2n
  else
    tran 0.1n 5900n 0 2n
  end
  linearize v(in) v(hold) v(ramp) v(follow) v(cmp_out) v(vddd) v(ramp_rst) v(discharge)
  + v(hold_off_b) v(arm) i(vpdha) i(vpdhd)
  let vdd = v(vddd)[0]
  let vdl = 0.5*vdd
  let gap = v(ramp) - v(hold)
  let track = v(hold)[0]
  let ith = 3020

  * control edges, each the first change after the one before
  let rr = v(ramp_rst) gt vdl
  let ar = v(arm) gt vdl
  let tc = vecmin(time + 1 - (v(hold_off_b) lt vdl))
  if tc > 1
    echo "pdh: no CONVERT edge"
    quit 1
  end

  * held level against the input step, 30 ns into CONVERT
  let itc = floor(tc/0.1n)
  let base = v(hold)[ith-10]
  let inbase = v(in)[ith-10]
  let peak = vecmax(v(in)[ith,itc])
  let held = v(hold)[itc+300]
  let step = 1000*((held - base) - (peak - inbase))
  echo "diag amp $amp step_mv: $&step"
  if $amp < 0.4
    let old = $smin
    if step < old
      set smin = "$&step"
    end
    let old = $smax
    if step > old
      set smax = "$&step"
    end
  end

  * comparator and follow flag after the hit
  let after = time gt 302n
  let tcomp = vecmin(time + 1 - after*(v(cmp_out) gt vdl))
  let tfall = vecmin(time + 1 - after*(v(follow) lt vdl))
  let dcomp = (tcomp - 302n)*1e9
  let dfall = (tfall - tcomp)*1e9
  echo "diag amp $amp comp_after_hit_ns: $&dcomp"
  echo "diag amp $amp follow_fall_after_comp_ns: $&dfall"

  * idle margin before the hit
  let m1 = vecmin(gap[1100,ith])/lsb
  let old = $margin
  if m1 < old
    set margin = "$&m1"
  end

  if $amp > 0.4
    * droop over 2.56 us held off
    let droop = abs(v(hold)[itc+25700] - v(hold)[itc+100])/lsb
    set droop = "$&droop"

    * full ZERO: follow flag in the discharge, then settle with RAMP joined
    let tz = vecmin(time + 1 - (v(discharge) gt vdl))
    let tzd = vecmin(time + 1 - (time gt tz)*(v(discharge) lt vdl))
    let tzo = vecmin(time + 1 - (time gt tzd)*(1 - rr))
    let tj1 = vecmin(time + 1 - (time gt tzo)*rr)
    let to1 = vecmin(time + 1 - (time gt tj1)*(1 - rr))
    let tj2 = vecmin(time + 1 - (time gt to1)*rr)
    let to2 = vecmin(time + 1 - (time gt tj2)*(1 - rr))
    let tf = vecmin(time + 1 - (time gt (to2 + 100n))*(1 - ar))
    if tf > 1
      echo "pdh: missing control edges"
      quit 1
    end
    let izd = floor(tzd/0.1n)
    let during = (time gt tz)*(time lt tzd)
    let trise = vecmin(time + 1 - during*(v(follow) gt vdl))
    let drise = (trise - tz)*1e9
    let irise = floor(trise/0.1n) + 200
    let fdis = vecmin(v(follow)[irise,izd-10])/vdd
    echo "diag zero follow_rise_after_start_ns: $&drise"
    echo "diag zero follow_min_after_rise_vddd: $&fdis"
    let zerr = vector(31)
    let j = 0
    while j < 31
      let zerr[j] = (v(hold)[izd - 5 + 100*j] - track)/lsb
      let j = j + 1
    end
    let msettle = 30
    let j = 30
    while j >= 0
      if abs(zerr[j]) <= 0.25
        let msettle = j
      else
        let j = -1
      end
      let j = j - 1
    end
    let zs = abs(v(hold)[floor(tzo/0.1n) - 5] - track)/lsb
    let z20 = abs(zerr[20])
    echo "diag zero settle_cycles: $&msettle"
    echo "diag zero error_at_20_cycles_lsb: $&z20"
    echo "diag zero error_at_opening_lsb: $&zs"

    * short joins with the old threshold on RAMP, both offset signs
    let jerr1 = abs(v(hold)[floor(to1/0.1n) - 5] - track)/lsb
    let jerr2 = abs(v(hold)[floor(to2/0.1n) - 5] - track)/lsb
    let jcyc = (to1 - tj1)/10n
    echo "diag join cycles: $&jcyc"
    echo "diag join plus error_lsb: $&jerr1"
    echo "diag join minus error_lsb: $&jerr2"
    let c1 = v(cmp_out)[floor(to1/0.1n) - 5]/vdd
    let c2 = v(cmp_out)[floor(to2/0.1n) - 5]/vdd
    echo "diag join comparator output_vdda: $&c1 $&c2"
    let worst = max(zs, max(jerr1, jerr2))
    set serr = "$&worst"

    * idle margins after the ZERO and after each join
    let m2 = vecmin(gap[floor(tzo/0.1n) + 900, floor(tj1/0.1n)])/lsb
    let m3 = vecmin(gap[floor(to1/0.1n) + 900, floor(tj2/0.1n)])/lsb
    let m4 = vecmin(gap[floor(to2/0.1n) + 900, floor(tf/0.1n)])/lsb
    echo "diag idle margins_lsb: $&m1 $&m2 $&m3 $&m4"
    let mm = min(min(m1, m2), min(m3, m4))
    let old = $margin
    if mm < old
      set margin = "$&mm"
    end
    let fidle = vecmin(v(follow)[floor(tzo/0.1n) + 900, floor(tf/0.1n)])/vdd
    echo "diag follow_min_tracking_vddd: $&fidle"

    * follow flag when IN falls faster than the track sink
    let tdrop = tf + 200n
    let tff = vecmin(time + 1 - (time gt tdrop)*(v(follow) lt vdl))
    let dff = (tff - tdrop)*1e9
    echo "diag follow_fall_after_input_fall_ns: $&dff"

    * supply of the PDH while tracking
    let i0 = floor(tzo/0.1n) + 900
    let i1 = floor(tj1/0.1n)
    let isup = -1e6*mean(i(vpdha)[i0,i1] + i(vpdhd)[i0,i1])
    echo "diag supply_ua: $&isup"
  end
  destroy all
end

let spread = $smax - $smin
let margin = $margin
let serr = $serr
let droop = $droop
echo "idle_margin_lsb = $&margin"
echo "droop_lsb = $&droop"
echo "sinkoff_spread_mv = $&spread"
echo "sample_error_lsb = $&serr"
.endc
.end

* ----------------------------------------------------------------------------
* comparator_cases.sp  comparator offset, drift, recovery, delay and kickback
* ----------------------------------------------------------------------------
* Included by comparator.sp, which runs every case, and by
* comparator_offset.sp, which sets offset_only and runs the first sweep alone
* for the mismatch samples of the offset row.

.options method=gear reltol=1e-4
.csparam offset_only = {offset_only}

* ----------------------------------------------------------------------------
* Supplies and bias stand-in
* ----------------------------------------------------------------------------
VDDA    vdda    0  {vdd}
VDDD    vddd    0  {vddd}
IB      ib      0  0.25u
RB      ib      0  100meg

* ----------------------------------------------------------------------------
* Clock, COMP_EN and AZ
* ----------------------------------------------------------------------------
* The buffered clock is high in the first half of each cycle, so CLK rises
* at 10 ns plus a multiple of 10 ns. COMP_EN and AZ change 1 to 2 ns after
* the buffered clock rises, as the logic outputs do, which avoids runt pulses.
* Each case below rewrites the breakpoints of VEN, VP and VN. A breakpoint of
* a rewritten source that falls on one of another source stops the transient
* without a message in this ngspice, so none of them do.
VCK     ckraw   0  pulse(0 {vddd} 5n 200p 200p 4.8n 10n)
RCK     ckraw   ck1  1k
XBCK    ckb     ck1  vddd 0 sg13g2_buf_1
VEN     enraw   0  pwl(0 0 107n 0 107.2n {vddd})
REN     enraw   en1  1k
XNOR    clk     ckb  en1  vddd 0 sg13g2_nor2b_1
VAZ     azraw   0  pwl(0 {vddd} 106n {vddd} 106.2n 0)
RAZ     azraw   az1  1k
XBAZ    az      az1  vddd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Inputs, 0.5 pF on each
* ----------------------------------------------------------------------------
VP      ps      0  pwl(0 0.44 1u 0.44)
VN      ns      0  pwl(0 0.44 1u 0.44)
RP      ps      inp  100
RN      ns      inn  100
CP      inp     0  0.5p
CN      inn     0  0.5p

X1      inp inn clk az out ib vdda 0 comparator
CL      out     0  5f

.save v(vddd) v(clk) v(out) v(ps) v(ns) v(inp) v(inn) i(VDDA)
+     v(x1.g1) v(x1.g2) v(x1.e1) v(x1.e2) v(x1.c1) v(x1.c2)

.control
set num_threads=1
let lsb = 1.406m
let never = 1
let tstep = 50p

* ----------------------------------------------------------------------------
* Offset at 0.44 V, drift, recovery and current
* ----------------------------------------------------------------------------
* AZ for 10 cycles with the clock stopped, then 2.56 us of idle. INP is
* held 1.5 mV below INN for five cycles while the preamplifier settles from
* the AZ step, then swept to 1.5 mV above INN and back at 0.1 mV a cycle.
* INP then sits 0.36 V above INN for 2.6 us and is stepped to 1 mV below INN
* 0.6 ns after a decision edge. Ten cycles later a second sweep gives the
* offset after the full-scale input. The time step is held to 100 ps, since
* with 200 ps the transient stopped without a message at some corners.
* With offset_only the run stops after the first sweep.
if offset_only gt 0
  alter @VP[pwl] = [ 0 0.44 107.5n 0.44 107.7n 0.4385 160.5n 0.4385 460.5n 0.4415 760.5n 0.4385 761n 0.44 ]
  tran 50p 765n 0 100p
else
  alter @VP[pwl] = [ 0 0.44 107.5n 0.44 107.7n 0.4385 160.5n 0.4385 460.5n 0.4415 760.5n 0.4385 761n 0.44 2666n 0.44 2666.2n 0.80 5270.5n 0.80 5270.7n 0.439 5369.5n 0.439 5371n 0.4385 5671n 0.4415 5971n 0.4385 ]
  tran 50p 5975n 0 100p

  * input capacitance with AZ low, from the charge of the full-scale step
  let win = (time gt 2665n) * (time lt 2700n)
  let qin = integ((v(ps) - v(inp)) / 100 * win)
  let cin_low_ff = (vecmax(qin) / 0.36 - 0.5p) * 1e15
  echo "diag input_cap_az_low_ff: $&cin_low_ff"
end
linearize v(vddd) v(out) v(inp) v(inn) i(VDDA) v(x1.g1) v(x1.g2) v(x1.e1) v(x1.e2) v(x1.c1) v(x1.c2)
let half = 0.5 * v(vddd)[0]
let dif = v(inp) - v(inn)

* trip points of the first sweep
let t1u = vecmin(time + never * (1 - (v(out) gt half) * (time gt 161n) * (time lt 460.5n)))
let t1d = vecmin(time + never * (1 - (v(out) lt half) * (time gt 460.5n) * (time lt 760.5n)))
let start1 = vecmax(v(out) * (time gt 154n) * (time lt 156n))
let ok1 = (t1u lt 1) * (t1d lt 1) * (start1 lt half)
let offset_mv = 99
if ok1 gt 0
  let at = (time ge t1u) * (time lt t1u + tstep)
  let os1u = mean(dif * at) / mean(at) * 1e3
  let at = (time ge t1d) * (time lt t1d + tstep)
  let os1d = mean(dif * at) / mean(at) * 1e3
  let offset_mv = (os1u + os1d) / 2
  let hyst_mv = (os1u - os1d) / 2
  echo "diag offset_up_mv: $&os1u"
  echo "diag offset_down_mv: $&os1d"
  echo "diag hysteresis_mv: $&hyst_mv"
else
  echo "diag offset: OUT did not cross inside the first 3 mV sweep"
end
echo "offset_mv = $&offset_mv"
if offset_only gt 0
  quit
end

* ----------------------------------------------------------------------------
* Drift, recovery and current
* ----------------------------------------------------------------------------
let t2u = vecmin(time + never * (1 - (v(out) gt half) * (time gt 5372n) * (time lt 5671n)))
let t2d = vecmin(time + never * (1 - (v(out) lt half) * (time gt 5671n) * (time lt 5971n)))
let start2 = vecmax(v(out) * (time gt 5374n) * (time lt 5376n))
let ok2 = (t2u lt 1) * (t2d lt 1) * (start2 lt half)
let drift_lsb = 99
if ok2 gt 0
  let at = (time ge t2u) * (time lt t2u + tstep)
  let os2u = mean(dif * at) / mean(at) * 1e3
  let at = (time ge t2d) * (time lt t2d + tstep)
  let os2d = mean(dif * at) / mean(at) * 1e3
  let os2 = (os2u + os2d) / 2
  echo "diag offset_after_full_scale_mv: $&os2"
  if ok1 gt 0
    let drift_lsb = abs(os2 - offset_mv) * 1m / lsb
  end
else
  echo "diag drift: OUT did not cross inside the second 3 mV sweep"
end
echo "drift_lsb = $&drift_lsb"

* change of the stored voltages, both times with INP equal to INN; the
* stage 3 figure is taken across XCC1 and XCC2
let at = (time ge 2600n) * (time lt 2600n + tstep)
let g_a = mean((v(x1.g1) - v(x1.g2)) * at) / mean(at)
let e_a = mean((v(x1.e1) - v(x1.e2) - v(x1.c1) + v(x1.c2)) * at) / mean(at)
let at = (time ge 5521n) * (time lt 5521n + tstep)
let g_b = mean((v(x1.g1) - v(x1.g2)) * at) / mean(at)
let e_b = mean((v(x1.e1) - v(x1.e2) - v(x1.c1) + v(x1.c2)) * at) / mean(at)
let g_drift_mv = (g_b - g_a) * 1e3
let e_drift_mv = (e_b - e_a) * 1e3
echo "diag storage_stage1_change_mv: $&g_drift_mv"
echo "diag storage_stage3_change_mv: $&e_drift_mv"

* decisions after the step to 1 mV below INN, read 4 ns after each edge
let recovery_cycles = 99
let k = 10
let holding = 1
while k gt 0
  let te = 5274.1n + k * 10n
  let high = vecmax(v(out) * (time ge te) * (time lt te + 1n))
  if high lt half
    if holding gt 0
      let recovery_cycles = k
    end
  else
    let holding = 0
  end
  let k = k - 1
end
let before = vecmax(v(out) * (time ge 5264.1n) * (time lt 5265.1n))
if before lt half
  echo "diag recovery: OUT was not high before the step"
  let recovery_cycles = 99
end
echo "recovery_cycles = $&recovery_cycles"

* supply current with OUT steady, and with OUT toggling at equal inputs
let window = (time gt 2800n) * (time lt 5200n)
let iddq_ua = -mean(i(VDDA) * window) / mean(window) * 1e6
let window = (time gt 770n) * (time lt 2600n)
let iddq_toggling_ua = -mean(i(VDDA) * window) / mean(window) * 1e6
echo "diag iddq_ua: $&iddq_ua"
echo "diag iddq_toggling_ua: $&iddq_toggling_ua"
let vdd_logic = v(vddd)[0]
set lastplot = $curplot
setplot const
let vd = {$lastplot}.vdd_logic
destroy all

* ----------------------------------------------------------------------------
* Offset at 0.80 V and input capacitance while AZ is high
* ----------------------------------------------------------------------------
* INP steps by 10 mV at 20 ns and INN at 60 ns, during AZ, for the
* capacitance.
alter @VP[pwl] = [ 0 0.79 20.5n 0.79 20.7n 0.80 107.5n 0.80 107.7n 0.7985 160.5n 0.7985 460.5n 0.8015 760.5n 0.7985 ]
alter @VN[pwl] = [ 0 0.79 60.5n 0.79 60.7n 0.80 ]
tran 50p 765n 0 100p
let win = (time gt 19n) * (time lt 59n)
let qin = integ((v(ps) - v(inp)) / 100 * win)
let cin_high_ff = (vecmax(qin) / 10m - 0.5p) * 1e15
echo "diag input_cap_az_high_ff: $&cin_high_ff"
linearize v(vddd) v(out) v(inp) v(inn)
let half = 0.5 * v(vddd)[0]
let dif = v(inp) - v(inn)
let tu = vecmin(time + never * (1 - (v(out) gt half) * (time gt 161n) * (time lt 460.5n)))
let td = vecmin(time + never * (1 - (v(out) lt half) * (time gt 460.5n) * (time lt 760.5n)))
let start = vecmax(v(out) * (time gt 154n) * (time lt 156n))
if (tu lt 1) * (td lt 1) * (start lt half) gt 0
  let at = (time ge tu) * (time lt tu + tstep)
  let osu = mean(dif * at) / mean(at)
  let at = (time ge td) * (time lt td + tstep)
  let osd = mean(dif * at) / mean(at)
  let os_high = (osu + osd) / 2 * 1e3
  echo "diag offset_at_0v80_mv: $&os_high"
else
  echo "diag offset_at_0v80: OUT did not cross inside the 3 mV sweep"
end
destroy all

* ----------------------------------------------------------------------------
* Offset at 0.80 V after zeroing at 0.44 V
* ----------------------------------------------------------------------------
* Both inputs rise 0.36 V after AZ falls, as HOLD and RAMP do before a
* full-scale crossing. The shift of the trip point is a gain error of the
* conversion and is not part of the stored offset.
alter @VP[pwl] = [ 0 0.44 111n 0.44 131n 0.7985 190.5n 0.7985 490.5n 0.8015 790.5n 0.7985 ]
alter @VN[pwl] = [ 0 0.44 111n 0.44 131n 0.80 ]
tran 50p 795n 0 100p
linearize v(vddd) v(out) v(inp) v(inn)
let half = 0.5 * v(vddd)[0]
let dif = v(inp) - v(inn)
let tu = vecmin(time + never * (1 - (v(out) gt half) * (time gt 191n) * (time lt 490.5n)))
let td = vecmin(time + never * (1 - (v(out) lt half) * (time gt 490.5n) * (time lt 790.5n)))
let start = vecmax(v(out) * (time gt 184n) * (time lt 186n))
if (tu lt 1) * (td lt 1) * (start lt half) gt 0
  let at = (time ge tu) * (time lt tu + tstep)
  let osu = mean(dif * at) / mean(at)
  let at = (time ge td) * (time lt td + tstep)
  let osd = mean(dif * at) / mean(at)
  let os_shift = (osu + osd) / 2 * 1e3
  echo "diag offset_at_0v80_zeroed_at_0v44_mv: $&os_shift"
else
  echo "diag offset_shift: OUT did not cross inside the 3 mV sweep"
end
destroy all

* ----------------------------------------------------------------------------
* Delay at 1 mV overdrive, 0.44 V and 0.86 V common mode
* ----------------------------------------------------------------------------
* The inputs are zeroed equal, then stepped to +1 mV at 110.5 ns and to
* -1 mV at 190.5 ns. COMP_EN is low around each step, so the edges at 160 ns and
* 230 ns see a settled overdrive.
alter RP = 10k
alter RN = 10k
alter @VEN[pwl] = [ 0 0 157n 0 157.2n $&vd 187n $&vd 187.2n 0 227n 0 227.2n $&vd ]
let dl = vector(4)
let ncase = 0
foreach cm 0.44 0.86
  let vhi = $cm + 0.5m
  let vlo = $cm - 0.5m
  alter @VP[pwl] = [ 0 $cm 110.5n $cm 110.7n $&vhi 190.5n $&vhi 190.7n $&vlo ]
  alter @VN[pwl] = [ 0 $cm 110.5n $cm 110.7n $&vlo 190.5n $&vlo 190.7n $&vhi ]
  tran 10p 250n 0 100p
  linearize v(vddd) v(clk) v(out)
  let half = 0.5 * v(vddd)[0]
  let edge_r = vecmin(time + never * (1 - (v(clk) gt half) * (time gt 155n)))
  let edge_f = vecmin(time + never * (1 - (v(clk) gt half) * (time gt 225n)))
  let out_r = vecmin(time + never * (1 - (v(out) gt half) * (time gt 155n)))
  let out_f = vecmin(time + never * (1 - (v(out) lt half) * (time gt 225n)))
  let early = vecmax(v(out) * (time gt 150n) * (time lt 155n))
  let d_r = (out_r - edge_r) * 1e9
  let d_f = (out_f - edge_f) * 1e9
  if early gt half
    let d_r = -1
  end
  echo "diag delay_rise_ns at $cm V: $&d_r"
  echo "diag delay_fall_ns at $cm V: $&d_f"
  set lastplot = $curplot
  setplot const
  let dl[ncase] = {$lastplot}.d_r
  let dl[ncase + 1] = {$lastplot}.d_f
  let ncase = ncase + 2
  destroy all
end
let delay_ns = vecmax(dl)
if vecmin(dl) le 0
  echo "diag delay: an output missed its edge or started on the wrong side"
  let delay_ns = 99
end
echo "delay_ns = $&delay_ns"

* ----------------------------------------------------------------------------
* Kickback, 1 Mohm and 0.5 pF on each input
* ----------------------------------------------------------------------------
* Each common mode is run with the clock stopped and then clocked. The kick
* is the largest distance between the two runs, so the slow settling of the
* AZ step through 1 Mohm does not count. The step itself, the charge of the
* AZ switches on 0.5 pF, is what a floating RAMP takes when AZ falls.
alter RP = 1meg
alter RN = 1meg
let kl = vector(4)
let ncase = 0
foreach cm 0.44 0.86
  let vhi = $cm + 0.5m
  let vlo = $cm - 0.5m
  alter @VP[pwl] = [ 0 $&vhi 1u $&vhi ]
  alter @VN[pwl] = [ 0 $&vlo 1u $&vlo ]
  alter @VEN[pwl] = [ 0 0 1u 0 ]
  tran 10p 300n 0 100p
  linearize v(inp) v(inn)
  set quiet = $curplot
  let before = (time ge 104n) * (time lt 105n)
  let after = (time ge 115n) * (time lt 116n)
  let azstep_mv = (mean(v(inn) * after) / mean(after) - mean(v(inn) * before) / mean(before)) * 1e3
  echo "diag az_release_step_inn_mv at $cm V: $&azstep_mv"
  alter @VEN[pwl] = [ 0 0 107n 0 107.2n $&vd ]
  tran 10p 300n 0 100p
  linearize v(inp) v(inn)
  let after = (time gt 110n)
  let kp = vecmax(abs(v(inp) - {$quiet}.v(inp)) * after)
  let kn = vecmax(abs(v(inn) - {$quiet}.v(inn)) * after)
  let kp_mv = kp * 1e3
  let kn_mv = kn * 1e3
  echo "diag kick_inp_mv at $cm V: $&kp_mv"
  echo "diag kick_inn_mv at $cm V: $&kn_mv"
  set lastplot = $curplot
  setplot const
  let kl[ncase] = {$lastplot}.kp
  let kl[ncase + 1] = {$lastplot}.kn
  let ncase = ncase + 2
  destroy all
end
let kickback_lsb = vecmax(kl) / lsb
echo "kickback_lsb = $&kickback_lsb"
.endc

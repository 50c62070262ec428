comparator testbench: delay, kickback, offset and supply current
* ----------------------------------------------------------------------------
* comparator.sp  comparator delay, kickback, offset and current
* ----------------------------------------------------------------------------

.param cmlow  = 0.44
.param cmhigh = 0.86
.param vod    = 1m

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDDD    vddd    0  {vddd}
VDDA1   vdda1   0  {vdd}
VDDA2   vdda2   0  {vdd}
VDDA3   vdda3   0  {vdd}
VDDA4   vdda4   0  {vdd}
VDDA5   vdda5   0  {vdd}

* ----------------------------------------------------------------------------
* Bias stand-in
* ----------------------------------------------------------------------------
IB1     ib1  0  0.25u
RB1     ib1  0  100Meg
IB2     ib2  0  0.25u
RB2     ib2  0  100Meg
IB3     ib3  0  0.25u
RB3     ib3  0  100Meg
IB4     ib4  0  0.25u
RB4     ib4  0  100Meg
IB5     ib5  0  0.25u
RB5     ib5  0  100Meg

* ----------------------------------------------------------------------------
* Clocks
* ----------------------------------------------------------------------------
* The free-running clock serves the kickback, offset and current cases. The
* delay cases get a gated copy that stops low for 60 ns around every input
* step, so the first edge after each gap sees a settled 1 mV overdrive. The
* gate opens and closes in the low half of the clock to avoid a runt pulse.
VCLK    ckraw   0  pulse(0 {vddd} 5n 200p 200p 4.8n 10n)
RCLK    ckraw   ck1  1k
XBCLK   clk     ck1  vddd 0 sg13g2_buf_1
BGATE   ckgate  0  V = v(ckraw) * (time < 102n || (time > 162n && time < 202n) || (time > 262n && time < 302n) || time > 362n ? 1 : 0)
RGATE   ckgate  ck2  1k
XBGATE  clkd    ck2  vddd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Delay cases at both common modes
* ----------------------------------------------------------------------------
* The overdrive goes to +1 mV at 105 ns, -1 mV at 205 ns and +1 mV at 305 ns.
VDIF    dif  0  pwl(0 {-vod} 105n {-vod} 105.2n {vod} 205n {vod} 205.2n {-vod} 305n {-vod} 305.2n {vod})
BP1     inp1s  0  V = {cmlow}  + v(dif)/2
BN1     inn1s  0  V = {cmlow}  - v(dif)/2
BP2     inp2s  0  V = {cmhigh} + v(dif)/2
BN2     inn2s  0  V = {cmhigh} - v(dif)/2
RP1     inp1s inp1  10k
RN1     inn1s inn1  10k
CP1     inp1  0  0.5p
CN1     inn1  0  0.5p
RP2     inp2s inp2  10k
RN2     inn2s inn2  10k
CP2     inp2  0  0.5p
CN2     inn2  0  0.5p
X1      inp1 inn1 clkd out1 ib1 vdda1 0 comparator
X2      inp2 inn2 clkd out2 ib2 vdda2 0 comparator
CL1     out1 0 5f
CL2     out2 0 5f

* ----------------------------------------------------------------------------
* Kickback cases, 1 Mohm and 0.5 pF on each input
* ----------------------------------------------------------------------------
VP3     inp3s  0  {cmlow + vod/2}
VN3     inn3s  0  {cmlow - vod/2}
VP4     inp4s  0  {cmhigh - vod/2}
VN4     inn4s  0  {cmhigh + vod/2}
RP3     inp3s inp3  1Meg
RN3     inn3s inn3  1Meg
CP3     inp3  0  0.5p
CN3     inn3  0  0.5p
RP4     inp4s inp4  1Meg
RN4     inn4s inn4  1Meg
CP4     inp4  0  0.5p
CN4     inn4  0  0.5p
X3      inp3 inn3 clk out3 ib3 vdda3 0 comparator
X4      inp4 inn4 clk out4 ib4 vdda4 0 comparator
CL3     out3 0 5f
CL4     out4 0 5f

* ----------------------------------------------------------------------------
* Offset case, INP swept 50 mV up and back across INN
* ----------------------------------------------------------------------------
* The mean of the up and down crossings cancels the preamplifier lag.
VP5     inp5s  0  pwl(0 {cmlow - 25m} 20n {cmlow - 25m} 620n {cmlow + 25m} 1220n {cmlow - 25m})
VN5     inn5s  0  {cmlow}
RP5     inp5s inp5  10k
RN5     inn5s inn5  10k
CP5     inp5  0  0.5p
CN5     inn5  0  0.5p
X5      inp5 inn5 clk out5 ib5 vdda5 0 comparator
CL5     out5 0 5f

.options method=gear reltol=1e-4
.save v(vddd) v(vdda3) v(clk) v(clkd) v(out1) v(out2) v(out5) v(inp3) v(inn3) v(inp4) v(inn4)
+     v(inp3s) v(inn3s) v(inp4s) v(inn4s) v(inp5) v(inn5) i(VDDA3)

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* Crossings are read from a 10 ps grid with vector algebra rather than meas,
* whose own printout would be taken for figures.
.control
set num_threads=1
tran 10p 1.25u 0 100p
linearize
let half_d = 0.5 * v(vddd)[0]
let half_a = 0.5 * v(vdda3)[0]
let never = 1

* delay, both polarities at both common modes
let edge_r = vecmin(time + never * (1 - (v(clkd) gt half_d) * (time gt 160n)))
let edge_f = vecmin(time + never * (1 - (v(clkd) gt half_d) * (time gt 260n)))
let d1r = vecmin(time + never * (1 - (v(out1) gt half_a) * (time gt 160n))) - edge_r
let d1f = vecmin(time + never * (1 - (v(out1) lt half_a) * (time gt 260n))) - edge_f
let d2r = vecmin(time + never * (1 - (v(out2) gt half_a) * (time gt 160n))) - edge_r
let d2f = vecmin(time + never * (1 - (v(out2) lt half_a) * (time gt 260n))) - edge_f
let d1r_ns = d1r * 1e9
let d1f_ns = d1f * 1e9
let d2r_ns = d2r * 1e9
let d2f_ns = d2f * 1e9
echo "diag delay_low_rise_ns: $&d1r_ns"
echo "diag delay_low_fall_ns: $&d1f_ns"
echo "diag delay_high_rise_ns: $&d2r_ns"
echo "diag delay_high_fall_ns: $&d2f_ns"
let dl = vector(4)
let dl[0] = d1r_ns
let dl[1] = d1f_ns
let dl[2] = d2r_ns
let dl[3] = d2f_ns
let delay_ns = vecmax(dl)
if vecmin(dl) le 0
  echo "diag delay: an output missed its edge or started on the wrong side"
  let delay_ns = 99
end
echo "delay_ns = $&delay_ns"

* kickback, peak distance from the source value after the first cycle
let after = time gt 20n
let kl = vector(4)
let kl[0] = vecmax(abs(v(inp3) - v(inp3s)) * after)
let kl[1] = vecmax(abs(v(inn3) - v(inn3s)) * after)
let kl[2] = vecmax(abs(v(inp4) - v(inp4s)) * after)
let kl[3] = vecmax(abs(v(inn4) - v(inn4s)) * after)
let k3p = kl[0] * 1e3
let k3n = kl[1] * 1e3
let k4p = kl[2] * 1e3
let k4n = kl[3] * 1e3
echo "diag kick_low_inp_mv: $&k3p"
echo "diag kick_low_inn_mv: $&k3n"
echo "diag kick_high_inp_mv: $&k4p"
echo "diag kick_high_inn_mv: $&k4n"
let kickback_lsb = vecmax(kl) / 1.406e-3
echo "kickback_lsb = $&kickback_lsb"

* offset, INP minus INN at the rising and the falling crossing of OUT
let dif5 = v(inp5) - v(inn5)
let up = (v(out5) gt half_a) * (time gt 30n) * (time lt 620n)
let down = (v(out5) lt half_a) * (time gt 630n)
let t_up = vecmin(time + never * (1 - up))
let t_down = vecmin(time + never * (1 - down))
let at_up = (time ge t_up) * (time lt t_up + 10p)
let at_down = (time ge t_down) * (time lt t_down + 10p)
let offset_mv = 99
let crossed = (t_up lt 1) * (t_down lt 1) * (v(out5)[2000] lt half_a)
if crossed gt 0
  let os_up = mean(dif5 * at_up) / mean(at_up) * 1e3
  let os_down = mean(dif5 * at_down) / mean(at_down) * 1e3
  echo "diag offset_up_mv: $&os_up"
  echo "diag offset_down_mv: $&os_down"
  let offset_mv = (os_up + os_down) / 2
else
  echo "diag offset: OUT did not cross inside the 50 mV sweep"
end
echo "offset_mv = $&offset_mv"

* supply current while clocked
let window = (time gt 200n) * (time lt 1.2u)
let iddq_ua = -mean(i(VDDA3) * window) / mean(window) * 1e6
echo "diag iddq_ua: $&iddq_ua"
.endc
.end

comparator testbench: delay, kickback, offset and supply current
* ----------------------------------------------------------------------------
* comparator.sp  comparator delay, kickback, offset and current
* ----------------------------------------------------------------------------

.param cmlow  = 0.44
.param cmhigh = 0.84
.param vod    = 1m
.param lsb    = 1.406m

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
IB1     ib1  0  1u
RB1     ib1  0  100Meg
IB2     ib2  0  1u
RB2     ib2  0  100Meg
IB3     ib3  0  1u
RB3     ib3  0  100Meg
IB4     ib4  0  1u
RB4     ib4  0  100Meg
IB5     ib5  0  1u
RB5     ib5  0  100Meg

* ----------------------------------------------------------------------------
* Clocks
* ----------------------------------------------------------------------------
* The free-running clock serves the kickback, offset and current cases. The
* delay cases get a gated copy that stops low for 60 ns around every input
* step, so the first edge after each gap sees a settled 1 mV overdrive.
VCLK    ckraw   0  pulse(0 {vddd} 5n 200p 200p 4.8n 10n)
RCLK    ckraw   ck1  1k
XBCLK   clk     ck1  vddd 0 sg13g2_buf_1
BGATE   ckgate  0  V = v(ckraw) * (time < 100n || (time > 160n && time < 200n) || (time > 260n && time < 300n) || time > 360n ? 1 : 0)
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
* Offset case, INP ramped 4 mV across INN in 1.2 us
* ----------------------------------------------------------------------------
VP5     inp5s  0  pwl(0 {cmlow - 2m} 20n {cmlow - 2m} 1.22u {cmlow + 2m})
VN5     inn5s  0  {cmlow}
RP5     inp5s inp5  10k
RN5     inn5s inn5  10k
CP5     inp5  0  0.5p
CN5     inn5  0  0.5p
X5      inp5 inn5 clk out5 ib5 vdda5 0 comparator
CL5     out5 0 5f

.options method=gear reltol=1e-4
.save v(vddd) v(vdda3) v(inp3s) v(inn3s) v(inp4s) v(inn4s) v(clk) v(clkd) v(out1) v(out2) v(out5) v(inp3) v(inn3) v(inp4) v(inn4) v(inp5) v(inn5) i(VDDA3)
+     v(x1.prep) v(x1.pren) v(x1.sb) v(x1.ob)

.control
set num_threads=1
tran 100p 1.25u

* delay, both polarities at both common modes
let half_d = 0.5 * v(vddd)[0]
let half_a = 0.5 * v(vdda3)[0]
meas tran d1r trig v(clkd) val=half_d rise=1 td=150n targ v(out1) val=half_a rise=1 td=150n
meas tran d1f trig v(clkd) val=half_d rise=1 td=250n targ v(out1) val=half_a fall=1 td=250n
meas tran d2r trig v(clkd) val=half_d rise=1 td=150n targ v(out2) val=half_a rise=1 td=150n
meas tran d2f trig v(clkd) val=half_d rise=1 td=250n targ v(out2) val=half_a fall=1 td=250n
let dl = vector(4)
let dl[0] = d1r
let dl[1] = d1f
let dl[2] = d2r
let dl[3] = d2f
let worst = vecmax(dl)
echo "delay_low_rise_ns = $&d1r"
echo "delay_low_fall_ns = $&d1f"
echo "delay_high_rise_ns = $&d2r"
echo "delay_high_fall_ns = $&d2f"
let delay_ns = worst * 1e9
echo "delay_ns = $&delay_ns"

* kickback, peak distance from the source value after the first cycle
let after = time gt 20e-9
let e3p = abs(v(inp3) - v(inp3s)) * after
let e3n = abs(v(inn3) - v(inn3s)) * after
let e4p = abs(v(inp4) - v(inp4s)) * after
let e4n = abs(v(inn4) - v(inn4s)) * after
let k3p = vecmax(e3p)
let k3n = vecmax(e3n)
let k4p = vecmax(e4p)
let k4n = vecmax(e4n)
let kl = vector(4)
let kl[0] = k3p
let kl[1] = k3n
let kl[2] = k4p
let kl[3] = k4n
let kickback_lsb = vecmax(kl) / 1.406e-3
echo "kickback_lsb = $&kickback_lsb"

* offset, INP minus INN where OUT first rises
meas tran out5_start find v(out5) at=30n
meas tran tcross when v(out5)=half_a rise=1 td=30n
meas tran vp5 find v(inp5) at=$&tcross
meas tran vn5 find v(inn5) at=$&tcross
let offset_mv = (vp5 - vn5) * 1e3
if out5_start > half_a
  echo "offset out of the ramp range"
  let offset_mv = 99
end
echo "offset_mv = $&offset_mv"

* supply current while clocked
meas tran idd3 avg i(VDDA3) from=200n to=1.2u
let iddq_ua = -idd3 * 1e6
echo "iddq_ua = $&iddq_ua"
.endc
.end

* ----------------------------------------------------------------------------
* channel_front.sp  whole channel with its bench supplies and loads
* ----------------------------------------------------------------------------
* Included by the channel testbenches, which give the RANGE source, the
* sensor pulses (an include written by hits.py) and t_stop.

.include $ROOT/analog/afe.sp
.include $ROOT/analog/channel.sp
.model wilkinson_logic d_cosim simulation="$ROOT/build/cosim/wilkinson_cosim.so" delay=200p
.options method=gear reltol=1e-3

.param ileak = 0
.csparam t_stop = {t_stop}

* ----------------------------------------------------------------------------
* Supplies, bias, clock and reset
* ----------------------------------------------------------------------------
Vdda  VDDA 0 {vdd}
Vddd  VDDD 0 {vddd}
Ibias 0 IBIAS 1u
Rbias IBIAS 0 100meg

Vclk   CLK_SRC 0 pulse(0 {vddd} 5n 200p 200p 4.8n 10n)
Rclk   CLK_SRC CLK 1k
Vrst   RST_SRC 0 pwl(0 0 200n 0 200.2n {vddd})
Rrst   RST_SRC RST_N 1k
Rrange RANGE_SRC RANGE 1k

* ----------------------------------------------------------------------------
* Sensor
* ----------------------------------------------------------------------------
Csensor IN 0 100f
Ileak   0 IN {ileak}
Vsensor IN SENSOR 0

* ----------------------------------------------------------------------------
* Channel and output loads
* ----------------------------------------------------------------------------
Xchannel IN RANGE IBIAS CLK RST_N
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 VALID BUSY
+ VDDA VDDD 0 channel

* Until the logic has evaluated, its outputs are low, so HOLD, RAMP and the
* comparator's storage nodes float. The operating point holds them at
* levels near their working ones and the transient releases them at once.
* The logic starts in reset, which joins HOLD and RAMP and zeroes the
* comparator.
.ic v(xchannel.hold)=0.44 v(xchannel.ramp)=0.44
.ic v(xchannel.xafe.xcomp.g1)=0.6 v(xchannel.xafe.xcomp.g2)=0.6
.ic v(xchannel.xafe.xcomp.e1)=0.6 v(xchannel.xafe.xcomp.e2)=0.6

Cl0 CODE0 0 10f
Cl1 CODE1 0 10f
Cl2 CODE2 0 10f
Cl3 CODE3 0 10f
Cl4 CODE4 0 10f
Cl5 CODE5 0 10f
Cl6 CODE6 0 10f
Cl7 CODE7 0 10f
Clv VALID 0 10f
Clb BUSY  0 10f

.save i(vsensor) v(RANGE) v(VALID) v(BUSY) v(CODE0) v(CODE1) v(CODE2) v(CODE3)
+ v(CODE4) v(CODE5) v(CODE6) v(CODE7) v(xchannel.l_discharge) v(xchannel.l_ramp_rst)
+ v(xchannel.l_ramp_en) v(xchannel.l_hold_off_b) v(xchannel.l_track)
+ v(xchannel.csp_out) v(xchannel.hold) v(xchannel.ramp) v(xchannel.follow)

.control
set num_threads=1

* The d_cosim instance makes ngspice cut trtol from 7 to 1, which doubles the
* time points per clock cycle. Restore the default that every analog bench uses.
set xtrtol=7
set wr_singlescale
set wr_vecnames
tran 0.5n $&t_stop 0 1n
linearize
let i_sensor = i(vsensor)
let range = v(RANGE)
let valid = v(VALID)
let busy = v(BUSY)
let discharge = v(xchannel.l_discharge)
let ramp_rst = v(xchannel.l_ramp_rst)
let ramp_en = v(xchannel.l_ramp_en)
let hold_off_b = v(xchannel.l_hold_off_b)
let track = v(xchannel.l_track)
let code0 = v(CODE0)
let code1 = v(CODE1)
let code2 = v(CODE2)
let code3 = v(CODE3)
let code4 = v(CODE4)
let code5 = v(CODE5)
let code6 = v(CODE6)
let code7 = v(CODE7)
wrdata channel.txt i_sensor range valid busy discharge ramp_rst ramp_en hold_off_b track code0 code1 code2 code3 code4 code5 code6 code7
let csp_out = v(xchannel.csp_out)
let hold = v(xchannel.hold)
let ramp = v(xchannel.ramp)
let follow = v(xchannel.follow)
wrdata analog.txt csp_out hold ramp follow busy
.endc

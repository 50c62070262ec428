comwilk channel bench
* ----------------------------------------------------------------------------
* channel.sp  whole channel converting hits in both ranges
* ----------------------------------------------------------------------------

.include $ROOT/analog/afe.sp
.include $ROOT/analog/channel.sp
.model wilkinson_logic d_cosim simulation="$ROOT/build/cosim/wilkinson_cosim.so"
.options method=gear reltol=1e-4

.param ileak = 0
.param qe    = 1.602176634e-19
.param width = 4n

* ----------------------------------------------------------------------------
* Supplies, bias and clock
* ----------------------------------------------------------------------------
Vdda  VDDA 0 {vdd}
Vddd  VDDD 0 {vddd}
Ibias 0 IBIAS 1u
Rbias IBIAS 0 100meg

Vclk   CLK_SRC 0 pulse(0 {vddd} 5n 200p 200p 4.8n 10n)
Rclk   CLK_SRC CLK 1k
Vrst   RST_SRC 0 pwl(0 0 200n 0 200.2n {vddd})
Rrst   RST_SRC RST_N 1k
Vrange RANGE_SRC 0 pwl(0 0 13u 0 13.0002u {vddd})
Rrange RANGE_SRC RANGE 1k

* ----------------------------------------------------------------------------
* Sensor
* ----------------------------------------------------------------------------
* Each hit is a 4 ns charge pulse.  High gain (RANGE low): 30 ke-, then
* 0.5 ke- 3 us later, right after the zeroing that follows the full-scale
* conversion, then 8, 2 and 15 ke- and a 25 ke- hit during the last
* conversion.  No charge from 9 to 25.6 us.  Low gain after the change at
* 13 us: 40 ke- in the comparison steps of the first idle zeroing, which
* starts 256 cycles after the range settling ends (25.665 us, set by the
* clock alone), then 2 ke- right after its conversion, 120 ke-, 8 ke- 3 us
* later, 30 and 60 ke- and a 100 ke- hit during the last conversion.
Csensor IN 0 100f
Ileak   0 IN {ileak}
Vsensor IN SENSOR 0
Isensor SENSOR 0 pwl(
+ 0 0
+ 1.0u    0 {1.0u+0.2n} {30000*qe/width} {1.0u+width} {30000*qe/width} {1.0u+width+0.2n} 0
+ 4.0u    0 {4.0u+0.2n} {500*qe/width} {4.0u+width} {500*qe/width} {4.0u+width+0.2n} 0
+ 5.0u    0 {5.0u+0.2n} {8000*qe/width} {5.0u+width} {8000*qe/width} {5.0u+width+0.2n} 0
+ 6.5u    0 {6.5u+0.2n} {2000*qe/width} {6.5u+width} {2000*qe/width} {6.5u+width+0.2n} 0
+ 7.5u    0 {7.5u+0.2n} {15000*qe/width} {7.5u+width} {15000*qe/width} {7.5u+width+0.2n} 0
+ 8.5u    0 {8.5u+0.2n} {25000*qe/width} {8.5u+width} {25000*qe/width} {8.5u+width+0.2n} 0
+ 25.667u 0 {25.667u+0.2n} {40000*qe/width} {25.667u+width} {40000*qe/width} {25.667u+width+0.2n} 0
+ 27u     0 {27u+0.2n} {2000*qe/width} {27u+width} {2000*qe/width} {27u+width+0.2n} 0
+ 28u     0 {28u+0.2n} {120000*qe/width} {28u+width} {120000*qe/width} {28u+width+0.2n} 0
+ 31u     0 {31u+0.2n} {8000*qe/width} {31u+width} {8000*qe/width} {31u+width+0.2n} 0
+ 32u     0 {32u+0.2n} {30000*qe/width} {32u+width} {30000*qe/width} {32u+width+0.2n} 0
+ 33u     0 {33u+0.2n} {60000*qe/width} {33u+width} {60000*qe/width} {33u+width+0.2n} 0
+ 33.5u   0 {33.5u+0.2n} {100000*qe/width} {33.5u+width} {100000*qe/width} {33.5u+width+0.2n} 0 )

* ----------------------------------------------------------------------------
* Channel and output loads
* ----------------------------------------------------------------------------
Xchannel IN RANGE IBIAS CLK RST_N
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 VALID BUSY
+ VDDA VDDD 0 channel

* Before the logic has evaluated, its outputs are low and HOLD and RAMP
* float. The operating point holds both at the baseline, and the transient
* releases them at once; the logic starts in reset, which resets both.
.ic v(xchannel.hold)=0.44 v(xchannel.ramp)=0.44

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
+ v(CODE4) v(CODE5) v(CODE6) v(CODE7) v(xchannel.csp_out) v(xchannel.hold) v(xchannel.ramp)

.control
set num_threads=1

* The d_cosim instance makes ngspice cut trtol from 7 to 1, which doubles the
* time points per clock cycle. Restore the default that every analog bench uses.
set xtrtol=7
set wr_singlescale
set wr_vecnames
tran 0.5n 35u 0 1n
linearize i(vsensor) v(RANGE) v(VALID) v(BUSY) v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(CODE4) v(CODE5) v(CODE6) v(CODE7) v(xchannel.csp_out) v(xchannel.hold) v(xchannel.ramp)
let i_sensor = i(vsensor)
let range = v(RANGE)
let valid = v(VALID)
let busy = v(BUSY)
let code0 = v(CODE0)
let code1 = v(CODE1)
let code2 = v(CODE2)
let code3 = v(CODE3)
let code4 = v(CODE4)
let code5 = v(CODE5)
let code6 = v(CODE6)
let code7 = v(CODE7)
wrdata channel.txt i_sensor range valid busy code0 code1 code2 code3 code4 code5 code6 code7
let csp_out = v(xchannel.csp_out)
let hold = v(xchannel.hold)
let ramp = v(xchannel.ramp)
wrdata analog.txt csp_out hold ramp busy
.endc
.end

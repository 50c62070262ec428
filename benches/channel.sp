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
* Each hit is a 4 ns charge pulse.  High gain (RANGE low): 0.5, 8, 30 and
* 2 ke- (3 us after full scale), 15 ke- and a 25 ke- hit during its
* conversion; no charge from 10 to 13 us.  Low gain after the change at
* 13 us: 2, 30, 120 and 8 ke- (3 us after full scale), 60 ke- and a
* 100 ke- hit during its conversion.
Csensor IN 0 100f
Ileak   0 IN {ileak}
Vsensor IN SENSOR 0
Isensor SENSOR 0 pwl(
+ 0 0
+ 1.0u 0 {1.0u+0.2n}  {500*qe/width}    {1.0u+width}  {500*qe/width}    {1.0u+width+0.2n}  0
+ 2.0u 0 {2.0u+0.2n}  {8000*qe/width}   {2.0u+width}  {8000*qe/width}   {2.0u+width+0.2n}  0
+ 3.5u 0 {3.5u+0.2n}  {30000*qe/width}  {3.5u+width}  {30000*qe/width}  {3.5u+width+0.2n}  0
+ 6.5u 0 {6.5u+0.2n}  {2000*qe/width}   {6.5u+width}  {2000*qe/width}   {6.5u+width+0.2n}  0
+ 7.5u 0 {7.5u+0.2n}  {15000*qe/width}  {7.5u+width}  {15000*qe/width}  {7.5u+width+0.2n}  0
+ 8.5u 0 {8.5u+0.2n}  {25000*qe/width}  {8.5u+width}  {25000*qe/width}  {8.5u+width+0.2n}  0
+ 24u  0 {24u+0.2n}   {2000*qe/width}   {24u+width}   {2000*qe/width}   {24u+width+0.2n}   0
+ 25u  0 {25u+0.2n}   {30000*qe/width}  {25u+width}   {30000*qe/width}  {25u+width+0.2n}   0
+ 26u  0 {26u+0.2n}   {120000*qe/width} {26u+width}   {120000*qe/width} {26u+width+0.2n}   0
+ 29u  0 {29u+0.2n}   {8000*qe/width}   {29u+width}   {8000*qe/width}   {29u+width+0.2n}   0
+ 30u  0 {30u+0.2n}   {60000*qe/width}  {30u+width}   {60000*qe/width}  {30u+width+0.2n}   0
+ 31u  0 {31u+0.2n}   {100000*qe/width} {31u+width}   {100000*qe/width} {31u+width+0.2n}   0 )

* ----------------------------------------------------------------------------
* Channel and output loads
* ----------------------------------------------------------------------------
Xchannel IN RANGE IBIAS CLK RST_N
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 VALID BUSY
+ VDDA VDDD 0 channel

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
+ v(CODE4) v(CODE5) v(CODE6) v(CODE7) v(xchannel.xafe.csp_out) v(xchannel.xafe.hold) v(xchannel.xafe.ramp)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 32.5u
linearize i(vsensor) v(RANGE) v(VALID) v(BUSY) v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(CODE4) v(CODE5) v(CODE6) v(CODE7)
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
.endc
.end

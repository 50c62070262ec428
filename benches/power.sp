comwilk analog power at a 100 kHz hit rate
* ----------------------------------------------------------------------------
* power.sp  analog supply power over one 10 us hit period
* ----------------------------------------------------------------------------
* The period starts with the hit at 2 us, once the channel has left reset
* through its full ZERO.
* The bias input current is counted with VDDA, since on the chip it comes
* from a reference on the same supply.  The logic supply is left out.

.include $ROOT/analog/afe.sp
.include $ROOT/analog/channel.sp
.model wilkinson_logic d_cosim simulation="$ROOT/build/cosim/wilkinson_cosim.so"
.options method=gear reltol=1e-3

.param qe     = 1.602176634e-19
.param width  = 4n
.param ibias  = 1u
.param charge = 15000

Vdda  VDDA 0 {vdd}
Vddd  VDDD 0 {vddd}
Ibias 0 IBIAS_SRC {ibias}
Vibias IBIAS_SRC IBIAS 0
Rbias IBIAS 0 100meg

Vclk   CLK_SRC 0 pulse(0 {vddd} 5n 200p 200p 4.8n 10n)
Rclk   CLK_SRC CLK 1k
Vrst   RST_SRC 0 pwl(0 0 200n 0 200.2n {vddd})
Rrst   RST_SRC RST_N 1k
Rrange RANGE 0 1k

Csensor IN 0 100f
Isensor IN 0 pulse(0 {charge*qe/width} 2u 0.2n 0.2n {width-0.2n} 10u)

Xchannel IN RANGE IBIAS CLK RST_N
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 VALID BUSY
+ VDDA VDDD 0 channel

* Until the logic has evaluated, its outputs are low, so HOLD, RAMP and the
* comparator's storage nodes float. The operating point holds them at
* levels near their working ones.
.ic v(xchannel.hold)=0.44 v(xchannel.ramp)=0.44
.ic v(xchannel.xafe.xcomp.g1)=0.6 v(xchannel.xafe.xcomp.g2)=0.6
.ic v(xchannel.xafe.xcomp.e1)=0.6 v(xchannel.xafe.xcomp.e2)=0.6

.save i(vdda) i(vibias) v(VDDA)

.control
set num_threads=1

* The d_cosim instance makes ngspice cut trtol from 7 to 1, which doubles the
* time points per clock cycle. Restore the default that every analog bench uses.
set xtrtol=7
tran 1n 12u
meas tran idda avg i(vdda) from=2u to=12u
meas tran ibias_a avg i(vibias) from=2u to=12u
meas tran vdda_v avg v(VDDA) from=2u to=12u
let analog = (-idda + ibias_a) * vdda_v * 1e6
echo "analog_uw = $&analog"
.endc
.end

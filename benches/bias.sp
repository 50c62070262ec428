bias testbench: branch currents, references, start-up and reset load
* ----------------------------------------------------------------------------
* bias.sp  bias block currents, references, start-up, reset
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and bias input, ramped from zero over 10 us
* ----------------------------------------------------------------------------
VDDA    vdda  0  pwl(0 0 10u {vdd})
VBIAS   vddb  0  pwl(0 0 10u {vdd})
VDDD    vddd  0  pwl(0 0 10u {vddd})
IBIAS   0  ibias  pwl(0 0 10u 1u)
RBIAS   ibias  0  100Meg

X1  ibias vref_in vref_park vref_k vrst ib_csp ib_krum ib_pdh ib_ramp ib_comp vddb 0 bias

* ----------------------------------------------------------------------------
* Branch loads, diode-connected PMOS as in the blocks
* ----------------------------------------------------------------------------
VMCSP   vdda  scsp   0
VMKRUM  vdda  skrum  0
VMPDH   vdda  spdh   0
VMRAMP  vdda  sramp  0
VMCOMP  vdda  scomp  0
XLCSP   ib_csp  ib_csp  scsp  vdda sg13_lv_pmos w=4u   l=8u
XLKRUM  ib_krum ib_krum skrum vdda sg13_lv_pmos w=0.4u l=8u
XLPDH   ib_pdh  ib_pdh  spdh  vdda sg13_lv_pmos w=4u   l=8u
XLRAMP  ib_ramp ib_ramp sramp vdda sg13_lv_pmos w=1u   l=8u
XLCOMP  ib_comp ib_comp scomp vdda sg13_lv_pmos w=4u   l=8u

* ----------------------------------------------------------------------------
* Reference loads
* ----------------------------------------------------------------------------
* VREF_PARK sees the parked plates of 12 Cf units, VREF_K and VREF_IN one gate.
XLPARK  vref_park csp_out cap_cmim w=4.6u l=4.6u
VCSP    csp_out 0 pwl(0 0 10u 0.44 30u 0.44 30.01u 0.80 40u 0.80)
CLK     vref_k   0  5f
CLIN    vref_in  0  50f

* ----------------------------------------------------------------------------
* Reset load on VRST
* ----------------------------------------------------------------------------
* 1 pF is charged to 0.86 V through a PMOS and then dumped onto VRST through
* an NMOS switch for one 10 ns cycle.
VHI     vhi  0  0.86
VCHG    chg0 0  pwl(0 0 10u {vddd} 29.9u {vddd} 29.9002u 0 30.4u 0 30.4002u {vddd})
XBCHG   chg  chg0 vddd 0 sg13g2_buf_1
XSCHG   hc   chg  vhi  vddd sg13_lv_pmos w=2u l=0.13u
VRS0    rst0 0  pwl(0 0 30.5u 0 30.5002u {vddd} 30.51u {vddd} 30.5102u 0)
XBRST   rst  rst0 vddd 0 sg13g2_buf_1
XSRST   hc   rst  vrst 0    sg13_lv_nmos w=2u l=0.13u
CHC     hc   0  1p

.options method=gear reltol=1e-4
.save v(vref_in) v(vref_park) v(vref_k) v(vrst) v(hc) i(VMCSP) i(VMKRUM) i(VMPDH) i(VMRAMP) i(VMCOMP) i(VBIAS)
+     v(ib_csp) v(x1.vcn) v(x1.fa)

.control
set num_threads=1
tran 2n 40u 0 10n
let tend = 29.5u

* values before the reset test
meas tran i_csp  find i(VMCSP)  at=$&tend
meas tran i_krum find i(VMKRUM) at=$&tend
meas tran i_pdh  find i(VMPDH)  at=$&tend
meas tran i_ramp find i(VMRAMP) at=$&tend
meas tran i_comp find i(VMCOMP) at=$&tend
meas tran i_dd   find i(VBIAS)  at=$&tend
meas tran v_k    find v(vref_k)    at=$&tend
meas tran v_in   find v(vref_in)   at=$&tend
meas tran v_park find v(vref_park) at=$&tend
meas tran v_rst  find v(vrst)      at=$&tend
let i_csp_ua  = i_csp  * 1e6
let i_krum_na = i_krum * 1e9
let i_pdh_ua  = i_pdh  * 1e6
let i_ramp_na = i_ramp * 1e9
let i_comp_ua = i_comp * 1e6
let idd_ua    = -i_dd   * 1e6
echo "i_csp_ua = $&i_csp_ua"
echo "i_krum_na = $&i_krum_na"
echo "i_pdh_ua = $&i_pdh_ua"
echo "i_ramp_na = $&i_ramp_na"
echo "i_comp_ua = $&i_comp_ua"
echo "vref_k = $&v_k"
echo "vref_in = $&v_in"
echo "vref_park = $&v_park"
echo "vrst = $&v_rst"
echo "idd_ua = $&idd_ua"

* start-up, last time any output is outside 1% or 2 mV of its final value
let before = time lt tend
let late = 0 * time
let bad = before * (abs(v(vref_k) - v_k) gt 2e-3)
let late = late + bad - late * bad
let bad = before * (abs(v(vref_in) - v_in) gt 2e-3)
let late = late + bad - late * bad
let bad = before * (abs(v(vref_park) - v_park) gt 2e-3)
let late = late + bad - late * bad
let bad = before * (abs(v(vrst) - v_rst) gt 2e-3)
let late = late + bad - late * bad
let bad = before * (abs(i(VMCSP) - i_csp) gt abs(0.01 * i_csp))
let late = late + bad - late * bad
let bad = before * (abs(i(VMKRUM) - i_krum) gt abs(0.01 * i_krum))
let late = late + bad - late * bad
let bad = before * (abs(i(VMPDH) - i_pdh) gt abs(0.01 * i_pdh))
let late = late + bad - late * bad
let bad = before * (abs(i(VMRAMP) - i_ramp) gt abs(0.01 * i_ramp))
let late = late + bad - late * bad
let bad = before * (abs(i(VMCOMP) - i_comp) gt abs(0.01 * i_comp))
let late = late + bad - late * bad
let settle_us = vecmax(time * late) * 1e6
echo "settle_us = $&settle_us"

* reset of 1 pF from 0.86 V
meas tran vrst_peak max v(vrst) from=30.49u to=30.6u
meas tran vrst_end find v(vrst) at=30.54u
meas tran hold_end find v(hc) at=30.51u
let vrst_peak_v = vrst_peak
let vrst_err_mv = (vrst_end - v_rst) * 1e3
let reset_err_mv = (hold_end - v_rst) * 1e3
echo "vrst_peak_v = $&vrst_peak_v"
echo "vrst_err_mv = $&vrst_err_mv"
echo "reset_err_mv = $&reset_err_mv"

* VREF_PARK disturbance from a 0.36 V output edge
meas tran park_peak max v(vref_park) from=30u to=31u
let park_step_mv = (park_peak - v_park) * 1e3
echo "park_step_mv = $&park_step_mv"
.endc
.end

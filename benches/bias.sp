bias testbench: branch currents, references and start-up
* ----------------------------------------------------------------------------
* bias.sp  bias block currents, references and start-up
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and bias input, ramped from zero over 10 us
* ----------------------------------------------------------------------------
VDDA    vdda  0  pwl(0 0 10u {vdd})
VBIAS   vddb  0  pwl(0 0 10u {vdd})
VDDD    vddd  0  pwl(0 0 10u {vddd})
IBIAS   0  ibias  pwl(0 0 10u 1u)
RBIAS   ibias  0  100Meg

X1  ibias vref_in vref_park vref_k ib_csp ib_krum ib_pdh ib_ramp ib_comp vddb 0 bias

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
XLCOMP  ib_comp ib_comp scomp vdda sg13_lv_pmos w=1u   l=8u

* ----------------------------------------------------------------------------
* Reference loads
* ----------------------------------------------------------------------------
* VREF_PARK sees the parked plates of 12 Cf units, VREF_K and VREF_IN one gate.
XLPARK  vref_park csp_out cap_cmim w=4.6u l=4.6u
VCSP    csp_out 0 pwl(0 0 10u 0.44 30u 0.44 30.01u 0.80 40u 0.80)
CLK     vref_k   0  5f
CLIN    vref_in  0  50f

.options method=gear reltol=1e-4
.save v(vref_in) v(vref_park) v(vref_k) i(VMCSP) i(VMKRUM) i(VMPDH) i(VMRAMP) i(VMCOMP) i(VBIAS)
+     v(ib_csp) v(x1.vcn)

* ----------------------------------------------------------------------------
* Diagnostics
* ----------------------------------------------------------------------------
* No row reads this bench, so every value is printed as a diagnostic, and
* values are taken with vector algebra because meas prints its own lines.
.control
set num_threads=1
tran 2n 40u 0 10n
linearize
let tend = 29.5u
let at_end = (time ge tend) * (time lt tend + 2n)
let scale = 1 / mean(at_end)

* levels before the reset test
let i_csp_ua  = mean(i(VMCSP)  * at_end) * scale * 1e6
let i_krum_na = mean(i(VMKRUM) * at_end) * scale * 1e9
let i_pdh_ua  = mean(i(VMPDH)  * at_end) * scale * 1e6
let i_ramp_na = mean(i(VMRAMP) * at_end) * scale * 1e9
let i_comp_ua = mean(i(VMCOMP) * at_end) * scale * 1e6
let idd_ua    = -mean(i(VBIAS) * at_end) * scale * 1e6
let v_k    = mean(v(vref_k)    * at_end) * scale
let v_in   = mean(v(vref_in)   * at_end) * scale
let v_park = mean(v(vref_park) * at_end) * scale
echo "diag i_csp_ua: $&i_csp_ua"
echo "diag i_krum_na: $&i_krum_na"
echo "diag i_pdh_ua: $&i_pdh_ua"
echo "diag i_ramp_na: $&i_ramp_na"
echo "diag i_comp_ua: $&i_comp_ua"
echo "diag idd_ua: $&idd_ua"
echo "vref_k_v = $&v_k"
echo "diag vref_in_v: $&v_in"
echo "diag vref_park_v: $&v_park"

* start-up, last time any output is outside 1% or 2 mV of its final value
let before = time lt tend
let late = 0 * time
let bad = before * (abs(v(vref_k) - v_k) gt 2e-3)
let late = late + bad - late * bad
let bad = before * (abs(v(vref_in) - v_in) gt 2e-3)
let late = late + bad - late * bad
let bad = before * (abs(v(vref_park) - v_park) gt 2e-3)
let late = late + bad - late * bad
let bad = before * (abs(i(VMCSP) * 1e6 - i_csp_ua) gt abs(0.01 * i_csp_ua))
let late = late + bad - late * bad
let bad = before * (abs(i(VMKRUM) * 1e9 - i_krum_na) gt abs(0.01 * i_krum_na))
let late = late + bad - late * bad
let bad = before * (abs(i(VMPDH) * 1e6 - i_pdh_ua) gt abs(0.01 * i_pdh_ua))
let late = late + bad - late * bad
let bad = before * (abs(i(VMRAMP) * 1e9 - i_ramp_na) gt abs(0.01 * i_ramp_na))
let late = late + bad - late * bad
let bad = before * (abs(i(VMCOMP) * 1e6 - i_comp_ua) gt abs(0.01 * i_comp_ua))
let late = late + bad - late * bad
let bias_settle_us = vecmax(time * late) * 1e6
echo "diag bias_settle_us: $&bias_settle_us"

* VREF_PARK disturbance from a 0.36 V output edge
let win_park = (time ge 30u) * (time le 31u)
let park_step_mv = (vecmax(v(vref_park) * win_park) - v_park) * 1e3
echo "diag park_step_mv: $&park_step_mv"
.endc
.end

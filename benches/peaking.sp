CSP peaking time with the 100 fF sensor
* ----------------------------------------------------------------------------
* peaking.sp  CSP peaking time at full-scale charge, both ranges
* ----------------------------------------------------------------------------

.param range = 0
.param ke    = 30
.param ileak = 0
.param tq    = 20n

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vdda  vdda 0 {vdd}
Vddd  vddd 0 {vddd}

* ----------------------------------------------------------------------------
* Bias block
* ----------------------------------------------------------------------------

Ibias   0 ibias 1u
Rbias   ibias 0 100meg
Xbias   ibias vref_in vref_park vref_k ib_csp ib_krum vdda vdda vdda
+       vdda 0 bias

* ----------------------------------------------------------------------------
* Range drivers
* ----------------------------------------------------------------------------

Vrange  range_in 0 {range*vddd}
Xbuf    range   range_in vddd 0 sg13g2_buf_1
Xinv    range_b range_in vddd 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* Sensor and load
* ----------------------------------------------------------------------------

* electrons leave IN, so the charge pulse sinks current from it
Cdet    in 0 100f
Ileak   0  in {ileak}
Iq      in 0 pulse(0 {ke*1e3*1.602e-19/1n} {tq} 0.1n 0.1n 0.9n)
Cpdh    out 0 20f    ; PDH input gate stand-in

Xcsp in out range range_b range vref_in vref_park vref_k ib_csp ib_krum vdda 0 csp

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(out)
foreach r 0 1
  alterparam range=$r
  if $r = 0
    alterparam ke=30
  else
    alterparam ke=120
  end
  reset
  tran 0.02n 160n

  * peak and edges from vectors, since a .meas line would print as a figure
  let window = time gt 20n
  let vstart = vecmax(v(out)*(time lt 19n)*(time gt 18n))
  let vpeak = vecmax(v(out)*window)
  let tpeak = vecmax(time*(v(out) ge vpeak)*window)
  let v10 = vstart + 0.1*(vpeak - vstart)
  let v90 = vstart + 0.9*(vpeak - vstart)
  let t10 = vecmin(time + 1*((v(out) lt v10) | (time lt 20n)))
  let t90 = vecmin(time + 1*((v(out) lt v90) | (time lt 20n)))
  if (tpeak > 20n) & (vpeak > vstart + 0.1) & (t90 < tpeak)
    let peaking = (tpeak - 20n)*1e9
    let rise = (t90 - t10)*1e9
    let amp = (vpeak - vstart)*1e3
    echo "peaking_ns = $&peaking"
    echo "diag range $r rise_ns: $&rise amplitude_mv: $&amp"
  else
    echo "peaking measurement failed in range $r"
  end
end
.endc
.end

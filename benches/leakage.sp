CSP baseline shift with detector leakage
* ----------------------------------------------------------------------------
* leakage.sp  CSP baseline against detector leakage, both ranges
* ----------------------------------------------------------------------------

.param range = 0
.param ke    = 0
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
Iq      in 0 0
Cpdh    out 0 20f    ; PDH input gate stand-in

Xcsp in out range range_b range vref_in vref_park vref_k ib_csp ib_krum vdda 0 csp

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(out) v(vref_k)
foreach r 0 1
  alterparam range=$r
  let vlist = vector(3)
  let k = 0
  foreach i -2e-9 0 6e-9
    alterparam ileak=$i
    reset
    op
    let vlist[k] = v(out)
    let k = k + 1
  end
  * The excursion is taken from VREF_K, where the Krummenacher loop puts the
  * baseline, so that a loop stuck at a rail is not read as no shift.
  let shift = max(vecmax(vlist) - v(vref_k), v(vref_k) - vecmin(vlist))*1e3
  let vmin = vecmin(vlist)
  echo "shift_mv = $&shift"
  echo "diag range $r baseline_min_v: $&vmin"
end
.endc
.end

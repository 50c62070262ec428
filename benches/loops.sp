CSP and Krummenacher loop gains
* ----------------------------------------------------------------------------
* loops.sp  loop gain of the CSP and of the Krummenacher loop
* ----------------------------------------------------------------------------

.param range = 0
.param ke    = 0
.param ileak = 0
.param tq    = 20n
.param inject = 0

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vdda  vdda 0 {vdd}
Vddd  vddd 0 {vddd}

* ----------------------------------------------------------------------------
* Bias block
* ----------------------------------------------------------------------------

* The bias block supplies the currents, VREF_K and the parking reference, so
* the parked plates see its real source impedance. The injection source sits
* in series with its VREF_IN, and the unused branch sinks are tied to VDDA.
Ibias   0 ibias 1u
Rbias   ibias 0 100meg
Xbias   ibias vref_in_bias vref_park vref_k vrst ib_csp ib_krum vdda vdda vdda
+       vdda 0 bias
Vrefin  vref_in   vref_in_bias dc 0 ac {1-inject}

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
Ileak   0  in dc {ileak} ac {inject*1u}
Iq      in 0 0
Cpdh    out 0 20f    ; PDH input gate stand-in

Xcsp in out range range_b vref_in vref_park vref_k ib_csp ib_krum vdda 0 csp

.options method=gear reltol=1e-4
.control
set num_threads=1

* CSP loop, from the closed-loop gain of VREF_IN to OUT
* T = H/(H0 - H), with H0 = 1 + Cin/Cf read at the mid-band plateau
foreach r 0 1
  alterparam range=$r
  alterparam inject=0
  reset
  ac dec 40 10k 3G
  let h = v(out)
  let hmag = abs(h)
  let h0 = vecmax(hmag)
  let t = h/(h0 - h)
  let tmag = abs(t)
  let tph = 180/pi*cph(t)
  let freq = real(frequency)
  let fu = vecmax(freq*(tmag ge 1))
  let atu = freq eq fu
  let phu = vecmax(tph*atu - 1e4*(1 - atu))
  let pm = 180 + phu
  while pm > 180
    let pm = pm - 360
  end
  while pm < -180
    let pm = pm + 360
  end
  let fumhz = fu/1e6
  if fu > 0
    echo "csp_pm_deg = $&pm"
    echo "diag range $r csp_unity_mhz: $&fumhz"
  else
    echo "CSP loop measurement failed in range $r"
  end
  destroy all
end

* Krummenacher loop, from the transimpedance of IN to OUT
* T = Z0/Z - 1, with Z0 = 1/(j w Cf) of the bare integrator
foreach r 0 1
  alterparam range=$r
  if $r = 0
    let cfv = 13.45e-15
  else
    let cfv = 53.65e-15
  end
  foreach i -2e-9 6e-9
    alterparam ileak=$i
    alterparam inject=1
    reset
    ac dec 40 1k 100meg
    let z = v(out)/1e-6
    let z0 = -1/(j(2*pi*frequency)*cfv)
    let t = z0/z - 1
    let tmag = abs(t)
    let tph = 180/pi*cph(t)
    let freq = real(frequency)
    let fk = vecmin(freq + 1e12*(tmag ge 1))
    let atk = freq eq fk
    let phk = vecmax(tph*atk - 1e4*(1 - atk))
    let pmk = 180 + phk
    while pmk > 180
      let pmk = pmk - 360
    end
    while pmk < -180
      let pmk = pmk + 360
    end
    let fkkhz = fk/1e3
    if fk > 0
      echo "krummenacher_pm_deg = $&pmk"
      echo "diag range $r ileak $i krummenacher_unity_khz: $&fkkhz"
    else
      echo "Krummenacher loop measurement failed in range $r"
    end
    destroy all
    if $r = 0
      let cfv = 13.45e-15
    else
      let cfv = 53.65e-15
    end
  end
end
.endc
.end

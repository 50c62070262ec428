CSP, Krummenacher and PDH loop gains
* ----------------------------------------------------------------------------
* loops.sp  loop gains of the CSP, Krummenacher and PDH loops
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
Xbias   ibias vref_in_bias vref_park vref_k ib_csp ib_krum vdda vdda vdda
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

Xcsp in out range range_b range vref_in vref_park vref_k ib_csp ib_krum vdda 0 csp

.include $ROOT/analog/pdh.sp

* ----------------------------------------------------------------------------
* PDH loop: supplies, bias stand-in and controls
* ----------------------------------------------------------------------------
* The loop is broken between HOLD and the gate of the inverting input, which
* loads the injection point with a few fF against 1.3 pF, so voltage
* injection alone gives the loop gain to within about 1 %. The cell's own
* track sink sets the output current, and 10 fF stands for the comparator
* input and wiring. The load adds 0 or 0.5 pF, the second for RAMP joined.
.param pdhloop_in   = 0.44
.param pdhloop_load = 0

Vpdhloop_vdda  pdhloop_vdda    0 {vdd}
Vpdhloop_vddd  pdhloop_vddd    0 {vddd}
Ipdhloop_ib    pdhloop_ib      0 1u
Rpdhloop_ib    pdhloop_ib      0 100meg
Vpdhloop_hi    pdhloop_hi_src  0 {vddd}
Vpdhloop_lo    pdhloop_lo_src  0 0
Xpdhloop_btr   pdhloop_track   pdhloop_hi_src pdhloop_vddd 0 sg13g2_buf_1
Xpdhloop_bho   pdhloop_hold_on pdhloop_hi_src pdhloop_vddd 0 sg13g2_buf_1
Xpdhloop_barm  pdhloop_arm     pdhloop_lo_src pdhloop_vddd 0 sg13g2_buf_1
Xpdhloop_bdis  pdhloop_dis     pdhloop_lo_src pdhloop_vddd 0 sg13g2_buf_1
Xpdhloop_bcmp  pdhloop_comp    pdhloop_lo_src pdhloop_vdda 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* PDH loop: core with the loop broken at FB
* ----------------------------------------------------------------------------
Vpdhloop_in    pdhloop_in_src  0 {pdhloop_in}
Rpdhloop_in    pdhloop_in_src  pdhloop_in 10k
Cpdhloop_in    pdhloop_in      0 0.2p
Cpdhloop_ld    pdhloop_hold    0 {pdhloop_load + 10f}
Vpdhloop_inj   pdhloop_fb      pdhloop_hold DC 0 AC 1
Xpdhloop_pdh   pdhloop_in pdhloop_hold pdhloop_fb pdhloop_follow pdhloop_track
+              pdhloop_arm pdhloop_comp pdhloop_dis pdhloop_hold_on pdhloop_ib
+              pdhloop_vdda pdhloop_vddd 0 pdh_core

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

* PDH loop at the track current, baseline and top of the range, 1.3 and 1.8 pF
foreach pdhloop_case 1 2 3 4
  if $pdhloop_case = 1
    alterparam pdhloop_in = 0.44
    alterparam pdhloop_load = 0
  end
  if $pdhloop_case = 2
    alterparam pdhloop_in = 0.86
    alterparam pdhloop_load = 0
  end
  if $pdhloop_case = 3
    alterparam pdhloop_in = 0.44
    alterparam pdhloop_load = 0.5p
  end
  if $pdhloop_case = 4
    alterparam pdhloop_in = 0.86
    alterparam pdhloop_load = 0.5p
  end
  reset
  op
  let pdhloop_hold_v = v(pdhloop_hold)
  let pdhloop_supply_ua = -1e6*(i(Vpdhloop_vdda) + i(Vpdhloop_vddd))
  echo "diag pdhloop case $pdhloop_case hold_v: $&pdhloop_hold_v"
  echo "diag pdhloop case $pdhloop_case supply_ua: $&pdhloop_supply_ua"

  ac dec 50 10k 5g

  * first fall of the loop gain through 0 dB, interpolated
  let pdhloop_gain = -v(pdhloop_hold)/v(pdhloop_fb)
  let pdhloop_mag = db(pdhloop_gain)
  let pdhloop_ph = 180/pi*cph(pdhloop_gain)
  let pdhloop_n = length(pdhloop_mag)
  let pdhloop_i = 1
  let pdhloop_found = 0
  while pdhloop_i < pdhloop_n
    if pdhloop_found = 0
      if pdhloop_mag[pdhloop_i] <= 0
        if pdhloop_mag[pdhloop_i-1] > 0
          let pdhloop_w = pdhloop_mag[pdhloop_i-1]/(pdhloop_mag[pdhloop_i-1] - pdhloop_mag[pdhloop_i])
          let pdhloop_f0 = real(frequency[pdhloop_i-1])
          let pdhloop_f1 = real(frequency[pdhloop_i])
          let pdhloop_ugf_mhz = (pdhloop_f0 + pdhloop_w*(pdhloop_f1 - pdhloop_f0))/1e6
          let pdh_pm_deg = 180 + pdhloop_ph[pdhloop_i-1] + pdhloop_w*(pdhloop_ph[pdhloop_i] - pdhloop_ph[pdhloop_i-1])
          let pdhloop_found = 1
        end
      end
    end
    let pdhloop_i = pdhloop_i + 1
  end
  if pdhloop_found = 0
    echo "pdhloop: no 0 dB crossing found"
    quit 1
  end
  echo "pdh_pm_deg = $&pdh_pm_deg"
  echo "diag pdhloop case $pdhloop_case ugf_mhz: $&pdhloop_ugf_mhz"
  destroy all
end
.endc
.end

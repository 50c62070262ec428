pdh loop gain while tracking, voltage injection at the inverting input
* ----------------------------------------------------------------------------
* pdh_loop.sp  phase margin of the peak detector loop
* ----------------------------------------------------------------------------

* The loop is broken between HOLD and the gate of the inverting input. That
* gate loads the injection point with a few fF against the 0.5 pF on HOLD, so
* voltage injection alone gives the loop gain to within about 1%. HOLD carries
* a 1 uA tracking current, which is the output current when HOLD follows a
* 2 V/us edge, and 10 fF stands for the comparator input and wiring. Two
* copies run at the baseline and at the top of the range.

.include $ROOT/analog/pdh.sp

.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supplies and bias stand-in
* ----------------------------------------------------------------------------
Vpdhloop_vdda  pdhloop_vdda 0 {vdd}
Vpdhloop_vddd  pdhloop_vddd 0 {vddd}
Ipdhloop_ib1   pdhloop_ib1  0 1u
Rpdhloop_ib1   pdhloop_ib1  0 100meg
Ipdhloop_ib2   pdhloop_ib2  0 1u
Rpdhloop_ib2   pdhloop_ib2  0 100meg
Vpdhloop_vrst  pdhloop_vrst_src 0 0.30
Rpdhloop_vrst  pdhloop_vrst_src pdhloop_vrst 2k

* ----------------------------------------------------------------------------
* Controls, tracking without reset
* ----------------------------------------------------------------------------
Vpdhloop_hr    pdhloop_hr_src 0 0
Vpdhloop_ho    pdhloop_ho_src 0 {vddd}
Xpdhloop_bhr   pdhloop_hold_rst   pdhloop_hr_src pdhloop_vddd 0 sg13g2_buf_1
Xpdhloop_bho   pdhloop_hold_off_b pdhloop_ho_src pdhloop_vddd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Baseline case, 0.44 V
* ----------------------------------------------------------------------------
Vpdhloop_in1   pdhloop_in1_src 0 0.44
Rpdhloop_in1   pdhloop_in1_src pdhloop_in1 10k
Cpdhloop_in1   pdhloop_in1 0 0.2p
Ipdhloop_tr1   pdhloop_hold1 0 1u
Cpdhloop_ld1   pdhloop_hold1 0 10f
Vpdhloop_inj1  pdhloop_fb1 pdhloop_hold1 DC 0 AC 1
Xpdhloop_pdh1  pdhloop_in1 pdhloop_hold1 pdhloop_fb1 pdhloop_hold_rst pdhloop_hold_off_b
+              pdhloop_vrst pdhloop_ib1 pdhloop_vdda 0 pdh_core

* ----------------------------------------------------------------------------
* Top case, 0.86 V
* ----------------------------------------------------------------------------
Vpdhloop_in2   pdhloop_in2_src 0 0.86
Rpdhloop_in2   pdhloop_in2_src pdhloop_in2 10k
Cpdhloop_in2   pdhloop_in2 0 0.2p
Ipdhloop_tr2   pdhloop_hold2 0 1u
Cpdhloop_ld2   pdhloop_hold2 0 10f
Vpdhloop_inj2  pdhloop_fb2 pdhloop_hold2 DC 0 AC 1
Xpdhloop_pdh2  pdhloop_in2 pdhloop_hold2 pdhloop_fb2 pdhloop_hold_rst pdhloop_hold_off_b
+              pdhloop_vrst pdhloop_ib2 pdhloop_vdda 0 pdh_core

.control
set num_threads=1
save v(pdhloop_hold1) v(pdhloop_fb1) v(pdhloop_hold2) v(pdhloop_fb2) i(Vpdhloop_vdda)
op
echo "diag pdhloop hold at 0.44 V input: $&v(pdhloop_hold1)"
echo "diag pdhloop hold at 0.86 V input: $&v(pdhloop_hold2)"

* Supply of one core, less the tracking current that its output carries
let pdhloop_supply_ua = 1e6*(-i(Vpdhloop_vdda) - 2e-6)/2
echo "diag pdhloop supply_ua: $&pdhloop_supply_ua"

ac dec 50 10k 5g

* First fall of each loop gain through 0 dB, interpolated
let pdhloop_case = 1
while pdhloop_case <= 2
  if pdhloop_case = 1
    let pdhloop_gain = -v(pdhloop_hold1)/v(pdhloop_fb1)
  else
    let pdhloop_gain = -v(pdhloop_hold2)/v(pdhloop_fb2)
  end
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
  echo "diag pdhloop ugf_mhz: $&pdhloop_ugf_mhz"
  let pdhloop_case = pdhloop_case + 1
end
.endc
.end

pdh loop gain while tracking, voltage injection at the inverting input
* ----------------------------------------------------------------------------
* pdh_loop.sp  phase margin of the peak detector loop
* ----------------------------------------------------------------------------

* The loop is broken between HOLD and the gate of the inverting input. That
* gate loads the injection point with a few fF against the 0.5 pF on HOLD, so
* voltage injection alone gives the loop gain to within about 1%.

.param vin_dc = 0.44

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDDA  vdda  0  {vdd}
VDDD  vddd  0  {vddd}

* ----------------------------------------------------------------------------
* Bias stand-in
* ----------------------------------------------------------------------------
IPDH   ib_pdh  0  1u
RPDH   ib_pdh  0  100meg
VRSTS  vrst_src 0 0.30
RRST   vrst_src vrst 2k
CRST   vrst    0  2p

* ----------------------------------------------------------------------------
* Input, tracking load and controls
* ----------------------------------------------------------------------------
VIN    in_src  0  {vin_dc}
RIN    in_src  in 10k
CIN    in      0  0.2p
ITRACK hold    0  1u
RTRACK hold    0  100meg
CCMPP  hold    0  5f

VHR   hr_src 0 0
VHO   ho_src 0 {vddd}
XBHR  hold_rst   hr_src vddd 0 sg13g2_buf_1
XBHO  hold_off_b ho_src vddd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Loop break
* ----------------------------------------------------------------------------
VINJ  fb hold DC 0 AC 1
XPDH  in hold fb hold_rst hold_off_b vrst ib_pdh vdda 0 pdh_core

.control
set num_threads=1
let cases = 2
let case = 0
while case < cases
  if case = 0
    alterparam vin_dc = 0.44
  else
    alterparam vin_dc = 0.80
  end
  reset
  op
  let vhold_op = v(hold)
  ac dec 50 10k 2g
  let loopgain = -v(hold)/v(fb)
  let magdb = db(loopgain)
  let phdeg = 180/pi*cph(loopgain)

  * First fall of the loop gain through 0 dB, interpolated
  let npts = length(magdb)
  let i = 1
  let found = 0
  while i < npts
    if found = 0
      if magdb[i] <= 0
        if magdb[i-1] > 0
          let w = magdb[i-1]/(magdb[i-1] - magdb[i])
          let f0 = real(frequency[i-1])
          let f1 = real(frequency[i])
          let pdh_ugf_mhz = (f0 + w*(f1 - f0))/1e6
          let pdh_pm_deg = 180 + phdeg[i-1] + w*(phdeg[i] - phdeg[i-1])
          let found = 1
        end
      end
    end
    let i = i + 1
  end
  if found = 0
    echo "no 0 dB crossing found"
    quit 1
  end
  echo "pdh_pm_deg = $&pdh_pm_deg"
  echo "loop_ugf_mhz = $&pdh_ugf_mhz"
  let case = case + 1
end
.endc
.end

CSP output noise at the hold input
* ----------------------------------------------------------------------------
* noise.sp  CSP output noise density and charge gain, high gain
* ----------------------------------------------------------------------------

.param range = 0
.param ke    = 1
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

* VREF_IN reaches the CSP through a zero-volt source, the input of the
* noise analysis.
Ibias   0 ibias 1u
Rbias   ibias 0 100meg
Xbias   ibias vref_in_bias vref_park vref_k ib_csp ib_krum vdda vdda vdda
+       vdda 0 bias
Vrefin  vref_in vref_in_bias dc 0 ac 0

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
set wr_singlescale
set wr_vecnames

* output noise density
noise v(out) Vrefin dec 25 1k 10G
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
let total = onoise_total*1e6
echo "diag output_noise_uv: $&total"

* gain per electron from a 1 ke- hit
save v(out)
tran 0.02n 160n
let vstart = vecmax(v(out)*(time lt 19n)*(time gt 18n))
let vpeak = vecmax(v(out)*(time gt 20n))
let gain = (vpeak - vstart)/1e3*1e6
if gain > 0
  echo "gain_uv_per_e = $&gain"
else
  echo "gain measurement failed"
end
.endc
.end

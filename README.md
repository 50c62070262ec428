# comwilk

comwilk is a charge-to-digital readout channel for one pixel of a hybrid-pixel
X-ray imaging chip, on the IHP SG13G2 process (sg13_lv MOS and MIM
capacitors). A charge-sensitive preamplifier with Krummenacher leakage
compensation integrates the sensor charge, a peak detector holds the pulse
height, and a Wilkinson converter ramps a capacitor from an auto-zeroed
threshold while a Gray counter runs on the 100 MHz clock. The count at the
comparator crossing is the 8-bit code. RANGE low selects high gain (0.5
to 30 ke-) and RANGE high selects low gain (2 to 120 ke-).

## 1. Block diagram

```
             +--------------------+   +------------------+   +----------------+   +----------------+
 sensor      | CSP                |   | PDH              |   | comparator     |   | wilkinson_ctrl |
 Iq, 100 fF  | cascode amplifier, |   | Miller OTA,      |   | 3-stage preamp,|   | sequence,      |--> CODE[7:0]
 Ileak ----->| Cf 4 / 16 units,   |-->| Chold 1.3 pF,    |-->| offset stored  |-->| Gray counter   |--> VALID, BUSY
             | Krummenacher T4/T6 |   | track sink,      | | | while AZ,      |   | (d_cosim)      |
             |                    |   | discharge sink,  | | | StrongARM,     |   |                |<-- CLK, RST_N
             |                    |   | FOLLOW flag      | | | SR latch       |   |                |<-- RANGE
             +---------^----------+   +--------^---------+ | +---^--------^---+   +-------+--------+
                       |                       |           |     |        |            |
                       |                       |           +-> ramp: PMOS source,      |
                       |                       |               Cramp, HOLD-to-RAMP     |
                       |                       |               switch                  |
                       |                       |                 ^                     |
                       +-- RANGE --------------+-- TRACK, ARM, --+-- RAMP_RST, RAMP_EN,+
                                                   DISCHARGE,        gated CLK, AZ
                                                   HOLD_OFF_B
 IBIAS --> bias: currents, VREF_IN, VREF_PARK, VREF_K
```

The CSP output feeds the PDH, HOLD feeds the comparator and the ramp's
sample switch, and the comparator output (COMP) and the PDH's FOLLOW flag
return to the logic, which drives every switch through kit buffers.

The analog blocks are hand-written SPICE subcircuits, one per file in
`analog/`. The conversion control is SystemVerilog in `rtl/`, run inside
ngspice through d_cosim with Verilator. Every logic output that reaches an
analog switch passes through a kit standard-cell buffer.

| file                     | contents                                          |
|--------------------------|---------------------------------------------------|
| `analog/csp.sp`          | charge-sensitive preamplifier, Krummenacher feedback, range switches |
| `analog/pdh.sp`          | tracking peak detector, track and discharge sinks, FOLLOW flag |
| `analog/ramp.sp`         | ramp current source, steering and sample switch   |
| `analog/comparator.sp`   | auto-zeroed preamplifier, StrongARM latch, set-reset latch |
| `analog/bias.sp`         | bias mirrors and reference voltages               |
| `analog/afe.sp`          | analog front end with its switch drivers          |
| `analog/channel.sp`      | channel top level with the logic                  |
| `rtl/wilkinson_ctrl.sv`  | conversion sequence and Gray counter              |
| `rtl/wilkinson_cosim.sv` | one-vector wrapper for d_cosim                    |
| `benches/`               | ngspice testbenches, one per specification row    |
| `comwilk/`               | Python measurement code (fits, INL, ENC, scoring) |

## 2. Results

The table gives the figures of the run `signoff run signoff/comwilk.toml`
made by `.ci/run` on a clean clone of this revision, all on the schematic
(no layout is drawn yet), at the typical, slow and fast corners of the
specification. Each figure is the worst of its cases at that corner (both
ranges, the leakage currents, the loop cases), or the range over the
mismatch samples. Rows marked open stand in `signoff/pending` with their
reason and recorded attempts. Only `SIGNOFF PASS` is signed off; the CI
run of this revision ended in `SIGNOFF OPEN`, with every failure on the
pending list.

| row | limit | typical | slow | fast | status |
|-----|-------|---------|------|------|--------|
| enc_high | at most 150 e- rms | 129.2 | 125.4 | 147.3 | met |
| enc_high_stretch | at most 100 e- rms | 129.2 | 125.4 | 147.3 | stretch, missed |
| inl_held_high | at most 1 % FS | 0.3885 | 0.6062 | 0.2016 | met |
| inl_held_low | at most 1 % FS | 0.1751 | 0.2346 | 0.451 | met |
| gain_ratio | 3.92 to 4.08 | 3.994 | 4.017 | 4.009 | met |
| gain_ratio_mismatch | 3.92 to 4.08 | 3.975 to 4.014 | 3.958 to 4.018 | 3.985 to 4.028 | met |
| baseline_shift | at most 15 mV | 2.209 | 1.483 | 7.884 | met |
| peaking_time | at most 60 ns | 21.63 | 22.39 | 21.07 | met |
| recovery | at most 2 LSB | 1.394 | 1.358 | 1.178 | met |
| power | at most 60 uW | 45.51 |  |  | met |
| channel_typical | at least 100 % | 100 |  |  | met |
| channel_corners | at least 100 % | 100 | 100 | 100 | met |
| csp_stability | at least 60 deg | 69.39 | 70.19 | 70.81 | met |
| krummenacher_stability | at least 45 deg | 85.52 | 91.05 | 80.54 | met |
| pdh_stability | at least 45 deg | 66.65 | 64.46 | 76.32 | met |
| startup | at most 200 us | 89.53 | 113.2 | 72.78 | met |
| pdh_idle_margin (own) | at least 2 LSB | 3.142 | 2.98 | 2.95 | met |
| pdh_droop (own) | at most 1 LSB | 0.1023 | 0.7968 | 0.06489 | met |
| pdh_sinkoff_spread (own) | at most 0.5 mV | 0.4582 | 0.3032 | 0.742 | open |
| pdh_sample_error (own) | at most 0.25 LSB | 0.02959 | 0.01096 | 0.1543 | met |
| ramp_hold (own) | at most 0.2 LSB | 0.01333 | 0.006107 | 0.1117 | met |
| comparator_delay (own) | at most 3 ns | 0.59 | 2.16 | 0.38 | met |
| comparator_kickback (own) | at most 0.2 LSB | 0.006116 | 0.00665 | 0.01188 | met |
| bias_vref_k (own) | 0.42 to 0.46 V | 0.4399 | 0.4421 | 0.4392 | met |
| recovery_rearm (own) | at most 0 | 0 | 0 | 0 | met |
| range_settle (own) | at most 10 us | 2.87 | 4.13 | 2.03 | met |
| channel_low_start (own) | at least 100 % | 100 | 100 | 100 | met |
| channel_low_codes (own) | at most 3 LSB | 0.07 | 0.07 | 1.93 | met |
| channel_low_baseline (own) | at most 2 LSB | 0.55 | 0.55 | 0.64 | met |
| channel_to_high (own) | at least 100 % | 100 |  |  | met |
| channel_to_high_codes (own) | at most 3 LSB | 0.93 |  |  | met |
| channel_to_high_baseline (own) | at most 2 LSB | 1.07 |  |  | met |
| channel_short_run (own) | at least 100 % | 100 |  |  | met |
| comparator_offset (own) | at most 0.5 mV | 0.344 rms over 8 samples |  |  | met |
| comparator_recovery (own) | at most 2 cycles | 3 | 4 | 3 | open |
| comparator_drift (own) | at most 0.25 LSB | 0.03522 | 5.58e-07 | 0.1065 | met |

The model, logic bench, reset test and OpenROAD flow rows are not built
yet and print as not measured. The planted fault csp_sink_gate is caught
by the baseline_shift row. Codes carry a raw offset of about 3 to 5.5 LSB,
the step that HOLD takes when the track sink turns off at the detection,
since the channel has no trim. In high gain the threshold lies 3 LSB,
about 350 e-, above the baseline, within about three times its rms
noise, so noise alone starts conversions, each with a small code and its
dead time, at a rate that is not estimated yet.

The change from low to high gain (the channel_to_high rows) runs at
typical in CI. The same testbench at slow and fast, as
`make range-corners` runs it, gave 100 %, 0.07 LSB and 1.05 LSB at slow
and 100 %, 1.93 LSB and 1.30 LSB at fast (schematic).

The CI run of this revision took 30 min 23 s on 8 cores, against the 45 min
that CI allows and the 30 min aim. The whole-channel runs took 12.7, 13.7
and 16.2 min at typical, slow and fast (wall time of each ngspice run, one
thread each) and started 7.8 to 8.1 min into the run. The two range change
testbenches took 10.6 to 13.7 min each and the range testbench 2.3 min a
corner.

## 3. Running

The tools needed are ngspice 45 with d_cosim, Verilator, Python 3 with
NumPy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the
project's sign-off tool, which runs the benches at every corner and judges
each figure against the specification. Only a run that ends in
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list in `signoff/pending`.

Build the logic and run the short channel deck at the typical corner: three
hits in high gain (0.5, 8 and 2 ke-) over 6.5 us of simulated time, a few
minutes of CPU. It prints each hit with its code:

```
make setup channel
```

The full channel deck (twelve hits in both ranges, 38 us) runs in the
sign-off, at every corner.

Run the measurement tests and the whole sign-off:

```
make test
```

One bench at one corner runs with `make bench BENCH=noise CORNER=slow`.
CI runs `.ci/run`, which installs what it uses and then runs `make test`.

Two sweeps run outside CI, in about 20 and 40 minutes on 8 cores, and
their results are recorded in the design notes (note 1.9).
`make range-corners` runs the change from low to high gain at the slow
and fast corners, which CI runs at typical only. `make crossings` runs
the range testbenches at the crossings of the specification's ranges,
defined in `sweeps/crossings.toml`: ss at 70 C, ff at 70 C and 1.08 V,
and each process against the other extreme of the passives.

## 4. Open items

Every row of the specification that is not met yet, and every part that is
not built yet, is listed in `signoff/pending`, which CI prints.

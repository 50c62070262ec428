# comwilk

comwilk is a charge-to-digital readout channel for one pixel of a hybrid-pixel
X-ray imaging chip, on the IHP SG13G2 process (sg13_lv MOS and MIM
capacitors). A charge-sensitive preamplifier with Krummenacher leakage
compensation integrates the sensor charge, a peak detector holds the pulse
height, and a Wilkinson converter ramps a capacitor from an auto-zeroed
threshold while a Gray counter runs on the 100 MHz clock. The count at the
comparator crossing is the 8-bit code. A pin selects high gain (0.5 to
30 ke-) or low gain (2 to 120 ke-).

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

Figures from the run `signoff run signoff/comwilk.toml` of this revision in
CI, all on the schematic (no layout is drawn yet), at the typical, slow
and fast corners of the specification. Rows marked open stand in
`signoff/pending` with their reason; only `SIGNOFF PASS` is signed off,
and this revision ends in `SIGNOFF OPEN`.

| row | limit | typical | slow | fast | status |
|-----|-------|---------|------|------|--------|
| enc_high (estimate from .noise) | at most 150 e- rms | 128.5 | 124.7 | 147.0 | met |
| enc_high_stretch | at most 100 e- rms | 128.5 | 124.7 | 147.0 | stretch, missed |
| inl_held_high | at most 1 % FS | 0.90 | 1.18 | 0.91 | open |
| inl_held_low | at most 1 % FS | 1.04 | 0.84 | 1.32 | open |
| gain_ratio | 3.92 to 4.08 | 3.893 | 3.896 | 3.922 | open |
| gain_ratio_mismatch (24 samples) | 3.92 to 4.08 | 3.868 to 3.954 over all corners | | | open |
| baseline_shift | at most 15 mV | 3.3 | 2.6 | 10.3 | met |
| peaking_time | at most 60 ns | 24.8 | 26.0 | 24.2 | met |
| recovery | at most 2 LSB | 1.40 | 1.33 | 1.59 | met |
| power | at most 60 uW | 48.4 | | | met |
| channel_typical | at least 100 % | 66.7 | | | open |
| channel_corners | at least 100 % | 66.7 | no figure | no figure | open |
| csp_stability | at least 60 deg | 70.6 | 71.6 | 73.2 | met |
| krummenacher_stability | at least 45 deg | 85.5 | 91.1 | 80.4 | met |
| pdh_stability | at least 45 deg | 61.6 | 62.8 | 61.1 | met |
| startup | at most 200 us | 42.0 | 48.2 | 69.0 | met |
| pdh_idle_margin (own) | at least 2 LSB | 4.28 | 3.47 | 2.58 | met |
| pdh_droop (own) | at most 1 LSB | 0.66 | 0.68 | 0.66 | met |
| ramp_hold (own) | at most 0.2 LSB | 0.006 | 0.0004 | 0.085 | met |
| comparator_delay (own) | at most 3 ns | 1.10 | 1.94 | 0.81 | met |
| comparator_kickback (own) | at most 0.2 LSB | 0.0016 | 0.0010 | 0.0040 | met |
| comparator_offset (own, 8 samples) | at most 0.5 mV rms | 3.4 | | | open |
| bias_vref_k (own) | 0.42 to 0.46 V | 0.440 | 0.442 | 0.439 | met |
| recovery_rearm (own) | 0 crossings | 0 | 0 | 0 | met |

Each figure is the worst of its cases at that corner (both ranges, the
leakage currents, the loop cases). The model, logic bench, reset test and
OpenROAD flow rows are not built yet and print as not measured. The
planted fault csp_sink_gate is caught by the baseline_shift row.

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

## 4. Open items

Every row of the specification that is not met yet, and every part that is
not built yet, is listed in `signoff/pending`, which CI prints.

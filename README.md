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

The table gives the figures of the run `signoff run signoff/comwilk.toml`
made by `.ci/run` on a clean clone of this revision, all on the schematic
(no layout is drawn yet), at the typical, slow and fast corners of the
specification. Each figure is the worst of its cases at that corner (both
ranges, the leakage currents, the loop cases), or the range over the
mismatch samples. Rows marked open stand in `signoff/pending` with their
reason and recorded attempts. Only `SIGNOFF PASS` is signed off, and this
revision ends in `SIGNOFF OPEN`.

@@TABLE@@

The model, logic bench, reset test and OpenROAD flow rows are not built
yet and print as not measured. The planted fault csp_sink_gate is caught
by the baseline_shift row. Codes carry a raw offset of about 3 to 5 LSB,
the step that HOLD takes when the track sink turns off at the detection,
since the channel has no trim.

@@TIMES@@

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

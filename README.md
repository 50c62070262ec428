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
 sensor      +----------------------+    +-------------+    +-------------+    +----------------+
 Iq, 100 fF  | CSP                  |    | PDH         |    | comparator  |    | wilkinson_ctrl |
 Ileak ----->| cascode amplifier    |--->| Miller OTA, |--->| preamp,     |--->| sequence,      |--> CODE[7:0]
             | Cf 4 / 16 units      |OUT | Chold       |HOLD| StrongARM,  |COMP| Gray counter   |--> VALID, BUSY
             | Krummenacher T4/T6   |    +------^------+  | | SR latch    |    | (d_cosim)      |
             +----------^-----------+           |         | +------^------+    +--+--+--+--+----+
                        | RANGE        HOLD_RST, HOLD_OFF_B |        | RAMP         |  |  |  |
 IBIAS --> bias (currents, VREF_IN, VREF_PARK,  |           +--> ramp (PMOS source, Cramp,  |  |
           VREF_K, VRST)                        |                HOLD-to-RAMP switch) <------+  |
                                                +----------------------------------------------+
```

The analog blocks are hand-written SPICE subcircuits, one per file in
`analog/`. The conversion control is SystemVerilog in `rtl/`, run inside
ngspice through d_cosim with Verilator. Every logic output that reaches an
analog switch passes through a kit standard-cell buffer.

| file                     | contents                                          |
|--------------------------|---------------------------------------------------|
| `analog/csp.sp`          | charge-sensitive preamplifier, Krummenacher feedback, range switches |
| `analog/pdh.sp`          | peak detect and hold                              |
| `analog/ramp.sp`         | ramp current source, steering and sample switch   |
| `analog/comparator.sp`   | preamplifier, StrongARM latch, set-reset latch    |
| `analog/bias.sp`         | bias mirrors and reference voltages               |
| `analog/afe.sp`          | analog front end with its switch drivers          |
| `analog/channel.sp`      | channel top level with the logic                  |
| `rtl/wilkinson_ctrl.sv`  | conversion sequence and Gray counter              |
| `rtl/wilkinson_cosim.sv` | one-vector wrapper for d_cosim                    |
| `benches/`               | ngspice testbenches, one per specification row    |
| `comwilk/`               | Python measurement code (fits, INL, ENC, scoring) |

## 2. Results

RESULTS_TABLE

## 3. Running

The tools needed are ngspice 45 with d_cosim, Verilator, Python 3 with
NumPy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the
project's sign-off tool, which runs the benches at every corner and judges
each figure against the specification. Only a run that ends in
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list in `signoff/pending`.

Build the logic and simulate the channel converting its default set of
charges at the typical corner, printing each hit with its code:

```
make setup channel
```

Run the measurement tests and the whole sign-off:

```
make test
```

One bench at one corner runs with `make bench BENCH=noise CORNER=slow`.
CI runs `.ci/run`, which installs what it uses and then runs `make test`.

## 4. Open items

Every row of the specification that is not met yet, and every part that is
not built yet, is listed in `signoff/pending`, which CI prints.

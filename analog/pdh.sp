* pdh
* ----------------------------------------------------------------------------
* pdh.sp  peak detect and hold with current-mode output stage
* ----------------------------------------------------------------------------

* The core brings the inverting input out as FB so that a loop bench can break
* the loop there. The pdh cell ties FB to HOLD.
.subckt pdh_core IN HOLD FB HOLD_RST HOLD_OFF_B VRST IB_PDH VDDA VSS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
XMPB  IB_PDH IB_PDH VDDA VDDA sg13_lv_pmos w=2u   l=2u   ng=1  $ reference diode, 1 uA out of IB_PDH
XMPC  NBIAS  IB_PDH VDDA VDDA sg13_lv_pmos w=2u   l=2u   ng=1  $ copy of the reference into the NMOS diode
XMNB  NBIAS  NBIAS  VSS  VSS  sg13_lv_nmos w=1u   l=2u   ng=1  $ long L to match the tail devices
XMT1  TAIL   NBIAS  VSS  VSS  sg13_lv_nmos w=3u   l=2u   ng=1  $ 3 uA, sets the loop transconductance
XMT2  TAIL   NBIAS  VSS  VSS  sg13_lv_nmos w=3u   l=2u   ng=1  $ 3 uA, second half of the 6 uA tail

* ----------------------------------------------------------------------------
* Input pair and current comparison
* ----------------------------------------------------------------------------
* GATE receives the HOLD-side current through XM3 and loses the IN-side
* current through XM1. Only the excess of the IN side flows in XMD and is
* copied onto HOLD, so the output is a rectified transconductance and the
* output device is off once HOLD has caught up with IN.
XM1   GATE   IN     TAIL VSS  sg13_lv_nmos w=4u   l=0.5u ng=2  $ weak inversion keeps TAIL near 0.1 V at a 0.44 V input
XM2   D2     FB     TAIL VSS  sg13_lv_nmos w=4u   l=0.5u ng=2  $ same as XM1, gate leak onto HOLD in the pA range
XM4   D2     D2     VDDA VDDA sg13_lv_pmos w=8u   l=0.5u ng=4  $ weak inversion, saturated with GATE 0.15 V below VDDA
XM3   GATE   D2     VDDA VDDA sg13_lv_pmos w=8.8u l=0.5u ng=4  $ 10% above XM4, so XMD is off when IN and HOLD are equal
XMD   GATE   GATE   VDDA VDDA sg13_lv_pmos w=0.4u l=0.5u ng=1  $ small gate, the GATE pole sets the phase margin

* ----------------------------------------------------------------------------
* Output device and hold capacitor
* ----------------------------------------------------------------------------
XMO   HOLD   GATE   VDDA VDDA sg13_lv_pmos w=0.8u l=0.5u ng=1  $ twice XMD, off-current about 0.1 nA at 70 C
XCH   HOLD   VSS    cap_cmim w=18u  l=18u                      $ Chold, about 0.49 pF

* ----------------------------------------------------------------------------
* Reset and hold-off switches
* ----------------------------------------------------------------------------
XMRS  HOLD   HOLD_RST   VRST VSS  sg13_lv_nmos w=1u l=0.13u ng=1  $ about 1 kohm, resets 1 pF within one cycle
XMOFF GATE   HOLD_OFF_B VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1  $ holds GATE at VDDA against the 6 uA tail

* ----------------------------------------------------------------------------
* Wire load estimates
* ----------------------------------------------------------------------------
Cw_gate  GATE  VSS 3f
Cw_d2    D2    VSS 2f
Cw_tail  TAIL  VSS 2f
Cw_hold  HOLD  VSS 5f

.ends pdh_core

.subckt pdh IN HOLD HOLD_RST HOLD_OFF_B VRST IB_PDH VDDA VSS
XCORE IN HOLD HOLD HOLD_RST HOLD_OFF_B VRST IB_PDH VDDA VSS pdh_core
.ends pdh

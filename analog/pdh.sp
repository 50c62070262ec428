* pdh
* ----------------------------------------------------------------------------
* pdh.sp  two-stage peak detect and hold
* ----------------------------------------------------------------------------

* The inverting input comes out as FB so that a loop bench can break the loop
* there. The pdh cell ties FB to HOLD.
*
* XMD holds the first-stage output at low impedance and XMO copies its current
* three times onto Chold, so the loop has a single integrator and needs no
* Miller capacitor. A Miller capacitor from HOLD to GATE was tried from 25 fF
* to 0.15 pF: its charge keeps XMO on after HOLD passes IN, and HOLD overshot
* by 30 to 190 mV.
.subckt pdh_core IN HOLD FB HOLD_RST HOLD_OFF_B VRST IB_PDH VDDA VSS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
XMPB  IB_PDH IB_PDH VDDA VDDA sg13_lv_pmos w=2u  l=2u  ng=1  $ takes IB_PDH, 1 uA
XMPC  NBIAS  IB_PDH VDDA VDDA sg13_lv_pmos w=2u  l=2u  ng=1  $ 1 uA into the tail diode
XMNB  NBIAS  NBIAS  VSS  VSS  sg13_lv_nmos w=2u  l=2u  ng=1  $ tail diode, unit of the tail
XMT1  TAIL   NBIAS  VSS  VSS  sg13_lv_nmos w=2u  l=2u  ng=1  $ tail 6 x 1 uA
XMT2  TAIL   NBIAS  VSS  VSS  sg13_lv_nmos w=2u  l=2u  ng=1
XMT3  TAIL   NBIAS  VSS  VSS  sg13_lv_nmos w=2u  l=2u  ng=1
XMT4  TAIL   NBIAS  VSS  VSS  sg13_lv_nmos w=2u  l=2u  ng=1
XMT5  TAIL   NBIAS  VSS  VSS  sg13_lv_nmos w=2u  l=2u  ng=1
XMT6  TAIL   NBIAS  VSS  VSS  sg13_lv_nmos w=2u  l=2u  ng=1

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------
XM1   GATE   IN     TAIL VSS  sg13_lv_nmos w=4u  l=0.5u ng=2 $ weak inversion leaves the tail 0.1 V at a 0.44 V input
XM2   D2     FB     TAIL VSS  sg13_lv_nmos w=4u  l=0.5u ng=2 $ same as XM1
XM3   D2     D2     VDDA VDDA sg13_lv_pmos w=2u  l=1u  ng=1  $ mirror diode on the FB side, so GATE falls as IN rises
XM4   GATE   D2     VDDA VDDA sg13_lv_pmos w=2.6u l=1u ng=1  $ 30% above XM3, so XMD turns off before HOLD reaches IN
XMD   GATE   GATE   VDDA VDDA sg13_lv_pmos w=0.5u l=0.35u ng=1 $ takes the excess of XM1 over XM4, small gate for a fast turn-off

* ----------------------------------------------------------------------------
* Output stage and hold capacitor
* ----------------------------------------------------------------------------
* While the output is held off, XMSD pulls the source of XMO to VSS. XMO
* then sits with its gate 0.4 V or more above both channel ends, so its
* off-current no longer depends on its length, and no charge pumped onto the
* floating source can turn it back on.
XMS   SRC    HOLD_OFF VDDA VDDA sg13_lv_pmos w=10u l=0.13u ng=2  $ supply switch, under 10 mV drop at 20 uA
XMSD  SRC    HOLD_OFF VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1  $ source pull-down while held off
XMO   HOLD   GATE   SRC  VDDA sg13_lv_pmos w=1.5u l=0.35u ng=1 $ three units of XMD, 18 uA at full tail
XCH   HOLD   VSS    cap_cmim w=18u l=18u                      $ Chold, 0.49 pF

* ----------------------------------------------------------------------------
* Reset and hold-off
* ----------------------------------------------------------------------------
XMRS  HOLD     HOLD_RST   VRST VSS  sg13_lv_nmos w=1u   l=0.13u ng=1  $ about 2 kohm, resets HOLD and RAMP within a cycle
XMOFF GATE     HOLD_OFF_B VDDA VDDA sg13_lv_pmos w=1u   l=0.13u ng=1  $ pulls GATE to VDDA against the 6 uA tail
XMIP  HOLD_OFF HOLD_OFF_B VDDA VDDA sg13_lv_pmos w=1u   l=0.13u ng=1  $ inverter for the series switch
XMIN  HOLD_OFF HOLD_OFF_B VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Wire load estimates
* ----------------------------------------------------------------------------
Cw_gate  GATE     VSS 3f
Cw_d2    D2       VSS 2f
Cw_tail  TAIL     VSS 2f
Cw_src   SRC      VSS 2f
Cw_off   HOLD_OFF VSS 1f
Cw_hold  HOLD     VSS 5f

.ends pdh_core

.subckt pdh IN HOLD HOLD_RST HOLD_OFF_B VRST IB_PDH VDDA VSS
XCORE IN HOLD HOLD HOLD_RST HOLD_OFF_B VRST IB_PDH VDDA VSS pdh_core
.ends pdh

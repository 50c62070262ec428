* pdh
* ----------------------------------------------------------------------------
* pdh.sp  two-stage peak detect and hold
* ----------------------------------------------------------------------------

* The inverting input comes out as FB so that a loop bench can break the loop
* there. The pdh cell ties FB to HOLD.
*
* The Miller capacitor goes from HOLD to X, the source of the common-gate
* device XMCG, which passes its current into G1. X is held by the fixed sink
* current, so neither a rail-to-rail swing of G1 (after a peak, or when the
* output is held off) nor the state of the input pair moves it, and no
* pedestal reaches HOLD. A capacitor straight onto G1 closes a positive loop
* through HOLD once the output device stops conducting, and G1 then kicks HOLD
* by tens of mV. The buffer current must stay above the tail current, or the
* Miller current cuts XMCG off while HOLD slews and every peak overshoots.
*
* When the output turns off, HOLD still rises by about n*kT/q * C(G1)/Cc, so
* G1 carries as little capacitance as possible. That step is the same for
* the baseline settle and for a hit, and the auto-zero removes it.
*
* Open: after a hold reset HOLD re-acquires a static input at full slew and
* ends about 12 mV above it at the typical corner, which the auto-zero does
* not remove for hits smaller than that (design notes, peak detector).
.subckt pdh_core IN HOLD FB HOLD_RST HOLD_OFF_B VRST IB_PDH VDDA VSS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
XMPB  IB_PDH IB_PDH VDDA  VDDA sg13_lv_pmos w=2u   l=2u   ng=1  $ takes IB_PDH, 1 uA unit
XMPC  VBN    IB_PDH VDDA  VDDA sg13_lv_pmos w=2u   l=2u   ng=1  $ 1 uA into the bias stack
XMNV  VBN    VBN    NBIAS VSS  sg13_lv_nmos w=1u   l=2u   ng=1  $ narrow, lifts VBN so that X sits near 0.29 V
XMNB  NBIAS  NBIAS  VSS   VSS  sg13_lv_nmos w=2u   l=2u   ng=1  $ NMOS unit of the tail and the sink
XMT1  TAIL   NBIAS  VSS   VSS  sg13_lv_nmos w=2u   l=2u   ng=1  $ tail 3 x 1 uA, below the 4 uA buffer
XMT2  TAIL   NBIAS  VSS   VSS  sg13_lv_nmos w=2u   l=2u   ng=1
XMT3  TAIL   NBIAS  VSS   VSS  sg13_lv_nmos w=2u   l=2u   ng=1

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------
XM1   G1     IN     TAIL  VSS  sg13_lv_nmos w=4u   l=0.5u ng=1  $ short: the W/L of 8u/1u at a quarter of the gate charge kicked onto the CSP output
XM2   D2     FB     TAIL  VSS  sg13_lv_nmos w=4u   l=0.5u ng=1  $ same as XM1
XM3   D2     D2     VDDA  VDDA sg13_lv_pmos w=3u   l=0.5u ng=1  $ small mirror, keeps D2 fast and G1 light
XM4   G1     D2     VDDA  VDDA sg13_lv_pmos w=3u   l=0.5u ng=1  $ same as XM3

* ----------------------------------------------------------------------------
* Current buffer and Miller capacitor
* ----------------------------------------------------------------------------
XMBP1 G1     IB_PDH VDDA  VDDA sg13_lv_pmos w=2u   l=2u   ng=1  $ 4 x 1 uA into G1 for the buffer branch
XMBP2 G1     IB_PDH VDDA  VDDA sg13_lv_pmos w=2u   l=2u   ng=1
XMBP3 G1     IB_PDH VDDA  VDDA sg13_lv_pmos w=2u   l=2u   ng=1
XMBP4 G1     IB_PDH VDDA  VDDA sg13_lv_pmos w=2u   l=2u   ng=1
XMCG  G1     VBN    X     VSS  sg13_lv_nmos w=2u   l=0.5u ng=1  $ common gate, narrow for a small drain on G1
XMBN1 X      NBIAS  VSS   VSS  sg13_lv_nmos w=2u   l=2u   ng=1  $ 4 x 1 uA sink holds X
XMBN2 X      NBIAS  VSS   VSS  sg13_lv_nmos w=2u   l=2u   ng=1
XMBN3 X      NBIAS  VSS   VSS  sg13_lv_nmos w=2u   l=2u   ng=1
XMBN4 X      NBIAS  VSS   VSS  sg13_lv_nmos w=2u   l=2u   ng=1
XCC   HOLD   X      cap_cmim w=10u l=10u                          $ Cc 0.15 pF, 55 degrees at 1 uA tracking

* ----------------------------------------------------------------------------
* Output stage and hold capacitor
* ----------------------------------------------------------------------------
* While the output is held off, XMSD pulls the source of XMO to VSS and XMOFF
* holds its gate at VDDA. The gate then sits 0.2 V or more above both channel
* ends, so the short output device adds no droop.
XMS   SRC    HOLD_OFF VDDA VDDA sg13_lv_pmos w=10u  l=0.13u ng=2 $ supply switch, under 10 mV drop at 40 uA
XMSD  SRC    HOLD_OFF VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ source pull-down while held off
XMO   HOLD   G1     SRC   VDDA sg13_lv_pmos w=2.5u l=0.18u ng=2 $ 40 uA at typical, small gate on G1
XCH   HOLD   VSS    cap_cmim w=18u l=18u                          $ Chold, 0.49 pF

* ----------------------------------------------------------------------------
* Reset and hold-off
* ----------------------------------------------------------------------------
XMRS  HOLD     HOLD_RST   VRST VSS  sg13_lv_nmos w=6u   l=0.13u ng=1 $ resets HOLD, RAMP and the comparator input within one cycle at the slow corner
XMOFF G1       HOLD_OFF_B VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 $ pulls G1 to VDDA against the 3 uA tail
XMIP  HOLD_OFF HOLD_OFF_B VDDA VDDA sg13_lv_pmos w=1u   l=0.13u ng=1 $ inverter for the source switch
XMIN  HOLD_OFF HOLD_OFF_B VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Wire load estimates
* ----------------------------------------------------------------------------
Cw_g1    G1       VSS 3f
Cw_d2    D2       VSS 2f
Cw_x     X        VSS 2f
Cw_tail  TAIL     VSS 2f
Cw_vbn   VBN      VSS 1f
Cw_nbias NBIAS    VSS 1f
Cw_src   SRC      VSS 2f
Cw_off   HOLD_OFF VSS 1f
Cw_hold  HOLD     VSS 5f

.ends pdh_core

.subckt pdh IN HOLD HOLD_RST HOLD_OFF_B VRST IB_PDH VDDA VSS
XCORE IN HOLD HOLD HOLD_RST HOLD_OFF_B VRST IB_PDH VDDA VSS pdh_core
.ends pdh

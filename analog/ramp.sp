* ramp
* ----------------------------------------------------------------------------
* ramp.sp  cascoded PMOS ramp current source and sample switch
* ----------------------------------------------------------------------------

.subckt ramp RAMP HOLD RAMP_RST RAMP_EN RAMP_EN_B IB_RAMP VDDA VSS

* ----------------------------------------------------------------------------
* Reference stack
* ----------------------------------------------------------------------------
* Both gates of each stack sit on IB_RAMP. The wide cascode device leaves the
* narrow top device about 3 Vt of Vds, enough for saturation in weak inversion,
* and the output stack copies the same Vds.
XMR1  NTOP   IB_RAMP VDDA VDDA sg13_lv_pmos w=7u  l=4u ng=7   $ 7 units, 250 nA reference
XMR2  IB_RAMP IB_RAMP NTOP VDDA sg13_lv_pmos w=14u l=1u ng=7  $ cascode of the reference, wide for low Vsg

* ----------------------------------------------------------------------------
* Output source, 2 of 7 units
* ----------------------------------------------------------------------------
XMO1  OTOP   IB_RAMP VDDA VDDA sg13_lv_pmos w=2u  l=4u ng=2   $ 2 units, about 71 nA
XMO2  OCAS   IB_RAMP OTOP VDDA sg13_lv_pmos w=4u  l=1u ng=2   $ cascode, 2 units

* ----------------------------------------------------------------------------
* Steering
* ----------------------------------------------------------------------------
* When RAMP_EN rises, OCAS moves from the dummy level to RAMP and its
* charge (about 3 fF with the wire) lands on Cramp, 6.6 mV per volt of
* difference. The dummy load therefore sits near the ramp start level
* (HOLD, 0.44 V) at every corner. Two NMOS diodes put it at 0.71 V at the
* slow corner and raised the threshold by 0.9 LSB there; the PMOS diode
* keeps the steps at RAMP_RST and RAMP_EN within +0.18 and -0.59 mV from
* slow to fast.
XMSR  RAMP   RAMP_EN_B OCAS VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1  $ onto Cramp while RAMP_EN is high
XMSD  DUMMY  RAMP_EN   OCAS VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1  $ into the dummy node otherwise
XMD1  DUMMY  VSS       VSS  DUMMY sg13_lv_pmos w=0.3u l=8u ng=1  $ PMOS diode in its own well: DUMMY 0.58, 0.52 and 0.44 V at slow, typical and fast

* ----------------------------------------------------------------------------
* Ramp capacitor and sample switch
* ----------------------------------------------------------------------------
XCR   RAMP       VSS        cap_cmim w=17.8u l=17.8u                  $ Cramp 0.48 pF, 1.02 LSB per cycle with its loads in the channel
XMS   RAMP       RAMP_RST   HOLD VSS  sg13_lv_nmos w=2u   l=0.13u ng=1  $ RAMP within a fraction of an LSB of HOLD after four cycles at the slow corner

* When the switch opens, about half of its channel charge leaves on each
* side. Each side therefore has a dummy of half the switch width, turned on by
* a local inverter just after the switch turns off.
XMDR  RAMP       RAMP_RST_B RAMP VSS  sg13_lv_nmos w=1u   l=0.13u ng=1  $ half of XMS
XMDH  HOLD       RAMP_RST_B HOLD VSS  sg13_lv_nmos w=1u   l=0.13u ng=1  $ half of XMS
XMIP  RAMP_RST_B RAMP_RST   VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1  $ minimum inverter, drives two dummy gates
XMIN  RAMP_RST_B RAMP_RST   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Wire load estimates
* ----------------------------------------------------------------------------
Cw_ocas  OCAS       VSS 2f
Cw_ramp  RAMP       VSS 5f
Cw_dummy DUMMY      VSS 2f
Cw_reset RAMP_RST_B VSS 1f

.ends ramp

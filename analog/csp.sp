* ----------------------------------------------------------------------------
* csp.sp  charge-sensitive preamplifier with Krummenacher feedback
* ----------------------------------------------------------------------------

.subckt csp IN OUT RANGE RANGE_B PLATE_GND VREF_IN VREF_PARK VREF_K IB_CSP IB_KRUM VDDA VSS

* ----------------------------------------------------------------------------
* Amplifier bias
* ----------------------------------------------------------------------------

* reference diode
XMB0  IB_CSP IB_CSP VDDA VDDA sg13_lv_pmos w=2u   l=4u  ng=1  ; 1 uA diode
XMB1  vbn    IB_CSP VDDA VDDA sg13_lv_pmos w=0.5u l=4u  ng=1  ; 0.25 uA copy for the tail reference
XMB2  vbn    vbn    VSS  VSS  sg13_lv_nmos w=1u   l=1u  ng=1  ; tail reference diode, one finger of the tail

* cascode gates
XMB6  vcp    vcp    VDDA VDDA sg13_lv_pmos w=1u   l=10u ng=1  ; low W/L, leaves the load mirror about 0.1 V for the output swing at 1.08 V
XMB7  vcp    vbn    VSS  VSS  sg13_lv_nmos w=1u   l=1u  ng=1  ; 0.25 uA
XMB3  vcn    IB_CSP VDDA VDDA sg13_lv_pmos w=0.5u l=4u  ng=1  ; 0.25 uA into the cascode stack
XMB4  vcn    vcn    vcb  VSS  sg13_lv_nmos w=0.5u l=0.3u ng=1 ; cascode replica at the same current density
XMB5  vcb    vcb    vfol VSS  sg13_lv_nmos w=20u  l=1u  ng=2  ; deep weak inversion, sets the input drains about 0.13 V above the tail
XMB8  VDDA   VREF_IN vfol VSS sg13_lv_nmos w=0.2u l=0.13u ng=1 ; input replica follower, copies the tail voltage
XMB9  vfol   vbn    VSS  VSS  sg13_lv_nmos w=2u   l=1u  ng=2  ; 0.5 uA shared by the follower and the stack

* ----------------------------------------------------------------------------
* Amplifier core
* ----------------------------------------------------------------------------

XMT   tail   vbn    VSS  VSS  sg13_lv_nmos w=64u  l=1u  ng=64 ; 16 uA tail, wide for a low Vdsat
XM1   d1     IN     tail VSS  sg13_lv_nmos w=10u  l=0.13u ng=4 ; input, short L for a high Vgs at 0.6 V common mode, wide for 1/f noise
XM2   d2     VREF_IN tail VSS sg13_lv_nmos w=10u  l=0.13u ng=4 ; input, matched to XM1
XMC1  OUT    vcn1   d1   VSS  sg13_lv_nmos w=4u   l=0.3u ng=1  ; regulated cascode, small gate for a fast booster
XMC2  dref   vcn    d2   VSS  sg13_lv_nmos w=8u   l=0.3u ng=2  ; cascode, matched to XMC1
XMPC1 dref   vcp    p1   VDDA sg13_lv_pmos w=8u   l=1u  ng=2  ; load cascode, long for output resistance
XMPC2 OUT    vcp    p2   VDDA sg13_lv_pmos w=8u   l=1u  ng=2  ; load cascode, matched to XMPC1
XMP1  p1     dref   VDDA VDDA sg13_lv_pmos w=12u  l=1.5u ng=3  ; mirror, W/L 8 for the swing at 1.08 V, long for gain and 1/f noise
XMP2  p2     dref   VDDA VDDA sg13_lv_pmos w=12u  l=1.5u ng=3  ; mirror, matched to XMP1

* bias decoupling
XCD1  vbn    VSS  cap_cmim w=15u l=15u
XCD2  vcn    VSS  cap_cmim w=15u l=15u
XCD3  VDDA   vcp  cap_cmim w=15u l=15u
XCD4  VDDA   IB_CSP cap_cmim w=15u l=15u
XCD5  VDDA   IB_KRUM cap_cmim w=15u l=15u
XCD6  kbn    VSS  cap_cmim w=10u l=10u

* cascode booster
XMRB  vcn1   d1     tail VSS  sg13_lv_nmos w=20u  l=1u  ng=2  ; holds d1 about 0.13 V above the tail
XMRL  vcn1   IB_CSP VDDA VDDA sg13_lv_pmos w=1u   l=4u  ng=1  ; 0.5 uA booster load

* ----------------------------------------------------------------------------
* Feedback capacitors
* ----------------------------------------------------------------------------

XCF1  IN     OUT  cap_cmim w=1.44u l=1.44u
XCF2  IN     OUT  cap_cmim w=1.44u l=1.44u
XCF3  IN     OUT  cap_cmim w=1.44u l=1.44u
XCF4  IN     OUT  cap_cmim w=1.44u l=1.44u

* low-gain units, switched at the input plate
XCF5  plate  OUT  cap_cmim w=1.44u l=1.44u
XCF6  plate  OUT  cap_cmim w=1.44u l=1.44u
XCF7  plate  OUT  cap_cmim w=1.44u l=1.44u
XCF8  plate  OUT  cap_cmim w=1.44u l=1.44u
XCF9  plate  OUT  cap_cmim w=1.44u l=1.44u
XCF10 plate  OUT  cap_cmim w=1.44u l=1.44u
XCF11 plate  OUT  cap_cmim w=1.44u l=1.44u
XCF12 plate  OUT  cap_cmim w=1.44u l=1.44u
XCF13 plate  OUT  cap_cmim w=1.44u l=1.44u
XCF14 plate  OUT  cap_cmim w=1.44u l=1.44u
XCF15 plate  OUT  cap_cmim w=1.44u l=1.44u

* XCF16 is a larger trim unit, 1.4 fF above the others. The PDH holds a
* low-gain peak a little higher per volt than a high-gain one, so the
* low-gain array is made 2.6 % larger to bring the held ratio to 4.
XCF16 plate  OUT  cap_cmim w=1.72u l=1.72u

* T-switch
* The switches are transmission gates. VREF_IN reaches 0.67 V at the slow
* corner, where an NMOS alone has 0.41 V of gate drive and leaves the 40 fF
* of the low-gain units behind the peak. Every charge that a switch injects
* into IN, tee or plate ends on the feedback capacitors at a change to low
* gain, as a hit would, so the series NMOS and PMOS are sized to cancel at
* typical and the park switches are short.
XS1   IN     RANGE   tee   VSS  sg13_lv_nmos w=1.5u l=0.5u ng=1 ; series, small to keep IN light in high gain
XS1P  IN     RANGE_B tee   VDDA sg13_lv_pmos w=3u l=0.13u ng=2  ; series, about 5 kohm at the slow corner, short for the least IN capacitance
XS2   tee    RANGE   plate VSS  sg13_lv_nmos w=1.5u l=0.5u ng=1 ; series
XS2P  tee    RANGE_B plate VDDA sg13_lv_pmos w=3u l=0.13u ng=2  ; series, matched to XS1P
XS3   tee    RANGE_B VREF_PARK VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ; parks the middle node
XS3P  tee    RANGE   VREF_PARK VDDA sg13_lv_pmos w=1u l=0.13u ng=1   ; parks the middle node at the slow corner
XS4   plate  RANGE_B VREF_PARK VSS  sg13_lv_nmos w=1u l=0.13u ng=1   ; the 40 fF plate loads OUT in high gain
XS4P  plate  RANGE   VREF_PARK VDDA sg13_lv_pmos w=2u l=0.13u ng=1   ; holds the plate where XS4 has little gate drive

* range input load, keeps the feedback factor in low gain
* XCA sets the low-gain rise to that of the high gain (50 % at 7.9 against
* 7.7 ns, 90 % at 14.7 against 14.4 ns). The PDH overshoots each peak by
* 7 to 9 mV in a way that depends on the rise, so a mismatch in shape
* between the ranges turns into a gain ratio error.
XCA   IN     cadd cap_cmim w=15.5u l=15.5u
XSA   cadd   PLATE_GND VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  ; short and narrow, its off-state noise reaches IN through XCA

* ----------------------------------------------------------------------------
* Krummenacher bias
* ----------------------------------------------------------------------------

XMK0  IB_KRUM IB_KRUM VDDA VDDA sg13_lv_pmos w=8u l=5u ng=8  ; 100 nA diode, 12.5 nA per 1 um finger
XMK1  ktail  IB_KRUM VDDA VDDA sg13_lv_pmos w=1u l=5u ng=1   ; 2Ip = 12.5 nA, one finger
XMK2  ktail  kg2     VDDA VDDA sg13_lv_pmos w=3u l=5u ng=3   ; 6Ip more in low gain, three fingers
XSG3  kg2    RANGE_B IB_KRUM VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 ; gate pass in low gain
XSG4  kg2    RANGE   VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 ; gate off in high gain
XMK3  kref   IB_KRUM VDDA VDDA sg13_lv_pmos w=2u l=5u ng=2   ; 25 nA into the sink reference
XMK5  kbn    VREF_K kref VDDA  sg13_lv_pmos w=4u l=1u ng=4   ; XT4A density, holds kref at the ktail voltage
XMK4  kbn    kbn   VSS  VSS   sg13_lv_nmos w=0.6u l=10u ng=4 ; sink reference diode, narrow so its Vds stays above 4 kT/q when hot
XT6B  X      kbn   VSS  VSS   sg13_lv_nmos w=0.15u l=10u ng=1 ; Ip, one finger

* XT6C conducts in both ranges and only its drain is steered, to VDDA in
* high gain. Switched at its source it moved its channel charge through X
* at every range change, and a grounded gate would not turn it off, since
* kbn sits only 85 mV above VSS at the fast corner.
XT6C  sc     kbn   VSS  VSS   sg13_lv_nmos w=0.45u l=10u ng=3  ; 3Ip more in low gain
XSC1  X      RANGE sc   VSS   sg13_lv_nmos w=0.15u l=0.13u ng=1 ; steers 3Ip from X in low gain
XSC2  sc     RANGE VDDA VDDA  sg13_lv_pmos w=0.15u l=0.13u ng=1 ; and from VDDA in high gain

* ----------------------------------------------------------------------------
* Krummenacher feedback
* ----------------------------------------------------------------------------

* One pair serves both ranges. It stays in weak inversion at 4Ip, so its
* transconductance scales with the tail current alone and no series switch
* sits in a nA path.
XT4A  IN     VREF_K ktail  VDDA sg13_lv_pmos w=4u l=1u ng=4
XT4B  X      OUT    ktail  VDDA sg13_lv_pmos w=4u l=1u ng=4

* leakage sink, stacked to keep X above 0.15 V and XT6B saturated when hot
XT6A1 IN     X s6a1   VSS sg13_lv_nmos w=0.15u l=10u ng=1
XT6A2 s6a1   X s6a2   VSS sg13_lv_nmos w=0.15u l=10u ng=1
XT6A3 s6a2   X s6a3   VSS sg13_lv_nmos w=0.15u l=10u ng=1
XT6A4 s6a3   X s6a4   VSS sg13_lv_nmos w=0.15u l=10u ng=1
XT6A5 s6a4   X s6a5   VSS sg13_lv_nmos w=0.15u l=10u ng=1
XT6A6 s6a5   X s6a6   VSS sg13_lv_nmos w=0.15u l=10u ng=1
XT6A7 s6a6   X s6a7   VSS sg13_lv_nmos w=0.15u l=10u ng=1
XT6A8 s6a7   X VSS    VSS sg13_lv_nmos w=0.15u l=10u ng=1

* XT6D sinks 3Ip more from IN in low gain at the same X, so that X keeps
* its level at a range change instead of slewing 150 mV through Cint. It
* conducts in both ranges and only its drain is steered, to VDDA in high
* gain, because a 27 um channel switched on or off moves its charge
* through IN for microseconds. Its gate adds about 30 fF to X in both
* ranges.
XT6D1 sd     X s6d1   VSS sg13_lv_nmos w=0.15u l=8.9u ng=1 ; a third of the T6A length for 3Ip
XT6D2 s6d1   X s6d2   VSS sg13_lv_nmos w=0.15u l=8.9u ng=1
XT6D3 s6d2   X VSS    VSS sg13_lv_nmos w=0.15u l=8.9u ng=1
XSD1  IN     RANGE sd   VSS  sg13_lv_nmos w=0.15u l=0.5u ng=1 ; NMOS alone, so VDDA has no leakage path into IN; a cascode where its drive is low
XSD2  sd     RANGE VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u ng=1

* Cint units, 0.15 pF in high gain and 0.6 pF in low gain
XCI0  X      VSS   cap_cmim w=10u l=10u
XCI1  X      cint  cap_cmim w=10u l=10u
XCI2  X      cint  cap_cmim w=10u l=10u
XCI3  X      cint  cap_cmim w=10u l=10u
XSI   cint   PLATE_GND VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 ; small for little injection into X

* The floating plates cint and cadd are grounded in reset as well as in low
* gain (PLATE_GND). Left floating from power-up they follow X and IN up
* with the supplies and keep that charge for milliseconds, and a change to
* low gain then pulls X down by 0.2 V and puts 0.2 pC into IN.

* ----------------------------------------------------------------------------
* Parasitic estimates
* ----------------------------------------------------------------------------

Cw_inout IN    OUT  0.05f
Cw_in    IN    VSS  2f
Cw_out   OUT   VSS  3f
Cw_x     X     VSS  1f
Cw_tail  tail  VSS  2f
Cw_d1    d1    VSS  1f
Cw_d2    d2    VSS  1f
Cw_vcn1  vcn1  VSS  1f
Cw_dref  dref  VSS  2f
Cw_plate plate VSS  2f
Cw_kt    ktail VSS  1f
Cw_sd    sd    VSS  1f
Cw_sc    sc    VSS  1f

.ends csp

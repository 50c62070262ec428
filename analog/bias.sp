* ----------------------------------------------------------------------------
* bias.sp  bias current mirrors and reference voltages
* ----------------------------------------------------------------------------

.subckt bias IBIAS VREF_IN VREF_PARK VREF_K IB_CSP IB_KRUM IB_PDH IB_RAMP IB_COMP VDDA VSS

* ----------------------------------------------------------------------------
* Master and cascode bias
* ----------------------------------------------------------------------------
XMN0   IBIAS   vcn     m0     VSS  sg13_lv_nmos w=10u   l=1u  ng=20      $ master cascode, same fingers as the outputs
XMM0   m0      IBIAS   VSS    VSS  sg13_lv_nmos w=10u   l=4u  ng=20      $ master, 1 uA in 50 nA fingers
XMCB   vcb     IBIAS   VSS    VSS  sg13_lv_nmos w=2.5u  l=4u  ng=5       $ 0.25 uA into the PMOS diode
XMCC   pg      vcn     vcb    VSS  sg13_lv_nmos w=2.5u  l=1u  ng=5
XMPG   pg      pg      VDDA   VDDA sg13_lv_pmos w=1u    l=4u             $ PMOS reference, 0.25 uA
XMPC   vcn     pg      VDDA   VDDA sg13_lv_pmos w=1u    l=4u             $ 0.25 uA into the cascode bias diode
XMNC   vcn     vcn     VSS    VSS  sg13_lv_nmos w=0.15u l=4u             $ narrow diode sets about 0.15 V across the mirrors

* ----------------------------------------------------------------------------
* Branch current sinks
* ----------------------------------------------------------------------------
XMM1   m1      IBIAS   VSS    VSS  sg13_lv_nmos w=10u   l=4u  ng=20      $ IB_CSP 1 uA
XMC1   IB_CSP  vcn     m1     VSS  sg13_lv_nmos w=10u   l=1u  ng=20
XMM2   m2      IBIAS   VSS    VSS  sg13_lv_nmos w=1u    l=4u  ng=2       $ IB_KRUM 100 nA
XMC2   IB_KRUM vcn     m2     VSS  sg13_lv_nmos w=1u    l=1u  ng=2
XMM3   m3      IBIAS   VSS    VSS  sg13_lv_nmos w=10u   l=4u  ng=20      $ IB_PDH 1 uA
XMC3   IB_PDH  vcn     m3     VSS  sg13_lv_nmos w=10u   l=1u  ng=20
XMM4   m4      IBIAS   VSS    VSS  sg13_lv_nmos w=2.5u  l=4u  ng=5       $ IB_RAMP 250 nA
XMC4   IB_RAMP vcn     m4     VSS  sg13_lv_nmos w=2.5u  l=1u  ng=5
XMM5   m5      IBIAS   VSS    VSS  sg13_lv_nmos w=2.5u  l=4u  ng=5       $ IB_COMP 0.25 uA
XMC5   IB_COMP vcn     m5     VSS  sg13_lv_nmos w=2.5u  l=1u  ng=5

* ----------------------------------------------------------------------------
* Reference voltages
* ----------------------------------------------------------------------------
XMPI   vin_raw pg      VDDA   VDDA sg13_lv_pmos w=2u    l=4u             $ 0.5 uA
XMDI   vin_raw vin_raw VSS    VSS  sg13_lv_nmos w=0.15u l=9u             $ 0.60 V
XMPP   VREF_PARK pg    VDDA   VDDA sg13_lv_pmos w=2u    l=4u             $ 0.5 uA
XMDP   VREF_PARK VREF_PARK VSS VSS sg13_lv_nmos w=0.15u l=9u             $ copy of VREF_IN

* The diode's white noise reaches the CSP output with the noise gain of the
* input node, so VREF_IN is filtered below the Krummenacher loop bandwidth,
* where the loop holds the output on VREF_K.
XMFI1  vin_f1  VDDA    vin_raw VSS  sg13_lv_nmos w=0.15u l=10u            $ eight triode units, about 6 Mohm
XMFI2  vin_f2  VDDA    vin_f1  VSS  sg13_lv_nmos w=0.15u l=10u
XMFI3  vin_f3  VDDA    vin_f2  VSS  sg13_lv_nmos w=0.15u l=10u
XMFI4  vin_f4  VDDA    vin_f3  VSS  sg13_lv_nmos w=0.15u l=10u
XMFI5  vin_f5  VDDA    vin_f4  VSS  sg13_lv_nmos w=0.15u l=10u
XMFI6  vin_f6  VDDA    vin_f5  VSS  sg13_lv_nmos w=0.15u l=10u
XMFI7  vin_f7  VDDA    vin_f6  VSS  sg13_lv_nmos w=0.15u l=10u
XMFI8  VREF_IN VDDA    vin_f7  VSS  sg13_lv_nmos w=0.15u l=10u
XCI    VREF_IN VSS cap_cmim w=50u l=50u                                  $ 3.8 pF, corner near 7 kHz
Cw_vin vin_raw VSS 2f
XCP    VREF_PARK VSS cap_cmim w=36u l=36u                                $ 2 pF, parked plates see the CSP output edges

* ----------------------------------------------------------------------------
* Baseline reference
* ----------------------------------------------------------------------------
* VREF_K is a divider of VDDA plus a mirrored current through the same
* resistors. The divider share falls at the slow corner with its 1.08 V
* supply, while the current share rises with the wcs sheet resistance, so
* the two cancel to a few mV. A diode reference moved by 150 mV.
XMPK   VREF_K  pg      VDDA   VDDA sg13_lv_pmos w=0.8u  l=4u             $ 0.2 uA into the divider
XRKT   VDDA    VREF_K  VSS  rhigh w=0.5u l=620.7u                         $ 1.8 Mohm
XRKB   VREF_K  VSS     VSS  rhigh w=0.5u l=231.5u                          $ 0.7 Mohm, trimmed for 0.44 V
XCK    VREF_K  VSS cap_cmim w=10u l=10u                                  $ 0.15 pF against gate coupling

* ----------------------------------------------------------------------------
* Wire load estimates
* ----------------------------------------------------------------------------
Cw_vcn   vcn   VSS 2f
Cw_pg    pg    VSS 2f
Cw_ibias IBIAS VSS 5f

.ends bias

* ----------------------------------------------------------------------------
* comparator.sp  folded-cascode preamplifier, StrongARM latch, NAND latch
* ----------------------------------------------------------------------------

.subckt comparator INP INN CLK OUT IB_COMP VDDA VSS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
XMPD   IB_COMP IB_COMP VDDA  VDDA sg13_lv_pmos w=1u    l=8u     $ takes IB_COMP, 0.25 uA unit
XMPB   nbias   IB_COMP VDDA  VDDA sg13_lv_pmos w=0.5u  l=8u     $ half unit, only sets a gate voltage
XMNB   nbias   nbias   VSS   VSS  sg13_lv_nmos w=1u    l=8u     $ long, so the tails ignore the common mode
XMPV   vcp     vcp     VDDA  VDDA sg13_lv_pmos w=0.25u l=4u     $ narrow, sets vcp so the folding nodes sit 0.15 V below VDDA
XMNV   vcp     nbias   VSS   VSS  sg13_lv_nmos w=1u    l=8u     $ half unit for the cascode bias
XMT1   tail    nbias   VSS   VSS  sg13_lv_nmos w=2u    l=8u     $ first-stage tail, 3 x 0.25 uA
XMT2   tail    nbias   VSS   VSS  sg13_lv_nmos w=2u    l=8u
XMT3   tail    nbias   VSS   VSS  sg13_lv_nmos w=2u    l=8u
XMT5   tail2   nbias   VSS   VSS  sg13_lv_nmos w=2u    l=8u     $ second-stage tail, 2 x 0.25 uA
XMT6   tail2   nbias   VSS   VSS  sg13_lv_nmos w=2u    l=8u

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------
* Each folding node gets more current than the whole tail, so the input
* drains stay near VDDA for any input difference and the pair never leaves
* saturation. A pair in triode draws gate charge and tunnelling current from
* HOLD and RAMP, which are both floating.
* The pair gives about 2 mV rms of the 3.4 mV offset at 8 um2. The 0.5 mV
* budget needs about 180 um2 a device, whose gate current and charge HOLD
* cannot carry; the offset row stays open for an auto-zeroed preamplifier.
XMI1   f1      INP     tail  VSS  sg13_lv_nmos w=4u    l=2u     $ 8 um2, gate load on RAMP stays near 2% of Cramp
XMI2   f2      INN     tail  VSS  sg13_lv_nmos w=4u    l=2u
XMF1   f1      IB_COMP VDDA  VDDA sg13_lv_pmos w=1u    l=8u     $ folding source, 4 x 0.25 uA, above the 0.75 uA tail
XMF2   f1      IB_COMP VDDA  VDDA sg13_lv_pmos w=1u    l=8u
XMF3   f1      IB_COMP VDDA  VDDA sg13_lv_pmos w=1u    l=8u
XMF4   f1      IB_COMP VDDA  VDDA sg13_lv_pmos w=1u    l=8u
XMF5   f2      IB_COMP VDDA  VDDA sg13_lv_pmos w=1u    l=8u
XMF6   f2      IB_COMP VDDA  VDDA sg13_lv_pmos w=1u    l=8u
XMF7   f2      IB_COMP VDDA  VDDA sg13_lv_pmos w=1u    l=8u
XMF8   f2      IB_COMP VDDA  VDDA sg13_lv_pmos w=1u    l=8u
XMC1   o1n     vcp     f1    VDDA sg13_lv_pmos w=2u    l=0.5u   $ wide for a low Vsg, keeps the latch kick off the input drains
XMC2   o1p     vcp     f2    VDDA sg13_lv_pmos w=2u    l=0.5u
XMLA1  o1n     o1n     lo1n  VSS  sg13_lv_nmos w=0.4u  l=10u    $ 0.4u/20u diode in strong inversion, gm below the pair's
XMLB1  lo1n    o1n     VSS   VSS  sg13_lv_nmos w=0.4u  l=10u
XMLA2  o1p     o1p     lo1p  VSS  sg13_lv_nmos w=0.4u  l=10u
XMLB2  lo1p    o1p     VSS   VSS  sg13_lv_nmos w=0.4u  l=10u

* The PDH loop is compensated for about 0.9 pF of comparator load on HOLD.
* The capacitor provides it without gate current and without loading RAMP.

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------
XMJ1   pren    o1p     tail2 VSS  sg13_lv_nmos w=2u    l=3u     $ 6 um2, small load on the first stage
XMJ2   prep    o1n     tail2 VSS  sg13_lv_nmos w=2u    l=3u
XMRJ1  pren    VSS     VDDA  VDDA sg13_lv_pmos w=0.15u l=8u     $ triode load, gain 3 to 5 with about 0.2 V drop
XMRJ2  prep    VSS     VDDA  VDDA sg13_lv_pmos w=0.15u l=8u
XCK1   prep    VSS     cap_cmim w=2u l=2u                       $ 6 fF limits the kick swing
XCK2   pren    VSS     cap_cmim w=2u l=2u

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------
XMS0   sa      CLK     VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u
XMS1   xa      prep    sa    VSS  sg13_lv_nmos w=0.5u  l=2u     $ narrow for a small drain, offset divided by both stage gains
XMS2   xb      pren    sa    VSS  sg13_lv_nmos w=0.5u  l=2u
XMS3   sb      ob      xa    VSS  sg13_lv_nmos w=0.3u  l=0.13u
XMS4   ob      sb      xb    VSS  sg13_lv_nmos w=0.3u  l=0.13u
XMS5   sb      ob      VDDA  VDDA sg13_lv_pmos w=0.3u  l=0.13u
XMS6   ob      sb      VDDA  VDDA sg13_lv_pmos w=0.3u  l=0.13u
XMS7   sb      CLK     VDDA  VDDA sg13_lv_pmos w=0.3u  l=0.13u
XMS8   ob      CLK     VDDA  VDDA sg13_lv_pmos w=0.3u  l=0.13u
XMS9   xa      CLK     VDDA  VDDA sg13_lv_pmos w=0.3u  l=0.13u
XMS10  xb      CLK     VDDA  VDDA sg13_lv_pmos w=0.3u  l=0.13u

* Each dummy returns part of the channel charge that its input device draws
* from the second stage when evaluation starts.
XMK1   CLK     prep    CLK   VSS  sg13_lv_nmos w=0.3u  l=0.5u   $ 30% of XMS1
XMK2   CLK     pren    CLK   VSS  sg13_lv_nmos w=0.3u  l=0.5u

* buffers give the latch nodes a load that does not depend on its state
XMB1   sbi     sb      VDDA  VDDA sg13_lv_pmos w=0.3u  l=0.13u
XMB2   sbi     sb      VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u
XMB3   sbb     sbi     VDDA  VDDA sg13_lv_pmos w=0.3u  l=0.13u
XMB4   sbb     sbi     VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u
XMB5   obi     ob      VDDA  VDDA sg13_lv_pmos w=0.3u  l=0.13u
XMB6   obi     ob      VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u
XMB7   obb     obi     VDDA  VDDA sg13_lv_pmos w=0.3u  l=0.13u
XMB8   obb     obi     VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u

* ----------------------------------------------------------------------------
* NAND set-reset latch
* ----------------------------------------------------------------------------
XMQ1   q       sbb     VDDA  VDDA sg13_lv_pmos w=0.3u  l=0.13u
XMQ2   q       qb      VDDA  VDDA sg13_lv_pmos w=0.3u  l=0.13u
XMQ3   q       sbb     nq    VSS  sg13_lv_nmos w=0.3u  l=0.13u
XMQ4   nq      qb      VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u
XMQ5   qb      obb     VDDA  VDDA sg13_lv_pmos w=0.3u  l=0.13u
XMQ6   qb      q       VDDA  VDDA sg13_lv_pmos w=0.3u  l=0.13u
XMQ7   qb      obb     nqb   VSS  sg13_lv_nmos w=0.3u  l=0.13u
XMQ8   nqb     q       VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u

* output inverter, with a dummy on q so both latch nodes see the same load
XMO1   OUT     qb      VDDA  VDDA sg13_lv_pmos w=1u    l=0.13u
XMO2   OUT     qb      VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u
XMO3   qdum    q       VDDA  VDDA sg13_lv_pmos w=1u    l=0.13u
XMO4   qdum    q       VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u

* ----------------------------------------------------------------------------
* Wire load estimates
* ----------------------------------------------------------------------------
Cw_tail  tail  VSS 2f
Cw_tail2 tail2 VSS 1f
Cw_f1    f1    VSS 1f
Cw_f2    f2    VSS 1f
Cw_o1n   o1n   VSS 2f
Cw_o1p   o1p   VSS 2f
Cw_pren  pren  VSS 2f
Cw_prep  prep  VSS 2f
Cw_sa    sa    VSS 1f
Cw_xa    xa    VSS 1f
Cw_xb    xb    VSS 1f
Cw_sb    sb    VSS 1f
Cw_ob    ob    VSS 1f
Cw_q     q     VSS 1f
Cw_qb    qb    VSS 1f

.ends comparator

* ----------------------------------------------------------------------------
* comparator.sp  two-stage preamplifier, StrongARM latch, NAND latch
* ----------------------------------------------------------------------------

.subckt comparator INP INN CLK OUT IB_COMP VDDA VSS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
XMPD   IB_COMP IB_COMP VDDA  VDDA sg13_lv_pmos w=1u    l=8u     $ takes IB_COMP, 0.25 uA
XMPB   nbias   IB_COMP VDDA  VDDA sg13_lv_pmos w=1u    l=8u     $ 0.25 uA to the tail diode
XMNB   nbias   nbias   VSS   VSS  sg13_lv_nmos w=2u    l=8u     $ long, so the tail current ignores the common mode
XMT1   tail    nbias   VSS   VSS  sg13_lv_nmos w=3u    l=8u     $ first-stage tail, 4 x 0.375 uA
XMT2   tail    nbias   VSS   VSS  sg13_lv_nmos w=3u    l=8u
XMT3   tail    nbias   VSS   VSS  sg13_lv_nmos w=3u    l=8u
XMT4   tail    nbias   VSS   VSS  sg13_lv_nmos w=3u    l=8u
XMT5   tail2   nbias   VSS   VSS  sg13_lv_nmos w=4u    l=8u     $ second-stage tail, 2 x 0.5 uA
XMT6   tail2   nbias   VSS   VSS  sg13_lv_nmos w=4u    l=8u

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------
XMI1   d1      INP     tail  VSS  sg13_lv_nmos w=18u   l=10u    $ 180 um2 each, 0.41 mV pair offset
XMI2   d2      INN     tail  VSS  sg13_lv_nmos w=18u   l=10u
XMC1   o1n     VDDA    d1    VSS  sg13_lv_nmos w=6u    l=2u     $ wide for a low Vgs, long for isolation
XMC2   o1p     VDDA    d2    VSS  sg13_lv_nmos w=6u    l=2u
XML1   o1n     IB_COMP VDDA  VDDA sg13_lv_pmos w=2.5u  l=10u    $ 0.5 uA of the 0.75 uA branch
XML2   o1p     IB_COMP VDDA  VDDA sg13_lv_pmos w=2.5u  l=10u
XMR1   o1n     VSS     VDDA  VDDA sg13_lv_pmos w=0.15u l=5u     $ triode load, a 0.13 V drop leaves the cascode room at 1.08 V
XMR2   o1p     VSS     VDDA  VDDA sg13_lv_pmos w=0.15u l=5u

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------
* The second stage takes the latch kick, so the first stage and its inputs
* see only its small gate-drain capacitance.
XMJ1   pren    o1p     tail2 VSS  sg13_lv_nmos w=2u    l=3u     $ 6 um2, narrow to keep the first-stage load small
XMJ2   prep    o1n     tail2 VSS  sg13_lv_nmos w=2u    l=3u
XMRJ1  pren    VSS     VDDA  VDDA sg13_lv_pmos w=0.15u l=2.5u   $ triode load, gain near 2.5 for a fast second pole
XMRJ2  prep    VSS     VDDA  VDDA sg13_lv_pmos w=0.15u l=2.5u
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
Cw_d1    d1    VSS 1f
Cw_d2    d2    VSS 1f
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

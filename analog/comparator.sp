* comparator
* ----------------------------------------------------------------------------
* comparator.sp  cascoded preamplifier, StrongARM latch, NAND latch
* ----------------------------------------------------------------------------

.subckt comparator INP INN CLK OUT IB_COMP VDDA VSS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
XMPD   IB_COMP IB_COMP VDDA   VDDA sg13_lv_pmos w=4u   l=8u              $ takes IB_COMP, 1 uA
XMPB   nbias   IB_COMP VDDA   VDDA sg13_lv_pmos w=2u   l=8u               $ 0.5 uA to the tail diode
XMNB   nbias   nbias   VSS    VSS  sg13_lv_nmos w=4u   l=2u              $ tail diode, weak inversion for headroom
XMT1   tail    nbias   VSS    VSS  sg13_lv_nmos w=4u   l=2u              $ tail 4 x 0.5 uA
XMT2   tail    nbias   VSS    VSS  sg13_lv_nmos w=4u   l=2u
XMT3   tail    nbias   VSS    VSS  sg13_lv_nmos w=4u   l=2u
XMT4   tail    nbias   VSS    VSS  sg13_lv_nmos w=4u   l=2u

* ----------------------------------------------------------------------------
* Preamplifier
* ----------------------------------------------------------------------------
XMI1   d1      INP     tail   VSS  sg13_lv_nmos w=24u  l=10u             $ 240 um2 each for 0.36 mV pair offset
XMI2   d2      INN     tail   VSS  sg13_lv_nmos w=24u  l=10u
XMC1   pren    VDDA    d1     VSS  sg13_lv_nmos w=2u   l=0.3u            $ higher threshold gives it 0.15 V more drain room
XMC2   prep    VDDA    d2     VSS  sg13_lv_nmos w=2u   l=0.3u
XML1   pren    IB_COMP VDDA   VDDA sg13_lv_pmos w=2u   l=8u              $ 0.5 uA current-source part of the load
XML2   prep    IB_COMP VDDA   VDDA sg13_lv_pmos w=2u   l=8u
XMR1   pren    VSS     VDDA   VDDA sg13_lv_pmos w=0.15u l=5u             $ triode load near 300 kohm, short to keep its gate load small
XMR2   prep    VSS     VDDA   VDDA sg13_lv_pmos w=0.15u l=5u

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------
XMS0   sa      CLK     VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u           $ weak tail stretches the integration phase
XMS1   xa      prep    sa     VSS  sg13_lv_nmos w=2u   l=1u              $ input pair, 2 um2 for latch offset
XMS2   xb      pren    sa     VSS  sg13_lv_nmos w=2u   l=1u
XMS3   sb      ob      xa     VSS  sg13_lv_nmos w=1u   l=0.13u
XMS4   ob      sb      xb     VSS  sg13_lv_nmos w=1u   l=0.13u
XMS5   sb      ob      VDDA   VDDA sg13_lv_pmos w=1u   l=0.13u
XMS6   ob      sb      VDDA   VDDA sg13_lv_pmos w=1u   l=0.13u
XMS7   sb      CLK     VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u           $ precharge while CLK is low
XMS8   ob      CLK     VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u
XMS9   xa      CLK     VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u
XMS10  xb      CLK     VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u

* Each dummy takes back the channel charge that its input device draws from
* the preamplifier output at the start of evaluation. Without them the common
* mode kick drives the outputs below the cascode sources.
XMK1   CLK     prep    CLK    VSS  sg13_lv_nmos w=1.2u l=1u              $ 60% of XMS1, full size overshoots at the edges
XMK2   CLK     pren    CLK    VSS  sg13_lv_nmos w=1.2u l=1u
XCK1   prep    VSS     cap_cmim w=4u l=4u                                 $ 25 fF damps the remaining kick
XCK2   pren    VSS     cap_cmim w=4u l=4u

* output buffers give the latch inputs a load that does not depend on its state
XMB1   sbi     sb      VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u
XMB2   sbi     sb      VSS    VSS  sg13_lv_nmos w=0.3u l=0.13u
XMB3   sbb     sbi     VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u
XMB4   sbb     sbi     VSS    VSS  sg13_lv_nmos w=0.3u l=0.13u
XMB5   obi     ob      VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u
XMB6   obi     ob      VSS    VSS  sg13_lv_nmos w=0.3u l=0.13u
XMB7   obb     obi     VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u
XMB8   obb     obi     VSS    VSS  sg13_lv_nmos w=0.3u l=0.13u

* ----------------------------------------------------------------------------
* NAND set-reset latch
* ----------------------------------------------------------------------------
XMQ1   q       sbb     VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u
XMQ2   q       qb      VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u
XMQ3   q       sbb     nq     VSS  sg13_lv_nmos w=0.5u l=0.13u
XMQ4   nq      qb      VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u
XMQ5   qb      obb     VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u
XMQ6   qb      q       VDDA   VDDA sg13_lv_pmos w=0.5u l=0.13u
XMQ7   qb      obb     nqb    VSS  sg13_lv_nmos w=0.5u l=0.13u
XMQ8   nqb     q       VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u

* output inverter, with a dummy on q so both latch nodes see the same load
XMO1   OUT     qb      VDDA   VDDA sg13_lv_pmos w=1u   l=0.13u
XMO2   OUT     qb      VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u
XMO3   qdum    q       VDDA   VDDA sg13_lv_pmos w=1u   l=0.13u
XMO4   qdum    q       VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u

* ----------------------------------------------------------------------------
* Wire load estimates
* ----------------------------------------------------------------------------
Cw_tail  tail  VSS 2f
Cw_d1    d1    VSS 1f
Cw_d2    d2    VSS 1f
Cw_pren  pren  VSS 2f
Cw_prep  prep  VSS 2f
Cw_sa    sa    VSS 1f
Cw_xa    xa    VSS 1f
Cw_xb    xb    VSS 1f
Cw_sb    sb    VSS 1f
Cw_ob    ob    VSS 1f
Cw_q     q     VSS 1f
Cw_sbb   sbb   VSS 1f
Cw_obb   obb   VSS 1f
Cw_qb    qb    VSS 1f

.ends comparator

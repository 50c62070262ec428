* ----------------------------------------------------------------------------
* comparator.sp  auto-zeroed three-stage preamplifier and StrongARM latch
* ----------------------------------------------------------------------------

.subckt comparator INP INN CLK AZ OUT IB_COMP VDDA VSS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
XMPD   IB_COMP IB_COMP VDDA  VDDA sg13_lv_pmos w=1u    l=4u     $ takes IB_COMP, 0.25 uA unit
* VG is the trip point of a self-biased inverter, which rises with VDDA by
* about half the supply step. At the slow corner it stays low enough for the
* NMOS switches to close, and at the fast corner, hot, high enough that no
* storage node falls within 0.3 V of VSS, where the off switches leak.
XMRP   vg      vg      VDDA  VDDA sg13_lv_pmos w=0.15u l=4u     $ 0.45, 0.50 and 0.56 V at slow, typical and fast
XMRN   vg      vg      VSS   VSS  sg13_lv_nmos w=0.15u l=10u    $ 0.1 to 0.5 uA over the corners
XMPB   nbias   IB_COMP VDDA  VDDA sg13_lv_pmos w=1u    l=4u
XMNB   nbias   nbias   VSS   VSS  sg13_lv_nmos w=1u    l=8u     $ tail reference
XCG    vg      VSS     cap_cmim w=6u   l=6u                     $ 55 fF, takes the switch charge when AZ falls

* ----------------------------------------------------------------------------
* Input capacitors and zeroing switches
* ----------------------------------------------------------------------------
* The first stage is zeroed at its input. While AZ is high both gates sit at
* VG and the capacitors take the difference from HOLD and RAMP, so the input
* common mode never reaches the pair. After AZ falls the gates follow the
* inputs up to 0.42 V above VG, which the tail and the drains near VDDA allow.
XCS1   g1      INP     cap_cmim w=8u   l=8u                     $ 97 fF, top plate on the gate
XCS2   g2      INN     cap_cmim w=8u   l=8u
XSZ1   g1      AZ      vg    VSS  sg13_lv_nmos w=0.15u l=0.5u
XSZ2   g2      AZ      vg    VSS  sg13_lv_nmos w=0.15u l=0.5u

* ----------------------------------------------------------------------------
* Stage 1
* ----------------------------------------------------------------------------
* Triode PMOS loads leave the drains about 0.2 V below VDDA and limit the
* swing of a full input step to the tail current times their resistance. The
* recovery after the WAIT_PEAK input is set mostly here, hence the larger tail.
XMT1   tail1   nbias   VSS   VSS  sg13_lv_nmos w=3u    l=8u     $ 0.75 uA
XMT2   tail1   nbias   VSS   VSS  sg13_lv_nmos w=3u    l=8u     $ 0.75 uA
XMI1   a1      g1      tail1 VSS  sg13_lv_nmos w=3u    l=0.3u   $ narrow, its drain overlap is the largest leak on g1 at the fast corner
XMI2   a2      g2      tail1 VSS  sg13_lv_nmos w=3u    l=0.3u
XML1   a1      VSS     VDDA  VDDA sg13_lv_pmos w=0.15u l=2u     $ gain near 3, still in triode with the whole tail at the slow corner
XML2   a2      VSS     VDDA  VDDA sg13_lv_pmos w=0.15u l=2u

* ----------------------------------------------------------------------------
* Stage 2
* ----------------------------------------------------------------------------
* Coupled directly to stage 1. Its own offset and that of stage 1 are stored
* at the input of stage 3.
XMT3   tail2   nbias   VSS   VSS  sg13_lv_nmos w=2u    l=8u     $ 0.5 uA
XMT4   tail2   nbias   VSS   VSS  sg13_lv_nmos w=2u    l=8u     $ 0.5 uA
XMJ1   c1      a1      tail2 VSS  sg13_lv_nmos w=1u    l=0.3u
XMJ2   c2      a2      tail2 VSS  sg13_lv_nmos w=1u    l=0.3u
XRL3   VDDA    c1      VSS   rhigh w=0.5u l=100u                  $ 300 kohm, linear, so a full input step moves c1 by 0.4 V at most
XRL4   VDDA    c2      VSS   rhigh w=0.5u l=100u

* ----------------------------------------------------------------------------
* Stage 3
* ----------------------------------------------------------------------------
* Zeroed in unity gain while AZ is high, so its own offset and that of the
* latch reach the input divided by the gain of all three stages. The offsets
* of stages 1 and 2 are stored on XCC1 and XCC2 at the same time.
XCC1   e1      c1      cap_cmim w=5u   l=5u                     $ 38 fF, large against the gate current of XMH1
XCC2   e2      c2      cap_cmim w=5u   l=5u
XSZ3   e1      AZ      d1    VSS  sg13_lv_nmos w=0.15u l=0.5u
XSZ4   e2      AZ      d2    VSS  sg13_lv_nmos w=0.15u l=0.5u
XMT5   tail3   nbias   VSS   VSS  sg13_lv_nmos w=2u    l=8u     $ 0.5 uA
XMT6   tail3   nbias   VSS   VSS  sg13_lv_nmos w=2u    l=8u     $ 0.5 uA
XMH1   d1      e1      tail3 VSS  sg13_lv_nmos w=4u    l=0.3u
XMH2   d2      e2      tail3 VSS  sg13_lv_nmos w=4u    l=0.3u
XRL5   top3    d1      VSS   rhigh w=0.5u l=100u
XRL6   top3    d2      VSS   rhigh w=0.5u l=100u

* The loads hang from a PMOS diode that carries the whole tail, so d1 and d2
* sit 0.4 to 0.65 V below VDDA. A StrongARM driven near VDDA starts with its
* input pair in triode, and its offset over mismatch was 30 mV rms.
XMPS   top3    top3    VDDA  VDDA sg13_lv_pmos w=4u    l=0.5u   $ common mode only, it carries no signal
XCT3   top3    VSS     cap_cmim w=4u   l=4u                     $ 24 fF, holds top3 through the latch kick

* The latch input pair kicks d1 and d2 by a few hundred millivolts when CLK
* rises. These capacitors hold the kick down, and without them the offset
* over mismatch grew from 0.32 to 0.54 mV rms.
XCK1   d1      VSS     cap_cmim w=2u   l=2u                     $ 6 fF
XCK2   d2      VSS     cap_cmim w=2u   l=2u

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------
XMS0   sa      CLK     VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u
XMS1   xa      d2      sa    VSS  sg13_lv_nmos w=1u    l=0.5u
XMS2   xb      d1      sa    VSS  sg13_lv_nmos w=1u    l=0.5u
XMS3   sb      ob      xa    VSS  sg13_lv_nmos w=0.3u  l=0.13u
XMS4   ob      sb      xb    VSS  sg13_lv_nmos w=0.3u  l=0.13u
XMS5   sb      ob      VDDA  VDDA sg13_lv_pmos w=0.3u  l=0.13u
XMS6   ob      sb      VDDA  VDDA sg13_lv_pmos w=0.3u  l=0.13u
XMS7   sb      CLK     VDDA  VDDA sg13_lv_pmos w=0.3u  l=0.13u
XMS8   ob      CLK     VDDA  VDDA sg13_lv_pmos w=0.3u  l=0.13u
XMS9   xa      CLK     VDDA  VDDA sg13_lv_pmos w=0.3u  l=0.13u
XMS10  xb      CLK     VDDA  VDDA sg13_lv_pmos w=0.3u  l=0.13u

* The NAND inputs load sb and ob by an amount that depends on the stored
* state. The buffers keep that load off the latch, where it showed as 1 mV
* of hysteresis at the input.
XMB1   sbi     sb      VDDA  VDDA sg13_lv_pmos w=0.3u  l=0.13u
XMB2   sbi     sb      VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u
XMB3   sbb     sbi     VDDA  VDDA sg13_lv_pmos w=0.3u  l=0.13u
XMB4   sbb     sbi     VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u
XMB5   obi     ob      VDDA  VDDA sg13_lv_pmos w=0.3u  l=0.13u
XMB6   obi     ob      VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u
XMB7   obb     obi     VDDA  VDDA sg13_lv_pmos w=0.3u  l=0.13u
XMB8   obb     obi     VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u

* ----------------------------------------------------------------------------
* NAND set-reset latch
* ----------------------------------------------------------------------------
* AZ clears the latch, so OUT is low during every join and at power-up, when
* the operating point would otherwise leave the latch at its midpoint.
XMQ1   q       sbb     VDDA  VDDA sg13_lv_pmos w=0.3u  l=0.13u
XMQ2   q       qb      VDDA  VDDA sg13_lv_pmos w=0.3u  l=0.13u
XMQ3   q       sbb     nq    VSS  sg13_lv_nmos w=0.3u  l=0.13u
XMQ4   nq      qb      VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u
XMQ5   qb      obb     VDDA  VDDA sg13_lv_pmos w=0.3u  l=0.13u
XMQ6   qb      q       VDDA  VDDA sg13_lv_pmos w=0.3u  l=0.13u
XMQ7   qb      obb     nqb   VSS  sg13_lv_nmos w=0.3u  l=0.13u
XMQ8   nqb     q       VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u
XMQ9   q       AZ      VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u
XMQ10  qb      VSS     VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u  $ load copy of XMQ9

* output inverter, with a dummy on q so both latch nodes see the same load
XMO1   OUT     qb      VDDA  VDDA sg13_lv_pmos w=1u    l=0.13u
XMO2   OUT     qb      VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u
XMO3   qdum    q       VDDA  VDDA sg13_lv_pmos w=1u    l=0.13u
XMO4   qdum    q       VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u

* ----------------------------------------------------------------------------
* Wire load estimates
* ----------------------------------------------------------------------------
Cw_g1    g1    VSS 1f
Cw_g2    g2    VSS 1f
Cw_tail1 tail1 VSS 1f
Cw_a1    a1    VSS 1f
Cw_a2    a2    VSS 1f
Cw_c1    c1    VSS 2f                                           $ with the XCC1 bottom plate
Cw_c2    c2    VSS 2f
Cw_e1    e1    VSS 1f
Cw_e2    e2    VSS 1f
Cw_d1    d1    VSS 1f
Cw_d2    d2    VSS 1f
Cw_sa    sa    VSS 0.5f
Cw_xa    xa    VSS 0.5f
Cw_xb    xb    VSS 0.5f
Cw_sb    sb    VSS 0.5f
Cw_ob    ob    VSS 0.5f
Cw_q     q     VSS 0.5f
Cw_qb    qb    VSS 0.5f

.ends comparator

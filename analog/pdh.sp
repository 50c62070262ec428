* ----------------------------------------------------------------------------
* pdh.sp  tracking peak detector with switched sinks
* ----------------------------------------------------------------------------

.subckt pdh_core IN HOLD FB FOLLOW TRACK ARM COMP DISCHARGE HOLD_OFF_B IB_PDH
+ VDDA VDDD VSS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
XMPB  IB_PDH IB_PDH VDDA  VDDA sg13_lv_pmos w=2u   l=2u   ng=1  $ takes IB_PDH, 1 uA unit
XMPC  VBN    IB_PDH VDDA  VDDA sg13_lv_pmos w=2u   l=2u   ng=1  $ 1 uA into the bias stack
XMNV  VBN    VBN    NBIAS VSS  sg13_lv_nmos w=1u   l=2u   ng=1  $ narrow, lifts VBN so that X sits near 0.19 V
XMNB  NBIAS  NBIAS  VSS   VSS  sg13_lv_nmos w=2u   l=2u   ng=1  $ NMOS unit of the tail and the sinks
XMT1  TAIL   NBIAS  VSS   VSS  sg13_lv_nmos w=2u   l=2u   ng=1  $ tail 3 x 1 uA, below the 4 uA buffer
XMT2  TAIL   NBIAS  VSS   VSS  sg13_lv_nmos w=2u   l=2u   ng=1
XMT3  TAIL   NBIAS  VSS   VSS  sg13_lv_nmos w=2u   l=2u   ng=1

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------
XM1   G1     IN     TAIL  VSS  sg13_lv_nmos w=4u   l=0.5u ng=1  $ small gate charge kicked onto the CSP output
XM2   D2     FB     TAIL  VSS  sg13_lv_nmos w=4u   l=0.5u ng=1  $ same as XM1
XM3   D2     D2     VDDA  VDDA sg13_lv_pmos w=2u   l=0.5u ng=1  $ small mirror, keeps D2 fast and G1 light
XM4   G1     D2     VDDA  VDDA sg13_lv_pmos w=2u   l=0.5u ng=1  $ same as XM3

* ----------------------------------------------------------------------------
* Current buffer and Miller capacitor
* ----------------------------------------------------------------------------
* The Miller capacitor goes to X, the source of the common-gate device, so
* that the rail-to-rail swing of G1 after a peak never reaches HOLD. The
* buffer current must stay above the tail current, or the Miller current
* cuts XMCG off while HOLD slews and every peak overshoots.
XMBP  G1     IB_PDH VDDA  VDDA sg13_lv_pmos w=2.5u l=0.5u ng=1  $ about 4 uA in one short device, a quarter of the drain of four units
XMCG  G1     VBN    X     VSS  sg13_lv_nmos w=1u   l=2u   ng=1  $ long, so that X holds still while G1 rails
XMBN1 X      NBIAS  VSS   VSS  sg13_lv_nmos w=2u   l=2u   ng=1  $ 4 x 1 uA sink holds X
XMBN2 X      NBIAS  VSS   VSS  sg13_lv_nmos w=2u   l=2u   ng=1
XMBN3 X      NBIAS  VSS   VSS  sg13_lv_nmos w=2u   l=2u   ng=1
XMBN4 X      NBIAS  VSS   VSS  sg13_lv_nmos w=2u   l=2u   ng=1
XCC   HOLD   X      cap_cmim w=7.3u l=7.3u                        $ Cc 80 fF, sets the overshoot of a large hit against the creep of a small one

* ----------------------------------------------------------------------------
* Output stage and hold capacitor
* ----------------------------------------------------------------------------
* While the output is held off, XMSD pulls the source of XMO to VSS and XMOFF
* holds its gate at VDDA, so the gate sits 0.2 V or more above both channel
* ends and the short output device adds no droop.
XMS   SRC    HOLD_OFF VDDA VDDA sg13_lv_pmos w=10u  l=0.13u ng=2 $ supply switch, under 10 mV drop at 40 uA
XMSD  SRC    HOLD_OFF VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ source pull-down while held off
* The output device width sets the slow corner against the other two. A
* wider device slews a full-scale hit closer to its peak at 1.08 V, but it
* overshoots more on large hits, and at 70 C it still conducts with G1 as
* close to VDDA as the first stage can pull it, so HOLD creeps further after
* the track sink turns off.
XMO   HOLD   G1     SRC   VDDA sg13_lv_pmos w=2.25u l=0.18u ng=1 $ full scale within 0.8 % FS at slow, sink-off spread still under 0.5 mV at typical
XCH   HOLD   VSS    cap_cmim w=29.3u l=29.3u                      $ Chold, 1.3 pF

XMOFF G1       HOLD_OFF_B VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 $ pulls G1 to VDDA against the 3 uA tail
XMIP  HOLD_OFF HOLD_OFF_B VDDA VDDA sg13_lv_pmos w=1u   l=0.13u ng=1
XMIN  HOLD_OFF HOLD_OFF_B VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Track sink
* ----------------------------------------------------------------------------
* The sink current is steered between HOLD and VDDA rather than switched off.
* A stopped stack lets TSNK fall to VSS, its top device enters triode, and
* the drop couples about 30 mV onto NBIAS through its gate, which starves
* the tail in the middle of a hit.
XMTS1  TSNK  NBIAS  TS1   VSS  sg13_lv_nmos w=3.5u l=2u   ng=1  $ 10 devices of 1.75 units in series, 0.175 uA
XMTS2  TS1   NBIAS  TS2   VSS  sg13_lv_nmos w=3.5u l=2u   ng=1
XMTS3  TS2   NBIAS  TS3   VSS  sg13_lv_nmos w=3.5u l=2u   ng=1
XMTS4  TS3   NBIAS  TS4   VSS  sg13_lv_nmos w=3.5u l=2u   ng=1
XMTS5  TS4   NBIAS  TS5   VSS  sg13_lv_nmos w=3.5u l=2u   ng=1
XMTS6  TS5   NBIAS  TS6   VSS  sg13_lv_nmos w=3.5u l=2u   ng=1
XMTS7  TS6   NBIAS  TS7   VSS  sg13_lv_nmos w=3.5u l=2u   ng=1
XMTS8  TS7   NBIAS  TS8   VSS  sg13_lv_nmos w=3.5u l=2u   ng=1
XMTS9  TS8   NBIAS  TS9   VSS  sg13_lv_nmos w=3.5u l=2u   ng=1
XMTS10 TS9   NBIAS  VSS   VSS  sg13_lv_nmos w=3.5u l=2u   ng=1
XMTSW  HOLD  TRACK_EN   TSNK VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ small channel charge on HOLD
XMTSD  VDDA  TRACK_OFF  TSNK VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ dummy branch while the sink is off

* track enable = TRACK and not (ARM and COMP)
XMTI1  TRACK_B   TRACK    VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMTI2  TRACK_B   TRACK    VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMTA1  TRACK_EN  ARM      AOI1 VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMTA2  AOI1      COMP     VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMTA3  TRACK_EN  TRACK_B  VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XMTA4  AOI2      ARM      VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMTA5  AOI2      COMP     VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMTA6  TRACK_EN  TRACK_B  AOI2 VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMTO1  TRACK_OFF TRACK_EN VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMTO2  TRACK_OFF TRACK_EN VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Discharge sink
* ----------------------------------------------------------------------------
* Steering 2 uA would cost a fifth of the cell current, so this sink is
* switched off instead. Its devices enter triode then, and their gate line
* NDIS sits behind RDB so that the kick stays off NBIAS.
XMDS1  DSNK  NDIS   VSS   VSS  sg13_lv_nmos w=2u   l=2u   ng=1  $ 2 x 1 uA
XMDS2  DSNK  NDIS   VSS   VSS  sg13_lv_nmos w=2u   l=2u   ng=1
* Two switches in series, because a single short switch with VSS on its
* source leaks 0.4 nA from HOLD at the fast corner, half the droop budget.
XMDSW1 HOLD  DISCHARGE DMID VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ above the mirror, so no charge from HOLD at turn-off
XMDSW2 DMID  DISCHARGE DSNK VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XRDB   NBIAS NDIS   VSS   rhigh w=0.5u l=50u                    $ about 150 kohm

* ----------------------------------------------------------------------------
* Follow flag
* ----------------------------------------------------------------------------
* XMFR copies XMO into a 50 nA reference, so FSENSE is high while the output
* device carries more than a third of the track current. FSENSE swings rail to
* rail, so the reference stack has its own gate line behind RFB and its kick
* decays there instead of on NBIAS.
XMFR   FSENSE G1     SRC   VDDA sg13_lv_pmos w=2.25u l=0.18u ng=1 $ replica of XMO
XMFC   FSENSE VBN    FS0   VSS  sg13_lv_nmos w=0.3u l=0.5u  ng=1 $ cascode, small drain on FSENSE
XMFS1  FS0   NREF   FS1   VSS  sg13_lv_nmos w=1u   l=2u   ng=1  $ 10 half units in series, 50 nA
XMFS2  FS1   NREF   FS2   VSS  sg13_lv_nmos w=1u   l=2u   ng=1
XMFS3  FS2   NREF   FS3   VSS  sg13_lv_nmos w=1u   l=2u   ng=1
XMFS4  FS3   NREF   FS4   VSS  sg13_lv_nmos w=1u   l=2u   ng=1
XMFS5  FS4   NREF   FS5   VSS  sg13_lv_nmos w=1u   l=2u   ng=1
XMFS6  FS5   NREF   FS6   VSS  sg13_lv_nmos w=1u   l=2u   ng=1
XMFS7  FS6   NREF   FS7   VSS  sg13_lv_nmos w=1u   l=2u   ng=1
XMFS8  FS7   NREF   FS8   VSS  sg13_lv_nmos w=1u   l=2u   ng=1
XMFS9  FS8   NREF   FS9   VSS  sg13_lv_nmos w=1u   l=2u   ng=1
XMFS10 FS9   NREF   VSS   VSS  sg13_lv_nmos w=1u   l=2u   ng=1
XRFB   NBIAS NREF   VSS   rhigh w=0.5u l=50u                    $ about 150 kohm

* minimum first inverter, so FSENSE carries about 2 fF
XMFI1  FOLLOW_B FSENSE VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMFI2  FOLLOW_B FSENSE VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1
XIF    FOLLOW   FOLLOW_B VDDD VSS sg13g2_inv_1

* ----------------------------------------------------------------------------
* Wire load estimates
* ----------------------------------------------------------------------------
Cw_g1     G1       VSS 2f
Cw_d2     D2       VSS 2f
Cw_x      X        VSS 2f
Cw_tail   TAIL     VSS 2f
Cw_vbn    VBN      VSS 1f
Cw_nbias  NBIAS    VSS 2f
Cw_src    SRC      VSS 2f
Cw_off    HOLD_OFF VSS 1f
Cw_hold   HOLD     VSS 5f
Cw_tsnk   TSNK     VSS 1f
Cw_dsnk   DSNK     VSS 1f
Cw_dmid   DMID     VSS 1f
Cw_ten    TRACK_EN VSS 1f
Cw_fsense FSENSE   VSS 1f
Cw_folb   FOLLOW_B VSS 1f
Cw_toff   TRACK_OFF VSS 1f
Cw_nref   NREF     VSS 1f
Cw_ndis   NDIS     VSS 1f

.ends pdh_core

.subckt pdh IN HOLD FOLLOW TRACK ARM COMP DISCHARGE HOLD_OFF_B IB_PDH VDDA VDDD VSS
XCORE IN HOLD HOLD FOLLOW TRACK ARM COMP DISCHARGE HOLD_OFF_B IB_PDH VDDA VDDD VSS
+     pdh_core
.ends pdh

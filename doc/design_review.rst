=====================================
comwilk Design Review of the Plan
=====================================

1. Scope
========

The plan of the channel was reviewed before any circuit existed, by reviews
that had no part in it and saw only the requirements and the plan. They
worked concrete cases through it by hand and with small behavioural models
of the Krummenacher loop. A second reading of the plan and the
requirements added cases 12 to 15. Each case below gives the failing case,
its severity, the fix taken into the design and the bench or run that
covers it. Where the covering bench is not yet part of sign-off, the case
is listed as open in the pending list.

2. Findings
===========

The table lists every case with the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Krummenacher wind-up. During the discharge T6B draws Q/Cint out of
       node X. At -2 nA the T6A current is only Ip - 2 nA, so with
       Ip = 4 nA the tail decays over 3 to 6 us at 70 C and the residual
       at 8 us reaches 1.8 to 3.7 LSB against 2.
     - blocks recovery
     - Ip 6 nA and Cint 0.15 pF in high gain, 24 nA and 0.6 pF in low gain,
       the low range a scaled copy of the high one.
     - recovery bench, -2, 0 and +6 nA, each range, every corner
       (recovery row).
   * - 2
     - After a full-scale hit the output undershoots by 40 to 80 mV and the
       baseline is still rising when BUSY falls, up to 7 LSB in the next
       2.56 us at 70 C, against a 3 LSB threshold. This gives false hits
       and offset codes.
     - blocks channel at corners
     - Baseline at 0.44 V. The threshold is re-zeroed every 32 cycles
       during the 512 cycles after each conversion.
     - channel bench (a small hit 3 us after full scale in each range);
       recovery bench prints rearm_crossings.
   * - 3
     - A fixed threshold 3 LSB above an assumed baseline meets 3 to 6 mV
       rms of pair and mirror offset inside a 4.7 mV window, and noise
       gives 0.3 to 0.7 MHz of false hits.
     - function fails in silicon, no row sees it
     - The threshold is auto-zeroed by sampling HOLD onto RAMP and running
       3 ramp steps (a logic parameter). The comparator offset is not
       yet within 0.5 mV rms: a pair large enough for it draws more gate
       current from HOLD than the droop budget allows, so the
       preamplifier offset is to be stored and cancelled in ZERO.
     - comparator bench offset over 8 mismatch samples
       (comparator_offset row, 3.4 mV rms at typical on the schematic,
       open in the pending list). The channel mismatch run and the
       model's noise-hit rate are not built yet (pending).
   * - 4
     - The ramp source is never switched off, so in reset its 70 nA flows
       into the threshold node and shifts it by 2.6 to 31 mV.
     - blocks the smallest charges
     - RAMP_EN steers the ramp current into a dummy node. RAMP is sampled
       from HOLD, so no separate threshold reference exists.
     - ramp bench hold_drift_lsb; channel bench stretch with no charge.
   * - 5
     - With low-side MIM capacitance full scale reaches 0.838 V, above the
       0.82 V that the ramp and the PDH reach at 1.08 V.
     - blocks INL at the passives crossing
     - Full scale 0.36 V over a 0.44 V baseline. Ramp, PDH and comparator
       reach 0.86 V at 1.08 V.
     - crossing run outside CI (not run yet, pending).
   * - 6
     - A RANGE change while idle leaves T6A sinking the low-gain current
       against the high-gain Ip, and a false code is converted. A reset
       during CONVERT leaves HOLD charged and gives a false VALID.
     - minor
     - RANGE is synchronised into the logic and zeroing repeats for 1000
       cycles with BUSY high. Reset asserts HOLD_RST and RAMP_RST and
       leaves through ZERO.
     - channel bench changes RANGE between its halves. The logic bench
       cases are not built yet (pending).
   * - 7
     - A 5 ns rise means 110 MHz of noise bandwidth and about 150 to 160
       e- at 70 C.
     - blocks enc_high at the fast corner
     - Closed-loop time constant 3.5 to 4.5 ns, PMOS load gm at most half
       the input gm.
     - noise bench at every corner (enc_high row).
   * - 8
     - The ratio budget took MIM mismatch as 0.2 %, where the kit gives
       0.32 % rms for 13 and 53 fF, and groups written with m= share one
       draw.
     - margin risk
     - Budget 0.96 % at 3 sigma. Every Cf unit is its own instance.
     - ratio bench, 8 mismatch samples at every corner
       (gain_ratio_mismatch row).
   * - 9
     - After an idle hold reset the PDH output device pushes its current
       into the reset switch, and HOLD jumps 5 to 16 mV on release.
     - blocks channel_typical
     - The PDH output gate is pulled to VDDA and its source switch opens
       whenever HOLD is reset (HOLD_OFF_B is low in every reset cycle).
     - pdh bench idle_margin_lsb at every corner.
   * - 10
     - A Miller OTA driving a common-source PMOS onto a bare Chold has two
       integrators in its loop, with about 3 degrees of margin.
     - blocks pdh_stability
     - The charging PMOS is the OTA second stage. The Miller capacitor
       runs from HOLD into a common-gate branch whose drain is the
       first-stage output, so the gate swing of the output device does
       not reach HOLD.
     - loops bench pdh_pm_deg (pdh_stability row); linearity benches.
   * - 11
     - A short PMOS output device leaks near 1 nA at 70 C, fast corner,
       and HOLD droops 4 LSB over a conversion.
     - margin risk
     - Droop budget 1 LSB over 2.56 us, long-channel output device.
     - pdh bench droop_lsb at every corner.
   * - 12
     - RAMP cannot fall to the baseline in ZERO, since the PDH only
       sources current. After a 30 ke- conversion both capacitors share
       charge near 0.62 V and the threshold lies far above the baseline.
     - blocks the smallest charges
     - HOLD and RAMP are reset together (HOLD_RST and RAMP_RST in one
       cycle) and the PDH then charges both to the baseline during 4
       cycles of RAMP_RST.
     - channel bench: the smallest charge of each range follows other
       hits.
   * - 13
     - A hit during ZERO is sampled as baseline. It is then converted with
       a wrong code, or hides the hits that follow.
     - wrong codes, rare
     - A periodic ZERO first resets HOLD alone and compares it with the
       threshold still held on RAMP. A hit found there is converted
       against that threshold. A sample that is followed by a rise of
       more than 3 LSB is rejected, and zeroing repeats after 128 cycles
       with BUSY high (at most 4 times).
     - channel bench: a 40 ke- hit in the comparison steps of a periodic
       ZERO. Still open: a hit during the joint sampling that peaks
       before the sample closes is taken as baseline, which one
       capacitor and one comparator cannot detect. The rule for the fix
       (the last good threshold on its own capacitor, with the
       comparator switched between the two) stands in the pending list.
   * - 14
     - Parked Cf units couple the CSP output to its non-inverting input
       in high gain, a positive feedback path that a stiff bench
       reference hides.
     - margin risk on gain and stability
     - The unused plates are parked on VREF_PARK, a separate copy of
       VREF_IN that drives no amplifier input. The bias block is part of
       the ratio, linearity, recovery and loop benches.
     - ratio and linearity benches with the bias block; loops bench.
   * - 15
     - A second hit during CONVERT raises HOLD, since only HOLD_RST turns
       the PDH output off, and the second charge is reported.
     - wrong codes at 100 kHz rates
     - HOLD_OFF_B turns the PDH output device off from the end of the
       peak wait until the conversion is done, apart from HOLD_RST.
     - channel bench: a larger hit during each range's last conversion.

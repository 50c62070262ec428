=====================================
comwilk Design Review of the Plan
=====================================

1. Scope
========

The plan of the channel was reviewed before any circuit existed, by reviews
that had no part in it and saw only the requirements and the plan. They
worked concrete cases through it by hand and with small behavioural models
of the Krummenacher loop (findings 1 to 11). A second reading of the plan
and the requirements added four cases, listed in section 3 as E1 to E4.
After the first cut, the peak detector was changed to a tracking scheme,
and two more reviews read that change by hand calculation (findings 12 to
22, section 4). Each case gives the failing case, its severity, the fix
taken into the design and the bench or run that covers it. Where the
covering bench is not yet part of sign-off, the case is listed as open in
the pending list. Figures are from schematic runs; no layout is drawn.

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
       3 ramp steps (a logic parameter). The comparator stores its
       offset while RAMP_RST joins its inputs.
     - comparator bench offset over 8 mismatch samples
       (comparator_offset row, 0.34 mV rms at typical). The channel
       mismatch run and the model's noise-hit rate are not built yet
       (pending).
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
       cycles with BUSY high. Reset holds DISCHARGE, RAMP_RST and TRACK
       and leaves through a full ZERO.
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
       whenever HOLD is reset. The tracking plan (section 4) has no idle
       hold resets and no reset switch, so the case no longer arises.
     - pdh bench idle_margin_lsb at every corner (HOLD below the
       threshold while tracking).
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
     - Droop budget 1 LSB over 2.56 us; the output device is held off
       with its gate above both channel ends during CONVERT.
     - pdh bench droop_lsb at every corner.

3. Earlier cases of the first plan
==================================

These cases were found in the first plan, with its idle hold resets. The
tracking plan of section 4 replaces HOLD_RST: HOLD follows the CSP
output, a full ZERO discharges HOLD and RAMP together, and a hit in a
sample is caught by the steps and watch cycles or by the FOLLOW rule.
The last column gives the run that covers each case now.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - RAMP cannot fall to the baseline in ZERO, since the PDH only
       sources current. After a 30 ke- conversion both capacitors share
       charge near 0.62 V and the threshold lies far above the baseline.
     - blocks the smallest charges
     - Now: a full ZERO discharges HOLD and RAMP together on a 2 uA sink
       until FOLLOW shows HOLD back on the CSP output.
     - channel bench: the smallest charge of each range follows other
       hits, and a small hit follows a second hit during CONVERT.
   * - E2
     - A hit during ZERO is sampled as baseline. It is then converted with
       a wrong code, or hides the hits that follow.
     - wrong codes, rare
     - Now: a comparator 1 in the steps or the four watch cycles ends in
       a full ZERO (at most four in a row); a hit that starts and peaks
       inside a join leaves HOLD above the falling CSP output, FOLLOW
       falls, and a full ZERO follows with BUSY high (findings 13 and 19).
     - channel bench: hits that start in a short ZERO's join, in its
       steps and late in a full ZERO's discharge.
   * - E3
     - Parked Cf units couple the CSP output to its non-inverting input
       in high gain, a positive feedback path that a stiff bench
       reference hides.
     - margin risk on gain and stability
     - The unused plates are parked on VREF_PARK, a separate copy of
       VREF_IN that drives no amplifier input. The bias block is part of
       the ratio, linearity, recovery and loop benches.
     - ratio and linearity benches with the bias block; loops bench.
   * - E4
     - A second hit during CONVERT raises HOLD, since only HOLD_RST turns
       the PDH output off, and the second charge is reported.
     - wrong codes at 100 kHz rates
     - HOLD_OFF_B turns the PDH output device off from the end of the
       peak wait until the conversion is done.
     - channel bench: a larger second hit during a conversion in low
       gain, then a 2 ke- hit as soon as BUSY falls.

4. Review of the tracking peak detector
=======================================

The first cut converted 66.7 % of the hits of the whole-channel run at
typical, because each idle hold reset made the PDH re-acquire about
12 mV above the CSP output (design notes, peak detector 4.8). The plan
was changed to a tracking PDH with a small switched sink, a discharge
sink in a full ZERO, a FOLLOW flag and a comparator that stores its
offset. Two reviews read the change by hand calculation (findings 12 to
16, then 18 to 22); finding 17 comes from schematic runs of the
first-cut PDH made while checking the first.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - While RAMP_RST joins HOLD and RAMP, a comparator output that rests
       where its offset puts it and gates the track sink leaves the sink
       off, HOLD rises toward the no-sink level and the threshold lands
       5 to 11 LSB high.
     - blocks channel rows
     - The comparator output gates the sink only while ARM is high
       (IDLE); the comparator is clocked only where its decision is used
       and AZ clears its output latch in every join.
     - pdh bench sample error with a deliberate comparator offset of
       either sign in the joins: 0.030, 0.011 and 0.154 LSB at typical,
       slow and fast (pdh_sample_error, at most 0.25); channel bench at
       every corner.
   * - 13
     - A hit that starts just before RAMP_RST opens puts the threshold
       far up and is converted against it with a short code.
     - blocks channel rows once a bench puts a hit there
     - Short joins; four watch cycles after the steps with BUSY high; a
       comparator 1 in the steps or the watch cycles ends in a full ZERO
       (at most four in a row) and starts the re-zero window.
     - channel bench: an 8 ke- hit starting in a short ZERO's join and
       one starting in its steps, each dropped with BUSY high.
   * - 14
     - A 0.1 uA track sink cannot follow the CSP down after a second hit
       during CONVERT; the threshold is sampled 115 LSB high and a 2 ke-
       hit is lost with BUSY low.
     - blocks channel rows
     - A full ZERO discharges on a 2 uA sink until FOLLOW has been high
       for 8 cycles, at least 100 cycles; a spoiled sample ends in a
       full ZERO.
     - channel bench: a 100 ke- hit during the conversion of a 60 ke-
       hit in low gain, then a 2 ke- hit as soon as BUSY falls.
   * - 15
     - The smallest hit clears a 3-step threshold by about 1.4 LSB; a
       loose sample tolerance leaves too few sigma of the stored offset.
     - margin risk on the channel rows and the mismatch run
     - Sample within 0.25 LSB of the tracking level; stored offset at
       most 0.5 mV rms.
     - pdh_sample_error (above); comparator_offset, 0.34 mV rms over 8
       samples at typical. The channel mismatch run is not built yet
       (pending).
   * - 16
     - A channel run of 23 to 40 us at the first cut's 69 s per simulated
       us takes 27 to 46 min a corner.
     - margin risk on the CI time
     - Comparator clock gated by COMP_EN; channel decks at reltol 1e-3;
       channel outputs driven straight from the logic bridge.
     - CI time printed by .ci/run; the channel run's CPU time at each
       corner in the README.
   * - 17
     - When the track sink turns off at a detection, HOLD steps up by an
       amount that grows with the sink current; its spread over the
       charge range is an INL term.
     - blocks the held INL rows with a large sink
     - Track sink 0.175 uA, steered to VDDA when off; spread at most
       0.5 mV.
     - pdh bench, held value minus step for 6, 30 and 300 mV steps:
       spread 0.46, 0.30 and 0.74 mV at typical, slow and fast
       (pdh_sinkoff_spread, open at fast in the pending list); linearity
       rows (inl_held_high at most 0.67 % FS over the corners).
   * - 18
     - At the track current the PDH output device is deep in weak
       inversion, and a two-pole estimate gives 13 to 16 degrees of
       margin on 1.3 to 1.8 pF.
     - blocks pdh_stability if the estimate holds
     - Loop measured at the track current on both loads at every corner;
       Cc 80 fF.
     - loops bench, PDH cases at the track current on 1.3 and 1.8 pF:
       64.5 to 82.8 degrees over the three corners (pdh_stability).
   * - 19
     - A hit late in a full ZERO's discharge leaves HOLD above the falling
       CSP output once the discharge stops; the sample is taken high and
       IDLE starts with BUSY low.
     - blocks channel rows once a bench puts a hit there
     - FOLLOW flag from the PDH; a full ZERO discharges until FOLLOW has
       been high for 8 cycles; four low FOLLOW samples in IDLE, the
       settle, the steps or the watch cycles start a full ZERO.
     - channel bench: a 15 ke- hit late in a full ZERO's discharge,
       dropped with BUSY high, then a 2 ke- hit converted.
   * - 20
     - Each short join first shares the old threshold onto HOLD
       (0.83 LSB); a 2 to 3 cycle join samples 0.5 to 0.8 LSB high.
     - margin risk on the channel rows
     - Short join of 8 cycles, set from the pdh bench.
     - pdh_sample_error at every corner (finding 12).
   * - 21
     - The stored offset must last from the last join to the end of a
       conversion, up to 5.2 us, with unequal leakage under a full-scale
       input difference.
     - margin risk on code INL and model agreement
     - Storage nodes held away from VSS by the zeroing reference; drift
       at most 0.25 LSB.
     - comparator bench drift over 2.56 us of idle and 2.6 us of a
       full-scale difference: 0.035, 0.000 and 0.107 LSB at typical,
       slow and fast (comparator_drift).
   * - 22
     - With the longer full ZERO the small hit placed 3 us after full
       scale lands in BUSY and no longer tests re-arming.
     - minor
     - Every case the channel bench means to convert is placed from the
       logic's cycle counts where BUSY is low; a must-convert hit that
       finds BUSY high scores as a miss.
     - channel bench, channel_low bench; the post-processing prints
       whether each case landed where it was listed.
   * - 23
     - After a RANGE change BUSY falls while the CSP still settles: X
       slews 150 mV, and plates floating since power-up discharge into IN.
     - blocks channel rows
     - XT6D holds X; steered sinks; plates grounded in reset.
     - range_settle; channel_low, channel_to_high benches.

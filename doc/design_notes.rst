==========================
comwilk Design Notes
==========================

Each note records one design failure met while building the channel, with
its cause and its fix. Figures are from schematic simulations in ngspice
through ``signoff sim`` unless a note says otherwise.

1. CSP
======

1.1 Range switches wired with gate and source swapped
-----------------------------------------------------

The first netlist of the range switches listed the gate and the source in
the wrong order. At the fast corner the input node sat at 0.22 V and the
output at the rail. The switches are now written in drain, gate, source,
bulk order, like every other device.

1.2 Load mirror collapsed into triode
-------------------------------------

The cascode gates of the PMOS load were first taken from the IB_CSP
diode. That voltage was too high, the load mirror fell into triode, the
tail node dropped to 0.02 V and the amplifier found a dead operating
point. The cascode bias now comes from its own PMOS diode of low W/L.

1.3 Cascode bias with a second stable state
-------------------------------------------

A PMOS follower on the tail node, used to make the NMOS cascode bias, had
a second stable state with the tail collapsed. A plain diode stack moved
the wrong way over the corners and pushed the input pair into triode at
the fast corner. The NMOS cascode bias is now a replica follower of the
input on VREF_IN plus a wide diode, so the input drains track the input
level.

1.4 Open-loop gain too low for the gain ratio
---------------------------------------------

With a minimum-length input pair the open-loop gain was about 40 dB. The
ballistic and finite-gain deficit reached 12 % in high gain and the gain
ratio came to 3.60. A regulated cascode on the output side and 1 um PMOS
cascodes raised the gain and brought the high-gain deficit to 3.9 %. The
ratio was still 3.68 after this step and is treated in a later note.

1.5 Krummenacher node pulled into the rail at the fast corner
-------------------------------------------------------------

At the fast corner and 70 C the first T6A (1 um by 5 um) pulled node X
down to 0.04 V, T6B left saturation and the baseline shift reached
15.6 mV. T6A was made 0.3 um by 10 um, which gave 11.7 mV.

1.6 Testbench slips
-------------------

A ``save`` statement placed before ``.noise`` stopped the noise analysis,
so the noise analysis now runs first. An AC sweep bound written as
``100M`` meant 100 milli in SPICE and is now written ``100meg``.

1.7 Gain ratio lost in the held peak
------------------------------------

The CSP peak ratio of the two ranges was 4.009 with the CSP alone and
3.991 in the front end, where the PDH input kicks the CSP output up by
2.5 to 3.5 mV, but the held ratio was 3.939 at typical. The PDH
overshoots each peak by 7 to 9 mV, and the overshoot depends on the rise
of the pulse. The low-gain pulse rose more slowly, its peak about 2.6 ns
later, so its overshoot grew with charge while the high-gain one shrank,
and the fitted slopes differed by about 1.3 %. A hit detected one cycle
later, after the peak instead of before it, also moves the held value by
about 1 mV, and that shift too follows the pulse shape. The low-gain
input load XCA is now 15.5 um square instead of 17.8 um, which gives both
ranges the same rise (50 % at 7.9 and 7.7 ns, 90 % at 14.7 and 14.4 ns,
scratch CSP deck with 20 fF of load), and one low-gain feedback unit,
XCF16, is 1.72 um square as a trim. The ratio testbench then gave 4.003,
4.039 and 4.010 at typical, slow and fast (schematic, with the 2 um PDH
output device). XCF16 at 1.61 um with the old XCA gave 3.994, and at
1.86 um with the new XCA 4.057 (scratch front-end deck, typical).

1.8 Ratio spread over mismatch
------------------------------

Over eight samples at typical the ratio had a sigma of 0.045, although
the Cf units alone give about 0.3 %. The CSP with its bias gave 3.983 to
4.020 over six samples (CSP-only scratch deck), so the rest came through
the PDH's response to range-dependent pulse shapes. With matched shapes
four samples at typical gave 3.986 to 4.007 (two-point slopes, scratch
front-end deck).

1.9 Channel ready before the CSP settled after a range change
-------------------------------------------------------------

After a change of RANGE the logic holds BUSY for its 1000-cycle range
settle and one full ZERO, about 11.4 us, but the CSP needed far longer.
In the range testbench (front end at the logic's control levels, reset
held 400 us from power-up, schematic) the CSP output came within 1 LSB
of its settled level 27.9, 32.3 and 18.9 us after the change to low
gain and 37.2, 11.7 and 37.4 us after the change back, at typical, slow
and fast. Three causes added up.

- T6A alone carried 4Ip in low gain, so X sat 150 mV higher there and
  slewed through Cint on a few nA at every change.
- The bottom plates of XCA and of the three switched Cint units floated
  in high gain. They follow IN and X up with the supplies and keep that
  charge for milliseconds: after 100 us of reset cadd stood at 0.59 V and
  cint at 0.30 V (typical). The first change to low gain grounded them,
  put about 0.2 pC into IN and pulled X down by about 0.2 V.
- The switches injected charge that ends on the feedback capacitors.
  At a change to low gain the CSP output stepped up by 0.19 V at
  typical, about 10 fC or a 60 ke- hit, most of it from the 4 um by
  0.5 um plate switch XS4 and the 4 um PMOS of the series switches.
  XT6C, switched at its source, moved its channel charge through X.

XT6D, a third of the T6A length, now sinks 3Ip more from IN in low gain,
so X keeps its level (1.3 mV apart between the ranges at typical).
Switched at its source like XT6C, its 27 um channel gave up its charge
through IN for several microseconds at each change to high gain and
held the CSP output at the rail, so it conducts in both ranges and its
drain is steered to VDDA in high gain. XT6C is steered the same way.
Steering the tail device XMK2 as well lowered the high-gain peak by
0.7 %, so XMK2 keeps its gate switch. The series switches of the
T-switch are 1.5 um NMOS and 3 um PMOS, whose injected charges cancel at
typical, so that their output step at a change to low gain fell from
90 mV to a few mV, and the park switches are short. The logic has a new output, plate_release, low in reset, and
the front end grounds cadd and cint while it is low as well as in low
gain, so the plates leave reset with the charge of a settled front end.
These were scratch copies of a front-end range deck from the operating
point at typical, slow and fast, schematic.

A switched load on the CSP output in place of XCA, which needs no
floating plate at the input, was tried. With the low-gain rise matched
to the high-gain one, the peak ratio of the CSP came out 3.93, 3.91 and
3.85 at typical, slow and fast, against 4.065, 4.063 and 4.052 with XCA
(scratch peaking deck, 15 and 60 ke-), because the output load does not
share the feedback factor's dependence on the corners. XCA stays.

The range testbench now gives 2.87, 4.13 and 2.03 us after the change to
low gain and 0.21, 1.12 and 0.56 us after the change back, at typical,
slow and fast, and at most 5.4 us at the crossings (ss at 70 C, ff at
70 C and 1.08 V, ff with wcs passives and ss with bcs passives,
``make crossings``). The channel testbenches of a change at reset release
(channel_low) and of a change back to high gain (channel_to_high) stay
idle for 10 us once ready, then take a full-scale hit and the smallest
charge 8 us later. Both convert every hit with no VALID unasked at
typical, slow and fast and at three of the crossings, with the smallest
code within 1.93 LSB of nominal and the CSP output 8 us after full scale
within 1.3 LSB of its level before the hit (schematic, the slow and fast
runs of channel_to_high by ``make range-corners``). At ff with wcs
passives the channel converts none of the hits of either testbench, and
none of the short channel run in high gain either, where no range
change takes place: the samples keep spoiling and BUSY falls only for
32-cycle gaps. The earlier CSP did the same there (channel_low and
channel_short testbenches), and that crossing stands in the pending list. Both channel
testbenches start from the operating point, where the floating plates
of the earlier CSP have relaxed to VSS, and both passed with it at
typical and slow; the power-up is covered by the range testbench (note
3.13). Grounding the plates in reset slows the start-up in high gain,
which now settles in 89.5, 113 and 72.8 us at typical, slow and fast
against 39.5, 44.8 and 69.2 us before (startup testbench).

2. Conversion control
=====================

2.1 Shared library named after nothing
--------------------------------------

The ngspice script that compiles Verilog for d_cosim names its library
after the first file ending in ``.v``. Given ``.sv`` sources it wrote a
hidden file named ``.so``. The Makefile now copies the sources under the
``.v`` ending and passes ``-sv`` to Verilator.

2.2 Vector bit order in d_cosim
-------------------------------

The first channel netlist listed the d_cosim vector bits least
significant first, which drove the range input with the clock. The nodes
of each vector are listed most significant bit first, as a digital-only
test of the model showed.

2.3 FOLLOW watched only in IDLE
-------------------------------

The first sequence watched FOLLOW only in IDLE. In the behavioural model
of the self-checking bench of the logic, a hit that peaked inside a join
left a threshold 12 LSB above the baseline and reached IDLE with BUSY low
for 4 cycles before the FOLLOW rule acted, and a 60 LSB hit 20 cycles
before the end of a full ZERO's discharge left HOLD above the CSP output
through the settle, so that IDLE kept a high threshold for more than 200
cycles. Four low FOLLOW samples in a row now spoil the sample in the
settle, the steps and the watch cycles as well as in IDLE. FOLLOW is not
counted in a join, because the old threshold shared onto HOLD cuts the
PDH output device off for the first cycles of it. Both hits then end in
a full ZERO with BUSY high.

2.4 Outputs before the first clock edge
---------------------------------------

Verilator is two-state and sees no falling edge of RST_N at time zero,
so every output of the logic reads 0 until the first rising edge of the
clock, with RST_N held low. The analog blocks therefore start with
TRACK, DISCHARGE, HOLD_OFF_B, RAMP_RST and AZ low, which leaves HOLD,
RAMP and the comparator's storage nodes floating when the operating
point is solved. The channel testbenches keep the clock running in
reset and hold those nodes with initial conditions near their working
levels; without them the operating point of the channel failed at the
typical corner after ten minutes.

3. Testbenches and simulation
=============================

3.1 Leakage figure blind to a stuck loop
----------------------------------------

The leakage testbench first took the baseline shift as the spread of the
CSP output over the three leakage currents. With the gates of the T6A
sink tied to the T6B reference by mistake, the loop lost control, the
output sat at 0.134 V for every leakage current, and the spread was
0.1 mV, a pass. The shift is now taken from VREF_K, where the
Krummenacher loop puts the baseline. The same slip then reads 306 mV at
the typical corner, against 2.6 to 3.4 mV for the intended circuit
(schematic, ``signoff sim`` leakage at typical).

3.2 Whole-channel runs held to small steps
------------------------------------------

With d_cosim in the netlist, ngspice sets the truncation-error factor to
1, so the channel and power testbenches took about 95 time points per
clock cycle, most of them at the StrongARM decisions. A 1.5 us profile of
the power testbench ran in 124 s. Setting ``xtrtol`` to 7 in the control
section brought it to 70 s.

3.3 Channel testbench at its time limit
---------------------------------------

With reltol at 1e-4 the 35 us channel testbench ran for 40 minutes of CPU
at the typical corner, at the limit that its configuration then allowed.
At the ngspice default of 1e-3 a 1.5 us run of the power testbench took
half the time, and HOLD, RAMP and the CSP output, sampled at the end of
each clock cycle, stayed within 0.13 mV of the 1e-4 run. The whole
channel at 1e-3 stopped with a time step too small at 19.1 us, during the
zeroing that follows the range change. A setting of 3e-4 saved only a
quarter of the time on the short run. The channel and power testbenches
therefore stay at 1e-4, and the channel testbench is allowed 60 minutes.

3.4 Power figure that could not be computed
-------------------------------------------

The power testbench took the bias current and the supply voltage from
deck parameters inside its control section, where ngspice does not see
them, so it stopped without a figure. Both are now measured, the bias
current through a zero-volt source in series with the bias input.

3.5 Whole-channel decks at reltol 1e-3
--------------------------------------

With the comparator of note 6.6 the short channel deck gave the same
codes at reltol 1e-3 as at 1e-4, and HOLD and RAMP at the end of every
clock cycle agreed within 0.23 mV, in half the CPU time (typical). The
channel decks now run at 1e-3 with xtrtol 7, about 40 s per simulated
microsecond at typical; the blocks' own testbenches stay at 1e-4.
Note 3.3 is superseded.

3.6 Channel outputs through extra buffers
-----------------------------------------

CODE, VALID and BUSY first passed from the logic bridge through kit
buffers onto the 10 fF loads of the testbench. Those buffers carry no
analog function, and with the bridge driving the loads directly the
short channel deck ran 23 % faster at the same codes.

3.7 Sensor charge low on the time grid
--------------------------------------

The hit currents were first written with short edges that fell between
the 0.5 ns output points, and the charge that reached the input came out
8 % low in the short channel deck. Every hit now has 0.5 ns edges on the
grid, generated by ``benches/hits.py``, and its charge is exact.

3.8 Held-voltage testbenches without an operating point at slow
---------------------------------------------------------------

The linearity, ratio and recovery testbenches share a front end that
starts in a discharge with RAMP joined to HOLD. At the slow corner the
operating point failed through gmin and source stepping, and the runs
gave no figure. A nodeset of 0.44 V on HOLD and RAMP, which only seeds
the solver, gives HOLD 0.435 V and the runs complete (scratch copy of the
linearity_low deck, then the deck itself at slow).

3.9 Time step too small at a StrongARM decision at fast
-------------------------------------------------------

The whole-channel deck at the fast corner stopped at 2.03 us with a time
step of 1.25e-21 s, 0.29 ns after a falling clock edge, while the latch
regenerated; the comparator output did not change there. A tighter
vntol, abstol, itl4, gmin, pivrel, KLU, trapezoidal integration and a
smaller adc bridge delay moved or kept the failure at the same phase of
a later cycle; reltol 1e-4 or a 0.5 ns step limit passed 4 to 6 us at
17 to 70 % more CPU time. The gated clock line to the comparator had no
wire load; with an estimated 3 fF on it the deck passed the same 6 us at
the same speed.

3.10 Channel scoring without the raw offset
-------------------------------------------

The channel scoring took the nominal code of a hit as its charge in LSB
less the three threshold steps, and accepted a code within 25 % plus
5 LSB of it. With the tracking PDH, HOLD also steps up when the track
sink turns off at the detection: 4.5 to 5.0 mV at typical, 3.6 to 4.1 at
slow and 5.7 to 6.6 at fast (pdh testbench). The smallest hits of the
whole-channel run then coded 5 to 6 at typical and slow and 7 at fast,
against a nominal 1.3, and the three smallest hits at fast were scored
as misses although each gave one VALID with a code that rose with
charge. The plan puts code 0 at three steps above the baseline plus that
step, and the specification quotes offsets raw, so the nominal now adds
the typical sink-off step with the same tolerance. With the 0.15 uA
track sink that step was 3.3 LSB, and the smallest hits lay 0.4 to
2.4 LSB from the nominal at all three corners (channel testbench,
schematic). The 0.175 uA sink of note 4.11 raises the typical step to
5.1 to 5.6 mV (pdh testbench), and the nominal adds 3.8 LSB.

3.11 Sign-off run over its time budget
--------------------------------------

The CI run of the first tracking revision took 88 minutes. Most of it
went to the held-voltage testbenches, which ran the whole front end at a
0.1 ns step limit and reltol 1e-4: the ratio testbench alone ran 27
times (three corners and 24 mismatch samples) with eight transients
each, and a local sign-off run of the next revision dispatched the
whole-channel runs only after 34 minutes. The ratio testbench now takes
two charges a range at a 0.25 ns step limit; against four charges at
0.1 ns these moved the ratio by 0.0006 and 0.0012 (typical and slow).
At reltol 1e-3 it ran faster still and moved the ratio by 0.0002 at
slow, but in the CI run one mismatch sample at fast stopped at 0.34 us
with a time step too small at the clock node, so the ratio testbench
stays at 1e-4. The
linearity testbenches run at 0.25 ns and 1e-3, where the held values at
slow stay within 0.06 mV; a 1 ns limit had moved the INL at slow from
1.12 to 1.18 % FS. The recovery testbench runs at reltol 1e-3, where its
residuals match the 1e-4 run to the printed digit, and the re-arm row
shares the recovery runs without leakage instead of repeating them.

That revision still took 51 minutes in CI. The sign-off tool dispatches
runs in the order of the rows, so the three whole-channel runs, the
longest of all, started only after 22 minutes, behind 27 ratio runs,
nine recovery runs and the power run. Three changes brought the
dispatch of the channel runs to 12 minutes in a local sign-off run.
The recovery testbench stops its clock with a pulse of zero height,
which still placed a breakpoint at every edge; with a one-second period
in its place a recovery run at typical took 34 s instead of 4 min 10 s,
with the same residuals to the printed digit. The ratio testbench runs
at reltol 1e-3 and a 1 ns step limit, as the channel testbench does, in
half the time; the ratio at typical moves from 4.0029 to 4.0005, and
all 24 mismatch samples ran (the earlier stop at 1e-3 had come with a
0.25 ns limit). The eight offset samples of the comparator run their
own testbench, which stops after the first offset sweep, 17 s a sample
instead of 2 to 4 minutes for every case of the comparator testbench.
The local sign-off run took 37 minutes on 8 cores, and the next CI run
32 min 34 s, with the whole-channel runs started after 10.5 minutes and
done in 17.1, 18.1 and 21.6 minutes at typical, slow and fast.

3.12 Start-up run stopped at the slow corner
--------------------------------------------

With the tracking PDH the start-up testbench stopped at 13.1 us in low
gain at the slow corner with a time step too small. The CSP output stays
near 0.2 V, below the PDH input range, until VREF_IN has charged through
its filter, and in the reset state HOLD and FOLLOW cycle under the
discharge sink until then. The same happened with the earlier ramp and
without the clock wire load. A 10 ns step limit carries the run through
it (scratch copy of the testbench at slow, and the testbench itself).

3.13 Whole-channel run from power-up over its time limit
--------------------------------------------------------

A whole-channel run that ramps the supplies and holds reset with the
clock stopped for 100 us, then converts as the range change cases do,
had not finished after 30 minutes at typical. With a 20 ns step limit
its first 20 us still took more than 6 minutes, and 20 us of reset with
the clock running took more than 5 minutes. The channel testbenches of
the range change start from the operating point instead, and the range
testbench of the front end, which runs 500 us from power-up in about
2.5 minutes, covers the charge that the supply ramp leaves on floating
nodes.

4. Peak detector
================

Figures in this section come from schematic runs of the pdh testbench, or
of a copy of it with the comparator replaced by 0.9 pF on HOLD, at the
typical corner unless a note names another.

4.1 Output device that only sources
-----------------------------------

The first PDH had a diode-loaded first stage and no Miller capacitor. Its
gain was a few, and near a peak the current of the output device falls
exponentially, so HOLD crept up by tens of millivolts per decade of time.
With the comparator replaced by a capacitor, HOLD crept 15.6 LSB after an
idle reset and stood 17.3 LSB above the threshold. A Miller capacitor
placed straight from HOLD onto the gate of the output device closed a
positive loop as soon as that device stopped conducting, and HOLD
overshot by 30 to 190 mV.

4.2 Cascode as the Miller buffer
--------------------------------

A cascode on the mirror output, used as the low-impedance point for the
Miller capacitor, took the gate node G1 only to 0.25 V below VDDA. The
output device stayed slightly on and HOLD crept 7 LSB. Pulling G1 to
VDDA made that cascode conduct backwards and kicked HOLD through the
Miller capacitor. The capacitor now goes to the source of a separate
common-gate device, held by its own sink current, whose drain is G1.

4.3 Buffer current below the tail current
-----------------------------------------

With 2 uA in the common-gate branch against a 4 uA tail, the Miller
current cut the branch off while HOLD slewed, its source rose 0.19 V and
HOLD overshot by 25 to 50 mV. The branch now carries 4 uA against a 3 uA
tail.

4.4 Poles of the mirror and of the Miller node
----------------------------------------------

A 0.3 pF Miller capacitor with an 8 um by 1 um mirror gave 20 to 26
degrees of phase margin. A 3 um by 0.5 um mirror and 0.15 pF give 56 to
59 degrees at the typical corner with a 1 uA tracking current.

4.5 Reset switch too slow at the slow corner
--------------------------------------------

A 1 um reset switch left HOLD at 0.64 V after a 10 ns reset at the slow
corner, with about 2 pF on the node. The switch is now 6 um wide.

4.6 Length-ratioed bias mirrors
-------------------------------

Halving the bias branches with 4 um long devices against 2 um units gave
currents about 22 % low and held values 18 mV short. The bias uses unit
devices only, and the tail went from four units to three to stay within
10 uA.

4.7 Reset kick onto the CSP output
----------------------------------

Every idle hold reset pulls HOLD about 110 mV below the input, so the
8 um by 1 um input device of the PDH took the whole tail current and
kicked its gate charge onto the CSP output: 15 mV down and 8 mV up again
in the whole-channel run at typical. The PDH then held the top of that
bounce, and the held voltage of 500 and 1000 e- in the linearity_high
testbench differed by 0.2 mV instead of 6 mV, for an INL of 1.80 % FS.
The input pair is now 4 um by 0.5 um, the same W/L at a quarter of the
gate area: the kick is 9 mV down and 4 mV up in the linearity_high
testbench without charge, the INL 0.90 % FS, and the
PDH phase margin 61.6 degrees (schematic, typical).

4.8 Re-acquisition overshoot after a hold reset (superseded)
------------------------------------------------------------

After an idle hold reset the PDH charges HOLD back at full slew, its
output gate G1 at 0.63 V, and it takes about 80 ns for G1 to climb back
to 1.0 V, where the PMOS devices on G1 run out of headroom and the output
device still conducts a few nA. HOLD ends 12.5 mV above a static input
at the typical corner, in a scratch copy of the pdh testbench, and a
following hit of 6 mV raises HOLD by 1.3 mV only, against 0.9 mV with no
hit. The threshold is zeroed on that level, so hits below about 12 mV
(the 0.5 ke- hit in high gain) are lost. A reset level of 0.40 V instead
of 0.31 V left 12.2 mV; a 0.25 or 0.5 uA extra pull-up on G1 brought the
static level to 4.9 and -1.6 mV but left G1 at the rail, so that a 6 mV
hit raised HOLD by 1.2 and 1.1 mV; a switched bleed of HOLD and a longer
output device did not help either. None of these was kept. The fix
needs a re-acquisition that does not overshoot, such as a limited charge
current while HOLD returns from a reset, and a G1 swing that turns the
output device fully off; the channel rows stay open until then. With the
smaller input pair of note 4.7 and the comparator of note 6.1, the
whole-channel run at typical converts 66.7 % of the hits that must
convert: the 0.5 and 2 ke- hits in high gain are lost. The plan was
changed instead: HOLD is no longer reset to a fixed level but tracks the
CSP output with a small sink, and the threshold is sampled from the
tracking HOLD (notes 4.9 to 4.13).

4.9 Track sink that kicked the bias line
----------------------------------------

The first track sink was a stack on NBIAS switched off between hits. A
stopped stack lets its drain fall to VSS, its top device enters triode,
and the drop coupled about 30 mV onto NBIAS through its gate, which
starved the PDH tail in the middle of a hit. The sink current is now
steered between HOLD and VDDA, so the stack never stops. The discharge
sink, 2 uA, is switched off instead, because steering it would cost a
fifth of the cell current; its gate line sits behind its own resistor so
that the kick decays there, and the FOLLOW reference has its own gate
line for the same reason.

4.10 Discharge switch leakage at the fast corner
------------------------------------------------

A single short switch between HOLD and the discharge sink, with the sink
near VSS on its source, leaked 0.4 nA from HOLD at the fast corner, half
the droop budget. The switch is now two devices in series, the upper one
above the mirror so that it takes no charge from HOLD as it turns off.

4.11 Short join that did not settle
-----------------------------------

The join of a short ZERO must clear the 0.83 LSB that the old threshold
on RAMP shares onto HOLD, and only the track sink and the PDH loop bring
HOLD back to its tracking level. With the sink at 0.1 uA, the lower end
of the range that the plan allows, the join did not settle within the 8
cycles that the plan allows in the pdh testbench. A 0.15 uA sink
settled it in 8 cycles at typical and slow. With the 2 um output device
the pdh testbench gave a sample error of 0.08 LSB at typical and 0.255
at fast (schematic) with a deliberate comparator offset of either sign
in the joins, and with the 2.25 um device of note 4.12 0.27 at fast,
against 0.25. At 70 C HOLD ended both joins above its tracking level.
The shared charge lifts HOLD, the output device is then near cut-off,
and as note 4.13 shows its current falls only slowly as HOLD rises, so
the last millivolt settles slowly under the track sink. A larger sink
speeds that end. At 0.175, 0.2, 0.25 and 0.3 uA the sample
error at fast was 0.154, 0.074, 0.057 and 0.066 LSB, and the sink-off
spread at fast 0.74, 0.64, 0.50 and 0.98 mV, while at typical the spread
rose from 0.40 mV at 0.15 uA to 0.46 at 0.175 and 0.51 at 0.2 uA (pdh
testbench, schematic). The track sink is 0.175 uA, where the sample
error is 0.030, 0.011 and 0.154 LSB at typical, slow and fast and the
spread at typical stays under 0.5 mV.

4.12 Full-scale hit held short at the slow corner
-------------------------------------------------

At 1.08 V and 0 C the 2 um output device slewed HOLD at about 24 V/us,
with G1 at its floor near 0.31 V, set by the tail node and X. On a
30 ke- hit HOLD was still 31 mV below the CSP output at the peak, crossed
it as the output fell, and ended 0.5 mV above the peak instead of the 4
to 5 mV of the smaller hits. The held INL at slow was 1.14 % FS, against
0.57 % for the CSP peaks alone (scratch linearity_high deck with the PDH
nodes saved). A 4 um by 0.3 um output device and replica overshot by 16
and 13 mV at 24 and 30 ke-; 3 um and 2.5 um widths gave 0.42 and
0.49 % FS at slow but a sink-off spread of 0.79 and 0.55 mV at typical,
from the larger overshoot on large hits. The output device and its
replica are now 2.25 um wide: 0.73 % FS at slow, with a typical spread
of 0.40 mV (pdh and linearity_high testbenches, schematic).

4.13 Creep after the track sink turns off at fast (open)
--------------------------------------------------------

At 70 C the G1 loads XMBP and XM4 leave saturation within about 0.15 V
of VDDA, and the output device still carries 25 to 35 nA with its gate
there. A DC sweep with HOLD forced shows its current falling only from
157 nA at tracking to 24 nA 13 mV higher and 9 nA 33 mV higher. A 6 mV
hit's input falls at only 40 mV/us, so HOLD sits just 7 to 11 mV above
the input and creeps 1.8 mV between 100 and 160 ns after the hit, while
a 300 mV hit creeps 0.3 mV. The sink-off step is then 6.6, 5.9 and
5.7 mV for 6, 30 and 300 mV steps at fast, a spread of 0.91 mV against
0.5 mV. The same creep works against the track sink in the joins, which
is why the sample error at fast grows with the output device width. Off
current steered from D2 instead of VDDA (spread 1.79 mV), an 8 um by
0.5 um or a 4 um by 0.25 um mirror (1.65 and 2.55 mV), Cc of 60 fF with
a 3 um output device (1.92 mV) and output devices of 2.25, 2.5 and 3 um
(0.88, 0.88 and 0.96 mV) did not meet it (scratch pdh deck at fast and
the pdh testbench). With the 0.175 uA track sink of note 4.11 the spread
at fast is 0.74 mV. A 3 um buffer device XMBP, which pulls G1 closer to
VDDA, gave 0.46 mV at fast but moved the PDH offset so far that the
idle margin fell to 0 LSB and the sample error rose to 0.8 LSB, and
3 um mirror devices gave 1.64 mV. An output stage whose small-signal
device can be turned fully off, with a separate slew booster, is still
to be tried; the row stays open in the pending list.

5. Bias
=======

5.1 Reference noise on the CSP input
------------------------------------

The noise, leakage and peaking testbenches first fed the CSP from ideal
references. With the bias block in their place, the ENC estimate rose
from 128 to 292 e- rms at the typical corner, and with VREF_IN alone made
ideal again it fell back to 128 e-. The white noise of the VREF_IN diode
reaches the CSP output with the noise gain of the input node. VREF_IN now
passes through eight long triode devices in series, about 6 Mohm, onto
3.8 pF, a corner near 7 kHz, below the Krummenacher loop bandwidth where
the loop holds the output on VREF_K. The estimate is 128, 125 and 147 e-
rms at typical, slow and fast (schematic, noise testbench). A first
filter with one triode device and a 60 kHz corner gave 149 e- at fast.

5.2 Recovery figure taken against a disturbed baseline
------------------------------------------------------

The recovery testbench took its baseline 5 ns before the hit, while the
CSP output still carried the kicks of the hold and ramp resets at 20 and
60 ns, between -10 and +9 mV. The residual read 2.0 to 2.6 LSB although
the output 8 us after the hit was the same in every case. Each range now
runs a second time without charge, and the residual is taken against
that run at the same instant. At the slow corner the residual is 0.3 to
1.3 LSB.

6. Comparator
=============

Figures in this section come from schematic runs of the pdh and
comparator testbenches, at the typical corner unless a note names another.

6.1 Input pair driven into triode by a held peak
------------------------------------------------

The first comparator had an 18 um by 10 um input pair, sized for 0.41 mV
of pair offset, under an NMOS cascode and triode PMOS loads. With HOLD
0.3 V above RAMP the whole tail current flowed in one branch, its
first-stage node fell until the input device left saturation, and the
gate of that device drew charge and tunnelling current from HOLD: 1.4 nA
at typical and 2.6 nA at fast, against 0.27 nA that the HOLD droop budget
allows. With this comparator on HOLD the pdh testbench gave an idle
margin of -6.6, -19 and -2.9 LSB and a droop of 68, 54 and 67 LSB at
typical, slow and fast. The first stage is now folded: each folding node
carries 1 uA against a 0.75 uA tail, so the input drains stay near VDDA
for any input difference, and the pair is 4 um by 2 um. A 0.8 pF MIM
capacitor on INP gives HOLD the load that the PDH compensation was sized
for, without gate current. With the PDH input pair of that time the pdh
testbench gave an idle margin of 5.1, 4.7 and 3.2 LSB and a droop of
0.43, 0.45 and 0.43 LSB at typical, slow and fast; with the smaller pair
of note 4.7 the sign-off run in CI gives 4.3, 3.5 and 2.6 LSB and 0.66,
0.68 and 0.66 LSB (schematic).

6.2 Cross-coupled loads that slowed the decision
------------------------------------------------

Cross-coupled devices at half the width of the diode loads, added for
first-stage gain, made the preamplifier slow to recover. After a large
input of the other sign the decision at 1 mV overdrive took 221 ns, and
the two crossings of the offset sweep lay 3.3 mV either side of the
middle. Without them the decision takes 1.1 ns and the crossings lie
1.3 mV either side.

6.3 Offset against gate current on HOLD
---------------------------------------

With the 8 um2 pair and 0.4 um by 20 um diode loads the offset over eight
fixed-seed mismatch samples of the comparator testbench was 3.4 mV rms,
against 0.5 mV. One sample, at 6.3 mV, did not cross inside the first
15 mV sweep of the testbench, which now sweeps 50 mV. An 8 um by 4 um
pair with 0.8 um by 40 um diode loads roughly halved the offset but made
the decision after a large input of the other sign take 21 ns, against
3 ns, and was not kept. The pair area that gives 0.5 mV, about 180 um2 a
device at the kit's 3.9 mV um, is what loaded HOLD in note 6.1, so the
offset row stays open in the pending list until the preamplifier offset
is stored and cancelled during ZERO.

6.4 Preamplifier too slow for the idle hold resets (superseded)
---------------------------------------------------------------

In the first whole-channel run with the folded comparator at the typical
corner, 55.6 % of the hits converted. The 0.5 ke- hit in high gain and
the 2 ke- hits missed, and hits that converted came 3 to 4 cycles after
HOLD crossed RAMP. The 20 um long diode loads and the 3 um long second
stage put about 200 fF on each first-stage node against a few uS, a time
constant near 50 ns, while an idle hold reset pulls HOLD 110 mV below
RAMP every 80 ns. In a scratch deck at the typical corner, OUT rose
106 ns after HOLD came back 3 mV above RAMP from a reset, and 56 ns after
a step from 5 mV below to 3 mV above. With 4 um diode loads, a 1 um long
second stage and a 2 um long triode load it rose 27 and 16 ns after, but
the offset over eight samples grew to 9.2 to 11.7 mV rms at typical, and
ngspice stopped with a time step too small in the whole-channel run at
32.6 us (typical), 14.8 us (slow) and 2.9 us (fast), in the comparator
testbench at fast and in one ratio mismatch sample. Without the 6 fF
capacitors on the second stage the channel run stopped at 3.95 us. That
preamplifier was not kept; the comparator is the slow one above, and a
preamplifier that settles within two cycles with a low offset is still
to be designed, most likely with its offset stored in ZERO. The
tracking plan removed the idle hold resets, and the comparator of notes
6.6 to 6.8 stores its offset in every ZERO.

6.5 Start-up operating point with HOLD floating
-----------------------------------------------

With the folded first stage the start-up testbench found no operating
point at the slow corner: it left HOLD_RST and RAMP_RST low, so HOLD and
RAMP floated and the solver placed HOLD near 1.17 V, beyond the input
range of the pair. The logic holds both resets while it is in reset, and
the testbench now does the same; it settles in 35.6 to 48.2 us at slow
in the sign-off run in CI (schematic).
The whole-channel testbench met the same failure at slow, where the
logic outputs are still low when the operating point is solved; a
nodeset on HOLD and RAMP did not help, and an initial condition of
0.44 V on both, released when the transient starts, does.

6.6 Offset stored at the inputs of stages 1 and 3
-------------------------------------------------

The comparator now stores its offset while AZ is high, when RAMP_RST
joins HOLD and RAMP: the gates of the first pair sit at VG behind 97 fF
series capacitors, and the third stage is zeroed in unity gain, so the
offsets of the first two stages are stored at its input. The offset
over eight fixed-seed samples is 0.34 mV rms at typical, against
0.5 mV. The storage nodes carry no dummy switches. The charge that the
AZ switches inject moves RAMP, which floats after
RAMP_RST opens, by -0.46 mV at typical, -0.31 at slow and -0.62 at fast
(comparator testbench); opening AZ a cycle before RAMP_RST would let the
tracking HOLD absorb it, and is not built.

6.7 Latch inputs near VDDA
--------------------------

With the third-stage outputs d1 and d2 near VDDA, the StrongARM input
pair started each decision in triode, and the latch offset over
mismatch was 30 mV rms. The third-stage loads now hang from a
PMOS diode that carries the whole tail, so d1 and d2 sit 0.4 to 0.65 V
below VDDA, and two small capacitors on d1 and d2 hold down the kick of
the latch pair, without which the stored offset grew from 0.32 to
0.54 mV rms.

6.8 Recovery after the WAIT_PEAK input (open)
---------------------------------------------

The comparator must decide correctly within 2 cycles after the largest
input of WAIT_PEAK. The comparator testbench gives 3, 4 and 3 cycles at
typical, slow and fast (schematic). The first-stage tail was made
larger for it, and the block now draws 6.7 uA at typical against about
5 uA in its budget; five attempts on the first-stage tail and its
triode loads did not reach 2 cycles. The second and third stages set
the rest of the recovery, each with a 300 kohm load on about 16 fF. At
twice their current, with half the load and twice the pair width, the
testbench gave 2 cycles at typical and 3 at slow, with the decision at
slow taking 2.75 ns against 3 ns and the block drawing 9.0 uA, and the
fast run stopped with a time step too small at 0.63 us. The second
stage alone at twice its current gave 3, 3 and 2 cycles at 7.9 uA
(scratch copies of the comparator testbench, schematic). Neither was
kept, and the row stays open in the pending list.

7. Ramp
=======

7.1 Sample switch too small at the slow corner
----------------------------------------------

The 1 um NMOS switch that samples HOLD onto RAMP injected 1.2 to 2.6 mV
when it opened and, at the slow corner, left RAMP 3.9 to 12 LSB below
HOLD after the RAMP_RST window. The switch is now 2 um wide, with a dummy
of half its width on each side, turned on by a local inverter as the
switch turns off. With it the pdh testbench gives the idle margins of
note 6.1, and the ramp testbench a hold drift of 0.006 LSB at typical and
0.085 LSB at fast.

7.2 Dummy branch of the ramp source far from RAMP
-------------------------------------------------

Between conversions the ramp current runs into a dummy node. Two NMOS
diodes held it at 0.71 V at the slow corner, 0.55 V at typical and
0.38 V at fast, while RAMP starts near 0.44 V. When RAMP_EN rises, the
cascode drain moves from the dummy level to RAMP and its charge, about
3 fF, lands on Cramp. With the steps of RAMP_RST, the threshold of three
steps came out 1.27 mV high at slow, which is 0.9 LSB, and 1.1 mV low at
fast (scratch ramp deck with the comparator, RAMP_RST, RAMP_EN and the
buffers of the front end). In the whole-channel run at slow the 2 ke-
hit in low gain, 4.3 LSB, raised HOLD by 5.3 mV against a threshold
5.4 mV above the join and was not detected (channel_low testbench,
schematic). The dummy load is now one PMOS diode, 0.3 um by 8 um in its
own well, at 0.58, 0.52 and 0.44 V, and the same deck gives +0.18, +0.04
and -0.59 mV at slow, typical and fast.

7.3 Ramp slope lower in the channel than in its testbench
---------------------------------------------------------

The ramp testbench gave 0.99 LSB per cycle, but the whole channel at
typical read 0.96 LSB per cycle, because the comparator input, the
switches and the wiring add to Cramp there. A 30 ke- hit in high gain
would then have needed more than 255 counts. Cramp is now 17.8 um
square, 1.02 LSB per cycle in the channel, and the ramp testbench loads
RAMP with the real comparator and its gated clock.

7.4 Full scale at the top of the code range at slow (open)
----------------------------------------------------------

Full scale is 256 steps of 1.406 mV, and code 0 lies three steps plus
the sink-off step above the baseline, so a 30 ke- hit in high gain is
nominally code 256.8 with the 0.175 uA track sink. With Cramp at
17.8 um square the whole-channel runs at slow give code 255, the count
limit, for 30 ke- in high gain and for 120 ke- in low gain, against 252
at typical and 243 at fast (channel and channel_low testbenches,
schematic, local sign-off run): the hits convert, but full scale cannot
be told from an overflow at slow. Full scale near code 245 at every
corner needs an LSB about 5 % larger than the 1.406 mV of the plan. Cramp at
17.3 um square, about 6 % more slope, moved the low-gain full scale at
slow to code 242 and the high-gain one at typical to 239. The shorter
conversion then moved the 32-cycle re-zeros that follow it, and the
0.5 ke- hit placed 4.2 us after full scale met a short ZERO 2.5 cycles
after it started, before its detection, and was lost at typical. Cramp
stays at 17.8 um until the channel cases are placed against the re-zero
schedule of every corner; the item stands in the pending list.

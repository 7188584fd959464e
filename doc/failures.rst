Design failures
===============

Each note gives what failed, why, and what changed. They are in the order met. The first three were
met in an exploration deck kept outside the project, which drove int1 from ideal phase sources and
used behavioural stand-ins for K1 and xfer_ctl before their transistor versions existed. The fourth
used the same deck with the transistor K1 and xfer_ctl. The rest come from the project's benches run
by signoff sim.

Transfer ran into the phase end
-------------------------------

With Mvcn1 at W = 10 um and 60 mV of VCM - Vdcsh, int1's transfers did not cross before p2 ended
(the exploration deck at tt with a 0.2 V input). The level-shifter passes only about 85% of a Vinx change
to the gates, because C1 and C2 share charge with the gate capacitance, so the crossing current was
1.2 uA and the weak-inversion tail of the ramp took about 50 ns. Mvcn1 and Mvcn2 went to W = 20 um, the
mirror to W = 30 um, and x to 1.42 at 8 MHz (70 mV of VCM - Vdcsh), which brings the crossing current
near 3 uA and the end of transfer to 23 to 38 ns after p2 starts.

CMFB had not settled after four clocks
--------------------------------------

The switched-capacitor CMFB refreshed with 25 fF against 2 x 100 fF of sense capacitance, so its
control voltage moved about 11% of its error each clock and sat 0.39 V below the nfet reference after
four clocks, while the output common mode drifted to 1.02 V. The refresh capacitors went to 40 fF and
the sense capacitors to 80 fF, which settles the common mode near 0.915 V within a few clocks.

Mirror started from cut-off
---------------------------

The replica branch of the charging pair was switched with the charging enable, so the pfet mirror's
gate floated up between transfers and had to be pulled down at each start. Mvcn1 then ran ahead of the
mirror and the output common mode fell 50 mV in the first nanoseconds of each transfer. The replica's
cascode switch is now held on, so the mirror stays biased from Mth's node between transfers.

Flip-flop missed K1's edge at coarse time steps
-----------------------------------------------

With a maximum step of 1 ns, or a relative tolerance of 3e-4, some int1 transfers at tt did not end at
K1's decision: k1 rose, but xfer_ctl's flip-flop stayed reset and the current ran to the phase end, a
step error of 50 to 300 mV. Steps of 0.2 ns or less agree with a 0.05 ns reference within about 1 mV.
The benches then limited the step to 0.1 to 0.25 ns at 8 MHz and 0.2 to 0.5 ns at 2 MHz, and the post
scripts count the transfers in which K1 decided (crossed) so that a miss shows. The limit hid a circuit
fault, which the later notes on the simulator's step describe, and the benches no longer set one.

First transfer after a large input jump
---------------------------------------

The first integrator bench swept each group of nine inputs from -0.8 to +0.8 V with int1 cleared in
every p1. The point at -0.8 V, which followed a transfer at +0.8 V, lay 1.5 to 2.7 mV below the
best-fit line of the rest, so inl_pct read 0.68 to 0.75% while the other eight points fitted within
0.02%. Three clear switches in place of one did not change it, so the memory is not in the clear. A
memory that follows the previous step is a linear error of the integrator and not a distortion, so the
bench now starts each group with one unmeasured transfer at its first input, and every measured
transfer follows its neighbour in the sweep.

Overshoot after a short ramp
----------------------------

With v = +1 and the input at -0.65 V, the virtual ground starts only a few hundred millivolts from
its crossing, K1 decides 7 ns into the transfer and the overshoot reaches 34 mV, against 5 mV for a
full ramp. The pfet mirror still carries part of its starting current when Mvcn1's has already
fallen, because its gate (two W = 30 um, L = 1 um devices) follows with a lag of a few nanoseconds.
A mirror of W = 10 um shortened the lag but cost 7 ns of margin and moved inl_pct only from 0.75 to
0.68%. This is open: the remedy in view is a cap on the starting current, so that the ramp starts at
constant current and the exponential part near the crossing always has the same history.

Switch S injects charge that follows the output
-----------------------------------------------

When S opens at done, its two parallel transmission gates release channel charge into vop and von in
proportion to each output's level, and the virtual ground moves by -6 mV at u = -0.8 V and +8 mV at
u = +0.8 V within a nanosecond of the decision. Part of that stays in int1's state. It is open. A
single gate (Cs2 is only 0.25 pF) and a half-size dummy on the output side are the fixes in view.

Whole-modulator runs overran their time budget
----------------------------------------------

The plan budgeted about 3 s of ngspice time a clock for the whole modulator. The first cut held about
650 transistors, of which the standard cells in xfer_ctl and quant were about 260, and cost 10 to 20 s
a clock at a 0.25 ns step limit. The standard cells are now replaced by 26 and 72 transistors of the
project's own. The tolerances that the decisions need (see above) cost about 1,200 accepted and 500
rejected timepoints a clock, most of them in the few nanoseconds after each CLK edge, where clkgen's
inverter chains and RC delays switch one after another: clkgen alone took 718 accepted and 290
rejected timepoints a clock. Its redesign (NORs on the raw clock, one delay node a phase for both the
gap and the preset, at most two stages after each trigger) cut its own timepoints by 34 to 39% and the
whole modulator's by about 19% over 16 clocks at tt (scratch runs).

The whole modulator of 468 transistors still costs 10.1 s of ngspice time a clock over its first 18
clocks at tt and 8 MHz (968 accepted and 413 rejected timepoints and 4,684 Newton iterations a
clock), and 700 of those timepoints fall within 7.5 ns of a CLK rise or 10 ns of a CLK fall. In CI
(run D in the run history), on 8 cores shared with other runs, every one of the eight mod_dc runs reached
its 100-minute limit unfinished, and the whole run took 129 minutes and 967 CPU-minutes. The CI
service finished them within its 75-minute run (run C). Run to their end outside CI, each took 61 to
66 CPU-minutes (run M). ngspice's default trtol of 7 would halve the cost and a chgtol of 1e-14
nearly so, but with either K1 decided in only 15 to 39 of the integrator bench's 42 transfers. In
the run with chgtol = 1e-14 at 2 MHz, xfer_ctl's latch cut the charging enable with k1 still at 0 V
in 8 of the 12 transfers read, on steps of 0.02 to 0.8 ns, where the reference run cuts it with k1
at 1.8 V on steps of 8 ps. The cost is open and listed until K1 and the logic that ends a transfer
decide the same way at the longer steps.

Short transfers overshoot at ss_cold
------------------------------------

At ss, 1.7 V, -40 C the integrator bench shows K1 deciding 6.7 to 7.4 ns into the transfer on the
large negative steps, about 2 ns after the preset ends. The first reading was that K1's release
tipped its latch. A record of the node voltages with the monostable K1 (a scratch run of the bench's
first 22 clocks at ss_cold, 8 MHz, u = -0.8 V) shows something else: the preset leaves the virtual
ground only about 400 mV below zero on those steps, the charging current at that distance is large,
and the virtual ground crosses zero about 0.5 ns after the enable rises, at about 290 mV/ns, against
about 7 mV/ns on a typical transfer at tt. K1 needs about 1.1 ns at ss_cold, so the virtual ground
overshoots to about 118 mV, while its common mode rises by about 110 mV. inl_pct read 41% at 8 MHz
and 19% at 2 MHz at ss_cold (run G in the run history).

Two more scratch records of the bench's first 14 clocks at ss_cold, 8 MHz, separate the causes. With
K1's reset driven by a pulse that ends 1.5 ns before the charging enable rises, k1 rose at the same
moment as with its own reset, 1.3 ns after the crossing, so the release is not the cause: K1 itself
needs that long at ss_cold. The common-mode rise came from the mirror (next note); in the same
record the level-shifter passed only 0.43 of Vinx's fall to the gates during the first nanosecond of
the transfer, so the gates were still about 0.2 V above Mth's node at the crossing. With the mirror
balanced and x = 1.65 (run H in the run history, since taken back), inl_pct at ss_cold read 26.0% at
8 MHz and 10.9% at 2 MHz. It stays open: the short transfers still reach the crossing about 0.5 ns after
the enable, faster than K1 answers at ss_cold. A cap on the starting current, a faster K1 at
ss_cold, or more of Vinx's move reaching the gates are the remedies in view.

Mirror gate lagged the falling current
--------------------------------------

With MP1 and MP2 at W = 30 um and L = 1 um, the mirror's gate node carried about 0.5 pF of gate and
could not follow Mvcn2's current as the level-shifter brought it down during a transfer. Device
currents recorded in a scratch run of the integrator bench's first 14 clocks at ss_cold, 8 MHz, u =
-0.8 V, show MP2 sourcing 69 uA into Vop while Mvcn1 sank 37 uA from Von 0.9 ns after the enable
rose, and 43 against 21 uA 1.4 ns after it. The extra charge on Vop raised the output common mode,
and the virtual ground's with it, by about 110 mV. The level-shifter senses Vinx alone, so the gates
stayed high and the current at the crossing stayed large. The same excess ended the long transfers
sooner, so transfer_margin_8m's 10.29 ns at ss_hot (run G in the run history) rested on it. This is
review finding C8 seen on the falling current.

The repair tried in 70c0b9e made MP1 and MP2 W = 10.5 um, L = 0.35 um: the same W/L and 1/8 of the
gate area. In the same record MP2 then sourced 33 uA against Mvcn1's 31 uA 0.9 ns after the enable.
With x left at 1.42 the longest 8 MHz transfers no longer ended in time at ss_hot and ss_cold
(margin_ns -0.22 and -0.21 ns), so CX went from 52 to 110 fF, which makes x 1.65 at 8 MHz. Scratch
runs of the integrator bench at 8 MHz on the balanced mirror gave, for x = 1.6, 1.65, 1.7 and 1.8,
margin_ns at ss_hot of 8.9, 11.8, 14.4 and 19.0 ns and inl_pct at tt of 0.117, 0.108, 0.124 and
0.154%. In run H in the run history (.ci/run on that commit) inl_pct fell at every corner but ff_cold at
2 MHz (to 0.117% and 0.081% at tt, 7.7% and 0.135% at ss_hot and 26.0% and 10.9% at ss_cold, at 8
and 2 MHz), margin_ns at 8 MHz rose to at least 11.79 ns and cm_error fell to 8 mV or less, while
dac_mid_mv at tt, 8 MHz rose from 35.5 to 42.0 mV; but one whole-modulator run overran its time-out
("Repaired circuit overran the whole-modulator time-out", below), so the mirror, CX and the switches
of the next note are back as they were in 09f7485 until the whole modulator costs less.
They landed again in c8b38a6 with the settled sampling branch and the held charging gates, and with
CX at 220 fF ("Holding the charging gates cost the ramp its head start"), once KLU had made the
whole-modulator runs shorter.

Spare capacitor takes charge from Vinx in the slow mode
-------------------------------------------------------

With SPD = 0, CX sits between t1 and Mth's node while t1 moves between VREFN in the preset and Vinx
in the transfer, so each transfer takes CX (Vinx - VREFN) from vxn alone (review finding C6).
int_offset's nominal figure at 2 MHz and VCM reads -25.9 mV (run F in the run history) and, with CX
enlarged to 110 fF for the mirror repair, read -50.7 mV (scratch run). The repair tried in 70c0b9e
added two switches that take CX's top plate off t1 and hold it at VREFN in the slow mode, while its
bottom plate stays on Mth's node, so neither plate moves: the figure was -3.6 mV (run T in the
run history). At 8 MHz it moved from -13.6 to -25.0 mV with x = 1.65, whose crossing current and
overshoot are larger. The switches were taken back with the mirror (previous note).
They landed again with it in c8b38a6.

Transfer margin at ss_hot
-------------------------

At ss, 1.7 V, 85 C the last transfers of the 8 MHz integrator bench end 47 ns into p2, which left
8.5 ns against the 10 ns the row asks on the first netlists, and 9.06 ns in run D in the run history.
Mvcn1 is in weak inversion at the crossing, so the current at the same overdrive falls as n kT/q
grows. It is open: a larger VCM - Vdcsh at 8 MHz, or a bias for Mth that rises with temperature, are
the remedies in view.

Transfer end moved with the simulator's step
--------------------------------------------

With the first K1 and ngspice's default tolerances, a 10 ns step limit and a 0.05 ns limit gave int1
end states up to 400 mV apart over 18 clocks of the whole modulator at tt and 8 MHz, and the first
transfer after reset already differed by 22 mV. The decision stage of K1 did not regenerate (its
cross-coupled pfets were 0.75 of its diode loads), so k1 was a slow edge or a short pulse that the
edge-triggered flip-flop in xfer_ctl caught or missed, and the step control did not follow those
nodes: the default chgtol of 1e-14 C is above the charge of a minimum gate, and the default trtol of 7
let steps of 1 to 2 ns run across a decision. K1's cross pair is now 1.15 times its diode load with a
hold device that keeps k1 high until the preset, and xfer_ctl ends the transfer with a set-reset latch
of transistors. These runs were scratch decks of the whole modulator outside the project's benches.

Decisions lost across long steps
--------------------------------

With trapezoidal integration, trtol = 1 and chgtol = 3e-16, the integrator bench at tt and 2 MHz ended
7 of 58 transfers with the charging enable low and k1 still low, and K1 rose only tens of nanoseconds
later or never. The virtual ground ramps slowly near its crossing at 2 MHz, so the step grew to 2.5 ns
and one step spanned the crossing, and the Newton solution of that step had xfer_ctl's latch set
while K1's was not. chgtol = 1e-16 did the same, and so did gear with chgtol = 3e-15 or with trtol = 2.
Gear with chgtol = 1e-15 and trtol = 1 ended every transfer at K1's edge and matched the 0.05 ns
reference within 0.45 mV on 30 transfers, and it was the configuration's setting for every bench
until K1 and xfer_ctl lost their second state (Bistable decisions flipped within one step).

The integrator bench's clear raced the end of p2
------------------------------------------------

The first gear run of the integrator bench at 2 MHz read one transfer 31 mV away from the 0.05 ns
reference. The bench cleared Ci from a behavioural source that stepped exactly as CLK rose, which is
before p2 falls, while the end state is read 1 ns before p2 falls, so the result depended on where the
step landed. The clear is now a pulse source that starts 5 ns after CLK rises.

Instance multipliers dropped a leaf from the netlist
----------------------------------------------------

Merging the parallel transmission gates of int1 and int2 into one instance with ``m=2`` made ngspice
report the level-shifter as an unknown subcircuit, because signoff's cell file holds tgate twice (as a
listed cell and inside cbsc_core) and ngspice, while expanding a multiplied instance, dropped the
definition that followed the repeated one. Without the repeat it stopped with "device already
exists". The parallel instances are back.

Bistable decisions flipped within one step
------------------------------------------

With K1's cross pair at 1.15 times its diode load and its hold device, and xfer_ctl's set-reset
latch, ngspice's default trtol of 7 put int1's end states 15 to 45 mV below those of trtol = 1 in
the integrator bench at tt and 8 MHz, and trapezoidal integration, reltol = 2e-3 or trtol = 3 moved
some transfers by about 25 mV while the rest agreed within 0.5 mV (scratch runs of the bench's deck).
The records showed why: K1's latch nodes crept towards each other for several nanoseconds before
the crossing, and one step of 0.3 to 0.9 ns landed with K1's latch, its hold and xfer_ctl's latch all
in their other stable states, 15 to 30 mV of virtual ground before the crossing. Each of those
stages had two states for the same input, and a step that is long against the loop's own switching
time (about C V / I, 0.2 ns here) lets the Newton solution of that step settle in either. K1's cross
pair is now 0.85 times the diode load, which multiplies the stage's gain about 6.7 times and leaves
it one state for each input, and the hold device is gone. xfer_ctl's latch is replaced by a node
precharged in the preset and emptied by k1 through two series nfets, with a 34 fF gate capacitor and
nothing that holds it: its charge can change only through k1, so a long step cannot set it. With
these, trtol = 3 ends every v = 0 transfer within 0.25 mV (8 MHz) and 0.14 mV (2 MHz) of trtol = 1,
and trtol = 7 within 2.5 mV and 4.5 mV (scratch runs of the bench's deck with the new netlists,
before the bench's feedback window became a pulse source).

Repaired circuit overran the whole-modulator time-out
-----------------------------------------------------

Run H in the run history (.ci/run on a clean clone of 70c0b9e, with the repairs of "Mirror gate lagged
the falling current" and "Spare capacitor takes charge from Vinx in the slow mode") ended SIGNOFF
FAIL after 115.9 minutes: mod_dc at ff_cold, 8 MHz had not finished when signoff's 100-minute
time-out for that bench stopped it, so dc_error had no value there. The seven other mod_dc runs took
84 to 96 minutes (5,068 to 5,748 s of ngspice time, against 4,706 to 5,360 s in run G), the 2 MHz
run at ff_cold the longest. So the repaired circuit costs 5 to 10% more a clock, and at ff_cold that
passes the time-out. The run that overran also began from a false operating point: gmin stepping
left clkgen's nodes near mid-rail, with 213 mA drawn from VDD and VREFP pulled to 1.06 V, and its
transient started from there. Both ff_cold runs of run G began the same way (206 mA) and still
finished in 87 and 89 minutes, so that start is a bench fault of its own, and not alone the cause
(False operating point at ff_cold). The repairs are taken back until the whole modulator's cost
(review finding C4) leaves room for them; CI allows 120 minutes, and run G, on the circuit as it is
again, took 108.7.

Quantizer latch flipped at the CLK edge in the slow mode
--------------------------------------------------------

The first `make loop` (64 clocks at tt, on the netlists of 70c0b9e) showed int2 at 2 MHz off its
one-step prediction by 56 to 107 mV in 4 of 60 clocks at u = 0.4 V and by 44 to 92 mV in 5 at u = 0,
where its other errors stay within about 15 mV; at 8 MHz no clock showed it. In each of those clocks
the code read late in phase 2 had changed 1.5 ns after the next CLK rise (from +1 to 0 or -1 in 7 of
the 9, from -1 to 0 or +1 in the other 2), and int2 took the changed code. On the present netlists
(run L in the run history) the code changed in 3 clocks at u = 0 and 1 at u = 0.4 V, of which 3 moved
int2 by 41 to 58 mV. A record of the quantizer's nodes (a scratch run of the 70c0b9e deck to clock
36) shows the low StrongARM's outputs, latched for 250 ns, swapping within the first time step after
the CLK edge, 0.1 ns long, which followed a step of 38 ns; the SR latch then took the new state. The
same deck with a 1 ns step limit kept every code over 33 clocks. So the decision changes with the
simulator's step, as K1's and xfer_ctl's latches did before (Bistable decisions flipped within one
step): the StrongARMs stayed in their latched, two-state condition through the whole of phase 2,
which at 2 MHz is long enough for the step to grow past the edge.

A first repair, strb = NOR(p1, CLK), put the StrongARMs back in reset 0.6 ns after the CLK rise. It
did not help: make loop on it gave 4 such clocks at u = 0 and 3 at u = 0.4 V at 2 MHz, with int2 off
by up to 107 mV. A record of all nodes to clock 36 of the u = 0 run showed both StrongARMs swapping
state, with the SR latches after them, in one 0.43 ns step that began at the CLK edge, while strb
was still at 1.78 V; the step after it, 0.57 ns, carried the whole of strb's fall and p2's. A record
at 8 MHz with the first strobe (strb = NOT p1, a scratch run of 8 clocks) also showed a physical
hazard: pre1 presets int2's output from about 2.4 ns after the CLK rise, before strb has fallen, and
in one clock int2's two outputs crossed while strb was still at 1.06 V.

clkgen now makes strb = NOR(p1, CLK, p2), high only in the gap of about 1.9 ns at tt between p1
going off after the CLK fall and p2 coming on. The StrongARMs decide in its first 0.3 ns, the SR
latches hold the code from then on, and the comparators are in reset, with one state only, at every
CLK edge and while pre1 presets int2 (four more transistors). Run Q in the run history (make loop on
09ffed4) finds no code change in phase 1 in any of the 248 clocks, where run L found 4, and int2's
largest one-step error at 2 MHz fell from 58.4 and 40.9 mV to 21.9 and 15.0 mV, at the same number
of Newton iterations within 1%.

False operating point at ff_cold
--------------------------------

Both ff_cold mod_dc runs of run G, and the 8 MHz one of run H, began their transient from a point
that no powered circuit holds: clkgen's inverters near mid-rail with CLK at 0 V, and 206 to 213 mA
drawn from VDD. Run H's ff_cold, 8 MHz deck, run alone with the configuration's ngspice
initialisation, gives the same point, and the same deck without that initialisation (which sets
ngspice's HSPICE compatibility mode) gives a sound one, so the point depends on how the solver is
entered rather than on the circuit; ngspice's dynamic gmin stepping reported success on it. With
gmin stepping off, ngspice ramps the supplies from zero (source stepping), as a circuit meets them
at power-up. A scratch check of mod_dc's deck cut to 2 ns, on the netlists of the first strobe
repair (NOR(p1, CLK), see the note before), at the four corners in both modes: without the option
the ff_cold, 2 MHz deck starts at 206 mA, and with it every deck starts with clkgen at its rails and
0.21 to 0.66 mA from VDD. Where the two starting points differ otherwise, they differ in nodes that
the reset clocks set before any measured clock: the integrators' capacitor plates and outputs, K1's
decision stage and the quantizer's comparators. The whole-modulator decks (mod_dc, loop, sine) now
set gminsteps = 0. In run J in the run history, source stepping completed at ss_cold and ff_cold, and
failed at tt and ss_hot, where ngspice's transient operating point took over; every mod_dc run
started with clkgen at its rails and 0.19 to 0.66 mA from VDD.
Integrator bench opened the DAC early
-------------------------------------

The integrator bench opened the DAC switches 1 ns before p2 ended and read the step after that. With
int1's DAC switches four times wider (the sampling-branch repair below), their opening injected up to
33 mV input-referred into the step at v = +1 and -1. The quantizer gates the DAC selects with p2, so
the bench now closes its DAC window with p2 as well.

Sampling branch still settling at the enable
--------------------------------------------

Cs reached the virtual ground through one DAC switch and one transfer switch in series, about 4 ns of
time constant with 0.8 pF at tt and 9 ns at ss_cold against a preset of about 4 ns, so on the short
ramps (u = -0.65 V, v = +1) the late charge carried the virtual ground over zero within 0.11 ns of the
enable at ss_cold and the transfer ended 321 mV past zero. int1's transfer and DAC switches are now a
transmission gate four times tgate's width (tgate_wide), which puts the time constant near 2.3 ns at
ss_cold. The shortest ramp now crosses 8.5 ns after the enable at ss_cold, and inl_pct at ss_cold
fell from 41.0% and 19.2% to under 0.1% in both modes. int2's branch (0.25 pF with 1 pF) already had
about that time constant and is unchanged.

Holding the charging gates cost the ramp its head start
-------------------------------------------------------

The level-shifter was connected through the preset, so the charging gates followed the preset's
disturbance and Mvcn2 carried up to 177 uA before the enable, and at the enable MP2's drain sat at
VDD and Mvcn1's at 0 V, so the virtual ground jumped 140 to 167 mV within 0.1 ns. xfer_ctl now gives a
gate enable (ge) that holds vg at Mth's node until the enable and then releases it before le connects
the level-shifter, and chg parks Mvcn1's and MP2's drains at VREFP and VREFN during the preset. The
order ge, le, ce matters: with t1 and t2 already on vxn while vg is held, C1 and C2 would be
recharged and lose the shift. Without the old kick and with the balanced mirror, the longest 8 MHz
ramp at tt took 40 ns against 21 ns, and the margin at ss_hot fell below its row with CX at 110 fF.
CX is now 220 fF (x = 2.09 at 8 MHz), which restores 19.95 ns at ss_hot.

Clear left a tenth of the last step
-----------------------------------

The integrator bench clears Ci in every phase 1. A plain switch into 4 pF has a time constant near
24 ns at ss, so about 10% of the previous step stayed for the next transfer at 8 MHz, which read as a
gain of 0.27 and 1.4% of nonlinearity once the sampling branch settled. int1's clear switches are now
tgate_wide. In the modulator the clear acts only in reset.

Wide loads gave K1 no preamplifier gain
---------------------------------------

K1's preamplifier loads (nfet_01v8_lvt W 4, L 0.5) had a transconductance equal to the input pair's,
a gain of 0.97, so the decision stage's small pfets counted in full at the input and the offset sigma
was 12.5 to 14.5 mV. Long, narrow loads (W 1.5, L 2) at about 0.5 V of overdrive give a gain near 4.6.
Larger decision-stage pfets (W 4 and 3.4, L 1) were tried on a stand-alone K1 bench and took K1's
delay from 1.28 to 2.1 to 2.8 ns at 10 mV/ns, which returns as nominal offset one to one, so the pfets
only went to L 0.5. Loads of W 1 at L 2 left 0.04 V across the input pair at ss_hot, W 1.5 leaves
0.13 V.

The clock generator was not the whole modulator's cost
-----------------------------------------------------

clkgen alone with its loads takes about 1,600 Newton iterations a clock, so it looked like 44% of the
whole modulator's 3,512. Three redesigns (four RC delays in parallel from CLK, MIM delay capacitors in
place of MOS, and devices that short each delay resistor once its gate has tripped) saved at most 1%
of its own iterations, and the whole modulator with clkgen replaced by ideal phase sources of the
same timing still took 3,470 a clock. The points fall after each phase edge, where the integrators,
switches and quantizer answer it, and at each integrator's crossing, about 60 to 70 accepted points a
group. clkgen is unchanged.

Reset leaves the integrator states to the solver
------------------------------------------------

In reset, int2's differential output sits at 48 to 86 mV rather than zero, and two transient
operating points differ there by about 10 mV, because the clear shorts Ci while the virtual grounds
float. With KLU in place of the default sparse solver the states after reset differed by 5 to 11 mV,
and one 2 MHz mod_dc code of 128 changed (error_pct 0.39% against 0.00%, run Z). The difference
comes from the state after reset, not from the solver's accuracy, so the whole-modulator decks use
KLU for its shorter iterations. It was at least three times slower on the integrator bench and seven
times on int_offset, which keep the default solver. The reset itself is not repaired yet.

A long step spans K1's decision at looser tolerances
----------------------------------------------------

Looser tolerances would halve the cost of every bench: on 18 clocks of the whole modulator at tt and
8 MHz, chgtol 1e-14 with trtol 7 took 1,740 Newton iterations a clock and ngspice's defaults (trap,
trtol 7, chgtol 1e-14) 1,017, against 3,719 with the configuration's settings (run AA). The
integrator bench does not hold its figures under them: at tt and 8 MHz inl_pct went from 0.085% to
0.27% with trtol 7 alone, 1.37% with chgtol 1e-14, 1.86% with both and 1.14% with trap, and
dac_mid_mv from 0.72 to as much as 11.4 mV. K1's decision stage does not regenerate near the
crossing: the node that drives its output inverter rises at about 0.3 V/ns for 3 ns before the
inverter flips, so the step grows on that smooth approach, and with the looser settings one step of
1.1 to 1.2 ns spans the inverter's edge, xfer_ctl's hold, le and ce together. The implicit step
applies the end-of-step current to the whole step, so the virtual ground stays where it was when the
step began, and 17 of the bench's 49 transfers end 3 to 12 mV early. Capacitors of 10 to 20 fF on
K1's and xfer_ctl's nodes did not make the looser runs match (inl_pct 0.22% to 2.07%), and 10 fF on
K1's decision nodes moved the integrator bench's offset_mv at the configuration's settings from 31
to 40 mV. The configuration keeps gear, chgtol 1e-15 and trtol 3. The transfer ends on a ramp of
about 8 mV/ns at the virtual ground, so an end state within a few tenths of a millivolt needs steps
of a few tens of picoseconds at K1's edge (a median of 20 to 70 ps over the corners and modes of run
K with the configuration's settings). A faster K1 would not change the slope of that ramp.

The fast mode's shift takes charge from vxn alone
-------------------------------------------------

With SPD = 1, CX joins C1 between t1 and the charging gates, so the shift network's balance point
moves from about 0.86 V to 0.76 V, below the crossing common mode, and each transfer takes charge
from vxn through the Vinx switches while nothing takes any from vxp. The transfer ends on the
difference, so that charge stays as a differential error. int_offset's nominal figure at 8 MHz was
-12.1 to -24.1 mV over the four corners and three input common modes, against -0.6 to -8.1 mV at
2 MHz (run AI in the run history), and int2, with a quarter of int1's capacitance, lost 16.7 mV a
clock in the loop (make loop, run AF).

A switched capacitor on vxp now takes a matching charge. It is precharged to VREFN with C1 and
joined to vxp while the shift network is on vxn: 9.5 fF in both modes (about 12 fF with its switches)
and 29 fF more at 8 MHz, sized
from int_offset's nominal figure at tt (one capacitor of 34 fF gave +0.6 mV and one of 83 fF
+19.3 mV at 8 MHz). It leaves -6.7 to +3.9 mV over the corners, modes and input common modes (run
AI), and int2's one-step error at tt and u = 0 at -0.4 mV (8 MHz) and +2.7 mV (2 MHz). With 0 V
sources in series, a scratch record of the loop bench at tt read 24 fC a transfer from int1's vxn
and 15 fC into the new capacitor at 8 MHz (6.0 and 4.0 fC at 2 MHz), so other one-sided charges
remain and the capacitor is sized on the offset, not on the charge. Its switches are minimum nfets,
low-threshold where they pass vxp. Transmission gates added about 15 fF of their own, which
over-corrected both modes, and with a plain nfet on vxp the 8 MHz figure at ss_cold sat 3 to 4 mV
further from zero than with the low-threshold one.

The per-clock clear hid a state-dependent step
----------------------------------------------

With Ci cleared in every p1, each transfer of the integrator bench started from zero, so the step's
dependence on the state before it never showed. Held across the sweep as in the loop (bba2a03), the
step moves by 0.13 to 0.72% of the state before it, most at ss_cold, 8 MHz, and the plain straight-
line fit gave inl_raw_pct 0.219% at tt, 8 MHz and 0.673% at ss_cold (run AM). The post script now
fits that term out as a pole error beside gain and offset and prints both fits. What remains,
0.185% at tt and 0.413% at ss_cold, 8 MHz, is largest on the inputs that follow the largest steps,
which points to a memory of the transfer before. It is not traced yet, and transfer_inl is open.

Channel wiring slowed the drawn core
------------------------------------

The first layout gave each net its own metal3 track across the whole core (2,036 fF of wiring), and
the integrator bench at tt, 8 MHz read margin_ns 8.3 ns and stop_ns 2.3 ns against 31.2 and 0.54 ns
on the schematic. Packing nets whose spans do not overlap onto shared rows at a 0.7 um pitch cut
the wiring to 1,465 fF but stopped transfers from crossing: n1, n3 and pd ran beside pre and preb
for most of the core and coupled about 15 fF each. Grouping each block's pfets over its own nfets,
a 0.9 um pitch and CX beside its switches (cxt and cxb had run 240 um and loaded vg at 8 MHz)
brought the wiring to 1,257 fF and margin_ns to 17.7 ns at tt and 13.7 ns at ss_cold (run AN). With
the charge-balance devices and the loop-state bench it fell to 5.1 ns at tt and below zero at
ss_hot, 8 MHz (run AO), and K1 rose in 0.84 ns at ss_cold, 2 MHz. K1's and the charging loop's
nodes need local wiring rather than channel tracks, so the whole-modulator configuration still
simulates the schematic of cbsc_core.

Bias start-up read the record's timepoints
------------------------------------------

The bias bench took start_us at the first record point inside 5% of the final current, so the same
deck gave 0.0017 us under signoff sim and 0.037 us run directly, whose timepoints differ. The bench
now interpolates the crossing. It also holds the current to a 10 to 30 uA window (20.3 uA designed,
14.1 to 20.2 uA over the corners), because the old figure compared the current only with its own
final value, which a reference settled far from its design current also meets (review finding C7).

The offset figure read a second difference
------------------------------------------

When the integrator bench began to hold int1's state across its sweep (bba2a03), the step of each
transfer in its post script became the difference of two end states, and int_offset's post script,
which took the difference of that step again, then read the second difference of the end states. A
constant step, which is exactly the offset, cancelled out: the 30 seeds of run AP spread by about
0.46 mV and gave 3.88 mV, while K1's virtual ground at its own decision differed by over 30 mV from
seed to seed in the same records. The post script now groups the end states, and a unit test feeds
it transfers with a known constant step in both modes. On the circuits of run AP the row then reads
-52.3 mV over 30 seeds, each figure with a sigma of 12.4 to 14.0 mV (run AQ), and with the kit's
mismatch switch off in zcd alone every figure stays within 1.4 mV of the nominal one over 12 seeds
(run AR), so K1 sets the spread.

K1's offset came from its loads
-------------------------------

Each device's threshold shifted by 10 mV in a stand-alone K1, set against the kit's mismatch slopes,
apportioned K1's 9.3 mV of sigma (run AS): the input pair (pfet_01v8_lvt, 8.4 um2 a device, whose
slope is twice the standard pfet's) 4.7 mV, the preamplifier's diode loads 5.6 mV and the nfets that
mirror them into the decision stage 4.2 mV, because the loads' transconductance equalled the pair's,
and the decision stage's pfets 3.6 mV. The input pair is now 50 um2 a device (W 72, L 0.7), the loads
and their mirrors are standard-threshold nfets at L 1, whose slope is 0.6 times the low-threshold
one's, for a preamplifier gain near 3, and the decision stage's pfets are at L 0.5. The tail carries
four times ik, and int1's K1 keeps half its bias in the slow mode rather than a quarter. The stand-
alone sigma is 3.5 mV at 8 MHz and 4.0 mV at 2 MHz.

A wide input pair of W 144, L 0.35 went into triode when the preset steered it fully, and loaded the
virtual ground with up to 290 fF at ss_hot, against 5 fF for the first K1. The slower ramp cut
margin_ns at ss_hot, 8 MHz from 10.4 to 6.6 ns, and to 7.7 ns with the long pair (run AT). Mth's
bias now rises from 2 to 2.5 uA, which gives 13.4 ns there (run AU). With both changes transfer_inl
at 8 MHz moves from 0.160% to 0.257% at tt and from 0.286% to 0.195% at ss_cold.

int_offset started at power-up
------------------------------

int_offset released RST_N half a clock after the start, so its first group of clocks ran while the
CMFB was still settling. In one extracted seed the first transfer never met K1's decision and the
group read 24 mV at 8 MHz against -0.5 and 8.1 mV for the other two groups (run AZ), and on the
schematic the three groups had seemed to spread by about 5 mV over the input common modes. The bench
now holds RST_N low for the 16 clocks that the ports table asks, and the three groups of each mode
then lie within 1.0 mV of each other at 2 MHz and 2.9 mV at 8 MHz (run BB). The charge-balance
capacitors had been sized against the unsettled figures, so CDA is now the smallest plate and CDB
26 fF, which centres the figures between the schematic and the extracted core, where K1's remaining
wiring (about 20 fF on each latch node and 37 fF on each preamplifier output) adds 3 to 6 mV.

K1's nodes on the channel
-------------------------

With K1's internal nodes on channel tracks, the first layout of the new K1 loaded its latch nodes with
27 to 31 fF, its preamplifier outputs with 55 fF and its output stage with 6 to 10 fF a node. On a
stand-alone K1 that wiring added about 1 ns to its decision (0.33 ns from the latch nodes, 0.34 ns
from buf), and on the extracted core int_offset read 2 to 9 mV above the schematic (run AY). K1's
nodes now run on local metal3 rows over its own devices, with its output stage in the order of its
nets, which takes the latch nodes to 20 fF and the preamplifier outputs to 37 fF (run AZ).

The stop figure took k1's rest level for a decision
---------------------------------------------------

Between transfers K1's inputs sit at its threshold, so k1 rests near mid-supply, and the kick of the
virtual ground as p2 starts can carry it past half the supply for a few hundred picoseconds before
the preset resets K1. xfer_ctl ignores it, because its hold node is precharged through the preset,
but the integrator's post script took the first rising edge of k1 in p2 for K1's decision. With the
present K1 that edge fell just after p2's own edge in one transfer at ss_cold, 2 MHz, and stop_ns read
104.2 ns (run BD). The post script now takes K1's decision as the first edge after the charging
enable, which gives 0.69 ns on the same record, and a unit test plants such an edge.

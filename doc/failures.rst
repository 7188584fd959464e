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
The benches therefore limit the step to 0.1 to 0.25 ns at 8 MHz and 0.2 to 0.5 ns at 2 MHz, and the
post scripts count the transfers in which K1 decided (crossed) so that a miss shows.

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

The plan budgeted about 3 s of ngspice time a clock for the whole modulator. The first cut holds about
600 transistors, of which the standard cells in xfer_ctl and quant are about 260, and costs 10 to 20
s a clock at a 0.25 ns step limit. The 8 MHz mod_dc run at tt took 73 minutes (signoff sim, tt, spd
= 1, 0.25 ns), and the 2 MHz run is several times longer. The step limit of mod_dc went to 0.5 ns at
8 MHz and 1 ns at 2 MHz, which was still over 40 minutes at 8 MHz on a loaded machine. CI gives
mod_dc 15 minutes, so its rows stay open with the figure measured outside CI, and make sim runs the
same deck without that limit. The fix in view is leaner logic in xfer_ctl and quant (custom gates in
place of standard cells) and a step limit tied to the transfers.

K1 decides at its reset release at ss_cold
------------------------------------------

At ss, 1.7 V, -40 C the integrator bench shows K1 deciding 6.7 to 7.3 ns into the transfer, right
after its reset ends at the close of the preset, while the virtual ground is still far from its
crossing, and the virtual ground ending about 70 mV from zero. inl_pct reads 31.7% there, and some
mismatch seeds at tt show the same early decision (int_offset samples of several hundred millivolts).
It is open and belongs to the corner work: the release of K1's decision stage must not tip the latch
while the preamplifier is still recovering from the preset.

Transfer margin at ss_hot
-------------------------

At ss, 1.7 V, 85 C the last transfers of the 8 MHz integrator bench end 47 ns into p2, which leaves
8.5 ns against the 10 ns the row asks. Mvcn1 is in weak inversion at the crossing, so the current at
the same overdrive falls as n kT/q grows. It is open: a larger VCM - Vdcsh at 8 MHz, or a bias for Mth
that rises with temperature, are the remedies in view.

Design review
=============

The plan was reviewed twice by reading and hand calculation before any circuit existed. This table
keeps each finding with the case that fails, its severity, what the design does about it and the
bench or run that shows the result. A result marked "not run yet" belongs to a later step (corners,
mismatch, the model or the drawn core). Figures name the run that made them, as listed under
the Run history.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by, result so far
   * - R1
     - 0.6 uA of crossing current needs over 100 ns to ramp from the preset, against a 40 ns window
     - serious
     - The crossing current is set near 3 uA at tt by Mvcn1 (W 20 um, L 1 um) and x, and the
       budgeted overshoot is removed as offset
     - integrator margin_ns (run J in the run history): 27.1 ns at tt, 10.24 ns at ss_hot (met); 2 MHz
       at least 172 ns at every corner
   * - R2
     - K1's flicker noise was missing and an nfet pair gives about 100 uV in band
     - serious
     - pfet input pair of at least 4 um^2 a device in zcd
     - the model's noise rows, not built yet
   * - R3
     - The 2 MHz DC run and the DC row at every corner overrun the run limit
     - serious
     - mod_dc ties its step limit to the mode and sets its own time limit, circuit faults aim at the
       integrator bench
     - wall times in the Run history; mod_dc takes 73 minutes at 8 MHz and over two hours at 2 MHz, so CI
       gives it 15 minutes and its rows stay open
   * - R4
     - 0.1% of cubic INL gives a third harmonic near -66 dBc and SNDR below 70 dB
     - serious
     - INL aim of 0.03% best fit, referred to the input
     - integrator inl_pct (run J): 0.162% at tt 8 MHz and 0.092% at 2 MHz, 41.0% at ss_cold
       (missed); the model's harmonic not built yet
   * - R5
     - Standard-threshold gates are off near mid-rail at ss, 1.7 V, -40 C
     - serious
     - tgate of nfet_01v8_lvt W 1.6 um and pfet_01v8_lvt W 3.7 um, at most 6 kohm from 0.5 to 1.3 V
       at ss_cold
     - tgate bench at every corner: 5.78 kohm at ss_cold, 1.61 kohm at ff_cold (met)
   * - R6
     - The level-shifter's charge lands on the virtual ground when the gates are pulled off
     - serious
     - The current stops at cascode switches in the drains, the level-shifter's switch on Vinx opens
       at done, and the gates return to Mth's node only in the sampling phase
     - int_offset: -28.3 mV nominal at 2 MHz (missed); the step at u = 0 in the integrator bench
   * - R7
     - K1 not recovered within the preset ends the next transfer at once
     - serious
     - K1's decision stage is reset while the preset lasts, and xfer_ctl's hold node is precharged
       by the preset
     - integrator bench: every transfer crossed at every corner. At ss_cold the short transfers end
       about 2 ns after the preset, 100 mV past the crossing, because their ramp outruns K1, so R7's
       case is not closed there
   * - R8
     - Charging-pair asymmetry moves the end-of-transfer common mode with the step
     - serious
     - Mth, Mvcn1, Mvcn2 and the mirror at L = 1 um; the replica branch stays biased between
       transfers so the mirror does not start from cut-off
     - integrator cm_end_mv 33 mV spread at tt 8 MHz (aim 2 mV, open); the chg bench not built yet
   * - R9
     - An input common mode 20 mV high takes the slow mode's overdrive away
     - serious
     - x gives 70 mV (8 MHz) and 40 mV (2 MHz) of VCM - Vdcsh; the integrator bench runs VCM and
       VCM +- 20 mV
     - integrator bench at VCM +- 20 mV at every corner; margins as for R1
   * - Cd2
     - Cd2 on int1's output makes c2 = 0.3125
     - minor
     - Cd2's bottom plate parks at VCM in p2, its top plate shares int2's input node
     - mod_dc; the model's step comparison not built yet
   * - SPD change
     - Transfers at 8 MHz with the slow x fail for two or three clocks
     - minor
     - 16-clock internal reset in dsm_ctrl
     - dsm_ctrl not built yet
   * - Overload detector
     - A run-length detector fires on valid inputs above 0.9 FS
     - minor
     - none fitted, the phase end ends a transfer that cannot cross
     - mod_dc at +-0.95 FS, not run yet
   * - Latches at power-up
     - QH = 1 with QL = 0 shorts VREFP to VREFN through the DAC
     - minor
     - RST_N clears the latches to the zero code 01 and the decoder takes 10 as zero
     - mod_dc starts from RST_N; a power-up run with CLK held low not run yet
   * - Stopped clock
     - Held state leaks away at 85 C
     - minor
     - The datasheet gives the 32 codes after a restart as invalid
     - not run yet
   * - Square law
     - In weak inversion the mode ratio of the crossing current is not the square-law one
     - minor
     - Budgets use the exponential law
     - the model's fit, not built yet
   * - Int2 and quantizer noise
     - 5.3 uV, not below 3 uV
     - minor
     - budgeted at 5 uV
     - the model's noise rows, not built yet
   * - Level-shifter kT/C
     - 7.6 uV in band with 0.1 pF
     - minor
     - C1 + C2 = 0.57 pF at 8 MHz
     - the model's noise rows, not built yet
   * - Mth mismatch in the slow mode
     - -8 mV of Mth to Mvcn1 mismatch loses the 40 ns margin
     - minor
     - 40 mV of overdrive, common-centroid group in layout
     - integrator mismatch at SPD = 0, not run yet
   * - K1 at quarter bias
     - delay 7 to 10 ns in the slow mode
     - minor
     - budgeted at 8 ns
     - integrator stop_ns at SPD = 0: 0.48 ns at tt, 0.74 ns at ss_cold (met)
   * - Preset switch to VREFP
     - only its pfet conducts at ss_cold
     - minor
     - three tgates in parallel on int1's preset
     - integrator bench at ss_cold: margin 22.8 ns at 8 MHz
   * - DC row in one mode
     - the row names no mode
     - minor
     - mod_dc runs both modes
     - mod_dc at spd 0 and 1, open in CI (time)
   * - Model step referral
     - an error applied from reset counts 5.2 times too much
     - minor
     - the model's step form from the plan
     - the model, not built yet
   * - CI time
     - 35 minutes estimated before the 2 MHz factor
     - minor
     - stated and measured
     - wall times in the Run history

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by, result so far
   * - 1
     - A DAC middle level off by 5 mV gives a second harmonic near -55 dBc while the model, fitted
       at v = 0 alone, reports over 70 dB
     - serious
     - The integrator bench measures the step at v = -1, 0 and +1 and prints the middle level's
       input-referred error (dac_mid_mv); the model must fit each level
     - integrator dac_mid_mv: 17.6 mV at tt, against a 0.5 mV budget (open); the model's per-level
       fit not built yet
   * - 2
     - The whole modulator never converts a sine or runs with mismatch on transistors
     - serious
     - make sine runs a -5 dBFS sine over 1024 clocks in both modes; make mismatch runs mod_dc at
       tt, 8 MHz with five fixed mismatch seeds
     - make sine: run N, on netlists older than the present clock generator and K1 (not rerun since).
       make mismatch (run MM in the run history): DC error 0 to 0.78% and power 0.87 to 0.98 mW over the
       nominal deck and five seeds, within their rows; bitstream offset down to -37.5 mV. The 2 MHz
       mode has no mismatch run yet
   * - 3
     - Offset checked in one mode at one common mode can pass while another reaches 34 mV
     - serious
     - int_offset runs both modes at VCM and VCM +- 20 mV and prints the signed worst
     - int_offset, 30 seeds at tt: nominal -28.3 mV, four seeds over 280 mV (missed)
   * - 4
     - inl_pct taken on the output step reads four times too small
     - serious
     - inl_pct is the output step's best-fit deviation divided by the gain of 0.25, then by 1.6 V
     - integrator inl_pct and its unit test with a known cubic (passes)

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by, result so far
   * - C1
     - K1's decision stage had no regeneration, so k1 was a 1 to 2 ns pulse or an 8 ns edge after
       each crossing
     - serious
     - First a cross pair at 1.15 times the diode load with a hold device; that left K1 and
       xfer_ctl's latch with two states for one input, which a long step could flip (Design
       failures, Bistable decisions flipped within one step). Now the cross pair is 0.85 times the
       diode load, which multiplies the decision stage's gain about 6.7 times with one state for
       each input, and the hold device is gone: the decision is held by xfer_ctl's precharged hold
       node until the preset
     - integrator k1_rise_ns and crossed (run J in the run history): k1 rises in 0.168 ns
       at tt 8 MHz and 0.201 ns at 2 MHz, at most 0.225 ns at any corner, and 42 of 42 transfers
       cross at every corner in both modes. At ss_cold the short transfers still overshoot by over
       100 mV because they reach the crossing faster than K1 answers (open, listed under
       transfer_inl). Run K: at most 0.321 ns at ss_cold, 2 MHz, where K1's lower bias in the slow mode
       makes k1 rise 1.8 to 2.6 times as slowly as at 8 MHz (open, listed as k1_rise_aim)
   * - C2
     - The transfer's end depended on the step: 41 of 62 codes changed between a 0.5 and a 10 ns
       limit
     - serious
     - xfer_ctl ends the transfer with a node precharged in the preset and emptied by k1 through
       two series nfets, with nothing that holds it, so only k1 can set it; gear with chgtol = 1e-15
       and trtol = 3 for every bench in the configuration; no bench limits its step; the integrator
       bench's feedback window is a pulse source, so its edges are breakpoints; the quantizer is
       strobed only in the 1.9 ns between p1 and p2, so no latched comparator meets a CLK edge
     - run S in the run history (make steps' integrator part at tt): every one of 58 transfers ends at
       K1's edge with no limit and with 0.05 ns in both modes, and the largest end-state difference
       is 3.17 mV input-referred at 8 MHz and 1.80 mV at 2 MHz (10.5 mV at 2 MHz on the previous
       K1); margin_ns agrees within 0.66 ns and inl_pct within 0.012%. int_offset, mod_dc and sine
       are not compared yet. make loop found the quantizer's latched comparators swapping state
       within one step at the CLK edge at 2 MHz (run L: 4 of 248 clocks; Design failures, "Quantizer
       latch flipped at the CLK edge in the slow mode"). clkgen's strobe is now NOR(p1, CLK, p2),
       1.9 ns long, so the comparators are in reset at every edge: run Q (make loop on 09ffed4)
       finds no code change in phase 1 in 248 clocks. Run R (the loop bench at tt, 8 MHz, 0.4 V with
       a 0.05 ns limit, against run Q): the one-step figures agree within 0.45 mV; the states differ
       by at most 3.2 mV until clock 9, where int2 reads 19.5 and 23.6 mV near the 25 mV threshold
       and the codes part. On the circuits of run K (run AD): 58 of 58 transfers end at K1's edge
       with either setting in both modes, the end states differ by at most 0.70 mV at 8 MHz and
       1.45 mV at 2 MHz, and int_offset's six offsets by at most 0.21 mV; the loop bench's one-step
       figures agree within 0.56 mV (run AH). mod_dc and sine are not compared
   * - C3
     - mod_dc ran its transient twice and its power line failed
     - serious
     - mod_dc writes its supply currents and benches/mod_dc.py works out power_mw
     - mod_dc at every corner in both modes (run J in the run history): one transient each, power_mw
       0.93 mW at 8 MHz and 0.32 mW at 2 MHz at tt
   * - C4
     - The whole modulator cost 5.8 s of ngspice time a clock
     - serious
     - The standard cells in quant and xfer_ctl are replaced by 72 and 26 transistors of the
       project's own, clkgen is redesigned with fewer stages after each clock edge, and the
       whole-modulator decks set device bypass
     - rusage of mod_dc at tt (run J in the run history): 1.45 million Newton iterations at 8 MHz and
       1.38 million at 2 MHz (about 3,500 a clock, 25 to 30% fewer than at trtol = 1 on the previous
       K1), 4,257 s and 4,107 s with 8 runs sharing 8 cores, about 10 s a clock against an aim of
       2.5 s, so it is open. trtol = 3 became possible with the monostable K1 and the precharged
       hold node (C1, C2); the rest of the cost is in the edges after each CLK edge (Run history,
       Settings and cost up to run J)
   * - C5
     - The DAC middle level is off by 17.6 mV input-referred
     - serious
     - the settled sampling branch, the held charging gates and the parked charging drains of D1 and
       D3; dac_mid is a project row of 0.5 mV in both modes at every corner
     - dac_mid (run K): 0.72 mV at tt, 8 MHz, 0.38 mV at tt, 2 MHz, 25.0 mV at ss_cold, 8 MHz (36.2 and
       406 mV in run J); met only at tt and ff_cold, 2 MHz (open). At the slow corners the middle
       level's DAC switch, which passes VCM, lags the ramp most (run AC): doubling it took ss_cold,
       8 MHz to 5.15 mV and tt to -5.85 mV, and doubling all six DAC switches gave 11.2 mV at ss_cold
       and 1.18 mV at tt (open)
   * - C6
     - The level-shifter's spare capacitor takes charge from one virtual ground in the slow mode
     - serious
     - two switches take CX's top plate off t1 and hold it at VREFN in the slow mode, so neither
       plate moves (first tried in 70c0b9e, landed in c8b38a6 with CX at 220 fF; Design failures,
       "Spare capacitor takes charge from Vinx in the slow mode")
     - int_offset nominal (run F in the run history): -25.9 mV at 2 MHz and -13.6 mV at 8 MHz, both at
       VCM. With the switches (run T): -3.6 mV at 2 MHz and -25.0 mV at 8 MHz. At 8 MHz CX joins C1,
       which moves the shift network's balance point below the crossing, so each transfer still took
       charge from vxn alone: -12.1 to -24.1 mV over the four corners (run AI). A switched capacitor
       on vxp now takes a matching charge (76dad36; Design failures, "The fast mode's shift takes
       charge from vxn alone"): -6.7 to +3.9 mV over the corners, modes and input common modes (run
       AI), met. Over 30 seeds at tt the offset row read -53.0 mV against -70.0 mV (run AK), and
       3.88 mV, met, once C1 and C2 were split into unit capacitors for the layout (run AP)
   * - C7
     - The integrator, cmfb and bias benches do not reach the loop's worst conditions
     - serious
     - bba2a03: the integrator bench clears Ci in its warm-up only, gives each input common mode 15
       clocks and takes each step as a difference of end states, with the state held within
       +-0.35 V; the cmfb bench pushes the CMFB's own control voltage 0.2 V either way and reads the
       common mode at S at 0 and +-0.8 V of input; the bias bench adds a 100 us supply ramp and holds
       the current to a 10 to 30 uA window. int_offset still clears each group (open)
     - run AM in the run history. The crossing common mode now moves 17.8 to 19.7 mV for 20 mV of
       input common mode (about 4 mV before). Each bench failed with its part removed, by hand on
       scratch copies: the cmfb's correcting branches cut (no copy leaves the 20 mV band, so the post
       script stops), the bias start-up cut (start_us 119 us against 18.7 us on the old bench), and
       the per-clock clear put back into the integrator bench (the common-mode shift falls to
       3.85 mV). transfer_inl now misses at 8 MHz (0.185% at tt, 0.413% at ss_cold) and dac_mid at
       every corner but ss_hot, 2 MHz, both open
   * - C8
     - The pfet charging switch starves the mirror at peak current at ss_cold
     - serious
     - landed in c8b38a6, with CX at 220 fF for the margin. Node and device records at ss_cold showed the mirror
       lagging on the falling current: its 0.5 pF gate kept Vop's current up to twice Von's late in
       a transfer. MP1 and MP2 are W = 10.5 um, L = 0.35 um, first tried in 70c0b9e and taken back
       then for the whole modulator's time (Design failures, "Mirror gate lagged the falling
       current")
     - integrator cm_end_mv (run J in the run history): 57.3 mV at ss_cold, 8 MHz, where the virtual
       ground's common mode also rises about 110 mV as the short transfers start (open). With the
       repair (run H): 34.0 mV at ss_cold, 8 MHz, and cm_error at most 7.9 mV against 22.0 mV. Run K:
       cm_end_mv at most 9.8 mV at every corner, but cm_error 30.4 mV at ss_cold, past its stretch row
   * - make sim
     - make sim runs benches of several hours
     - minor
     - make sim runs the loop bench at tt, 8 MHz and 0.4 V for 64 clocks and prints each clock's
       codes and states
     - run L in the run history (its time is in the Loop check table)
   * - Older netlists
     - the first DC run used the first K1 and quantizer
     - minor
     - every figure in the run history is rerun on the current netlists
     - README results table (run J): every figure but the sine's, which run N made before the clock
       generator's redesign and the present K1 (open)
   * - CI time
     - 57 minutes with mod_dc cut at 15 minutes
     - minor
     - mod_dc runs to its end in CI
     - run J in the run history: .ci/run on a clean clone with nothing else running took 94.1 minutes and
       673 CPU-minutes on 8 cores and ended SIGNOFF OPEN; the eight mod_dc runs took 68 to 78
       minutes each (run G, before the strobe and operating-point repairs: 108.7 minutes, 778
       CPU-minutes). The aims of 60 minutes on 8 cores and 200 CPU-minutes are missed (open). Run H,
       with the C6 and C8 repairs, took 115.9 minutes and 819 CPU-minutes and failed when mod_dc at
       ff_cold, 8 MHz ran past its 100-minute time-out, so the repairs wait on C4
   * - Loop check
     - at u = 0 the codes alternate between +1 and -1
     - minor
     - make loop runs the whole modulator for 64 clocks at tt in both modes at u = 0 and 0.4 V, and
       benches/loop.py sets each state against the loop equations on the clock before
     - run Q in the run history (09ffed4): int1's largest one-step error is 7.5 to 14.0 mV and int2's
       6.1 to 21.9 mV, against aims of 3 and 5 mV (missed). Int1's error follows the code, the C5
       overshoot seen in the loop. Run L, before the strobe repair, had 3 clocks of 120 at 2 MHz off
       by 41 to 58 mV because the quantizer's code changed at the next CLK edge; run Q has none
       (Design failures, "Quantizer latch flipped at the CLK edge in the slow mode"). At u = 0 many
       codes are +1 or -1 where the equations from reset give 0: the loop works off the
       integrators' per-clock errors. Run AF (c8b38a6): int1 at most 9.9 mV, int2 meets 5 mV at
       2 MHz but lost a constant 16.7 mV a clock at 8 MHz, traced to the level-shifter's one-sided
       charge (C6). Run AJ (76dad36, with the charge balance): at 8 MHz int1 at most 6.7 mV and int2
       2.1 mV (met for int2); at 2 MHz int2 reads 10.9 mV in the first 15 clocks after reset, as the
       common mode settles, and within 2.5 mV after them, while int1's error follows the code
       (-5.5 mV at v = +1, +7.1 mV at v = -1, largest 12.9 mV at u = 0.4 V), so both aims stay open

Review of the corner work
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by, result so far
   * - D1
     - The sampling branch (a DAC switch and a transfer switch in series with 0.8 pF) was still
       settling at the enable, so the short ramp at ss_cold crossed 0.11 ns after it and ended 321 mV
       past zero
     - serious
     - int1's transfer, DAC and clear switches are tgate_wide, four times tgate's width, which puts
       the branch's time constant near 2.3 ns at ss_cold. int2's branch already had about that and is
       unchanged
     - integrator cross_ns and inl_pct at the four corners in both modes (run U): the shortest ramp
       crosses 8.50 ns after the enable at ss_cold, 8 MHz, and at least 12.7 ns at the other corners
       at 8 MHz and 41 ns at 2 MHz. transfer_inl is met at every corner in both modes, worst 0.0986%
       at ss_cold, 8 MHz (41.0% in run J). The "faster than K1 answers" reason of the pending list
       was this fault
   * - D2
     - The level-shifter senses vxn alone, so the current at the crossing follows the virtual
       ground's common mode and the end states spread by 10 mV over the ramps
     - serious
     - the balanced mirror of C8 (MP1 and MP2 W 10.5, L 0.35) is landed. Sensing the difference is
       not done: a capacitor network onto one gate can only add vxp with a positive weight, so it
       needs an inverting stage or a second charging pair, a change of the architecture
     - integrator cm_end_mv at every corner (run U): at most 9.8 mV (57.3 mV at ss_cold, 8 MHz in
       run J). The crossing common mode spans 0.875 to 0.887 V at tt, 8 MHz, against 0.906 to
       0.943 V in the review (run W). The spread over ramps remains in dac_mid_mv (open, listed in
       the pending list)
   * - D3
     - At the enable the charging drains sat at the rails and the virtual ground jumped 140 to
       167 mV in 0.1 ns
     - serious
     - chg parks Mvcn1's and MP2's drains at VREFP and VREFN during the preset, and xfer_ctl's new
       gate enable holds vg at Mth's node until the enable, in the order ge, le, ce (Design failures,
       "Holding the charging gates cost the ramp its head start")
     - integrator vx_jump_mv, the largest move of the virtual ground in the first nanosecond after the
       enable on the ramp that starts nearest its crossing (run U): 57 to 105 mV over the corners,
       72 to 74 mV at tt. What remains is mostly the charge that the level-shifter draws from vxn as
       it connects. dac_mid_mv is met at tt, 2 MHz (0.38 mV) and ff_cold, 2 MHz (0.13 mV) and missed
       elsewhere, 0.72 mV at tt, 8 MHz and 25.0 mV at ss_cold, 8 MHz, after three recorded repairs
       (open)
   * - D4
     - K1's small decision-stage pfets behind a preamplifier gain near 1 gave an offset sigma of
       12.5 to 14.5 mV
     - serious
     - 50 um2 input pair, standard-threshold loads at L 1 for a gain near 3, decision-stage pfets at
       L 0.5, K1's nodes wired locally, charge balance recentred (Design failures, "K1's offset came
       from its loads")
     - int_offset over 30 seeds at tt, from a settled reset (run BB): 16.8 mV on the schematic and
       19.1 mV on the extracted core (met)
   * - D5
     - The whole modulator takes about 3,500 Newton iterations a clock, and CI 94 minutes
     - serious
     - make cost prints iterations and timepoints a clock. clkgen was found not to be the cost
       (Design failures, "The clock generator was not the whole modulator's cost") and is unchanged.
       KLU is set in the whole-modulator decks, where it takes about a quarter off the time of an
       iteration, and not in the single-integrator benches, where it was three to seven times slower
     - make cost at tt (run U): 3,700 iterations a clock at 8 MHz and 3,839 at 2 MHz with the
       repaired integrators, against the aim of 1,750 (open); with ideal phase sources in place of
       clkgen, 3,470 (run Z). Run K (.ci/run on a clean clone, KLU in the whole-modulator decks) took
       91.6 minutes and 655.6 CPU-minutes, against 94.1 and 673 in run J, with the mod_dc runs at 63
       to 71 minutes each (open). Looser tolerances (run AA) take the cost bench to 1,740 (chgtol
       1e-14, trtol 7) and 1,017 (ngspice's defaults) iterations a clock, but move inl_pct at tt,
       8 MHz from 0.085% to 0.27 to 1.86% because one step spans K1's slow decision (Design failures,
       "A long step spans K1's decision at looser tolerances"), so they are not used. Run AG took
       91.3 minutes and 639.3 CPU-minutes (open)

Findings after the drawn core
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by, result so far
   * - E1
     - Whole modulator with the drawn core at ss_hot, 2 MHz and +0.8 FS, RST_N released 1.6 clocks
       after start: with the CMFB still settling, int2's transfer ends 1.0 ns before its phase ends,
       against 40 ns
     - serious
     - RST_N must stay low for at least 16 clocks after power-up (README, Ports)
     - not covered by a bench; mod_dc reads only the bitstream and power

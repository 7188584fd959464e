Run history
===========

Every run behind a figure of the README, and the runs before it that the design failures and the
review table cite, kept with the figures that each gave. A run is named by a letter (or two) and
by the commit whose netlists it used. Figures are from the transistor schematic unless said
otherwise. Runs AN, AO, AY, AZ and the extracted halves of BA and BB are on the extracted core; none is from
the model.

Runs of the offset repair
-------------------------

- **AQ**: int_offset over 30 seeds at tt (``signoff sim``) on the netlists of ae268e5 (the circuits
  of run AP) with the post script that groups end states: -52.3 mV, each figure's sigma 12.4 to
  14.0 mV.
- **AR**: the same deck for seeds 1 to 12 with the kit's mismatch switch off inside zcd alone (scratch
  copies of run AQ's folders): every figure within 1.4 mV of the nominal deck's.
- **AS**: a stand-alone K1 deck kept outside the project (zcd with the bias block, a DC sweep for the
  trip point over 30 seeds, a 10 mV threshold shift on each device in turn, a ramp of 2, 8 and
  30 mV/ns through zero for the delay, and an AC probe for the input capacitance), at tt, ss_cold
  and ss_hot in both modes, over about 50 sizings. With K1's earlier sizing: sigma 9.3 mV, delay
  1.27 ns at 8 mV/ns and tt, 8 MHz. With the sizing kept: 3.5 mV (8 MHz) and 4.0 mV (2 MHz), 1.52 ns.
- **AT**: the integrator bench at ss_hot, 8 MHz on scratch copies of the netlists with zcd replaced by
  candidate sizings: margin_ns 10.42 ns with K1's earlier sizing, 6.58 ns with a W 144, L 0.35 input
  pair, 7.71 ns with the W 72, L 0.7 pair, and 16.9 ns with that pair and Mth at 3 uA. int_offset's
  nominal deck and 30 seeds on the same kind of copies chose the sizing and the charge balance.
- **AU**: the integrator bench at the four corners in both modes on the netlists of this repair (the
  K1 kept, Mth at 2.5 uA, int1's K1 at half bias in the slow mode, the charge balance at 11.5 and
  22 fF): margin_ns 26.5 ns at tt and 13.4 ns at ss_hot, 8 MHz, at least 120.6 ns at 2 MHz;
  inl_pct 0.257% at tt, 8 MHz, at most 0.083% at 2 MHz; stop_ns at most 0.75 ns; k1_rise_ns at most
  0.275 ns; dac_mid_mv 28.5 mV at ss_cold, 8 MHz.
- **AV**: int_offset over 30 seeds at tt on the same netlists, with the bench's reset of half a
  clock: -23.8 mV.
- **AW**: the cmfb, bias and tgate benches at the four corners on the same netlists: cmfb_settle at
  most 5 clocks, cm_error 29.8 mV at ss_cold, bias start 1.33 us at ss_cold, every row met.
- **AX**: mod_dc at tt in both modes cut to 24 clocks a level (``--at level=24``), for the power alone,
  read from the record: 1.29 mW at 8 MHz and 0.59 mW at 2 MHz.
- **AY**: int_offset over 30 seeds at tt on the extracted core (``signoff sim
  signoff/cbsc_core.toml``) with the first layout of the new K1 and the shielded virtual-ground
  tracks, with the bench's reset of half a clock: 36.3 mV.
- **AZ**: the same on the second layout, with K1's nodes on local rows: 30.8 mV, one seed's first
  group read 24 mV at 8 MHz from the start-up.
- **BA**: int_offset over 30 seeds at tt with RST_N held for 16 clocks, on the schematic and on the
  extracted core of run AZ: 20.8 mV and 25.6 mV, the extracted figures 3.5 to 6 mV above the
  schematic's.
- **BB**: the same with the charge balance recentred (CDA the smallest plate, CDB 26 fF): 16.8 mV on
  the schematic and 19.1 mV on the extracted core, with the nominal deck's figures on the schematic
  between -0.93 and +1.94 mV.
- **BC**: the int_offset part of ``make steps`` on the netlists of 669b456: at 8 MHz the three
  figures read 0.164, -0.927 and 1.938 mV without a step limit and 0.027, -0.916 and 1.773 mV with a
  0.05 ns limit; the limited run's 2 MHz part stopped at 10 us on "timestep too small" (6.25e-23 s),
  where a clock edge and a corner of the reset waveform meet. The deck without a limit took 78,102
  and 80,051 Newton iterations in its two parts (28 clocks each).
- **BD**: ``.ci/run`` on a clean clone of 669b456 on this machine's 8 cores with HOME unset and
  nothing else running: 51.2 minutes and 355.5 CPU-minutes. ``SIGNOFF FAIL`` for the whole modulator
  on transfer_stop alone (104.2 ns at ss_cold, 2 MHz, a crossing of k1 at p2's start taken for K1's
  decision; 0.69 ns with the corrected post script on the same record) and ``SIGNOFF OPEN`` for the
  drawn core, both planted faults caught. Its figures are in the README.

Runs of the charge balance and the drawn core
---------------------------------------------

- **AP**: ``.ci/run`` on a clean clone of 51d6c10 on this machine's 8 cores, with HOME unset: 109.1
  minutes and 730.0 CPU-minutes; ``SIGNOFF FAIL`` for the whole modulator on one item, the pending
  row of the offset row, which met its limit (3.88 mV, 3 sigma of 30 seeds), and ``SIGNOFF OPEN`` for
  the drawn core. For its last 10 minutes a fault check of another clone (``signoff run --only
  faults``) shared the machine. Its figures are in the README.
- **AI**: int_offset's nominal deck (``signoff sim ... int_offset --samples 0``) at the four corners,
  on the netlists of b3da466 (the circuits of run K, unchanged in 1f3be32) and of 76dad36 (the charge balance on vxp), four
  runs at once beside other runs. Worst figure over the two modes and three input common modes:

  .. list-table::
     :header-rows: 1

     * - Corner
       - run K circuits, 8 MHz
       - run K circuits, 2 MHz
       - 76dad36, 8 MHz
       - 76dad36, 2 MHz
     * - tt
       - -17.96 mV
       - -7.33 mV
       - -2.49 mV
       - -3.12 mV
     * - ss_cold
       - -24.10 mV
       - -3.93 mV
       - -6.66 mV
       - +3.89 mV
     * - ff_cold
       - -16.55 mV
       - -6.61 mV
       - +2.30 mV
       - -2.78 mV
     * - ss_hot
       - -20.15 mV
       - -8.08 mV
       - -3.77 mV
       - -3.07 mV

- **AJ**: ``make loop``'s simulation on the netlists of 76dad36, two runs at a time beside other
  runs (see Loop check).
- **AK**: int_offset over 30 seeds at tt on the netlists of 76dad36: offset -53.0 mV (3 sigma of each
  seed's worst figure), sigma 12.5 to 14.1 mV in each mode and input common mode, against -70.0 mV
  in run K.
- **AL**: the integrator bench of 1f3be32 at the four corners in both modes on the netlists of
  76dad36. Against run K: margin_ns 30.1 ns (31.2) at tt, 8 MHz and 18.4 ns (19.95) at ss_hot,
  8 MHz; inl_pct at most 0.0983% (ss_hot, 2 MHz) against 0.0986% (ss_cold, 8 MHz); dac_mid_mv
  0.46 mV (0.72) at tt, 8 MHz, 22.9 mV (25.0) at ss_cold, 8 MHz, 6.16 mV (6.29) at ss_hot, 8 MHz
  and 3.44 mV (3.98) at ff_cold, 8 MHz.
- **AM**: the loop-state integrator, cmfb and bias benches of bba2a03 on the netlists of 1f3be32
  (the circuits of run K): each at the four corners in both modes where it has them, the commands of
  ``make steps`` for them at tt, and by hand on scratch copies of the netlists the same benches with
  the part each guards removed, beside eight to ten other runs.
- **AN**: ``signoff run signoff/cbsc_core.toml`` and the integrator bench of 1f3be32 at tt on the
  extracted core of d760306 (before the charge-balance devices): DRC and LVS clean, 1,257 fF of
  wiring, 18,961 um2; margin_ns 17.7 ns (8 MHz) and 117.8 ns (2 MHz) at tt against 31.2 and 153.9 ns
  on the schematic, 13.70 ns at ss_cold, 8 MHz; inl_pct 0.137% and 0.121% at tt; stop_ns 1.05 and
  1.12 ns; k1_rise_ns 0.32 and 0.59 ns.
- **AO**: the integrator bench of bba2a03 on the extracted core of dd63987 with the charge-balance
  devices drawn (19,669 um2), at the four corners in both modes, eight runs at once beside four
  others; five of the eight ended before the rest were stopped. margin_ns 5.1 ns at tt, 4.0 ns at
  ss_cold and 21.7 ns at ff_cold, 8 MHz, and -0.59 ns at ss_hot, 8 MHz, where 20 of 42 transfers
  crossed; 73.8 ns at ss_cold, 2 MHz. k1_rise_ns 0.37 ns at tt and 0.84 ns at ss_cold, 2 MHz.

Runs of the corner-work repairs
-------------------------------

These runs made the repairs of the review of the corner work (settled sampling branch, balanced
mirror, held charging gates, K1's sizing, the cost of a clock). All are on the transistor schematic.

- **AA**: the cost bench and the integrator bench at tt on the netlists of c8b38a6 (unchanged in
  38a755d), each deck run by hand from a copy of its ``signoff sim`` folder with one option changed,
  up to twelve runs at once (see Tolerances tried for the cost below).
- **AB**: ``make crossings`` on the netlists of c8b38a6 (see Crossings).
- **AC**: the integrator bench of run K at ss_cold, tt and ss_hot, 8 MHz, run by hand from copies of
  run K's folders with the middle level's DAC switches doubled (a second tgate_wide beside each),
  and again with all six DAC switches doubled (see the pending list under dac_mid).
- **AD**: the commands of ``make steps`` on the netlists of c8b38a6, with int_offset's part added,
  each part run by its own command beside other runs rather than by the target in one go (see the
  README's simulation settings).
- **AE**: ``make mismatch`` on the netlists of c8b38a6 (see Mismatch of the whole modulator).
- **AF**: ``make loop`` on the netlists of c8b38a6, four runs at once beside other runs (see Loop
  check).
- **AH**: ``make loop_steps`` on the netlists of c8b38a6 (see Loop check).
- **AG**: ``.ci/run`` on a clean clone of b3da466 (the circuits of run K with the records of runs
  AA to AH) on this machine's 8 cores, with HOME unset and nothing else running: ``SIGNOFF OPEN``
  with run K's figures and verdicts, 91.3 minutes of wall time and 639.3 CPU-minutes, mod_dc 59 to
  68 minutes a run.
- **K**: ``.ci/run`` on a clean clone of c8b38a6 on this machine's 8 cores, with HOME unset and
  nothing else running. Its figures and time are in the README.
- **U**: ``signoff sim`` runs on the netlists of c8b38a6: the
  integrator bench at the four corners in both modes, four runs at once, and the cost bench at tt in
  both modes and at ss_hot and ff_cold at 8 MHz, with KLU.
- **UB**: the same circuits with the K1 of run Y: the integrator bench at tt and ss_cold in both
  modes (inl_pct 0.096% and 0.107% at tt, 0.126% and 0.118% at ss_cold, 8 and 2 MHz), the cmfb
  bench at tt (10 clocks, 21.2 mV) and the cost bench at tt (3,797 and 3,940 Newton iterations a
  clock at 8 and 2 MHz, default solver). K1's larger delay breaks transfer_inl at ss_cold.
- **V**: a third K1 sizing on the same circuits (input pair W 56, L 0.35, decision-stage pfets and
  buffer at their earlier sizes, long diode loads kept): inl_pct 0.092% and 0.096% at tt, 0.114% and
  0.104% at ss_cold (8 and 2 MHz), and int_offset over 30 seeds at tt -53.2 mV, sigma 7.3 to
  8.5 mV.
- **W**: the integrator bench at the four corners in both modes on the transfer repairs alone
  (aeb2764 at 8 MHz, 1697c1b at 2 MHz), and ``make steps``' integrator part at tt on 1697c1b. The
  planted level-shifter fault on a patched copy of 1697c1b took margin_ns at tt, 8 MHz to
  -0.17 ns, with 1 of 42 transfers crossing.
- **Y**: K1 with a 28 um2 input pair, three times the current and long diode loads (e2fc078):
  int_offset over 30 seeds at tt, -45.5 mV (sigma 6.3 to 7.3 mV), its nominal deck (-11.7 mV at 8 MHz
  and -24.2 mV at 2 MHz, both at VCM), the same deck over 6 seeds with mismatch on zcd alone
  (scratch copies of the netlists with the kit's mismatch switch set in zcd only), and the integrator
  bench at tt and ss_cold.
- **Z**: the cost runs on main's circuits (23cab03): ``make cost`` (3,512 and 3,345 Newton iterations
  a clock at 8 and 2 MHz), the same with KLU (3,530 and 3,387, about a quarter less time an
  iteration), the cost deck with ideal phase sources in place of clkgen (3,470), the clkgen bench
  alone at tt and ss_cold (1,592 and 1,686 iterations a clock, non-overlap 1.64 and 2.15 ns), three
  clkgen redesigns, and mod_dc at tt with KLU (8 MHz: 0.39%, -6.25 mV, 0.934 mW, the figures of
  run J; 2 MHz: error_pct 0.39% against 0.00%, one code of 128).

Tolerances tried for the cost
-----------------------------

Run AA changed one setting at a time in the decks of ``signoff sim`` (cost bench, 18 clocks at tt and
8 MHz; integrator bench at tt). Newton iterations count the effort; the time of an iteration varied
with the load, up to twelve runs sharing 8 cores.

.. list-table::
   :header-rows: 1

   * - Setting
     - Cost bench, Newton iterations (a clock)
     - Accepted / rejected timepoints
     - Integrator, 8 MHz: inl_pct, dac_mid_mv, k1_rise_ns
   * - configuration (gear, chgtol 1e-15, trtol 3)
     - 66,943 (3,719)
     - 12,127 / 5,238
     - 0.085, 0.72, 0.12
   * - trtol 7
     - 51,930 (2,885)
     - 8,001 / 3,421
     - 0.271, 0.27, 0.31 (2 MHz: 0.478, 2.34, 1.26)
   * - chgtol 1e-14
     - 40,820 (2,268)
     - 5,839 / 2,308
     - 1.372, 0.54, 0.63
   * - method trap
     - 46,305 (2,573)
     - 7,362 / 3,289
     - 1.138, 6.26, 1.77
   * - chgtol 1e-14 and trtol 7
     - 31,316 (1,740)
     - 3,633 / 1,373
     - 1.863, 11.41, 1.18
   * - chgtol 1e-14 and trap
     - 27,450 (1,525)
     - 3,389 / 1,353
     - not run
   * - ngspice's defaults (trap, trtol 7, chgtol 1e-14)
     - 18,297 (1,017)
     - 2,155 / 687
     - not run
   * - bypass off
     - 66,743 (3,708)
     - 12,132 / 5,168
     - not run
   * - default sparse solver in place of KLU
     - 66,581 (3,699)
     - 12,122 / 5,240
     - not run

Bypass and KLU leave the iterations as they are and shorten each one (188 s and 183 s of ngspice time
against 140 s for the same deck in the same batch). Every looser tolerance moves the integrator's
figures past their limits; the cause is in the design failures ("A long step spans K1's decision at
looser tolerances"). With chgtol 1e-14 and trtol 7, 20 fF on K1's output and on ce gave inl_pct
2.07%, 20 fF on the two nodes before K1's output 0.94%, and 20 fF on those, hold, le and K1's decision
nodes 0.22% with offset_mv at 119 mV; 10 fF on K1's decision nodes at the configuration's settings
gave 0.107%, 0.17 mV and offset_mv 40.4 against 31.2 mV. The configuration's settings stay.

Runs up to J
------------

All figures are from the transistor schematic, none from an extracted layout or the model. Runs:

- **J**: ``.ci/run`` on a clean clone of 09ffed4 on this machine's 8 cores, with HOME unset and
  nothing else running, which ends in ``signoff run signoff/dsm.toml``. Every row ran at its own
  corners (tt, ss_hot, ss_cold and ff_cold, in both modes where the row has them), and the offset
  row with its 30 fixed seeds at tt. The figures are read from the run's records and report. **P**
  is ``signoff sim signoff/dsm.toml int_offset --corner tt --samples 0`` on the same netlists.
- **G**: the same on 09f7485, before the strobe and operating-point repairs, with **F** its
  int_offset at samples 0.
- **S**: the integrator bench at tt without a step limit and with 0.05 ns, as ``make steps`` runs it
  (see Settings and cost up to run J), on the netlists of 09f7485.
- **Q**: ``make loop`` on the netlists of 09ffed4, and **L** the same on those of 09f7485 (see Loop
  check). **R**: the loop bench with a 0.05 ns step limit against run Q (see Settings and cost up to
  run J).
- **X**: the simulations of ``make crossings`` on the netlists of 09ffed4 (see Crossings). **MM**: the simulation of ``make
  mismatch`` on them (see Mismatch of the whole modulator).
- **H**: ``.ci/run`` on a clean clone of 70c0b9e, which balanced the charging mirror, set x = 1.65 at
  8 MHz and took CX off t1 in the slow mode, on this machine's 8 cores with nothing else running. It
  ended SIGNOFF FAIL after 115.9 minutes and 819 CPU-minutes, because mod_dc at ff_cold, 8 MHz ran
  past its 100-minute time-out, and those repairs were taken back (see Repairs tried). **T** is
  ``signoff sim signoff/dsm.toml int_offset --corner tt --samples 0`` on the netlists of run H.
- **N**: ``make sine`` on netlists older than the present clock generator and K1 (before f5914f4).
  The sine has not been run since.
- **M** and **C**: runs on the previous K1, with xfer_ctl's set-reset latch and trtol = 1. M ran the
  eight mod_dc decks of a CI run of d184b20 to their end on this machine's 8 cores at once; C is
  the CI service's ``.ci/run`` of 98b881a, 75 minutes. They are kept only for the comparisons below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt, 8 MHz
     - tt, 2 MHz
     - Worst corner
     - Run
   * - Transfer margin (margin_ns)
     - >= 10 ns (8 MHz), >= 40 ns (2 MHz)
     - 27.1 ns
     - 196.0 ns
     - 10.24 ns at ss_hot, 8 MHz (met by 0.24 ns); 2 MHz at least 172.4 ns
     - J
   * - Transfer nonlinearity (inl_pct, input-referred)
     - <= 0.1%
     - 0.162% (missed)
     - 0.092%
     - 41.0% at ss_cold, 8 MHz, and 8.96% at ss_hot (missed); ff_cold 0.105% and 0.065%
     - J
   * - K1 edge to current off and S open (stop_ns)
     - <= 3 ns
     - 0.54 ns
     - 0.55 ns
     - 0.74 ns at ss_hot
     - J
   * - K1 rise, 10 to 90% (k1_rise_ns)
     - 0.3 ns at ss_cold (aim)
     - 0.168 ns
     - 0.201 ns
     - 0.225 ns at ss_hot, 2 MHz
     - J
   * - DAC middle-level error (dac_mid_mv, input-referred)
     - budget 0.5 mV
     - 36.2 mV
     - 31.7 mV
     - 406 mV at ss_cold, 8 MHz (missed)
     - J
   * - Offset, systematic plus 3 sigma (offset_mv)
     - within +-25 mV
     - nominal -13.5 mV
     - nominal -26.1 mV
     - 30 seeds: -79.5 mV, sigma 12.5 to 14.5 mV in each mode and input common mode (missed)
     - P, J
   * - CMFB settling from 0.2 V (settle_cycles)
     - <= 16 clocks
     - 10
     - 
     - 11 at ss_hot and ss_cold
     - J
   * - Output common mode (cm_error_mv, stretch)
     - <= 30 mV
     - 15.3 mV
     - 
     - 21.6 mV at ff_cold
     - J
   * - Bias start-up (start_us)
     - <= 5 us
     - 0.037 us
     - 
     - 0.233 us at ss_cold
     - J
   * - Switch on-resistance, 0.5 to 1.3 V (ron_max_kohm)
     - <= 6 kohm
     - 2.38 kohm
     - 
     - 5.78 kohm at ss_cold
     - J
   * - Switch leakage, 1 pF over 250 ns (leak_mv)
     - <= 0.1 mV
     - 0.0002 mV
     - 
     - 0.0004 mV at ss_hot
     - J
   * - DC error, 128 clocks at -0.5, 0, +0.5 FS (error_pct)
     - <= 2% FS
     - 0.39%
     - 0.00%
     - 0.78% at ss_cold, 8 MHz, and ss_hot, 2 MHz
     - J
   * - Bitstream offset at zero input (offset_mv of mod_dc)
     - 
     - -6.25 mV
     - -12.5 mV
     - -25 mV at ss_cold, 2 MHz
     - J
   * - Power from VDD, VREFP, VREFN and VCM (power_mw)
     - <= 1.5 mW (8 MHz), <= 1.0 mW (2 MHz)
     - 0.93 mW
     - 0.32 mW
     - 
     - J
   * - Sine at -5 dBFS, 1024 clocks: fitted amplitude, SNDR of that record
     - 
     - -4.98 dBFS, 68.9 dB
     - -4.96 dBFS, 76.7 dB
     - 
     - N


The nominal offset (run P) is worst at 2 MHz and VCM, -26.1 mV, where the level-shifter's spare
capacitor still takes charge from one side (review finding C6); run F gave -25.9 mV there on the
netlists of 09f7485. Over the 30 seeds of run J the spread per mode and input common mode is 12.5
to 14.5 mV, against 9.2 to 10.7 mV in run G, and the 3-sigma figure -79.5 mV against -72.7 mV. The
clock generator is the only change in the int_offset deck, whose strobe output drives nothing
there; why the seeds spread wider has not been traced.

The modulator converts DC on transistors at every corner in both modes (run J), and a sine at tt in
both modes on older netlists (run N). The SNDR of a 1024-clock record is not the specification's
figure, which comes from the model's 16384-point spectra. The spectra of run N are
``doc/sine_8m.png`` and ``doc/sine_2m.png``.

Power at tt rose with the K1 and xfer_ctl of 09f7485, from 0.80 to 0.94 mW at 8 MHz and from 0.27
to 0.32 mW at 2 MHz (run M against run G), and stays so in run J. Where the extra current flows has
not been traced yet. Both stay within their rows.

In run J, as in run G, 11 of the 23 items passed: transfer_margin_8m, transfer_margin_2m,
transfer_stop, cmfb_settle, bias_startup, dc_error (every corner, both modes), dc_error_tt,
power_8m, power_2m, tgate_ron and tgate_leak. transfer_inl and offset missed with the figures above,
and the rows of the model, dsm_ctrl and its flow have nothing to run yet, all of them listed in
``signoff/pending``, so it ended ``SIGNOFF OPEN``. signoff noted that the operating points of the
integrator bench and of mod_dc converged only by ngspice's transient fallback. For the integrator
bench the note came with xfer_ctl's hold node, which has no path to a supply at DC while the preset
is off, and which the bench's ten warm-up clocks precharge before any measured transfer. For mod_dc
it is new: with gmin stepping off, source stepping fails at tt and ss_hot and ngspice's transient
operating point takes over, which starts every run from clkgen at its rails (Design failures,
"False operating point at ff_cold").

Repairs tried
~~~~~~~~~~~~~

Run H tried three repairs together (Design failures, "Mirror gate lagged the falling current",
"Spare capacitor takes charge from Vinx in the slow mode" and "Repaired circuit overran the
whole-modulator time-out"). Its figures against run G's on the circuit it started from (09f7485):

.. list-table::
   :header-rows: 1

   * - Figure
     - Run G (09f7485)
     - Run H (repairs tried)
   * - inl_pct, tt, 8 and 2 MHz
     - 0.167%, 0.0999%
     - 0.117%, 0.081%
   * - inl_pct, ss_hot, 8 and 2 MHz
     - 8.86%, 2.68%
     - 7.74%, 0.135%
   * - inl_pct, ss_cold, 8 and 2 MHz
     - 41.0%, 19.0%
     - 26.0%, 10.9%
   * - inl_pct, ff_cold, 8 and 2 MHz
     - 0.107%, 0.067%
     - 0.094%, 0.069%
   * - margin_ns, worst at 8 MHz
     - 10.29 ns (ss_hot)
     - 11.79 ns (ss_hot)
   * - cm_error_mv, worst corner
     - 22.0 mV
     - 7.9 mV
   * - dac_mid_mv, tt, 8 MHz
     - 35.5 mV
     - 42.0 mV
   * - int_offset nominal at VCM, 2 and 8 MHz
     - -25.9, -13.6 mV (run F)
     - -3.6, -25.0 mV (run T)
   * - offset, 3 sigma of 30 seeds
     - -72.7 mV
     - -72.6 mV
   * - dc_error, worst
     - 0.78%
     - 0.78% (seven runs; ff_cold, 8 MHz gave none)
   * - power at tt, 8 and 2 MHz
     - 0.94, 0.32 mW
     - 0.93, 0.32 mW
   * - mod_dc runs
     - 78 to 89 minutes
     - 84 to 96 minutes, and one past 100


The repairs lower the nonlinearity and the common-mode error and bring the slow mode's nominal
offset to -3.6 mV, while the fast mode's grows to -25.0 mV and the DAC middle level worsens. They
cost 5 to 10% more a clock in the whole modulator, and CI cannot hold that until C4's cost work is
done.

``signoff/pending`` lists every open row with its best figure and every part not built yet. CI prints
it before ``signoff run``.

Loop check
----------

Run **AJ** is ``make loop``'s simulation on the netlists of 76dad36, with the charge balance on vxp,
two runs at a time beside other runs, with the same reading as run AF below:

.. list-table::
   :header-rows: 1

   * - Mode, input
     - int1: largest, mean one-step error
     - int2: largest, mean
     - Newton iterations
     - ngspice time
   * - 8 MHz, u = 0
     - 6.7 mV, +0.2 mV
     - 2.0 mV, -0.4 mV
     - 239,318
     - 698 s
   * - 8 MHz, u = 0.4 V
     - 4.3 mV, +0.5 mV
     - 2.1 mV, -0.6 mV
     - 243,191
     - 721 s
   * - 2 MHz, u = 0
     - 9.3 mV, +0.9 mV
     - 10.8 mV, +3.1 mV
     - 247,977
     - 801 s
   * - 2 MHz, u = 0.4 V
     - 12.9 mV, +1.2 mV
     - 10.9 mV, +3.0 mV
     - 247,952
     - 787 s

At 8 MHz int2's constant loss of run AF is gone and int2 meets its 5 mV aim. At 2 MHz int2's largest
errors are in the first 15 clocks after reset (10.8 mV at clock 6, falling to 2.2 to 2.5 mV by clock
21), while the virtual ground's common mode settles after the large first steps (int1 read 216 mV at
clock 2 with u = 0). int1's error follows the
code (-5.5 mV at v = +1 and +7.1 mV at v = -1 at u = 0), as in run Q.

Run **AF** is ``make loop`` on the netlists of c8b38a6, the circuits of run K, with the same reading
as run Q below:

.. list-table::
   :header-rows: 1

   * - Mode, input
     - int1: largest, mean one-step error
     - int2: largest, mean
     - Newton iterations
     - ngspice time
   * - 8 MHz, u = 0
     - 9.9 mV, -3.6 mV
     - 18.2 mV, -16.7 mV
     - 242,056
     - 822 s
   * - 8 MHz, u = 0.4 V
     - 6.8 mV, -3.2 mV
     - 17.8 mV, -16.7 mV
     - 245,050
     - 871 s
   * - 2 MHz, u = 0
     - 7.9 mV, +0.0 mV
     - 2.6 mV, -2.0 mV
     - 244,885
     - 880 s
   * - 2 MHz, u = 0.4 V
     - 4.1 mV, +0.4 mV
     - 3.1 mV, -2.4 mV
     - 248,060
     - 870 s

Against run Q, int1's largest error fell in every case and int2 meets its 5 mV aim at 2 MHz. At
8 MHz int2 now loses a nearly constant 16.7 mV a clock, where run Q had +4.8 mV. The cause is not
traced. int2 shares cbsc_core with int1, so the corner-work repairs changed int2 as well, and the
integrator bench measures int1 alone. A constant error of int2 acts as an offset at int2, which the first
integrator's gain divides when referred to the input, and mod_dc's figures of run K are met. int1
still misses its 3 mV aim.

Run **AH** is ``make loop_steps`` on the same netlists: the loop bench at tt, 8 MHz and 0.4 V with
no step limit and with a 0.05 ns limit. The one-step figures agree within 0.56 mV (int1 largest
6.76 and 6.19 mV, mean -3.21 and -2.69 mV; int2 largest 17.75 and 17.75 mV, mean -16.75 and
-16.56 mV). The first code that differs is at clock 16, with the states before it within 7.6 mV
(int1) and 13.6 mV (int2), since int2 sums int1's differences. The fine run took 607,563 Newton
iterations and 186,424 accepted timepoints against 245,050 and 44,322.

Run **Q** is ``make loop`` on the netlists of 09ffed4: the whole modulator from reset for 64 clocks at
tt, in both modes, at u = 0 and 0.4 V, the four runs at once on this machine's 8 cores.
``benches/loop.py`` reads int1's state from int2's sampling capacitor late in phase 2, int2's output
late in phase 1 and the code late in phase 2, and sets each state against the loop equations applied
to the measured values of the clock before, with c1 = c2 = 0.25, f2 = 1/16 and Vr = 0.8 V. The first
two clocks after reset are left out, and 60 are checked.

.. list-table::
   :header-rows: 1

   * - Mode, input
     - int1: largest, mean one-step error
     - int2: largest, mean
     - Codes +1 / 0 / -1
     - Newton iterations
     - ngspice time
   * - 8 MHz, u = 0
     - 12.6 mV, -1.5 mV
     - 10.7 mV, +4.7 mV
     - 12 / 35 / 13
     - 232,400
     - 601 s
   * - 8 MHz, u = 0.4 V
     - 9.6 mV, -1.2 mV
     - 6.0 mV, +4.8 mV
     - 38 / 14 / 8
     - 235,052
     - 616 s
   * - 2 MHz, u = 0
     - 14.0 mV, -3.4 mV
     - 21.9 mV, -7.2 mV
     - 13 / 33 / 14
     - 223,005
     - 586 s
   * - 2 MHz, u = 0.4 V
     - 7.5 mV, -3.2 mV
     - 15.0 mV, -7.9 mV
     - 34 / 22 / 4
     - 223,066
     - 586 s


The aims, 3 mV for int1 and 5 mV for int2 against the quantizer's 25 mV thresholds, are missed.
Int1's error follows the code: at 8 MHz and u = 0.4 V it averages -4.7 mV in the clocks with
v = +1, +2.5 mV with v = 0 and +9.3 mV with v = -1 (at u = 0: -9.2, -1.3 and +5.0 mV), about 3.5%
of the 200 mV DAC step for each level. That is the overshoot's dependence on the length of the ramp
(review finding C5) seen in the loop. Int2 is off by about +5 mV in every clock at 8 MHz and by
about -7.5 mV at 2 MHz. At u = 0 the equations from reset give 0 in every clock, while 25 of the 60
codes at 8 MHz and 27 at 2 MHz are +1 or -1: the loop works off the integrators' per-clock errors.

Run **L**, the same check on the netlists of 09f7485, gave int1 10.5 to 12.6 mV and int2
10.7 and 11.8 mV at 8 MHz, and at 2 MHz int2 was off by 41 to 58 mV in 3 of 120 clocks: in each, the
quantizer's code had changed in the first nanoseconds after the next CLK rise, so int2 took another
level than the bitstream shows. Counting every clock whose code changes in phase 1, run L has 3 at u
= 0 and 1 at u = 0.4 V (2 MHz) and run Q none in its 248 clocks; the strobe repair is in Design
failures, "Quantizer latch flipped at the CLK edge in the slow mode". Run L took 760 to 821 s and
222,664 to 233,105 Newton iterations a run, so the repair costs less than 1% more iterations.

Crossings
---------

Run **AB** is ``make crossings`` on the netlists of c8b38a6, the circuits of run K, with up to three
runs at once beside other runs. Run X below was the same on the circuits before the corner-work
repairs.

.. list-table::
   :header-rows: 1

   * - Bench, figure (row)
     - ff_hot_low: ff, 1.7 V, 85 C, low R and C
     - ss_cold_low_rc: ss, 1.7 V, -40 C, low R and C
     - ff_cold_high_rc: ff, 1.9 V, -40 C, high R and C
   * - tgate ron_max_kohm (tgate_ron, <= 6)
     - 2.16
     - 5.78
     - 1.61
   * - tgate leak_mv (tgate_leak, <= 0.1)
     - 0.0047
     - 0.0002
     - 0.0002
   * - bias start_us (bias_startup, <= 5)
     - 0.056
     - 0.226
     - 0.124
   * - cmfb settle_cycles (cmfb_settle, <= 16)
     - 10
     - 10
     - 10
   * - cmfb cm_error_mv (cm_error, <= 30)
     - 9.1
     - 28.5
     - 22.8
   * - integrator margin_ns, 8 / 2 MHz (>= 10 / 40)
     - 30.4 / 161.8
     - 35.9 / 167.0
     - 34.2 / 147.3
   * - integrator inl_pct, 8 / 2 MHz (transfer_inl, <= 0.1)
     - 0.102 / 0.079 (missed at 8 MHz)
     - 0.118 / 0.107 (missed)
     - 0.069 / 0.080
   * - integrator stop_ns, 8 / 2 MHz (transfer_stop, <= 3)
     - 0.55 / 0.58
     - 0.65 / 0.68
     - 0.41 / 0.45
   * - integrator dac_mid_mv, 8 / 2 MHz (dac_mid, <= 0.5)
     - 0.04 / 1.02
     - 30.4 / 5.80
     - 4.03 / 0.16
   * - integrator cross_ns, 8 / 2 MHz
     - 13.6 / 49.2
     - 6.33 / 25.9
     - 12.3 / 67.3
   * - loop, 8 MHz, 0.4 V: largest one-step error of int1 / int2
     - 10.5 / 29.2 mV
     - 9.6 / 38.1 mV
     - 5.7 / 16.1 mV

Every row met at the four corners in run K is met at the crossings except transfer_inl, which
misses at ss_cold_low_rc in both modes (0.118% and 0.107%) and by 0.002% at ff_hot_low, 8 MHz, where
the four corners hold it with 0.0986% at worst. The shortest ramp crosses 6.33 ns after the enable
at ss_cold_low_rc, 8 MHz, against 8.50 ns at ss_cold. dac_mid misses as it does at the corners,
most at ss_cold_low_rc (30.4 mV). The loop still converts at every crossing, with int1's one-step
error at most 10.5 mV, but int2's now reads -13.7 to -31.9 mV on average against the loop
equations, where run X had at most 10.5 mV. The loop runs took 566 to 682 s of ngspice time.

Run **X** is the four signoff sim commands of ``make crossings``, run one by one on the netlists of
09ffed4 (the switch and bias benches, which hold no clkgen, before clkgen's last change): each
block's shortest bench once at the crossings of corners that the specification's ranges allow and
its four corners leave out, defined in ``signoff/crossings.toml`` (ss at -40 C and 1.7 V is ss_cold,
which CI runs). The loop bench stands in for the quantizer and clkgen, at 8 MHz and u = 0.4 V. These
runs are outside CI; the rows named are the specification's, printed by signoff sim.

.. list-table::
   :header-rows: 1

   * - Bench, figure (row)
     - ff_hot_low: ff, 1.7 V, 85 C, low R and C
     - ss_cold_low_rc: ss, 1.7 V, -40 C, low R and C
     - ff_cold_high_rc: ff, 1.9 V, -40 C, high R and C
   * - tgate ron_max_kohm (tgate_ron, <= 6)
     - 2.16
     - 5.78
     - 1.61
   * - tgate leak_mv (tgate_leak, <= 0.1)
     - 0.0047
     - 0.0002
     - 0.0002
   * - bias start_us (bias_startup, <= 5)
     - 0.056
     - 0.226
     - 0.124
   * - bias ik_ua
     - 26.0
     - 19.4
     - 14.1
   * - cmfb settle_cycles (cmfb_settle, <= 16)
     - 11
     - 14
     - 10
   * - cmfb cm_error_mv (cm_error, <= 30)
     - 22.1
     - 16.3
     - 18.5
   * - integrator margin_ns, 8 / 2 MHz (>= 10 / 40)
     - 28.1 / 200.8
     - 36.5 / 208.8
     - 29.7 / 193.4
   * - integrator inl_pct, 8 / 2 MHz (transfer_inl, <= 0.1)
     - 0.129 / 0.092 (missed at 8 MHz)
     - 34.0 / 19.8 (missed)
     - 0.097 / 0.055
   * - integrator stop_ns, 8 / 2 MHz (transfer_stop, <= 3)
     - 0.56 / 0.56
     - 0.67 / 0.67
     - 0.42 / 0.43
   * - integrator dac_mid_mv, 8 / 2 MHz (budget 0.5)
     - 21.5 / 19.0
     - 489 / 280
     - -16.2 / -4.3
   * - loop, 8 MHz, 0.4 V: largest one-step error of int1 / int2
     - 10.4 / 7.5 mV
     - 21.4 / 10.0 mV
     - 9.8 / 10.5 mV


Every row that holds at the four corners holds at the crossings. transfer_inl misses where it misses
at the corners: at ss_cold_low_rc the short transfers break down as at ss_cold (34.0% and 19.8%
against run J's 41.0% and 19.2%, listed under transfer_inl), and at ff_hot_low, 8 MHz it reads
0.129%, near tt's figure. tgate_ron at ss_cold_low_rc equals ss_cold's, 5.78 kohm. At ss_cold_low_rc
the loop still converts, with int1 off by -10.7 mV on average. The loop runs took 706 to 909 s of
ngspice time.

Mismatch of the whole modulator
-------------------------------

Run **AE** is ``make mismatch`` on the netlists of c8b38a6, the circuits of run K: mod_dc at tt and
8 MHz, the nominal deck and five fixed mismatch seeds, six runs at once beside up to six other runs
on this machine's 8 cores. The nominal run repeats run K's tt, 8 MHz run to the Newton iteration.

.. list-table::
   :header-rows: 1

   * - Sample
     - error_pct (dc_error, <= 2% FS)
     - Bitstream offset at zero input
     - power_mw (power_8m, <= 1.5)
     - Newton iterations
     - ngspice time
   * - nominal
     - 0.39%
     - -12.5 mV
     - 0.891
     - 1,510,509
     - 4,045 s
   * - seed 1
     - 0.39%
     - -6.25 mV
     - 0.834
     - 1,506,797
     - 4,004 s
   * - seed 2
     - 0.39%
     - -50.0 mV
     - 0.940
     - 1,496,863
     - 4,068 s
   * - seed 3
     - 0.78%
     - -18.75 mV
     - 0.805
     - 1,502,334
     - 4,044 s
   * - seed 4
     - 0.39%
     - -18.75 mV
     - 0.922
     - 1,500,764
     - 4,040 s
   * - seed 5
     - 0.39%
     - -31.25 mV
     - 0.937
     - 1,503,250
     - 4,031 s


Every sample meets the DC error and power rows. The bitstream offset spreads to -50.0 mV with seed
2, against -37.5 mV in run MM. The loop refers its offset to int1's input, where int1's own offset
sigma is 12 to 14 mV (run K).

Run **MM** is the simulation of ``make mismatch`` on the netlists of 09ffed4: mod_dc at tt and 8 MHz,
the nominal deck and five fixed mismatch seeds, six runs at once beside up to three other runs on
this machine's 8 cores. It was started with ``--samples 6`` and stopped once seed 5 had finished, so
its six runs are those of the target's ``--samples 5``; the target's grep was not run, and the figures
are read from each run's post log.

.. list-table::
   :header-rows: 1

   * - Sample
     - error_pct (dc_error, <= 2% FS)
     - Bitstream offset at zero input
     - power_mw (power_8m, <= 1.5)
     - Newton iterations
     - ngspice time
   * - nominal
     - 0.39%
     - -6.25 mV
     - 0.934
     - 1,454,149
     - 4,136 s
   * - seed 1
     - 0.78%
     - -6.25 mV
     - 0.874
     - 1,443,501
     - 4,173 s
   * - seed 2
     - 0.00%
     - -37.5 mV
     - 0.950
     - 1,446,640
     - 4,185 s
   * - seed 3
     - 0.00%
     - -6.25 mV
     - 0.868
     - 1,447,156
     - 4,073 s
   * - seed 4
     - 0.39%
     - -12.5 mV
     - 0.943
     - 1,451,060
     - 4,131 s
   * - seed 5
     - 0.78%
     - -25.0 mV
     - 0.977
     - 1,441,020
     - 4,218 s


Every sample meets the DC error and power rows. The DC error counts in steps of one code in 128
(0.39% of full scale), and the offset in steps of 6.25 mV. The bitstream offset spreads to -37.5 mV
with seed 2; the specification's offset row is held on the integrator alone (int_offset), and the
modulator's offset is not a row.

Settings and cost up to run J
-----------------------------

Every bench runs with ``method=gear chgtol=1e-15 trtol=3`` and one thread, set once in
``signoff/dsm.toml``. No bench limits its time step below one clock period, and the bias and switch
benches do not limit it at all. The switch bench sets tighter tolerances of its own for its leakage
figure. The default charge tolerance is larger than the charge on the smallest gates, and with it
the end states moved by up to 1.6 mV at v = 0 and 4.8 mV with a feedback level (scratch runs at
trtol = 3). The whole-modulator decks (``mod_dc``, ``loop``, ``sine``)
also set device bypass, which saved about a third of their time and moved no DC figure by more than
one code in 128 at tt (mod_dc with and without it, before the clock generator's redesign), and
``gminsteps = 0``, so that their operating point comes from source stepping or, where that fails
(tt and ss_hot in run J), from ngspice's transient operating point: ngspice's dynamic gmin stepping
gave ff_cold a false starting point (Design failures, "False operating point at ff_cold").

Until 09f7485 every bench ran at trtol = 1, because K1's latch and xfer_ctl's latch could land in
their other state within one longer step (Design failures, "Bistable decisions flipped within one
step"). With the monostable K1 and the precharged hold node, trtol = 3 ends every v = 0 transfer of
the integrator bench within 0.25 mV (8 MHz) and 0.14 mV (2 MHz) of trtol = 1 (scratch runs of the
bench's deck at tt).

Run S compares the integrator bench without a step limit with the same deck at a 0.05 ns limit (the
``integrator_fine`` deck), both at tt, through ``benches/steps.py``, as ``make steps`` does:

.. list-table::
   :header-rows: 1

   * - Mode
     - Transfers
     - Ended at K1's edge, no limit / 0.05 ns
     - Largest end-state difference, input-referred
     - margin_ns
     - inl_pct
     - dac_mid_mv
   * - 8 MHz
     - 58
     - 58 / 58
     - 3.17 mV (clock 44, u = -0.65 V, v = +1)
     - 27.13 / 26.81
     - 0.167 / 0.155
     - 35.5 / 35.3
   * - 2 MHz
     - 58
     - 58 / 58
     - 1.80 mV (clock 45, u = -0.3 V, v = +1)
     - 196.0 / 195.3
     - 0.0999 / 0.0970
     - 31.5 / 31.7


On the previous K1 at trtol = 1 the largest differences were 2.3 mV (8 MHz) and 10.5 mV (2 MHz).
The largest differences are on the transfers with a feedback level, whose ramp is short (the DAC
middle-level finding, C5). The 2 MHz inl_pct meets the 0.1% row both with and without the limit,
by 0.0001% and 0.003%. The fine runs took 670 s (8 MHz, 164,915 accepted timepoints) and 1,979 s
(2 MHz, 614,490), while other runs shared the machine. ``make steps`` also compares the cmfb and bias
benches; that part was last run on the previous K1 at trtol = 1 (cmfb: 10 clocks and 15.00 mV
without a limit against 10 clocks and 14.88 mV; bias: 0.0359 us against 0.0344 us), and not on this
commit. int_offset, mod_dc and sine have no such comparison yet.

Run **R** ran the loop bench at tt, 8 MHz and 0.4 V with a 0.05 ns step limit (the ``loop_fine``
deck) and compared it with run Q's matching run through ``benches/steps.py loop``, which is what
``make loop_steps`` does (the target itself was not run). The loop is a chain of integrators, so the
two records follow each other only until a state difference meets a quantizer threshold:

.. list-table::
   :header-rows: 1

   * - Figure
     - No limit (run Q)
     - 0.05 ns (run R)
   * - int1 one-step error, largest / mean
     - 9.57 / -1.19 mV
     - 10.00 / -0.82 mV
   * - int2 one-step error, largest / mean
     - 6.05 / 4.80 mV
     - 6.39 / 4.37 mV
   * - states before the first code that differs
     - 
     - within 3.2 mV (int1) and 3.0 mV (int2)
   * - first code that differs
     - 
     - clock 9, where int2 reads 19.5 and 23.6 mV, near the 25 mV threshold
   * - accepted timepoints, Newton iterations, ngspice time
     - 41,671, 235,052, 616 s
     - 183,908, 584,491, 1,614 s


The per-clock figures agree within 0.45 mV, well inside the one-step errors themselves; mod_dc,
whose figures are 128-clock means, has not been compared this way.

The table gives ngspice's effort from each deck's ``rusage`` in run J (run Q for the loop bench), at
tt, with one thread. Run J ran up to 8 benches at once on 8 cores, run Q four.

.. list-table::
   :header-rows: 1

   * - Bench
     - Clocks
     - Accepted timepoints
     - Rejected
     - Newton iterations
     - Timepoints a clock
     - ngspice time
   * - integrator, 8 MHz
     - 60
     - 35,759
     - 13,011
     - 185,591
     - 596
     - 292 s
   * - integrator, 2 MHz
     - 60
     - 35,587
     - 12,448
     - 183,179
     - 593
     - 289 s
   * - int_offset, one seed, 8 then 2 MHz
     - 12 + 12
     - 6,321 + 6,382
     - 2,372 + 2,305
     - 34,038 + 32,355
     - 529
     - 46 + 37 s
   * - cmfb
     - 40
     - 22,020
     - 9,168
     - 123,417
     - 551
     - 308 s
   * - bias
     - 20 us
     - 98
     - 31
     - 443
     - 
     - 0.04 s
   * - tgate
     - 1.6 us
     - 1,485
     - 234
     - 5,696
     - 
     - 0.05 s
   * - mod_dc, 8 MHz
     - 410
     - 258,098
     - 106,262
     - 1,454,149
     - 630
     - 4,257 s
   * - mod_dc, 2 MHz
     - 410
     - 254,808
     - 100,854
     - 1,382,813
     - 621
     - 4,107 s
   * - loop, 8 MHz, u = 0.4 V (run Q)
     - 66
     - 41,671
     - 17,187
     - 235,052
     - 631
     - 616 s
   * - loop, 2 MHz, u = 0.4 V (run Q)
     - 66
     - 40,807
     - 16,307
     - 223,066
     - 618
     - 586 s
   * - sine, 8 MHz (run N, older netlists)
     - 1,042
     - not recorded
     - 
     - 
     - 
     - 10,423 s
   * - sine, 2 MHz (run N, older netlists)
     - 1,042
     - not recorded
     - 
     - 
     - 
     - 10,809 s


A mod_dc run takes 1.38 to 1.70 million Newton iterations at the four corners, about the same as in
run G (1.37 and 1.43 million at tt), so the strobe repair costs no more than the circuit before it.
In run J a run took 68 to 78 minutes, against 78 to 89 in run G; the two ff_cold runs, now started
from a sound operating point, still took the longest, 76 and 78 minutes. That is still about 10 s
of ngspice time a clock, far from C4's aim of 2.5 s (``ci_cpu_time`` in ``signoff/pending``). Most of
the timepoints fall in the few nanoseconds after each CLK edge, where clkgen's phases and the
switches they drive move one after another. Attributing each timepoint of a scratch 8-clock record
of the whole modulator at tt to the node that moved most in it puts clkgen's own nodes first, in
about a fifth of the timepoints, and its outputs in about another eighth; clkgen alone, with its
outputs loaded, took about 500 accepted timepoints a clock at trtol = 1 (scratch run).

Run J took 94.1 minutes of wall time and 673 CPU-minutes (40,291 s user, 95 s system) on 8 cores
with nothing else running: the benches before mod_dc took 11 to 17 minutes, and the eight mod_dc
runs, which start last, 68 to 78 minutes. CI allows 120 minutes, and the project's aims are 60
minutes on 8 cores and 200 CPU-minutes, so both aims are missed. Run G, on 09f7485, took 108.7
minutes and 778 CPU-minutes; the CI service's last run of that circuit took 101 minutes. Run H, on
circuits that cost 5 to 10% more a clock, took 115.9 minutes and 819 CPU-minutes (49,034 s user, 114
s system) and failed when mod_dc at ff_cold, 8 MHz ran past its 100-minute time-out.

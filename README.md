# revel-cross: CBSC delta-sigma modulator for SKY130

revel-cross is a second-order, three-level, discrete-time delta-sigma modulator for the SKY130
process. Its two integrators are comparator-based switched-capacitor (CBSC) stages. Each replaces the
op-amp by a threshold-detection comparator K1 and a pair of charging devices whose current follows the
virtual ground through a switched-capacitor level-shifter, the level-shifting variable current
charging (LSVCC) of "Level-Shifting Variable Current Charging Technique for High-Speed
Comparator-Based Switched-Capacitor Circuits" (Wong, Sin, U and Martins, Section III). It is the first
stage of a 2-1 cascade and digitises a piezo accelerometer channel: SPD = 1 runs an 8 MHz clock for a
62.5 kHz band, SPD = 0 a 2 MHz clock for 15.625 kHz, both at an oversampling ratio of 64.

```
            int1 (c1 = 0.25)            int2 (c2 = 0.25)             quant
 INP/INN --[Cs1 1 pF]--(vx1)--[K1, LSVCC]--S--[Cs2 0.25 pF]--(vx2)--[K1, LSVCC]--[2 x StrongARM]-- QH, QL
             ^  Ci1 4 pF                       ^  Ci2 1 pF, Cd2 62.5 fF             |
             |                                 |                                    |
             +-------- DAC: VREFP / VCM / VREFN per side, selected by v ------------+
 CLK -> clkgen (p1, p2, early p1, presets, enables, strobe)     bias (constant gm, SPD scales K1)
```

The loop is x1[n] = x1[n-1] + c1 (u[n] - v[n]), x2[n+1] = x2[n] + c2 x1[n] - f2 v[n] and
v[n+1] = Q(x2[n+1]), with c1 = c2 = 0.25, f2 = 1/16 and quantizer thresholds at +-Vr/32, which gives
NTF = (1 - z^-1)^2. Full scale is 1.6 Vpp differential with VREFP = 1.3 V and VREFN = 0.5 V.

Every block is a circuit of the project's own on the kit's devices: 466 transistors in all (int1
143, int2 131, quant 100, clkgen 75, bias 17), with no standard cell, ideal source, switch or delay
inside the IP. QH and QL come straight from the quantizer's latches, and SPD drives x and K1's bias
directly, until dsm_ctrl is built.

K1 (zcd) is a pfet preamplifier into a decision stage whose cross-coupled pfets are 0.85 times its
diode loads, so the stage has high gain and one state for each input. xfer_ctl keeps the decision on
a node that the preset charges and k1 empties through two series nfets; nothing else drives it, so the
transfer ends once, at k1's edge, and the simulator's step cannot set it (Design failures, "Bistable
decisions flipped within one step").

## Results

All figures are from the transistor schematic, none from an extracted layout or the model. Runs:

- **J**: `.ci/run` on a clean clone of 09ffed4 on this machine's 8 cores, with HOME unset and
  nothing else running, which ends in `signoff run signoff/dsm.toml`. Every row ran at its own
  corners (tt, ss_hot, ss_cold and ff_cold, in both modes where the row has them), and the offset
  row with its 30 fixed seeds at tt. The figures are read from the run's records and report. **P**
  is `signoff sim signoff/dsm.toml int_offset --corner tt --samples 0` on the same netlists.
- **G**: the same on 09f7485, before the strobe and operating-point repairs, with **F** its
  int_offset at samples 0.
- **S**: the integrator bench at tt without a step limit and with 0.05 ns, as `make steps` runs it
  (see Simulation settings and cost), on the netlists of 09f7485.
- **Q**: `make loop` on the netlists of 09ffed4, and **L** the same on those of 09f7485 (see Loop
  check). **R**: the loop bench with a 0.05 ns step limit against run Q (see Simulation settings and
  cost).
- **X**: `make crossings`' simulations on the netlists of 09ffed4 (see Crossings). **MM**: `make
  mismatch`'s simulation on them (see Mismatch of the whole modulator).
- **H**: `.ci/run` on a clean clone of 70c0b9e, which balanced the charging mirror, set x = 1.65 at
  8 MHz and took CX off t1 in the slow mode, on this machine's 8 cores with nothing else running. It
  ended SIGNOFF FAIL after 115.9 minutes and 819 CPU-minutes, because mod_dc at ff_cold, 8 MHz ran
  past its 100-minute time-out, and those repairs were taken back (see Repairs tried). **T** is
  `signoff sim signoff/dsm.toml int_offset --corner tt --samples 0` on the netlists of run H.
- **N**: `make sine` on netlists older than the present clock generator and K1 (before f5914f4).
  The sine has not been run since.
- **M** and **C**: runs on the previous K1, with xfer_ctl's set-reset latch and trtol = 1. M ran the
  eight mod_dc decks of a CI run of d184b20 to their end on this machine's 8 cores at once; C is
  the CI service's `.ci/run` of 98b881a, 75 minutes. They are kept only for the comparisons below.

| Figure | Limit | tt, 8 MHz | tt, 2 MHz | Worst corner | Run |
|---|---|---|---|---|---|
| Transfer margin (margin_ns) | >= 10 ns (8 MHz), >= 40 ns (2 MHz) | 27.1 ns | 196.0 ns | 10.24 ns at ss_hot, 8 MHz (met by 0.24 ns); 2 MHz at least 172.4 ns | J |
| Transfer nonlinearity (inl_pct, input-referred) | <= 0.1% | 0.162% (missed) | 0.092% | 41.0% at ss_cold, 8 MHz, and 8.96% at ss_hot (missed); ff_cold 0.105% and 0.065% | J |
| K1 edge to current off and S open (stop_ns) | <= 3 ns | 0.54 ns | 0.55 ns | 0.74 ns at ss_hot | J |
| K1 rise, 10 to 90% (k1_rise_ns) | 0.3 ns at ss_cold (aim) | 0.168 ns | 0.201 ns | 0.225 ns at ss_hot, 2 MHz | J |
| DAC middle-level error (dac_mid_mv, input-referred) | budget 0.5 mV | 36.2 mV | 31.7 mV | 406 mV at ss_cold, 8 MHz (missed) | J |
| Offset, systematic plus 3 sigma (offset_mv) | within +-25 mV | nominal -13.5 mV | nominal -26.1 mV | 30 seeds: -79.5 mV, sigma 12.5 to 14.5 mV in each mode and input common mode (missed) | P, J |
| CMFB settling from 0.2 V (settle_cycles) | <= 16 clocks | 10 | | 11 at ss_hot and ss_cold | J |
| Output common mode (cm_error_mv, stretch) | <= 30 mV | 15.3 mV | | 21.6 mV at ff_cold | J |
| Bias start-up (start_us) | <= 5 us | 0.037 us | | 0.233 us at ss_cold | J |
| Switch on-resistance, 0.5 to 1.3 V (ron_max_kohm) | <= 6 kohm | 2.38 kohm | | 5.78 kohm at ss_cold | J |
| Switch leakage, 1 pF over 250 ns (leak_mv) | <= 0.1 mV | 0.0002 mV | | 0.0004 mV at ss_hot | J |
| DC error, 128 clocks at -0.5, 0, +0.5 FS (error_pct) | <= 2% FS | 0.39% | 0.00% | 0.78% at ss_cold, 8 MHz, and ss_hot, 2 MHz | J |
| Bitstream offset at zero input (offset_mv of mod_dc) | | -6.25 mV | -12.5 mV | -25 mV at ss_cold, 2 MHz | J |
| Power from VDD, VREFP, VREFN and VCM (power_mw) | <= 1.5 mW (8 MHz), <= 1.0 mW (2 MHz) | 0.93 mW | 0.32 mW | | J |
| Sine at -5 dBFS, 1024 clocks: fitted amplitude, SNDR of that record | | -4.98 dBFS, 68.9 dB | -4.96 dBFS, 76.7 dB | | N |

The nominal offset (run P) is worst at 2 MHz and VCM, -26.1 mV, where the level-shifter's spare
capacitor still takes charge from one side (review finding C6); run F gave -25.9 mV there on the
netlists of 09f7485. Over the 30 seeds of run J the spread per mode and input common mode is 12.5
to 14.5 mV, against 9.2 to 10.7 mV in run G, and the 3-sigma figure -79.5 mV against -72.7 mV. The
clock generator is the only change in the int_offset deck, whose strobe output drives nothing
there; why the seeds spread wider has not been traced.

The modulator converts DC on transistors at every corner in both modes (run J), and a sine at tt in
both modes on older netlists (run N). The SNDR of a 1024-clock record is not the specification's
figure, which comes from the model's 16384-point spectra. The spectra of run N are
`doc/sine_8m.png` and `doc/sine_2m.png`.

Power at tt rose with the K1 and xfer_ctl of 09f7485, from 0.80 to 0.94 mW at 8 MHz and from 0.27
to 0.32 mW at 2 MHz (run M against run G), and stays so in run J. Where the extra current flows has
not been traced yet. Both stay within their rows.

In run J, as in run G, 11 of the 23 items passed: transfer_margin_8m, transfer_margin_2m,
transfer_stop, cmfb_settle, bias_startup, dc_error (every corner, both modes), dc_error_tt,
power_8m, power_2m, tgate_ron and tgate_leak. transfer_inl and offset missed with the figures above,
and the rows of the model, dsm_ctrl and its flow have nothing to run yet, all of them listed in
`signoff/pending`, so it ended `SIGNOFF OPEN`. signoff noted that the operating points of the
integrator bench and of mod_dc converged only by ngspice's transient fallback. For the integrator
bench the note came with xfer_ctl's hold node, which has no path to a supply at DC while the preset
is off, and which the bench's ten warm-up clocks precharge before any measured transfer. For mod_dc
it is new: with gmin stepping off, source stepping fails at tt and ss_hot and ngspice's transient
operating point takes over, which starts every run from clkgen at its rails (Design failures,
"False operating point at ff_cold").

### Repairs tried

Run H tried three repairs together (Design failures, "Mirror gate lagged the falling current",
"Spare capacitor takes charge from Vinx in the slow mode" and "Repaired circuit overran the
whole-modulator time-out"). Its figures against run G's on the circuit it started from (09f7485):

| Figure | Run G (09f7485) | Run H (repairs tried) |
|---|---|---|
| inl_pct, tt, 8 and 2 MHz | 0.167%, 0.0999% | 0.117%, 0.081% |
| inl_pct, ss_hot, 8 and 2 MHz | 8.86%, 2.68% | 7.74%, 0.135% |
| inl_pct, ss_cold, 8 and 2 MHz | 41.0%, 19.0% | 26.0%, 10.9% |
| inl_pct, ff_cold, 8 and 2 MHz | 0.107%, 0.067% | 0.094%, 0.069% |
| margin_ns, worst at 8 MHz | 10.29 ns (ss_hot) | 11.79 ns (ss_hot) |
| cm_error_mv, worst corner | 22.0 mV | 7.9 mV |
| dac_mid_mv, tt, 8 MHz | 35.5 mV | 42.0 mV |
| int_offset nominal at VCM, 2 and 8 MHz | -25.9, -13.6 mV (run F) | -3.6, -25.0 mV (run T) |
| offset, 3 sigma of 30 seeds | -72.7 mV | -72.6 mV |
| dc_error, worst | 0.78% | 0.78% (seven runs; ff_cold, 8 MHz gave none) |
| power at tt, 8 and 2 MHz | 0.94, 0.32 mW | 0.93, 0.32 mW |
| mod_dc runs | 78 to 89 minutes | 84 to 96 minutes, and one past 100 |

The repairs lower the nonlinearity and the common-mode error and bring the slow mode's nominal
offset to -3.6 mV, while the fast mode's grows to -25.0 mV and the DAC middle level worsens. They
cost 5 to 10% more a clock in the whole modulator, and CI cannot hold that until C4's cost work is
done.

`signoff/pending` lists every open row with its best figure and every part not built yet. CI prints
it before `signoff run`.

## Loop check

Run **Q** is `make loop` on the netlists of 09ffed4: the whole modulator from reset for 64 clocks at
tt, in both modes, at u = 0 and 0.4 V, the four runs at once on this machine's 8 cores.
`benches/loop.py` reads int1's state from int2's sampling capacitor late in phase 2, int2's output
late in phase 1 and the code late in phase 2, and sets each state against the loop equations applied
to the measured values of the clock before, with c1 = c2 = 0.25, f2 = 1/16 and Vr = 0.8 V. The first
two clocks after reset are left out, and 60 are checked.

| Mode, input | int1: largest, mean one-step error | int2: largest, mean | Codes +1 / 0 / -1 | Newton iterations | ngspice time |
|---|---|---|---|---|---|
| 8 MHz, u = 0 | 12.6 mV, -1.5 mV | 10.7 mV, +4.7 mV | 12 / 35 / 13 | 232,400 | 601 s |
| 8 MHz, u = 0.4 V | 9.6 mV, -1.2 mV | 6.0 mV, +4.8 mV | 38 / 14 / 8 | 235,052 | 616 s |
| 2 MHz, u = 0 | 14.0 mV, -3.4 mV | 21.9 mV, -7.2 mV | 13 / 33 / 14 | 223,005 | 586 s |
| 2 MHz, u = 0.4 V | 7.5 mV, -3.2 mV | 15.0 mV, -7.9 mV | 34 / 22 / 4 | 223,066 | 586 s |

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

## Crossings

Run **X** is the four signoff sim commands of `make crossings`, run one by one on the netlists of
09ffed4 (the switch and bias benches, which hold no clkgen, before clkgen's last change): each
block's shortest bench once at the crossings of corners that the specification's ranges allow and
its four corners leave out, defined in `signoff/crossings.toml` (ss at -40 C and 1.7 V is ss_cold,
which CI runs). The loop bench stands in for the quantizer and clkgen, at 8 MHz and u = 0.4 V. These
runs are outside CI; the rows named are the specification's, printed by signoff sim.

| Bench, figure (row) | ff_hot_low: ff, 1.7 V, 85 C, low R and C | ss_cold_low_rc: ss, 1.7 V, -40 C, low R and C | ff_cold_high_rc: ff, 1.9 V, -40 C, high R and C |
|---|---|---|---|
| tgate ron_max_kohm (tgate_ron, <= 6) | 2.16 | 5.78 | 1.61 |
| tgate leak_mv (tgate_leak, <= 0.1) | 0.0047 | 0.0002 | 0.0002 |
| bias start_us (bias_startup, <= 5) | 0.056 | 0.226 | 0.124 |
| bias ik_ua | 26.0 | 19.4 | 14.1 |
| cmfb settle_cycles (cmfb_settle, <= 16) | 11 | 14 | 10 |
| cmfb cm_error_mv (cm_error, <= 30) | 22.1 | 16.3 | 18.5 |
| integrator margin_ns, 8 / 2 MHz (>= 10 / 40) | 28.1 / 200.8 | 36.5 / 208.8 | 29.7 / 193.4 |
| integrator inl_pct, 8 / 2 MHz (transfer_inl, <= 0.1) | 0.129 / 0.092 (missed at 8 MHz) | 34.0 / 19.8 (missed) | 0.097 / 0.055 |
| integrator stop_ns, 8 / 2 MHz (transfer_stop, <= 3) | 0.56 / 0.56 | 0.67 / 0.67 | 0.42 / 0.43 |
| integrator dac_mid_mv, 8 / 2 MHz (budget 0.5) | 21.5 / 19.0 | 489 / 280 | -16.2 / -4.3 |
| loop, 8 MHz, 0.4 V: largest one-step error of int1 / int2 | 10.4 / 7.5 mV | 21.4 / 10.0 mV | 9.8 / 10.5 mV |

Every row that holds at the four corners holds at the crossings. transfer_inl misses where it misses
at the corners: at ss_cold_low_rc the short transfers break down as at ss_cold (34.0% and 19.8%
against run J's 41.0% and 19.2%, listed under transfer_inl), and at ff_hot_low, 8 MHz it reads
0.129%, near tt's figure. tgate_ron at ss_cold_low_rc equals ss_cold's, 5.78 kohm. At ss_cold_low_rc
the loop still converts, with int1 off by -10.7 mV on average. The loop runs took 706 to 909 s of
ngspice time.

## Mismatch of the whole modulator

Run **MM** is the simulation of `make mismatch` on the netlists of 09ffed4: mod_dc at tt and 8 MHz,
the nominal deck and five fixed mismatch seeds, six runs at once beside up to three other runs on
this machine's 8 cores. It was started with `--samples 6` and stopped once seed 5 had finished, so
its six runs are those of the target's `--samples 5`; the target's grep was not run, and the figures
are read from each run's post log.

| Sample | error_pct (dc_error, <= 2% FS) | Bitstream offset at zero input | power_mw (power_8m, <= 1.5) | Newton iterations | ngspice time |
|---|---|---|---|---|---|
| nominal | 0.39% | -6.25 mV | 0.934 | 1,454,149 | 4,136 s |
| seed 1 | 0.78% | -6.25 mV | 0.874 | 1,443,501 | 4,173 s |
| seed 2 | 0.00% | -37.5 mV | 0.950 | 1,446,640 | 4,185 s |
| seed 3 | 0.00% | -6.25 mV | 0.868 | 1,447,156 | 4,073 s |
| seed 4 | 0.39% | -12.5 mV | 0.943 | 1,451,060 | 4,131 s |
| seed 5 | 0.78% | -25.0 mV | 0.977 | 1,441,020 | 4,218 s |

Every sample meets the DC error and power rows. The DC error counts in steps of one code in 128
(0.39% of full scale), and the offset in steps of 6.25 mV. The bitstream offset spreads to -37.5 mV
with seed 2; the specification's offset row is held on the integrator alone (int_offset), and the
modulator's offset is not a row.

## Commands

`make sim` runs the whole modulator at the typical corner at 8 MHz for 64 clocks at 0.4 V of input
and prints each clock's code and integrator states against the loop equations (the loop bench of
`make loop`, 616 s of ngspice time in run Q). `make test` builds every netlist from its schematic,
runs the unit tests of the measurement code and then `signoff run signoff/dsm.toml`. It is the
command that `.ci/run` calls.

| Target | Runs |
|---|---|
| `make loop` | the whole modulator for 64 clocks at tt in both modes at u = 0 and 0.4 V, each integrator's state against its one-step prediction (see Loop check) |
| `make sine` | the sine bench in both modes at tt, with the spectra in `doc/` |
| `make steps` | the integrator bench without a step limit and with a 0.05 ns limit in both modes at tt, comparing every transfer, then the cmfb and bias benches the same way at tt |
| `make loop_steps` | the loop bench at tt, 8 MHz and 0.4 V with no step limit and with a 0.05 ns limit: the first clock whose code differs, the states before it, and each run's one-step figures |
| `make mismatch` | mod_dc at tt, 8 MHz, nominal and with 5 fixed mismatch seeds (see Mismatch of the whole modulator) |
| `make crossings` | each block's shortest bench at the corner crossings of `signoff/crossings.toml` (see Crossings) |
| `make tgate` | the switch bench at ss_cold and ff_cold |
| `make netlist` | the leaf netlists from xschem |

## Tools

The project needs `signoff`, the sign-off command installed on the design machines, which runs the
benches over the corners and holds every figure to the specification's limits. Only a run whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every row that failed is on the
pending list. The project also needs ngspice, xschem, the sky130A PDK under `PDK_ROOT`, make, and
Python 3 with NumPy, pytest and Matplotlib (installed by `.ci/run`).

## Simulation settings and cost

Every bench runs with `method=gear chgtol=1e-15 trtol=3` and one thread, set once in
`signoff/dsm.toml`. No bench limits its time step below one clock period, and the bias and switch
benches do not limit it at all. The switch bench sets tighter tolerances of its own for its leakage
figure. The default charge tolerance is larger than the charge on the smallest gates, and with it
the end states moved by up to 1.6 mV at v = 0 and 4.8 mV with a feedback level (scratch runs at
trtol = 3). The whole-modulator decks (`mod_dc`, `loop`, `sine`)
also set device bypass, which saved about a third of their time and moved no DC figure by more than
one code in 128 at tt (mod_dc with and without it, before the clock generator's redesign), and
`gminsteps = 0`, so that their operating point comes from source stepping or, where that fails
(tt and ss_hot in run J), from ngspice's transient operating point: ngspice's dynamic gmin stepping
gave ff_cold a false starting point (Design failures, "False operating point at ff_cold").

Until 09f7485 every bench ran at trtol = 1, because K1's latch and xfer_ctl's latch could land in
their other state within one longer step (Design failures, "Bistable decisions flipped within one
step"). With the monostable K1 and the precharged hold node, trtol = 3 ends every v = 0 transfer of
the integrator bench within 0.25 mV (8 MHz) and 0.14 mV (2 MHz) of trtol = 1 (scratch runs of the
bench's deck at tt).

Run S compares the integrator bench without a step limit with the same deck at a 0.05 ns limit (the
`integrator_fine` deck), both at tt, through `benches/steps.py`, as `make steps` does:

| Mode | Transfers | Ended at K1's edge, no limit / 0.05 ns | Largest end-state difference, input-referred | margin_ns | inl_pct | dac_mid_mv |
|---|---|---|---|---|---|---|
| 8 MHz | 58 | 58 / 58 | 3.17 mV (clock 44, u = -0.65 V, v = +1) | 27.13 / 26.81 | 0.167 / 0.155 | 35.5 / 35.3 |
| 2 MHz | 58 | 58 / 58 | 1.80 mV (clock 45, u = -0.3 V, v = +1) | 196.0 / 195.3 | 0.0999 / 0.0970 | 31.5 / 31.7 |

On the previous K1 at trtol = 1 the largest differences were 2.3 mV (8 MHz) and 10.5 mV (2 MHz).
The largest differences are on the transfers with a feedback level, whose ramp is short (the DAC
middle-level finding, C5). The 2 MHz inl_pct meets the 0.1% row both with and without the limit,
by 0.0001% and 0.003%. The fine runs took 670 s (8 MHz, 164,915 accepted timepoints) and 1,979 s
(2 MHz, 614,490), while other runs shared the machine. `make steps` also compares the cmfb and bias
benches; that part was last run on the previous K1 at trtol = 1 (cmfb: 10 clocks and 15.00 mV
without a limit against 10 clocks and 14.88 mV; bias: 0.0359 us against 0.0344 us), and not on this
commit. int_offset, mod_dc and sine have no such comparison yet.

Run **R** ran the loop bench at tt, 8 MHz and 0.4 V with a 0.05 ns step limit (the `loop_fine`
deck) and compared it with run Q's matching run through `benches/steps.py loop`, which is what
`make loop_steps` does (the target itself was not run). The loop is a chain of integrators, so the
two records follow each other only until a state difference meets a quantizer threshold:

| Figure | No limit (run Q) | 0.05 ns (run R) |
|---|---|---|
| int1 one-step error, largest / mean | 9.57 / -1.19 mV | 10.00 / -0.82 mV |
| int2 one-step error, largest / mean | 6.05 / 4.80 mV | 6.39 / 4.37 mV |
| states before the first code that differs | | within 3.2 mV (int1) and 3.0 mV (int2) |
| first code that differs | | clock 9, where int2 reads 19.5 and 23.6 mV, near the 25 mV threshold |
| accepted timepoints, Newton iterations, ngspice time | 41,671, 235,052, 616 s | 183,908, 584,491, 1,614 s |

The per-clock figures agree within 0.45 mV, well inside the one-step errors themselves; mod_dc,
whose figures are 128-clock means, has not been compared this way.

The table gives ngspice's effort from each deck's `rusage` in run J (run Q for the loop bench), at
tt, with one thread. Run J ran up to 8 benches at once on 8 cores, run Q four.

| Bench | Clocks | Accepted timepoints | Rejected | Newton iterations | Timepoints a clock | ngspice time |
|---|---|---|---|---|---|---|
| integrator, 8 MHz | 60 | 35,759 | 13,011 | 185,591 | 596 | 292 s |
| integrator, 2 MHz | 60 | 35,587 | 12,448 | 183,179 | 593 | 289 s |
| int_offset, one seed, 8 then 2 MHz | 12 + 12 | 6,321 + 6,382 | 2,372 + 2,305 | 34,038 + 32,355 | 529 | 46 + 37 s |
| cmfb | 40 | 22,020 | 9,168 | 123,417 | 551 | 308 s |
| bias | 20 us | 98 | 31 | 443 | | 0.04 s |
| tgate | 1.6 us | 1,485 | 234 | 5,696 | | 0.05 s |
| mod_dc, 8 MHz | 410 | 258,098 | 106,262 | 1,454,149 | 630 | 4,257 s |
| mod_dc, 2 MHz | 410 | 254,808 | 100,854 | 1,382,813 | 621 | 4,107 s |
| loop, 8 MHz, u = 0.4 V (run Q) | 66 | 41,671 | 17,187 | 235,052 | 631 | 616 s |
| loop, 2 MHz, u = 0.4 V (run Q) | 66 | 40,807 | 16,307 | 223,066 | 618 | 586 s |
| sine, 8 MHz (run N, older netlists) | 1,042 | not recorded | | | | 10,423 s |
| sine, 2 MHz (run N, older netlists) | 1,042 | not recorded | | | | 10,809 s |

A mod_dc run takes 1.38 to 1.70 million Newton iterations at the four corners, about the same as in
run G (1.37 and 1.43 million at tt), so the strobe repair costs no more than the circuit before it.
In run J a run took 68 to 78 minutes, against 78 to 89 in run G; the two ff_cold runs, now started
from a sound operating point, still took the longest, 76 and 78 minutes. That is still about 10 s
of ngspice time a clock, far from C4's aim of 2.5 s (`ci_cpu_time` in `signoff/pending`). Most of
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

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf schematics: cbsc_core (with zcd, vls, chg, cmfb), xfer_ctl, quant, clkgen, bias, tgate |
| spice/ | Hand-written levels above the leaves: int1, int2, dsm |
| benches/ | ngspice decks and the Python post scripts that read their records |
| signoff/ | dsm.toml, the locked dsm.limits.toml, pending, and crossings.toml for `make crossings` |
| tests/ | Unit tests of the measurement code; faults/ holds a planted fault written for signoff's faults check, not wired yet (fault_circuit_integrator in signoff/pending) |
| doc/ | design_review.rst, failures.rst, and the spectra of `make sine` |

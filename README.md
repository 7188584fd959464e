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

Every block is a circuit of the project's own on the kit's devices: 468 transistors in all,
with no standard cell, ideal source, switch or delay inside the IP. QH and QL come straight from the
quantizer's latches, and SPD drives x and K1's bias directly, until dsm_ctrl is built.

## Results

All figures are from the transistor schematic, none from an extracted layout or the model. Runs:

- **C**: `.ci/run` of 98b881a on the CI service, which has the same circuits and rows as this
  checkout. It took 75 minutes (4477 s) and ran every row at its corners, and every `mod_dc` run
  finished. Its report prints the failed rows only, so its passed rows have no figure here. Since
  then the bias and switch benches have lost their step limits (run E) and two reference decks have
  been added for `make steps`.
- **D**: `.ci/run` on a clean clone of d184b20 on 8 cores, with HOME unset, which ends in
  `signoff run signoff/dsm.toml`. Every row ran at its own corners (tt, ss_hot, ss_cold and ff_cold,
  in both modes where the row has them), and the offset row with its 30 fixed seeds at tt. Its eight
  `mod_dc` runs were stopped at the bench's 100-minute limit and gave no figure.
- **M**: the eight `mod_dc` decks that run D wrote (header, netlist and bench as signoff built
  them), run by `ngspice -b` to their end on the same 8 cores, and read by `benches/mod_dc.py`.
- **B**: `signoff sim signoff/dsm.toml int_offset --corner tt --samples 0`, the nominal circuit.
- **N**: `make sine` before the clock generator's redesign (f5914f4). The sine has not been run on
  the present clock generator, whose edges are slower.
- **S**: the benches without a step limit against the same decks with a 0.05 ns limit, at tt: run
  D's integrator records against `integrator_fine`, and `make steps`' cmfb and bias runs (see
  Simulation settings and cost).
- **E**: `signoff sim signoff/dsm.toml bias tgate` at each row's corners, on the decks without the
  step limits that they had in run D (5 ns for bias, from its print step, and 1 ns for tgate).

| Figure | Limit | tt, 8 MHz | tt, 2 MHz | Worst corner | Run |
|---|---|---|---|---|---|
| Transfer margin (margin_ns) | >= 10 ns (8 MHz), >= 40 ns (2 MHz) | 26.0 ns | 194.1 ns | 9.06 ns at ss_hot, 8 MHz (missed) | D |
| Transfer nonlinearity (inl_pct, input-referred) | <= 0.1% | 0.153% (missed) | 0.088% | 34.0% at ss_cold, 8 MHz (missed) | D |
| K1 edge to current off and S open (stop_ns) | <= 3 ns | 0.41 ns | 0.41 ns | 0.56 ns at ss_hot, 2 MHz | D |
| K1 rise, 10 to 90% (k1_rise_ns) | 0.3 ns at ss_cold (aim) | 0.078 ns | 0.100 ns | 0.125 ns at ss_hot, 2 MHz | D |
| DAC middle-level error (dac_mid_mv, input-referred) | budget 0.5 mV | 34.3 mV | 33.2 mV | 399 mV at ss_cold, 8 MHz (missed) | D |
| Offset, systematic plus 3 sigma (offset_mv) | within +-25 mV | nominal -8.9 mV | nominal -21.3 mV | 30 seeds: -64.5 mV, sigma 8.8 to 9.9 mV in each mode and input common mode (missed) | B, D |
| CMFB settling from 0.2 V (settle_cycles) | <= 16 clocks | 10 | | 11 at ss_hot and ss_cold | D |
| Output common mode (cm_error_mv, stretch) | <= 30 mV | 15.0 mV | | 21.4 mV at ff_cold | D |
| Bias start-up (start_us) | <= 5 us | 0.036 us | | 0.23 us at ss_cold | E |
| Switch on-resistance, 0.5 to 1.3 V (ron_max_kohm) | <= 6 kohm | 2.38 kohm | | 5.78 kohm at ss_cold | E |
| Switch leakage, 1 pF over 250 ns (leak_mv) | <= 0.1 mV | 0.0002 mV | | 0.0004 mV at ss_hot | E |
| DC error, 128 clocks at -0.5, 0, +0.5 FS (error_pct) | <= 2% FS | 0.39% | 0.39% | 1.17% at ss_cold, 8 MHz | M, C |
| Bitstream offset at zero input (offset_mv of mod_dc) | | -6.3 mV | -12.5 mV | -18.8 mV at ss_hot and ss_cold, 2 MHz | M |
| Power from VDD, VREFP, VREFN and VCM (power_mw) | <= 1.5 mW (8 MHz), <= 1.0 mW (2 MHz) | 0.80 mW | 0.27 mW | | M, C |
| Sine at -5 dBFS, 1024 clocks: fitted amplitude, SNDR of that record | | -4.98 dBFS, 68.9 dB | -4.96 dBFS, 76.7 dB | | N |

The modulator converts DC on transistors at every corner in both modes (runs M and C), and a sine at
tt in both modes (run N). The SNDR of a 1024-clock record is not the specification's figure, which
comes from the model's 16384-point spectra. The spectra of run N are `doc/sine_8m.png` and
`doc/sine_2m.png`.

In run C ten of the 24 items passed: transfer_margin_2m, transfer_stop, cmfb_settle, bias_startup,
dc_error (every corner, both modes), dc_error_tt, power_8m, power_2m, tgate_ron and tgate_leak.
transfer_margin_8m, transfer_inl and offset missed with the figures above, and the rows of the
model, dsm_ctrl and its flow have nothing to run yet. The run failed only because `signoff/pending`
still listed dc_error, which it met, and the row is now off that list.

Run D ended with `SIGNOFF FAIL` after 129 minutes. Every `mod_dc` run reached the bench's 100-minute
limit with about 98 minutes of CPU time spent, so the four DC and power rows gave no figure. Run D
shared its 8 cores with up to seven low-priority ngspice runs of other work, and in run M the same
decks finished in 61 to 66 CPU-minutes each, so run D's times are an upper bound. Its other figures
are the same as run C's wherever run C printed them.

`signoff/pending` lists every open row with its best figure and every part not built yet. CI prints
it before `signoff run`.

## Commands

`make sim` runs the modulator at the typical corner at 8 MHz on the three DC levels of the `mod_dc`
bench and then on a -5 dBFS sine, which takes about four hours of one core. `make test` builds every
netlist from its schematic, runs the unit tests of the measurement code and then `signoff run` on each
configuration in `signoff/`. It is the command that `.ci/run` calls.

| Target | Runs |
|---|---|
| `make sine` | the sine bench in both modes at tt, with the spectra in `doc/` |
| `make steps` | the integrator bench without a step limit and with a 0.05 ns limit in both modes at tt, comparing every transfer, then the cmfb and bias benches the same way at tt |
| `make tgate` | the switch bench at ss_cold and ff_cold |
| `make netlist` | the leaf netlists from xschem |

## Tools

The project needs `signoff`, the sign-off command installed on the design machines, which runs the
benches over the corners and holds every figure to the specification's limits. Only a run whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every row that failed is on the
pending list. The project also needs ngspice, xschem, the sky130A PDK under `PDK_ROOT`, make, and
Python 3 with NumPy, pytest and Matplotlib (installed by `.ci/run`).

## Simulation settings and cost

Every bench runs with `method=gear chgtol=1e-15 trtol=1` and one thread, set once in
`signoff/dsm.toml`. No bench limits its time step below one clock period, and the bias and switch
benches do not limit it at all. The switch bench sets tighter tolerances of its own for its leakage
figure. The default charge tolerance is larger than the charge on a latch's internal node, so with
it a decision could change with the step. The whole-modulator decks (`mod_dc`, `sine`) also set
device bypass, which saves about a third of their time and moved no DC figure by more than one code
in 128 at tt (mod_dc with and without it, before the clock generator's redesign).

Run S compares the integrator bench without a step limit (the records of run D at tt) with the same
deck at a 0.05 ns limit (the `integrator_fine` deck of `make steps`, run by `ngspice -b` to its
end), through `benches/steps.py`. All 58 transfers ended at K1's edge in both records and both
modes. margin_ns agreed within 0.33 ns, inl_pct within 0.0024% and dac_mid_mv within 1.7 mV. The
largest difference of a transfer's end state was 2.3 mV input-referred at 8 MHz (u = -0.3 V, v = +1)
and 10.5 mV at 2 MHz (u = 0.75 V, v = +1). The fine runs took 495 s (8 MHz, 176,927 accepted
timepoints) and 1,350 s (2 MHz, 626,816).

`make steps` also runs the cmfb and bias benches without a limit and at 0.05 ns. At tt cmfb gave 10
settling clocks and 15.00 mV of common-mode error without a limit against 10 clocks and 14.88 mV at
0.05 ns, and bias gave a start-up of 0.0359 us (run E) against 0.0344 us. The switch bench gave the
same leakage to four digits with no limit, a 1 ns limit and a 0.05 ns limit (scratch runs of its deck
at tt). int_offset, mod_dc and sine have no such comparison yet.

The table gives ngspice's effort at tt from each deck's `rusage`, with one thread, and its last
column names the run. Runs D and M shared 8 cores among 8 to 12 runs, and the times of run D are
inflated by that: its cmfb run took 641 s for the same timepoints that took 272 s in run S.

| Bench | Clocks | Accepted timepoints | Rejected | Newton iterations | Timepoints a clock | ngspice time |
|---|---|---|---|---|---|---|
| integrator, 8 MHz | 60 | 52,162 | 20,050 | 240,266 | 869 | 437 s (D) |
| integrator, 2 MHz | 60 | 53,305 | 20,150 | 243,693 | 888 | 456 s (D) |
| int_offset, one seed, 8 then 2 MHz | 12 + 12 | 9,382 + 9,462 | 3,732 + 3,677 | 44,447 + 44,383 | 785 | 93 + 73 s (D) |
| cmfb | 40 | 32,354 | 13,075 | 155,368 | 809 | 272 s (S) |
| bias | 20 us | 144 | 53 | 627 | | 0.04 s (E) |
| tgate | 1.6 us | 2,019 | 186 | 7,120 | | 0.06 s (E) |
| mod_dc, 8 MHz | 410 | 398,351 | 170,058 | 1,923,345 | 972 | 3,901 s (M) |
| mod_dc, 2 MHz | 410 | 403,838 | 171,906 | 1,957,408 | 985 | 3,928 s (M) |
| whole modulator, 8 MHz, first 18 clocks | 18 | 17,423 | 7,435 | 84,305 | 968 | 183 s (scratch) |
| sine, 8 MHz | 1,042 | not recorded | | | | 10,423 s (N) |
| sine, 2 MHz | 1,042 | not recorded | | | | 10,809 s (N) |

The whole modulator costs about 10 s of ngspice time a clock at tt and 8 MHz, four times the 2.5 s
that a CI run within its budget needs. Of its 970 accepted timepoints a clock, 700 fall within 7.5
ns of a CLK rise or 10 ns of a CLK fall, where clkgen, the phase switches, the presets and the
quantizer act, and most of the rest during the two transfers. On the same 18 clocks, ngspice's
default trtol of 7 took 88 s and a chgtol of 1e-14 took 101 s, and without device bypass the run
took 244 s. The integrator bench shows what the looser tolerances cost: with trtol = 7, chgtol =
1e-14 or both, K1 decided in only 15 to 39 of its 42 transfers, and inl_pct read 2.8 to 4.7%
(scratch runs at tt of the decks of run D). K1 and the logic that ends a transfer must decide the
same way at those steps before the tolerances can be eased, and that is open (`ci_cpu_time` in
`signoff/pending`).

Run C took 75 minutes of wall time on the CI service, whose CPU time is not reported. Run D took 129
minutes of wall time and 967 CPU-minutes (58,005 s user, 138 s system) on 8 cores, with the eight
`mod_dc` runs cut at 100 minutes each. CI allows 120 minutes and the project's budget is 200
CPU-minutes, so run D misses both. In run M the eight `mod_dc` runs took 61 to 66 CPU-minutes each,
about 500 together, so the CPU budget is missed by far and is open.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf schematics: cbsc_core (with zcd, vls, chg, cmfb), xfer_ctl, quant, clkgen, bias, tgate |
| spice/ | Hand-written levels above the leaves: int1, int2, dsm |
| benches/ | ngspice decks and the Python post scripts that read their records |
| signoff/ | dsm.toml, the locked dsm.limits.toml, and pending |
| tests/ | Unit tests of the measurement code |
| doc/ | design_review.rst, failures.rst, and the spectra of `make sine` |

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

## Results

All figures are from the transistor schematic, none from an extracted layout or the model. Runs:

- **A**: `signoff sim signoff/dsm.toml integrator cmfb bias tgate int_offset` on the final netlists,
  at each row's corners (tt, ss_hot, ss_cold, ff_cold) and with the 30 fixed seeds of the offset row.
- **B**: `signoff sim signoff/dsm.toml int_offset --corner tt --samples 0`, the nominal circuit.
- **C**: `signoff sim signoff/dsm.toml mod_dc --corner tt --at spd=0,1` on the first netlists, with
  a 0.25 ns step limit at 8 MHz. Its K1 and its quantizer were their first versions (the quantizer's
  comparators then had standard-threshold input pairs on one shared tail, where they now have lvt
  pairs and a separate tail for the reference pair), and every other block is the same as now. The 8 MHz transient took 73 minutes. Its record was then read by
  `benches/mod_dc.py` by hand, and the power was worked out from the four average currents in its log,
  because the deck's power line of that day failed and made ngspice start the transient again. The
  2 MHz run was stopped unfinished.

| Figure | Limit | tt, 8 MHz | tt, 2 MHz | Worst corner | Run |
|---|---|---|---|---|---|
| Transfer margin (margin_ns) | >= 10 ns (8 MHz), >= 40 ns (2 MHz) | 24.5 ns | 190.6 ns | 8.5 ns at ss_hot, 8 MHz (missed) | A |
| Transfer nonlinearity (inl_pct, input-referred) | <= 0.1% | 0.160% | 0.156% | 31.7% at ss_cold, 8 MHz (missed) | A |
| K1 edge to current off and S open (stop_ns) | <= 3 ns | 0.47 ns | 0.48 ns | 0.74 ns at ss_cold, 2 MHz | A |
| DAC middle-level error (dac_mid_mv, input-referred) | budget 0.5 mV | 17.6 mV | 17.9 mV | not judged | A |
| Offset, systematic plus 3 sigma (offset_mv) | within +-25 mV | nominal -28.3 mV at 2 MHz and VCM | | 30 seeds: 670 mV (3 sigma), four seeds over 280 mV at 2 MHz; sigma 12 mV at 8 MHz (missed) | B, A |
| CMFB settling from 0.2 V (settle_cycles) | <= 16 clocks | 10 | | 11 at ss_cold | A |
| Output common mode (cm_error_mv, stretch) | <= 30 mV | 4.4 mV | | 14.0 mV at ff_cold | A |
| Bias start-up (start_us) | <= 5 us | 0.045 us | | 0.23 us at ss_cold | A |
| Switch on-resistance, 0.5 to 1.3 V (ron_max_kohm) | <= 6 kohm | 2.38 kohm | | 5.78 kohm at ss_cold | A |
| DC error, 128 clocks at -0.5, 0, +0.5 FS (error_pct) | <= 2% FS | 0.39% | not finished | not run | C |
| DC offset (offset_mv of mod_dc) | | -12.5 mV | | | C |
| Power from VDD and references (power_mw) | <= 1.5 mW, <= 1.0 mW | 0.94 mW | not finished | | C |
| Sine, -5 dBFS, 1024 clocks (make sine) | | not finished: 93 CPU minutes into about 1100 clocks | not run | | |

The modulator converts on transistors. Run C gives bitstream means of -0.508, -0.016 and +0.492 for
inputs of -0.4, 0 and +0.4 V. Every `mod_dc` row is open in CI because a run takes 40 minutes or more
(see Bench cost), and `signoff/pending` lists each open row with its best figure.

`.ci/run` on a clean clone of this checkout, with HOME unset, ended with `SIGNOFF OPEN` after 57
minutes. Six of the 23 spec items pass: transfer_margin_2m, transfer_stop, cmfb_settle, bias_startup,
tgate_ron and tgate_leak. Every other item is on the pending list. Its figures at the four corners are
those of run A.

## Commands

`make sim` runs the modulator at the typical corner on the three DC levels of the `mod_dc` bench and
on a -5 dBFS sine. `make test` builds every netlist from its schematic, runs the unit tests of the
measurement code and then `signoff run` on each configuration in `signoff/`.

Other targets: `make sine` (the sine in both modes), `make tgate` (the switch at ss_cold and ff_cold)
and `make netlist`.

## Tools

The project needs `signoff`, the sign-off command installed on the design machines, which runs the
benches over the corners and holds every figure to the specification's limits. Only a run whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list. It also needs ngspice, xschem and the sky130A PDK under `PDK_ROOT`, and Python 3 with
NumPy, pytest and Matplotlib (installed by `.ci/run`).

## Bench cost

The wall times below were taken on 8 cores shared by 8 to 11 ngspice runs at once, so a run alone
is faster. One ngspice run uses one thread.

| Bench | Clocks | Step limit | Timepoints a clock | Wall time at tt |
|---|---|---|---|---|
| integrator, 8 MHz | 60 | 0.1 ns | 1270 | 12 minutes (run A) |
| integrator, 2 MHz | 60 | 0.2 ns | 2530 | 24 minutes (run A) |
| int_offset, both modes, one seed | 12 + 12 | 0.25 and 0.5 ns | 560 and 1070 | 2.5 minutes (run A) |
| cmfb (two int1 copies) | 40 | 0.25 ns | 530 | 12 minutes (run A) |
| mod_dc, 8 MHz | 410 | 0.25 ns | 545 | 73 minutes (run C) |
| mod_dc, 2 MHz | 410 | 0.5 ns | not measured | over 2 hours, not finished |

CI therefore gives `mod_dc` 15 minutes and leaves its rows open. `make sim` runs the same deck as
`mod_dc_long` without that limit.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf schematics: cbsc_core (with zcd, vls, chg, cmfb), xfer_ctl, quant, clkgen, bias, tgate |
| spice/ | Hand-written levels above the leaves: int1, int2, dsm |
| benches/ | ngspice decks and the Python post scripts that read their records |
| signoff/ | dsm.toml, the locked dsm.limits.toml, and pending |
| tests/ | Unit tests of the measurement code |
| doc/ | design_review.rst, failures.rst |

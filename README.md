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

Every figure below is from the transistor schematic (xschem leaves with the SPICE levels above them)
at the typical corner (tt, 1.8 V, 27 C), run by `signoff sim signoff/dsm.toml BENCH --corner tt` in
this checkout. Nothing here is from an extracted layout or from the model, neither of which exists
yet. The rows of the specification that are not met, or not built, are listed in `signoff/pending`.

RESULTS_TABLE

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

BENCH_TABLE

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf schematics: cbsc_core (with zcd, vls, chg, cmfb), xfer_ctl, quant, clkgen, bias, tgate |
| spice/ | Hand-written levels above the leaves: int1, int2, dsm |
| benches/ | ngspice decks and the Python post scripts that read their records |
| signoff/ | dsm.toml, the locked dsm.limits.toml, and pending |
| tests/ | Unit tests of the measurement code |
| doc/ | design_review.rst, failures.rst |

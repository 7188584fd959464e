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

In each transfer the preset drives the integrator's outputs to the references, and the charging
current then ramps them until K1 sees the virtual ground cross zero. The level-shifter holds the
charging devices' gates at the virtual ground plus a DC shift set by its capacitor ratio x, so the
current is large far from the crossing and small near it. K1 (zcd) is a pfet preamplifier with a
gain near 3 into a decision stage whose cross-coupled pfets are 0.85 times its diode loads, so the
stage has high gain and one state for each input. Its input pair (50 um2 a device) and long
standard-threshold loads hold its offset sigma near 3.5 mV, and in the slow mode int1's K1 keeps half
its bias. xfer_ctl keeps the decision on a node that the preset charges and k1
empties through two series nfets, so the transfer ends once, at k1's edge.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V | Analog and digital supply |
| vcm | in | 0.9 V | Common mode from the bench |
| vrefp, vrefn | in | 1.3 V, 0.5 V | DAC, preset and level-shifter references |
| inp, inn | in | +-0.8 V differential around vcm | Differential input |
| clk | in | 8 or 2 MHz, 50% | Sampling clock |
| spd | in | logic | 1 selects the 8 MHz mode, 0 the 2 MHz mode |
| rst_n | in | logic | Clears the integrators and latches while low. After power-up it must stay low for at least 16 clocks of CLK, so that the CMFB settles before the loop starts. With a shorter reset the 2 MHz transfer margin misses its limit in the first clocks after release. |
| qh, ql | out | logic | Thermometer code of v (11 = +1, 01 = 0, 00 = -1) from the quantizer's latches |

dsm_ctrl, with its output register, SPD synchroniser and VALID, is not built yet.

## Blocks

| Block | File | Contents |
|---|---|---|
| dsm | spice/dsm.spice | Top level |
| int1, int2 | spice/int1.spice, spice/int2.spice | Capacitors, switches, one cbsc_core and one xfer_ctl each |
| cbsc_core | xschem/cbsc_core.sch | zcd (K1), vls (level-shifter), chg (Mvcn1, Mvcn2 and the pfet mirror) and cmfb |
| xfer_ctl | xschem/xfer_ctl.sch | Ends each transfer at K1's edge and opens S |
| quant | xschem/quant.sch | Two StrongARM comparators with set-reset latches |
| clkgen | xschem/clkgen.sch | Non-overlapping p1 and p2, early p1, presets, enables and strobe |
| bias | xschem/bias.sch | Constant-gm reference with start-up |
| tgate | xschem/tgate.sch | Transmission gate of nfet_01v8_lvt and pfet_01v8_lvt |

Every block is a circuit of the project's own on the kit's devices, with no standard cell, ideal
source, switch or delay inside the IP.

## Layout

![cbsc_core layout](doc/cbsc_core.png)

cbsc_core is drawn in Magic by layout/cbsc_core.tcl from the kit's device generators. A row of nfets
(Mth, Mvcn1 and Mvcn2 as W = 10 um, L = 1 um units in one common-centroid row with a dummy at each end,
and the charging and common-mode nfets) lies below a top band of pfets, capacitors and the rest of
the devices, and between them runs a channel of metal3 tracks, one a net, reached by metal2 stubs
from below and metal4 stubs from above. All of K1 sits in the top band, with its internal nodes on
local metal3 rows over its own devices, and so does every switch on a net that joins vxp or vxn while
K1 decides. vxp and vxn, td and tdb, and t1 and t2 run as equal pairs of tracks between vss shields,
and the clocks and phases share rows of their own between two more. K1's input pair (six W = 12 um,
L = 0.7 um units a side, ABBA three times) has a dummy at each end in its own n-well on the tail, its
loads with their latch feeds, its decision-stage pfets and the mirror pair are common-centroid
groups, and C1 and C2 are 3.61 um units (11 and 9) interleaved on one shared bottom plate. The core
is 28,586 um2 with 1,326 fF of wiring.

signoff/cbsc_core.toml is its configuration of kind analog: DRC in Magic and KLayout, LVS in Netgen
and a capacitance-only extraction pass, the integrator bench at tt, ss_cold and ff_cold and the
offset row over 30 seeds on the extracted core, and the planted layout fault (two gate wires of K1's
input pair swapped), which LVS catches. The whole modulator's configuration still simulates the
schematic of cbsc_core.

## Results

Every figure in these tables is from the transistor schematic, none from an extracted layout or the
model (the Layout section gives the extracted core's). The runs are listed below the tables, and
doc/runs.rst keeps every earlier run with its figures. The integrator bench holds int1's state across
its sweep as the loop does, so each step is the difference of two end states, and inl_pct is the
largest deviation once gain, offset and the step's share of the state before it (pole_error_pct) are
fitted; the plain straight-line fit is printed beside it as inl_raw_pct.

| Figure | Row | Limit | tt, 8 MHz | tt, 2 MHz | Worst corner | Status | Run |
|---|---|---|---|---|---|---|---|
| Transfer margin (margin_ns) | transfer_margin_8m, _2m | >= 10 ns (8 MHz), >= 40 ns (2 MHz) | 24.8 ns | 136.0 ns | 10.37 ns at ss_hot, 8 MHz; 108.5 ns at ss_cold, 2 MHz | met | AP |
| Transfer nonlinearity (inl_pct, input-referred) | transfer_inl | <= 0.1% | 0.160% | 0.055% | 0.286% at ss_cold, 8 MHz; at most 0.066% at 2 MHz | missed | AP |
| K1 edge to current off and S open (stop_ns) | transfer_stop | <= 3 ns | 0.54 ns | 0.57 ns | 0.76 ns at ss_hot, 2 MHz | met | AP |
| DAC middle-level error (dac_mid_mv, input-referred) | dac_mid (project) | <= 0.5 mV | 3.56 mV | 2.35 mV | 26.8 mV at ss_cold, 8 MHz; met only at ss_hot, 2 MHz (0.43 mV) | missed | AP |
| Offset, systematic plus 3 sigma over 30 seeds at tt (offset_mv) | offset | within +-25 mV | | | 1.14 to 3.88 mV (mean minus and plus 3 sigma of each seed's worst figure over the two modes and three input common modes) | met | AP |
| CMFB settling after its control voltage is pushed 0.2 V (settle_cycles) | cmfb_settle | <= 16 clocks | 5 | | 5 at ss_hot and ff_cold | met | AP |
| Output common mode at S, 0 and +-0.8 V of input (cm_error_mv) | cm_error (stretch) | <= 30 mV | 23.1 mV | | 35.2 mV at ss_cold | missed (stretch) | AP |
| Bias start-up into a 10 to 30 uA window, 1 and 100 us supply ramps (start_us) | bias_startup | <= 5 us | 0.037 us | | 1.67 us at ss_cold | met | AP |
| Switch on-resistance, 0.5 to 1.3 V (ron_max_kohm) | tgate_ron | <= 6 kohm | 2.38 kohm | | 5.78 kohm at ss_cold | met | AP |
| Switch leakage, 1 pF over 250 ns (leak_mv) | tgate_leak | <= 0.1 mV | 0.0002 mV | | 0.0004 mV at ss_hot | met | AP |
| DC error, 128 clocks at -0.5, 0, +0.5 FS (error_pct) | dc_error, dc_error_tt | <= 2% FS | 0.39% | 0.39% | 0.78% (two codes in 128) at ss_hot and ss_cold, 8 MHz | met | AP |
| Power from VDD, VREFP, VREFN and VCM (power_mw) | power_8m, power_2m | <= 1.5 mW (8 MHz), <= 1.0 mW (2 MHz) | 0.91 mW | 0.32 mW | | met | AP |
| Model, noise, SNDR, dsm_ctrl and its flow | model_match, noise_*, sndr_*, logic_*, flow_* | | | | | not built | |

Figures beside the rows, from the same runs:

| Figure | tt, 8 MHz | tt, 2 MHz | Worst corner | Run |
|---|---|---|---|---|
| Enable to the crossing of the shortest ramp (cross_ns) | 14.4 ns | 49.5 ns | 9.27 ns at ff_cold, 8 MHz | AP |
| Virtual-ground move in the first ns after the enable (vx_jump_mv) | 79.8 mV | 87.5 mV | 101.8 mV at ss_cold, 2 MHz | AP |
| Output common mode at the transfer's end (cm_end_mv) | 10.7 mV | 4.0 mV | 18.4 mV at ss_cold, 8 MHz | AP |
| K1 rise, 10 to 90% (k1_rise_ns), aim 0.3 ns | 0.176 ns | 0.260 ns | 0.354 ns at ss_cold, 2 MHz | AP |
| Bitstream offset at zero input (mod_dc offset_mv) | 6.25 mV | 6.25 mV | 6.25 mV (one code in 128) at every corner but ss_cold, 2 MHz (0 mV) | AP |
| Largest one-step error against the loop equations, int1 / int2 (make loop, u = 0 and 0.4 V), aims 3 / 5 mV | 6.7 / 2.1 mV | 12.9 / 10.9 mV, int2's in the first 15 clocks after reset | | AJ |
| mod_dc at tt, 8 MHz over 5 mismatch seeds (make mismatch): error_pct, bitstream offset, power_mw | 0.39 to 0.78%, -6.25 to -50.0 mV, 0.81 to 0.94 mW | | | AE |
| Newton iterations a clock of the whole modulator (make cost) | 3,700 | 3,839 | 4,217 at ff_cold, 8 MHz | U |
| Sine at -5 dBFS, 1024 clocks: fitted amplitude, SNDR of that record | -4.98 dBFS, 68.9 dB | -4.96 dBFS, 76.7 dB | | N, older netlists |

Runs:

- **AP**: `.ci/run` on a clean clone of 51d6c10 (the charge balance on vxp, the loop-state benches,
  C1 and C2 as unit capacitors and the drawn core), on this machine's 8 cores with HOME unset. It ended
  `SIGNOFF FAIL` on one item only, because the pending list still held the offset row, which it met.
  The row was then taken off the list; nothing else changed.
- **AJ**: `make loop`'s simulation on the netlists of 76dad36, with the charge balance.
- **K**: `.ci/run` on a clean clone of c8b38a6 on this machine's 8 cores, with HOME unset and
  nothing else running, which ends in `signoff run signoff/dsm.toml`. Every row ran at its own
  corners (tt, ss_hot, ss_cold and ff_cold, in both modes where the row has them), the offset row
  with its 30 fixed seeds at tt. The figures are read from the run's records and report.
- **U**: `make cost`'s bench on the same netlists at tt in both modes, and at ss_hot and ff_cold at
  8 MHz, two runs at once.
- **AG**: `.ci/run` on a clean clone of b3da466, under the same conditions as run K.
- **AA**: the cost and integrator benches at tt on the same netlists, with one tolerance changed at
  a time (doc/runs.rst, "Tolerances tried for the cost").
- **AB**: `make crossings` on the same netlists: each block's shortest bench at the three corner
  crossings that the specification's ranges allow and its four corners leave out.
- **AD**: `make steps` on the same netlists (see Simulation settings).
- **AE**: `make mismatch` on the same netlists.
- **AF**: `make loop` on the same netlists.
- **AH**: `make loop_steps` on the same netlists.
- **N**: `make sine` on netlists older than the present clock generator and K1. The sine has not
  been run since, and the SNDR of a 1024-clock record is not the specification's figure, which
  comes from the model's 16384-point spectra (`doc/sine_8m.png`, `doc/sine_2m.png`).

Run K ended `SIGNOFF OPEN` after 91.6 minutes of wall time and 655.6 CPU-minutes (39,235 s user,
101 s system) on 8 cores, against the aims of 60 minutes and 200 CPU-minutes. The eight mod_dc runs
took 63 to 71 minutes of ngspice time each, started 11 to 17 minutes into the run. 12 of the 24 spec
items passed, among them transfer_inl at every corner for the first time. offset and dac_mid missed
with the figures above, and the rows of the model, dsm_ctrl and its flow have nothing to run yet.
The planted fault (tests/faults/vls_mode_swapped.patch, the level-shifter's mode inputs swapped) was
caught: with it, transfer_margin_8m read -0.17 ns at tt with 1 of 42 transfers crossing, and
-0.15 to -0.22 ns at the other corners, against 19.95 ns or more without it.

Run AP, on 51d6c10, took 109.1 minutes of wall time and 730.0 CPU-minutes (43,688 s user, 114 s
system), with the drawn core's configuration beside the whole one and, for its last 10 minutes, a
fault check of another clone on the same machine. The eight mod_dc runs started 22 to 31 minutes into
the run. The offset row is met for the first time, at 3.88 mV: with C1 and C2 split into 20 unit
capacitors for the layout, each seed's figure fell from about 12 mV (run AK, single capacitors, with
the charge balance) to about 2 mV, so the shift network's capacitor mismatch, not K1's, set the
per-clock offset. That has not been examined beyond these two runs. transfer_inl misses at 8 MHz on
the loop-state bench, and the planted level-shifter fault was caught.

At the corner crossings (run AB) every row met at the four corners holds except transfer_inl, which
reads 0.118% at 8 MHz and 0.107% at 2 MHz at ss, 1.7 V, -40 C with low passives, and 0.102% at ff,
1.7 V, 85 C, 8 MHz. doc/runs.rst has every crossing figure.

Run AG, the same command on a clean clone of b3da466, which adds the records of runs AA to AH and the
int_offset part of `make steps` to the circuits of run K, ended `SIGNOFF OPEN` with the same figures
and verdicts after 91.3 minutes of wall time and 639.3 CPU-minutes (38,262 s user, 98 s system), the
eight mod_dc runs taking 59 to 68 minutes of ngspice time each.

Every open row, with its best figure and the attempts made, and every part of the specification not
built yet is listed in `signoff/pending`, which CI prints before `signoff run`.

## Commands

`make test` draws the core with Magic, builds every netlist from its schematic, runs the unit tests of
the measurement code and then `signoff run signoff/dsm.toml` beside `signoff run
signoff/cbsc_core.toml`, whose log follows. It is the command that `.ci/run` calls. `make sim` runs the
whole modulator at tt and 8 MHz for 64 clocks at 0.4 V of input and prints each clock's code and
integrator states against the loop equations.

| Target | Runs |
|---|---|
| `make cost` | the whole modulator for 16 clocks at tt in both modes, one run at a time, with Newton iterations and timepoints a clock |
| `make clkgen` | the clock generator alone into its modulator loads at tt and ss_cold: non-overlap, preset and strobe timing |
| `make loop` | the whole modulator for 64 clocks at tt in both modes at u = 0 and 0.4 V, each integrator's state against its one-step prediction |
| `make steps` | the integrator bench without a step limit and with a 0.05 ns limit in both modes at tt, then the cmfb and bias benches the same way |
| `make loop_steps` | the loop bench at tt, 8 MHz and 0.4 V with no step limit and with a 0.05 ns limit |
| `make mismatch` | mod_dc at tt, 8 MHz, nominal and with 5 fixed mismatch seeds |
| `make crossings` | each block's shortest bench at the corner crossings of signoff/crossings.toml |
| `make sine` | the sine bench in both modes at tt |
| `make tgate` | the switch bench at ss_cold and ff_cold |
| `make netlist` | the drawn core and the leaf netlists from xschem |
| `make layout` | the drawn core alone, build/layout/cbsc_core.gds, from layout/cbsc_core.tcl |
| `make png` | doc/cbsc_core.png from that GDS, with KLayout |

## Tools

The project needs `signoff`, the sign-off command installed on the design machines, which runs the
benches over the corners and holds every figure to the specification's limits. Only a run whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every row that failed is on the
pending list, and CI prints that list (signoff/pending) before `signoff run`. The project also needs
ngspice, xschem, Magic (which signoff also uses with Netgen and KLayout for DRC, LVS and extraction),
the sky130A PDK under `PDK_ROOT`, make, and Python 3 with NumPy, pytest and Matplotlib (installed by
`.ci/run`), and the klayout Python module for `make png`.

## Simulation settings

Every bench runs with `method=gear chgtol=1e-15 trtol=3` and one thread, set once in
signoff/dsm.toml, and no bench limits its time step below one clock period. The charge tolerance is
below the charge of the smallest gates, so the step follows K1's decision stage and xfer_ctl's hold
node. The whole-modulator decks (mod_dc, loop, cost, sine) also set device bypass, KLU in place of
the default sparse solver, and `gminsteps = 0`, so that their operating point comes from source
stepping, or where that fails from ngspice's transient operating point. KLU is not set in the
single-integrator benches, where it was three to seven times slower.

`make steps` runs the integrator, cmfb, bias and int_offset benches at tt without a step limit and
with a 0.05 ns limit. On the circuits of run K (run AD) every one of 58 integrator transfers ends at
K1's edge in both modes with either setting, and the end states differ by at most 0.70 mV
input-referred at 8 MHz and 1.45 mV at 2 MHz:

| Bench, mode | Figure | No limit | 0.05 ns |
|---|---|---|---|
| integrator, 8 MHz | margin_ns, inl_pct, dac_mid_mv | 31.23, 0.085, 0.72 | 30.89, 0.081, 0.69 |
| integrator, 2 MHz | margin_ns, inl_pct, dac_mid_mv | 153.92, 0.086, 0.38 | 152.21, 0.084, 0.41 |
| int_offset, 8 MHz | offset at VCM, +20 mV, -20 mV | -17.53, -17.96, -15.73 mV | -17.57, -18.05, -15.52 mV |
| int_offset, 2 MHz | offset at VCM, +20 mV, -20 mV | -6.08, -7.33, -1.86 mV | -6.21, -7.42, -1.88 mV |

The cmfb bench settles in 10 clocks with either setting, with cm_error_mv 14.90 and 14.07 mV, and
the bias bench starts in 0.0368 and 0.0344 us (run AD). The loop bench at 8 MHz and 0.4 V gives
one-step figures within 0.56 mV of its 0.05 ns reference (run AH). mod_dc and sine have no such
comparison, because a 0.05 ns limit over 410 clocks of the whole modulator would take about 3 hours
of one core at 8 MHz and about 11 at 2 MHz, from run R's time; the loop bench stands in for them.

ngspice's effort, from each deck's `rusage` in run K at tt (run U for the cost bench), counts Newton
iterations, because the time of an iteration doubles when eight runs share the machine:

| Bench | Clocks | Accepted timepoints | Rejected | Newton iterations | Newton iterations a clock | ngspice time |
|---|---|---|---|---|---|---|
| integrator, 8 MHz | 60 | 35,863 | 13,694 | 185,288 | 3,088 | 277 s |
| integrator, 2 MHz | 60 | 36,977 | 14,027 | 191,936 | 3,199 | 283 s |
| int_offset, seed 1, 8 then 2 MHz | 12 + 12 | 13,253 | 4,999 | 68,816 | 2,867 | 44 + 36 s |
| cmfb | 40 | 22,329 | 9,090 | 122,415 | 3,060 | 357 s |
| bias | 20 us | 98 | 31 | 416 | | 0.05 s |
| tgate | 1.6 us | 1,485 | 234 | 5,170 | | 0.06 s |
| mod_dc, 8 MHz | 410 | 273,520 | 117,700 | 1,510,509 | 3,684 | 3,828 s |
| mod_dc, 2 MHz | 410 | 282,550 | 118,461 | 1,539,456 | 3,755 | 4,007 s |
| cost, 8 MHz (run U) | 18 | 12,123 | 5,287 | 66,608 | 3,700 | 101 s |
| cost, 2 MHz (run U) | 18 | 12,481 | 5,279 | 69,095 | 3,839 | 109 s |

The whole modulator takes about 3,700 to 3,800 Newton iterations a clock at tt, against the aim of
1,750, and an iteration took about 2.5 ms in run K with eight runs on the machine against about
1.5 ms in run U with two. Most points fall in the few nanoseconds after each phase edge, where the
integrators, switches and quantizer answer it, and at each integrator's crossing; clkgen itself adds
about 1% (doc/runs.rst, run Z). Looser tolerances would halve the cost (1,740 iterations a clock
with chgtol 1e-14 and trtol 7, 1,017 with ngspice's defaults), but they move the integrator's
figures past their limits, because one step then spans K1's slow decision (run AA; doc/failures.rst,
"A long step spans K1's decision at looser tolerances"), so the settings above stay.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | Leaf schematics: cbsc_core (with zcd, vls, chg, cmfb), xfer_ctl, quant, clkgen, bias, tgate |
| spice/ | Hand-written levels above the leaves: int1, int2, dsm |
| benches/ | ngspice decks and the Python post scripts that read their records |
| layout/ | cbsc_core.tcl, the Magic script that draws cbsc_core from the kit's device generators |
| signoff/ | dsm.toml, the locked dsm.limits.toml, cbsc_core.toml for the drawn core, pending, and crossings.toml for `make crossings` |
| tests/ | Unit tests of the measurement code, and faults/ with the planted faults of signoff's faults check |
| doc/ | design_review.rst, failures.rst, runs.rst, the layout of the core (cbsc_core.png, made by `make png`), and the spectra of `make sine` |

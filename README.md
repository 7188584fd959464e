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

Every figure in these tables is from the transistor schematic, except the offset row's second figure,
which is from the extracted core, and none is from the model (the Layout section gives the extracted
core's other figures). The runs are listed below the tables, and doc/runs.rst keeps every earlier
run with its figures. The integrator bench holds int1's state across its sweep as the loop does, so
each step is the difference of two end states, and inl_pct is the largest deviation once gain, offset
and the step's share of the state before it (pole_error_pct) are fitted; the plain straight-line fit
is printed beside it as inl_raw_pct.

| Figure | Row | Limit | tt, 8 MHz | tt, 2 MHz | Worst corner | Status | Run |
|---|---|---|---|---|---|---|---|
| Transfer margin (margin_ns) | transfer_margin_8m, _2m | >= 10 ns (8 MHz), >= 40 ns (2 MHz) | 26.9 ns | 149.9 ns | 13.8 ns at ss_hot, 8 MHz; 124.4 ns at ss_cold, 2 MHz | met | BD |
| Transfer nonlinearity (inl_pct, input-referred) | transfer_inl | <= 0.1% | 0.246% | 0.071% | 0.246% at tt, 8 MHz; at most 0.086% at 2 MHz | missed | BD |
| K1 edge to current off and S open (stop_ns) | transfer_stop | <= 3 ns | 0.53 ns | 0.55 ns | 0.75 ns at ss_hot, 2 MHz | met | BD |
| DAC middle-level error (dac_mid_mv, input-referred) | dac_mid (project) | <= 0.5 mV | 3.21 mV | 2.35 mV | 29.1 mV at ss_cold, 8 MHz; met only at ss_hot, 2 MHz (0.44 mV) | missed | BD |
| Offset, systematic plus 3 sigma over 30 seeds at tt (offset_mv) | offset | within +-25 mV | | | 16.8 mV on the schematic, 19.1 mV on the extracted core (each seed's worst figure over the two modes and three input common modes) | met | BD |
| CMFB settling after its control voltage is pushed 0.2 V (settle_cycles) | cmfb_settle | <= 16 clocks | 5 | | 5 at tt, ss_hot and ff_cold | met | BD |
| Output common mode at S, 0 and +-0.8 V of input (cm_error_mv) | cm_error (stretch) | <= 30 mV | 17.8 mV | | 29.3 mV at ss_cold | met (stretch) | BD |
| Bias start-up into a 10 to 30 uA window, 1 and 100 us supply ramps (start_us) | bias_startup | <= 5 us | 0.021 us | | 1.33 us at ss_cold | met | BD |
| Switch on-resistance, 0.5 to 1.3 V (ron_max_kohm) | tgate_ron | <= 6 kohm | 2.38 kohm | | 5.78 kohm at ss_cold | met | BD |
| Switch leakage, 1 pF over 250 ns (leak_mv) | tgate_leak | <= 0.1 mV | 0.0002 mV | | 0.0004 mV at ss_hot | met | BD |
| DC error, 128 clocks at -0.5, 0, +0.5 FS (error_pct) | dc_error, dc_error_tt | <= 2% FS | 0.39% | 0.39% | 0.39% (one code in 128) at every corner but ss_cold, 8 MHz (0%) | met | BD |
| Power from VDD, VREFP, VREFN and VCM (power_mw) | power_8m, power_2m | <= 1.5 mW (8 MHz), <= 1.0 mW (2 MHz) | 1.28 mW | 0.59 mW | | met | BD |
| Model, noise, SNDR, dsm_ctrl and its flow | model_match, noise_*, sndr_*, logic_*, flow_* | | | | | not built | |

Figures beside the rows, from the same runs:

| Figure | tt, 8 MHz | tt, 2 MHz | Worst corner | Run |
|---|---|---|---|---|
| Enable to the crossing of the shortest ramp (cross_ns) | 13.5 ns | 45.0 ns | 9.06 ns at ff_cold, 8 MHz | BD |
| Virtual-ground move in the first ns after the enable (vx_jump_mv) | 78.1 mV | 73.7 mV | 98.0 mV at ss_cold, 2 MHz | BD |
| Output common mode at the transfer's end (cm_end_mv) | 10.9 mV | 4.7 mV | 17.8 mV at ss_cold, 8 MHz | BD |
| K1 rise, 10 to 90% (k1_rise_ns), aim 0.3 ns | 0.096 ns | 0.242 ns | 0.338 ns at ss_hot, 2 MHz | BD |
| Offset figures of the nominal deck, VCM / +20 mV / -20 mV (int_offset) | 0.16 / -0.93 / 1.94 mV | 0.05 / 1.07 / 0.06 mV | | BB |
| Bitstream offset at zero input (mod_dc offset_mv) | 0 mV | 6.25 mV | 6.25 mV (one code in 128) at tt, 2 MHz and ff_cold in both modes | BD |
| Largest one-step error against the loop equations, int1 / int2 (make loop, u = 0 and 0.4 V), aims 3 / 5 mV | 6.7 / 2.1 mV | 12.9 / 10.9 mV, int2's in the first 15 clocks after reset | | AJ, K1 before the offset repair |
| mod_dc at tt, 8 MHz over 5 mismatch seeds (make mismatch): error_pct, bitstream offset, power_mw | 0.39 to 0.78%, -6.25 to -50.0 mV, 0.81 to 0.94 mW | | | AE, K1 before the offset repair |
| Newton iterations a clock of the whole modulator (make cost) | 3,700 | 3,839 | 4,217 at ff_cold, 8 MHz | U, K1 before the offset repair |
| Sine at -5 dBFS, 1024 clocks: fitted amplitude, SNDR of that record | -4.98 dBFS, 68.9 dB | -4.96 dBFS, 76.7 dB | | N, older netlists |

Runs:

- **BD**: `.ci/run` on a clean clone of 669b456 (the offset repair) on this machine's 8 cores with
  HOME unset, which ends in `signoff run` on signoff/dsm.toml and signoff/cbsc_core.toml. Every row ran
  at its own corners (tt, ss_hot, ss_cold and ff_cold, in both modes where the row has them) and the
  offset rows with their 30 fixed seeds at tt. The figures are read from the run's records and
  reports; stop_ns and cross_ns at ss_cold, 2 MHz are those of the integrator's post script as
  corrected afterwards (its K1 edge is the first after the charging enable), read from the same record.
- **BE**: `.ci/run` on a clean clone of the commit with that correction, under the same conditions.
- **BB**: int_offset over 30 seeds and its nominal deck at tt on the netlists of 669b456, on the
  schematic and on the extracted core.
- **AJ**, **AE**, **U**: `make loop`, `make mismatch` and `make cost` on netlists before the offset
  repair (doc/runs.rst). They have not been rerun on the present K1.
- **AB**: `make crossings` on the netlists of c8b38a6, not rerun since.
- **N**: `make sine` on netlists older than the present clock generator and K1. The sine has not
  been run since, and the SNDR of a 1024-clock record is not the specification's figure, which
  comes from the model's 16384-point spectra (`doc/sine_8m.png`, `doc/sine_2m.png`).

Run BD took 51.2 minutes of wall time and 355.5 CPU-minutes (21,263 s user, 66 s system) with
nothing else running, against the aims of 60 minutes and 200 CPU-minutes; its eight mod_dc runs took
21 to 25 minutes of ngspice time each. It ended `SIGNOFF FAIL` for the whole modulator on
transfer_stop alone, because the post script then took a crossing of k1 at p2's start for K1's
decision (104.2 ns at ss_cold, 2 MHz), and `SIGNOFF OPEN` for the drawn core. Both planted faults
were caught. On the extracted core the integrator bench reads margin_ns 17.4 ns at tt and 29.4 ns at
ff_cold, 8 MHz, and -0.52 ns at ss_cold, where the longest ramp of 42 does not cross in time.

At the corner crossings (run AB) every row met at the four corners held except transfer_inl, which
read 0.118% at 8 MHz and 0.107% at 2 MHz at ss, 1.7 V, -40 C with low passives, and 0.102% at ff,
1.7 V, 85 C, 8 MHz, on circuits before the loop-state benches, the charge balance and the offset
repair. doc/runs.rst has every crossing figure.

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
| int_offset, 8 MHz (run BC) | offset at VCM, +20 mV, -20 mV | 0.16, -0.93, 1.94 mV | 0.03, -0.92, 1.77 mV |
| int_offset, 2 MHz (run BC) | offset at VCM, +20 mV, -20 mV | 0.05, 1.07, 0.06 mV | stopped at 10 us |

The int_offset rows are on the K1 of the offset repair, with RST_N held for 16 clocks; the limited run's 2 MHz part stopped at 10 us with "timestep too small" (6.25e-23 s), where a clock edge and a corner of the reset waveform meet, so that mode has no comparison on this K1, and the integrator, cmfb and bias benches have not been compared on it. The cmfb bench settles in 10 clocks with either setting, with cm_error_mv 14.90 and 14.07 mV, and
the bias bench starts in 0.0368 and 0.0344 us (run AD). The loop bench at 8 MHz and 0.4 V gives
one-step figures within 0.56 mV of its 0.05 ns reference (run AH). mod_dc and sine have no such
comparison, because a 0.05 ns limit over 410 clocks of the whole modulator would take about 3 hours
of one core at 8 MHz and about 11 at 2 MHz, from run R's time; the loop bench stands in for them.

ngspice's effort, from each deck's `rusage` in run BD at tt (run U for the cost bench, before the
offset repair), counts Newton iterations, because the time of an iteration depends on how many runs
share the machine:

| Bench | Clocks | Accepted timepoints | Rejected | Newton iterations | Newton iterations a clock | ngspice time |
|---|---|---|---|---|---|---|
| integrator, 8 MHz | 91 | 69,422 | 18,641 | 263,156 | 2,892 | 385 s |
| integrator, 2 MHz | 91 | 70,781 | 18,801 | 267,620 | 2,941 | 385 s |
| int_offset, seed 1, 8 then 2 MHz | 28 + 28 | 42,126 | 11,675 | 158,540 | 2,831 | 102 + 103 s |
| cmfb | 56 | 43,467 | 11,809 | 168,604 | 3,011 | 335 s |
| bias | 20 us | 250 | 67 | 1,033 | | 0.14 s |
| tgate | 1.6 us | 1,719 | 234 | 5,696 | | 0.03 s |
| mod_dc, 8 MHz | 410 | 394,692 | 118,671 | 1,514,400 | 3,694 | 1,294 s |
| mod_dc, 2 MHz | 410 | 396,356 | 117,115 | 1,535,280 | 3,745 | 1,256 s |
| cost, 8 MHz (run U) | 18 | 12,123 | 5,287 | 66,608 | 3,700 | 101 s |
| cost, 2 MHz (run U) | 18 | 12,481 | 5,279 | 69,095 | 3,839 | 109 s |

The whole modulator takes about 3,700 Newton iterations a clock at tt, against the aim of 1,750. An
iteration took about 0.85 ms in run BD and about 2.5 ms in run K, each with up to eight runs at once
on this machine's 8 cores, and about 1.5 ms in run U with two; the cause of the difference between
BD and K has not been traced. Most points fall in the few nanoseconds after each phase edge, where the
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

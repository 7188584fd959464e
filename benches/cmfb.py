"""CMFB settling after its control voltage is pushed 0.2 V up in one int1 copy and down in another, and the
output common mode at S at zero input and at +-0.8 V."""

import os
import sys
from pathlib import Path

import numpy as np

from integrator import clock_period, crossings, read_record

COLUMNS = ["clk", "p2", "aop", "aon", "bop", "bon", "ase", "bse", "inp", "inn", "actl", "bctl"]
BAND = 0.020
TAIL = 5
# the bench's schedule by clock: the push, the last hold clock, and the clocks read at each input
PUSHED = 20
SETTLED = 39
STEADY = {"zero": range(35, 40), "pos": range(44, 47), "neg": range(52, 55)}
INPUTS = {"zero": 0.0, "pos": 0.8, "neg": -0.8}
INPUT_TOLERANCE = 0.005


def at_switch(time, wave, vdd, p2, se, period):
    """The wave where S opens (se falls) in each p2 pulse, by the pulse's clock."""
    rises = crossings(time, p2, vdd / 2, True)
    opens = crossings(time, se, vdd / 2, False)
    found = {}
    for start in rises:
        later = opens[(opens > start) & (opens < start + period / 2)]
        if len(later):
            found[int(round(start / period - 0.5))] = float(np.interp(later[0], time, wave))
    return found


def settle_clocks(levels, final, band=BAND):
    """Clocks until every later level stays within band of final."""
    levels = np.asarray(levels, float)
    outside = np.flatnonzero(np.abs(levels - final) > band)
    return int(outside[-1]) + 1 if len(outside) else 0


def figures(time, waves, vdd, vcm, period):
    clocks = list(range(PUSHED, SETTLED + 1))
    levels = {}
    for side in ("a", "b"):
        common = (waves[side + "op"] + waves[side + "on"]) / 2
        levels[side] = at_switch(time, common, vdd, waves["p2"], waves[side + "se"], period)
    wanted = clocks + [k for steady in STEADY.values() for k in steady]
    missing = sorted({k for k in wanted for side in levels if k not in levels[side]})
    if missing:
        raise ValueError(f"S did not open in clocks {missing}")
    for name, steady in STEADY.items():
        for k in steady:
            u = float(np.interp((k + 0.5) * period - 3e-9, time, waves["inp"] - waves["inn"]))
            if name != "zero" and abs(u - INPUTS[name]) > INPUT_TOLERANCE:
                raise ValueError(f"the input of clock {k} is {u:.4f} V, not the schedule's")

    final = float(np.mean([levels[side][k] for side in levels for k in clocks[-TAIL:]]))
    result = {}
    for side in ("a", "b"):
        series = [levels[side][k] for k in clocks]
        result[side] = (settle_clocks(series, final), series[0] - final)
    # a push that leaves neither copy outside the band leaves nothing to settle, as when the cmfb cannot act on
    # vctl. The push down only turns the controlled branches off, so it moves the common mode less
    if max(abs(push) for _, push in result.values()) <= BAND:
        raise ValueError(f"the first transfer after the push is within {BAND * 1e3:.0f} mV of the settled common "
                         f"mode in both copies")
    common = {name: float(np.mean([levels[side][k] for side in levels for k in steady])) - vcm
              for name, steady in STEADY.items()}
    return {
        "settle_cycles": max(clocks for clocks, _ in result.values()),
        "push_a_mv": result["a"][1] * 1e3,
        "push_b_mv": result["b"][1] * 1e3,
        "cm_zero_mv": common["zero"] * 1e3,
        "cm_pos_mv": common["pos"] * 1e3,
        "cm_neg_mv": common["neg"] * 1e3,
        "cm_error_mv": max(abs(value) for value in common.values()) * 1e3,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    vcm = float(os.environ.get("SIGNOFF_VCM", "0.9"))
    time, waves = read_record(folder / "cmfb.txt", COLUMNS)
    period = clock_period(time, waves["clk"], vdd)
    for name, value in figures(time, waves, vdd, vcm, period).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    sys.exit(main())

"""DC accuracy of the whole modulator from its bitstream, read from the mod_dc record."""

import os
import sys
from pathlib import Path

import numpy as np

from integrator import clock_period, crossings, read_record

COLUMNS = ["clk", "qh", "ql", "inp", "inn"]
SUPPLIES = ["vdd", "vcm", "vrefp", "vrefn"]
REFERENCE = 0.8
FULL_SCALE = 1.6
RESET_CLOCKS = 2
SETTLING = 8
MEASURED = 128


def decode(qh, ql):
    """Thermometer code to v: 11 is +1, 01 is 0, 00 is -1, and the unused 10 counts as 0."""
    return np.where(qh & ql, 1, np.where(~qh & ~ql, -1, 0))


def bitstream(time, waves, vdd, period):
    """v of every clock, read 3/4 of a period after the clock rises, well after the decision."""
    rises = crossings(time, waves["clk"], vdd / 2, True)
    if len(rises) < 2:
        raise ValueError("the record holds fewer than two clock edges")
    moments = rises + 0.75 * period
    moments = moments[moments < time[-1]]
    qh = np.interp(moments, time, waves["qh"]) > vdd / 2
    ql = np.interp(moments, time, waves["ql"]) > vdd / 2
    inputs = np.interp(moments, time, waves["inp"] - waves["inn"])
    return decode(qh, ql), inputs


def read_bitstream(path, vdd, more=()):
    """v and the input of every clock from a record of the whole modulator, with the clock period and the record itself."""
    time, waves = read_record(path, COLUMNS + list(more))
    period = clock_period(time, waves["clk"], vdd)
    codes, inputs = bitstream(time, waves, vdd, period)
    return codes, inputs, period, time, waves


def average_power(time, currents, levels, start):
    """Power drawn from each supply after start, averaged over time: sources report the current into their + node, so a drawn current is negative."""
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise ValueError("no record after the start of the measured clocks")
    span = time[keep][-1] - time[keep][0]
    return sum(-levels[name] * np.trapezoid(currents[name][keep], time[keep]) / span for name in levels)


def dc_figures(codes, inputs, levels=3):
    """Mean of v over the measured clocks of each level, and the error against the input with the middle level's mean removed."""
    length = SETTLING + MEASURED
    if len(codes) < RESET_CLOCKS + levels * length:
        raise ValueError(f"{len(codes)} clocks in the record, expected {RESET_CLOCKS + levels * length}")
    means, applied = [], []
    for level in range(levels):
        first = RESET_CLOCKS + level * length + SETTLING
        means.append(float(np.mean(codes[first:first + MEASURED])))
        applied.append(float(np.mean(inputs[first:first + MEASURED])))
    middle = levels // 2
    errors = [abs((means[k] - means[middle]) * REFERENCE - (applied[k] - applied[middle])) / FULL_SCALE * 100
              for k in range(levels) if k != middle]
    return {
        "error_pct": max(errors),
        "offset_mv": means[middle] * REFERENCE * 1e3,
        "mean_low": means[0],
        "mean_mid": means[middle],
        "mean_high": means[-1],
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    levels = {name: float(os.environ[f"SIGNOFF_{name.upper()}"]) for name in SUPPLIES}
    codes, inputs, period, time, waves = read_bitstream(folder / "mod_dc.txt", levels["vdd"], SUPPLIES)
    for name, value in dc_figures(codes, inputs).items():
        print(f"{name} = {value:.6g}")
    power = average_power(time, waves, levels, RESET_CLOCKS * period)
    print(f"power_mw = {power * 1e3:.6g}")


if __name__ == "__main__":
    sys.exit(main())

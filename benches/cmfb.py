"""CMFB settling from the end-of-transfer output common mode of two int1 copies started 0.2 V apart."""

import os
import sys
from pathlib import Path

import numpy as np

from integrator import crossings, read_record

COLUMNS = ["clk", "p2", "aop", "aon", "bop", "bon"]
BAND = 0.020
TAIL = 5


def end_of_transfer(time, wave, vdd, p2):
    """The wave 1 ns before each p2 pulse ends."""
    falls = crossings(time, p2, vdd / 2, False)
    return np.interp(falls - 1e-9, time, wave)


def settle_clocks(levels, band=BAND, tail=TAIL):
    """Clocks until every later level stays within band of the mean of the last ones."""
    levels = np.asarray(levels, float)
    if len(levels) <= tail:
        raise ValueError(f"{len(levels)} transfers, need more than {tail}")
    final = float(np.mean(levels[-tail:]))
    outside = np.flatnonzero(np.abs(levels - final) > band)
    return (int(outside[-1]) + 1 if len(outside) else 0), final


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    vcm = float(os.environ.get("SIGNOFF_VCM", "0.9"))
    time, waves = read_record(folder / "cmfb.txt", COLUMNS)
    results = []
    for side in ("a", "b"):
        common = (waves[side + "op"] + waves[side + "on"]) / 2
        results.append(settle_clocks(end_of_transfer(time, common, vdd, waves["p2"])))
    print(f"settle_cycles = {max(clocks for clocks, _ in results)}")
    print(f"cm_error_mv = {max(abs(final - vcm) for _, final in results) * 1e3:.6g}")


if __name__ == "__main__":
    sys.exit(main())

"""Input-referred offset of int1 from steady-state steps, both modes and three input common modes."""

import os
import sys
from pathlib import Path

import numpy as np

from integrator import COLUMNS, GAIN, read_record, transfers

MODES = {"8m": 125e-9, "2m": 500e-9}
WARM = 16
CLOCKS = 12


def grouped_states(found, mode, period):
    """End states of one mode's transfers by common-mode group: (mode, group) -> end states in order."""
    groups = {}
    for item in found:
        clock = int(item["start"] // period) - WARM
        if 0 <= clock < CLOCKS:
            groups.setdefault((mode, clock // 4), []).append(item["state"])
    return groups


def offsets(groups):
    """Offset of each group: the mean of its last two increments, referred to the input."""
    result = {}
    for key, ends in sorted(groups.items()):
        if len(ends) != 4:
            raise ValueError(f"group {key} has {len(ends)} transfers, expected 4")
        result[key] = float(np.mean(np.diff(ends)[-2:])) / GAIN
    if len(result) != 6:
        raise ValueError(f"{len(result)} groups found, expected 6")
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    groups = {}
    for mode, period in MODES.items():
        time, waves = read_record(folder / f"int_offset_{mode}.txt", COLUMNS)
        groups.update(grouped_states(transfers(time, waves, vdd), mode, period))
    found = offsets(groups)
    names = {0: "vcm", 1: "vcm_plus", 2: "vcm_minus"}
    for (mode, group), value in found.items():
        print(f"offset_{mode}_{names[group]}_mv = {value * 1e3:.6g}")
    worst = max(found.values(), key=abs)
    print(f"offset_mv = {worst * 1e3:.6g}")


if __name__ == "__main__":
    sys.exit(main())

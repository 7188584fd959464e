"""Simulator cost a clock of a whole-modulator run, from ngspice's `rusage all` in the run log."""

import os
import re
import sys
from pathlib import Path

from integrator import clock_period, read_record
from loop import COLUMNS

FIELDS = {
    "iterations": "Transient iterations",
    "accepted": "Accepted timepoints",
    "rejected": "Rejected timepoints",
    "seconds": "Transient analysis time",
    "load_seconds": "Transient load time",
}


def usage(text):
    """The transient figures of the last rusage report in text."""
    found = {}
    for key, label in FIELDS.items():
        values = re.findall(rf"^{label}\s*(?:\(seconds\))?\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not values:
            raise ValueError(f"no '{label}' in the run log")
        found[key] = float(values[-1])
    if found["iterations"] <= 0 or found["accepted"] <= 0:
        raise ValueError("the run log reports no transient iterations")
    return found


def per_clock(found, clocks):
    if clocks < 1:
        raise ValueError(f"{clocks} clocks simulated")
    return {
        "newton_per_clock": found["iterations"] / clocks,
        "accepted_per_clock": found["accepted"] / clocks,
        "rejected_per_clock": found["rejected"] / clocks,
        "ms_per_iteration": 1e3 * found["seconds"] / found["iterations"],
        "load_pct": 100 * found["load_seconds"] / found["seconds"],
        "ngspice_s": found["seconds"],
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, waves = read_record(folder / "loop.txt", COLUMNS)
    clocks = round(time[-1] / clock_period(time, waves["clk"], vdd))
    figures = per_clock(usage((folder / "run.log").read_text()), clocks)
    print(f"clocks = {clocks}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

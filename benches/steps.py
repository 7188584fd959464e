"""Step independence of the integrator bench: its record with no step limit against the 0.05 ns reference."""

import sys
from pathlib import Path

from integrator import COLUMNS, GAIN, WARM, clock_index, clock_period, read_record, transfers

STOP_LIMIT = 3e-9


def ended_at_k1(item):
    """A transfer ended at K1's edge when the charge enable fell within the stop limit after k1 rose."""
    return item["k1"] is not None and item["ce"] is not None and 0 <= item["ce"] - item["k1"] <= STOP_LIMIT


def by_clock(path, vdd):
    time, waves = read_record(path, COLUMNS)
    period = clock_period(time, waves["clk"], vdd)
    return {clock_index(item, period): item for item in transfers(time, waves, vdd) if clock_index(item, period) > -WARM}


def compare(free, fine):
    """Largest input-referred difference of the end state over the clocks both records hold, and the K1 counts."""
    shared = sorted(set(free) & set(fine))
    if not shared:
        raise ValueError("the two records share no transfer")
    differences = {k: (free[k]["step"] - fine[k]["step"]) / GAIN for k in shared}
    worst = max(shared, key=lambda k: abs(differences[k]))
    return {
        "transfers": len(shared),
        "largest_mv": differences[worst] * 1e3,
        "at_clock": worst,
        "free_at_k1": sum(ended_at_k1(free[k]) for k in shared),
        "fine_at_k1": sum(ended_at_k1(fine[k]) for k in shared),
    }


def main(folder):
    folder = Path(folder)
    vdd = 1.8
    runs = sorted(path.parent.name for path in (folder / "integrator").glob("*/integrator.txt"))
    if not runs:
        raise FileNotFoundError(f"no integrator record under {folder}")
    for run in runs:
        free = by_clock(folder / "integrator" / run / "integrator.txt", vdd)
        fine = by_clock(folder / "integrator_fine" / run / "integrator.txt", vdd)
        result = compare(free, fine)
        print(f"{run}: {result['transfers']} transfers, largest step difference {result['largest_mv']:.3f} mV "
              f"input-referred at clock {result['at_clock']}, ended at K1's edge {result['free_at_k1']} (no limit) "
              f"and {result['fine_at_k1']} (0.05 ns)")


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))

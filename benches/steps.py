"""Step independence of the integrator bench, and of the loop bench with steps.py loop, each record with no
step limit against its 0.05 ns reference."""

import sys
from pathlib import Path

import numpy as np

import loop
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


def loop_states(path, vdd):
    """u, x1, x2 and v of every clock of a loop bench record."""
    time, waves = read_record(path, loop.COLUMNS)
    return loop.samples(time, waves, vdd, clock_period(time, waves["clk"], vdd))


def compare_loop(free, fine, reference=0.8):
    """The loop is a chain of integrators, so two records part once a state difference reaches a
    quantizer threshold and a code differs; from then on only per-clock figures compare. This gives
    the first clock whose code differs, the largest state differences before it, and each record's
    largest and mean one-step errors."""
    count = min(len(free[0]), len(fine[0]))
    if count <= loop.RESET_CLOCKS + loop.SKIP + 1:
        raise ValueError("the two loop records share too few clocks")
    free = [np.asarray(a[:count]) for a in free]
    fine = [np.asarray(a[:count]) for a in fine]
    differ = np.flatnonzero(free[3] != fine[3])
    first = int(differ[0]) if len(differ) else count
    result = {
        "clocks": count,
        "first_code_differs": first if len(differ) else None,
        "x1_mv": float(np.max(np.abs(free[1][:first] - fine[1][:first]), initial=0.0)) * 1e3,
        "x2_mv": float(np.max(np.abs(free[2][:first] - fine[2][:first]), initial=0.0)) * 1e3,
    }
    for name, states in (("free", free), ("fine", fine)):
        _, e1, e2 = loop.one_step(*states, reference)
        result[name] = tuple(1e3 * value for value in (np.max(np.abs(e1)), np.mean(e1), np.max(np.abs(e2)), np.mean(e2)))
    return result


def paired_records(folder, bench):
    """Each run of a bench's record with no step limit, with the same run of its _fine deck."""
    folder = Path(folder)
    record = f"{bench}.txt"
    runs = sorted(path.parent.name for path in (folder / bench).glob(f"*/{record}"))
    if not runs:
        raise FileNotFoundError(f"no {bench} record under {folder}")
    return [(run, folder / bench / run / record, folder / f"{bench}_fine" / run / record) for run in runs]


def main_loop(folder):
    vdd = 1.8
    for run, free, fine in paired_records(folder, "loop"):
        result = compare_loop(loop_states(free, vdd), loop_states(fine, vdd))
        first = result["first_code_differs"]
        print(f"{run}: {result['clocks']} clocks, first code that differs at clock "
              f"{first if first is not None else 'none'}, largest state difference before it {result['x1_mv']:.3f} mV "
              f"(int1) and {result['x2_mv']:.3f} mV (int2)")
        for name in ("free", "fine"):
            print(f"  {name}: one-step error of int1 largest %.3f mV, mean %.3f mV; of int2 largest %.3f mV, "
                  f"mean %.3f mV" % result[name])


def main(folder, part="integrator"):
    if part == "loop":
        return main_loop(folder)
    vdd = 1.8
    for run, free, fine in paired_records(folder, "integrator"):
        result = compare(by_clock(free, vdd), by_clock(fine, vdd))
        print(f"{run}: {result['transfers']} transfers, largest step difference {result['largest_mv']:.3f} mV "
              f"input-referred at clock {result['at_clock']}, ended at K1's edge {result['free_at_k1']} (no limit) "
              f"and {result['fine_at_k1']} (0.05 ns)")


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))

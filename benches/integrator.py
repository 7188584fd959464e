"""Transfer figures of int1 from the integrator bench's record."""

import os
import sys
from pathlib import Path

import numpy as np

COLUMNS = ["clk", "p2", "vop", "von", "vxp", "vxn", "k1", "ce", "se", "inp", "inn"]
GAIN = 0.25
FULL_SCALE = 1.6
WARM = 2
# the bench's schedule: the nine inputs of group A in the order run, from its first clock at each common
# mode (nominal, +20 mV, -20 mV), and group B's input and feedback level from its first clock
ORDER_A = [-0.8, -0.2, 0.0, 0.2, 0.4, 0.6, 0.8, -0.6, -0.4]
FIRST_A = [40, 16, 79]
ORDER_B = [(0.75, 0), (-0.65, 1), (0.05, -1), (0.05, 1), (-0.65, -1), (0.4, -1), (-0.3, 0), (0.4, 1),
           (-0.65, 0), (0.05, 0), (0.75, 1), (-0.3, -1), (0.4, 0), (-0.3, 1), (0.75, -1)]
FIRST_B = 49
# each group A by input, low to high, and each level of group B by input
NINE = [[first + ORDER_A.index(u) for u in sorted(ORDER_A)] for first in FIRST_A]
FIVE = {level: [FIRST_B + ORDER_B.index((u, level)) for u in sorted({u for u, _ in ORDER_B})] for level in (-1, 0, 1)}
SCHEDULE = {**{first + j: u for first in FIRST_A for j, u in enumerate(ORDER_A)},
            **{FIRST_B + j: u for j, (u, _) in enumerate(ORDER_B)}}
# the input the record shows against the schedule's, beyond which the record is not this bench's
INPUT_TOLERANCE = 0.005
# the virtual ground's jump at the enable is taken from this long before ce's mid-rail rise, because the
# level shifter reaches the virtual ground with le and the pfet charging switch turns on with ceb, both a
# few gate delays before ce
LEAD = 0.5e-9


def read_record(path, columns):
    """Time and one array a column from an ngspice wrdata file, which repeats time before every vector."""
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 * len(columns):
        raise ValueError(f"{path}: {table.shape[1]} columns, expected {2 * len(columns)}")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(columns)}


def crossings(time, wave, level, rising):
    """Interpolated times at which wave passes level, upward or downward."""
    above = wave > level
    edges = np.flatnonzero(above[1:] != above[:-1])
    edges = edges[above[edges + 1] == rising]
    fraction = (level - wave[edges]) / (wave[edges + 1] - wave[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def value_at(time, wave, moment):
    return float(np.interp(moment, time, wave))


def transfers(time, waves, vdd):
    """One entry for each p2 pulse: its edges, the comparator and enable edges, the end state and the step
    from the end state of the pulse before (from zero for the first)."""
    half = vdd / 2
    rises = crossings(time, waves["p2"], half, True)
    falls = crossings(time, waves["p2"], half, False)
    k1_rises = crossings(time, waves["k1"], half, True)
    k1_lows = crossings(time, waves["k1"], 0.1 * vdd, True)
    k1_highs = crossings(time, waves["k1"], 0.9 * vdd, True)
    ce_falls = crossings(time, waves["ce"], half, False)
    ce_rises = crossings(time, waves["ce"], half, True)
    vx = waves["vxp"] - waves["vxn"]
    vx_zeros = np.sort(np.concatenate([crossings(time, vx, 0.0, True), crossings(time, vx, 0.0, False)]))
    se_falls = crossings(time, waves["se"], half, False)
    found = []
    previous = 0.0
    for start in rises:
        later = falls[falls > start]
        if not len(later):
            break
        end = later[0]
        enable = ce_rises[(ce_rises > start) & (ce_rises < end)]
        enable = enable[0] if len(enable) else None
        # k1 rests near its threshold between transfers and can cross it in the kick at p2's start, before
        # the preset resets K1, so its decision is the first edge after the charging enable
        after = start if enable is None else enable
        k1 = k1_rises[(k1_rises > after) & (k1_rises < end)]
        ce = ce_falls[(ce_falls > start) & (ce_falls < end + 5e-9)]
        se = se_falls[(se_falls > start) & (se_falls < end + 5e-9)]
        # the edge's 10% point is the last one before its first 90% point
        high = k1_highs[(k1_highs > after) & (k1_highs < end)]
        low = k1_lows[(k1_lows > after) & (k1_lows < high[0])] if len(high) else []
        rise = high[0] - low[-1] if len(low) else None
        # the crossing K1 answered: the last zero of the virtual ground before k1's edge
        zeros = vx_zeros[(vx_zeros > start) & (vx_zeros < k1[0])] if len(k1) else []
        probe = end - 1e-9
        state = value_at(time, waves["vop"] - waves["von"], probe)
        found.append({
            "start": start,
            "end": end,
            "k1": k1[0] if len(k1) else None,
            "k1_rise": rise,
            "ce": ce[-1] if len(ce) else None,
            "se": se[-1] if len(se) else None,
            "u": value_at(time, waves["inp"] - waves["inn"], start - 3e-9),
            "state": state,
            "step": state - previous,
            "vx": value_at(time, vx, probe),
            "cm": value_at(time, (waves["vop"] + waves["von"]) / 2, probe),
            "ce_rise": enable,
            "cross": zeros[-1] if len(zeros) else None,
            "cross_cm": value_at(time, (waves["vxp"] + waves["vxn"]) / 2, zeros[-1]) if len(zeros) else None,
            "vx_enable": value_at(time, vx, enable - LEAD) if enable is not None else None,
            "jump": jump(time, vx, enable - LEAD, enable + 1e-9) if enable is not None else None,
        })
        previous = state
    return found


def jump(time, wave, begin, end):
    """Largest move of wave from its value at begin until end, over the sampled points and both ends."""
    inside = (time > begin) & (time < end)
    start = value_at(time, wave, begin)
    values = np.concatenate([wave[inside], [value_at(time, wave, end)]])
    return float(np.max(np.abs(values - start)))


def clock_period(time, clock, vdd):
    """The median spacing of the clock's rising edges."""
    rises = crossings(time, clock, vdd / 2, True)
    if len(rises) < 3:
        raise ValueError("the record holds fewer than three clock edges")
    return float(np.median(np.diff(rises)))


def clock_index(transfer, period, warm=WARM):
    """The bench's clock number of a transfer, counted after the warm-up, from its p2 start at about (k + 1/2) periods."""
    return int(round(transfer["start"] / period - 0.5)) - warm


def best_fit_deviation(inputs, steps):
    """Largest distance of the steps from their least-squares line, and that line's slope and intercept."""
    inputs = np.asarray(inputs, float)
    steps = np.asarray(steps, float)
    if len(inputs) < 3:
        raise ValueError("a best-fit line needs at least three points")
    slope, intercept = np.polyfit(inputs, steps, 1)
    return float(np.max(np.abs(steps - (slope * inputs + intercept)))), float(slope), float(intercept)


def state_fit(by_clock):
    """Least-squares fit of the steps of the three groups A, each with its own slope and intercept against
    the input, and one term in the end state before the step, which the loop sees as an error of the
    integrator's pole and not as nonlinearity. Gives the largest deviation, group 0's slope and intercept,
    and the state term."""
    rows, steps = [], []
    for group, clocks in enumerate(NINE):
        for k in clocks:
            row = np.zeros(2 * len(NINE) + 1)
            row[2 * group] = by_clock[k]["u"]
            row[2 * group + 1] = 1.0
            row[-1] = by_clock[k - 1]["state"]
            rows.append(row)
            steps.append(by_clock[k]["step"])
    rows, steps = np.asarray(rows), np.asarray(steps)
    coefficients = np.linalg.lstsq(rows, steps, rcond=None)[0]
    deviation = float(np.max(np.abs(steps - rows @ coefficients)))
    return deviation, float(coefficients[0]), float(coefficients[1]), float(coefficients[-1])


def dac_middle(by_clock, pole):
    """Mean over group B's inputs of the middle level's step against the mean of the outer levels' steps,
    each step less pole times the state before it."""
    levels = {v: [by_clock[k]["step"] - pole * by_clock[k - 1]["state"] for k in FIVE[v]] for v in (-1, 0, 1)}
    return np.mean([(plus + minus) / 2 - zero for plus, minus, zero in zip(levels[1], levels[-1], levels[0])])


def figures(time, waves, vdd, period):
    by_clock = {clock_index(item, period): item for item in transfers(time, waves, vdd)}
    wanted = sorted(SCHEDULE)
    missing = [k for k in wanted if k not in by_clock or k - 1 not in by_clock]
    if missing:
        raise ValueError(f"no transfer found in clocks {missing} or the clock before")
    astray = [k for k in wanted if abs(by_clock[k]["u"] - SCHEDULE[k]) > INPUT_TOLERANCE]
    if astray:
        raise ValueError(f"the input of clocks {astray} is not the schedule's")
    used = [by_clock[k] for k in wanted]

    margins = [item["end"] - item["ce"] for item in used if item["ce"] is not None]
    if len(margins) < len(used):
        raise ValueError("a transfer has no falling charge enable")
    stops = [max(item["ce"], item["se"]) - item["k1"] for item in used if item["k1"] is not None and item["se"] is not None]

    raw = []
    for clocks in NINE:
        points = [by_clock[k] for k in clocks]
        raw.append(best_fit_deviation([p["u"] for p in points], [p["step"] for p in points])[0])
    deviation, gain, offset, pole = state_fit(by_clock)
    inl = deviation / GAIN / FULL_SCALE * 100

    # each step of group B less its share of the state before it, as found in group A
    middle = dac_middle(by_clock, pole)
    middle_raw = dac_middle(by_clock, 0.0)

    crossing_cm = [np.mean([by_clock[k]["cross_cm"] for k in clocks if by_clock[k]["cross_cm"] is not None] or [np.nan])
                   for clocks in NINE]
    nominal = [by_clock[k]["cm"] for k in NINE[0]]
    result = {
        "margin_ns": min(margins) * 1e9,
        "inl_pct": inl,
        "overshoot_mv": max(abs(item["vx"]) for item in used) * 1e3,
        "cm_end_mv": (max(nominal) - min(nominal)) * 1e3,
        "gain": gain,
        "offset_mv": offset / gain * 1e3,
        "dac_mid_mv": abs(middle) / GAIN * 1e3,
        "dac_mid_signed_mv": middle / GAIN * 1e3,
        "dac_mid_raw_mv": abs(middle_raw) / GAIN * 1e3,
        "inl_raw_pct": max(raw) / GAIN / FULL_SCALE * 100,
        "pole_error_pct": pole * 100,
        "cross_cm_shift_mv": (crossing_cm[1] - crossing_cm[2]) / 2 * 1e3,
        "state_max_mv": max(abs(item["state"]) for item in used) * 1e3,
        "crossed": sum(item["k1"] is not None for item in used),
        "transfers": len(used),
    }
    if stops:
        result["stop_ns"] = max(stops) * 1e9
    # time from the charging enable to the crossing, shortest over the transfers (the shortest ramp)
    delays = [item["cross"] - item["ce_rise"] for item in used if item["cross"] is not None and item["ce_rise"] is not None]
    if delays:
        result["cross_ns"] = min(delays) * 1e9
    # the virtual ground's largest move in the first nanosecond after the enable, on the transfer that starts
    # nearest its crossing, where the ramp itself moves least and the kick of the enable shows
    enabled = [item for item in used if item["jump"] is not None]
    if enabled:
        nearest = min(enabled, key=lambda item: abs(item["vx_enable"]))
        result["vx_jump_mv"] = nearest["jump"] * 1e3
    rises = [item["k1_rise"] for item in used if item["k1_rise"] is not None]
    if rises:
        result["k1_rise_ns"] = max(rises) * 1e9
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    time, waves = read_record(folder / "integrator.txt", COLUMNS)
    period = clock_period(time, waves["clk"], vdd)
    for name, value in figures(time, waves, vdd, period).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())

"""One-step check of the whole modulator's loop: each integrator's measured state against the loop
equations applied to the measured states, input and codes of the clock before.

The plan's loop, with states and input in volts and Vr = VREFP - VREFN:

    x1[n]   = x1[n-1] + c1 (u[n] - Vr v[n])
    x2[n+1] = x2[n] + c2 x1[n] - f2 Vr v[n]

Int1 samples u in phase 1 (CLK high) and transfers in phase 2 with the code v[n] decided as phase 1
ended. Int2 transfers in the next phase 1, on the charge that S left on its sampling capacitor at
int1's crossing. So x1[n] is read from int2's sampling capacitor late in phase 2 of clock n, x2[n+1]
from int2's output late in phase 1 of clock n + 1, and v[n] in phase 2 of clock n.
"""

import os
import sys
from pathlib import Path

import numpy as np

from integrator import clock_period, crossings, read_record
from mod_dc import decode

COLUMNS = ["clk", "qh", "ql", "inp", "inn", "s1p", "s1n", "o2p", "o2n"]
C1 = 0.25
C2 = 0.25
F2 = 1 / 16
RESET_CLOCKS = 2
# the first clocks after reset are left out: the loop starts from the cleared state there
SKIP = 2


def samples(time, waves, vdd, period):
    """Per clock after reset: u, x1 and v in phase 2 of that clock, x2 late in its phase 1."""
    rises = crossings(time, waves["clk"], vdd / 2, True)
    rises = rises[rises + period < time[-1]]
    if len(rises) < RESET_CLOCKS + SKIP + 3:
        raise ValueError(f"the record holds {len(rises)} whole clocks")
    at = lambda name, moments: np.interp(moments, time, waves[name])
    late1 = rises + 0.45 * period
    late2 = rises + 0.95 * period
    x1 = at("s1p", late2) - at("s1n", late2)
    x2 = at("o2p", late1) - at("o2n", late1)
    u = at("inp", rises) - at("inn", rises)
    v = decode(at("qh", late2) > vdd / 2, at("ql", late2) > vdd / 2)
    return u, x1, x2, v


def one_step(u, x1, x2, v, reference):
    """Errors of x1[n] and x2[n+1] against the loop equations on the measured values of clock n - 1 and n."""
    first = RESET_CLOCKS + SKIP
    n = np.arange(first, len(u) - 1)
    x1_pred = x1[n - 1] + C1 * (u[n] - reference * v[n])
    x2_pred = x2[n] + C2 * x1[n] - F2 * reference * v[n]
    return n, x1[n] - x1_pred, x2[n + 1] - x2_pred


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    reference = float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VREFN"])
    time, waves = read_record(folder / "loop.txt", COLUMNS)
    period = clock_period(time, waves["clk"], vdd)
    u, x1, x2, v = samples(time, waves, vdd, period)
    n, e1, e2 = one_step(u, x1, x2, v, reference)
    print("clock  u_mv  v  x1_mv  x1_err_mv  x2_mv  x2_err_mv")
    for k, a, b in zip(n, e1, e2):
        print(f"{k - RESET_CLOCKS:5d} {1e3 * u[k]:6.1f} {v[k]:2d} {1e3 * x1[k]:7.1f} {1e3 * a:9.2f} "
              f"{1e3 * x2[k + 1]:7.1f} {1e3 * b:9.2f}")
    print(f"x1_err_max_mv = {1e3 * np.max(np.abs(e1)):.3f}")
    print(f"x2_err_max_mv = {1e3 * np.max(np.abs(e2)):.3f}")
    print(f"x1_err_mean_mv = {1e3 * np.mean(e1):.3f}")
    print(f"x2_err_mean_mv = {1e3 * np.mean(e2):.3f}")
    print(f"clocks = {len(n)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

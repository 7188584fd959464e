import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402

VR = 0.8


def ideal_loop(u, clocks, gain=1.0):
    """States and codes of the plan's loop with a quantizer at +-Vr/32; gain scales c1 alone."""
    x1 = np.zeros(clocks)
    x2 = np.zeros(clocks + 1)
    v = np.zeros(clocks, dtype=int)
    for n in range(clocks):
        v[n] = 1 if x2[n] > VR / 32 else (-1 if x2[n] < -VR / 32 else 0)
        x1[n] = (x1[n - 1] if n else 0.0) + gain * loop.C1 * (u - VR * v[n])
        x2[n + 1] = x2[n] + loop.C2 * x1[n] - loop.F2 * VR * v[n]
    return np.full(clocks, u), x1, x2[:clocks], v


def test_one_step_of_the_ideal_loop_is_zero():
    u, x1, x2, v = ideal_loop(0.3, 40)
    _, e1, e2 = loop.one_step(u, x1, x2, v, VR)
    assert np.max(np.abs(e1)) < 1e-12
    assert np.max(np.abs(e2)) < 1e-12


def test_one_step_sees_a_gain_error_of_int1():
    u, x1, x2, v = ideal_loop(0.3, 40, gain=1.02)
    _, e1, _ = loop.one_step(u, x1, x2, v, VR)
    increments = loop.C1 * (u - VR * v)
    assert np.max(np.abs(e1)) == pytest.approx(0.02 * np.max(np.abs(increments[loop.RESET_CLOCKS + loop.SKIP:-1])))


def test_one_step_sees_one_wrong_code():
    u, x1, x2, v = ideal_loop(0.0, 40)
    v = v.copy()
    v[20] += 1 if v[20] < 1 else -1
    n, e1, e2 = loop.one_step(u, x1, x2, v, VR)
    assert np.max(np.abs(e1)) == pytest.approx(loop.C1 * VR)
    assert n[np.argmax(np.abs(e1))] == 20


def test_samples_need_enough_clocks():
    time = np.linspace(0, 3e-6, 3001)
    waves = {name: np.zeros_like(time) for name in loop.COLUMNS}
    waves["clk"] = np.where((time % 1e-6) < 0.5e-6, 1.8, 0.0)
    with pytest.raises(ValueError):
        loop.samples(time, waves, 1.8, 1e-6)


def test_loop_step_comparison_finds_the_first_code_that_differs():
    import steps

    u, x1, x2, v = ideal_loop(0.3, 40)
    moved = [u, x1 + 0.002, x2.copy(), v.copy()]
    moved[2][5] -= 0.004
    moved[3][20] = 0 if moved[3][20] else 1
    moved[1][25] += 0.5
    result = steps.compare_loop((u, x1, x2, v), moved, VR)
    assert result["clocks"] == 40
    assert result["first_code_differs"] == 20
    assert result["x1_mv"] == pytest.approx(2.0)
    assert result["x2_mv"] == pytest.approx(4.0)
    assert result["free"][0] < 1e-9
    assert result["fine"][0] > 1.0

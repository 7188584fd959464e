import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import cmfb  # noqa: E402
import int_offset  # noqa: E402
import integrator  # noqa: E402
import mod_dc  # noqa: E402
import steps  # noqa: E402

CASES = Path(__file__).parent / "cases"


# edges

def test_crossings_of_a_ramp_are_interpolated():
    time = np.linspace(0, 10e-9, 11)
    wave = np.linspace(0, 1.8, 11)
    assert integrator.crossings(time, wave, 0.9, True) == pytest.approx([5e-9])
    assert len(integrator.crossings(time, wave, 0.9, False)) == 0


def test_crossings_keep_rising_and_falling_apart():
    time = np.arange(0, 100e-9, 0.1e-9)
    wave = 0.9 + 0.9 * np.sin(2 * np.pi * time / 40e-9)
    rising = integrator.crossings(time, wave, 0.9, True)
    falling = integrator.crossings(time, wave, 0.9, False)
    assert rising[1] == pytest.approx(40e-9, abs=1e-12)
    assert falling[0] == pytest.approx(20e-9, abs=1e-12)


# best-fit line

def test_best_fit_deviation_finds_a_known_cubic():
    inputs = np.linspace(-0.8, 0.8, 9)
    steps = 0.25 * inputs + 0.002 * (inputs / 0.8) ** 3
    deviation, slope, intercept = integrator.best_fit_deviation(inputs, steps)
    residual = steps - np.polyval(np.polyfit(inputs, steps, 1), inputs)
    assert deviation == pytest.approx(np.max(np.abs(residual)))
    assert 0.0004 < deviation < 0.001
    assert slope == pytest.approx(0.25, abs=0.002)
    assert intercept == pytest.approx(0, abs=1e-12)


def test_best_fit_deviation_of_a_line_is_zero():
    inputs = np.linspace(-0.8, 0.8, 9)
    deviation, slope, _ = integrator.best_fit_deviation(inputs, 0.5 * inputs + 0.01)
    assert deviation == pytest.approx(0, abs=1e-12)
    assert slope == pytest.approx(0.5)


def test_best_fit_needs_three_points():
    with pytest.raises(ValueError):
        integrator.best_fit_deviation([0, 1], [0, 1])


# record reading

def test_missing_record_fails(tmp_path):
    with pytest.raises(OSError):
        integrator.read_record(tmp_path / "absent.txt", integrator.COLUMNS)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("0 1 0 2\n1e-9 x 1e-9 y\n")
    with pytest.raises(ValueError):
        integrator.read_record(path, ["a", "b"])


def test_record_with_a_missing_column_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(ValueError):
        integrator.read_record(path, ["a", "b", "c"])


# synthetic integrator record

def synthetic_integrator(period=125e-9, delay=2e-9, stop=0.5e-9, cubic=0.0, vdd=1.8, drop=None, rise=None,
                         slope=None, kick=0.0, early=None, kicked=None, middle=0.0, pole=0.0):
    """Square p2, k1 rising at a fixed time into each transfer (as a ramp where rise maps clocks to ramp lengths), ce
    and se falling 'stop' later, and the step as given. With a slope (V/s) the virtual ground ramps from the enable to
    zero at the crossing, after a step of 'kick' 0.1 ns into the enable (in the clocks listed in kicked, or in all), and
    early maps clocks to a shorter time from the enable to the crossing; without one it stays at 4 mV. 'middle' is added
    to the step of the clocks at v = 0 in the feedback sweep. The state accumulates the steps, and the hold clocks
    take it back as the bench does. 'pole' adds that share of the state to each step."""
    step = 0.05e-9
    warm = integrator.WARM
    time = np.arange(0, (89 + warm) * period, step)
    phase = time % period
    clock = np.floor(time / period).astype(int) - warm
    p2 = np.where((phase > period / 2 + 2e-9) & (phase < period - 0.5e-9), vdd, 0.0)
    crossing = period / 2 + 2e-9 + 20e-9
    k1 = np.where((phase > crossing + delay) & (p2 > 0), vdd, 0.0)
    for slow_clock, length in (rise or {}).items():
        ramp = np.clip((phase - crossing - delay) / length, 0, 1) * vdd
        k1 = np.where((clock == slow_clock) & (p2 > 0), ramp, k1)
    done = phase > crossing + delay + stop
    ce = np.where((phase > period / 2 + 6e-9) & ~done & (p2 > 0), vdd, 0.0)
    se = np.where((p2 > 0) & ~done, vdd, 0.0)
    if drop is not None:
        k1[clock == drop] = 0
    levels = {integrator.FIRST_B + j: level for j, (_, level) in enumerate(integrator.ORDER_B)}
    u = np.zeros_like(time)
    x1 = np.zeros_like(time)
    state = 0.0
    for k in range(1, 88):
        value = integrator.SCHEDULE.get(k, float(np.clip(-3 * state, -0.8, 0.8)))
        level = levels.get(k, 0)
        state += pole * state + 0.25 * (value - 0.8 * level) + cubic * (value / 0.8) ** 3 + (middle if k in levels and level == 0 else 0.0)
        u[clock == k] = value
        x1[((clock == k) & (phase > period / 2 + 2e-9)) | ((clock == k + 1) & (phase <= period / 2 + 2e-9))] = state
    inp, inn = 0.9 + u / 2, 0.9 - u / 2
    vop, von = 0.9 + x1 / 2, 0.9 - x1 / 2
    vx = np.full_like(time, 0.004)
    if slope is not None:
        enable = period / 2 + 6e-9
        to_cross = np.full_like(time, crossing - enable)
        for fast_clock, length in (early or {}).items():
            to_cross[clock == fast_clock] = length
        since = phase - enable
        step = np.full_like(time, kick) if kicked is None else np.where(np.isin(clock, list(kicked)), kick, 0.0)
        ramp = slope * (since - to_cross) - step * (since <= 0.1e-9)
        vx = np.where((since > 0) & (since < to_cross), ramp, vx)
        vx = np.where((since <= 0) & (p2 > 0), slope * -to_cross - step, vx)
    return time, {"clk": np.where(phase < period / 2, vdd, 0.0), "p2": p2, "vop": vop, "von": von,
                  "vxp": 0.9 + vx / 2, "vxn": 0.9 - vx / 2, "k1": k1, "ce": ce, "se": se, "inp": inp, "inn": inn}


def test_integrator_figures_of_a_known_record():
    time, waves = synthetic_integrator()
    result = integrator.figures(time, waves, 1.8, 125e-9)
    transfer_end = 125e-9 - 0.5e-9
    decided = 125e-9 / 2 + 2e-9 + 20e-9 + 2e-9 + 0.5e-9
    assert result["margin_ns"] == pytest.approx((transfer_end - decided) * 1e9, abs=0.1)
    assert result["stop_ns"] == pytest.approx(0.5, abs=0.1)
    assert result["inl_pct"] == pytest.approx(0, abs=1e-3)
    assert result["gain"] == pytest.approx(0.25, abs=1e-3)
    assert result["overshoot_mv"] == pytest.approx(4, abs=0.01)
    assert result["dac_mid_mv"] == pytest.approx(0, abs=1e-6)
    assert result["crossed"] == 42
    assert result["transfers"] == 42


def test_integrator_dac_mid_is_a_magnitude_in_both_signs():
    high = integrator.figures(*synthetic_integrator(middle=0.25e-3), 1.8, 125e-9)
    low = integrator.figures(*synthetic_integrator(middle=-0.5e-3), 1.8, 125e-9)
    assert high["dac_mid_signed_mv"] == pytest.approx(-1.0, abs=0.01)
    assert high["dac_mid_mv"] == pytest.approx(1.0, abs=0.01)
    assert low["dac_mid_signed_mv"] == pytest.approx(2.0, abs=0.01)
    assert low["dac_mid_mv"] == pytest.approx(2.0, abs=0.01)
    assert high["inl_pct"] == pytest.approx(0, abs=1e-3)


def test_integrator_k1_rise_is_the_slowest_edge_in_both_orders():
    early = integrator.figures(*synthetic_integrator(rise={16: 1.0e-9, 40: 0.5e-9}), 1.8, 125e-9)
    late = integrator.figures(*synthetic_integrator(rise={16: 0.5e-9, 40: 1.0e-9}), 1.8, 125e-9)
    assert early["k1_rise_ns"] == pytest.approx(0.8, abs=0.06)
    assert late["k1_rise_ns"] == pytest.approx(0.8, abs=0.06)


def test_integrator_k1_rise_of_a_step_is_one_sample():
    result = integrator.figures(*synthetic_integrator(), 1.8, 125e-9)
    assert result["k1_rise_ns"] < 0.06


def test_integrator_inl_is_referred_to_the_input():
    time, waves = synthetic_integrator(cubic=0.002)
    deviation, _, _ = integrator.best_fit_deviation(np.linspace(-0.8, 0.8, 9), 0.002 * np.linspace(-1, 1, 9) ** 3)
    result = integrator.figures(time, waves, 1.8, 125e-9)
    assert result["inl_raw_pct"] == pytest.approx(deviation / 0.25 / 1.6 * 100, rel=0.02)
    # the state term takes a little of a cubic, as the states follow the inputs
    assert result["inl_pct"] == pytest.approx(deviation / 0.25 / 1.6 * 100, rel=0.1)


def test_integrator_steps_are_differences_of_end_states():
    time, waves = synthetic_integrator()
    found = integrator.transfers(time, waves, 1.8)
    states = [item["state"] for item in found]
    assert [item["step"] for item in found[1:]] == pytest.approx(np.diff(states))
    assert found[0]["step"] == pytest.approx(states[0])
    result = integrator.figures(time, waves, 1.8, 125e-9)
    assert 200 < result["state_max_mv"] < 300


def test_integrator_pole_error_is_not_nonlinearity():
    result = integrator.figures(*synthetic_integrator(pole=0.002), 1.8, 125e-9)
    assert result["pole_error_pct"] == pytest.approx(0.2, abs=1e-3)
    assert result["inl_pct"] == pytest.approx(0, abs=1e-3)
    assert result["inl_raw_pct"] > 0.02
    assert result["dac_mid_mv"] == pytest.approx(0, abs=1e-3)
    assert result["dac_mid_raw_mv"] > 0.1


def test_integrator_input_off_the_schedule_fails():
    time, waves = synthetic_integrator()
    waves["inp"] = waves["inp"] + 0.01 * (np.floor(time / 125e-9) == 50 + integrator.WARM)
    with pytest.raises(ValueError):
        integrator.figures(time, waves, 1.8, 125e-9)


def test_integrator_k1_rise_ignores_a_kick_at_the_start_of_p2():
    time, waves = synthetic_integrator()
    phase = time % 125e-9
    waves["k1"] = np.where((phase > 125e-9 / 2 + 2.1e-9) & (phase < 125e-9 / 2 + 2.3e-9), 0.3, waves["k1"])
    assert integrator.figures(time, waves, 1.8, 125e-9)["k1_rise_ns"] < 0.06


def test_integrator_stop_ignores_k1_crossing_before_the_enable():
    # k1 rising past half the supply just after p2 starts and falling again before the enable, as it
    # does from rest near its threshold
    time, waves = synthetic_integrator(stop=0.5e-9)
    phase = time % 125e-9
    early = (phase > 125e-9 / 2 + 2.2e-9) & (phase < 125e-9 / 2 + 2.8e-9)
    waves["k1"] = np.where(early, 1.8, waves["k1"])
    result = integrator.figures(time, waves, 1.8, 125e-9)
    assert result["stop_ns"] == pytest.approx(0.5, abs=0.1)
    assert result["k1_rise_ns"] < 0.06
    assert result["crossed"] == 42


def test_integrator_stop_grows_with_a_slower_flip_flop():
    fast = integrator.figures(*synthetic_integrator(stop=0.5e-9), 1.8, 125e-9)
    slow = integrator.figures(*synthetic_integrator(stop=2e-9), 1.8, 125e-9)
    assert slow["stop_ns"] == pytest.approx(2.0, abs=0.1)
    assert slow["margin_ns"] == pytest.approx(fast["margin_ns"] - 1.5, abs=0.1)


def test_integrator_counts_a_transfer_without_a_decision():
    result = integrator.figures(*synthetic_integrator(drop=50), 1.8, 125e-9)
    assert result["crossed"] == 41


def test_integrator_without_a_crossing_prints_no_crossing_time():
    result = integrator.figures(*synthetic_integrator(), 1.8, 125e-9)
    assert "cross_ns" not in result
    assert result["vx_jump_mv"] == pytest.approx(0, abs=1e-9)


def test_integrator_cross_time_is_the_shortest_ramp():
    result = integrator.figures(*synthetic_integrator(slope=5e6), 1.8, 125e-9)
    assert result["cross_ns"] == pytest.approx(16, abs=0.1)
    short = integrator.figures(*synthetic_integrator(slope=5e6, early={44: 3e-9}), 1.8, 125e-9)
    assert short["cross_ns"] == pytest.approx(3, abs=0.1)


def test_integrator_jump_holds_the_kick_and_one_nanosecond_of_ramp():
    ramp = integrator.figures(*synthetic_integrator(slope=5e6), 1.8, 125e-9)
    kicked = integrator.figures(*synthetic_integrator(slope=5e6, kick=0.15), 1.8, 125e-9)
    assert ramp["vx_jump_mv"] == pytest.approx(5, abs=0.3)
    assert kicked["vx_jump_mv"] == pytest.approx(155, abs=0.3)
    assert kicked["cross_ns"] == pytest.approx(ramp["cross_ns"], abs=0.1)


def test_integrator_jump_is_read_on_the_ramp_that_starts_nearest_its_crossing():
    near = integrator.figures(*synthetic_integrator(slope=5e6, kick=0.05, early={44: 3e-9}, kicked=[44]), 1.8, 125e-9)
    far = integrator.figures(*synthetic_integrator(slope=5e6, kick=0.15, early={44: 3e-9}, kicked=[52]), 1.8, 125e-9)
    assert near["vx_jump_mv"] == pytest.approx(55, abs=0.3)
    assert far["vx_jump_mv"] == pytest.approx(5, abs=0.3)


def test_integrator_record_cut_short_fails():
    time, waves = synthetic_integrator()
    keep = time < (30 + integrator.WARM) * 125e-9
    with pytest.raises(ValueError):
        integrator.figures(time[keep], {name: wave[keep] for name, wave in waves.items()}, 1.8, 125e-9)


# bitstream and dc error

def test_decode_treats_the_unused_code_as_zero():
    qh = np.array([True, False, False, True])
    ql = np.array([True, True, False, False])
    assert list(mod_dc.decode(qh, ql)) == [1, 0, -1, 0]


def levels_record(means, inputs):
    codes, applied = [0, 0], [0.0, 0.0]
    for mean, value in zip(means, inputs):
        ones = int(round((mean + 1) / 2 * 128))
        measured = [1] * ones + [-1] * (128 - ones)
        codes += [0] * 8 + measured
        applied += [value] * 136
    return np.array(codes), np.array(applied)


def test_dc_error_of_a_known_bitstream():
    codes, applied = levels_record([-0.5, 0.0, 0.5], [-0.4, 0.0, 0.4])
    result = mod_dc.dc_figures(codes, applied)
    assert result["error_pct"] == pytest.approx(0, abs=1e-9)
    assert result["offset_mv"] == pytest.approx(0, abs=1e-9)


def test_dc_error_takes_the_worse_level_in_both_orders():
    low_bad = mod_dc.dc_figures(*levels_record([-0.5 - 6 / 128, 0.0, 0.5 + 2 / 128], [-0.4, 0.0, 0.4]))
    high_bad = mod_dc.dc_figures(*levels_record([-0.5 - 2 / 128, 0.0, 0.5 + 6 / 128], [-0.4, 0.0, 0.4]))
    expected = 6 / 128 * 0.8 / 1.6 * 100
    assert low_bad["error_pct"] == pytest.approx(expected)
    assert high_bad["error_pct"] == pytest.approx(expected)


def test_dc_error_removes_the_middle_level():
    result = mod_dc.dc_figures(*levels_record([-0.5 + 0.25, 0.25, 0.5 + 0.25], [-0.4, 0.0, 0.4]))
    assert result["error_pct"] == pytest.approx(0, abs=1e-9)
    assert result["offset_mv"] == pytest.approx(0.25 * 0.8 * 1e3)


def test_dc_error_sees_a_factor_of_two():
    result = mod_dc.dc_figures(*levels_record([-0.25, 0.0, 0.25], [-0.4, 0.0, 0.4]))
    assert result["error_pct"] == pytest.approx(0.2 / 1.6 * 100)


def test_short_bitstream_fails():
    codes, applied = levels_record([-0.5, 0.0, 0.5], [-0.4, 0.0, 0.4])
    with pytest.raises(ValueError):
        mod_dc.dc_figures(codes[:300], applied[:300])


def test_bitstream_reads_each_clock():
    period, vdd = 125e-9, 1.8
    time = np.arange(0, 10 * period, 0.5e-9)
    phase = time % period
    clock = np.floor(time / period).astype(int)
    pattern = np.array([1, 0, -1, 1, 1, 0, -1, -1, 0, 1])
    value = pattern[clock]
    waves = {"clk": np.where(phase < period / 2, vdd, 0.0),
             "qh": np.where(value == 1, vdd, 0.0), "ql": np.where(value >= 0, vdd, 0.0),
             "inp": np.full_like(time, 0.9), "inn": np.full_like(time, 0.9)}
    codes, _ = mod_dc.bitstream(time, waves, vdd, period)
    assert list(codes) == list(pattern[1:len(codes) + 1])


# power

LEVELS = {"vdd": 1.8, "vcm": 0.9, "vrefp": 1.3, "vrefn": 0.5}


def supply_currents(time, drawn):
    return {name: np.full_like(time, -drawn.get(name, 0.0)) for name in LEVELS}


def test_power_of_known_supply_currents():
    time = np.linspace(0, 1e-6, 101)
    currents = supply_currents(time, {"vdd": 100e-6, "vrefp": 10e-6, "vrefn": -10e-6})
    power = mod_dc.average_power(time, currents, LEVELS, 0.0)
    assert power == pytest.approx(1.8 * 100e-6 + 1.3 * 10e-6 - 0.5 * 10e-6)


def test_power_counts_only_the_measured_time():
    time = np.linspace(0, 1e-6, 1001)
    currents = supply_currents(time, {})
    currents["vdd"] = np.where(time < 0.5e-6, -1e-3, -100e-6)
    assert mod_dc.average_power(time, currents, LEVELS, 0.5e-6) == pytest.approx(1.8 * 100e-6, rel=1e-3)
    assert mod_dc.average_power(time, currents, LEVELS, 0.0) == pytest.approx(1.8 * 550e-6, rel=1e-2)


def test_power_after_the_record_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        mod_dc.average_power(time, supply_currents(time, {"vdd": 1e-4}), LEVELS, 2e-6)


# step independence

def transfer(step, k1=30e-9, ce=30.4e-9):
    return {"step": step, "k1": k1, "ce": ce}


def test_steps_finds_the_largest_difference_referred_to_the_input():
    free = {1: transfer(0.100), 2: transfer(0.2005), 3: transfer(0.300)}
    fine = {1: transfer(0.100), 2: transfer(0.200), 3: transfer(0.2998)}
    result = steps.compare(free, fine)
    assert result["largest_mv"] == pytest.approx(0.5 / 0.25)
    assert result["at_clock"] == 2
    assert result["transfers"] == 3


def test_steps_takes_the_worst_in_both_orders_and_keeps_its_sign():
    one = {1: transfer(0.100), 2: transfer(0.200)}
    two = {1: transfer(0.101), 2: transfer(0.1995)}
    assert steps.compare(one, two)["largest_mv"] == pytest.approx(-1.0 / 0.25)
    assert steps.compare(two, one)["largest_mv"] == pytest.approx(1.0 / 0.25)


def test_steps_counts_only_transfers_ended_at_k1():
    free = {1: transfer(0.1), 2: transfer(0.2, k1=None), 3: transfer(0.3, ce=20e-9), 4: transfer(0.4, ce=40e-9)}
    result = steps.compare(free, free)
    assert result["free_at_k1"] == 1
    assert result["fine_at_k1"] == 1


def test_steps_without_shared_transfers_fails():
    with pytest.raises(ValueError):
        steps.compare({1: transfer(0.1)}, {2: transfer(0.1)})


def test_steps_without_records_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        steps.main(tmp_path)


# cmfb settling

def test_settle_clocks_of_a_decaying_common_mode():
    levels = 0.9 + 0.2 * 0.7 ** np.arange(40)
    assert cmfb.settle_clocks(levels, 0.9) == int(np.ceil(np.log(0.02 / 0.2) / np.log(0.7)))


def test_settle_clocks_see_a_late_excursion():
    levels = np.full(40, 0.9)
    levels[25] = 0.95
    assert cmfb.settle_clocks(levels, 0.9) == 26


def synthetic_cmfb(push_a=-0.2, push_b=0.1, ratio=0.6, offset=-0.02, full_scale=(-0.015, -0.018), period=125e-9, vdd=1.8):
    """Square p2 with se falling 30 ns in, and the output common mode of each copy at its level for the clock: the
    push decaying by ratio a clock from the pushed clock, and the levels at +-0.8 V from their clocks on."""
    step = 0.5e-9
    time = np.arange(0, 56 * period, step)
    phase = time % period
    clock = np.floor(time / period).astype(int)
    p2 = np.where((phase > period / 2 + 2e-9) & (phase < period - 0.5e-9), vdd, 0.0)
    se = np.where((p2 > 0) & (phase < period / 2 + 30e-9), vdd, 0.0)
    u = np.where((clock >= 40) & (clock < 47), 0.8, np.where((clock >= 47) & (clock < 55), -0.8, 0.0))
    waves = {"clk": np.where(phase < period / 2, vdd, 0.0), "p2": p2, "ase": se, "bse": se,
             "inp": 0.9 + u / 2, "inn": 0.9 - u / 2}
    for side, push in (("a", push_a), ("b", push_b)):
        after = np.clip(clock - cmfb.PUSHED, 0, None)
        cm = 0.9 + offset + np.where(clock >= cmfb.PUSHED, push * ratio ** after, 0.0)
        cm = np.where(clock >= 40, 0.9 + full_scale[0], cm)
        cm = np.where(clock >= 47, 0.9 + full_scale[1], cm)
        waves[side + "op"] = waves[side + "on"] = cm
        waves[side + "ctl"] = np.full_like(time, 0.7)
    return time, waves


def test_cmfb_figures_of_a_known_record():
    result = cmfb.figures(*synthetic_cmfb(), 1.8, 0.9, 125e-9)
    assert result["settle_cycles"] == int(np.ceil(np.log(0.02 / 0.2) / np.log(0.6)))
    assert result["push_a_mv"] == pytest.approx(-200, abs=0.5)
    assert result["cm_zero_mv"] == pytest.approx(-20, abs=0.5)
    assert result["cm_pos_mv"] == pytest.approx(-15, abs=0.1)
    assert result["cm_neg_mv"] == pytest.approx(-18, abs=0.1)
    assert result["cm_error_mv"] == pytest.approx(20, abs=0.5)


def test_cmfb_error_is_the_worst_input():
    result = cmfb.figures(*synthetic_cmfb(full_scale=(0.04, -0.01)), 1.8, 0.9, 125e-9)
    assert result["cm_error_mv"] == pytest.approx(40, abs=0.1)


def test_cmfb_push_that_never_decays_does_not_settle():
    result = cmfb.figures(*synthetic_cmfb(ratio=1.0), 1.8, 0.9, 125e-9)
    assert result["settle_cycles"] == cmfb.SETTLED - cmfb.PUSHED + 1


def test_cmfb_without_a_response_to_the_push_fails():
    with pytest.raises(ValueError):
        cmfb.figures(*synthetic_cmfb(push_a=0.0, push_b=0.0), 1.8, 0.9, 125e-9)


# offset

def offset_groups(values):
    return {key: [0.0, 0.25 * value, 0.5 * value, 0.75 * value] for key, value in values.items()}


def test_offset_keeps_the_sign_of_the_worst_in_both_orders():
    keys = [("8m", 0), ("8m", 1), ("8m", 2), ("2m", 0), ("2m", 1), ("2m", 2)]
    first = dict(zip(keys, [0.004, -0.012, 0.001, 0.002, 0.003, 0.010]))
    second = dict(zip(keys, [0.004, 0.012, 0.001, 0.002, 0.003, -0.010]))
    found = int_offset.offsets(offset_groups(first))
    assert max(found.values(), key=abs) == pytest.approx(-0.012)
    found = int_offset.offsets(offset_groups(second))
    assert max(found.values(), key=abs) == pytest.approx(0.012)


def test_offset_is_the_step_of_a_group_in_both_modes():
    # transfers as integrator.transfers gives them: 'state' is the end state and 'step' its difference
    # from the transfer before, so a constant step per clock is a known offset and its second
    # difference is zero. The transfers in reset carry large steps that must be left out
    groups = {}
    for mode, period in int_offset.MODES.items():
        found = []
        previous = 0.0
        for clock in range(-int_offset.WARM, int_offset.CLOCKS):
            offset = 0.008 - 0.002 * (clock // 4) if mode == "8m" else -0.012 + 0.003 * (clock // 4)
            if clock < 0:
                state = 0.1 * (clock % 3)
            else:
                state = 0.0 if clock % 4 == 0 else previous + integrator.GAIN * offset
            start = (clock + int_offset.WARM + 0.6) * period
            found.append({"start": start, "state": state, "step": state - previous})
            previous = state
        groups.update(int_offset.grouped_states(found, mode, period))
    found = int_offset.offsets(groups)
    assert found == pytest.approx({("8m", 0): 0.008, ("8m", 1): 0.006, ("8m", 2): 0.004,
                                   ("2m", 0): -0.012, ("2m", 1): -0.009, ("2m", 2): -0.006})


def test_offset_needs_every_group():
    groups = offset_groups({("8m", 0): 0.001, ("8m", 1): 0.002})
    with pytest.raises(ValueError):
        int_offset.offsets(groups)


def test_clock_period_of_both_rates():
    for period in (125e-9, 500e-9):
        time = np.arange(0, 20 * period, period / 500)
        clock = np.where(time % period < period / 2, 1.8, 0.0)
        assert integrator.clock_period(time, clock, 1.8) == pytest.approx(period, rel=1e-3)


def test_clock_period_needs_edges():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(ValueError):
        integrator.clock_period(time, np.zeros_like(time), 1.8)

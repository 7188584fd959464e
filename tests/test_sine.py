import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import sine  # noqa: E402


def test_fit_sine_recovers_a_known_amplitude():
    count, cycles = 1024, 3
    angle = 2 * np.pi * cycles * np.arange(count) / count
    amplitude, _, offset = sine.fit_sine(0.56 * np.sin(angle + 0.3) + 0.01, cycles)
    assert amplitude == pytest.approx(0.56, rel=1e-9)
    assert offset == pytest.approx(0.01, rel=1e-9)


def test_fit_sine_at_the_wrong_bin_sees_almost_nothing():
    count = 1024
    angle = 2 * np.pi * 5 * np.arange(count) / count
    amplitude, _, _ = sine.fit_sine(0.56 * np.sin(angle), 3)
    assert amplitude < 1e-9


def test_sndr_of_a_sine_with_known_noise():
    count, cycles = 16384, 31
    rng = np.random.default_rng(7)
    angle = 2 * np.pi * cycles * np.arange(count) / count
    noise = 1e-3
    sndr, _ = sine.in_band_sndr(0.5 * np.sin(angle) + noise * rng.standard_normal(count), cycles)
    # white noise in the band's bins 2 to count/128, less the three signal bins
    expected = 10 * np.log10((0.5 ** 2 / 2) / (noise ** 2 * (count // 128 - 1 - 3) / (count / 2)))
    assert sndr == pytest.approx(expected, abs=0.5)


def test_sndr_falls_by_6_db_for_twice_the_noise():
    count, cycles = 16384, 31
    rng = np.random.default_rng(11)
    angle = 2 * np.pi * cycles * np.arange(count) / count
    noise = rng.standard_normal(count)
    low, _ = sine.in_band_sndr(0.5 * np.sin(angle) + 1e-3 * noise, cycles)
    high, _ = sine.in_band_sndr(0.5 * np.sin(angle) + 2e-3 * noise, cycles)
    assert low - high == pytest.approx(6.02, abs=0.1)


def test_tone_outside_the_band_fails():
    count = 1024
    angle = 2 * np.pi * 20 * np.arange(count) / count
    with pytest.raises(ValueError):
        sine.in_band_sndr(np.sin(angle), 20)


def test_truncated_record_fails():
    with pytest.raises(ValueError):
        sine.in_band_sndr(np.zeros(300), 3)


def test_sine_post_reads_a_record_and_prints_the_amplitude(tmp_path, monkeypatch, capsys):
    period, vdd = 125e-9, 1.8
    clocks = 2 + sine.SETTLE + sine.POINTS + 2
    step = period / 40
    time = np.arange(0, clocks * period, step)
    clock = np.floor(time / period).astype(int)
    index = np.arange(clocks) - (2 + sine.SETTLE)
    wanted = 0.56 * np.sin(2 * np.pi * sine.CYCLES * index / sine.POINTS)
    # a first-order loop turns the wanted level into a three-level code with the same mean
    error, codes = 0.0, []
    for level in wanted:
        code = int(np.clip(np.round(level + error), -1, 1))
        error += level - code
        codes.append(code)
    value = np.array(codes)[clock]
    waves = [np.where(time % period < period / 2, vdd, 0.0), np.where(value == 1, vdd, 0.0),
             np.where(value >= 0, vdd, 0.0), np.full_like(time, 0.9), np.full_like(time, 0.9)]
    table = np.column_stack([column for wave in waves for column in (time, wave)])
    np.savetxt(tmp_path / "sine.txt", table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    sine.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["amplitude_v"]) == pytest.approx(0.56 * 0.8, rel=0.02)
    assert (tmp_path / "sine_8m.png").is_file()

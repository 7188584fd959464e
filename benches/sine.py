"""Fitted amplitude and spectrum of the modulator's bitstream for a coherent sine."""

import os
import sys
from pathlib import Path

import numpy as np

from mod_dc import REFERENCE, RESET_CLOCKS, read_bitstream

SETTLE = 16
POINTS = 1024
CYCLES = 3
OSR = 64


def fit_sine(codes, cycles):
    """Least-squares amplitude, phase and offset of a sine of known whole cycles over the record."""
    count = len(codes)
    angle = 2 * np.pi * cycles * np.arange(count) / count
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones(count)])
    (sine, cosine, offset), *_ = np.linalg.lstsq(basis, np.asarray(codes, float), rcond=None)
    return float(np.hypot(sine, cosine)), float(np.arctan2(cosine, sine)), float(offset)


def in_band_sndr(codes, cycles, osr=OSR):
    """Signal over everything else in band, from a Hann-windowed spectrum; signal bins are the tone and its two neighbours."""
    count = len(codes)
    if count < 8 * osr:
        raise ValueError(f"{count} points are too few for a band of 1/{2 * osr}")
    if not 0 < cycles < count // (2 * osr):
        raise ValueError(f"tone bin {cycles} lies outside the band")
    # periodic Hann, so a coherent tone stays in its three bins
    window = np.hanning(count + 1)[:-1]
    spectrum = np.abs(np.fft.rfft((np.asarray(codes, float) - np.mean(codes)) * window)) ** 2
    band = count // (2 * osr)
    signal_bins = range(cycles - 1, cycles + 2)
    signal = sum(spectrum[k] for k in signal_bins)
    rest = sum(spectrum[k] for k in range(2, band + 1) if k not in signal_bins)
    return 10 * np.log10(signal / rest), spectrum


def plot(spectrum, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    count = 2 * (len(spectrum) - 1)
    frequency = np.arange(len(spectrum)) / count
    level = 10 * np.log10(spectrum / spectrum.max() + 1e-30)
    figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
    axis.semilogx(frequency[1:], level[1:], linewidth=0.8)
    axis.axvline(1 / (2 * OSR), color="grey", linestyle=":")
    axis.set_xlabel("frequency / fs")
    axis.set_ylabel("dB from the tone")
    axis.set_ylim(-120, 5)
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    codes, _, period, _, _ = read_bitstream(folder / "sine.txt", vdd)
    first = RESET_CLOCKS + SETTLE
    record = codes[first:first + POINTS]
    if len(record) != POINTS:
        raise ValueError(f"{len(record)} clocks after settling, expected {POINTS}")
    amplitude, _, offset = fit_sine(record, CYCLES)
    sndr, spectrum = in_band_sndr(record, CYCLES)
    rate = "8m" if period < 250e-9 else "2m"
    plot(spectrum, folder / f"sine_{rate}.png", f"transistor modulator, {rate.upper()}Hz clock, {POINTS} clocks, tt")
    print(f"amplitude_v = {amplitude * REFERENCE:.6g}")
    print(f"amplitude_dbfs = {20 * np.log10(amplitude):.6g}")
    print(f"offset_mv = {offset * REFERENCE * 1e3:.6g}")
    print(f"sndr_1024_db = {sndr:.6g}")


if __name__ == "__main__":
    sys.exit(main())

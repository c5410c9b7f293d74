#!/usr/bin/env python3
"""Plot the channel's |S21| and phase from the wrdata file of bench/channel_s21.sp."""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: channel_plot.py channel_s21_dec.txt doc/channel_loss.png")
    with open(sys.argv[1]) as table:
        names = table.readline().split()
    if names != ["frequency", "s21_db", "s21_deg"]:
        sys.exit(f"unexpected columns in {sys.argv[1]}: {names}")
    data = np.loadtxt(sys.argv[1], skiprows=1)
    if data.ndim != 2 or data.shape[0] < 10:
        sys.exit(f"too few rows in {sys.argv[1]}")
    frequency, loss, phase = data[:, 0], data[:, 1], data[:, 2]

    figure, magnitude = plt.subplots(figsize=(6, 4), dpi=100)
    magnitude.semilogx(frequency / 1e9, loss, color="tab:blue")
    magnitude.axvline(0.8, color="grey", linestyle=":")
    magnitude.axhline(-6.0, color="grey", linestyle=":")
    magnitude.set_xlabel("frequency (GHz)")
    magnitude.set_ylabel("|S21| (dB)", color="tab:blue")
    magnitude.grid(True, which="both", alpha=0.3)

    angle = magnitude.twinx()
    angle.semilogx(frequency / 1e9, np.unwrap(np.radians(phase)) * 180 / np.pi / 1e3, color="tab:orange")
    angle.set_ylabel("phase (1000 deg)", color="tab:orange")

    magnitude.set_title("Channel between 40 ohm ports")
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Plot the model's bathtub: the sampling window's edges against the error ratio."""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

UI = 625e-12


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: bathtub_plot.py BATHTUB TITLE PNG")
    rows = []
    with open(sys.argv[1]) as table:
        for line in table:
            if line.startswith("#") or not line.strip():
                continue
            fields = line.split()
            if len(fields) != 3:
                sys.exit(f"{sys.argv[1]}: garbled line: {line.strip()}")
            rows.append([float(field) for field in fields])
    if len(rows) < 2:
        sys.exit(f"{sys.argv[1]} holds too few error ratios")
    ber, left, right = np.array(rows).T

    figure, axes = plt.subplots(figsize=(6.5, 4))
    axes.semilogy(left / UI, ber, "o-", color="tab:blue", markersize=3, label="left edge")
    axes.semilogy(right / UI, ber, "o-", color="tab:orange", markersize=3, label="right edge")
    at = np.argmin(np.abs(np.log10(ber) + 12))
    axes.annotate(f"{(right[at] - left[at]) / UI:.2f} UI at 1e-12", xy=(0, ber[at]), ha="center", va="bottom")
    axes.hlines(ber[at], left[at] / UI, right[at] / UI, color="0.4", linewidth=0.8)
    axes.set_xlim(-0.5, 0.5)
    axes.set_xlabel("sampling offset from the trained instant (UI)")
    axes.set_ylabel("error ratio (estimate)")
    axes.set_title(sys.argv[2])
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(sys.argv[3], dpi=90)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Plot the eye at the sampler input (rx_amp OUTP) from a lane run, folded on two UI around CK0."""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

UI = 625e-12


def rising(time, values, level):
    below = values[:-1] < level
    above = values[1:] >= level
    index = np.nonzero(below & above)[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: eye_plot.py RUN_FOLDER VDD doc/eye_tt.png")
    folder, vdd, target = sys.argv[1], float(sys.argv[2]), sys.argv[3]
    with open(f"{folder}/lane.txt") as table:
        names = table.readline().split()
    data = np.loadtxt(f"{folder}/lane.txt", skiprows=1)
    column = {name: n for n, name in enumerate(names)}
    for name in ("v(xpin.ck0)", "v(xpin.outp)", "v(xpin.th0)", "v(xpin.th1)"):
        if name not in column:
            sys.exit(f"{folder}/lane.txt has no column {name}")
    time = data[:, 0]
    outp = data[:, column["v(xpin.outp)"]]
    edges = rising(time, data[:, column["v(xpin.ck0)"]], vdd / 2)

    # the stream read only, after its settle bits
    schedule = [line.split() for line in open(f"{folder}/stim/schedule.txt") if not line.startswith("#")]
    first = min(float(bit[2]) for bit in schedule if bit[0] == "1" and bit[4] == "c")
    edges = edges[edges > first + 1e-9]

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for edge in edges[:-1]:
        window = (time > edge - UI) & (time < edge + UI)
        axes.plot((time[window] - edge) * 1e12, outp[window] * 1e3, color="tab:blue", alpha=0.15, linewidth=0.7)
    for name, colour in (("v(xpin.th0)", "tab:red"), ("v(xpin.th1)", "tab:green")):
        axes.axhline(np.median(data[:, column[name]]) * 1e3, color=colour, linestyle="--", linewidth=1)
    axes.axvline(0, color="grey", linestyle=":")
    axes.set_xlabel("time from CK0 rising (ps)")
    axes.set_ylabel("OUTP (mV)")
    axes.set_title("sampler input, transistor lane at tt (schematic)")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main()

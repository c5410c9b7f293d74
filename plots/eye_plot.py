#!/usr/bin/env python3
"""Plot the eye at the sampler input (rx_amp OUTP) from a segmented lane run, folded on two UI around CK0."""
import glob
import os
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


def read_segment(folder):
    with open(f"{folder}/lane.txt") as table:
        names = table.readline().split()
    data = np.loadtxt(f"{folder}/lane.txt", skiprows=1)
    column = {name: n for n, name in enumerate(names)}
    for name in ("v(xpin.ck0)", "v(xpin.xfront.outp)", "v(xpin.xfront.th0)", "v(xpin.xfront.th1)"):
        if name not in column:
            sys.exit(f"{folder}/lane.txt has no column {name}")
    schedule = [line.split() for line in open(f"{folder}/stim/schedule.txt") if not line.startswith("#")]
    launches = [float(bit[2]) for bit in schedule if bit[4] == "c"]
    if not launches:
        sys.exit(f"{folder}/stim/schedule.txt has no compared bits")
    return data, column, min(launches), max(launches)


def read_offsets(folder):
    """Effective threshold offsets in mV by slicer, from the lane's codes.env."""
    offsets = {}
    with open(f"{folder}/codes.env") as codes:
        for line in codes:
            name, _, value = line.strip().partition("=")
            if name.startswith("offset") and name[len("offset"):].isdigit():
                offsets[int(name[len("offset"):])] = float(value) * 1e3
    if sorted(offsets) != [0, 1, 2, 3]:
        sys.exit(f"{folder}/codes.env lacks a slicer's offset")
    return offsets


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: eye_plot.py RUN_FOLDER VDD doc/eye_tt.png")
    folder, vdd, target = sys.argv[1], float(sys.argv[2]), sys.argv[3]
    segments = sorted(glob.glob(f"{folder}/stream*/lane.txt"))
    if not segments:
        sys.exit(f"{folder} holds no stream segment")
    offsets = read_offsets(folder)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    taps = {0: [], 1: []}
    for path in segments:
        data, column, first, last = read_segment(os.path.dirname(path))
        time = data[:, 0]
        outp = data[:, column["v(xpin.xfront.outp)"]]
        edges = rising(time, data[:, column["v(xpin.ck0)"]], vdd / 2)
        edges = edges[(edges > first + 1e-9) & (edges < last + 1e-9)]
        for edge in edges:
            window = (time > edge - UI) & (time < edge + UI)
            axes.plot((time[window] - edge) * 1e12, outp[window] * 1e3, color="tab:blue", alpha=0.15, linewidth=0.7)
        for slicer in taps:
            taps[slicer].append(np.median(data[:, column[f"v(xpin.xfront.th{slicer})"]]))

    # effective thresholds of the phase-0 slicers, their taps dashed
    for slicer, colour in ((0, "tab:red"), (1, "tab:green")):
        tap = np.median(taps[slicer]) * 1e3
        axes.axhline(tap, color=colour, linestyle="--", linewidth=0.8, label=f"TH{slicer} tap")
        axes.axhline(tap + offsets[slicer], color=colour, linewidth=1.2, label=f"TH{slicer} effective")
    axes.legend(loc="center right", fontsize=7)
    axes.axvline(0, color="grey", linestyle=":")
    axes.set_xlabel("time from CK0 rising (ps)")
    axes.set_ylabel("OUTP (mV)")
    corner = os.path.basename(os.path.normpath(folder))
    axes.set_title(f"sampler input, transistor lane at {corner} (schematic)")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main()

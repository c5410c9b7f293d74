#!/usr/bin/env python3
"""Plot pin 0's errors through training, one point a gate opening, with the codes in use."""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

COLUMNS = "cycle strobe_code deskew th0 th1 th2 th3 force force_value errors decisions".split()


def read_trace(path):
    rows = []
    with open(path) as table:
        for line in table:
            if line.startswith("#") or not line.strip():
                continue
            fields = line.split()
            if len(fields) != len(COLUMNS):
                sys.exit(f"{path}: garbled line: {line.strip()}")
            rows.append([float(field) for field in fields])
    if not rows:
        sys.exit(f"{path} holds no gate openings")
    return {name: np.array(column) for name, column in zip(COLUMNS, np.array(rows).T)}


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: trace_plot.py TRACE TITLE PNG")
    trace = read_trace(sys.argv[1])
    time_us = trace["cycle"] * 5e-3
    share = 100 * trace["errors"] / np.maximum(trace["decisions"], 1)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5.5), sharex=True)
    top.plot(time_us, share, ".-", color="tab:red", markersize=3, linewidth=0.8)
    top.set_ylabel("pin 0 decisions in error (%)")
    top.set_title(sys.argv[2])
    top.grid(alpha=0.3)

    bottom.step(time_us, trace["strobe_code"], where="post", label="strobe code (16 C + F)")
    bottom.step(time_us, trace["deskew"] * 4, where="post", label="deskew code x 4")
    for k in range(4):
        bottom.step(time_us, trace[f"th{k}"] * 2, where="post", linewidth=0.8, label=f"threshold {k} code x 2")
    forced = trace["force"] > 0
    bottom.fill_between(time_us, 0, 260, where=forced, step="post", color="0.85", label="slicers forced")
    bottom.set_ylabel("code")
    bottom.set_xlabel("time from the start of training (us)")
    bottom.set_ylim(0, 260)
    bottom.legend(fontsize=7, ncol=3, loc="upper left")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(sys.argv[3], dpi=90)


if __name__ == "__main__":
    main()

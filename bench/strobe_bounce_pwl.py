#!/usr/bin/env python3
"""Seeded VSS_die bounce for bench/strobe_bounce.sp.

Sixteen pins of PRBS7, each seeded from random.Random(1), draw 7.5 mA through their
termination while high. The summed current drives the vss_bumps network of
bench/supply.sp in ngspice, and the voltage it makes at VSS_die is scaled to 80 mVpp
and printed as the PWL lines of the deck's vbounce source.
"""
import os
import random
import subprocess
import sys
import tempfile

import numpy as np

UI = 0.625e-9
BITS = 60
PIN_CURRENT = 7.5e-3
RAMP = 150e-12
SAMPLE = 50e-12
START = 2e-9
LENGTH = 28e-9
SWING = 0.08


def prbs7(seed, count):
    state = seed & 0x7F or 1
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def main():
    # Seeds drawn at random, because seeds that differ in a few bits give sequences
    # whose sum stays at 8 ones for most UIs.
    seeds = random.Random(1).sample(range(1, 128), 16)
    ones = np.zeros(BITS)
    for seed in seeds:
        ones += np.array(prbs7(seed, BITS))

    # summed termination current, one level per UI
    points = ["0 0"]
    time, level = 1e-9, 0.0
    for count in ones:
        current = count * PIN_CURRENT
        points.append(f"{time:.4e} {level:.5e}")
        points.append(f"{time + RAMP:.4e} {current:.5e}")
        level = current
        time += UI

    with tempfile.TemporaryDirectory() as work:
        deck = os.path.join(work, "shape.sp")
        data = os.path.join(work, "vssd.txt")
        with open(deck, "w") as handle:
            handle.write(f"""* bounce shape
iin 0 vssd pwl({' '.join(points)})
rbump vssd b1 0.1
lbump b1 0 0.46n
rdecap vssd d1 0.3
cdecap d1 0 300p
.control
tran 5p {time:.4e}
linearize
wrdata {data} v(vssd)
.endc
.end
""")
        run = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True)
        if run.returncode != 0 or not os.path.exists(data):
            sys.exit("ngspice failed on the bump network:\n" + run.stdout + run.stderr)
        table = np.loadtxt(data)

    # resample, scale to the swing about the middle, and start at START
    times = np.arange(1e-9, 1e-9 + LENGTH, SAMPLE)
    volts = np.interp(times, table[:, 0], table[:, 1])
    volts = volts * SWING / (volts.max() - volts.min())
    volts -= (volts.max() + volts.min()) / 2
    words = ["0.00n 0.0m"] + [f"{(t - 1e-9 + START) * 1e9:.2f}n {v * 1e3:.1f}m"
                              for t, v in zip(times, volts)]

    line = "vbounce vssd 0 pwl("
    for word in words:
        if len(line) + len(word) > 100:
            print(line.rstrip())
            line = "+ "
        line += word + " "
    print(line.rstrip() + ")")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Fit the channel's loss ladder and write bench/channel.sp."""

import sys

import numpy as np

Z0 = 40.0
R_DC = 2.0
SECTIONS = 8
CORNERS = np.array([20e6, 80e6, 320e6, 1.28e9, 5.12e9, 20.48e9])
EPS_R = 4.0
TAN_DELTA = 0.02
LENGTH = 0.15
DELAY = 1.0e-9
DRAM_PACKAGE = (0.5e-9, 0.5e-12, 0.5e-9)
FLIP_CHIP_PACKAGE = (0.25e-9, 0.2e-12, 0.25e-9)
TARGET_DB = -6.0
TARGET_HZ = 800e6


def series(z):
    one = np.ones_like(z)
    return np.array([[one, z], [0 * one, one]])


def shunt(y):
    one = np.ones_like(y)
    return np.array([[one, 0 * one], [y, one]])


def cascade(*parts):
    total = parts[0]
    for part in parts[1:]:
        total = np.einsum("ijf,jkf->ikf", total, part)
    return total


def s21(abcd, port=Z0):
    a, b, c, d = abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]
    return 2 / (a + b / port + c * port + d)


def branch(corner, f):
    x = 1j * f / corner
    return x / (1 + x)


def package(values, f):
    w = 2j * np.pi * f
    return cascade(series(w * values[0]), shunt(w * values[1]), series(w * values[2]))


# The shunt arm is the dual of the series arm (G = R / Z0^2, C = L / Z0^2), so the ladder
# stays at 40 ohm at every frequency while it carries the loss and almost none of the delay.
def ladder(resistors, f):
    zs = R_DC + sum(r * branch(c, f) for r, c in zip(resistors, CORNERS))
    yp = (zs - R_DC) / Z0**2
    half = series(zs / SECTIONS / 2)
    cell = cascade(half, shunt(yp / SECTIONS), half)
    return cascade(*[cell] * SECTIONS)


def channel(resistors, f, delay=0.0):
    total = cascade(package(DRAM_PACKAGE, f), ladder(resistors, f), package(FLIP_CHIP_PACKAGE, f))
    return s21(total) * np.exp(-2j * np.pi * f * delay)


def fit(skin, f):
    # attenuation of the dual ladder in nepers is about Re(Zs) / Z0
    dielectric = np.pi * np.sqrt(EPS_R) * TAN_DELTA / 3e8 * LENGTH * f
    target = Z0 * (skin * np.sqrt(f / 1e9) + dielectric)
    basis = np.array([branch(c, f).real for c in CORNERS]).T
    resistors, *_ = np.linalg.lstsq(basis, target, rcond=None)
    if np.any(resistors <= 0):
        sys.exit("fit gave a non-positive branch resistor")
    return resistors


def main():
    f = np.logspace(7, np.log10(20e9), 400)
    low, high = 0.05, 3.0
    for _ in range(60):
        skin = (low + high) / 2
        loss = 20 * np.log10(abs(channel(fit(skin, f), np.array([TARGET_HZ]))[0]))
        low, high = (skin, high) if loss > TARGET_DB else (low, skin)
    resistors = fit(skin, f)
    inductors = resistors / (2 * np.pi * CORNERS)

    response = channel(resistors, f)
    phase = np.unwrap(np.angle(response))
    group_delay = -np.gradient(phase, 2 * np.pi * f)
    ladder_delay = group_delay[np.argmin(abs(f - TARGET_HZ))]
    line_delay = DELAY - ladder_delay

    out = []
    out.append("* 15 cm stripline channel, 40 ohm, written by bench/channel_fit.py")
    out.append(f"* skin {skin:.4f} Np/sqrt(GHz), tan(delta) {TAN_DELTA}, Rdc {R_DC} ohm, {SECTIONS} sections")
    out.append("")
    out.append(".subckt channel_skin A B")
    out.append(f"rdc A n0 {R_DC / SECTIONS / 2:.6g}")
    for k, (r, l) in enumerate(zip(resistors, inductors), start=1):
        node_in = f"n{k - 1}"
        node_out = "B" if k == len(resistors) else f"n{k}"
        out.append(f"rs{k} {node_in} {node_out} {r / SECTIONS / 2:.6g}")
        out.append(f"ls{k} {node_in} {node_out} {l / SECTIONS / 2:.6g}")
    out.append(".ends channel_skin")
    out.append("")
    out.append("* dual of the skin arm, so the ladder stays at 40 ohm")
    out.append(".subckt channel_dielectric A")
    for k, (r, l) in enumerate(zip(resistors, inductors), start=1):
        out.append(f"rd{k} A d{k} {Z0**2 / r * SECTIONS:.6g}")
        out.append(f"cd{k} d{k} 0 {l / Z0**2 / SECTIONS:.6g}")
    out.append(".ends channel_dielectric")
    out.append("")
    out.append(".subckt channel_cell A B")
    out.append("xs1 A m channel_skin")
    out.append("xd m channel_dielectric")
    out.append("xs2 m B channel_skin")
    out.append(".ends channel_cell")
    out.append("")
    out.append(".subckt channel NEAR FAR")
    out.append("* DRAM package")
    out.append(f"ld1 NEAR p1 {DRAM_PACKAGE[0]:.6g}")
    out.append(f"cd1 p1 0 {DRAM_PACKAGE[1]:.6g}")
    out.append(f"ld2 p1 s0 {DRAM_PACKAGE[2]:.6g}")
    out.append("")
    out.append("* loss ladder")
    for k in range(SECTIONS):
        out.append(f"x{k + 1} s{k} s{k + 1} channel_cell")
    out.append("")
    out.append("* the line's delay, taken out of the ladder fit")
    out.append(f"tline s{SECTIONS} 0 t1 0 z0={Z0:g} td={line_delay:.4g} rel=10")
    out.append("")
    out.append("* flip-chip package")
    out.append(f"lf1 t1 p2 {FLIP_CHIP_PACKAGE[0]:.6g}")
    out.append(f"cf1 p2 0 {FLIP_CHIP_PACKAGE[1]:.6g}")
    out.append(f"lf2 p2 FAR {FLIP_CHIP_PACKAGE[2]:.6g}")
    out.append(".ends channel")

    with open(sys.argv[1] if len(sys.argv) > 1 else "bench/channel.sp", "w") as deck:
        deck.write("\n".join(out) + "\n")

    db = 20 * np.log10(abs(channel(resistors, f, line_delay)))
    for probe in (100e6, 400e6, 800e6, 1.6e9, 5e9, 10e9):
        print(f"s21_db {probe / 1e9:g} GHz = {db[np.argmin(abs(f - probe))]:.3f}")
    print(f"skin Np/sqrt(GHz) = {skin:.4f}")
    print(f"ladder_delay_ps = {ladder_delay * 1e12:.1f}")
    print(f"line_delay_ps = {line_delay * 1e12:.1f}")


if __name__ == "__main__":
    main()

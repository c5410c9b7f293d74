#!/usr/bin/env python3
"""DRAM drives of the 16 pins for bench/vref_bounce.sp.

Pin 0 is held low. Pins 1 to 15 send an isolated BL16 read after idle, a seamless
stream after the shortest gap, and then a word of all ones, each pin its own PRBS7
from the seeds and polynomial of meas/prbs7.hpp. The output is the include file
bench/vref_bounce_drive.sp: python3 bench/vref_bounce_pwl.py > bench/vref_bounce_drive.sp
"""

PINS = 16
UI = 625e-12
TCK = 2 * UI
RAMP = 100e-12 / 0.6  # 0-100 % ramp of a 100 ps 20-80 % edge
IDLE = 4 * TCK
GAP = 4 * TCK
STREAM_BITS = 48
ONES_BITS = 8
TAIL = 6 * TCK


def prbs7_pin_seed(pin):
    return 1 + (37 * pin) % 127


def prbs7(seed, count):
    state = seed & 0x7F
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def schedule(pin):
    """Bit levels of one pin on the UI grid, from the first bit of the isolated read."""
    if pin == 0:
        return []
    bits = prbs7(prbs7_pin_seed(pin), 16)
    bits += [0] * int(round((2 * TCK + GAP + 2 * TCK) / UI))  # postamble, gap, preamble
    bits += prbs7(prbs7_pin_seed(pin), STREAM_BITS)
    bits += [0] * 4 + [1] * ONES_BITS
    return bits


def first_bit():
    return IDLE + 2 * TCK  # static and toggling preamble, DQ low


def points(pin):
    level = 0
    result = [(0.0, 0)]
    for index, bit in enumerate(schedule(pin)):
        if bit != level:
            edge = first_bit() + index * UI
            result.append((edge - RAMP / 2, level))
            result.append((edge + RAMP / 2, bit))
            level = bit
    if level:
        edge = first_bit() + len(schedule(pin)) * UI
        result.append((edge - RAMP / 2, 1))
        result.append((edge + RAMP / 2, 0))
    return result


def stop():
    return first_bit() + len(schedule(1)) * UI + TAIL


def main():
    print("* DRAM drives of the 16 pins, written by bench/vref_bounce_pwl.py")
    print(f"* pin 0 held low; stop at {stop() * 1e9:.3f} ns")
    for pin in range(PINS):
        words = [f"{t * 1e9:.4f}n {{vddq}}" if v else f"{t * 1e9:.4f}n 0" for t, v in points(pin)]
        words.append(f"{stop() * 1e9:.4f}n 0")
        line = f"vdrv{pin} drive{pin} 0 pwl("
        for word in words:
            if len(line) + len(word) > 100:
                print(line.rstrip())
                line = "+ "
            line += word + " "
        print(line.rstrip() + ")")


if __name__ == "__main__":
    main()

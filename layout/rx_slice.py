#!/usr/bin/env python3
"""rx_slice layout: four slicers, four SR latches and two DFE muxes in one NMOS and one PMOS row."""

import argparse
import math
import pathlib
import re
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEMATICS = ["rx_slice", "rx_slicer", "rx_srlatch", "rx_dfemux"]

# SG13G2 layers (GDS number, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
LABEL = 25

# device geometry, um
L_GATE = 0.13
CONT_SIZE = 0.16
CONT_PITCH = 0.34
CONT_ENCLOSURE = 0.07
FINGER_PITCH = 0.51           # gate, two 0.11 gaps and a contact
END_REGION = 0.34             # Activ edge to the first gate
SD_METAL = 0.21               # wide enough for a Via1 on the drain columns
VIA_SIZE = 0.19
PAD = 0.29                    # via with 0.05 end caps
STRAP = 0.20
COLUMN = 0.42                 # Metal3 strap grid; NMOS straps take the even columns, PMOS the odd
TRACK = 0.84                  # Metal4 track pitch, a free track between nets against coupling
ROW_GAP = 0.60                # between the gate bars of the two rows of a tier, wide enough for its tracks
DEVICE_GAP = 0.30

# local heights above the source side of a row, u = 0 at the Activ edge
U_SBAR = (-0.545, -0.255)
U_RAIL = (-1.30, -0.80)
U_TAP = (-1.20, -0.90)
U_DRAIN_VIA = 0.15
GATE_GAP = 0.25               # Activ to poly bar, keeps the gate contact 0.32 from Activ


def snap(value):
    return round(value / 0.005) * 0.005


class Device:
    def __init__(self, name, drain, gate, source, bulk, model, width, length, fingers):
        self.name = name
        self.drain, self.gate, self.source, self.bulk = drain, gate, source, bulk
        self.pmos = model == "sg13_lv_pmos"
        self.width, self.length, self.fingers = width, length, fingers

    @property
    def finger_width(self):
        return snap(self.width / self.fingers)


def si(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    match = re.fullmatch(r"([0-9.]+)([unm]?)", text.lower())
    if not match:
        raise ValueError(f"size {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def read_schematics():
    """{subckt: (ports, [instance words])} from the schematic files."""
    circuits = {}
    for name in SCHEMATICS:
        current = None
        for line in (ROOT / "analog" / f"{name}.sp").read_text().splitlines():
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = words[1]
                circuits[current] = (words[2:], [])
            elif words[0].lower() == ".ends":
                current = None
            elif current and words[0][0].lower() == "x":
                circuits[current][1].append(words)
            elif current and words[0].lower().startswith("cwire"):
                continue
            elif current:
                raise ValueError(f"{name}.sp: element {words[0]} cannot be drawn")
    return circuits


def flatten(circuits, cell, nets, prefix, group, out):
    ports, instances = circuits[cell]
    local = dict(zip(ports, nets))
    for words in instances:
        sizes = {key: value for key, _, value in (word.partition("=") for word in words if "=" in word)}
        plain = [word for word in words if "=" not in word]
        model = plain[-1]
        mapped = [local.get(net, f"{prefix}{net}") for net in plain[1:-1]]
        if model in circuits:
            flatten(circuits, model, mapped, f"{prefix}{plain[0]}.", group or plain[0], out)
        elif model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            device = Device(prefix + plain[0], *mapped, model, si(sizes["w"]), si(sizes["l"]),
                            int(sizes.get("ng", 1)))
            out.setdefault(group, []).append(device)
        else:
            raise ValueError(f"{cell}: model {model} cannot be drawn")
    return out


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def via(self, level, x, y):
        half = VIA_SIZE / 2
        self.rect(VIA[level], x - half, y - half, x + half, y + half)

    def label(self, level, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=METAL[level][0], texttype=LABEL))


class Row:
    """Devices side by side, source side towards the rail at u < 0, gates towards the channel."""

    def __init__(self, drawing, pmos, y_source, rail):
        self.drawing, self.pmos, self.rail = drawing, pmos, rail
        self.y_source = y_source
        self.sign = -1 if pmos else 1
        self.terminals = []    # (net, x, y)

    def y(self, u):
        return self.y_source + self.sign * u

    def box(self, layer, x0, u0, x1, u1):
        self.drawing.rect(layer, x0, self.y(u0), x1, self.y(u1))

    def place(self, device, x_left, columns):
        """Draw one device from x_left; columns are the strap centres it may use."""
        wf, ng = device.finger_width, device.fingers
        active = 2 * END_REGION + ng * L_GATE + (ng - 1) * (FINGER_PITCH - L_GATE)
        extent = device.extent
        x0 = x_left + (extent - active) / 2
        self.box(ACTIV, x0, 0, x0 + active, wf)

        # gates and their bar
        fingers = [x0 + END_REGION + i * FINGER_PITCH for i in range(ng)]
        gate_bar = (wf + GATE_GAP, wf + GATE_GAP + 0.30)
        for xf in fingers:
            self.box(GATPOLY, xf, -0.18, xf + L_GATE, gate_bar[0])
            xc = xf + L_GATE / 2
            self.box(CONT, xc - 0.08, gate_bar[0] + 0.07, xc + 0.08, gate_bar[0] + 0.23)
        self.box(GATPOLY, fingers[0] - 0.10, gate_bar[0], fingers[-1] + L_GATE + 0.10, gate_bar[1])
        self.box(METAL[1], x_left, gate_bar[0] + 0.005, x_left + extent, gate_bar[1] - 0.005)

        # source and drain columns
        source_rail = device.source == self.rail
        drain_rail = device.drain == self.rail
        if drain_rail and not source_rail:
            raise ValueError(f"{device.name}: drain on the rail, swap its terminals")
        count = max(1, math.floor((wf - 2 * CONT_ENCLOSURE + 0.18) / CONT_PITCH + 1e-6))
        first = (wf - (count * CONT_SIZE + (count - 1) * 0.18)) / 2
        drains = []
        for i in range(ng + 1):
            xc = x0 + 0.15 + i * FINGER_PITCH
            for k in range(count):
                u = first + k * CONT_PITCH
                self.box(CONT, xc - 0.08, u, xc + 0.08, u + CONT_SIZE)
            is_source = i % 2 == 0 or drain_rail
            top = wf + 0.07
            bottom = U_SBAR[1] if is_source else -0.07
            self.box(METAL[1], xc - SD_METAL / 2, bottom, xc + SD_METAL / 2, top)
            if not is_source:
                drains.append(xc)
        self.box(METAL[1], x_left, U_SBAR[0], x_left + extent, U_SBAR[1])
        if source_rail:
            self.box(METAL[1], x_left, U_RAIL[1], x_left + extent, U_SBAR[0])

        # drain bar on Metal2
        for xc in drains:
            self.drawing.via(1, xc, self.y(U_DRAIN_VIA))
        if drains:
            self.box(METAL[2], x_left, U_DRAIN_VIA - PAD / 2, x_left + extent, U_DRAIN_VIA + PAD / 2)

        # straps: source, drain, gate
        wanted = [("gate", device.gate, wf + GATE_GAP + 0.15, 1)]
        if drains:
            wanted.insert(0, ("drain", device.drain, U_DRAIN_VIA, 2))
        if not source_rail:
            wanted.insert(0, ("source", device.source, sum(U_SBAR) / 2, 1))
        if len(wanted) > len(columns):
            raise ValueError(f"{device.name}: {len(wanted)} straps, {len(columns)} columns")
        for (_, net, u, level), x in zip(wanted, columns):
            self.stack(x, u, level)
            self.terminals.append((net, x, self.y(u)))

    def stack(self, x, u, level):
        """Vias from the terminal's metal up to its Metal3 strap."""
        y = self.y(u)
        for via in range(level, 3):
            self.drawing.via(via, x, y)
            if via == 1:
                self.drawing.rect(METAL[2], x - 0.25, y - PAD / 2, x + 0.25, y + PAD / 2)


def device_extent(device, straps):
    active = 2 * END_REGION + device.fingers * L_GATE + (device.fingers - 1) * (FINGER_PITCH - L_GATE)
    return max(active, (straps - 1) * 2 * COLUMN + 0.50)


def strap_count(device, rail):
    return 1 + (device.drain != rail) + (device.source != rail)


def parity(pmos):
    return 1 if pmos else 0


def align(x, pmos):
    """Left edge at or after x that puts the first strap column of the row's parity 0.25 inside."""
    offset = parity(pmos) * COLUMN
    return math.ceil((x + 0.25 - offset) / (2 * COLUMN) - 1e-9) * 2 * COLUMN + offset - 0.25


def columns_in(x_left, extent, pmos):
    offset = parity(pmos) * COLUMN
    first = math.ceil((x_left + 0.25 - offset) / (2 * COLUMN) - 1e-9)
    last = math.floor((x_left + extent - 0.25 - offset) / (2 * COLUMN) + 1e-9)
    return [k * 2 * COLUMN + offset for k in range(first, last + 1)]


# The slice input loads rx_amp, so it keeps the levels on either side of its track free.
SPACED = {"IN"}


def tracks_for(nets, levels):
    """Each net on the free Metal4 level nearest its terminals, longest nets first.

    nets is {net: [(x, y)]}; the answer is {net: level index}, or None when a net finds no level.
    """
    taken = [[] for _ in levels]
    chosen = {}
    first = sorted(nets, key=lambda n: (n not in SPACED, -(max(x for x, _ in nets[n]) - min(x for x, _ in nets[n]))))
    for net in first:
        xs = [x for x, _ in nets[net]]
        left, right = min(xs) - 0.15, max(max(xs) + 0.15, min(xs) + 0.60)
        order = sorted(range(len(levels)), key=lambda i: sum(abs(levels[i] - y) for _, y in nets[net]))
        for index in order:
            if all(left >= end + 0.25 or right <= start - 0.25 for start, end in taken[index]):
                taken[index].append((left, right))
                if net in SPACED:
                    for side in (index - 1, index + 1):
                        if 0 <= side < len(levels):
                            taken[side].append((left, right))
                chosen[net] = index
                break
        else:
            return None
    return chosen


# Phase 0 in the lower tier and phase 1 in the upper one, each with its mux in the middle and
# a slicer and its latch mirrored on either side. Every phase then has the same clock,
# threshold and input wiring, the muxes sit one above the other and Y0 and Y1 stay short.
TIERS = [["xl0", "xs0", "xm0", "xs1", "xl1"], ["xl2", "xs2", "xm1", "xs3", "xl3"]]
CROSSING = ["IN", "RSTB", "Y0", "Y1", "FORCE", "FVAL"]   # nets of both tiers, joined on Metal5
RAIL_LINK = 1.0               # Metal2 joining the two VSS rails at each end


def lay_out_tier(groups, tier, x_start):
    """x of every device of one tier: [(pmos, device, x)] and the tier's right end."""
    placed, x_end = [], x_start
    x_next = {False: x_start, True: x_start}
    for position, group in enumerate(tier):
        start = max(x_next.values())
        for pmos in (False, True):
            rail = "VDD" if pmos else "VSS"
            x = start
            row = ordered(groups[group], pmos)
            for device in (row[::-1] if position > len(tier) // 2 else row):
                x = align(x, pmos)
                if device.drain == rail and device.source != rail:
                    device.drain, device.source = device.source, device.drain
                device.extent = device_extent(device, strap_count(device, rail))
                placed.append((pmos, device, x))
                x += device.extent + DEVICE_GAP
            x_next[pmos] = x
        x_end = max(x_next.values()) - DEVICE_GAP
    return placed, x_end


# Device order in each row, left to right for the groups left of the mux. Each slicer puts
# its cross-coupled pairs and output resets at the end that faces its latch, and each latch
# puts its S and R gates and its Q stage at the end that faces the slicer, because every fF
# on the slicer outputs slows the regeneration. The input pair sits around the cross-coupled
# PMOS with each kickback dummy outside its gate.
ORDERS = [
    {False: ["xmrxp", "xmrop", "xmlnp", "xmlnn", "xmron", "xmrxn", "xmdckn", "xmckn"],
     True: ["xmdn", "xminn", "xmlpp", "xmlpn", "xminp", "xmdp", "xmdckp", "xmckp", "xmtail"]},
    {False: ["xmgn2", "xmgn1", "xmgn3", "xman", "xmen", "xmqn", "xmbn", "xmrn", "xmsn", "xmin", "xmrdn"],
     True: ["xmgp2", "xmgp1", "xmgp3", "xmap", "xmep", "xmqp", "xmbp", "xmrp", "xmsp", "xmip", "xmrdp"]},
]


def ordered(devices, pmos):
    row = [d for d in devices if d.pmos == pmos]
    leaf = {d.name.rsplit(".", 1)[-1]: d for d in row}
    for order in ORDERS:
        if sorted(leaf) == sorted(order[pmos]):
            return [leaf[name] for name in order[pmos]]
    return row


def draw(path):
    circuits = read_schematics()
    ports = circuits["rx_slice"][0]
    groups = flatten(circuits, "rx_slice", ports, "", None, {})
    if sorted(groups) != sorted(g for tier in TIERS for g in tier):
        raise ValueError(f"rx_slice holds {sorted(groups)}, not the groups of the floorplan")

    x_devices = 0.40
    tiers = [lay_out_tier(groups, tier, x_devices) for tier in TIERS]
    x_devices_end = max(end for _, end in tiers)
    x_link_left = -RAIL_LINK - 0.40
    x_link_right = x_devices_end + 0.40
    width = x_link_right + RAIL_LINK

    # Metal5 columns that join the tiers, each near the middle of its net's terminals
    edge, used = {}, set()
    for net in CROSSING:
        terminals = []
        for placed, _ in tiers:
            for pmos, device, x in placed:
                if net in (device.drain, device.gate, device.source):
                    terminals.append(x + device.extent / 2)
        if not terminals:
            raise ValueError(f"{net} reaches no device")
        k = round(sorted(terminals)[len(terminals) // 2] / (2 * COLUMN))
        step = 0
        while k + step in used:
            step = -step if step > 0 else 1 - step
        used.add(k + step)
        edge[net] = (k + step) * 2 * COLUMN

    # rows of a tier: NMOS source side at 0, PMOS source side at y_p; tracks anywhere between
    n_top = max(d.finger_width for placed, _ in tiers for p, d, _ in placed if not p) + GATE_GAP + 0.30
    p_top = max(d.finger_width for placed, _ in tiers for p, d, _ in placed if p) + GATE_GAP + 0.30
    rail_u = -sum(U_RAIL) / 2
    gap = ROW_GAP
    while True:
        y_p = n_top + gap + p_top
        low, high = sum(U_SBAR) / 2, y_p - sum(U_SBAR) / 2
        levels = [low + k * TRACK for k in range(int((high - low) / TRACK + 1e-9) + 1)]
        spans, tracks = [], []
        for placed, _ in tiers:
            rows = {pmos: Row(Drawing("probe"), pmos, y_p if pmos else 0.0, "VDD" if pmos else "VSS")
                    for pmos in (False, True)}
            for pmos, device, x in placed:
                rows[pmos].place(device, x, columns_in(x, device.extent, pmos))
            nets = {}
            for net, xt, yt in rows[False].terminals + rows[True].terminals:
                nets.setdefault(net, []).append((xt, yt))
            for net in edge:
                if net in nets:
                    nets[net].append((edge[net], sum(y for _, y in nets[net]) / len(nets[net])))
            spans.append(nets)
            tracks.append(tracks_for(nets, levels))
        if all(tracks):
            break
        gap += TRACK

    # tier 0 from the bottom; tier 1 mirrored above it about the shared VDD rail
    y_rail = y_p + rail_u
    mirror = 2 * y_rail

    def y_of(tier, value):
        return value if tier == 0 else mirror - value

    layout_rows = [(Row(drawing := Drawing("rx_slice"), False, 0.0, "VSS"), Row(drawing, True, y_p, "VDD"))]
    layout_rows.append((Row(drawing, False, mirror, "VSS"), Row(drawing, True, mirror - y_p, "VDD")))
    layout_rows[1][0].sign = -1
    layout_rows[1][1].sign = 1
    for (placed, _), pair in zip(tiers, layout_rows):
        for pmos, device, x in placed:
            pair[pmos].place(device, x, columns_in(x, device.extent, pmos))

    # tracks, straps and the nets that join the tiers
    def track_y(tier, net):
        return y_of(tier, levels[tracks[tier][net]])

    for tier, nets in enumerate(spans):
        for net, points in nets.items():
            xs = [x for x, _ in points]
            left, right = min(xs) - 0.15, max(max(xs) + 0.15, min(xs) + 0.60)
            y = track_y(tier, net)
            drawing.rect(METAL[4], left, y - STRAP / 2, right, y + STRAP / 2)
        for row in layout_rows[tier]:
            for net, xt, yt in row.terminals:
                if net in ("VDD", "VSS"):
                    raise ValueError(f"{net} strap at {xt:.2f}")
                y_net = track_y(tier, net)
                low, high = sorted((yt, y_net))
                if high - low < 0.45:
                    if y_net > yt:
                        high = low + 0.45
                    else:
                        low = high - 0.45
                drawing.rect(METAL[3], xt - STRAP / 2, low - 0.15, xt + STRAP / 2, high + 0.15)
                drawing.via(3, xt, y_net)
    for net, x in edge.items():
        if not all(net in nets for nets in spans):
            raise ValueError(f"{net} is not in both tiers")
        low, high = sorted((track_y(0, net), track_y(1, net)))
        drawing.rect(METAL[5], x - STRAP / 2, low - 0.15, x + STRAP / 2, high + 0.15)
        drawing.via(4, x, low)
        drawing.via(4, x, high)

    # rails, taps and wells
    nmos0, pmos0 = layout_rows[0]
    nmos1, pmos1 = layout_rows[1]
    for row, tap_p in ((nmos0, True), (nmos1, True), (pmos0, False)):
        row.box(METAL[1], x_link_left, U_RAIL[0], width, U_RAIL[1])
        row.box(ACTIV, 0.0, U_TAP[0], x_link_right, U_TAP[1])
        x = 0.10
        while x + 0.26 <= x_link_right:
            row.box(CONT, x, U_TAP[0] + 0.07, x + 0.16, U_TAP[0] + 0.23)
            x += 0.40
        if tap_p:
            row.box(PSD, -0.03, U_TAP[0] - 0.03, x_link_right + 0.03, U_TAP[1] + 0.03)
    for row in (pmos0, pmos1):
        row.box(PSD, x_devices - 0.40, -0.30, x_devices_end + 0.40, p_top + 0.10)
    well_u = p_top + gap / 2
    drawing.rect(NWELL, -0.40, pmos0.y(well_u), x_link_right + 0.40, pmos1.y(well_u))

    # VSS rails joined at both ends
    for x0 in (x_link_left, x_link_right):
        drawing.rect(METAL[2], x0, nmos0.y(U_RAIL[0]), x0 + RAIL_LINK, nmos1.y(U_RAIL[0]))
        for row in (nmos0, nmos1):
            for k in range(2):
                drawing.via(1, x0 + 0.25 + k * 0.50, row.y(sum(U_RAIL) / 2))

    # port labels on the lower tier's tracks where a net is in both
    for net in ports:
        if net == "VSS":
            drawing.label(1, net, width / 2, nmos0.y(sum(U_RAIL) / 2))
        elif net == "VDD":
            drawing.label(1, net, width / 2, pmos0.y(sum(U_RAIL) / 2))
        else:
            tier = 0 if net in spans[0] else 1
            xs = [x for x, _ in spans[tier][net]]
            drawing.label(4, net, (min(xs) + max(xs)) / 2, track_y(tier, net))

    library = gdstk.Library("lichen_dq", unit=1e-6, precision=1e-9)
    library.add(drawing.cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    height = nmos1.y(U_RAIL[0]) - nmos0.y(U_RAIL[0])
    devices = sum(len(placed) for placed, _ in tiers)
    print(f"rx_slice {width - x_link_left:.2f} x {height:.2f} um, {devices} devices, "
          f"{len(levels)} track levels a tier")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / "rx_slice.gds"))
    args = parser.parse_args()
    try:
        draw(pathlib.Path(args.out))
    except (OSError, ValueError, KeyError) as error:
        print(f"rx_slice.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

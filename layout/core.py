# Aggregation core layout
import sys

import klayout.db as db

# device sizes: total w, l (um) and fingers
PAIR = dict(w=27, l=2.25, fingers=4)
CASCODE_N = dict(w=10, l=1, fingers=2)
MIRROR = dict(w=60, l=1.7, fingers=4)
CASCODE_P = dict(w=4, l=0.5, fingers=2)
BIAS_P0 = dict(w=4, l=4, fingers=1)
BIAS_P = dict(w=1, l=4, fingers=1)
BIAS_N0 = dict(w=4, l=4, fingers=1)
BIAS_N1 = dict(w=8, l=4, fingers=2)
REPLICA = dict(w=27, l=2.25, fingers=4)
REPLICA_CASCODE = dict(w=1.4, l=4, fingers=1)
LADDER_L = 50
OUT_CAP = dict(w=12, l=12)

# networks: taps, tails, output, minus gates
NETWORKS = {
    "X": dict(taps=("VLADL", "VMID", "VLADH"), tails=("COL0", "COL1", "COL2"), out="CX", fb="FBX"),
    "Y": dict(taps=("VLADL", "VMID", "VLADH"), tails=("ROW0", "ROW1", "ROW2"), out="CY", fb="FBY"),
}
PORTS = "VLADL VLADH COL0 COL1 COL2 ROW0 ROW1 ROW2 CX FBX CY FBY IBC VDD VSS".split()

# layers
DIFF, TAP, NWELL = (65, 20), (65, 44), (64, 20)
POLY, LICON, NPC, POLYRES, RPM = (66, 20), (66, 44), (95, 20), (66, 13), (86, 20)
NSDM, PSDM = (93, 44), (94, 20)
LI, MCON, MET1, VIA1, MET2, VIA2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4, CAPM = (70, 20), (70, 44), (71, 20), (89, 44)
MET3_LABEL = (70, 5)

TRACK_PITCH = 0.6
SPINE_PITCH = 0.8

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, cx, cy, size):
    box(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def column(start, stop, size, pitch):
    """Centres of cuts of one size spread evenly over [start, stop]."""
    count = max(1, int((stop - start - size) / pitch + 1e-6) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [first + index * pitch for index in range(count)]


class Pin:
    def __init__(self, net, x, y, side):
        self.net, self.x, self.y, self.side = net, x, y, side


# one MOS finger: diffusion 0..w, source left, drain right, gate contact above
def mosfet(x, y, w, l, ptype, drain, gate, source):
    sd = 0.3
    box(DIFF, x, y, x + 2 * sd + l, y + w)
    box(POLY, x + sd, y - 0.13, x + sd + l, y + w + 0.55)
    pins = []
    for net, cx in ((source, x + 0.15), (drain, x + 1.5 * sd + l)):
        cuts = column(y + 0.06, y + w - 0.06, 0.17, 0.34)
        for cy in cuts:
            square(LICON, cx, cy, 0.17)
        box(LI, cx - 0.085, cuts[0] - 0.165, cx + 0.085, cuts[-1] + 0.165)
        vias = column(cuts[0] - 0.085, cuts[-1] + 0.085, 0.17, 0.36)
        for cy in vias:
            square(MCON, cx, cy, 0.17)
        pins.append(Pin(net, cx, vias[-1] + 0.145, "bottom"))
    gx, gy = x + sd + l / 2, y + w + 0.385
    square(LICON, gx, gy, 0.17)
    square(MCON, gx, gy, 0.17)
    square(NPC, gx, gy, 0.37)
    box(LI, gx - 0.085, gy - 0.165, gx + 0.085, gy + 0.215)
    pins.append(Pin(gate, gx, gy - 0.145, "top"))
    return pins, 2 * sd + l


# one res_high_po_0p35 unit lying along x; each head is wired straight to its net's spine
def resistor(x, y, length, left, right):
    head = 2.08
    total = length + 2 * head
    box(POLY, x, y, x + total, y + 0.35)
    box(POLYRES, x + head, y, x + head + length, y + 0.35)
    box(PSDM, x - 0.11, y - 0.11, x + total + 0.11, y + 0.46)
    box(NPC, x - 0.095, y - 0.095, x + total + 0.095, y + 0.445)
    box(RPM, x - 0.2, y + 0.175 - 0.635, x + total + 0.2, y + 0.175 + 0.635)
    cy = y + 0.175
    for net, low, rise in ((left, x + 0.08, 0.0), (right, x + head + length, 1.0)):
        box(LICON, low, y + 0.08, low + 2.0, y + 0.27)
        box(LI, low - 0.08, y, low + 2.08, y + 0.35)
        vias = column(low, low + 2.0, 0.17, 0.36)
        for cx in vias:
            square(MCON, cx, cy, 0.17)
        box(MET1, vias[0] - 0.145, cy - 0.13, vias[-1] + 0.145, cy + 0.13)

        # the far head rises before turning, so its met2 clears the near head's via
        middle = (vias[0] + vias[-1]) / 2
        box(MET1, middle - 0.13, cy - 0.13, middle + 0.13, cy + rise + 0.16)
        connections.append((net, cy + rise, middle, "via1"))


class Finger:
    def __init__(self, size, drain, gate, source):
        self.w = size["w"] / size["fingers"]
        self.l = size["l"]
        self.drain, self.gate, self.source = drain, gate, source


def fingers(size, drain, gate, source):
    return [Finger(size, drain, gate, source) for _ in range(size["fingers"])]


def dummy(finger, rail):
    return Finger(dict(w=finger.w, l=finger.l, fingers=1), rail, rail, rail)


def common_centroid(half):
    """A row followed by its mirror image, so each device's centroid is the row's centre."""
    return half + half[::-1]


class Row:
    def __init__(self, name, kind, units, rail):
        self.name, self.kind, self.rail = name, kind, rail
        if kind in ("nmos", "pmos"):
            units = [dummy(units[0], rail)] + units + [dummy(units[-1], rail)]
        self.units = units


channels = []   # (name, [(net, y)]) filled as rows are placed
all_pins = []   # (channel index, Pin)


def track_count(nets):
    return len(nets) * TRACK_PITCH + 0.4


def tap_strip(kind, x1, x2, y):
    """A tap strip of 0.41 um whose tap and li run into the guard ring's sides."""
    box(TAP, x1 - 0.2, y, x2 + 0.2, y + 0.41)
    box(PSDM if kind == "p" else NSDM, x1 - 0.325, y - 0.125, x2 + 0.325, y + 0.535)
    for cx in column(x1 + 0.3, x2 - 0.3, 0.17, 0.34):
        square(LICON, cx, y + 0.205, 0.17)
    box(LI, x1 - 0.4, y + 0.12, x2 + 0.4, y + 0.29)


def place_row(row, y, x_left, x_right):
    """Draw a row with its channel below and above; returns the next free y."""
    # resistors: a stack wired straight to the spines
    if row.kind == "res":
        y += 1.0
        for left, right in row.units:
            resistor(0.0, y, LADDER_L, left, right)
            y += 2.2
        return y + 0.6, LADDER_L + 4.16

    # gather the nets of each channel
    gap = 0.27
    bottom_nets, top_nets = [], []
    for unit in row.units:
        for net, side in ((unit.source, "bottom"), (unit.drain, "bottom"), (unit.gate, "top")):
            target = bottom_nets if side == "bottom" else top_nets
            if net not in target:
                target.append(net)

    # channel below
    below = [(net, y + 0.5 + index * TRACK_PITCH) for index, net in enumerate(bottom_nets)]
    channels.append((row.name + ".below", below))
    below_index = len(channels) - 1
    y += track_count(bottom_nets) + 1.2

    # devices
    x = 0.0
    pins = []
    ptype = row.kind == "pmos"
    tap_strip("n" if ptype else "p", x_left, x_right, y - 1.135)
    height = max(unit.w for unit in row.units)
    for unit in row.units:
        more, width = mosfet(x, y, unit.w, unit.l, ptype, unit.drain, unit.gate, unit.source)
        pins += more
        x += width + gap
    tap_strip("n" if ptype else "p", x_left, x_right, y + height + 0.925)
    box(PSDM if ptype else NSDM, -0.125, y - 0.125, x - gap + 0.125, y + height + 0.125)
    row_top = y + height + 1.46
    row_width = x - gap

    # channel above
    y = row_top + 0.6
    above = [(net, y + 0.3 + index * TRACK_PITCH) for index, net in enumerate(top_nets)]
    channels.append((row.name + ".above", above))
    above_index = len(channels) - 1
    for pin in pins:
        all_pins.append((below_index if pin.side == "bottom" else above_index, pin))
    return y + track_count(top_nets) + 0.4, row_width


def ring(kind, x1, y1, x2, y2):
    """Guard ring: tap, li and met1, 0.41 um wide, outer edge on the given box."""
    for a, b, c, d in ((x1, y1, x2, y1 + 0.41), (x1, y2 - 0.41, x2, y2),
                       (x1, y1, x1 + 0.41, y2), (x2 - 0.41, y1, x2, y2)):
        box(TAP, a, b, c, d)
        box(PSDM if kind == "p" else NSDM, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
    inner = 0.205
    for horizontal, fixed in ((True, y1 + inner), (True, y2 - inner)):
        for cx in column(x1 + 0.6, x2 - 0.6, 0.17, 0.34):
            square(LICON, cx, fixed, 0.17)
        for cx in column(x1 + 0.6, x2 - 0.6, 0.17, 0.36):
            square(MCON, cx, fixed, 0.17)
    for fixed in (x1 + inner, x2 - inner):
        for cy in column(y1 + 0.6, y2 - 0.6, 0.17, 0.34):
            square(LICON, fixed, cy, 0.17)
        for cy in column(y1 + 0.6, y2 - 0.6, 0.17, 0.36):
            square(MCON, fixed, cy, 0.17)
    for layer, half in ((LI, 0.085), (MET1, 0.13)):
        box(layer, x1 + inner - half, y1 + inner - half, x2 - inner + half, y1 + inner + half)
        box(layer, x1 + inner - half, y2 - inner - half, x2 - inner + half, y2 - inner + half)
        box(layer, x1 + inner - half, y1 + inner - half, x1 + inner + half, y2 - inner + half)
        box(layer, x2 - inner - half, y1 + inner - half, x2 - inner + half, y2 - inner + half)
    return x1 + inner, y1 + inner + 1.0


def region(kind, rows, y, rail):
    """Rows inside one guard ring, tied to its rail; returns the next free y."""
    width = 0.0
    for row in rows:
        units = row.units
        if row.kind == "res":
            width = max(width, LADDER_L + 4.16)
        else:
            width = max(width, sum(2 * 0.3 + unit.l + 0.27 for unit in units))
    x_left, x_right = -1.3, width + 1.0
    y_start = y
    y += 1.5
    for row in rows:
        y, _ = place_row(row, y, x_left, x_right)
    ring_box = (x_left - 0.6, y_start, x_right + 0.6, y + 0.5)
    corner = ring(kind, *ring_box)
    if kind == "n":
        box(NWELL, ring_box[0] - 0.3, ring_box[1] - 0.3, ring_box[2] + 0.3, ring_box[3] + 0.3)
    connections.append((rail, corner[1], corner[0], "via1"))
    return ring_box[3] + 2.0, ring_box[2]


connections = []  # (net, y, x, via) met2 stubs from a spine to a met1 or met3 point


def pair_row(axis, pattern):
    net = NETWORKS[axis]
    units = []
    for token in pattern.split():
        side, index = token[0], int(token[1])
        drain = f"{axis}.D{side}{index}"
        gate = net["taps"][index] if side == "P" else net["fb"]
        units += [Finger(PAIR, drain, gate, net["tails"][index])]
    return units


def build():
    # ladder: lower, upper, upper, lower between dummy units, stacked
    ladder = Row("ladder", "res", [
        ("VSS", "VSS"),
        ("VLADL", "NLOW"), ("VMID", "NHIGH"), ("VLADH", "NHIGH"), ("VMID", "NLOW"),
        ("VSS", "VSS"),
    ], "VSS")

    # cascode bias, n side
    bias_n = Row("bias_n", "nmos",
                 fingers(REPLICA, "VDD", "VLADL", "SR")
                 + fingers(REPLICA_CASCODE, "VCN", "VCN", "SR")
                 + fingers(BIAS_N0, "NB", "NB", "VSS")
                 + fingers(BIAS_N1, "SR", "NB", "VSS"), "VSS")

    # input pairs: ABBA within each pair, X rows outside, Y rows inside
    half = "P0 M0 M0 P0 P1 M1 M1 P1 P2 M2 M2 P2"
    mirrored = " ".join(half.split()[::-1])
    pairs = [
        Row("pairs0", "nmos", pair_row("X", half), "VSS"),
        Row("pairs1", "nmos", pair_row("Y", half), "VSS"),
        Row("pairs2", "nmos", pair_row("Y", mirrored), "VSS"),
        Row("pairs3", "nmos", pair_row("X", mirrored), "VSS"),
    ]

    # drain cascodes
    cascodes = []
    for axis, net in NETWORKS.items():
        for index in range(3):
            cascodes.append(Finger(CASCODE_N, f"{axis}.MIR", "VCN", f"{axis}.DP{index}"))
            cascodes.append(Finger(CASCODE_N, net["out"], "VCN", f"{axis}.DM{index}"))
    cascode_n = Row("cascode_n", "nmos", common_centroid(cascodes), "VSS")

    # summing mirrors
    mirror_half = []
    for axis in NETWORKS:
        a = Finger(MIRROR, f"{axis}.XA", f"{axis}.MIR", "VDD")
        b = Finger(MIRROR, f"{axis}.XB", f"{axis}.MIR", "VDD")
        mirror_half += [a, b, b, a]
    mirrors = [Row("mirror0", "pmos", mirror_half, "VDD"), Row("mirror1", "pmos", mirror_half[::-1], "VDD")]

    # mirror cascodes
    cascodes = []
    for axis, net in NETWORKS.items():
        cascodes.append(Finger(CASCODE_P, f"{axis}.MIR", "IBC", f"{axis}.XA"))
        cascodes.append(Finger(CASCODE_P, net["out"], "IBC", f"{axis}.XB"))
    cascode_p = Row("cascode_p", "pmos", common_centroid(cascodes), "VDD")

    # cascode bias, p side
    bias_p = Row("bias_p", "pmos",
                 fingers(BIAS_P, "VCN", "IBC", "VDD") + fingers(BIAS_P0, "IBC", "IBC", "VDD")
                 + fingers(BIAS_P, "NB", "IBC", "VDD"), "VDD")

    y, _ = region("p", [ladder, bias_n] + pairs + [cascode_n], 0.0, "VSS")
    _, x = region("n", mirrors + [cascode_p, bias_p], y + 1.0, "VDD")
    place_capacitors(x + 4.0, y + 1.0)


def capacitor(x, y, w, l):
    """cap_mim_m3_1: capm with via3 to the met4 top plate over a met3 bottom plate."""
    box(CAPM, x, y, x + w, y + l)
    box(MET3, x - 2.0, y - 0.14, x + w + 0.14, y + l + 0.14)
    box(MET4, x, y, x + w, y + l)
    for cx in column(x + 0.14, x + w - 0.14, 0.2, 0.4):
        for cy in column(y + 0.14, y + l - 0.14, 0.2, 0.4):
            square(VIA3, cx, cy, 0.2)


def place_capacitors(x, y):
    """Capacitors beside the well, each joined to the spines of its two nets on met4."""
    for top_net, bottom_net, w, l in capacitors():
        capacitor(x, y, w, l)
        square(VIA3, x - 1.0, y + 0.5, 0.2)
        plates.append((bottom_net, y + 0.5, x - 0.7))
        plates.append((top_net, y + l / 2, x + w / 2))
        y += l + 3.0


def capacitors():
    if not OUT_CAP["w"]:
        return []
    return [(net["out"], "VSS", OUT_CAP["w"], OUT_CAP["l"]) for net in NETWORKS.values()]


plates = []  # (net, y, x) met4 straps from a spine to a capacitor plate


def route():
    # nets that need a spine
    seen = {}
    for index, pin in all_pins:
        seen.setdefault(pin.net, set()).add(index)
    spine_nets = [net for net in PORTS]
    for number, (net, *_) in enumerate(connections + plates):
        seen.setdefault(net, set()).update({-1 - number, -2 - number})
    spine_nets += sorted(net for net, where in seen.items() if len(where) > 1 and net not in spine_nets)
    spine_x = {net: -4.0 - index * SPINE_PITCH for index, net in enumerate(spine_nets)}
    spine_span = {}

    # tracks, vias and met1 drops
    for index, (name, tracks) in enumerate(channels):
        track_y = dict(tracks)
        extent = {}
        for channel, pin in all_pins:
            if channel != index:
                continue
            ty = track_y[pin.net]
            square(VIA1, pin.x, ty, 0.15)
            if pin.side == "bottom":
                box(MET1, pin.x - 0.13, ty - 0.16, pin.x + 0.13, pin.y)
            else:
                box(MET1, pin.x - 0.13, pin.y, pin.x + 0.13, ty + 0.16)
            low, high = extent.get(pin.net, (pin.x, pin.x))
            extent[pin.net] = (min(low, pin.x), max(high, pin.x))
        for net, (low, high) in extent.items():
            ty = track_y[net]
            if net in spine_x:
                low = spine_x[net]
                square(VIA2, low, ty, 0.2)
                span = spine_span.get(net, (ty, ty))
                spine_span[net] = (min(span[0], ty), max(span[1], ty))
            box(MET2, low - 0.2, ty - 0.15, high + 0.2, ty + 0.15)

    # ring contacts
    for net, y, x, via in connections:
        square(VIA1 if via == "via1" else VIA2, x, y, 0.15 if via == "via1" else 0.2)
        square(VIA2, spine_x[net], y, 0.2)
        box(MET2, spine_x[net] - 0.2, y - 0.15, x + 0.2, y + 0.15)
        span = spine_span.get(net, (y, y))
        spine_span[net] = (min(span[0], y), max(span[1], y))

    # top plates
    for net, y, x in plates:
        square(VIA3, spine_x[net], y, 0.2)
        box(MET4, spine_x[net] - 0.25, y - 0.5, x, y + 0.5)
        span = spine_span.get(net, (y, y))
        spine_span[net] = (min(span[0], y), max(span[1], y))

    # spines and port labels
    for net, (low, high) in spine_span.items():
        x = spine_x[net]
        if high - low < 2.0:
            high = low + 2.0
        box(MET3, x - 0.2, low - 0.2, x + 0.2, high + 0.2)
        if net in PORTS:
            top.shapes(layout.layer(*MET3_LABEL)).insert(db.DText(net, db.DTrans(db.DVector(x, (low + high) / 2))))
    missing = [net for net in PORTS if net not in spine_span]
    if missing:
        sys.exit("core.py: ports without wiring: " + " ".join(missing))


build()
route()
layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds")
bbox = top.dbbox()
print(f"core.py: {bbox.width():.1f} x {bbox.height():.1f} um, {bbox.width() * bbox.height():.0f} um2")

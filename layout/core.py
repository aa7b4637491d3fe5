# Aggregation core layout
import sys

from devices import (LI, LICON, LVTN, MCON, MET1, MET2, MET3, MET3_LABEL, MET4, NSDM, NWELL, PSDM,
                     VIA1, VIA2, VIA3, Canvas, column)

# device sizes: total w, l (um) and fingers
PAIR = dict(w=27, l=2.25, fingers=4)
CASCODE_N = dict(w=10, l=1, fingers=4)
MIRROR = dict(w=120, l=1.7, fingers=8)
CASCODE_P = dict(w=4, l=0.5, fingers=2)
BUFFER_PAIR = dict(w=20, l=1, fingers=2)
BUFFER_LOAD = dict(w=2, l=4, fingers=1)
BUFFER_TAIL = dict(w=24, l=4, fingers=1)
BUFFER_BIAS = dict(w=8, l=4, fingers=2)
BIAS_P0 = dict(w=4, l=4, fingers=1)
BIAS_P = dict(w=1, l=4, fingers=1)
BIAS_N0 = dict(w=4, l=4, fingers=1)
BIAS_N1 = dict(w=8, l=4, fingers=2)
REPLICA = dict(w=27, l=2.25, fingers=4)
REPLICA_CASCODE = dict(w=1.4, l=4, fingers=1)
LADDER_L = 50
ZERO_L = 55
OUT_ZERO_UNITS = 3
OUT_CAP = dict(w=12, l=12)
NODE_CAP = dict(w=12, l=12)

# networks: taps, tails, output, minus gates, side of the spines
NETWORKS = {
    "X": dict(taps=("VLADL", "VMID", "VLADH"), tails=("COL0", "COL1", "COL2"), out="CX", fb="FBX", side=-1),
    "Y": dict(taps=("VLADL", "VMID", "VLADH"), tails=("ROW0", "ROW1", "ROW2"), out="CY", fb="FBY", side=1),
}
PORTS = "VLADL VLADH COL0 COL1 COL2 ROW0 ROW1 ROW2 CX FBX CY FBY IBC IBD VDD VSS".split()

# spine order outward from the array, X nets on the left and Y nets on the right
# A key NET/TAG is a second spine of NET. VSS/N are shields, tied along the bottom.
SPINES_LEFT = ["VSS", "VLADL", "VLADH", "NLOW", "NHIGH", "VSS/1", "VMID", "VSS/2",
               "COL0", "COL1", "COL2",
               "FBX", "CX", "X.DL", "X.GATE", "X.TAILB", "X.XA", "X.XB", "X.MIR", "X.MIRC",
               "VDD/X", "X.OZ", "VSS/3"]
SPINES_RIGHT = ["VDD", "VCN", "IBC", "IBD", "NB", "SR", "VSS/4",
                "ROW0", "ROW1", "ROW2",
                "FBY", "CY", "Y.DL", "Y.GATE", "Y.TAILB", "Y.XA", "Y.XB", "Y.MIR", "Y.MIRC",
                "VDD/Y", "Y.OZ", "VSS/5"]

TRACK_PITCH = 0.6
SPINE_PITCH = 0.8
FINGER_GAP = 0.27

canvas = Canvas("core")
box, square = canvas.box, canvas.square
mosfet, resistor_body, resistor_up = canvas.mosfet, canvas.resistor_body, canvas.resistor_up
tap_strip, ring = canvas.tap_strip, canvas.ring


# one res_high_po_0p35 unit lying along x; each head is wired straight to its net's spine
def resistor(x, y, length, left, right):
    head = 2.08
    total = length + 2 * head
    resistor_body(x, y, x + total, y + 0.35, (x + head, y, x + head + length, y + 0.35))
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

    @property
    def gates(self):
        return (self.gate,)

    def width(self):
        return 2 * 0.3 + self.l


def fingers(size, drain, gate, source):
    return [Finger(size, drain, gate, source) for _ in range(size["fingers"])]


class Stack:
    """A pair finger with its drain cascode finger beside it, joined by a short met1 bridge."""

    def __init__(self, pair, cascode):
        self.pair, self.cascode = pair, cascode
        self.w, self.l = pair.w, pair.l

    @property
    def source(self):
        return self.pair.source

    @property
    def drain(self):
        return self.cascode.drain

    @property
    def gates(self):
        return (self.pair.gate, self.cascode.gate)

    def width(self):
        return 2 * 0.3 + self.pair.l + FINGER_GAP + 2 * 0.3 + self.cascode.l


def dummy(finger, rail):
    return Finger(dict(w=finger.w, l=finger.l, fingers=1), rail, rail, rail)


def stack(x, y, unit):
    """Draw a Stack at (x, y); returns the pins that leave it (tail, cascode drain, gates)."""
    pair, cascode = unit.pair, unit.cascode
    pins, width = mosfet(x, y, pair.w, pair.l, "", pair.gate, pair.source)
    x_cascode = x + width + FINGER_GAP
    more, _ = mosfet(x_cascode, y, cascode.w, cascode.l, cascode.drain, cascode.gate, "")
    inner = [pin for pin in pins + more if pin.net == ""]

    # the pair's drain column and the cascode's source column, both under met1, bridged
    for pin, w in zip(inner, (pair.w, cascode.w)):
        cuts = column(y + 0.06, y + w - 0.06, 0.17, 0.34)
        vias = column(cuts[0] - 0.085, cuts[-1] + 0.085, 0.17, 0.36)
        box(MET1, pin.x - 0.13, vias[0] - 0.145, pin.x + 0.13, vias[-1] + 0.145)
        low, high = vias[0] - 0.145, vias[-1] + 0.145
    box(MET1, inner[0].x - 0.13, low, inner[1].x + 0.13, high)
    return [pin for pin in pins + more if pin.net != ""]


def common_centroid(half):
    """A row followed by its mirror image, so each device's centroid is the row's centre."""
    return half + half[::-1]


class Row:
    def __init__(self, name, kind, units, rail, lvt=False):
        self.name, self.kind, self.rail, self.lvt = name, kind, rail, lvt
        if kind in ("nmos", "pmos"):
            units = [dummy(units[0], rail)] + units + [dummy(units[-1], rail)]
        self.units = units

    def width(self):
        if self.kind == "res":
            return LADDER_L + 4.16
        return sum(unit.width() + FINGER_GAP for unit in self.units) - FINGER_GAP


channels = []   # (name, [(net, y)]) filled as rows are placed
all_pins = []   # (channel index, Pin)


def track_count(nets):
    return len(nets) * TRACK_PITCH + 0.4


def place_row(row, y, x0, x_left, x_right):
    """Draw a row from x0 with its channel below and above; returns the next free y."""
    # resistors: a stack wired straight to the spines
    if row.kind == "res":
        y += 1.0
        for left, right in row.units:
            resistor(x0, y, LADDER_L, left, right)
            y += 2.2
        return y + 0.6

    # gather the nets of each channel
    bottom_nets, top_nets = [], []
    for unit in row.units:
        for net, side in ((unit.source, "bottom"), (unit.drain, "bottom"),
                          *((gate, "top") for gate in unit.gates)):
            target = bottom_nets if side == "bottom" else top_nets
            if net not in target:
                target.append(net)

    # channel below
    below = [(net, y + 0.5 + index * TRACK_PITCH) for index, net in enumerate(bottom_nets)]
    channels.append((row.name + ".below", below))
    below_index = len(channels) - 1
    y += track_count(bottom_nets) + 1.2

    # devices
    x = x0
    pins = []
    ptype = row.kind == "pmos"
    tap_strip("n" if ptype else "p", x_left, x_right, y - 1.135)
    height = max(unit.w for unit in row.units)
    for unit in row.units:
        if isinstance(unit, Stack):
            pins += stack(x, y, unit)
            x += unit.width() + FINGER_GAP
            continue
        more, width = mosfet(x, y, unit.w, unit.l, unit.drain, unit.gate, unit.source)
        pins += more
        x += width + FINGER_GAP
    tap_strip("n" if ptype else "p", x_left, x_right, y + height + 0.925)
    box(PSDM if ptype else NSDM, x0 - 0.125, y - 0.125, x - FINGER_GAP + 0.125, y + height + 0.125)
    if row.lvt:
        box(LVTN, x0 - 0.3, y - 0.3, x - FINGER_GAP + 0.3, y + height + 0.3)
    row_top = y + height + 1.46

    # channel above
    y = row_top + 0.6
    above = [(net, y + 0.3 + index * TRACK_PITCH) for index, net in enumerate(top_nets)]
    channels.append((row.name + ".above", above))
    above_index = len(channels) - 1
    for pin in pins:
        all_pins.append((below_index if pin.side == "bottom" else above_index, pin))
    return y + track_count(top_nets) + 0.4


def region(kind, rows, y, x0=0.0):
    """Rows from x0 inside one guard ring; returns the ring's outer box."""
    width = max(row.width() for row in rows)
    x_left, x_right = x0 - 1.3, x0 + width + 1.0
    y_start = y
    y += 1.5
    for row in rows:
        y = place_row(row, y, x0, x_left, x_right)
    ring_box = (x_left - 0.6, y_start, x_right + 0.6, y + 0.5)
    ring(kind, *ring_box)
    if kind == "n":
        box(NWELL, ring_box[0] - 0.3, ring_box[1] - 0.3, ring_box[2] + 0.3, ring_box[3] + 0.3)
    regions.append(ring_box)
    return ring_box


def ring_contact(key, ring_box, side):
    """Tie a ring to a spine, 1 um up its left (-1) or right (+1) side, clear of the corner."""
    x = ring_box[0] + 0.205 if side < 0 else ring_box[2] - 0.205
    connections.append((key, ring_box[1] + 1.205, x, "via1"))


regions = []      # ring boxes
connections = []  # (spine key, y, x, via) met2 stubs from a spine to a met1 or met3 point
plates = []       # (spine key, y, x) met4 straps from a spine to a capacitor plate


def pair_row(axis, pattern):
    """Stacks of a pattern, each finger with its own cascode to the mirror (P) or OUT (M)."""
    net = NETWORKS[axis]
    units = []
    for token in pattern.split():
        side, index = token[0], int(token[1])
        gate = net["taps"][index] if side == "P" else net["fb"]
        top = f"{axis}.MIR" if side == "P" else net["out"]
        pair = Finger(PAIR, "", gate, net["tails"][index])
        units.append(Stack(pair, Finger(CASCODE_N, top, "VCN", "")))
    return units


def buffer_pair(axis):
    """The active diode's lvt pair: the diode side split about the input side."""
    diode = Finger(BUFFER_PAIR, f"{axis}.GATE", f"{axis}.GATE", f"{axis}.TAILB")
    sense = Finger(BUFFER_PAIR, f"{axis}.DL", f"{axis}.MIR", f"{axis}.TAILB")
    return [diode, sense, diode, diode, sense, diode]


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

    # input pairs with their cascodes: ABBA within each pair, X rows outside, Y rows inside
    half = "P0 M0 M0 P0 P1 M1 M1 P1 P2 M2 M2 P2"
    mirrored = " ".join(half.split()[::-1])
    pairs = [
        Row("pairs0", "nmos", pair_row("X", half), "VSS"),
        Row("pairs1", "nmos", pair_row("Y", half), "VSS"),
        Row("pairs2", "nmos", pair_row("Y", mirrored), "VSS"),
        Row("pairs3", "nmos", pair_row("X", mirrored), "VSS"),
    ]

    # active diode loads, each axis on its own side
    load = Row("load", "nmos", [
        Finger(BUFFER_LOAD, "X.DL", "X.DL", "VSS"), Finger(BUFFER_LOAD, "X.GATE", "X.DL", "VSS"),
        Finger(BUFFER_LOAD, "Y.GATE", "Y.DL", "VSS"), Finger(BUFFER_LOAD, "Y.DL", "Y.DL", "VSS"),
    ], "VSS")

    # active diode pairs, one lvt well each, tied to its tail
    buffers = {axis: Row(f"buffer_{axis}", "pmos", buffer_pair(axis), f"{axis}.TAILB", lvt=True)
               for axis in NETWORKS}

    # mirror cascodes
    cascodes = []
    for axis, net in NETWORKS.items():
        cascodes.append(Finger(CASCODE_P, f"{axis}.MIR", "IBC", f"{axis}.XA"))
        cascodes.append(Finger(CASCODE_P, net["out"], "IBC", f"{axis}.XB"))
    cascode_p = Row("cascode_p", "pmos", common_centroid(cascodes), "VDD")

    # summing mirrors: ABBA twice an axis, the second row turned end for end
    mirror_half = []
    for axis in NETWORKS:
        a = Finger(MIRROR, f"{axis}.XA", f"{axis}.GATE", "VDD")
        b = Finger(MIRROR, f"{axis}.XB", f"{axis}.GATE", "VDD")
        mirror_half += [a, b, b, a, a, b, b, a]
    mirrors = [Row("mirror0", "pmos", mirror_half, "VDD"), Row("mirror1", "pmos", mirror_half[::-1], "VDD")]

    # active diode tails, interleaved about the centre
    tail = {axis: Finger(BUFFER_TAIL, f"{axis}.TAILB", "IBD", "VDD") for axis in NETWORKS}
    tails = Row("tails", "pmos", [tail[axis] for axis in "XYXYYXYX"], "VDD")

    # cascode and active diode bias, p side
    bias_p = Row("bias_p", "pmos",
                 fingers(BIAS_P, "VCN", "IBC", "VDD") + fingers(BIAS_P0, "IBC", "IBC", "VDD")
                 + fingers(BIAS_P, "NB", "IBC", "VDD") + fingers(BUFFER_BIAS, "IBD", "IBD", "VDD"), "VDD")

    # substrate region, then the two lvt wells, then the VDD well
    p_box = region("p", [ladder, bias_n] + pairs + [load], 0.0)
    ring_contact("VSS", p_box, -1)
    n_rows = [cascode_p] + mirrors + [tails, bias_p]
    n_width = max(row.width() for row in n_rows)
    y = p_box[3] + 2.0
    for axis, net in NETWORKS.items():
        x0 = 0.0 if net["side"] < 0 else n_width - buffers[axis].width()
        ring_contact(f"{axis}.TAILB", region("n", [buffers[axis]], y, x0), net["side"])
    n_box = region("n", n_rows, max(box[3] for box in regions) + 2.5)
    ring_contact("VDD", n_box, 1)
    ring_contact("VDD/X", n_box, -1)
    ring_contact("VDD/Y", n_box, 1)
    return p_box


def capacitor(x, y, w, l, away):
    """cap_mim_m3_1 from x away from the spines (away -1 or +1): capm with via3 to the met4
    top plate over a met3 bottom plate whose 2 um tab faces the spines; returns the tab's via
    point and the top plate's middle."""
    x1, x2 = (x - w, x) if away < 0 else (x, x + w)
    canvas.mim(x1, y, w, l)
    if away < 0:
        box(MET3, x1 - 0.14, y - 0.14, x2 + 2.0, y + l + 0.14)
        tab = x2 + 1.0
    else:
        box(MET3, x1 - 2.0, y - 0.14, x2 + 0.14, y + l + 0.14)
        tab = x1 - 1.0
    square(VIA3, tab, y + 0.5, 0.2)
    return tab, (x1 + x2) / 2


def place_outside(spine_x, y):
    """Each axis's zero resistors and capacitors beyond its outermost spine, straps off the wells."""
    for axis, net in NETWORKS.items():
        side = net["side"]
        edge = max(spine_x.values()) if side > 0 else min(spine_x.values())

        # zero resistors: XRZ1 next to the spines, XRZ2 beyond it, joined at their far heads
        near, far = edge + side * 2.0, edge + side * 4.2
        near_heads = resistor_up(near, y, ZERO_L)
        far_heads = resistor_up(far, y, ZERO_L)
        joint = near_heads[1][len(near_heads[1]) // 2]
        box(MET1, min(near, far) - 0.13, joint - 0.13, max(near, far) + 0.13, joint + 0.13)
        connections.append((f"{axis}.MIRC", near_heads[0][-2], near, "via1"))
        connections.append((f"VDD/{axis}", far_heads[0][1], far, "via1"))

        # summing node capacitor, then the output capacitor above it
        cap_x = edge + side * 6.5
        tab, middle = capacitor(cap_x, y, NODE_CAP["w"], NODE_CAP["l"], side)
        plates.append((f"{axis}.MIRC", y + 0.5, tab))
        plates.append((f"{axis}.MIR", y + NODE_CAP["l"] / 2, middle))
        y_out = y + NODE_CAP["l"] + 3.0
        tab, middle = capacitor(cap_x, y_out, OUT_CAP["w"], OUT_CAP["l"], side)
        plates.append((f"{axis}.OZ", y_out + 0.5, tab))
        plates.append((net["out"], y_out + OUT_CAP["l"] / 2, middle))

        # output capacitor's damping resistors above the zero resistors, in series
        # from the bottom plate's spine to the shield, joined head to head in turn
        y_damp = y + ZERO_L + 2 * 2.08 + 3.0
        xs = [edge + side * (2.0 + 2.2 * index) for index in range(OUT_ZERO_UNITS)]
        heads = [resistor_up(x, y_damp, ZERO_L) for x in xs]
        connections.append((f"{axis}.OZ", heads[0][0][-2], xs[0], "via1"))
        for index in range(OUT_ZERO_UNITS - 1):
            end = (index + 1) % 2
            joint = heads[index][end][len(heads[index][end]) // 2]
            box(MET1, min(xs[index], xs[index + 1]) - 0.13, joint - 0.13,
                max(xs[index], xs[index + 1]) + 0.13, joint + 0.13)
        last = heads[-1][OUT_ZERO_UNITS % 2]
        connections.append((f"VSS/{3 if side < 0 else 5}", last[1], xs[-1], "via1"))


def spine_keys():
    """Spine keys in order of x, from the far left to the far right."""
    uses = {}
    for index, pin in all_pins:
        uses.setdefault(pin.net, set()).add(index)
    for key in PORTS:
        uses.setdefault(key, set()).update({-1, -2})
    for number, (key, *_) in enumerate(connections + plates):
        uses.setdefault(key, set()).update({-10 - 2 * number, -11 - 2 * number})
    outside = [f"{axis}.{node}" for axis in NETWORKS for node in ("MIRC", "OZ")]
    outside += [f"VDD/{axis}" for axis in NETWORKS]
    for key in SPINES_LEFT + SPINES_RIGHT:
        if key.startswith("VSS/") or key in outside:
            uses.setdefault(key, set()).update({-1, -2})
    needed = {key for key, where in uses.items() if len(where) > 1}
    unplaced = sorted(needed - set(SPINES_LEFT) - set(SPINES_RIGHT))
    if unplaced:
        sys.exit("core.py: nets without a spine place: " + " ".join(unplaced))
    left = [key for key in SPINES_LEFT if key in needed]
    right = [key for key in SPINES_RIGHT if key in needed]
    return left, right


def route(p_box):
    # spine places, the outer ones reserved for the resistors and capacitors
    left, right = spine_keys()
    x_low = min(box[0] for box in regions) - 2.1
    x_high = max(box[2] for box in regions) + 2.1
    spine_x = {key: x_low - index * SPINE_PITCH for index, key in enumerate(left)}
    spine_x.update({key: x_high + index * SPINE_PITCH for index, key in enumerate(right)})
    place_outside(spine_x, p_box[3] - 6.0)
    spine_span = {}

    def reach(key, y):
        low, high = spine_span.get(key, (y, y))
        spine_span[key] = (min(low, y), max(high, y))

    # tracks, vias and met1 drops
    for index, (name, tracks) in enumerate(channels):
        track_y = dict(tracks)
        extent = {}
        for channel, pin in all_pins:
            if channel != index:
                continue
            canvas.drop(pin.x, pin.y, track_y[pin.net])
            low, high = extent.get(pin.net, (pin.x, pin.x))
            extent[pin.net] = (min(low, pin.x), max(high, pin.x))
        for net, (low, high) in extent.items():
            ty = track_y[net]
            if net in spine_x:
                low, high = min(low, spine_x[net]), max(high, spine_x[net])
                square(VIA2, spine_x[net], ty, 0.2)
                reach(net, ty)
            box(MET2, low - 0.2, ty - 0.15, high + 0.2, ty + 0.15)

    # ring and resistor contacts
    for key, y, x, via in connections:
        square(VIA1 if via == "via1" else VIA2, x, y, 0.15 if via == "via1" else 0.2)
        square(VIA2, spine_x[key], y, 0.2)
        box(MET2, min(spine_x[key], x) - 0.2, y - 0.15, max(spine_x[key], x) + 0.2, y + 0.15)
        reach(key, y)

    # capacitor plates
    for key, y, x in plates:
        square(VIA3, spine_x[key], y, 0.2)
        box(MET4, min(spine_x[key], x) - 0.25, y - 0.5, max(spine_x[key], x) + 0.25, y + 0.5)
        reach(key, y)

    # shields: full height, tied by a met2 bus under the substrate ring's bottom side
    shields = [key for key in spine_x if key.startswith("VSS/")]
    bus_y = p_box[1] + 0.205
    top_y = max(high for _, high in spine_span.values())
    for key in shields:
        reach(key, bus_y)
        reach(key, top_y)
        square(VIA2, spine_x[key], bus_y, 0.2)
    box(MET2, min(spine_x[key] for key in shields) - 0.2, bus_y - 0.15,
        max(spine_x[key] for key in shields) + 0.2, bus_y + 0.15)
    for x in (p_box[0] + 1.5, p_box[2] - 1.5):
        square(VIA1, x, bus_y, 0.15)

    # spines and port labels
    for key, (low, high) in spine_span.items():
        x = spine_x[key]
        if high - low < 2.0:
            high = low + 2.0
        box(MET3, x - 0.2, low - 0.2, x + 0.2, high + 0.2)
        if key in PORTS:
            canvas.label(MET3_LABEL, key, x, (low + high) / 2)
    missing = [key for key in PORTS if key not in spine_span]
    idle = [key for key in spine_x if key not in spine_span]
    if missing or idle:
        sys.exit("core.py: spines without wiring: " + " ".join(missing + idle))


route(build())
canvas.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds")
bbox = canvas.top.dbbox()
print(f"core.py: {bbox.width():.1f} x {bbox.height():.1f} um, {bbox.width() * bbox.height():.0f} um2")

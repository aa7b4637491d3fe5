# Gain-of-16 amplifier layout
import sys

from devices import (LVTN, MET1, MET2, MET3, MET3_LABEL, MET4, NSDM, NWELL, PSDM, RESISTOR_HEAD, VIA1,
                     VIA2, VIA3, Canvas)

# finger sizes: w, l (um)
PAIR = (12, 4)
CASCODE = (15, 1)
MIRROR = (5.7, 20)
STAGE2 = (1.5, 1)
UNIT = (4, 2)
REPLICA_SINK = (0.5, 4)
REPLICA_DIODE = (3, 4)
REPLICA_P = (1, 4)
GAIN_L = 120
CC_SIDE = 18
CF_SIDE = 6

PORTS = "INP INN FB OUT VREF IB VDD VSS".split()

# spine order from the gain row towards the transistors
SPINES = ["VSS", "VREF", "FB", "OUT", "INN", "INP", "IB", "VDD", "TAIL", "S1", "S2", "X", "D2",
          "VC", "PR"]

TRACK_PITCH = 0.6
SPINE_PITCH = 0.8
FINGER_GAP = 0.27
UNIT_PITCH = 2.2

canvas = Canvas("amp16")
box, square = canvas.box, canvas.square

runs = []     # (net, y, x_low, x_high): met2 runs at a track, to be carried to the net's spine
stubs = []    # (net, x, y): met1 points taken up by via1 and carried by met2 to the spine
straps = []   # (net, x, y, via): met4 straps from the spine, with via3 at x when via is set


class Finger:
    def __init__(self, size, drain, gate, source):
        self.w, self.l = size
        self.drain, self.gate, self.source = drain, gate, source

    def width(self):
        return 2 * 0.3 + self.l


def pattern(order, devices):
    """Fingers in the order of a pattern of device letters."""
    return [devices[letter] for letter in order]


def row_width(units):
    return sum(unit.width() + FINGER_GAP for unit in units) - FINGER_GAP


def draw_row(units, kind, y, x0, x_left, x_right, lvt=False):
    """One row of fingers from x0 with its tracks below (drains, sources) and above (gates).
    Returns the next free y."""
    below, above = [], []
    for unit in units:
        for net, group in ((unit.source, below), (unit.drain, below), (unit.gate, above)):
            if net not in group:
                group.append(net)
    low_tracks = {net: y + 0.5 + index * TRACK_PITCH for index, net in enumerate(below)}
    y_device = y + len(below) * TRACK_PITCH + 1.6

    # fingers between two tap strips
    tap = "n" if kind == "p" else "p"
    canvas.tap_strip(tap, x_left, x_right, y_device - 1.135)
    pins = []
    x = x0
    for unit in units:
        more, width = canvas.mosfet(x, y_device, unit.w, unit.l, unit.drain, unit.gate, unit.source)
        pins += more
        x += width + FINGER_GAP
    height = max(unit.w for unit in units)
    canvas.tap_strip(tap, x_left, x_right, y_device + height + 0.925)
    x_end = x - FINGER_GAP
    box(PSDM if kind == "p" else NSDM, x0 - 0.125, y_device - 0.125, x_end + 0.125, y_device + height + 0.125)
    if lvt:
        box(LVTN, x0 - 0.3, y_device - 0.3, x_end + 0.3, y_device + height + 0.3)
    y_above = y_device + height + 2.06
    high_tracks = {net: y_above + 0.3 + index * TRACK_PITCH for index, net in enumerate(above)}

    # met1 drops to the tracks
    reach = {}
    for pin in pins:
        tracks = low_tracks if pin.side == "bottom" else high_tracks
        ty = tracks[pin.net]
        canvas.drop(pin.x, pin.y, ty)
        low, high = reach.get((pin.net, ty), (pin.x, pin.x))
        reach[(pin.net, ty)] = (min(low, pin.x), max(high, pin.x))
    for (net, ty), (low, high) in reach.items():
        runs.append((net, ty, low, high))
    return y_above + len(above) * TRACK_PITCH + 0.8


def region(kind, rows, y, x0, rail):
    """Rows inside one guard ring whose bottom edge is at y; the ring is tied to the rail's
    spine on its left side. Returns the ring's box."""
    width = max(row_width(units) for units, _ in rows)
    x_left, x_right = x0 - 1.3, x0 + width + 1.0
    top = y + 1.5
    for units, lvt in rows:
        top = draw_row(units, kind, top, x0, x_left, x_right, lvt)
    ring = (x_left - 0.6, y, x_right + 0.6, top + 0.5)
    canvas.ring("p" if kind == "n" else "n", *ring)
    stubs.append((rail, ring[0] + 0.205, ring[1] + 1.205))
    return ring


def with_dummies(units, rail):
    first, last = units[0], units[-1]
    return ([Finger((first.w, first.l), rail, rail, rail)] + units
            + [Finger((last.w, last.l), rail, rail, rail)])


def transistors():
    """The three wells from the bottom up; returns the outer box of each."""
    # substrate: cascodes ABBA twice, then the bias mirror and the replica's nfets
    cascode = {"A": Finger(CASCODE, "X", "VC", "S1"), "B": Finger(CASCODE, "D2", "VC", "S2")}
    cascodes = with_dummies(pattern("ABBAABBA", cascode), "VSS")
    tail = Finger(UNIT, "TAIL", "IB", "VSS")
    stage2 = Finger(UNIT, "OUT", "IB", "VSS")
    diode = Finger(UNIT, "IB", "IB", "VSS")
    mirror = with_dummies([stage2, stage2, tail, stage2, diode, stage2, tail, stage2], "VSS")
    replica = [Finger(REPLICA_SINK, "PR", "IB", "VSS"), Finger(REPLICA_SINK, "TAIL", "IB", "VSS"),
               Finger(REPLICA_DIODE, "VC", "VC", "TAIL")]
    substrate = region("n", [(cascodes, True), (mirror + replica, False)], 0.0, 0.0, "VSS")

    # isolated p-well: the input pair ABBA twice between dummies on the tail
    pair = {"A": Finger(PAIR, "S1", "INP", "TAIL"), "B": Finger(PAIR, "S2", "INN", "TAIL")}
    pair_row = with_dummies(pattern("ABBAABBA", pair), "TAIL")
    p_well = region("n", [(pair_row, False)], substrate[3] + 3.0, 0.0, "TAIL")
    hole, deep, taps = canvas.deep_nwell(*p_well)
    stubs.append(("VDD", taps[0] + 0.205, taps[1] + 1.205))
    well_outer = (deep[0] - 0.5, deep[1] - 0.5, deep[2] + 0.5, deep[3] + 0.5)

    # nwell 4.5 um clear of the deep n-well (nwell.7): mirror load and stage 2, then the replica's pfets
    load = [Finger(MIRROR, "D2", "D2", "VDD"), Finger(MIRROR, "X", "D2", "VDD"), Finger(STAGE2, "OUT", "X", "VDD")]
    replica_p = [Finger(REPLICA_P, "PR", "PR", "VDD"), Finger(REPLICA_P, "VC", "PR", "VDD")]
    n_ring = region("p", [(load, True), (replica_p, False)], deep[3] + 4.5 + 0.6, 0.0, "VDD")
    n_well = (n_ring[0] - 0.3, n_ring[1] - 0.3, n_ring[2] + 0.3, n_ring[3] + 0.3)
    box(NWELL, *n_well)
    return substrate, well_outer, n_well, hole, deep


def capacitors(x, y):
    """XCC, then XCF above it, on one met3 bottom plate (OUT) whose 2 um tab faces the spines."""
    canvas.mim(x, y, CC_SIDE, CC_SIDE)
    y_cf = y + CC_SIDE + 2.0
    canvas.mim(x, y_cf, CF_SIDE, CF_SIDE)
    box(MET3, x - 2.0, y - 0.14, x + CC_SIDE + 0.14, y + CC_SIDE + 0.14)
    box(MET3, x - 2.0, y + CC_SIDE, x + CF_SIDE + 0.14, y_cf + CF_SIDE + 0.14)
    straps.append(("OUT", x - 1.0, y + 0.5, True))
    straps.append(("S1", x + CC_SIDE / 2, y + CC_SIDE / 2, False))
    straps.append(("FB", x + CF_SIDE / 2, y_cf + CF_SIDE / 2, False))
    return y_cf + CF_SIDE + 0.14


def gain_row(x, y):
    """The 16 units in one row between dummies, the VREF unit in the middle. Heads of neighbours
    are joined in met1; every other join drops to a met2 track below or above the row.
    Returns the top of the upper tracks' band."""
    # unit order and the nets of each unit's bottom and top head
    chain = {}
    for index in range(1, 16):
        lower = "OUT" if index == 1 else f"F{index - 1}"
        upper = "FB" if index == 15 else f"F{index}"
        chain[index] = (lower, upper) if index % 2 else (upper, lower)
    chain[16] = ("VREF", "FB")
    order = ["dummy"] + list(range(1, 9)) + [16] + list(range(9, 16)) + ["dummy"]
    heads = {}
    for place, unit in enumerate(order):
        ux = x + place * UNIT_PITCH
        bottom_vias, top_vias = canvas.resistor_up(ux, y, GAIN_L)
        nets = ("VSS", "VSS") if unit == "dummy" else chain[unit]
        heads[place] = (ux, nets, bottom_vias, top_vias)
    top = y + GAIN_L + 2 * RESISTOR_HEAD

    # neighbours on one node joined at their heads
    joined = set()
    for place in range(len(order) - 1):
        ux, nets, bottom_vias, top_vias = heads[place]
        nx, next_nets, next_bottom, next_top = heads[place + 1]
        for side, vias in ((0, bottom_vias), (1, top_vias)):
            if nets[side] == next_nets[side] and nets[side] != "VSS":
                middle = vias[len(vias) // 2]
                box(MET1, ux - 0.13, middle - 0.13, nx + 0.13, middle + 0.13)
                joined.update({(place, side), (place + 1, side)})

    # other heads down or up to their tracks
    low_tracks = {"F8": y - 1.0, "OUT": y - 1.6, "VREF": y - 2.2, "VSS": y - 2.8}
    high_tracks = {"FB": top + 1.0, "VSS": top + 1.6}
    reach = {}
    for place, (ux, nets, bottom_vias, top_vias) in heads.items():
        for side in (0, 1):
            if (place, side) in joined:
                continue
            net = nets[side]
            if side == 0:
                ty = low_tracks[net]
                canvas.drop(ux, bottom_vias[0], ty)
            else:
                ty = high_tracks[net]
                canvas.drop(ux, top_vias[-1], ty)
            low, high = reach.get((net, ty), (ux, ux))
            reach[(net, ty)] = (min(low, ux), max(high, ux))
    for (net, ty), (low, high) in reach.items():
        if net in SPINES:
            runs.append((net, ty, low, high))
        else:
            box(MET2, low - 0.2, ty - 0.15, high + 0.2, ty + 0.15)
    return top + 2.0


def route(x_first):
    """Spines from x_first leftwards in SPINES order; every run, stub and strap reaches its own."""
    spine_x = {net: x_first - index * SPINE_PITCH for index, net in enumerate(SPINES)}
    span = {}

    def reach(net, y):
        low, high = span.get(net, (y, y))
        span[net] = (min(low, y), max(high, y))

    # met2 runs and stubs to the spines
    for net, ty, low, high in runs:
        sx = spine_x[net]
        box(MET2, min(low, sx) - 0.2, ty - 0.15, max(high, sx) + 0.2, ty + 0.15)
        square(VIA2, sx, ty, 0.2)
        reach(net, ty)
    for net, x, y in stubs:
        sx = spine_x[net]
        square(VIA1, x, y, 0.15)
        box(MET2, min(x, sx) - 0.2, y - 0.15, max(x, sx) + 0.2, y + 0.15)
        square(VIA2, sx, y, 0.2)
        reach(net, y)

    # met4 straps to the capacitor plates
    for net, x, y, via in straps:
        sx = spine_x[net]
        if via:
            square(VIA3, x, y, 0.2)
        square(VIA3, sx, y, 0.2)
        box(MET4, sx - 0.25, y - 0.5, x + 0.25, y + 0.5)
        reach(net, y)

    # spines and port labels
    for net in SPINES:
        if net not in span:
            sys.exit(f"amp16.py: spine {net} has no wiring")
        low, high = span[net]
        x = spine_x[net]
        box(MET3, x - 0.2, low - 0.2, x + 0.2, max(high, low + 2.0) + 0.2)
        if net in PORTS:
            canvas.label(MET3_LABEL, net, x, (low + high) / 2)
    return spine_x[SPINES[-1]]


def main():
    print("amp16.py: drawing the transistors")
    substrate, well_outer, n_well, hole, deep = transistors()
    left = min(substrate[0], well_outer[0], n_well[0])
    top = capacitors(2.5, n_well[3] + 2.0)

    print("amp16.py: drawing the gain row")
    x_first = left - 2.0
    x_last = x_first - (len(SPINES) - 1) * SPINE_PITCH
    x_row = x_last - 3.0 - 17 * UNIT_PITCH
    row_top = gain_row(x_row, substrate[1] - 0.5)
    if row_top - 2.0 < n_well[3]:
        sys.exit("amp16.py: the gain row's upper tracks cross the transistors' tracks")

    print("amp16.py: routing")
    route(x_first)
    canvas.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/amp16.gds")
    bbox = canvas.top.dbbox()
    well_w, well_h = hole[2] - hole[0], hole[3] - hole[1]
    deep_w, deep_h = deep[2] - deep[0], deep[3] - deep[1]
    print(f"amp16.py: isolated p-well {well_w:.2f} x {well_h:.2f} um, deep n-well {deep_w:.2f} x {deep_h:.2f} um")
    print(f"amp16.py: {bbox.width():.1f} x {bbox.height():.1f} um, {bbox.width() * bbox.height():.0f} um2")


main()

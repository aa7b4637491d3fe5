# Converter DAC layout
import sys

from devices import (LVTN, MET1, MET2, MET2_LABEL, MET3, MET4, MET4_LABEL, NSDM, NWELL, PSDM,
                     VIA1, VIA2, VIA3, Canvas, gate_pad)

# capacitor array: units on a square grid with a ring of dummies at -1 and 16
UNIT = 1.85
PITCH = 3.8
PLATE = UNIT / 2 + 0.14
TAB_VIA = 1.25
LINE_PITCH = 0.4
SHIELD_MARGIN = 0.5
SPINE_COLUMNS = range(-1, 16)

# transistor rows, channels and risers
TRACK_PITCH = 0.6
RISER_PITCH = 0.8
FINGER_GAP = 0.27
SLICE_GAP = 1.0
INVERTER_N = 0.42
INVERTER_P = 0.84

# switch sizes of each bit: track w, VREFP fingers and their w, VREFN w
SWITCHES = {7: (2.0, 4, 4.0, 3.0), 6: (1.0, 2, 4.0, 1.5), 5: (0.5, 1, 4.0, 0.75),
            4: (0.42, 1, 2.0, 0.42), 3: (0.42, 1, 1.0, 0.42), 2: (0.42, 1, 0.5, 0.42),
            1: (0.42, 1, 0.42, 0.42), 0: (0.42, 1, 0.42, 0.42)}

PORTS = ("VIN VREF VREFP VREFN RST TRK PARK CONV BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 "
         "BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 VDD VSS").split()
PLATES = ["B7", "B6", "B5", "B4", "B3", "B2", "B1", "B0", "BD"]

# rows from the bottom: device type and threshold
ROWS = [("nlvt", "n", True), ("nstd", "n", False), ("pstd", "p", False), ("plvt", "p", True)]
CHANNELS = [(row, side) for row, _, _ in ROWS for side in ("below", "above")] + [("bus", "")]

canvas = Canvas("sar_dac")
box, square = canvas.box, canvas.square


def centroid_grid():
    """Bit of each unit (row, column), each group point-symmetric about the array's centre.

    One half is split level by level: a checkerboard for bit 7, then every other
    row and column of the rest for bit 6, and so on on the coarser grid left over.
    """
    grid = [[None] * 16 for _ in range(16)]
    for r in range(8):
        for c in range(16):
            bit, a, b = 7, r, c
            while bit > 1:
                if (a + b) % 2:
                    break
                bit -= 1
                if a % 2:
                    break
                bit -= 1
                a, b = a // 2, b // 2
            else:
                continue
            row, column = 8 + r, (c + 8) % 16
            grid[row][column] = grid[15 - row][15 - column] = f"B{bit}"

    # the single units of bit 0 and the dummy LSB beside the centre, bit 1 at the sides
    grid[8][0] = grid[7][15] = "B1"
    grid[8][8] = "B0"
    grid[7][7] = "BD"
    return grid


grid = centroid_grid()


# devices of each slice in each row: (w, l, drain, gate, source)
def inverter(slice_rows, out, inp):
    slice_rows["nstd"].append((INVERTER_N, 0.15, out, inp, "VSS"))
    slice_rows["pstd"].append((INVERTER_P, 0.15, out, inp, "VDD"))


def slices():
    result = []
    reset = {row: [] for row, _, _ in ROWS}
    reset["nlvt"].append((1.0, 0.15, "TOP", "RST_E", "VREF"))
    reset["plvt"].append((1.0, 0.35, "TOP", "RST_B", "VREF"))
    result.append(reset)

    control = {row: [] for row, _, _ in ROWS}
    for name in ("RST", "TRK", "PARK", "CONV"):
        inverter(control, f"{name}_B", name)
        inverter(control, f"{name}_E", f"{name}_B")
    result.append(control)

    for bit, (track, count, up, down) in SWITCHES.items():
        rows = {row: [] for row, _, _ in ROWS}
        bottom = f"B{bit}"
        inverter(rows, f"GP{bit}", f"BP{bit}")
        inverter(rows, f"BN{bit}_B", f"BN{bit}")
        inverter(rows, f"GN{bit}", f"BN{bit}_B")
        rows["nlvt"].append((down, 0.15, bottom, f"GN{bit}", "VREFN"))
        rows["pstd"] += [(up, 0.15, bottom, f"GP{bit}", "VREFP")] * count
        rows["nlvt"] += [(track, 0.15, bottom, "TRK_E", "VIN"), (0.42, 0.15, bottom, "PARK_E", "VREF")]
        rows["plvt"] += [(track, 0.35, bottom, "TRK_B", "VIN"), (0.42, 0.35, bottom, "PARK_B", "VREF")]
        result.append(rows)

    dummy = {row: [] for row, _, _ in ROWS}
    dummy["nlvt"] += [(0.42, 0.15, "BD", "TRK_E", "VIN"), (0.42, 0.15, "BD", "PARK_E", "VREF")]
    dummy["plvt"] += [(0.42, 0.35, "BD", "TRK_B", "VIN"), (0.42, 0.35, "BD", "PARK_B", "VREF")]
    dummy["nlvt"].append((0.42, 0.15, "BD", "CONV_E", "VREFN"))
    result.append(dummy)
    return result


def finger_pitch(finger):
    return 2 * 0.3 + finger[1] + FINGER_GAP


# place the fingers along x, each slice as wide as its widest row
placed = {row: [] for row, _, _ in ROWS}
x = 0.0
for slice_rows in slices():
    width = max(sum(finger_pitch(f) for f in fingers) for fingers in slice_rows.values())
    for row, fingers in slice_rows.items():
        fx = x
        for finger in fingers:
            placed[row].append((fx, finger))
            fx += finger_pitch(finger)
    x += width + SLICE_GAP
ROW_WIDTH = x - SLICE_GAP - FINGER_GAP

# pins: (net, x, channel); the y of each is known once the rows are drawn
pins = []
for row, fingers in placed.items():
    for fx, (w, l, drain, gate, source) in fingers:
        pins += [(source, fx + 0.15, (row, "below")), (drain, fx + 0.45 + l, (row, "below")),
                 (gate, fx + 0.3 + l / 2, (row, "above"))]

# array columns: x of each unit centre, and the bottom-plate lines under each column
X_ARRAY = ROW_WIDTH / 2 - 8.5 * PITCH


def column_x(column):
    return X_ARRAY + (column + 1) * PITCH


lines = {}
for column in range(16):
    nets = sorted({grid[r][column] for r in range(16) if grid[r][column]},
                  key=lambda net: PLATES.index(net))
    for index, net in enumerate(nets):
        offset = (index - (len(nets) - 1) / 2) * LINE_PITCH
        lines[(column, net)] = column_x(column) + offset
        pins.append((net, column_x(column) + offset, ("bus", "")))

# rings reach their nets through a via on their left side, the shield through a met1 drop
X_RING = -1.9
SHIELD_LEFT = column_x(-1) - PLATE - SHIELD_MARGIN
X_TOP = min(X_RING, SHIELD_LEFT) - 1.5
RING_PINS = [("VSS", X_RING + 0.205, ("nlvt", "below")), ("VDD", X_RING + 0.205, ("pstd", "below"))]
SHIELD_PIN = ("VSS", SHIELD_LEFT + 0.5, ("bus", ""))
pins += RING_PINS + [SHIELD_PIN]


# risers: one met3 line a net that spans channels, on a free slot near its pins' median
# A bottom-plate riser keeps the slots beside it free: a control line beside the
# floating dummy's riser kicked it by 0.1 V.
def allocate_risers():
    spans = {}
    for net, px, channel in pins:
        index = CHANNELS.index(channel)
        low, high, xs = spans.get(net, (index, index, []))
        spans[net] = (min(low, index), max(high, index), xs + [px])
    risers, taken = {}, []
    order = sorted(spans, key=lambda net: spans[net][0] - spans[net][1])
    for net in order:
        low, high, xs = spans[net]
        if net == "TOP":
            risers[net] = (X_TOP, low, len(CHANNELS))
            continue
        if low == high:
            continue
        xs = sorted(xs)
        start = round(xs[len(xs) // 2] / RISER_PITCH)
        for step in range(200):
            slot = start + (step + 1) // 2 * (1 if step % 2 else -1)
            if not any(abs(s - slot) < (2 if plate or net in PLATES else 1) and lo <= high and low <= hi
                       for s, lo, hi, plate in taken):
                break
        else:
            sys.exit(f"sar_dac.py: no free riser slot for {net}")
        taken.append((slot, low, high, net in PLATES))
        risers[net] = (slot * RISER_PITCH, low, high)
    return risers


risers = allocate_risers()


# tracks: left-edge packing of each channel's nets
def pack(channel):
    spans = {}
    for net, px, where in pins:
        if where == channel:
            low, high = spans.get(net, (px, px))
            spans[net] = (min(low, px), max(high, px))
    for net, (rx, low, high) in risers.items():
        if net in spans and low <= CHANNELS.index(channel) <= high:
            spans[net] = (min(spans[net][0], rx), max(spans[net][1], rx))
    ends, tracks = [], {}
    for net in sorted(spans, key=lambda net: spans[net][0]):
        low, high = spans[net][0] - 0.25, spans[net][1] + 0.25
        for index, end in enumerate(ends):
            if end + 0.35 < low:
                break
        else:
            index = len(ends)
            ends.append(None)
        ends[index] = high
        tracks[net] = (index, low, high)
    return tracks, len(ends)


packed = {channel: pack(channel) for channel in CHANNELS}
track_y = {}


def place_channel(channel, base):
    """Track heights of a channel from base; returns the channel's top."""
    tracks, count = packed[channel]
    for net, (index, _, _) in tracks.items():
        track_y[(channel, net)] = base + 0.45 + index * TRACK_PITCH
    return base + 0.6 + count * TRACK_PITCH


drawn_pins = []  # (net, x, y, channel) of the device pins


def place_row(row, kind, lvt, y):
    """Channel below, fingers between two tap strips, channel above; returns the top."""
    y = place_channel((row, "below"), y)
    fingers = placed[row]
    height = max(finger[0] for _, finger in fingers)
    well_tap = "n" if kind == "p" else "p"
    canvas.tap_strip(well_tap, -1.3, ROW_WIDTH + 1.0, y + 0.2)
    diff_y = y + 0.2 + 1.135
    for fx, (w, l, drain, gate, source) in fingers:
        more, _ = canvas.mosfet(fx, diff_y, w, l, drain, gate, source)
        gate_pad(canvas, fx, diff_y, w, l)
        for pin in more:
            drawn_pins.append((pin.net, pin.x, pin.y, (row, "below" if pin.side == "bottom" else "above")))
    right = fingers[-1][0] + 2 * 0.3 + fingers[-1][1][1]
    box(PSDM if kind == "p" else NSDM, -0.125, diff_y - 0.125, right + 0.125, diff_y + height + 0.125)
    if lvt:
        box(LVTN, -0.3, diff_y - 0.3, right + 0.3, diff_y + height + 0.3)
    strip = diff_y + height + 0.925
    canvas.tap_strip(well_tap, -1.3, ROW_WIDTH + 1.0, strip)
    return place_channel((row, "above"), strip + 0.41 + 0.3)


def region(kind, rows, y):
    """Rows inside one guard ring from y; returns the ring's top."""
    start = y
    y += 0.41 + 0.3
    for row, _, lvt in rows:
        y = place_row(row, kind, lvt, y)
    top = y + 0.3 + 0.41
    ring = (X_RING, start, ROW_WIDTH + 1.6, top)
    canvas.ring("p" if kind == "n" else "n", *ring)
    if kind == "p":
        box(NWELL, ring[0] - 0.3, ring[1] - 0.3, ring[2] + 0.3, ring[3] + 0.3)
    return top


# regions, then the bus channel and the array above them
substrate_top = region("n", ROWS[:2], 0.0)
well_top = region("p", ROWS[2:], substrate_top + 2.5)
bus_top = place_channel(("bus", ""), well_top + 1.0)
SHIELD_BOTTOM = bus_top + 0.3
Y_ARRAY = SHIELD_BOTTOM + 1.6


def row_y(row):
    return Y_ARRAY + (row + 1) * PITCH


TOP_BAR = row_y(16) + PLATE + 1.0
SHIELD_TOP = row_y(16) + 0.8


# one unit: plates, a tab under the bottom plate, and its via down to a line or the shield
def unit(column, row, net, line_x):
    cx, cy = column_x(column), row_y(row)
    canvas.mim(cx - UNIT / 2, cy - UNIT / 2, UNIT, UNIT)
    box(MET3, cx - PLATE, cy - PLATE, cx + PLATE, cy + PLATE)
    tab = cy - TAB_VIA
    box(MET3, cx - PLATE, tab - 0.2, cx + PLATE, cy - PLATE)
    if net is None:
        # dummy: both plates on the shield
        square(VIA2, cx - 0.5, tab, 0.2)
        square(VIA3, cx + 0.5, tab, 0.2)
        box(MET4, cx + 0.2, tab - 0.2, cx + 0.8, cy - UNIT / 2)
    else:
        square(VIA2, line_x, tab, 0.2)
        square(VIA1, line_x, tab, 0.15)
        box(MET2, line_x - 0.2, tab - 0.2, line_x + 0.2, tab + 0.2)


def draw_array():
    tops = {}
    for row in range(-1, 17):
        for column in range(-1, 17):
            inside = 0 <= row < 16 and 0 <= column < 16
            net = grid[row][column] if inside else None
            if inside and net is None:
                continue
            unit(column, row, net, lines.get((column, net)))
            if net:
                key = (column, net)
                tops[key] = max(tops.get(key, row_y(row)), row_y(row))

    # grounded met2 shield between the lines and the top plate, open only along the vias
    # Strips are drawn in place of one sheet with holes, whose narrow bridges between
    # the holes broke Magic's spacing rule for wide met2. Strips under the straps alone
    # left the lines bare between the rows, and the top plate's spines reached them:
    # 0.07 fF more a unit on the small groups, whose lines are longest for their units.
    right = column_x(16) + PLATE + SHIELD_MARGIN
    box(MET2, SHIELD_LEFT, SHIELD_BOTTOM, SHIELD_LEFT + 1.0, SHIELD_TOP)
    for row in range(-1, 17):
        low = {-1: SHIELD_BOTTOM, 16: row_y(row) - 1.6}.get(row, row_y(row) - 0.8)
        high = SHIELD_TOP if row == 16 else row_y(row) + PITCH - TAB_VIA - 0.5
        box(MET2, SHIELD_LEFT, low, right, high)
    for column in (-1, 16):
        for row in range(16):
            cx = column_x(column)
            box(MET2, cx - 0.8, row_y(row) - 1.8, cx - 0.2, row_y(row))
    for column in SPINE_COLUMNS:
        sx = column_x(column) + PITCH / 2
        box(MET2, sx - 0.5, SHIELD_BOTTOM, sx + 0.5, SHIELD_TOP)
    square(VIA1, SHIELD_LEFT + 0.5, SHIELD_BOTTOM + 0.5, 0.15)

    # bottom-plate lines up each column
    for (column, net), lx in lines.items():
        top = tops[(column, net)] - TAB_VIA + 0.2
        box(MET1, lx - 0.13, track_y[(("bus", ""), net)] - 0.16, lx + 0.13, top)

    # top plate: a strap along each row and a spine in every gap, up to the bar
    # Every unit sees the same straps and spines on both sides. Spines in three gaps
    # alone added 0.05 fF a unit to the groups beside them, which cost 0.2 LSB of DNL.
    spines = [column_x(column) + PITCH / 2 for column in SPINE_COLUMNS]
    for row in range(16):
        box(MET4, spines[0] - 0.3, row_y(row) - 0.3, spines[-1] + 0.3, row_y(row) + 0.3)
    for sx in spines:
        box(MET4, sx - 0.3, row_y(-1), sx + 0.3, TOP_BAR + 0.4)
    box(MET4, X_TOP - 0.3, TOP_BAR - 0.4, spines[-1] + 0.3, TOP_BAR + 0.4)
    square(VIA3, X_TOP, TOP_BAR, 0.2)
    canvas.label(MET4_LABEL, "TOP", (X_TOP + spines[0]) / 2, TOP_BAR)


def draw_wiring():
    # met1 from each pin to its track, with a via1 there
    for net, px, py, channel in drawn_pins:
        canvas.drop(px, py, track_y[(channel, net)])
    for net, px, channel in pins:
        if channel == ("bus", "") or (net, px, channel) in RING_PINS:
            square(VIA1, px, track_y[(channel, net)], 0.15)
    net, px, channel = SHIELD_PIN
    box(MET1, px - 0.13, track_y[(channel, net)] - 0.16, px + 0.13, SHIELD_BOTTOM + 0.66)

    # tracks
    for channel, (tracks, _) in packed.items():
        for net, (_, low, high) in tracks.items():
            ty = track_y[(channel, net)]
            box(MET2, low, ty - 0.15, high, ty + 0.15)

    # risers, with a via2 on each of their net's tracks
    for net, (rx, low, high) in risers.items():
        ys = [track_y[(CHANNELS[index], net)] for index in range(low, min(high, len(CHANNELS) - 1) + 1)
              if (CHANNELS[index], net) in track_y]
        for ty in ys:
            square(VIA2, rx, ty, 0.2)
        top = TOP_BAR if net == "TOP" else max(ys)
        box(MET3, rx - 0.2, min(ys) - 0.2, rx + 0.2, top + 0.2)

    # labels of the ports and of the bottom plates that benches probe, on a track of each
    for net in PORTS + PLATES:
        placed_tracks = [(channel, span) for channel, (tracks, _) in packed.items()
                         for name, span in tracks.items() if name == net]
        if not placed_tracks:
            sys.exit(f"sar_dac.py: no track for {net}")
        channel, (_, low, high) = placed_tracks[-1]
        canvas.label(MET2_LABEL, net, (low + high) / 2, track_y[(channel, net)])


draw_array()
draw_wiring()
canvas.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sar_dac.gds")
bbox = canvas.top.dbbox()
print(f"sar_dac.py: {bbox.width():.1f} x {bbox.height():.1f} um, {bbox.width() * bbox.height():.0f} um2")

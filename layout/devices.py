# Device primitives for the drawn blocks
import klayout.db as db

# layers
DIFF, TAP, NWELL, LVTN = (65, 20), (65, 44), (64, 20), (125, 44)
POLY, LICON, NPC, POLYRES, RPM = (66, 20), (66, 44), (95, 20), (66, 13), (86, 20)
NSDM, PSDM = (93, 44), (94, 20)
LI, MCON, MET1, VIA1, MET2, VIA2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4, CAPM = (70, 20), (70, 44), (71, 20), (89, 44)
MET1_LABEL, MET2_LABEL, MET3_LABEL, MET4_LABEL = (68, 5), (69, 5), (70, 5), (71, 5)

SOURCE_DRAIN = 0.3
RESISTOR_HEAD = 2.08


def column(start, stop, size, pitch):
    """Centres of cuts of one size spread evenly over [start, stop]."""
    count = max(1, int((stop - start - size) / pitch + 1e-6) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [first + index * pitch for index in range(count)]


class Pin:
    def __init__(self, net, x, y, side):
        self.net, self.x, self.y, self.side = net, x, y, side


class Canvas:
    """One top cell and the primitives drawn into it, in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*layer)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, cx, cy, size):
        self.box(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def write(self, path):
        self.layout.write(path)

    # one MOS finger: diffusion 0..w, source left, drain right, gate contact above
    def mosfet(self, x, y, w, l, drain, gate, source):
        sd = SOURCE_DRAIN
        self.box(DIFF, x, y, x + 2 * sd + l, y + w)
        self.box(POLY, x + sd, y - 0.13, x + sd + l, y + w + 0.55)
        pins = []
        for net, cx in ((source, x + 0.15), (drain, x + 1.5 * sd + l)):
            cuts = column(y + 0.06, y + w - 0.06, 0.17, 0.34)
            for cy in cuts:
                self.square(LICON, cx, cy, 0.17)
            self.box(LI, cx - 0.085, cuts[0] - 0.165, cx + 0.085, cuts[-1] + 0.165)
            vias = column(cuts[0] - 0.085, cuts[-1] + 0.085, 0.17, 0.36)
            for cy in vias:
                self.square(MCON, cx, cy, 0.17)
            pins.append(Pin(net, cx, vias[-1] + 0.145, "bottom"))
        gx, gy = x + sd + l / 2, y + w + 0.385
        self.square(LICON, gx, gy, 0.17)
        self.square(MCON, gx, gy, 0.17)
        self.square(NPC, gx, gy, 0.37)
        self.box(LI, gx - 0.085, gy - 0.165, gx + 0.085, gy + 0.215)
        pins.append(Pin(gate, gx, gy - 0.145, "top"))
        return pins, 2 * sd + l

    # resistor implants and markers around a poly body of the given box
    def resistor_body(self, x1, y1, x2, y2, body):
        self.box(POLY, x1, y1, x2, y2)
        self.box(POLYRES, *body)
        self.box(PSDM, x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
        self.box(NPC, x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)
        if x2 - x1 > y2 - y1:
            self.box(RPM, x1 - 0.2, y1 + 0.175 - 0.635, x2 + 0.2, y1 + 0.175 + 0.635)
        else:
            self.box(RPM, x1 + 0.175 - 0.635, y1 - 0.2, x1 + 0.175 + 0.635, y2 + 0.2)

    # one res_high_po_0p35 unit standing along y about x; returns the mcon centres of each head
    def resistor_up(self, x, y, length):
        head = RESISTOR_HEAD
        total = length + 2 * head
        self.resistor_body(x - 0.175, y, x + 0.175, y + total,
                           (x - 0.175, y + head, x + 0.175, y + head + length))
        heads = []
        for low in (y + 0.08, y + head + length):
            self.box(LICON, x - 0.095, low, x + 0.095, low + 2.0)
            self.box(LI, x - 0.175, low - 0.08, x + 0.175, low + 2.08)
            vias = column(low, low + 2.0, 0.17, 0.36)
            for cy in vias:
                self.square(MCON, x, cy, 0.17)
            self.box(MET1, x - 0.13, vias[0] - 0.145, x + 0.13, vias[-1] + 0.145)
            heads.append(vias)
        return heads

    def tap_strip(self, kind, x1, x2, y):
        """A tap strip of 0.41 um whose tap and li run into the guard ring's sides."""
        self.box(TAP, x1 - 0.2, y, x2 + 0.2, y + 0.41)
        self.box(PSDM if kind == "p" else NSDM, x1 - 0.325, y - 0.125, x2 + 0.325, y + 0.535)
        for cx in column(x1 + 0.3, x2 - 0.3, 0.17, 0.34):
            self.square(LICON, cx, y + 0.205, 0.17)
        self.box(LI, x1 - 0.4, y + 0.12, x2 + 0.4, y + 0.29)

    def ring(self, kind, x1, y1, x2, y2):
        """Guard ring: tap, li and met1, 0.41 um wide, outer edge on the given box."""
        for a, b, c, d in ((x1, y1, x2, y1 + 0.41), (x1, y2 - 0.41, x2, y2),
                           (x1, y1, x1 + 0.41, y2), (x2 - 0.41, y1, x2, y2)):
            self.box(TAP, a, b, c, d)
            self.box(PSDM if kind == "p" else NSDM, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        inner = 0.205
        for fixed in (y1 + inner, y2 - inner):
            for cx in column(x1 + 0.6, x2 - 0.6, 0.17, 0.34):
                self.square(LICON, cx, fixed, 0.17)
            for cx in column(x1 + 0.6, x2 - 0.6, 0.17, 0.36):
                self.square(MCON, cx, fixed, 0.17)
        for fixed in (x1 + inner, x2 - inner):
            for cy in column(y1 + 0.6, y2 - 0.6, 0.17, 0.34):
                self.square(LICON, fixed, cy, 0.17)
            for cy in column(y1 + 0.6, y2 - 0.6, 0.17, 0.36):
                self.square(MCON, fixed, cy, 0.17)
        for layer, half in ((LI, 0.085), (MET1, 0.13)):
            self.box(layer, x1 + inner - half, y1 + inner - half, x2 - inner + half, y1 + inner + half)
            self.box(layer, x1 + inner - half, y2 - inner - half, x2 - inner + half, y2 - inner + half)
            self.box(layer, x1 + inner - half, y1 + inner - half, x1 + inner + half, y2 - inner + half)
            self.box(layer, x2 - inner - half, y1 + inner - half, x2 - inner + half, y2 - inner + half)

    def drop(self, x, pin_y, track_y):
        """met1 from a pin's mcon at pin_y to a horizontal met2 track at track_y, with its via1."""
        self.square(VIA1, x, track_y, 0.15)
        self.box(MET1, x - 0.13, min(pin_y, track_y - 0.16), x + 0.13, max(pin_y, track_y + 0.16))

    def mim(self, x1, y1, w, l):
        """cap_mim_m3_1 of w x l at (x1, y1): capm with via3 to its met4 top plate. The met3
        bottom plate under it is left to the caller, 0.14 um larger on every side at least."""
        x2 = x1 + w
        self.box(CAPM, x1, y1, x2, y1 + l)
        self.box(MET4, x1, y1, x2, y1 + l)
        for cx in column(x1 + 0.14, x2 - 0.14, 0.2, 0.4):
            for cy in column(y1 + 0.14, y1 + l - 0.14, 0.2, 0.4):
                self.square(VIA3, cx, cy, 0.2)

    def deep_nwell(self, x1, y1, x2, y2):
        """Isolated p-well for a p guard ring whose outer edge is the given box: deep n-well,
        an nwell ring over its edge and an n-tap ring in that nwell. Returns the boxes of the
        nwell hole (the p-well), the deep n-well and the n-tap ring."""
        dnwell = (64, 18)
        hole = (x1 - 0.3, y1 - 0.3, x2 + 0.3, y2 + 0.3)

        # nwell ring: 1.1 um inside the deep n-well's edge (nwell.6), 0.5 um outside (nwell.5a)
        deep = (hole[0] - 1.1, hole[1] - 1.1, hole[2] + 1.1, hole[3] + 1.1)
        outer = (deep[0] - 0.5, deep[1] - 0.5, deep[2] + 0.5, deep[3] + 0.5)
        self.box(dnwell, *deep)
        self.box(NWELL, outer[0], outer[1], outer[2], hole[1])
        self.box(NWELL, outer[0], hole[3], outer[2], outer[3])
        self.box(NWELL, outer[0], hole[1], hole[0], hole[3])
        self.box(NWELL, hole[2], hole[1], outer[2], hole[3])

        # n-tap ring 0.4 um inside the nwell ring
        taps = (hole[0] - 0.81, hole[1] - 0.81, hole[2] + 0.81, hole[3] + 0.81)
        self.ring("n", *taps)
        return hole, deep, taps


def gate_pad(canvas, x, y, w, l):
    """Poly head under the gate contact of a mosfet finger drawn at (x, y), for gates
    narrower than the contact's enclosure needs."""
    gx, gy = x + SOURCE_DRAIN + l / 2, y + w + 0.385
    canvas.box(POLY, gx - 0.165, gy - 0.135, gx + 0.165, gy + 0.165)

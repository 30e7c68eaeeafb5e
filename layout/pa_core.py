import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20), "hvntm": (125, 20),
    "capm": (89, 44), "rpm": (86, 20), "polyres": (66, 13),
}
TEXT = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# cut size and space, then the metals below and above with their side and end enclosures
CUTS = {
    "mcon": (0.17, 0.19, "li", (0.0, 0.0), "m1", (0.03, 0.06)),
    "via1": (0.15, 0.17, "m1", (0.055, 0.085), "m2", (0.055, 0.085)),
    "via2": (0.20, 0.20, "m2", (0.04, 0.085), "m3", (0.065, 0.065)),
    "via3": (0.20, 0.20, "m3", (0.06, 0.09), "m4", (0.065, 0.065)),
}
STACK = ["li", "m1", "m2", "m3", "m4"]
VIA_ABOVE = {"li": "mcon", "m1": "via1", "m2": "via2", "m3": "via3"}


def nm(value):
    return int(round(value * 1000))


def grown(box, dx, dy=None):
    dy = dx if dy is None else dy
    x1, y1, x2, y2 = box
    return (x1 - dx, y1 - dy, x2 + dx, y2 + dy)


class Sheet:
    def __init__(self, layout, cell):
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.text_index = {name: layout.layer(*spec) for name, spec in TEXT.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((nm(x1), nm(x2)))
        y1, y2 = sorted((nm(y1), nm(y2)))
        self.cell.shapes(self.index[layer]).insert(db.Box(x1, y1, x2, y2))
        return (x1 / 1000, y1 / 1000, x2 / 1000, y2 / 1000)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.text_index[layer]).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """As many cuts as fit in the box, centred on the 5 nm grid; returns their extent."""
        x1, y1, x2, y2 = nm(x1), nm(y1), nm(x2), nm(y2)
        size, pitch = nm(size), nm(size + space)
        count_x = (x2 - x1 - size) // pitch + 1
        count_y = (y2 - y1 - size) // pitch + 1
        if count_x < 1 or count_y < 1:
            raise ValueError(f"no room for {layer} in {x1, y1, x2, y2} nm")
        start_x = x1 + ((x2 - x1 - (count_x - 1) * pitch - size) // 10) * 5
        start_y = y1 + ((y2 - y1 - (count_y - 1) * pitch - size) // 10) * 5
        shapes = self.cell.shapes(self.index[layer])
        for i in range(count_x):
            for j in range(count_y):
                x, y = start_x + i * pitch, start_y + j * pitch
                shapes.insert(db.Box(x, y, x + size, y + size))
        end_x = start_x + (count_x - 1) * pitch + size
        end_y = start_y + (count_y - 1) * pitch + size
        return (start_x / 1000, start_y / 1000, end_x / 1000, end_y / 1000)

    def via(self, cut, x1, y1, x2, y2):
        """A cut array in the box, with both metals over the whole box."""
        size, space, below, (_, end_b), above, (_, end_a) = CUTS[cut]
        pad = max(end_b, end_a)
        self.cuts(cut, x1 + pad, y1 + pad, x2 - pad, y2 - pad, size, space)
        self.box(below, x1, y1, x2, y2)
        self.box(above, x1, y1, x2, y2)

    def stack(self, bottom, top, x1, y1, x2, y2):
        levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
        for lower in levels[:-1]:
            self.via(VIA_ABOVE[lower], x1, y1, x2, y2)


# finger rows

class Row:
    """One diffusion of nf vertical gates; strip k lies left of gate k."""

    def __init__(self, x0, y0, nf, w, l, gap=0.29, end=0.29, source_gap=None):
        self.x0, self.y0, self.nf, self.w, self.l = x0, y0, nf, w, l
        self.strips = []
        x = x0
        for k in range(nf + 1):
            width = end if k in (0, nf) else gap
            if source_gap and k % 2 == 0 and 0 < k < nf:
                width = source_gap
            self.strips.append((round(x, 4), round(x + width, 4)))
            x += width + (l if k < nf else 0)
        self.x1 = round(x, 4)
        self.y1 = round(y0 + w, 4)
        self.gates = [(self.strips[k][1], self.strips[k + 1][0]) for k in range(nf)]
        self.bar = None

    def centre(self, k):
        a, b = self.strips[k]
        return round((a + b) / 2, 4)

    @property
    def bbox(self):
        return (self.x0, self.y0, self.x1, self.y1)


def draw_row(sheet, row, implant, bar="top"):
    """Diffusion, implant, gates joined by a contacted poly bar, and contacted strips up to li1."""
    sheet.box("diff", *row.bbox)
    sheet.box(implant, *grown(row.bbox, 0.125))

    # the bar's contacts clear the diffusion by 0.25 (licon.14 and licon.9)
    if bar == "top":
        near, far = row.y1 + 0.2, row.y1 + 0.47
        for a, b in row.gates:
            sheet.box("poly", a, row.y0 - 0.13, b, far)
    else:
        near, far = row.y0 - 0.2, row.y0 - 0.47
        for a, b in row.gates:
            sheet.box("poly", a, far, b, row.y1 + 0.13)
    x1, x2 = row.gates[0][0], row.gates[-1][1]
    sheet.box("poly", x1, near, x2, far)
    y1, y2 = sorted((near, far))
    licons = sheet.cuts("licon", x1 + 0.08, y1 + 0.05, x2 - 0.08, y2 - 0.05, 0.17, 0.17)
    sheet.box("li", x1, licons[1], x2, licons[3])
    sheet.box("npc", x1 - 0.1, licons[1] - 0.1, x2 + 0.1, licons[3] + 0.1)
    row.bar = (x1, licons[1], x2, licons[3])

    for k in range(row.nf + 1):
        x = row.centre(k)
        licons = sheet.cuts("licon", x - 0.085, row.y0 + 0.06, x + 0.085, row.y1 - 0.06, 0.17, 0.17)
        row.li = sheet.box("li", x - 0.085, licons[1] - 0.08, x + 0.085, licons[3] + 0.08)[1::2]
    return row


def finger(sheet, row, k, y1=None, y2=None, width=0.26, trim=(0.0, 0.0)):
    """Metal1 on strip k over mcons along its li1, less trim at either end, reaching y1 and y2 where given."""
    x = row.centre(k)
    mcons = sheet.cuts("mcon", x - 0.085, row.li[0] + trim[0], x + 0.085, row.li[1] - trim[1], 0.17, 0.19)
    low, high = mcons[1] - 0.06, mcons[3] + 0.06
    y1 = low if y1 is None else min(y1, low)
    y2 = high if y2 is None else max(y2, high)
    return sheet.box("m1", x - width / 2, y1, x + width / 2, y2)


def via1_column(sheet, x, y1, y2):
    sheet.cuts("via1", x - 0.075, y1, x + 0.075, y2, 0.15, 0.17)


def bar_pad(sheet, row, x, bar=None):
    """mcon on a poly bar's li1 at x, a metal1 pad and a via1 above the li1."""
    x1, y1, x2, y2 = row.bars[bar] if bar else row.bar
    sheet.cuts("mcon", x - 0.085, y1, x + 0.085, y2, 0.17, 0.19)
    sheet.box("m1", x - 0.16, y1 - 0.06, x + 0.16, y2 + 0.23)
    sheet.cuts("via1", x - 0.075, y2 + 0.01, x + 0.075, y2 + 0.16, 0.15, 0.17)


def tap(sheet, x1, y1, x2, y2, implant="psdm", metal=False):
    """A contacted tap strip with li1 over it, and metal1 over mcons if asked."""
    sheet.box("tap", x1, y1, x2, y2)
    sheet.box(implant, *grown((x1, y1, x2, y2), 0.125))
    if x2 - x1 >= y2 - y1:
        licons = sheet.cuts("licon", x1 + 0.12, y1 + 0.04, x2 - 0.12, y2 - 0.04, 0.17, 0.17)
        li = sheet.box("li", licons[0] - 0.08, y1, licons[2] + 0.08, y2)
    else:
        licons = sheet.cuts("licon", x1 + 0.04, y1 + 0.12, x2 - 0.04, y2 - 0.12, 0.17, 0.17)
        li = sheet.box("li", x1, licons[1] - 0.08, x2, licons[3] + 0.08)
    if metal:
        mcons = sheet.cuts("mcon", *li, 0.17, 0.19)
        sheet.box("m1", *grown(mcons, 0.06))
    return li


def ring(sheet, x1, y1, x2, y2, width=0.29, implant="psdm"):
    """A closed tap ring round the box, as four overlapping strips."""
    sides = [
        (x1 - width, y1 - width, x2 + width, y1),
        (x1 - width, y2, x2 + width, y2 + width),
        (x1 - width, y1 - width, x1, y2 + width),
        (x2, y1 - width, x2 + width, y2 + width),
    ]
    for side in sides:
        sheet.box("tap", *side)
        sheet.box(implant, *grown(side, 0.125))
    # the top and bottom sides stay bare, so that the straps crossing them see no li1
    for side in sides[2:]:
        licons = sheet.cuts("licon", side[0] + 0.06, y1 + 0.2, side[2] - 0.06, y2 - 0.2, 0.17, 0.17)
        sheet.box("li", side[0], side[1], side[2], side[3])
    return sides


# trim bank pieces

def mim(sheet, x, y, side=2.09):
    """cap_mim_m3_1 with its capm corner at x, y: metal3 bottom plate, metal4 top plate on via3."""
    capm = sheet.box("capm", x, y, x + side, y + side)
    sheet.box("m3", *grown(capm, 0.2))
    sheet.cuts("via3", x + 0.2, y + 0.2, x + side - 0.2, y + side - 0.2, 0.2, 0.2)
    return dict(capm=capm, m3=grown(capm, 0.2), m4=sheet.box("m4", *grown(capm, -0.1)))


def hipo(sheet, x, y, length, legs, pitch=0.7, width=0.35, implants=True, mirror=False):
    """res_high_po folded in vertical legs, the first body's lower left at x, y; returns the heads' li1.

    The first leg's head is at its top, the last leg's at its top for an even count and at its bottom
    for an odd one. Mirrored, the first leg is the rightmost and x is still the outline's left edge.
    """
    # Magic counts each bend as one pitch of length, so the legs are shortened to match
    head = 2.16
    leg = round((length - pitch * (legs - 1)) / legs / 0.005) * 0.005
    span = pitch * (legs - 1) + width
    if mirror:
        def flip(box):
            x1, y1, x2, y2 = box
            return (round(2 * x + span - x2, 4), y1, round(2 * x + span - x1, 4), y2)
    else:
        def flip(box):
            return box
    polys = []
    for i in range(legs):
        left = x + i * pitch
        polys.append((left, y, left + width, y + leg))
        if i < legs - 1:
            edge = (y + leg, y + leg + width) if i % 2 == 1 else (y - width, y)
            polys.append((left, edge[0], left + pitch + width, edge[1]))
    last = x + (legs - 1) * pitch
    heads = [(x, y + leg, x + width, y + leg + head)]
    heads.append((last, y + leg, last + width, y + leg + head) if legs % 2 == 0 else
                 (last, y - head, last + width, y))
    polys = [flip(box) for box in polys]
    heads = [flip(box) for box in heads]
    for box in polys:
        sheet.box("poly", *box)
        sheet.box("polyres", *box)
    outline = (x, min(y - width, heads[1][1]), last + width, y + leg + head)
    for box in heads:
        sheet.box("poly", *box)
    if implants:
        resistor_implants(sheet, outline)
    contacts = []
    for x1, y1, x2, y2 in heads:
        sheet.box("licon", x1 + 0.08, y1 + 0.08, x2 - 0.08, y2 - 0.08)
        contacts.append(sheet.box("li", x1, y1, x2, y2))
    return contacts


def resistor_implants(sheet, outline):
    sheet.box("rpm", *grown(outline, 0.46, 0.2))
    sheet.box("psdm", *grown(outline, 0.11))
    sheet.box("npc", *grown(outline, 0.095))


def head_pad(sheet, head):
    """mcons along a resistor head, metal1 over them and via1 up to a metal2 pad; returns the pad."""
    x1, y1, x2, y2 = head
    mcons = sheet.cuts("mcon", x1, y1 + 0.08, x2, y2 - 0.08, 0.17, 0.19)
    pad = sheet.box("m1", x1, mcons[1] - 0.06, x2, mcons[3] + 0.06)
    sheet.cuts("via1", x1 + 0.055, pad[1] + 0.085, x2 - 0.055, pad[3] - 0.085, 0.15, 0.17)
    return sheet.box("m2", *pad)


def stacked_switch(sheet, x0, y0, units, w=4.0, l=0.5):
    """One bit's two stacked nfet_g5v0d10v5 of `units` fingers each, in one diffusion.

    Strips run vss, stack, plate, stack, vss and so on, the upper gates (vdd) beside the plates and the
    lower gates (trim) beside vss. The upper gates meet a bar above and the lower ones a bar below;
    each bar spans the row and clears the other gates' end caps by the poly spacing.
    """
    if units == 1:
        strips = ["plate", "stack", "vss"]
        gates = ["vdd", "trim"]
    else:
        strips, gates = ["vss"], []
        for _ in range(units // 2):
            strips += ["stack", "plate", "stack", "vss"]
            gates += ["trim", "vdd", "vdd", "trim"]
    row = Row(x0, y0, len(gates), w, l)
    sheet.box("diff", *row.bbox)
    sheet.box("nsdm", *grown(row.bbox, 0.125))
    sheet.box("hvntm", *grown(row.bbox, 0.185))
    bars = {"vdd": (row.y1 + 0.34, row.y1 + 0.61), "trim": (row.y0 - 0.61, row.y0 - 0.34)}
    for (a, b), net in zip(row.gates, gates):
        if net == "vdd":
            sheet.box("poly", a, row.y0 - 0.13, b, bars[net][1])
        else:
            sheet.box("poly", a, bars[net][0], b, row.y1 + 0.13)
    row.bars = {}
    x1, x2 = row.gates[0][0], row.gates[-1][1]
    for net, (y1, y2) in bars.items():
        sheet.box("poly", x1, y1, x2, y2)
        licons = sheet.cuts("licon", x1 + 0.08, y1 + 0.05, x2 - 0.08, y2 - 0.05, 0.17, 0.17)
        sheet.box("li", x1, licons[1], x2, licons[3])
        sheet.box("npc", x1 - 0.1, licons[1] - 0.1, x2 + 0.1, licons[3] + 0.1)
        row.bars[net] = (x1, licons[1], x2, licons[3])
    # the stacks carry no current, so a few contacts at their middle do, and the plates see less of them
    middle = (row.y0 + row.y1) / 2
    for k, net in enumerate(strips):
        x = row.centre(k)
        y1, y2 = (middle - 0.5, middle + 0.5) if net == "stack" else (row.y0 + 0.06, row.y1 - 0.06)
        licons = sheet.cuts("licon", x - 0.085, y1, x + 0.085, y2, 0.17, 0.17)
        li = sheet.box("li", x - 0.085, licons[1] - 0.08, x + 0.085, licons[3] + 0.08)[1::2]
        if net != "stack":
            row.li = li
    row.nets = strips
    return row


def complement_inverter(sheet, x0, y0, wn=0.42, wp=2.0, l=0.25):
    """The bit's complement inverter: input pad at y0, nfet above it, pfet on top in its n-well.

    Drains are on the left, joined on li1 as the output; sources are on the right beside their taps.
    Returns li1 boxes of the input, the pfet's drain and the vss and vdd taps, and the gate's centre.
    """
    gate = (x0 + 0.29, x0 + 0.29 + l)
    right = gate[1] + 0.29
    pad = (gate[0] - 0.06, y0, gate[1] + 0.06, y0 + 0.37)
    n = (x0, pad[3] + 0.25, right, pad[3] + 0.25 + wn)
    p = (x0, n[3] + 0.7, right, n[3] + 0.7 + wp)
    sheet.box("diff", *n)
    sheet.box("nsdm", *grown(n, 0.125))
    sheet.box("diff", *p)
    sheet.box("psdm", *grown(p, 0.125))
    ptap = (right + 0.27, n[1], right + 0.56, n[3])
    ntap = (right + 0.27, p[1], right + 0.56, p[3])
    taps = {"vss": tap(sheet, *ptap), "vdd": tap(sheet, *ntap, implant="nsdm")}
    sheet.box("nwell", x0 - 0.18, p[1] - 0.21, ntap[2] + 0.18, p[3] + 0.21)
    sheet.box("poly", gate[0], pad[3], gate[1], p[3] + 0.13)
    sheet.box("poly", *pad)
    licon = sheet.box("licon", pad[0] + 0.1, pad[1] + 0.1, pad[2] - 0.1, pad[1] + 0.27)
    sheet.box("npc", *grown(licon, 0.1))
    ends = {}
    for name, box in (("n", n), ("p", p)):
        for side, x in (("drain", box[0] + 0.145), ("source", box[2] - 0.145)):
            licons = sheet.cuts("licon", x - 0.085, box[1] + 0.06, x + 0.085, box[3] - 0.06, 0.17, 0.17)
            ends[name, side] = sheet.box("li", x - 0.085, licons[1] - 0.08, x + 0.085, licons[3] + 0.08)
    sheet.box("li", ends["n", "drain"][0], ends["n", "drain"][1], ends["p", "drain"][2], ends["p", "drain"][3])
    inp = sheet.box("li", licon[0] - 0.08, licon[1] - 0.04, licon[2] + 0.08, licon[3] + 0.04)
    for net, key in (("vss", ("n", "source")), ("vdd", ("p", "source"))):
        y = (ends[key][1] + ends[key][3]) / 2
        sheet.box("li", ends[key][0], y - 0.085, taps[net][2], y + 0.085)
    return dict(input=inp, drain_p=ends["p", "drain"], gate_x=(gate[0] + gate[1]) / 2, **taps)


# the core

CASCODE = dict(nf=70, w=5.0, l=0.5)
BOTTOM = dict(nf=42, w=5.0, l=0.15)
PULLUP = dict(nf=22, w=5.09, l=0.15)
PULLDOWN = dict(nf=11, w=4.455, l=0.15)
BITS = 3
BLEED_LENGTH = 50.0
BIAS_LENGTH = 100.0
BLEED_LEGS = 8
BIAS_LEGS = 7
UNIT_PITCH = 5.6
# bottom of the bank's bias resistors, which share the bleed resistors' implant, and of the switch
# rings, which must clear the bleeds' heads by poly.9
BAND = 22.35
SWITCH_RING = 22.75

# Metal1 stops short of each finger's far end and li1 carries that end's current, 1.5 um on the
# cascode and 1 um on the thin rows. Together this adds under 0.3 ohm to the switch's 15.6 ohm and
# takes 11 fF off drain to mid and 7 fF off mid to vss.
CASCODE_TRIM = 1.5
THIN_TRIM = 1.0
# wide vss strips on the thin rows keep the vss fingers away from those of mid and gate
SOURCE_GAP = 0.8


def draw_core(sheet):
    # cascode row in its own ring
    cascode = Row(0.0, 6.3, **CASCODE)
    draw_row(sheet, cascode, "nsdm", bar="top")
    sheet.box("hvntm", *grown(cascode.bbox, 0.185))
    inner = (cascode.x0 - 0.37, cascode.y0 - 0.37, cascode.x1 + 0.37, cascode.bar[3] + 0.3)
    sides = ring(sheet, *inner)
    sheet.box("hvi", *grown((inner[0] - 0.29, inner[1] - 0.29, inner[2] + 0.29, inner[3] + 0.29), 0.18))
    centre = (cascode.x0 + cascode.x1) / 2

    # bottom switch under the cascode's centre
    width = Row(0.0, 0.0, **BOTTOM, source_gap=SOURCE_GAP).x1
    bottom = Row(round(centre - width / 2, 2), 0.0, **BOTTOM, source_gap=SOURCE_GAP)
    draw_row(sheet, bottom, "nsdm", bar="bottom")

    # mid: cascode sources down, bottom drains up, one strap between the rows over the bare ring
    mid = (cascode.x0, 5.4, cascode.x1, 6.2)
    sheet.via("via1", *mid)
    for k in range(0, cascode.nf + 1, 2):
        finger(sheet, cascode, k, y1=mid[1] + 0.1, width=0.23, trim=(0, CASCODE_TRIM))
    for k in range(1, bottom.nf + 1, 2):
        finger(sheet, bottom, k, y2=mid[3] - 0.1, width=0.23, trim=(THIN_TRIM, 0))
    sheet.label("m1", "mid", centre, (mid[1] + mid[3]) / 2)

    # drain: fingers up across the bar and the ring, two via1 each onto a strap on metal2 to metal4,
    # which carries the 15 mA average within the metal3 and metal4 ratings
    strap = (cascode.x0, 12.3, cascode.x1, 13.7)
    sheet.stack("m2", "m4", *strap)
    for k in range(1, cascode.nf + 1, 2):
        x = cascode.centre(k)
        finger(sheet, cascode, k, y2=strap[1] + 0.7, width=0.23, trim=(CASCODE_TRIM, 0))
        sheet.box("m1", x - 0.13, strap[1] + 0.05, x + 0.13, strap[1] + 0.7)
        via1_column(sheet, x, strap[1] + 0.135, strap[1] + 0.615)
    sheet.label("m4", "drain", cascode.x0 + 2.0, (strap[1] + strap[3]) / 2)

    # vcas: pads on every other source strip between the drain fingers, a thin metal2 bus over them
    for k in range(2, cascode.nf, 4):
        bar_pad(sheet, cascode, cascode.centre(k))
    y = cascode.bar[3]
    vcas = sheet.box("m2", cascode.x0, y - 0.045, cascode.x1, y + 0.225)
    sheet.label("m2", "vcas", cascode.x0 + 1.0, (vcas[1] + vcas[3]) / 2)

    # bottom switch sources to a metal2 and metal3 bus over the lower half of the row
    vss = (sides[2][0] - 1.0, bottom.y0 + 0.25, sides[3][2] + 1.0, bottom.y0 + 2.45)
    for k in range(0, bottom.nf + 1, 2):
        finger(sheet, bottom, k, trim=(0, THIN_TRIM))
        via1_column(sheet, bottom.centre(k), vss[1] + 0.1, vss[3] - 0.1)
    sheet.via("via2", *vss)
    sheet.label("m3", "vss", vss[0] + 0.5, (vss[1] + vss[3]) / 2)

    # substrate taps at both ends of the bottom switch, tied to the bus
    for x in (bottom.x0 - 0.56, bottom.x1 + 0.27):
        tap(sheet, x, bottom.y0, x + 0.29, bottom.y1, metal=True)
        via1_column(sheet, x + 0.145, vss[1] + 0.1, vss[3] - 0.1)

    # the ring's sides carry vss down to the bus on metal3
    for x1, x2 in ((sides[2][0] - 1.0, sides[2][2]), (sides[3][0], sides[3][2] + 1.0)):
        sheet.stack("li", "m3", x1, sides[2][1] + 0.35, x2, sides[2][3] - 0.35)
        sheet.box("m3", x1, vss[1], x2, sides[2][3] - 0.35)

    # gate: mcons all along the bar's li1, a metal1 bus under it
    x1, y1, x2, y2 = bottom.bar
    sheet.cuts("mcon", x1, y1, x2, y2, 0.17, 0.19)
    gate = sheet.box("m1", x1 - 0.5, y1 - 0.9, x2 + 0.5, y2 + 0.06)
    sheet.label("m1", "gate", centre, (gate[1] + gate[3]) / 2)

    # vdd climbs to the bank on metal4 beyond the ring's east side
    trunk = (vss[2] + 0.35, vss[2] + 1.35)
    rail = draw_driver(sheet, centre, gate, vss, trunk[1])
    draw_bank(sheet, sides, strap, rail, trunk)


def draw_driver(sheet, centre, gate, vss, east):
    """Final inverter under the gate bus: pfet left in its n-well, nfet right."""
    width_p = Row(0, 0, **PULLUP, source_gap=SOURCE_GAP).x1
    width_n = Row(0, 0, **PULLDOWN, source_gap=SOURCE_GAP).x1
    span = 0.56 + width_p + 1.4 + width_n + 0.56
    x0 = round(centre - span / 2, 2)
    y0 = round(gate[1] - 0.3 - PULLUP["w"], 3)
    pullup = Row(x0 + 0.56, y0, **PULLUP, source_gap=SOURCE_GAP)
    pulldown = Row(pullup.x1 + 1.4, y0, **PULLDOWN, source_gap=SOURCE_GAP)
    draw_row(sheet, pullup, "psdm", bar="bottom")
    draw_row(sheet, pulldown, "nsdm", bar="bottom")

    # n-taps at both ends of the pfet keep every p-diffusion within 15 um of one (LU.3)
    ntaps = [(x0, y0, x0 + 0.29, pullup.y1), (pullup.x1 + 0.27, y0, pullup.x1 + 0.56, pullup.y1)]
    ptap = (pulldown.x1 + 0.27, y0, pulldown.x1 + 0.56, pulldown.y1)
    for box in ntaps:
        tap(sheet, *box, implant="nsdm", metal=True)
    tap(sheet, *ptap, metal=True)
    sheet.box("nwell", x0 - 0.18, y0 - 0.18, ntaps[1][2] + 0.18, pullup.y1 + 0.18)
    ntap = ntaps[0]

    # drains up into the gate bus, sources down to metal2 over the lower half
    rails = {}
    for row, taps, net in ((pullup, ntaps, "vdd"), (pulldown, [ptap], "vss")):
        for k in range(1, row.nf + 1, 2):
            finger(sheet, row, k, y2=gate[1] + 0.1, width=0.23, trim=(THIN_TRIM, 0))
        bus = (min(row.x0, taps[0][0]) - 0.1, y0 + 0.25, max(row.x1, taps[-1][2]) + 0.1, y0 + 2.45)
        for k in range(0, row.nf + 1, 2):
            finger(sheet, row, k, trim=(0, THIN_TRIM))
            via1_column(sheet, row.centre(k), bus[1] + 0.1, bus[3] - 0.1)
        for box in taps:
            via1_column(sheet, (box[0] + box[2]) / 2, bus[1] + 0.1, bus[3] - 0.1)
        sheet.box("m2", *bus)
        rails[net] = bus

    # drive input: both bars onto one metal1 bus
    for row in (pullup, pulldown):
        sheet.cuts("mcon", *row.bar, 0.17, 0.19)
    drv = sheet.box("m1", pullup.bar[0] - 0.1, pullup.bar[1] - 0.9, pulldown.bar[2] + 0.1, pullup.bar[3] + 0.06)
    sheet.label("m1", "drv", (drv[0] + drv[2]) / 2, (drv[1] + drv[3]) / 2)

    # vss from the bus above on metal3 over the p-tap, vdd to a rail below on metal2 and metal3
    x = (ptap[0] + ptap[2]) / 2
    strap = (x - 0.6, rails["vss"][1], x + 0.6, rails["vss"][3])
    sheet.via("via2", *strap)
    sheet.box("m3", strap[0], strap[1], strap[2], vss[3])
    rail = (vss[0], drv[1] - 2.3, east, drv[1] - 0.3)
    sheet.via("via2", *rail)
    sheet.label("m3", "vdd", rail[0] + 0.5, (rail[1] + rail[3]) / 2)
    x = (ntap[0] + ntap[2]) / 2
    sheet.box("m2", x - 0.6, rail[1], x + 0.6, rails["vdd"][3])
    return rail


def draw_bank(sheet, sides, strap, rail, trunk):
    """The trim bank over the drain strap, bit 2 at the west.

    Each bit's unit pairs stand on the strap with their bottom plates on one metal3 sheet, the plate.
    Above the sheet are the plate resistor, the stacked switch in its own ring and the stack resistor,
    each resistor's plate or stack head at the bottom; the complement's inverter and decoupling mim
    sit over the switch, and vdd and vss rails run along the top.
    """
    bias_width = 0.7 * (BIAS_LEGS - 1) + 0.35
    bias_leg = round((BIAS_LENGTH - 0.7 * (BIAS_LEGS - 1)) / BIAS_LEGS / 0.005) * 0.005
    bias_top = BAND + 2.16 + bias_leg + 2.16
    unit_width = 0.3 + 0.7 * (BLEED_LEGS - 1) + 0.35
    bleed_top = 14.3 + round((BLEED_LENGTH - 0.7 * (BLEED_LEGS - 1)) / BLEED_LEGS / 0.005) * 0.005 + 2.16
    plate_sheet = (19.05, 21.54)
    rails_y = (bias_top + 0.5, bias_top + 1.7)
    x = 1.5
    sheet_end = None
    implant_x = None
    clusters = []
    for bit in reversed(range(BITS)):
        units = 2 ** bit

        # switch in its ring between the two bias resistors
        ring_x = x + bias_width + 1.0
        sw = stacked_switch(sheet, ring_x + 0.66, SWITCH_RING + 1.16, units)
        inner = (sw.x0 - 0.37, sw.y0 - 0.87, sw.x1 + 0.37, sw.bars["vdd"][3] + 0.4)
        ring_sides = ring(sheet, *inner)
        outer = grown(inner, 0.29)
        sheet.box("hvi", *grown(outer, 0.18))
        rplate_x, rstack_x = x, outer[2] + 1.0
        plate_head = hipo(sheet, rplate_x, BAND + 2.16, BIAS_LENGTH, BIAS_LEGS, implants=False)
        stack_head = hipo(sheet, rstack_x, BAND + 2.16, BIAS_LENGTH, BIAS_LEGS, implants=False, mirror=True)
        # neighbouring resistors share one implant with each other and the bleeds below, as their gaps
        # are below rpm.2
        if implant_x is not None:
            resistor_implants(sheet, (implant_x, bleed_top, rplate_x + bias_width, bias_top))
        resistor_implants(sheet, (rplate_x, bleed_top, rplate_x + bias_width, bias_top))
        implant_x = rstack_x
        x = rstack_x + bias_width + 1.0

        # units under a sheet that reaches the plate resistor's head and the switch's plate strips
        plates = [k for k, net in enumerate(sw.nets) if net == "plate"]
        width = UNIT_PITCH * (units - 1) + unit_width
        reach = sw.centre(plates[-1]) + 0.2
        left = max(reach - width, sheet_end + 1.5) if sheet_end is not None else rplate_x
        assert left <= plate_head[1][0], f"bit {bit}: the sheet misses the plate resistor"
        sheet_end = left + width
        draw_units(sheet, left, units, strap)
        plate = sheet.box("m3", left, plate_sheet[0], sheet_end, plate_sheet[1])
        clusters.append(dict(bit=bit, sw=sw, inner=inner, outer=outer, sides=ring_sides, plate=plate,
                             plate_head=plate_head, stack_head=stack_head))
    resistor_implants(sheet, (implant_x, bleed_top, implant_x + bias_width, bias_top))

    for c in clusters:
        draw_bit(sheet, c, rails_y)

    # rails along the top: vss on metal3 down to the ring's east side, vdd on metal2 to the trunk
    west = 1.0
    sheet.box("m3", west, rails_y[0], sides[3][2] + 1.0, rails_y[1])
    sheet.box("m3", sides[3][0], sides[3][1] + 0.35, sides[3][2] + 1.0, rails_y[1])
    sheet.box("m2", west, rails_y[0], trunk[1], rails_y[1])
    sheet.stack("m2", "m4", trunk[0], rails_y[0], trunk[1], rails_y[1])
    sheet.box("m4", trunk[0], rail[1] + 0.2, trunk[1], rails_y[1])
    sheet.via("via3", trunk[0], rail[1] + 0.2, trunk[1], rail[3] - 0.2)


def draw_units(sheet, left, units, strap):
    """Unit pairs of one bit from x = left: top mim on the drain, bottom mim on the sheet, bleed under both."""
    for index in range(units):
        x = left + index * UNIT_PITCH
        top = mim(sheet, x + 0.2, 15.1)
        bottom = mim(sheet, x + 0.2, 19.25)
        sheet.box("m4", x + 0.6, strap[3] - 0.1, x + 1.9, top["m4"][1] + 0.1)
        sheet.box("m3", x, top["m3"][3], x + 2.49, 17.85)
        sheet.cuts("via3", x + 0.3, 17.47, x + 1.2, 17.67, 0.2, 0.2)
        sheet.box("m4", x + 0.235, 17.405, x + 1.265, bottom["m4"][1] + 0.1)
        sheet.cuts("via2", x + 1.55, 17.5, x + 1.75, 17.7, 0.2, 0.2)
        sheet.box("m2", x + 1.465, 17.415, x + 1.835, 17.785)
        heads = hipo(sheet, x + 0.3, 14.3, BLEED_LENGTH, BLEED_LEGS, implants=False)
        series, plate = (head_pad(sheet, head) for head in heads)
        sheet.box("m2", x + 0.3, 17.415, x + 0.65, series[3])
        sheet.box("m2", x + 0.3, 17.415, x + 1.835, 17.785)
        sheet.cuts("via2", plate[0] + 0.075, plate[1] + 0.085, plate[2] - 0.075, 21.475, 0.2, 0.2)
    last = left + UNIT_PITCH * (units - 1)
    resistor_implants(sheet, (left + 0.3, 14.3 - 0.35, last + 0.3 + 0.7 * (BLEED_LEGS - 1) + 0.35, heads[0][3]))


def draw_bit(sheet, c, rails_y):
    sw, inner, outer, sides, bit = c["sw"], c["inner"], c["outer"], c["sides"], c["bit"]
    stacks = [k for k, net in enumerate(sw.nets) if net == "stack"]

    # ring's far side contacted for the vss fingers
    top = sides[1]
    sheet.cuts("licon", inner[0] + 0.12, top[1] + 0.06, inner[2] - 0.12, top[3] - 0.06, 0.17, 0.17)
    sheet.box("li", *top)
    mcons = sheet.cuts("mcon", inner[0], top[1], inner[2], top[3], 0.17, 0.19)
    ceiling = sheet.box("m1", mcons[0] - 0.06, mcons[1] - 0.03, mcons[2] + 0.06, mcons[3] + 0.03)

    # strips: vss up to the ring, plates down to the sheet on metal3, and the stacks, which carry no
    # current, on li1 with one contact each to a thin metal2 bus, to keep metal away from the plates
    middle = (sw.y0 + sw.y1) / 2
    bus = (middle - 0.13, middle + 0.17)
    for k, net in enumerate(sw.nets):
        x = sw.centre(k)
        if net == "vss":
            finger(sheet, sw, k, y2=ceiling[1] + 0.1, width=0.23)
        elif net == "stack":
            sheet.cuts("mcon", x - 0.085, bus[0] - 0.02, x + 0.085, bus[1] + 0.02, 0.17, 0.19)
            sheet.box("m1", x - 0.13, bus[0] - 0.08, x + 0.13, bus[1] + 0.08)
            sheet.cuts("via1", x - 0.075, bus[0], x + 0.075, bus[1], 0.15, 0.17)
            bar_pad(sheet, sw, x, bar="vdd")
        else:
            finger(sheet, sw, k, y1=sw.y0 + 0.1)
            sheet.cuts("via1", x - 0.075, sw.y0 + 0.185, x + 0.075, sw.y0 + 0.85, 0.15, 0.17)
            sheet.box("m2", x - 0.15, sw.y0 + 0.1, x + 0.15, sw.y0 + 0.935)
            sheet.cuts("via2", x - 0.1, sw.y0 + 0.185, x + 0.1, sw.y0 + 0.85, 0.2, 0.2)
            sheet.box("m3", x - 0.2, c["plate"][3] - 0.1, x + 0.2, sw.y0 + 0.935)

    # plate resistor's head onto the sheet
    pad = head_pad(sheet, c["plate_head"][1])
    vias = sheet.cuts("via2", pad[0] + 0.075, pad[1] + 0.085, pad[2] - 0.075, pad[1] + 0.5, 0.2, 0.2)
    sheet.box("m3", pad[0], c["plate"][3] - 0.1, pad[2], vias[3] + 0.065)

    # stack bus east to the stack resistor's head
    pad = head_pad(sheet, c["stack_head"][1])
    sheet.box("m2", sw.centre(stacks[0]) - 0.16, bus[0], pad[2], bus[1])
    sheet.box("m2", pad[0], pad[1], pad[2], bus[1])

    # trim leaves the bar's east end and climbs on metal4; the bar has no metal2 along it, which would
    # pass under the plate's way down; vdd climbs on metal2 to the rail
    east = outer[2]
    x = sw.centre(stacks[-1])
    bar_pad(sheet, sw, x, bar="trim")
    y = sw.bars["trim"][3]
    sheet.box("m2", x - 0.16, y - 0.045, east + 0.75, y + 0.225)
    riser = (east + 0.15, y - 0.2, east + 0.75, y + 0.4)
    sheet.stack("m2", "m4", *riser)
    y = sw.bars["vdd"][3]
    sheet.box("m2", sw.x0, y - 0.045, east + 0.75, y + 0.225)
    sheet.box("m2", east + 0.35, y - 0.045, east + 0.75, rails_y[0] + 0.1)

    # complement inverter over the ring, input pad nearest the switch
    inverter_y = outer[3] + 0.4
    inverter = complement_inverter(sheet, outer[0] + 1.4 - 0.415, inverter_y)
    gate_x = inverter["gate_x"]
    sheet.cuts("mcon", *inverter["input"], 0.17, 0.19)
    trim = (gate_x - 0.3, inverter_y - 0.2, gate_x + 0.3, inverter_y + 0.4)
    sheet.stack("m1", "m4", *trim)
    sheet.box("m4", trim[0], trim[1], riser[2], trim[3])
    sheet.box("m4", riser[0], riser[1], riser[2], trim[3])
    sheet.label("m4", f"trim{bit}", (riser[0] + riser[2]) / 2, (trim[1] + trim[3]) / 2)

    # vss tap down to the ring, vdd tap east to the riser
    x1, y1, x2, y2 = inverter["vss"]
    mcons = sheet.cuts("mcon", x1, y1, x2, y2, 0.17, 0.19)
    sheet.box("m1", x1 - 0.02, ceiling[1], x2 + 0.02, mcons[3] + 0.06)
    x1, y1, x2, y2 = inverter["vdd"]
    mcons = sheet.cuts("mcon", x1, y1, x2, y2, 0.17, 0.19)
    pad = sheet.box("m1", x1 - 0.02, mcons[1] - 0.06, x2 + 0.02, mcons[3] + 0.06)
    via1_column(sheet, (x1 + x2) / 2, pad[1] + 0.085, pad[3] - 0.085)
    sheet.box("m2", x1 - 0.02, pad[1], east + 0.75, pad[3])

    # decoupling mim over the inverter, clear of the input's metal3 by capm.2b_a
    centre = (outer[0] + outer[2]) / 2
    decap_y = round((trim[3] + 1.4) / 0.05 + 0.5) * 0.05
    decap = mim(sheet, round(centre - 4.35, 2), decap_y, side=8.7)
    sheet.box("m3", decap["m3"][0], decap["m3"][3] - 0.1, decap["m3"][2], rails_y[0] + 0.1)
    corner = (outer[0] - 0.7, ceiling[3] - 0.6, outer[0] - 0.1, ceiling[3])
    sheet.stack("m1", "m3", *corner)
    sheet.box("m1", corner[0], ceiling[1], ceiling[0] + 0.2, ceiling[3])
    sheet.box("m3", corner[0], corner[1], corner[2], decap["m3"][1] + 0.1)

    # complement: inverter output west to the plate resistor's far head, metal4 across the decap's plate
    x1, y1, x2, y2 = inverter["drain_p"]
    mcons = sheet.cuts("mcon", x1, y1, x2, y2, 0.17, 0.19)
    x1, x2 = x1 - 0.06, x2 + 0.06
    pad = sheet.box("m1", x1, mcons[1] - 0.06, x2, mcons[3] + 0.06)
    sheet.box("m2", *pad)
    via1_column(sheet, (x1 + x2) / 2, pad[1] + 0.085, pad[3] - 0.085)
    far_plate = head_pad(sheet, c["plate_head"][0])
    far_stack = head_pad(sheet, c["stack_head"][0])
    level = (pad[1] + pad[3]) / 2
    sheet.box("m2", far_plate[0], level - 0.15, x2, level + 0.15)
    sheet.box("m2", far_plate[0], level - 0.15, far_plate[2], far_plate[3])
    y = (far_plate[1] + far_plate[3]) / 2
    for head in (far_plate, far_stack):
        sheet.stack("m2", "m4", head[0] - 0.125, y - 0.3, head[2] + 0.125, y + 0.3)
    sheet.box("m4", far_plate[0] - 0.125, y - 0.3, far_stack[2] + 0.125, y + 0.3)
    sheet.box("m4", decap["m4"][0], decap["m4"][3] - 0.5, decap["m4"][2], y + 0.3)


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pa_core")
    draw_core(Sheet(layout, cell))
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])

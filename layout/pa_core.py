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


def hipo(sheet, x, y, length, legs, pitch=0.7, width=0.35, implants=True):
    """res_high_po folded in vertical legs, the first body's lower left at x, y; returns the heads' li1.

    The first leg's head is at its top, the last leg's at its top for an even count and at its bottom
    for an odd one.
    """
    # Magic counts each bend as one pitch of length, so the legs are shortened to match
    head = 2.16
    leg = round((length - pitch * (legs - 1)) / legs / 0.005) * 0.005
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
    for k in range(len(strips)):
        x = row.centre(k)
        licons = sheet.cuts("licon", x - 0.085, row.y0 + 0.06, x + 0.085, row.y1 - 0.06, 0.17, 0.17)
        row.li = sheet.box("li", x - 0.085, licons[1] - 0.08, x + 0.085, licons[3] + 0.08)[1::2]
    row.nets = strips
    return row


def small_inverter(sheet, x0, y0, w=0.42, l=0.25, gap=2.0):
    """A minimum inverter with its own taps: pfet at y0 in an n-well, nfet above, input pad on top.

    Returns li1 boxes of the input, the output (both drains) and the vdd and vss tap stubs.
    """
    p = (x0, y0, x0 + 0.29 + l + 0.29, y0 + w)
    n = (x0, y0 + w + gap, x0 + 0.29 + l + 0.29, y0 + 2 * w + gap)
    gate = (x0 + 0.29, x0 + 0.29 + l)
    sheet.box("diff", *n)
    sheet.box("nsdm", *grown(n, 0.125))
    sheet.box("diff", *p)
    sheet.box("psdm", *grown(p, 0.125))
    ntap = (x0 - 0.56, y0, x0 - 0.27, y0 + w)
    ptap = (x0 - 0.56, n[1], x0 - 0.27, n[3])
    tap(sheet, *ntap, implant="nsdm")
    tap(sheet, *ptap)
    sheet.box("nwell", ntap[0] - 0.18, y0 - 0.21, p[2] + 0.18, p[3] + 0.21)
    pad = (gate[0] - 0.06, n[3] + 0.25, gate[1] + 0.06, n[3] + 0.62)
    sheet.box("poly", gate[0], p[1] - 0.13, gate[1], pad[1])
    sheet.box("poly", *pad)
    licon = sheet.box("licon", pad[0] + 0.1, pad[1] + 0.1, pad[2] - 0.1, pad[1] + 0.27)
    sheet.box("npc", *grown(licon, 0.1))
    ends = {}
    for name, box in (("n", n), ("p", p)):
        for side, x in (("source", box[0] + 0.145), ("drain", box[2] - 0.145)):
            y = (box[1] + box[3]) / 2
            sheet.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            ends[name, side] = sheet.box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    output = sheet.box("li", ends["p", "drain"][0], ends["p", "drain"][1], ends["n", "drain"][2], ends["n", "drain"][3])
    inp = sheet.box("li", licon[0] - 0.08, licon[1] - 0.04, licon[2] + 0.08, licon[3] + 0.04)
    rails = {}
    for net, key, strip in (("vdd", ("p", "source"), ntap), ("vss", ("n", "source"), ptap)):
        y = (ends[key][1] + ends[key][3]) / 2
        sheet.box("li", strip[0], y - 0.085, ends[key][2], y + 0.085)
        rails[net] = (strip[0], y - 0.085, strip[2], y + 0.085)
    return dict(input=inp, output=output, **rails)


# the core

CASCODE = dict(nf=70, w=5.0, l=0.5)
BOTTOM = dict(nf=42, w=5.0, l=0.15)
PULLUP = dict(nf=22, w=5.09, l=0.15)
PULLDOWN = dict(nf=11, w=4.455, l=0.15)
BITS = 3
BLEED_LENGTH = 50.0
BIAS_LENGTH = 100.0

# Metal1 stops short of each finger's far end and li1 carries that end's current, 1.5 um on the
# cascode and 1 um on the thin rows. Together this adds under 0.3 ohm to the switch's 15.6 ohm and
# takes 11 fF off drain to mid and 7 fF off mid to vss.
CASCODE_TRIM = 1.5
THIN_TRIM = 1.0
# wide vss strips on the thin rows keep the vss fingers away from those of mid and gate
SOURCE_GAP = 0.8


def draw_core(sheet):
    # cascode row, the bank's switches beside it, one ring round both
    cascode = Row(0.0, 6.3, **CASCODE)
    draw_row(sheet, cascode, "nsdm", bar="top")
    sheet.box("hvntm", *grown(cascode.bbox, 0.185))
    switches = []
    x = cascode.x1 + 1.15
    for bit in range(BITS):
        switches.append(stacked_switch(sheet, x, 6.8, 2 ** bit))
        x = switches[-1].x1 + 1.6
    inner = (cascode.x0 - 0.37, cascode.y0 - 0.37, switches[-1].x1 + 0.37, cascode.bar[3] + 0.3)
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

    rail = draw_driver(sheet, centre, gate, vss)
    draw_bank(sheet, cascode, switches, sides, strap, vss, rail)


def draw_driver(sheet, centre, gate, vss):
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
    rail = (vss[0], drv[1] - 2.3, vss[2], drv[1] - 0.3)
    sheet.via("via2", *rail)
    sheet.label("m3", "vdd", rail[0] + 0.5, (rail[1] + rail[3]) / 2)
    x = (ntap[0] + ntap[2]) / 2
    sheet.box("m2", x - 0.6, rail[1], x + 0.6, rails["vdd"][3])
    return rail


def draw_bank(sheet, cascode, switches, sides, strap, vss, rail):
    """Unit MIM pairs over the drain strap, stacked switches in the ring, bias resistors at the right."""
    # the ring's bottom side is contacted under the switches, where no strap crosses it
    ring_bottom = sides[0]
    x1, x2 = cascode.x1 + 0.65, sides[3][0]
    licons = sheet.cuts("licon", x1 + 0.12, ring_bottom[1] + 0.06, x2 - 0.12, ring_bottom[3] - 0.06, 0.17, 0.17)
    li = sheet.box("li", licons[0] - 0.08, ring_bottom[1], licons[2] + 0.08, ring_bottom[3])
    mcons = sheet.cuts("mcon", *li, 0.17, 0.19)
    floor = sheet.box("m1", mcons[0] - 0.06, mcons[1] - 0.03, mcons[2] + 0.06, mcons[3] + 0.03)

    # switch rows: vss down to the ring, stacks on metal2, plates up, vdd and trim bars on metal2
    plate_x, stack_x, trim_x = [], [], []
    vdd_bar = switches[0].bars["vdd"]
    for bit, sw in enumerate(switches):
        plates = [k for k, net in enumerate(sw.nets) if net == "plate"]
        stacks = [k for k, net in enumerate(sw.nets) if net == "stack"]
        for k, net in enumerate(sw.nets):
            x = sw.centre(k)
            if net == "vss":
                finger(sheet, sw, k, y1=floor[1] + 0.05, width=0.23)
            elif net == "stack":
                finger(sheet, sw, k)
                via1_column(sheet, x, sw.y0 + 1.5, sw.y1 - 1.5)
                bar_pad(sheet, sw, x, bar="vdd")
                bar_pad(sheet, sw, x, bar="trim")
            else:
                finger(sheet, sw, k, y2=12.35)
                sheet.cuts("via1", x - 0.075, 11.84, x + 0.075, 12.27, 0.15, 0.17)
                if 0 < k < len(sw.nets) - 1:
                    bar_pad(sheet, sw, x, bar="trim")
        sheet.box("m2", sw.centre(stacks[0]) - 0.13, sw.y0 + 1.4, sw.centre(stacks[-1]) + 0.13, sw.y1 - 1.4)
        sheet.box("m2", sw.centre(plates[0]) - 0.13, 11.75, sw.centre(plates[-1]) + 0.13, 12.35)
        y = sw.bars["trim"][3]
        sheet.box("m2", sw.x0, y - 0.045, sw.x1, y + 0.225)
        plate_x.append(sw.centre(plates[-1]))
        stack_x.append(sw.centre(stacks[-1]))
        trim_x.append(sw.centre(stacks[0]))
        sheet.stack("m2", "m4", trim_x[-1] - 0.4, 5.45, trim_x[-1] + 0.4, y + 0.225)
    y = vdd_bar[3]
    sheet.box("m2", switches[0].x0, y - 0.045, switches[-1].x1, y + 0.225)
    vdd_x = switches[1].x1 + 0.8
    sheet.stack("m2", "m4", vdd_x - 0.4, y - 0.3, vdd_x + 0.4, y + 0.5)
    sheet.box("m4", vdd_x - 0.4, rail[1] + 0.2, vdd_x + 0.4, y + 0.5)
    sheet.via("via3", vdd_x - 0.4, rail[1] + 0.2, vdd_x + 0.4, rail[3] - 0.2)

    # unit cells over the strap, bit 2 leftmost: top mim on the drain, bottom mim on the plate, bleed under both
    units = [bit for bit in reversed(range(BITS)) for _ in range(2 ** bit)]
    pitch = 7.1
    first = round(cascode.x1 - 0.3 - 6.01 - pitch * (len(units) - 1), 2)
    buses = {bit: (22.4 + 0.6 * bit, 22.7 + 0.6 * bit) for bit in range(BITS)}
    bus_x = {}
    for index, bit in enumerate(units):
        x = first + index * pitch
        top = mim(sheet, x + 0.2, 15.1)
        bottom = mim(sheet, x + 0.2, 19.25)
        sheet.box("m4", x + 0.6, strap[3] - 0.1, x + 1.9, top["m4"][1] + 0.1)
        sheet.box("m3", x, top["m3"][3], x + 2.49, 17.85)
        sheet.cuts("via3", x + 0.3, 17.47, x + 1.2, 17.67, 0.2, 0.2)
        sheet.box("m4", x + 0.235, 17.405, x + 1.265, bottom["m4"][1] + 0.1)
        sheet.cuts("via2", x + 1.55, 17.5, x + 1.75, 17.7, 0.2, 0.2)
        sheet.box("m2", x + 1.465, 17.415, x + 1.835, 17.785)
        sheet.box("m3", x, bottom["m3"][3], x + 2.49, 22.0)
        sheet.cuts("via2", x + 1.55, 21.64, x + 1.75, 21.84, 0.2, 0.2)
        heads = hipo(sheet, x + 0.3, 14.3, BLEED_LENGTH, 8)
        series, plate = (head_pad(sheet, head) for head in heads)
        sheet.box("m2", x + 0.3, 17.415, x + 0.65, series[3])
        sheet.box("m2", x + 0.3, 17.415, x + 1.835, 17.785)
        bus_top = buses[bit][1]
        sheet.box("m2", x + 1.465, 21.555, x + 1.835, bus_top)
        sheet.box("m2", plate[0], plate[1], plate[2], bus_top)
        bus_x.setdefault(bit, x + 1.465)
    for bit in range(BITS):
        y1, y2 = buses[bit]
        sheet.box("m2", bus_x[bit], y1, plate_x[bit] + 0.15, y2)
        sheet.box("m2", plate_x[bit] - 0.15, 11.75, plate_x[bit] + 0.15, y2)

    # plate and stack resistors at the right, in the order that lets their routes nest
    x = sides[3][2] + 2.2
    order = [(bit, kind) for bit in reversed(range(BITS)) for kind in ("stack", "plate")]
    bottoms = {}
    for index, (bit, kind) in enumerate(order):
        up, down = hipo(sheet, x + index * 3.5, -7.2, BIAS_LENGTH, 5, implants=False)
        pad = head_pad(sheet, up)
        level = 14.8 + 0.7 * index
        sheet.cuts("via2", pad[0] + 0.075, pad[3] - 0.45, pad[2] - 0.075, pad[3] - 0.085, 0.2, 0.2)
        sheet.box("m3", pad[0], pad[3] - 0.5, pad[2], level + 0.175)
        if kind == "plate":
            target = plate_x[bit]
            sheet.cuts("via2", target - 0.1, level - 0.1, target + 0.1, level + 0.1, 0.2, 0.2)
            sheet.box("m3", target - 0.165, level - 0.175, pad[2], level + 0.175)
        else:
            target = stack_x[bit]
            sheet.box("m3", target - 0.175, level - 0.175, pad[2], level + 0.175)
            sheet.box("m3", target - 0.175, 8.5, target + 0.175, level + 0.175)
            sheet.box("m2", target - 0.16, 8.5, target + 0.16, 9.1)
            sheet.cuts("via2", target - 0.1, 8.7, target + 0.1, 8.9, 0.2, 0.2)
        pad = head_pad(sheet, down)
        sheet.cuts("via2", pad[0] + 0.075, pad[1] + 0.085, pad[2] - 0.075, pad[1] + 0.45, 0.2, 0.2)
        bottoms.setdefault(bit, []).append(sheet.box("m3", pad[0], pad[1], pad[2], pad[1] + 0.5))
    # one implant outline for the block, since the gaps between resistors are below the implant spacing
    resistor_implants(sheet, (x, down[1], down[2], up[3]))

    # trim inverters under their switches; the complements run on metal3 to the resistors' lower heads
    for bit in range(BITS):
        inverter = small_inverter(sheet, trim_x[bit] - 0.415, -6.4)
        x = trim_x[bit]
        box = (x - 0.3, inverter["input"][1] - 0.1, x + 0.3, inverter["input"][3] + 0.35)
        sheet.cuts("mcon", inverter["input"][0], inverter["input"][1], inverter["input"][2], inverter["input"][3],
                   0.17, 0.19)
        sheet.stack("m1", "m4", *box)
        sheet.box("m4", x - 0.4, box[1], x + 0.4, 5.6)
        sheet.label("m2", f"trim{bit}", x, (box[1] + box[3]) / 2)
        for net, far in (("vdd", rail[3] - 0.1), ("vss", vss[1] + 0.3)):
            x1, y1, x2, y2 = inverter[net]
            mcons = sheet.cuts("mcon", x1, y1, x2, y2, 0.17, 0.19)
            pad = sheet.box("m1", x1 - 0.02, mcons[1] - 0.08, x2 + 0.02, mcons[3] + 0.08)
            sheet.cuts("via1", pad[0] + 0.055, pad[1] + 0.085, pad[2] - 0.055, pad[3] - 0.085, 0.15, 0.17)
            sheet.box("m2", pad[0], min(pad[1], far), pad[2], max(pad[3], far))
        level = -3.9 - 0.75 * bit
        x1, _, x2, _ = inverter["output"]
        sheet.cuts("mcon", x1, level - 0.085, x2, level + 0.085, 0.17, 0.19)
        sheet.stack("m1", "m3", x1 - 0.1, level - 0.19, x2 + 0.1, level + 0.19)
        pads = bottoms[bit]
        reach = max(p[2] for p in pads)
        sheet.box("m3", x1 - 0.1, level - 0.19, reach, level + 0.19)
        for pad in pads:
            sheet.box("m3", pad[0], pad[1], pad[2], level + 0.19)


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pa_core")
    draw_core(Sheet(layout, cell))
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])

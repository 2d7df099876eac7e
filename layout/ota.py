# Sibtel OTA layout

import os
import sys

import klayout.db as db

OUTPUT = "build/layout/ota.gds"

# Coordinates are integer nanometres, every one a multiple of the 5 nm grid.
GRID = 5

DRAWING = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13), "boundary": (235, 4),
}
PIN = {"li": (67, 16), "m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16)}
LABEL = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# MOS finger geometry
SD = 290            # source/drain strip between gates
ENDCAP = 150        # poly past diff where a gate has no contact
HEAD_IN = 250       # gate contact row, measured out from the diff edge
LICON = 170
MCON = 170
STRIP = 260         # metal1 over each source/drain strip

# Tap strips
TAP_H = 410
GAP_SD = 270        # diff to the tap on the source/drain side
GAP_HEAD = 700      # diff to the tap on the gate contact side

# Wires
M2_W = 300
M3_W = 400


def snap(value):
    return value - value % GRID


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = {}

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        for value in (x1, y1, x2, y2):
            if value % GRID:
                raise ValueError(f"{layer} corner {value} is off the {GRID} nm grid")
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"empty {layer} rectangle {x1} {y1} {x2} {y2}")
        self.cell.shapes(self.layer(DRAWING[layer])).insert(db.Box(x1, y1, x2, y2))

    def pin(self, metal, name, x1, y1, x2, y2):
        self.rect(metal, x1, y1, x2, y2)
        self.cell.shapes(self.layer(PIN[metal])).insert(db.Box(x1 + 5, y1 + 5, x2 - 5, y2 - 5))
        self.cell.shapes(self.layer(PIN[metal])).insert(db.Text(name, db.Trans(db.Vector((x1 + x2) // 2, (y1 + y2) // 2))))

    def label(self, metal, name, x, y):
        self.cell.shapes(self.layer(LABEL[metal])).insert(db.Text(name, db.Trans(db.Vector(x, y))))

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """Fill a box with as many square cuts as fit, centred on the grid."""
        pitch = size + space
        columns = (x2 - x1 - size) // pitch + 1
        rows = (y2 - y1 - size) // pitch + 1
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {layer} in {x1} {y1} {x2} {y2}")
        left = x1 + snap((x2 - x1 - (columns * pitch - space)) // 2)
        bottom = y1 + snap((y2 - y1 - (rows * pitch - space)) // 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * pitch
                y = bottom + row * pitch
                self.rect(layer, x, y, x + size, y + size)
        return left, bottom, left + columns * pitch - space, bottom + rows * pitch - space


def via(cv, x, y, lower, upper, pads=None):
    """Cuts and landing pads from one routing layer up to another, centred at (x, y)."""
    order = ["li", "m1", "m2", "m3", "m4"]
    cut = {"li": ("mcon", 170), "m1": ("via1", 150), "m2": ("via2", 200), "m3": ("via3", 200)}
    pad = {"m1": (260, 320), "m2": (370, 370), "m3": (490, 490), "m4": (490, 490)}
    if pads is None:
        pads = order[order.index(lower) + 1:order.index(upper) + 1] + ([lower] if lower in ("m1", "m2") else [])
    pads = set(pads)
    for layer in order[order.index(lower):order.index(upper)]:
        name, size = cut[layer]
        cv.rect(name, x - size // 2, y - size // 2, x + size // 2, y + size // 2)
    for layer in pads:
        width, height = pad[layer]
        cv.rect(layer, x - width // 2, y - height // 2, x + width // 2, y + height // 2)


class Row:
    """One diffusion with its gates, contacts and first metal."""

    def __init__(self, cv, x0, y0, width, length, gates, nets, kind, lvt=False, head_in=None):
        assert len(nets) == len(gates) + 1
        self.cv, self.x0, self.y0, self.y1 = cv, x0, y0, y0 + width
        self.head_in = {"n": HEAD_IN, "s": HEAD_IN, **(head_in or {})}
        self.regions, self.fingers = [], []
        x = x0
        for net in nets[:-1]:
            self.regions.append((x, x + SD, net))
            x += SD
            self.fingers.append((x, x + length))
            x += length
        self.regions.append((x, x + SD, nets[-1]))
        self.x1 = x + SD
        self.gates = gates

        # diffusion and implants
        cv.rect("diff", x0, self.y0, self.x1, self.y1)
        cv.rect("psdm" if kind == "p" else "nsdm", x0 - 125, self.y0 - 125, self.x1 + 125, self.y1 + 125)
        if lvt:
            cv.rect("lvtn", x0 - 180, self.y0 - 180, self.x1 + 180, self.y1 + 180)

        # source and drain contacts
        for left, _, _ in self.regions:
            _, bottom, _, top = cv.cuts("licon", left + 60, self.y0 + 60, left + 230, self.y1 - 60, LICON, 170)
            cv.rect("li", left + 60, bottom - 80, left + 230, top + 80)
            cv.cuts("mcon", left + 60, self.y0 + 60, left + 230, self.y1 - 60, MCON, 190)
            cv.rect("m1", left + 15, self.y0, left + 275, self.y1)

        # gates with their contact heads
        sides = set()
        for (left, right), (net, side, tie) in zip(self.fingers, gates):
            bottom = self.y0 - (self.head_reach("s") if side == "s" else ENDCAP)
            top = self.y1 + (self.head_reach("n") if side == "n" else ENDCAP)
            cv.rect("poly", left, bottom, right, top)
            if side:
                sides.add(side)
                low, high = self.head_row(side)
                cv.cuts("licon", left + 80, low, right - 80, high, LICON, 170)
        for side in sides:
            low, high = self.head_row(side)
            cv.rect("npc", x0, low - 100, self.x1, high + 100)

        # gate bars in li, one for each net on each side
        groups = {}
        for index, ((left, right), (net, side, tie)) in enumerate(zip(self.fingers, gates)):
            if side and not tie:
                groups.setdefault((side, net), []).append(index)
        self.bars = {}
        for (side, net), members in groups.items():
            first, last = min(members), max(members)
            for index in range(first, last + 1):
                if gates[index][1] == side and gates[index][0] != net or (gates[index][1] == side and gates[index][2]):
                    raise ValueError(f"gate bar {net} would cross gate {index}")
            low, high = self.head_row(side)
            left, right = self.fingers[first][0], self.fingers[last][1]
            cv.rect("li", left, low, right, high)
            self.bars[(side, net)] = (left, low, right, high)

        # dummies tied to the strip beside them
        for index, ((left, right), (net, side, tie)) in enumerate(zip(self.fingers, gates)):
            if not tie:
                continue
            region = self.regions[index if tie == "l" else index + 1]
            if region[2] != net:
                raise ValueError(f"dummy {index} is tied to {region[2]}, not {net}")
            low, high = self.head_row(side)
            strip_left = region[0] + 60
            middle = (self.y0 + self.y1) // 2
            if side == "n":
                cv.rect("li", strip_left, middle, strip_left + 170, high)
            else:
                cv.rect("li", strip_left, low, strip_left + 170, middle)
            cv.rect("li", min(strip_left, left), low, max(strip_left + 170, right), high)

    def head_reach(self, side):
        return self.head_in[side] + LICON + 80

    def head_row(self, side):
        if side == "n":
            return self.y1 + self.head_in["n"], self.y1 + self.head_in["n"] + LICON
        return self.y0 - self.head_in["s"] - LICON, self.y0 - self.head_in["s"]

    def centre(self, index):
        return self.regions[index][0] + SD // 2

    def gate_centre(self, index):
        left, right = self.fingers[index]
        return (left + right) // 2

    def indices(self, net):
        return [index for index, region in enumerate(self.regions) if region[2] == net]

    def extend(self, net, y):
        """Run the metal1 strips of one net out to y, onto a tap strip."""
        for index in self.indices(net):
            left = self.regions[index][0]
            self.cv.rect("m1", left + 15, min(y, self.y0), left + 275, max(y, self.y1))

    def bus(self, net, y, left=None, right=None):
        """A metal2 bus across the row at y, with a via on every strip of the net."""
        xs = [self.centre(index) for index in self.indices(net)]
        x1 = min(xs + ([left] if left is not None else [])) - 160
        x2 = max(xs + ([right] if right is not None else [])) + 160
        self.cv.rect("m2", x1, y - M2_W // 2, x2, y + M2_W // 2)
        for x in xs:
            self.cv.rect("via1", x - 75, y - 75, x + 75, y + 75)
        return y

    def head_strip(self, side, net, left=None, right=None):
        """Metal1 over a gate bar, for rows where no strip crosses the contact side."""
        bar_left, low, bar_right, high = self.bars[(side, net)]
        left = bar_left if left is None else left
        right = bar_right if right is None else right
        self.cv.cuts("mcon", bar_left + 60, low, bar_right - 60, high, MCON, 190)
        self.cv.rect("m1", left, low - 75, right, high + 75)
        return (low + high) // 2


def tap_strip(cv, x1, x2, y, kind):
    """A contacted tap strip from x1 to x2 with its bottom at y. Returns the centre line."""
    cv.rect("tap", x1, y, x2, y + TAP_H)
    cv.rect("nsdm" if kind == "n" else "psdm", x1 - 125, y - 125, x2 + 125, y + TAP_H + 125)
    left, _, right, _ = cv.cuts("licon", x1 + 120, y + 120, x2 - 120, y + 290, LICON, 170)
    cv.rect("li", left - 80, y + 120, right + 80, y + 290)
    left, _, right, _ = cv.cuts("mcon", left - 80 + 60, y + 120, right + 80 - 60, y + 290, MCON, 190)
    cv.rect("m1", left - 60, y + 90, right + 60, y + 320)
    return y + TAP_H // 2


def resistor(cv, x, y, width, length):
    """A horizontal res_high_po body of length from x, with its heads beyond each end.
    Returns the centres of the two head pads."""
    head = 2080
    cv.rect("poly", x - head, y, x + length + head, y + width)
    cv.rect("polyres", x, y, x + length, y + width)
    slots = [(width - 190) // 2] if width < 900 else [snap((width - 900) // 2), snap((width - 900) // 2) + 710]
    pads = []
    for start, end in ((x - 2000, x), (x + length, x + length + 2000)):
        for offset in slots:
            cv.rect("licon", start, y + offset, end, y + offset + 190)
        cv.rect("li", start - 80, y, end + 80, y + width)
        pads.append(((start + end) // 2, y + width // 2))
    poly = (x - head, y, x + length + head, y + width)
    grow = max(200, snap((1270 - width) // 2) + GRID)
    cv.rect("rpm", poly[0] - 200, poly[1] - grow, poly[2] + 200, poly[3] + grow)
    cv.rect("psdm", poly[0] - 110, poly[1] - 110, poly[2] + 110, poly[3] + 110)
    cv.rect("npc", poly[0] - 95, poly[1] - 95, poly[2] + 95, poly[3] + 95)
    return pads


def head_contact(cv, x, y, width):
    """Metal1 over a resistor head, with a row of mcons along it."""
    cv.cuts("mcon", x - 900, y - width // 2, x + 900, y + width // 2, MCON, 190)
    cv.rect("m1", x - 960, y - max(width // 2, 160), x + 960, y + max(width // 2, 160))


def mim(cv, x, y, side):
    """A cap_mim_m3_1 whose capm square starts at (x, y). The top plate is reached on metal4."""
    cv.rect("capm", x, y, x + side, y + side)
    cv.rect("m3", x - 140, y - 140, x + side + 140, y + side + 140)
    cv.cuts("via3", x + 400, y + 400, x + side - 400, y + side - 400, 200, 800)
    cv.rect("m4", x + 200, y + 200, x + side - 200, y + side - 200)


def nwell(cv, x1, y1, x2, y2):
    cv.rect("nwell", x1, y1, x2, y2)


def draw():
    cv = Canvas("ota")
    VDD, VSS = "VDD", "VSS"

    # ------------------------------------------------------------------ NMOS tier
    tap_strip(cv, 0, 113000, 0, "p")
    y_nmos = TAP_H + GAP_SD

    # mirror load M3/M4, ABBA in pairs with dummies
    dummy_left, dummy_right = (VSS, "n", "l"), (VSS, "n", "r")
    load = Row(cv, 8000, y_nmos, 1750, 2000,
               [dummy_left] + [("d1", "n", None)] * 8 + [dummy_right],
               [VSS, VSS, "d1", VSS, "n1", VSS, "n1", VSS, "d1", VSS, VSS], "n")
    load.extend(VSS, 90)
    y_load_d1 = load.bus("d1", y_nmos + 450)
    y_load_n1 = load.bus("n1", y_nmos + 1300, right=20500)
    y_load_gate = load.head_strip("n", "d1")

    # second stage M6
    m6 = Row(cv, 33500, y_nmos, 5825, 1000, [("n1", "n", None)] * 4, [VSS, "OUT", VSS, "OUT", VSS], "n")
    m6.extend(VSS, 90)
    y_m6_out = m6.bus("OUT", y_nmos + 2900, right=36000)
    y_m6_gate = m6.head_strip("n", "n1")

    # bias mirror MN1/MN2, unit fingers of 1 um, one dummy at each end
    x_bias = 74000
    mn_gates = [(VSS, "n", "l")] + [("nref", "n", None)] * 11
    mn_nets = [VSS, VSS, "nc2", VSS, "nc1", VSS, "nc2", VSS, "nc1", VSS, "nc2", VSS, "nc1"]
    mn = Row(cv, x_bias, y_nmos, 1000, 2000, mn_gates, mn_nets, "n")
    mn_end = Row(cv, mn.x1 + 270, y_nmos, 1000, 2000, [(VSS, "n", "l")], [VSS, VSS], "n")
    for row in (mn, mn_end):
        row.extend(VSS, 90)
    low, high = mn.head_row("n")
    cv.rect("npc", mn.x0, low - 100, mn_end.x1, high + 100)
    cv.rect("nsdm", mn.x0 - 125, mn.y0 - 125, mn_end.x1 + 125, mn.y1 + 125)
    y_mn_nc2 = mn.bus("nc2", y_nmos + 200, left=70500)
    y_mn_nc1 = mn.bus("nc1", y_nmos + 800, left=72000)

    # cascodes MNC1/MNC2, two-finger islands interdigitated B A B ... B, dummy islands at the ends
    y_cascode = y_nmos + 1000 + 1320
    islands = []
    x = x_bias
    pattern = ["dummy"] + ["B", "A"] * 5 + ["B", "dummy"]
    for kind in pattern:
        if kind == "dummy":
            island = Row(cv, x, y_cascode, 1000, 1000, [(VSS, "s", "l")], [VSS, VSS], "n")
        else:
            source, drain = ("nc2", "vbp") if kind == "B" else ("nc1", "nref")
            island = Row(cv, x, y_cascode, 1000, 1000, [("IBIAS", "s", None)] * 2, [source, drain, source], "n")
        islands.append((kind, island))
        x = island.x1 + 270
    cascodes = [island for kind, island in islands if kind != "dummy"]
    low, high = cascodes[0].head_row("s")
    cv.rect("npc", x_bias, low - 100, islands[-1][1].x1, high + 100)
    cv.rect("nsdm", x_bias - 125, y_cascode - 125, islands[-1][1].x1 + 125, y_cascode + 1125)
    cv.rect("li", cascodes[0].fingers[0][0], low, cascodes[-1].fingers[-1][1], high)
    cv.cuts("mcon", cascodes[0].fingers[0][0] + 60, low, cascodes[-1].fingers[-1][1] - 60, high, MCON, 190)
    y_cascode_gate = (low + high) // 2
    cv.rect("m1", cascodes[0].fingers[0][0], low - 75, cascodes[-1].fingers[-1][1], high + 75)
    y_mnc_nc2 = y_cascode + 200
    y_mnc_nc1 = y_cascode + 800
    y_nref = y_cascode + 1000 + 600
    y_vbp = y_cascode + 1000 + 1300
    nets_at = {"nc1": [], "nc2": [], "nref": [], "vbp": []}
    for island in cascodes:
        for index, (left, right, net) in enumerate(island.regions):
            nets_at[net].append(island.centre(index))
    for net, y in (("nc2", y_mnc_nc2), ("nc1", y_mnc_nc1)):
        xs = nets_at[net]
        start = 70500 if net == "nc2" else 72000
        cv.rect("m2", start - 160, y - M2_W // 2, max(xs) + 160, y + M2_W // 2)
        for x in xs:
            cv.rect("via1", x - 75, y - 75, x + 75, y + 75)
    for net, y, start in (("nref", y_nref, 68900), ("vbp", y_vbp, 67000)):
        xs = nets_at[net]
        cv.rect("m2", start - 160, y - M2_W // 2, max(xs) + 160, y + M2_W // 2)
        for x in xs:
            cv.rect("m1", x - 130, y_cascode + 1000, x + 130, y + 160)
            cv.rect("via1", x - 75, y - 75, x + 75, y + 75)

    # substrate strip above the cascodes, which also ties their dummy islands
    y_cascode_tap = y_vbp + 400
    tap_strip(cv, x_bias, islands[-1][1].x1, y_cascode_tap, "p")
    for kind, island in islands:
        if kind == "dummy":
            island.extend(VSS, y_cascode_tap + 200)

    # links between the mirror and cascode rows on metal3
    via(cv, 72000, y_mn_nc1, "m2", "m3")
    via(cv, 72000, y_mnc_nc1, "m2", "m3")
    cv.rect("m3", 72000 - M3_W // 2, y_mn_nc1, 72000 + M3_W // 2, y_mnc_nc1)
    via(cv, 70500, y_mn_nc2, "m2", "m3")
    via(cv, 70500, y_mnc_nc2, "m2", "m3")
    cv.rect("m3", 70500 - M3_W // 2, y_mn_nc2, 70500 + M3_W // 2, y_mnc_nc2)

    # MN gate line, carried left to the nref riser
    y_mn_gate = mn.head_strip("n", "nref", left=68900)

    # ------------------------------------------------------------------ resistors
    # RZ, n1 at its left head and nz at its right
    rz_pads = resistor(cv, 22080, 9300, 1410, 24000)
    # RB, nref at its left head and IBIAS at its right
    rb_pads = resistor(cv, 71080, 9825, 350, 26000)
    for x, y in rz_pads:
        head_contact(cv, x, y, 1410)
    for x, y in rb_pads:
        head_contact(cv, x, y, 350)

    # Miller capacitor CC, top plate nz on metal4, bottom plate OUT on metal3
    mim(cv, 50000, 2000, 14500)

    # ------------------------------------------------------------------ tail well: M1/M2
    y_tail_tap_low = 21000
    y_row2 = y_tail_tap_low + TAP_H + GAP_HEAD
    y_row1 = y_row2 + 10000 + 1100
    y_mid = y_row2 + 10000 + 550
    head_mid = 550 - LICON // 2
    x_pair = 3000
    tail = "tail"
    row1_gates = [(tail, "n", "l"), ("INN", "s", None), ("INN", "s", None)] + [("INP", "n", None)] * 4 + [("INN", "s", None), ("INN", "s", None), (tail, "n", "r")]
    row1_nets = [tail, tail, "d1", tail, "n1", tail, "n1", tail, "d1", tail, tail]
    row2_gates = [(tail, "s", "l"), ("INP", "s", None), ("INP", "s", None)] + [("INN", "n", None)] * 4 + [("INP", "s", None), ("INP", "s", None), (tail, "s", "r")]
    row2_nets = [tail, tail, "n1", tail, "d1", tail, "d1", tail, "n1", tail, tail]
    row1 = Row(cv, x_pair, y_row1, 10000, 1000, row1_gates, row1_nets, "p", lvt=True, head_in={"s": head_mid})
    row2 = Row(cv, x_pair, y_row2, 10000, 1000, row2_gates, row2_nets, "p", lvt=True, head_in={"n": head_mid})
    y_tail_tap_high = row1.y1 + GAP_HEAD
    tap_strip(cv, 2000, 16500, y_tail_tap_low, "n")
    tap_strip(cv, 2000, 16500, y_tail_tap_high, "n")
    row1.extend(tail, y_tail_tap_high + 200)
    row2.extend(tail, y_tail_tap_low + 200)
    nwell(cv, 1820, y_tail_tap_low - 180, 16680, y_tail_tap_high + TAP_H + 180)

    # tail link between the two tap strips, clear of the INN bar
    cv.rect("m1", 2300, y_tail_tap_low + 90, 2560, y_tail_tap_high + 320)

    # INN: one li bar between the rows, out to the left edge
    cv.rect("li", 100, y_mid - 85, row1.x1 - SD, y_mid + 85)
    cv.cuts("mcon", 160, y_mid - 85, 700, y_mid + 85, MCON, 190)
    cv.pin("m1", "INN", 0, y_mid - 160, 800, y_mid + 160)

    # INP bars, lifted to metal2 over a gate of each row
    x_inp = 16930
    y_inp_low = sum(row2.head_row("s")) // 2
    y_inp_high = sum(row1.head_row("n")) // 2
    for row, index, y in ((row2, 1, y_inp_low), (row2, 8, y_inp_low), (row1, 4, y_inp_high)):
        via(cv, row.gate_centre(index), y, "li", "m2", pads=["m1"])
    cv.rect("m2", 0, y_inp_low - M2_W // 2, x_inp + 160, y_inp_low + M2_W // 2)
    cv.pin("m2", "INP", 0, y_inp_low - M2_W // 2, 800, y_inp_low + M2_W // 2)
    via(cv, x_inp, y_inp_low, "m1", "m2", pads=["m1"])
    via(cv, x_inp, y_inp_high, "m1", "m2", pads=["m1"])
    cv.rect("m1", x_inp - 130, y_inp_low - 160, x_inp + 130, y_inp_high + 160)

    # drain buses of the pair, out to the metal3 risers
    x_d1, x_n1 = 19000, 20500
    for row in (row1, row2):
        for net, offset, x in (("d1", 2500, x_d1), ("n1", 7500, x_n1)):
            y = row.bus(net, row.y0 + offset, right=x)
            via(cv, x, y, "m2", "m3")

    # ------------------------------------------------------------------ rt well: MR
    x_mr = 25000
    mr = Row(cv, x_mr, y_row1, 10000, 1000, [("INP", "n", None)] * 8,
             ["rt", "vbp", "rt", "vbp", "rt", "vbp", "rt", "vbp", "rt"], "p", lvt=True)
    y_mr_tap_low = mr.y0 - GAP_SD - TAP_H
    tap_strip(cv, 24000, 36000, y_mr_tap_low, "n")
    tap_strip(cv, 24000, 36000, y_tail_tap_high, "n")
    mr.extend("rt", y_mr_tap_low + 200)
    cv.rect("m1", 24300, y_mr_tap_low + 90, 24560, y_tail_tap_high + 320)
    nwell(cv, 23820, y_mr_tap_low - 180, 36180, y_tail_tap_high + TAP_H + 180)
    via(cv, mr.gate_centre(3), y_inp_high, "li", "m2", pads=["m1"])
    cv.rect("m2", row1.gate_centre(4) - 160, y_inp_high - M2_W // 2, mr.gate_centre(3) + 160, y_inp_high + M2_W // 2)
    x_vbp = 67000
    y_mr_vbp = mr.bus("vbp", mr.y0 + 5000, right=x_vbp)

    # ------------------------------------------------------------------ VDD well
    y_well = 46000
    x_rows = 2000
    y_tap = y_well + 180
    taps = [tap_strip(cv, 400, 119000, y_tap, "n")]
    rows = []
    pairs = ["B", "A", "B", "B", "A", "B"]
    for _ in range(2):
        y0 = y_tap + TAP_H + GAP_SD
        gates = [(VDD, "n", "l")] + [("vbp", "n", None)] * 12 + [(VDD, "n", "r")]
        nets = [VDD, VDD]
        for pair in pairs:
            nets += ["tail" if pair == "B" else "rt", VDD]
        nets += [VDD]
        row = Row(cv, x_rows, y0, 28000, 8000, gates, nets, "p", lvt=True)
        rows.append(row)
        y_tap = row.y1 + GAP_HEAD
        taps.append(tap_strip(cv, 400, 119000, y_tap, "n"))
    y0 = y_tap + TAP_H + GAP_SD
    m7 = Row(cv, x_rows, y0, 27500, 4000,
             [(VDD, "n", "l")] + [("vbp", "n", None)] * 24 + [(VDD, "n", "r")],
             [VDD, VDD] + ["OUT", VDD] * 12 + [VDD], "p", lvt=True)
    y_tap = m7.y1 + GAP_HEAD
    taps.append(tap_strip(cv, 400, 119000, y_tap, "n"))
    nwell(cv, 220, y_well, 119180, y_tap + TAP_H + 180)
    cv.rect("m1", 500, taps[0] - 115, 900, taps[-1] + 115)
    cv.pin("m1", VDD, 500, taps[1] - 2000, 900, taps[1] + 2000)

    x_tail, x_rt, x_out = 10000, 30000, 121500
    for row in rows:
        row.extend(VDD, row.y0 - GAP_SD - TAP_H // 2)
        y = row.bus("tail", row.y0 + 9000, left=x_tail)
        via(cv, x_tail, y, "m2", "m3")
        y = row.bus("rt", row.y0 + 19000, left=x_rt)
        via(cv, x_rt, y, "m2", "m3")
        y = row.head_strip("n", "vbp")
        via(cv, x_vbp, y, "m1", "m3")
    m7.extend(VDD, m7.y0 - GAP_SD - TAP_H // 2)
    y_m7_out = m7.bus("OUT", m7.y0 + 14000, right=x_out)
    via(cv, x_out, y_m7_out, "m2", "m3")
    y = m7.head_strip("n", "vbp")
    via(cv, x_vbp, y, "m1", "m3")
    y_vbp_top = y

    # ------------------------------------------------------------------ risers
    y_tail_top_tap = y_tail_tap_high + TAP_H // 2
    via(cv, x_tail, y_tail_top_tap, "m1", "m3")
    cv.rect("m3", x_tail - M3_W // 2, y_tail_top_tap, x_tail + M3_W // 2, rows[1].y0 + 9000)
    via(cv, x_rt, y_tail_top_tap, "m1", "m3")
    cv.rect("m3", x_rt - M3_W // 2, y_tail_top_tap, x_rt + M3_W // 2, rows[1].y0 + 19000)

    # vbp: gate lines of the VDD rows, MR, CBP and the cascode MNC2
    via(cv, x_vbp, y_mr_vbp, "m2", "m3")
    via(cv, x_vbp, y_vbp, "m2", "m3")
    cv.rect("m3", x_vbp - M3_W // 2, y_vbp, x_vbp + M3_W // 2, y_vbp_top)

    # d1 and n1 down to the load
    cv.rect("m3", x_d1 - M3_W // 2, y_load_d1, x_d1 + M3_W // 2, row1.y0 + 2500)
    via(cv, x_d1, y_load_d1, "m2", "m3")
    via(cv, x_d1, y_load_gate, "m1", "m3")
    cv.rect("m3", x_n1 - M3_W // 2, y_load_n1, x_n1 + M3_W // 2, row1.y0 + 7500)
    via(cv, x_n1, y_load_n1, "m2", "m3")

    # n1 to the M6 gate line and to the RZ head
    via(cv, x_n1, y_m6_gate, "m2", "m3")
    cv.rect("m2", x_n1, y_m6_gate - M2_W // 2, m6.x1, y_m6_gate + M2_W // 2)
    for x in (m6.gate_centre(1), m6.gate_centre(2)):
        cv.rect("via1", x - 75, y_m6_gate - 75, x + 75, y_m6_gate + 75)
    via(cv, x_n1, rz_pads[0][1], "m1", "m3")

    # nz from RZ to the top plate of CC
    x_nz, y_nz = rz_pads[1]
    via(cv, x_nz, y_nz, "m1", "m4")
    cv.rect("m4", x_nz - 245, y_nz - 245, 50200 + 400, y_nz + 245)

    # OUT: M7 down the right side, across to CC and M6
    y_out = 18500
    cv.rect("m3", x_out - M3_W // 2, y_out, x_out + M3_W // 2, y_m7_out)
    via(cv, x_out, y_out, "m2", "m3")
    cv.rect("m2", 36000 - 185, y_out - M2_W // 2, x_out, y_out + M2_W // 2)
    via(cv, 36000, y_out, "m2", "m3")
    via(cv, 36000, y_m6_out, "m2", "m3")
    cv.rect("m3", 36000 - M3_W // 2, y_m6_out, 36000 + M3_W // 2, y_out)
    cv.rect("m3", 57000 - M3_W // 2, 16640, 57000 + M3_W // 2, y_out)
    via(cv, 57000, y_out, "m2", "m3")
    cv.pin("m3", "OUT", x_out - M3_W // 2, y_out + 1000, x_out + M3_W // 2, y_out + 3000)

    # nref riser: RB head, cascode drains and the MN gate line
    x_nref = 68900
    via(cv, x_nref, rb_pads[0][1], "m1", "m3")
    via(cv, x_nref, y_nref, "m2", "m3")
    via(cv, x_nref, y_mn_gate, "m1", "m3")
    cv.rect("m3", x_nref - M3_W // 2, y_mn_gate, x_nref + M3_W // 2, rb_pads[0][1])
    cv.rect("m1", x_nref - 130, rb_pads[0][1] - 175, rb_pads[0][0], rb_pads[0][1] + 175)

    # IBIAS: RB head, cascode gate line, pin at the bottom edge
    x_ibias = 98500
    via(cv, x_ibias, rb_pads[1][1], "m1", "m3")
    via(cv, x_ibias, y_cascode_gate, "m1", "m3")
    cv.rect("m3", x_ibias - M3_W // 2, 0, x_ibias + M3_W // 2, rb_pads[1][1])
    cv.pin("m3", "IBIAS", x_ibias - M3_W // 2, 0, x_ibias + M3_W // 2, 1000)

    # ------------------------------------------------------------------ CBP beside the PMOS rows
    x_cbp, y_cbp = 96500, 21500
    mim(cv, x_cbp, y_cbp, 22200)
    cv.rect("m3", 100000, y_cbp + 22200, 100490, taps[0] + 245)
    via(cv, 100245, taps[0], "m1", "m3")
    y_cbp_link = 32000
    via(cv, x_vbp, y_cbp_link, "m3", "m4", pads=["m4"])
    cv.rect("m4", x_vbp - 245, y_cbp_link - 245, x_cbp + 400, y_cbp_link + 245)

    # ------------------------------------------------------------------ ports and names
    cv.pin("m1", VSS, 2000, 90, 6000, 320)
    for metal, name, x, y in (("m2", "vbp", x_vbp, y_vbp), ("m1", "tail", 2430, y_row1), ("m2", "n1", x_n1, y_m6_gate),
                              ("m4", "nz", x_nz, y_nz), ("m1", "rt", 24430, y_mr_tap_low + 205), ("m2", "nref", x_nref, y_nref),
                              ("m2", "nc1", 72000, y_mnc_nc1), ("m2", "nc2", 70500, y_mnc_nc2), ("m2", "d1", x_d1, y_load_d1)):
        cv.label(metal, name, x, y)

    box = cv.cell.bbox()
    cv.rect("boundary", snap(box.left), snap(box.bottom), box.right + GRID - box.right % GRID, box.top + GRID - box.top % GRID)
    return cv


def main():
    cv = draw()
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    cv.layout.write(OUTPUT)
    box = cv.cell.dbbox()
    print(f"wrote {OUTPUT}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um^2")


if __name__ == "__main__":
    sys.exit(main())

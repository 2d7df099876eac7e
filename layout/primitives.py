# Layout primitives for the drawn cells

import os

import klayout.db as db

# Coordinates are integer nanometres, every one a multiple of the 5 nm grid.
GRID = 5

DRAWING = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13), "via4": (71, 44), "m5": (72, 20), "boundary": (235, 4),
}
PIN = {"li": (67, 16), "m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16), "m5": (72, 16)}
LABEL = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}

# MOS finger geometry
SD = 290            # source/drain strip between gates
ENDCAP = 150        # poly past diff where a gate has no contact
HEAD_IN = 250       # gate contact row, measured out from the diff edge
LICON = 170
MCON = 170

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
    def __init__(self, name, layout=None):
        if layout is None:
            layout = db.Layout()
            layout.dbu = 0.001
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.layers = {}

    def place(self, child, x, y):
        """An instance of another canvas's cell with its origin at (x, y)."""
        self.cell.insert(db.CellInstArray(child.cell.cell_index(), db.Trans(db.Vector(x, y))))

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

    def bound(self):
        """The boundary around everything drawn, its lower left corner on the grid and its upper right one grid step past the last shape."""
        box = self.cell.bbox()
        self.rect("boundary", snap(box.left), snap(box.bottom), box.right + GRID - box.right % GRID,
                  box.top + GRID - box.top % GRID)

    def write(self, path):
        """Write the layout to path and print the cell's size."""
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
        box = self.cell.dbbox()
        print(f"wrote {path}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um^2")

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

        # diffusion and implants
        cv.rect("diff", x0, self.y0, self.x1, self.y1)
        cv.rect("psdm" if kind == "p" else "nsdm", x0 - 125, self.y0 - 125, self.x1 + 125, self.y1 + 125)
        if lvt:
            cv.rect("lvtn", x0 - 180, self.y0 - 180, self.x1 + 180, self.y1 + 180)

        # source and drain contacts
        for left, _, _ in self.regions:
            # The licon and mcon columns have different pitches, so the li covers both (ct.4).
            _, bottom, _, top = cv.cuts("licon", left + 60, self.y0 + 60, left + 230, self.y1 - 60, LICON, 170)
            _, m_bottom, _, m_top = cv.cuts("mcon", left + 60, self.y0 + 60, left + 230, self.y1 - 60, MCON, 190)
            cv.rect("li", left + 60, min(bottom - 80, m_bottom), left + 230, max(top + 80, m_top))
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
                other, other_side, other_tie = gates[index]
                if other_side == side and (other != net or other_tie):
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



def via4(cv, x, y):
    """One via4 centred at (x, y) with its metal4 landing. Its metal5 pad is under the 4 um^2
    minimum, so it must sit in a wider metal5 shape."""
    cv.rect("via4", x - 400, y - 400, x + 400, y + 400)
    cv.rect("m4", x - 590, y - 590, x + 590, y + 590)
    cv.rect("m5", x - 800, y - 800, x + 800, y + 800)

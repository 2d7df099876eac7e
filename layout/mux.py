# Sibtel input multiplexer layout

import sys

import klayout.db as db

from primitives import GAP_HEAD, GAP_SD, LICON, MCON, SD, TAP_H, Canvas, Row, tap_strip, via

OUTPUT = "build/layout/mux.gds"

VDD, VSS, MUXO = "VDD", "VSS", "MUXO"
CHANNELS = range(4)
SELECTS = [("s1b", "s0b"), ("s1b", "s0"), ("s1", "s0b"), ("s1", "s0")]

# Logic gates: the inputs in finger order, then the nfet strips and width, then the pfet's.
# Each gate ends on its output strip, so the output always leaves on the right.
INVERTER = ([0], [VSS, "Y"], 420, [VDD, "Y"], 840)
NAND3 = ([2, 1, 0], [VSS, "s2", "s1", "Y"], 1260, [VDD, "Y", VDD, "Y"], 840)
NOR3 = ([0, 1, 2], [VSS, "Y", VSS, "Y"], 420, [VDD, "s1", "s2", "Y"], 2520)

# Logic row
N_WIDTH = 1260
P_WIDTH = 2520
GATE_GAP = 450
TRACK_PITCH = 500
DROP_PITCH = 800

# Channel gates, 11/0.15 and 30/0.35 in fingers
# The nfet's fingers stay 5.5 um wide, because the kit's narrower lvt bins are weaker
# and four 2.75 um fingers gave 1065 Ohm at ss_cold against 898 Ohm for one 11 um device.
N_FINGERS, N_FINGER = 2, 5500
P_FINGERS, P_FINGER, P_LENGTH = 10, 3000, 350
P_OFFSET = 3500
BAND_HEIGHT = max(N_FINGER, P_FINGER)
BAND_PITCH = TAP_H + GAP_HEAD + BAND_HEIGHT + GAP_HEAD


class Logic:
    """A row of static gates over a channel of metal1 tracks, one per net.
    Every gate pin is a metal2 riser from its contact down to its net's track."""

    def __init__(self, cv, x, y):
        self.cv, self.first, self.x, self.y = cv, x, x, y
        self.n0 = y + TAP_H + GAP_SD
        n_top = self.n0 + N_WIDTH
        self.contacts = (n_top + 370, n_top + 910)
        self.p0 = n_top + 1300
        self.tap_n = self.p0 + P_WIDTH + GAP_SD
        self.top = self.tap_n + TAP_H + 180
        self.pins, self.tracks, self.reach = [], {}, {}

    def gate(self, kind, inputs, output):
        order, n_nets, n_width, p_nets, p_width = kind
        cv = self.cv
        gates = [(inputs[index], None, None) for index in order]
        nmos = Row(cv, self.x, self.n0, n_width, 150, gates, n_nets, "n")
        pmos = Row(cv, self.x, self.p0, p_width, 150, gates, p_nets, "p")
        nmos.extend(VSS, self.y + TAP_H // 2)
        pmos.extend(VDD, self.tap_n + TAP_H // 2)

        # Join each gate across the gap and contact it, alternate gates in two rows
        for index, (left, right) in enumerate(nmos.fingers):
            x, y = (left + right) // 2, self.contacts[index % 2]
            cv.rect("poly", left, nmos.y1, right, pmos.y0)
            cv.rect("poly", x - 135, y - 165, x + 135, y + 165)
            cv.rect("licon", x - 85, y - 85, x + 85, y + 85)
            cv.rect("li", x - 85, y - 165, x + 85, y + 165)
            via(cv, x, y, "li", "m2", pads=["m1"])
            self.pins.append((gates[index][0], x, y))

        # Join the output strips on a metal1 riser beyond the last strip
        right = nmos.x1
        cv.rect("m1", right - 60, nmos.y0, right + 200, pmos.y1)
        inner = nmos.indices("Y")[:-1]
        if inner:
            assert nmos.y1 + 420 < self.contacts[0] - 300, "no room to join the nfet outputs"
            for index in inner:
                left = nmos.regions[index][0]
                cv.rect("m1", left + 15, nmos.y1, left + 275, nmos.y1 + 420)
            cv.rect("m1", nmos.regions[inner[0]][0] + 15, nmos.y1 + 160, right + 200, nmos.y1 + 420)
        if len(pmos.indices("Y")) > 1:
            pmos.bus("Y", pmos.y0 + p_width // 2)
        cv.rect("via1", right - 5, self.contacts[0] - 75, right + 145, self.contacts[0] + 75)
        self.pins.append((output, right + 70, self.contacts[0]))

        self.last = right
        self.x = right + GATE_GAP
        return output

    def gap(self, count):
        """Room in the row for metal3 drops to the channel gates, clear of every riser."""
        xs = [self.x + 100 + DROP_PITCH * index for index in range(count)]
        self.x = xs[-1] + GATE_GAP
        return xs

    def route(self, up, reach):
        """Take the nets in up to pins on the top edge, and give every other net a track
        that spans its pins and the x positions in reach."""
        cv = self.cv
        nets = {}
        for net, x, y in self.pins:
            nets.setdefault(net, []).append((x, y))

        # Raise the top-edge pins
        for net in up:
            for x, y in nets.pop(net):
                cv.rect("m2", x - 130, y - 160, x + 130, self.top)
                cv.pin("m2", net, x - 130, self.top - 600, x + 130, self.top)

        # Pack the tracks into rows, left to right
        spans = {}
        for net, points in nets.items():
            risers = [x for x, y in points if y is not None]
            xs = [x for x, _ in points] + reach.get(net, [])
            if not risers:
                continue
            if len(xs) < 2:
                raise ValueError(f"net {net} has a single pin")
            spans[net] = (min(xs), max(xs))
        ends = []
        for net in sorted(spans, key=lambda net: spans[net]):
            low, high = spans[net]
            row = next((row for row, end in enumerate(ends) if end + 600 <= low), len(ends))
            if row == len(ends):
                ends.append(high)
            ends[row] = high
            self.tracks[net] = self.y - 300 - TRACK_PITCH * row
        self.bottom = self.y - 300 - TRACK_PITCH * (len(ends) - 1) - 130
        print(f"routing {len(spans)} nets on {len(ends)} tracks")

        # Drop each riser onto its track
        for net, y in self.tracks.items():
            self.reach[net] = [x for x, _ in nets[net]]
            for x, top in nets[net]:
                if top is not None:
                    cv.rect("m2", x - 130, y - 160, x + 130, top + 160)
                    cv.rect("via1", x - 75, y - 75, x + 75, y + 75)

    def drop(self, net, x, y):
        """A metal3 line from the track of net down to a metal1 line at y."""
        track = self.tracks[net]
        via(self.cv, x, track, "m1", "m3")
        self.cv.rect("m3", x - 200, y, x + 200, track)
        via(self.cv, x, y, "m1", "m3")
        self.reach[net].append(x)

    def finish(self, rail_right):
        cv = self.cv

        # Draw the tracks and name their nets
        for net, y in self.tracks.items():
            xs = self.reach[net]
            cv.rect("m1", min(xs) - 160, y - 130, max(xs) + 160, y + 130)
            cv.label("m1", net, min(xs), y)

        # Tap both rails, and take VSS and VDD to the left edge
        tap_strip(cv, 200, self.last + 400, self.y, "p")
        tap_strip(cv, 200, rail_right, self.tap_n, "n")
        cv.rect("m1", 0, self.y + 90, 600, self.y + 320)
        cv.rect("m1", 0, self.tap_n + 90, 600, self.tap_n + 320)
        cv.pin("m1", VDD, 0, self.tap_n + 90, 1000, self.tap_n + 320)
        cv.rect("nwell", 0, self.p0 - 300, rail_right + 200, self.top)

        # Cover every gate with one implant on each side and one npc over the contacts
        cv.rect("nsdm", self.first - 125, self.n0 - 125, self.last + 125, self.n0 + N_WIDTH + 125)
        cv.rect("psdm", self.first - 125, self.p0 - 125, self.last + 125, self.p0 + P_WIDTH + 125)
        cv.rect("npc", self.first, self.contacts[0] - 185, self.last, self.contacts[1] + 185)


def gate_line(cv, row, side):
    """A poly bar joining every finger of a row beyond its diffusion, contacted up to metal1.
    Returns its left and right ends and its centre line."""
    left, right = row.fingers[0][0], row.fingers[-1][1]
    if side == "n":
        cv.rect("poly", left, row.y1 + 150, right, row.y1 + 500)
        low, high = row.y1 + 250, row.y1 + 250 + LICON
    else:
        cv.rect("poly", left, row.y0 - 500, right, row.y0 - 150)
        low, high = row.y0 - 250 - LICON, row.y0 - 250
    cv.cuts("licon", left + 80, low, right - 80, high, LICON, 170)
    cv.rect("npc", left - 100, low - 100, right + 100, high + 100)
    cv.rect("li", left, low, right, high)
    cv.cuts("mcon", left + 60, low, right - 60, high, MCON, 190)
    cv.rect("m1", left, low - 75, right, high + 75)
    return left, right, (low + high) // 2


def draw_channel(cv, channel, x, y, x_muxo):
    """One channel gate: the nfet and the pfet side by side, VIN across both from the
    left edge and MUXO on to its riser on the right. Returns the gate lines by net."""
    vin = f"VIN{channel}"
    y_nfet = y + P_FINGER - N_FINGER
    nfet = Row(cv, x, y_nfet, N_FINGER, 150, [(f"en{channel}", None, None)] * N_FINGERS,
               [vin, MUXO] * (N_FINGERS // 2) + [vin], "n", lvt=True)
    pfet = Row(cv, x + P_OFFSET, y, P_FINGER, P_LENGTH, [(f"enb{channel}", None, None)] * P_FINGERS,
               [vin, MUXO] * (P_FINGERS // 2) + [vin], "p", lvt=True)

    # Contact the nfet gates below and the pfet gates above, so the two lines never meet
    lines = {f"en{channel}": gate_line(cv, nfet, "s"), f"enb{channel}": gate_line(cv, pfet, "n")}

    # Bus VIN and MUXO across both devices
    y_vin, y_muxo = y + 700, y + 2050
    nfet.bus(vin, y_vin, left=160, right=pfet.centre(0))
    pfet.bus(vin, y_vin)
    cv.pin("m2", vin, 0, y_vin - 150, 800, y_vin + 150)
    nfet.bus(MUXO, y_muxo, right=pfet.centre(1))
    pfet.bus(MUXO, y_muxo, right=x_muxo)
    via(cv, x_muxo, y_muxo, "m2", "m3")
    return lines, y_muxo


def draw(layout=None):
    cv = Canvas("mux", layout)

    # Draw the select buffers, then each channel's interlock, decoder and enable inverter
    print("drawing the decoder")
    logic = Logic(cv, 1500, 0)
    logic.gate(INVERTER, ["SEL1"], "s1b")
    logic.gate(INVERTER, ["s1b"], "s1")
    logic.gate(INVERTER, ["SEL0"], "s0b")
    logic.gate(INVERTER, ["s0b"], "s0")
    drops = {}
    for channel in CHANNELS:
        interlock = logic.gate(NOR3, [f"en{other}" for other in CHANNELS if other != channel], f"ok{channel}")
        logic.gate(NAND3, [*SELECTS[channel], interlock], f"enb{channel}")
        logic.gate(INVERTER, [f"enb{channel}"], f"en{channel}")
        drops[f"en{channel}"], drops[f"enb{channel}"] = logic.gap(2)

    # Place the VDD riser right of the decoder. It crosses the channel, so an input tied
    # to VDD reaches it on a track.
    x_vdd = max(drops.values()) + 1000
    x_muxo = x_vdd + 1300
    logic.pins.append((VDD, x_vdd, None))
    logic.route(["SEL1", "SEL0"], {net: [x] for net, x in drops.items()})

    # Stack the channel gates under the right end of the decoder, channel 0 on top
    print("drawing the channel gates")
    x_pfet = x_vdd - 1000 - (P_FINGERS + 1) * SD - P_FINGERS * P_LENGTH
    x_nfet = x_pfet - P_OFFSET
    y_first = logic.bottom - 160 - 800 - GAP_HEAD - P_FINGER
    lines, y_muxo, y_taps, y_wells = {}, [], [], []
    for channel in CHANNELS:
        y = y_first - BAND_PITCH * channel
        channel_lines, y_out = draw_channel(cv, channel, x_nfet, y, x_muxo)
        lines.update(channel_lines)
        y_muxo.append(y_out)

        # Tap the band from below, p-tap under the nfet and n-tap in the pfet well
        y_tap = y + P_FINGER - N_FINGER - GAP_HEAD - TAP_H
        y_well = y - GAP_HEAD - TAP_H
        tap_strip(cv, x_nfet - 800, x_nfet + 2500, y_tap, "p")
        tap_strip(cv, x_pfet - 300, x_vdd + 300, y_well, "n")
        cv.rect("m1", 0, y_tap + 90, x_nfet - 500, y_tap + 320)
        y_taps.append(y_tap)
        y_wells.append(y_well)
    cv.rect("nwell", x_pfet - 480, y_wells[-1] - 180, x_vdd + 500, y_first + P_FINGER + GAP_HEAD)

    # Run each enable from its track to its gate line
    print("routing the enables")
    for net, (left, right, y) in lines.items():
        x = drops[net]
        cv.rect("m1", min(left, x - 130), y - 160, max(right, x + 130), y + 160)
        logic.drop(net, x, y)
    logic.finish(x_vdd + 300)

    # Join the supplies on the left and right edges of the channel gates
    cv.rect("m1", 0, y_taps[-1] + 90, 400, logic.y + 320)
    cv.pin("m1", VSS, 0, y_taps[1], 400, y_taps[0])
    cv.rect("m1", x_vdd - 200, y_wells[-1] + 90, x_vdd + 200, logic.tap_n + 320)

    # Join MUXO on metal3 with its pin on the right edge
    cv.rect("m3", x_muxo - 245, y_muxo[-1] - 245, x_muxo + 245, y_muxo[0] + 245)
    cv.pin("m3", MUXO, x_muxo - 245, y_muxo[2], x_muxo + 245, y_muxo[1])

    # Move the origin to the lower left corner and draw the boundary
    box = cv.cell.bbox()
    cv.cell.transform(db.Trans(db.Vector(-box.left, -box.bottom)))
    cv.bound()
    return cv


def main():
    draw().write(OUTPUT)


if __name__ == "__main__":
    sys.exit(main())

# Sibtel integrator layout

import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import ota
from primitives import DRAWING, M2_W, M3_W, TAP_H, Canvas, Row, mim, snap, tap_strip, via, via4

OUTPUT = "build/layout/integrator.gds"

# S4 as the schematic sizes it: narrow half on PHI2, boost half on PHI2X
S4_NARROW_W = 900
S4_BOOST_W = 6000

# MIM units: Cs, then CI1 and CI2 on one bottom plate
UNIT = 15660
CAP_Y = 26000
CS_X = 9000
CI1_X = 27000
CI2_X = CI1_X + UNIT + 840
X_OTA = 62200

# Quiet switch row under the capacitors
Y_TOP = 22000
QUIET_SD = 290
TP_BUS = 23000
VG_BUS = 23800
X_S2 = 21000
X_TP_RISER = 22400
X_S4 = 23100
X_VG_RISER = 29400
X_SR = 30200
Y_ROW_TAP = 19200

# Shared horizontal routes
Y_VCM = 17500
Y_VO = 18500
Y_INN = 32660

# Transmission gates, top left
X_TG = 2500
X_VIN = 700
X_VDAC = 1500
X_BP = 9500
Y_TG_TAP = 50000

# Shields: metal3 over the switch row, metal4 around the quiet metal4, metal5 over both
SHIELD_M3 = (19600, 19300, 32000, 24600)
SHIELD_M4 = (1000, 19000, X_OTA - 300, 45000)
COVER_M5 = (1000, 19000, X_OTA + 17500, 45000)

# Gate combs below or above a row of short gates, measured from the diffusion edge
COMB_NEAR = 270
QUIET_NEAR = 500
COMB_HEIGHT = 330


def comb(cv, row, indices, side, near=COMB_NEAR, end=None):
    """Join short gates on a poly bar beside the row and contact it, along the bar or at one
    end of it. Returns the centre of its metal1."""
    fingers = [row.fingers[index] for index in indices]
    left, right = min(f[0] for f in fingers), max(f[1] for f in fingers)
    if side == "s":
        low, high, edge, sign = row.y0 - near - COMB_HEIGHT, row.y0 - near, row.y0, -1
    else:
        low, high, edge, sign = row.y1 + near, row.y1 + near + COMB_HEIGHT, row.y1, 1
    tie = high - 30 if side == "s" else low + 30

    # Draw the bar and tie each finger to it
    for finger_left, finger_right in fingers:
        cv.rect("poly", finger_left, edge + sign * 100, finger_right, tie)
    if end == "l":
        left -= 600
    elif end == "r":
        right += 600
    cv.rect("poly", left, low, right, high)
    if end == "l":
        right = left + 270
    elif end == "r":
        left = right - 270
    elif len(fingers) == 1:
        centre = (left + right) // 2
        left, right = centre - 135, centre + 135
        cv.rect("poly", left, low, right, high)

    # Contact the bar up to metal1
    cut_low, cut_high = low + 80, high - 80
    first, _, last, _ = cv.cuts("licon", left + 50, cut_low, right - 50, cut_high, 170, 170)
    cv.rect("npc", left - 100, low - 20, right + 100, high + 20)
    cv.rect("li", first - 80, cut_low - 30, last + 80, cut_high + 30)
    first, _, last, _ = cv.cuts("mcon", first - 80 + 5, cut_low, last + 80 - 5, cut_high, 170, 190)
    cv.rect("m1", min(first - 60, (left + right) // 2 - 145), cut_low - 75,
            max(last + 60, (left + right) // 2 + 145), cut_high + 75)
    return (left + right) // 2, (cut_low + cut_high) // 2


class Switch:
    """An nfet_01v8_lvt row of 0.15 um gates whose source and drain strips carry li alone over
    the diffusion and land on metal1 above it, so no metal runs along the gate edges."""

    def __init__(self, cv, x0, y1, width, nets):
        self.y0, self.y1 = y1 - width, y1
        self.fingers, self.strips = [], []
        x = x0
        for index, net in enumerate(nets):
            self.strips.append((x + snap(QUIET_SD // 2), net))
            x += QUIET_SD
            if index < len(nets) - 1:
                self.fingers.append((x, x + 150))
                x += 150
        self.x0, self.x1 = x0, x

        # Draw the diffusion, implants and gates
        cv.rect("diff", x0, self.y0, self.x1, y1)
        cv.rect("nsdm", x0 - 125, self.y0 - 125, self.x1 + 125, y1 + 125)
        cv.rect("lvtn", x0 - 180, self.y0 - 180, self.x1 + 180, y1 + 180)
        for left, right in self.fingers:
            cv.rect("poly", left, self.y0 - 150, right, y1 + 150)

        # Contact each strip on li and take it to a metal1 pad beyond the gate ends
        for centre, _ in self.strips:
            _, bottom, _, _ = cv.cuts("licon", centre - 85, self.y0 + 200, centre + 85, y1 - 60, 170, 170)
            cv.rect("li", centre - 85, bottom - 80, centre + 85, y1 + 600)
            cv.rect("mcon", centre - 85, y1 + 350, centre + 85, y1 + 520)
            cv.rect("m1", centre - 145, y1 + 275, centre + 145, y1 + 595)

    def centres(self, net):
        return [centre for centre, name in self.strips if name == net]


def strip_bus(cv, rows, net, y):
    """A metal2 bus at y joined to every strip of one net in several rows."""
    xs = []
    for row in rows:
        for x in row.centres(net):
            cv.rect("m1", x - 130, row.y1 + 275, x + 130, y + 160)
            cv.rect("via1", x - 75, y - 75, x + 75, y + 75)
            xs.append(x)
    cv.rect("m2", min(xs) - 160, y - M2_W // 2, max(xs) + 160, y + M2_W // 2)


def region_of(cv, layer):
    return db.Region(cv.cell.shapes(cv.layer(DRAWING[layer])))


def shield(cv, layer, frame, gap, opening):
    """Fill a frame with VSS metal, kept gap clear of every other shape on the layer."""
    fill = db.Region(db.Box(*frame)) - region_of(cv, layer).sized(gap)
    fill = fill.sized(-opening).sized(opening)
    fill = db.Region([polygon for polygon in fill.each() if polygon.area() >= 1000000])
    cv.cell.shapes(cv.layer(DRAWING[layer])).insert(fill)
    return fill


def stitch(lower, upper, frame, pitch, keep):
    """Grid points where a square of side keep fits in both regions."""
    for x in range(frame[0] + pitch // 2, frame[2], pitch):
        for y in range(frame[1] + pitch // 2, frame[3], pitch):
            square = db.Region(db.Box(x - keep // 2, y - keep // 2, x + keep // 2, y + keep // 2))
            if (square - lower).is_empty() and (square - upper).is_empty():
                yield x, y


def draw_quiet_row(cv):
    """S2, S4 and the reset switch in one row, gates down to the bottom edge, tp and VG up."""
    print("drawing the quiet switch row")
    at = {}

    # Place S2, both halves of S4 and the reset switch, level at their top edge
    s2 = Switch(cv, X_S2, Y_TOP, 1400, ["VCM", "tp"])
    s4n = Switch(cv, X_S4, Y_TOP, S4_NARROW_W, ["tp", "VG"])
    fingers = max(1, math.ceil(S4_BOOST_W / 1000))
    boost_w = snap(S4_BOOST_W // fingers)
    if boost_w * fingers != S4_BOOST_W:
        raise ValueError(f"S4 boost width {S4_BOOST_W} does not split into {fingers} fingers on the grid")
    nets = ["VG"] + ["tp", "VG"] * (fingers // 2) + (["tp"] if fingers % 2 else [])
    s4b = Switch(cv, s4n.x1 + 1000, Y_TOP, boost_w, nets)
    if s4b.x1 > X_VG_RISER - 500:
        raise ValueError("S4 boost half runs into the VG riser")
    sr = Switch(cv, X_SR, Y_TOP, 600, ["VG", "VO"])

    # Contact the gates below the row, at the bar ends, to keep li and metal1 off the strip ends
    at["gates"] = {"PHI1R": comb(cv, s2, [0], "s", QUIET_NEAR, end="l"),
                   "PHI2": comb(cv, s4n, [0], "s", QUIET_NEAR, end="l"),
                   "PHI2X": comb(cv, s4b, list(range(fingers)), "s", QUIET_NEAR, end="r"),
                   "RSTI": comb(cv, sr, [0], "s", QUIET_NEAR, end="r")}

    # Tap the substrate under the row
    tap_strip(cv, 20600, 32000, Y_ROW_TAP, "p")

    # Bus tp and VG above the row and lift them to metal4
    strip_bus(cv, [s2, s4n, s4b], "tp", TP_BUS)
    strip_bus(cv, [s4n, s4b, sr], "VG", VG_BUS)
    via(cv, X_TP_RISER, TP_BUS, "m2", "m4")
    via(cv, X_VG_RISER, VG_BUS, "m2", "m4")
    cv.rect("m4", X_TP_RISER - 250, TP_BUS - 245, X_TP_RISER + 250, CAP_Y + 600)
    cv.rect("m4", X_VG_RISER - 250, VG_BUS - 245, X_VG_RISER + 250, CAP_Y + 600)
    cv.label("m4", "tp", X_TP_RISER, CAP_Y - 600)

    # Guard the VG bus from above on metal2
    cv.rect("m2", 21000, VG_BUS + 350, 30200, VG_BUS + 650)

    # Take the reset switch's VO strip up to the CI bottom plate
    x_vo = sr.centres("VO")[0]
    cv.rect("m1", x_vo - 130, Y_TOP + 275, x_vo + 130, 24700)
    via(cv, x_vo, 24500, "m1", "m3")
    cv.rect("m3", x_vo - 250, 24255, x_vo + 250, CAP_Y - 100)

    # Take S2's VCM strip out to the left and down to the VCM line
    x_pad = s2.centres("VCM")[0]
    cv.rect("m1", 20000, Y_TOP + 275, x_pad, Y_TOP + 595)
    via(cv, 20150, Y_TOP + 435, "m1", "m2")
    cv.rect("m2", 20000, Y_VCM, 20300, Y_TOP + 435)
    via(cv, 20150, Y_VCM, "m2", "m3")
    return at


def draw_transmission_gates(cv):
    """S1 and S3 side by side: the nfets over their substrate tap, the pfets in a VDD well above."""
    print("drawing the transmission gates")
    at = {}

    # Draw the nfets with their gates combed below. Two 8 um fingers a switch, because at
    # 4 um and 5 um the row's mcon column overruns its li.
    y_n = Y_TG_TAP + TAP_H + 1100
    nfets = Row(cv, X_TG, y_n, 8000, 150, [("PHI1D", None, None)] * 2 + [("PHI2D", None, None)] * 2,
                ["bp", "VIN", "bp", "VDAC", "bp"], "n", lvt=True)
    tap_strip(cv, X_TG - 300, 13000, Y_TG_TAP, "p")
    phi1d = comb(cv, nfets, [0, 1], "s")
    phi2d = comb(cv, nfets, [2, 3], "s")
    cv.rect("npc", nfets.fingers[1][1], y_n - COMB_NEAR - COMB_HEIGHT - 20, nfets.fingers[2][0],
            y_n - COMB_NEAR + 20)

    # Draw the pfets between two n-taps in their own well
    y_tap_low = nfets.y1 + 700
    y_p = y_tap_low + TAP_H + 270
    pfets = Row(cv, X_TG, y_p, 11000, 350, [("PHI1DB", "n", None)] * 4 + [("PHI2DB", "n", None)] * 4,
                ["bp", "VIN", "bp", "VIN", "bp", "VDAC", "bp", "VDAC", "bp"], "p", lvt=True)
    y_tap_high = pfets.y1 + 700
    tap_strip(cv, X_TG - 300, 8600, y_tap_low, "n")
    tap_strip(cv, X_TG - 300, 8600, y_tap_high, "n")
    cv.rect("nwell", X_TG - 480, y_tap_low - 180, 8780, y_tap_high + TAP_H + 180)
    cv.rect("m1", 8200, y_tap_low + 90, 8460, y_tap_high + 320)
    phi1db = pfets.head_strip("n", "PHI1DB")
    phi2db = pfets.head_strip("n", "PHI2DB")

    # Bus the sources and drains
    nfets.bus("bp", y_n + 1000, right=X_BP)
    nfets.bus("VIN", y_n + 4000, left=160)
    nfets.bus("VDAC", y_n + 7000, left=160)
    pfets.bus("bp", y_p + 1000, right=X_BP)
    pfets.bus("VIN", y_p + 5500, left=X_VIN)
    pfets.bus("VDAC", y_p + 10000, left=X_VDAC)

    # Join the nfet and pfet buses of VIN and VDAC on metal3
    for x, low, high in ((X_VIN, y_n + 4000, y_p + 5500), (X_VDAC, y_n + 7000, y_p + 10000)):
        via(cv, x, low, "m2", "m3")
        via(cv, x, high, "m2", "m3")
        cv.rect("m3", x - M3_W // 2, low, x + M3_W // 2, high)

    # Drop bp to the Cs bottom plate
    via(cv, X_BP, y_n + 1000, "m2", "m3")
    via(cv, X_BP, y_p + 1000, "m2", "m3")
    cv.rect("m3", X_BP - M3_W // 2, CAP_Y + UNIT, X_BP + M3_W // 2, y_p + 1000)
    cv.label("m3", "bp", X_BP, CAP_Y + UNIT + 1500)

    # Run the clocks out to the left edge
    x, y = phi1d
    cv.pin("m1", "PHI1D", 0, y - 160, 800, y + 160)
    cv.rect("m1", 0, y - 160, x, y + 160)
    x, y = phi2d
    y_phi2d = Y_TG_TAP - 500
    via(cv, x, y, "m1", "m2")
    cv.rect("m2", x - 150, y_phi2d - 150, x + 150, y)
    cv.rect("m2", 0, y_phi2d - 150, x + 150, y_phi2d + 150)
    cv.pin("m2", "PHI2D", 0, y_phi2d - 150, 800, y_phi2d + 150)
    cv.rect("m1", 0, phi1db - 160, X_TG + 300, phi1db + 160)
    cv.pin("m1", "PHI1DB", 0, phi1db - 160, 800, phi1db + 160)
    x = pfets.gate_centre(5)
    y_phi2db = y_tap_high + TAP_H + 500
    via(cv, x, phi2db, "m1", "m2")
    cv.rect("m2", x - 150, phi2db, x + 150, y_phi2db + 150)
    cv.rect("m2", 0, y_phi2db - 150, x + 150, y_phi2db + 150)
    cv.pin("m2", "PHI2DB", 0, y_phi2db - 150, 800, y_phi2db + 150)

    # Label the signal inputs on the left edge
    cv.pin("m2", "VIN", 0, y_n + 4000 - M2_W // 2, 800, y_n + 4000 + M2_W // 2)
    cv.pin("m2", "VDAC", 0, y_n + 7000 - M2_W // 2, 800, y_n + 7000 + M2_W // 2)

    # Take VDD from the upper tap to the left edge and to the OTA's rail
    y_vdd = y_tap_high + TAP_H // 2
    cv.rect("m1", 0, y_vdd - 150, X_OTA + 900, y_vdd + 150)
    cv.pin("m1", "VDD", 0, y_vdd - 150, 800, y_vdd + 150)

    # Lift the substrate tap to metal4 for the shields
    at["vss_stack"] = (12500, Y_TG_TAP + TAP_H // 2)
    via(cv, *at["vss_stack"], "m1", "m4")
    return at


def draw_capacitors(cv):
    """Cs, then CI1 and CI2 on one bottom plate, with the top plates joined and taken to INN."""
    print("drawing the capacitors")
    for x in (CS_X, CI1_X, CI2_X):
        mim(cv, x, CAP_Y, UNIT)

    # Merge the CI bottom plates and bridge their top plates
    cv.rect("m3", CI1_X + UNIT + 140, CAP_Y - 140, CI2_X - 140, CAP_Y + UNIT + 140)
    cv.rect("m4", CI1_X + UNIT - 200, Y_INN - 500, CI2_X + 200, Y_INN + 2500)

    # Take VG from the CI2 top plate to INN at the OTA's left edge
    x_stack = X_OTA - 1200
    cv.rect("m4", CI2_X + UNIT - 200, Y_INN - 500, x_stack + 245, Y_INN + 500)
    via(cv, x_stack, Y_INN, "m1", "m4")
    cv.rect("m1", x_stack - 130, Y_INN - 160, X_OTA + 800, Y_INN + 160)
    cv.pin("m4", "VG", CI2_X + UNIT + 300, Y_INN - 500, CI2_X + UNIT + 1300, Y_INN + 500)

    # Drop a VO tab from the CI2 bottom plate to the VO line
    x_vo = CI2_X + 15000
    cv.rect("m3", x_vo - 250, Y_VO - 245, x_vo + 250, CAP_Y - 100)
    via(cv, x_vo, Y_VO, "m3", "m4", pads=["m4"])
    return x_vo


def draw_shields(cv, vss_stack):
    print("drawing the shields")

    # Cover the switch row on metal3, and every quiet metal4 shape on its own layer
    m3 = shield(cv, "m3", SHIELD_M3, 400, 300)
    m4 = shield(cv, "m4", SHIELD_M4, 500, 300)
    m5 = db.Region(db.Box(*COVER_M5))
    cv.rect("m5", *COVER_M5)

    # Stitch metal3 to metal4 and metal4 to metal5
    for x, y in stitch(m3, m4, SHIELD_M3, 1500, 520):
        cv.rect("via3", x - 100, y - 100, x + 100, y + 100)
    for x, y in stitch(m4, m5, SHIELD_M4, 6000, 1600):
        via4(cv, x, y)

    # Tie the metal2 guard and the row's tap to the metal3 cover
    for x in (23500, 26000, 28000):
        cv.rect("via2", x - 100, VG_BUS + 400, x + 100, VG_BUS + 600)
    via(cv, 31750, Y_ROW_TAP + TAP_H // 2, "m1", "m3")

    # Run the transmission gates' tap down into the metal4 cover
    x, y = vss_stack
    cv.rect("m4", x - 300, SHIELD_M4[3] - 1500, x + 300, y + 245)


def draw(layout=None):
    cv = Canvas("integrator", layout)
    ota_cell = ota.draw(cv.layout)
    cv.place(ota_cell, X_OTA, 0)

    quiet = draw_quiet_row(cv)
    tgs = draw_transmission_gates(cv)
    x_vo_tab = draw_capacitors(cv)
    print("routing")

    # Run the quiet row's clocks straight down to the bottom edge
    for name, (x, y) in quiet["gates"].items():
        via(cv, x, y, "m1", "m2")
        cv.rect("m2", x - 150, 0, x + 150, y)
        cv.pin("m2", name, x - 150, 0, x + 150, 800)

    # Join VCM from the bottom edge to S2 and the OTA's INP
    x_vcm = X_OTA - 2000
    cv.rect("m3", 19905, Y_VCM - 200, x_vcm + 200, Y_VCM + 200)
    cv.rect("m3", x_vcm - 200, 0, x_vcm + 200, 21775)
    via(cv, x_vcm, 21775, "m2", "m3")
    cv.rect("m2", x_vcm, 21625, X_OTA + 800, 21925)
    cv.pin("m3", "VCM", x_vcm - 200, 0, x_vcm + 200, 800)

    # Bring VO over the OTA's lower part from its M6 output to the CI tab
    x_m6 = X_OTA + ota.X_M6_OUT
    via(cv, x_m6, ota.Y_OUT, "m3", "m4", pads=["m4"])
    cv.rect("m4", x_vo_tab - 245, Y_VO - 245, x_m6 + 245, Y_VO + 245)
    cv.pin("m3", "VO", X_OTA + ota.X_OUT - 200, ota.Y_OUT + 4000, X_OTA + ota.X_OUT + 200, ota.Y_OUT + 6000)

    # Join VSS along the bottom edge, from the quiet row's tap to the OTA's substrate strip
    cv.rect("m1", 0, 90, X_OTA + 600, 320)
    cv.rect("m1", 31600, 90, 31900, Y_ROW_TAP + 320)
    cv.pin("m1", "VSS", 0, 90, 800, 320)
    cv.pin("m3", "IBIAS", X_OTA + ota.X_IBIAS - 200, 0, X_OTA + ota.X_IBIAS + 200, 1000)

    draw_shields(cv, tgs["vss_stack"])

    cv.bound()
    return cv


def main():
    draw().write(OUTPUT)


if __name__ == "__main__":
    sys.exit(main())

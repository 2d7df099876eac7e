# Sibtel OTA layout

import sys

from primitives import (GAP_HEAD, GAP_SD, LICON, M2_W, M3_W, MCON, SD, TAP_H, Canvas, Row, head_contact, mim,
                        resistor, tap_strip, via)

OUTPUT = "build/layout/ota.gds"

# Vertical routes between the blocks, by x
X_TAIL = 10000
X_INP = 16930
X_D1 = 19000
X_N1 = 20500
X_RT = 30000
X_M6_OUT = 36000
X_CC_OUT = 57000
X_VBP = 67000
X_NREF = 68900
X_NC2 = 70500
X_NC1 = 72000
X_IBIAS = 98500
X_OUT = 121500

# Horizontal routes, by y
Y_OUT = 18500
Y_CBP_LINK = 32000

VDD, VSS, TAIL = "VDD", "VSS", "tail"


def draw_nmos(cv):
    """Mirror load, second stage and bias mirror on one substrate strip."""
    print("drawing the NMOS tier")
    tap_strip(cv, 0, 113000, 0, "p")
    y0 = TAP_H + GAP_SD
    at = {}

    # Draw the mirror load M3/M4, ABBA in pairs with dummies
    load = Row(cv, 8000, y0, 1750, 2000,
               [(VSS, "n", "l")] + [("d1", "n", None)] * 8 + [(VSS, "n", "r")],
               [VSS, VSS, "d1", VSS, "n1", VSS, "n1", VSS, "d1", VSS, VSS], "n")
    load.extend(VSS, 90)
    at["load_d1"] = load.bus("d1", y0 + 450)
    at["load_n1"] = load.bus("n1", y0 + 1300, right=X_N1)
    at["load_gate"] = load.head_strip("n", "d1")

    # Draw the second stage M6
    m6 = Row(cv, 33500, y0, 5825, 1000, [("n1", "n", None)] * 4, [VSS, "OUT", VSS, "OUT", VSS], "n")
    m6.extend(VSS, 90)
    at["m6_out"] = m6.bus("OUT", y0 + 2900, right=X_M6_OUT)
    at["m6_gate"] = m6.head_strip("n", "n1")
    at["m6_gate_vias"] = [m6.gate_centre(1), m6.gate_centre(2)]
    at["m6_right"] = m6.x1

    # Draw MN1/MN2 in 1 um fingers. Five fingers make MN1 odd, so its last finger ends the
    # row on a drain and the right dummy stands on an island of its own.
    x_bias = 74000
    mn = Row(cv, x_bias, y0, 1000, 2000, [(VSS, "n", "l")] + [("nref", "n", None)] * 11,
             [VSS, VSS, "nc2", VSS, "nc1", VSS, "nc2", VSS, "nc1", VSS, "nc2", VSS, "nc1"], "n")
    mn_end = Row(cv, mn.x1 + 270, y0, 1000, 2000, [(VSS, "n", "l")], [VSS, VSS], "n")
    for row in (mn, mn_end):
        row.extend(VSS, 90)
    low, high = mn.head_row("n")
    cv.rect("npc", mn.x0, low - 100, mn_end.x1, high + 100)
    cv.rect("nsdm", mn.x0 - 125, mn.y0 - 125, mn_end.x1 + 125, mn.y1 + 125)
    y_mn_nc2 = mn.bus("nc2", y0 + 200, left=X_NC2)
    y_mn_nc1 = mn.bus("nc1", y0 + 800, left=X_NC1)
    at["mn_gate"] = mn.head_strip("n", "nref", left=X_NREF)

    # Draw MNC1/MNC2 as two-finger islands, B A B ... B, since the two share no source or drain
    y_cascode = y0 + 1000 + 1320
    islands = []
    x = x_bias
    for kind in ["dummy"] + ["B", "A"] * 5 + ["B", "dummy"]:
        if kind == "dummy":
            island = Row(cv, x, y_cascode, 1000, 1000, [(VSS, "s", "l")], [VSS, VSS], "n")
        else:
            source, drain = ("nc2", "vbp") if kind == "B" else ("nc1", "nref")
            island = Row(cv, x, y_cascode, 1000, 1000, [("IBIAS", "s", None)] * 2, [source, drain, source], "n")
        islands.append((kind, island))
        x = island.x1 + 270
    cascodes = [island for kind, island in islands if kind != "dummy"]
    x_last = islands[-1][1].x1
    low, high = cascodes[0].head_row("s")
    cv.rect("npc", x_bias, low - 100, x_last, high + 100)
    cv.rect("nsdm", x_bias - 125, y_cascode - 125, x_last + 125, y_cascode + 1125)

    # Join the cascode gates in one IBIAS line
    left, right = cascodes[0].fingers[0][0], cascodes[-1].fingers[-1][1]
    cv.rect("li", left, low, right, high)
    cv.cuts("mcon", left + 60, low, right - 60, high, MCON, 190)
    cv.rect("m1", left, low - 75, right, high + 75)
    at["cascode_gate"] = (low + high) // 2

    # Bus the cascode sources over the islands and their drains above them
    centres = {"nc1": [], "nc2": [], "nref": [], "vbp": []}
    for island in cascodes:
        for index, (_, _, net) in enumerate(island.regions):
            centres[net].append(island.centre(index))
    at["mnc_nc2"], at["mnc_nc1"] = y_cascode + 200, y_cascode + 800
    at["nref"], at["vbp"] = y_cascode + 1600, y_cascode + 2300
    for net, y, start in (("nc2", at["mnc_nc2"], X_NC2), ("nc1", at["mnc_nc1"], X_NC1),
                          ("nref", at["nref"], X_NREF), ("vbp", at["vbp"], X_VBP)):
        cv.rect("m2", start - 160, y - M2_W // 2, max(centres[net]) + 160, y + M2_W // 2)
        for x in centres[net]:
            if net in ("nref", "vbp"):
                cv.rect("m1", x - 130, y_cascode + 1000, x + 130, y + 160)
            cv.rect("via1", x - 75, y - 75, x + 75, y + 75)

    # Tie the dummy islands to a substrate strip above the cascodes
    y_tap = at["vbp"] + 400
    tap_strip(cv, x_bias, x_last, y_tap, "p")
    for kind, island in islands:
        if kind == "dummy":
            island.extend(VSS, y_tap + 200)

    # Link the mirror drains to the cascode sources on metal3
    for x, y_low, y_high in ((X_NC1, y_mn_nc1, at["mnc_nc1"]), (X_NC2, y_mn_nc2, at["mnc_nc2"])):
        via(cv, x, y_low, "m2", "m3")
        via(cv, x, y_high, "m2", "m3")
        cv.rect("m3", x - M3_W // 2, y_low, x + M3_W // 2, y_high)
    return at


def draw_pair(cv):
    """M1/M2 in the tail well: two rows, ABBA over BAAB in pairs of fingers, INN between them."""
    print("drawing the input pair")
    at = {}
    y_tap_low = 21000
    y_row2 = y_tap_low + TAP_H + GAP_HEAD
    y_row1 = y_row2 + 10000 + 1100
    y_mid = y_row2 + 10000 + 550

    # Draw both rows. Their INN contacts face each other, so one li bar serves both.
    row1_gates = ([(TAIL, "n", "l"), ("INN", "s", None), ("INN", "s", None)] + [("INP", "n", None)] * 4
                  + [("INN", "s", None), ("INN", "s", None), (TAIL, "n", "r")])
    row2_gates = ([(TAIL, "s", "l"), ("INP", "s", None), ("INP", "s", None)] + [("INN", "n", None)] * 4
                  + [("INP", "s", None), ("INP", "s", None), (TAIL, "s", "r")])
    head_mid = 550 - LICON // 2
    row1 = Row(cv, 3000, y_row1, 10000, 1000, row1_gates,
               [TAIL, TAIL, "d1", TAIL, "n1", TAIL, "n1", TAIL, "d1", TAIL, TAIL], "p", lvt=True, head_in={"s": head_mid})
    row2 = Row(cv, 3000, y_row2, 10000, 1000, row2_gates,
               [TAIL, TAIL, "n1", TAIL, "d1", TAIL, "d1", TAIL, "n1", TAIL, TAIL], "p", lvt=True, head_in={"n": head_mid})

    # Tap the well above and below, and run the tail strips onto the taps
    y_tap_high = row1.y1 + GAP_HEAD
    tap_strip(cv, 2000, 16500, y_tap_low, "n")
    tap_strip(cv, 2000, 16500, y_tap_high, "n")
    row1.extend(TAIL, y_tap_high + 200)
    row2.extend(TAIL, y_tap_low + 200)
    cv.rect("nwell", 1820, y_tap_low - 180, 16680, y_tap_high + TAP_H + 180)
    cv.rect("m1", 2300, y_tap_low + 90, 2560, y_tap_high + 320)

    # Take INN out to the left edge on li, under the tail link
    cv.rect("li", 100, y_mid - 85, row1.x1 - SD, y_mid + 85)
    cv.cuts("mcon", 160, y_mid - 85, 700, y_mid + 85, MCON, 190)
    cv.pin("m1", "INN", 0, y_mid - 160, 800, y_mid + 160)

    # Lift the INP bars to metal2 over one gate each, and join them at the right end
    y_inp_low = sum(row2.head_row("s")) // 2
    y_inp_high = sum(row1.head_row("n")) // 2
    for row, index, y in ((row2, 1, y_inp_low), (row2, 8, y_inp_low), (row1, 4, y_inp_high)):
        via(cv, row.gate_centre(index), y, "li", "m2", pads=["m1"])
    cv.rect("m2", 0, y_inp_low - M2_W // 2, X_INP + 160, y_inp_low + M2_W // 2)
    cv.pin("m2", "INP", 0, y_inp_low - M2_W // 2, 800, y_inp_low + M2_W // 2)
    for y in (y_inp_low, y_inp_high):
        via(cv, X_INP, y, "m1", "m2", pads=["m1"])
    cv.rect("m1", X_INP - 130, y_inp_low - 160, X_INP + 130, y_inp_high + 160)

    # Bus the drains and take them to the metal3 risers
    for row in (row1, row2):
        for net, offset, x in (("d1", 2500, X_D1), ("n1", 7500, X_N1)):
            y = row.bus(net, row.y0 + offset, right=x)
            via(cv, x, y, "m2", "m3")
    at.update(row1=row1, y_inp=y_inp_high, inp_left=row1.gate_centre(4), y_tap_high=y_tap_high,
              d1_top=row1.y0 + 2500, n1_top=row1.y0 + 7500)
    return at


def draw_replica(cv, pair):
    """MR in its own well on rt, level with the upper pair row so that INP runs straight across."""
    print("drawing the replica")
    row1 = pair["row1"]
    mr = Row(cv, 25000, row1.y0, 10000, 1000, [("INP", "n", None)] * 8,
             ["rt", "vbp", "rt", "vbp", "rt", "vbp", "rt", "vbp", "rt"], "p", lvt=True)
    y_tap_low = mr.y0 - GAP_SD - TAP_H
    tap_strip(cv, 24000, 36000, y_tap_low, "n")
    tap_strip(cv, 24000, 36000, pair["y_tap_high"], "n")
    mr.extend("rt", y_tap_low + 200)
    cv.rect("m1", 24300, y_tap_low + 90, 24560, pair["y_tap_high"] + 320)
    cv.rect("nwell", 23820, y_tap_low - 180, 36180, pair["y_tap_high"] + TAP_H + 180)

    # Join the MR gates to the upper INP line
    via(cv, mr.gate_centre(3), pair["y_inp"], "li", "m2", pads=["m1"])
    cv.rect("m2", pair["inp_left"] - 160, pair["y_inp"] - M2_W // 2, mr.gate_centre(3) + 160, pair["y_inp"] + M2_W // 2)
    return {"vbp": mr.bus("vbp", mr.y0 + 5000, right=X_VBP), "rt_label": y_tap_low + 205}


def draw_supply_rows(cv):
    """MPD/MP5 in two rows of pairs B A B B A B under one vbp line, then M7, all in the VDD well."""
    print("drawing the VDD well")

    # Fingers stay near 28 um because the middle of each one must lie within the 15 um
    # latch-up reach of the tap contacts above and below (Magic LU.3).
    at = {"vbp_lines": []}
    y_well = 46000
    y_tap = y_well + 180
    taps = [tap_strip(cv, 400, 119000, y_tap, "n")]
    rows = []
    for _ in range(2):
        nets = [VDD, VDD]
        for pair in "BABBAB":
            nets += ["tail" if pair == "B" else "rt", VDD]
        row = Row(cv, 2000, y_tap + TAP_H + GAP_SD, 28000, 8000,
                  [(VDD, "n", "l")] + [("vbp", "n", None)] * 12 + [(VDD, "n", "r")], nets + [VDD], "p", lvt=True)
        rows.append(row)
        y_tap = row.y1 + GAP_HEAD
        taps.append(tap_strip(cv, 400, 119000, y_tap, "n"))
    m7 = Row(cv, 2000, y_tap + TAP_H + GAP_SD, 27500, 4000,
             [(VDD, "n", "l")] + [("vbp", "n", None)] * 24 + [(VDD, "n", "r")],
             [VDD, VDD] + ["OUT", VDD] * 12 + [VDD], "p", lvt=True)
    y_tap = m7.y1 + GAP_HEAD
    taps.append(tap_strip(cv, 400, 119000, y_tap, "n"))
    cv.rect("nwell", 220, y_well, 119180, y_tap + TAP_H + 180)

    # Join the taps on a rail at the left edge
    cv.rect("m1", 500, taps[0] - 115, 900, taps[-1] + 115)
    cv.pin("m1", VDD, 500, taps[1] - 2000, 900, taps[1] + 2000)

    # Bus the drains and land the gate lines on the vbp riser
    for row in rows:
        row.extend(VDD, row.y0 - GAP_SD - TAP_H // 2)
        via(cv, X_TAIL, row.bus("tail", row.y0 + 9000, left=X_TAIL), "m2", "m3")
        via(cv, X_RT, row.bus("rt", row.y0 + 19000, left=X_RT), "m2", "m3")
        at["vbp_lines"].append(row.head_strip("n", "vbp"))
    m7.extend(VDD, m7.y0 - GAP_SD - TAP_H // 2)
    at["m7_out"] = m7.bus("OUT", m7.y0 + 14000, right=X_OUT)
    via(cv, X_OUT, at["m7_out"], "m2", "m3")
    at["vbp_lines"].append(m7.head_strip("n", "vbp"))
    for y in at["vbp_lines"]:
        via(cv, X_VBP, y, "m1", "m3")
    at.update(bottom_tap=taps[0], tail_top=rows[1].y0 + 9000, rt_top=rows[1].y0 + 19000)
    return at


def draw(layout=None):
    cv = Canvas("ota", layout)
    nmos = draw_nmos(cv)

    # Place RZ (n1 on the left head, nz on the right) and RB (nref left, IBIAS right)
    print("drawing the resistors and capacitors")
    rz_pads = resistor(cv, 22080, 9300, 1410, 24000)
    rb_pads = resistor(cv, 71080, 9825, 350, 26000)
    for x, y in rz_pads:
        head_contact(cv, x, y, 1410)
    for x, y in rb_pads:
        head_contact(cv, x, y, 350)

    # Place CC beside M6 and RZ, and CBP below the MPD/MP5 rows
    x_cc, y_cc = 50000, 2000
    mim(cv, x_cc, y_cc, 14500)
    x_cbp, y_cbp = 96500, 21500
    mim(cv, x_cbp, y_cbp, 22200)

    pair = draw_pair(cv)
    replica = draw_replica(cv, pair)
    supply = draw_supply_rows(cv)
    print("routing")

    # Drop tail and rt from the MP5 and MPD drains onto the top taps of their wells
    y_top_tap = pair["y_tap_high"] + TAP_H // 2
    for x, top in ((X_TAIL, supply["tail_top"]), (X_RT, supply["rt_top"])):
        via(cv, x, y_top_tap, "m1", "m3")
        cv.rect("m3", x - M3_W // 2, y_top_tap, x + M3_W // 2, top)

    # Run vbp from the M7 gate line down past MR and CBP to the MNC2 drains
    via(cv, X_VBP, replica["vbp"], "m2", "m3")
    via(cv, X_VBP, nmos["vbp"], "m2", "m3")
    cv.rect("m3", X_VBP - M3_W // 2, nmos["vbp"], X_VBP + M3_W // 2, supply["vbp_lines"][-1])
    via(cv, X_VBP, Y_CBP_LINK, "m3", "m4", pads=["m4"])
    cv.rect("m4", X_VBP - 245, Y_CBP_LINK - 245, x_cbp + 400, Y_CBP_LINK + 245)

    # Tie the CBP bottom plate to the lowest VDD tap
    cv.rect("m3", 100000, y_cbp + 22200, 100490, supply["bottom_tap"] + 245)
    via(cv, 100245, supply["bottom_tap"], "m1", "m3")

    # Drop d1 and n1 from the pair to the load
    cv.rect("m3", X_D1 - M3_W // 2, nmos["load_d1"], X_D1 + M3_W // 2, pair["d1_top"])
    via(cv, X_D1, nmos["load_d1"], "m2", "m3")
    via(cv, X_D1, nmos["load_gate"], "m1", "m3")
    cv.rect("m3", X_N1 - M3_W // 2, nmos["load_n1"], X_N1 + M3_W // 2, pair["n1_top"])
    via(cv, X_N1, nmos["load_n1"], "m2", "m3")

    # Take n1 on to the M6 gate line and the RZ head
    via(cv, X_N1, nmos["m6_gate"], "m2", "m3")
    cv.rect("m2", X_N1, nmos["m6_gate"] - M2_W // 2, nmos["m6_right"], nmos["m6_gate"] + M2_W // 2)
    for x in nmos["m6_gate_vias"]:
        cv.rect("via1", x - 75, nmos["m6_gate"] - 75, x + 75, nmos["m6_gate"] + 75)
    via(cv, X_N1, rz_pads[0][1], "m1", "m3")

    # Lift nz from RZ to the CC top plate
    x_nz, y_nz = rz_pads[1]
    via(cv, x_nz, y_nz, "m1", "m4")
    cv.rect("m4", x_nz - 245, y_nz - 245, x_cc + 600, y_nz + 245)

    # Bring OUT down the right side and across to the CC bottom plate and M6
    cv.rect("m3", X_OUT - M3_W // 2, Y_OUT, X_OUT + M3_W // 2, supply["m7_out"])
    via(cv, X_OUT, Y_OUT, "m2", "m3")
    cv.rect("m2", X_M6_OUT - 185, Y_OUT - M2_W // 2, X_OUT, Y_OUT + M2_W // 2)
    via(cv, X_M6_OUT, Y_OUT, "m2", "m3")
    via(cv, X_M6_OUT, nmos["m6_out"], "m2", "m3")
    cv.rect("m3", X_M6_OUT - M3_W // 2, nmos["m6_out"], X_M6_OUT + M3_W // 2, Y_OUT)
    cv.rect("m3", X_CC_OUT - M3_W // 2, y_cc + 14500 + 140, X_CC_OUT + M3_W // 2, Y_OUT)
    via(cv, X_CC_OUT, Y_OUT, "m2", "m3")
    cv.pin("m3", "OUT", X_OUT - M3_W // 2, Y_OUT + 1000, X_OUT + M3_W // 2, Y_OUT + 3000)

    # Join nref: RB head, MNC1 drains and the MN gate line
    x_rb, y_rb = rb_pads[0]
    via(cv, X_NREF, y_rb, "m1", "m3")
    via(cv, X_NREF, nmos["nref"], "m2", "m3")
    via(cv, X_NREF, nmos["mn_gate"], "m1", "m3")
    cv.rect("m3", X_NREF - M3_W // 2, nmos["mn_gate"], X_NREF + M3_W // 2, y_rb)
    cv.rect("m1", X_NREF - 130, y_rb - 175, x_rb, y_rb + 175)

    # Join IBIAS: RB head and the cascode gate line, with the pin at the bottom edge
    via(cv, X_IBIAS, rb_pads[1][1], "m1", "m3")
    via(cv, X_IBIAS, nmos["cascode_gate"], "m1", "m3")
    cv.rect("m3", X_IBIAS - M3_W // 2, 0, X_IBIAS + M3_W // 2, rb_pads[1][1])
    cv.pin("m3", "IBIAS", X_IBIAS - M3_W // 2, 0, X_IBIAS + M3_W // 2, 1000)

    # Label VSS on the substrate strip and name the inner nets as the schematic does
    cv.pin("m1", VSS, 2000, 90, 6000, 320)
    for metal, name, x, y in (("m2", "vbp", X_VBP, nmos["vbp"]), ("m1", "tail", 2430, pair["row1"].y0),
                              ("m2", "n1", X_N1, nmos["m6_gate"]), ("m4", "nz", x_nz, y_nz),
                              ("m1", "rt", 24430, replica["rt_label"]), ("m2", "nref", X_NREF, nmos["nref"]),
                              ("m2", "nc1", X_NC1, nmos["mnc_nc1"]), ("m2", "nc2", X_NC2, nmos["mnc_nc2"]),
                              ("m2", "d1", X_D1, nmos["load_d1"])):
        cv.label(metal, name, x, y)

    cv.bound()
    return cv


def main():
    draw().write(OUTPUT)


if __name__ == "__main__":
    sys.exit(main())

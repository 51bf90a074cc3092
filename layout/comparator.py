#!/usr/bin/env python3
import math

from common import Drawing, Mos, mim, pcell, well_tap

# PREAMP SIZES (cells/dt_preamp.spice)
TAIL_W, TAIL_L, TAIL_UNITS = 2.0, 2.0, 30     # unit tail devices, drawn as fingers
TAIL_ROWS = 3                                  # tail devices of TAIL_UNITS / TAIL_ROWS fingers each
PAIR_W, PAIR_L, PAIR_NG = 60.0, 0.5, 6         # XP1, XP2, XN1, XN2
LEAK_W, LEAK_L, LEAK_NG = 57.4, 0.13, 14       # XDP1, XDP2, XDN1, XDN2
NEUTRAL_SIDE = 6.8                             # XKP, XKN
OUTPUT_SIDE = 14.7                             # XCP, XCN
LOAD_W, LOAD_L = 1.0, 28.2                     # XRP1, XRP2, XRN1, XRN2

# LATCH SIZES (cells/dt_latch.spice)
LATCH_L = 0.13
LATCH_TAIL_W, LATCH_TAIL_L = 3.0, 1.0           # drawn as a half in each copy
LATCH_INPUT_W, LATCH_INPUT_L, LATCH_INPUT_NG = 32.0, 0.5, 8
CROSS_P_W, CROSS_P_L, CROSS_P_NG = 8.0, 0.5, 2
CROSS_N_W, CROSS_N_L, CROSS_N_NG = 4.0, 1.0, 2
RESET_W = 0.3
INVERTER_P_W, INVERTER_N_W = 0.6, 0.3
SR_P_W, SR_N_W = 0.6, 0.6
OUTPUT_P_W, OUTPUT_N_W = 1.0, 0.5
BUFFER_P_W = (0.6, 0.6, 1.2)
BUFFER_N_W = (0.3, 0.3, 0.6)


def resistor(drawing, x, y):
    """A kit rppd lying along x with its body's lower left at (x, y); returns the left and right head centres."""
    drawing.place(pcell("rppd", w=LOAD_W, l=LOAD_L, b=0), x + LOAD_L, y, rotation=math.pi / 2)
    middle = y + LOAD_W / 2
    return (x - 0.28, middle), (x + LOAD_L + 0.28, middle)


# PREAMP
def preamp():
    d = Drawing("dt_preamp")
    gap = 1.0                                   # activ to activ in a row
    trunk = {"in": 18.0, "out": 19.0, "vss": 20.0}
    if 1.6 + max(NEUTRAL_SIDE, OUTPUT_SIDE) + 0.6 > trunk["out"] - 0.95 or LOAD_L / 2 + 0.43 > trunk["in"] - 1.0:
        raise SystemExit("the capacitors or loads reach the trunks: move the trunks out")

    # INPUT PAIR, common centroid with dummies at the ends
    finger_w = PAIR_W / PAIR_NG
    dummy_width = 0.30 + PAIR_L + 0.38
    pair_width = PAIR_NG * (PAIR_L + 0.38) + 0.30
    order = ["dummy", "XP1", "XN1", "XN2", "XP2", "dummy"]
    widths = [dummy_width if name == "dummy" else pair_width for name in order]
    x = -(sum(widths) + gap * (len(order) - 1)) / 2
    row_left = x
    pair = []
    for name, width in zip(order, widths):
        if name == "dummy":
            pair.append((name, Mos(d, "pmos", finger_w, PAIR_L, 1, x, 0.0)))
        else:
            pair.append((name, Mos(d, "pmos", PAIR_W, PAIR_L, PAIR_NG, x, 0.0)))
        x += width + gap
    row_right = x - gap
    h = finger_w
    tail_y, outn_y, outp_y = h - 0.45, h - 1.05, h - 1.65
    inn_y, inp_y = -1.1, -1.7

    for name, mos in pair:
        if name == "dummy":
            for k in range(2):
                mos.tap(k, tail_y)
            mos.gate("bottom", reach=mos.strip(0))
            d.rect(1, mos.strip(0) - 0.08, -0.36, mos.strip(0) + 0.08, 0.0)
            continue
        drain_y = outn_y if name.startswith("XP") else outp_y
        for k in range(PAIR_NG + 1):
            mos.tap(k, tail_y if k % 2 == 0 else drain_y)
        gate_y = mos.gate("bottom")
        # XP gates drop at their outer fingers, clear of the XDN gates that rise past the INP track.
        outer = name in ("XP1", "XN2")
        x_gate = mos.finger(0) if outer else mos.finger(PAIR_NG - 1)
        track = inp_y if name.startswith("XP") else inn_y
        d.vwire(1, x_gate, gate_y, track, width=0.3)
        d.cut(1, x_gate, track)

    # PAIR WELL, tied to TAIL at both ends
    tap_left, tap_right = row_left - 0.8 - 1.0, row_right + 0.8
    for tap_x in (tap_left, tap_right):
        box = well_tap(d, "ntap1", tap_x, 0.0, 1.0, h)
        d.cut(1, (box[0] + box[2]) / 2, tail_y)
    d.rect("nwell", tap_left - 0.24, -0.31, tap_right + 1.24, h + 0.31)
    d.hwire(2, tail_y, tap_left + 0.5, tap_right + 0.5)
    for y in (outn_y, outp_y):
        d.hwire(2, y, -trunk["out"], trunk["out"])
    for y in (inn_y, inp_y):
        d.hwire(2, y, -trunk["in"], trunk["in"])

    # TAIL, stacked rows of unit fingers
    fingers = TAIL_UNITS // TAIL_ROWS
    tail_width = fingers * (TAIL_L + 0.38) + 0.30
    row_pitch = TAIL_W + 1.3
    tail_x = -tail_width / 2
    well_bottom = h + 0.31 + 1.8
    rows = []
    for row in range(TAIL_ROWS):
        y = well_bottom + 0.31 + row * row_pitch
        mos = Mos(d, "pmos", TAIL_W * fingers, TAIL_L, fingers, tail_x, y)
        for k in range(fingers + 1):
            mos.tap(k, y + TAIL_W - 0.45 if k % 2 == 0 else y + 0.45)
        d.hwire(2, y + TAIL_W - 0.45, mos.strip(0), mos.strip(fingers))
        d.hwire(2, y + 0.45, mos.strip(1), mos.strip(fingers - 1))
        rows.append((mos, mos.gate("top", reach=tail_x - 0.8)))
    bias_x = tail_x - 0.8
    d.vwire(1, bias_x, rows[0][1], rows[-1][1], width=0.3)
    d.label(1, "PBIAS", bias_x, rows[0][1])

    top_mos = rows[-1][0]
    vdd_tap_y = top_mos.top + 0.515 + 0.6
    box = well_tap(d, "ntap1", tail_x, vdd_tap_y, tail_width, 1.0)
    vdd_y = (box[1] + box[3]) / 2
    d.hwire(2, vdd_y, tail_x + 0.5, tail_x + tail_width - 0.5)
    for k in range(2, fingers - 1, 2):
        d.cut(1, top_mos.strip(k), vdd_y)
    d.rect("nwell", tail_x - 0.31, well_bottom, tail_x + tail_width + 0.31, vdd_tap_y + 1.24)
    d.label(2, "VDD", 0.0, vdd_y)

    # VDD and TAIL verticals over the inner strips
    for k in range(2, fingers - 1):
        x = top_mos.strip(k)
        if k % 2 == 0:
            d.vwire(3, x, rows[0][0].y + TAIL_W - 0.45, vdd_y)
            for mos, _ in rows:
                d.cut(2, x, mos.y + TAIL_W - 0.45)
            d.cut(2, x, vdd_y)
        elif 2 < k < fingers - 2:
            d.vwire(3, x, tail_y, rows[-1][0].y + 0.45)
            for mos, _ in rows:
                d.cut(2, x, mos.y + 0.45)
            d.cut(2, x, tail_y)

    # LEAKAGE DUMMIES, XDP1 | XDN1 XDN2 | XDP2 in three wells
    leak_width = LEAK_NG * (LEAK_L + 0.38) + 0.30
    leak_h = LEAK_W / LEAK_NG
    y_c = -0.31 - 2.2 - 0.31 - leak_h - 0.3
    comb_y = y_c - 0.35
    outn_c, outp_c = y_c - 1.0, y_c - 1.6
    center_tap = well_tap(d, "ntap1", -0.5, y_c, 1.0, leak_h)
    inner = 0.5 + 0.8
    outer_well = inner + leak_width + 0.31 + 1.8
    outer = outer_well + 0.31
    outer_tap = outer + leak_width + 0.8
    d.rect("nwell", -inner - leak_width - 0.31, y_c - 0.31, inner + leak_width + 0.31, y_c + leak_h + 0.31)
    span = outer_tap + 0.5
    d.rect(1, -(inner + leak_width - 0.07), comb_y - 0.15, inner + leak_width - 0.07, comb_y + 0.15)
    d.rect(1, center_tap[0], comb_y, center_tap[2], center_tap[1])
    d.vwire(1, 0.0, comb_y, outn_c, width=0.3)
    d.cut(1, 0.0, outn_c)
    for side in (-1, 1):
        d.rect("nwell", side * outer_well, y_c - 0.31, side * (outer_tap + 1.24), y_c + leak_h + 0.31)
        tap = well_tap(d, "ntap1", side * (outer_tap + 0.5) - 0.5, y_c, 1.0, leak_h)
        d.rect(1, side * outer, comb_y - 0.15, side * (outer_tap + 0.5), comb_y + 0.15)
        d.rect(1, tap[0], comb_y, tap[2], tap[1])
        d.vwire(1, side * (outer_tap + 0.5), comb_y, outp_c, width=0.3)
        d.cut(1, side * (outer_tap + 0.5), outp_c)
        for distance, track in ((inner, inn_y), (outer, inp_y)):
            x = distance if side > 0 else -distance - leak_width
            mos = Mos(d, "pmos", LEAK_W, LEAK_L, LEAK_NG, x, y_c)
            for k in range(LEAK_NG + 1):
                d.rect(1, mos.strip(k) - 0.08, comb_y, mos.strip(k) + 0.08, y_c)
            gate_y = mos.gate("top")
            x_gate = mos.finger(0) if side > 0 else mos.finger(LEAK_NG - 1)
            d.vwire(1, x_gate, gate_y, track, width=0.3)
            d.cut(1, x_gate, track)
    for y in (outn_c, outp_c):
        d.hwire(2, y, -span, span)

    # LOADS, RP1 RN1 RN2 RP2 between grounded dummies, with substrate ties above and below
    pitch = LOAD_W + 1.0
    ptap_top = outp_c - 0.6 - 1.0
    first = ptap_top - 0.6 - 0.2 - LOAD_W
    heads = []
    for row in range(6):
        heads.append(resistor(d, -LOAD_L / 2, first - row * pitch))
    ties = []
    head_reach = LOAD_L / 2 + 0.43
    for y in (ptap_top, first - 5 * pitch - 0.2 - 0.6 - 1.0):
        ties.append(well_tap(d, "ptap1", -head_reach - 0.1, y, 2 * head_reach + 0.2, 1.0))
    for (left, right), tie in ((heads[0], ties[0]), (heads[-1], ties[1])):
        for x, y in (left, right):
            d.rect(1, x - 0.15, min(y, tie[1]), x + 0.15, max(y, tie[3]))
    for tie in ties:
        y = (tie[1] + tie[3]) / 2
        d.hwire(2, y, -trunk["vss"], trunk["vss"])
        for x in (-trunk["vss"], trunk["vss"]):
            d.cut(2, x, y)
        for x in (-head_reach + 0.6, head_reach - 0.6):
            d.cut(1, x, y)
    # mid points on Metal3, so that the head stubs pass under them
    for side, rows_pair in ((-1, (1, 4)), (1, (2, 3))):
        points = [heads[row][0 if side < 0 else 1] for row in rows_pair]
        for x, y in points:
            d.stack(x, y, 1, 3)
            d.rect(2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        d.vwire(3, points[0][0], points[0][1], points[1][1])
    for (x, y), target in ((heads[2][0], -trunk["out"]), (heads[3][0], -trunk["vss"]),
                           (heads[1][1], trunk["out"]), (heads[4][1], trunk["vss"])):
        d.cut(1, x, y)
        d.hwire(2, y, x, target)
        d.cut(2, target, y)
    bottom_tie = ties[1][1]

    # CAPACITORS, XKP XKN and below them XCN XCP, side by side
    y_k = bottom_tie - 1.5 - 0.6 - NEUTRAL_SIDE
    y_out = y_k - 0.6 - 1.6 - 0.6 - OUTPUT_SIDE
    for side in (-1, 1):
        for cap_side, y, bottom_net in ((NEUTRAL_SIDE, y_k, "in"), (OUTPUT_SIDE, y_out, "vss")):
            x = 1.6 if side > 0 else -1.6 - cap_side
            mim(d, x, y, cap_side)
            outer_edge = side * (1.6 + cap_side)
            top_y = y + cap_side - 2.2
            d.rect(6, side * (trunk["out"] + 0.82), top_y - 0.9, outer_edge - side * 1.5, top_y + 0.9)
            d.stack(side * trunk["out"], top_y, 3, 6)
            tab_y = y + 0.9
            d.rect(5, side * (trunk[bottom_net] + 0.35), tab_y - 0.4, outer_edge, tab_y + 0.4)
            d.stack(side * trunk[bottom_net], tab_y, 3, 5)
            d.rect(4, side * trunk[bottom_net] - 0.2, tab_y - 0.2, side * trunk[bottom_net] + 0.2, tab_y + 0.2)

    # TRUNKS
    for side, net_in, net_out in ((-1, "INP", "OUTN"), (1, "INN", "OUTP")):
        track_in = inp_y if side < 0 else inn_y
        d.vwire(3, side * trunk["in"], track_in, y_k + 0.9)
        d.cut(2, side * trunk["in"], track_in)
        d.label(3, net_in, side * trunk["in"], track_in - 1.0)
        out_row, out_c = (outn_y, outn_c) if side < 0 else (outp_y, outp_c)
        d.vwire(3, side * trunk["out"], out_row, y_out + OUTPUT_SIDE - 2.2)
        for y in (out_row, out_c):
            d.cut(2, side * trunk["out"], y)
        d.label(3, net_out, side * trunk["out"], out_row - 1.0)
        d.vwire(3, side * trunk["vss"], ties[0][1] + 0.5, y_out + 0.9)
    d.label(3, "VSS", -trunk["vss"], ties[0][1])
    return d.write()


# LATCH
# The core is one half, drawn left of the axis, and the same half turned by 180 degrees about the
# centre of the channel. The turn maps each A-side net onto its B-side twin, so the extracted loads
# of OA and OB, XA and XB and the other pairs are equal by construction. It also spares the
# cross-coupled nets a crossing: OA leaves the left half on the track at +2.1 and carries on in the
# right half as that half's copy of the OB gate track. A mirrored layout needs a crossing there,
# and one left the extracted latch alone 2.3 mV off centre (ss, 1.08 V, -40 C), where the decision
# bench at slow gives it 0.17 mV.
# Tracks by role, in um from the centre of the channel. OA and XA keep away from the SR latch's
# nets, whose state would otherwise reach them through the wiring.
TRACKS = {"o": 2.1, "x": 1.5, "r": 0.9, "sr": 0.3, "sr_other": -0.3, "mid": -0.9, "other": -2.1}
SHIELD_Y = -1.5                                # VSS, between the SR latch's tracks and OB
CROSSING = ("o", "sr", "sr_other", "other")    # tracks that run on through the axis
A_SIDE = {"in": "INP", "x": "XA", "o": "OA", "other": "OB", "r": "RB", "sr": "QB", "sr_other": "Q", "mid": "RQ"}
BUFFER_TRACKS = {"CLK": 2.1, "CLKN": 1.5, "CLKD": -2.1}
OUTPUT_TRACKS = {"QB": 0.3, "DEC": 0.9}


class Row:
    """A row of devices of one kind, its channel on its near side and its rail on its far side."""

    def __init__(self, kind, edge, near, rail, line):
        self.kind, self.edge, self.near, self.rail, self.line = kind, edge, near, rail, line


class Rows:
    """Places devices in rows around a channel of Metal3 tracks, the gates dropped beside them."""

    def __init__(self, drawing, tracks, tail_y=None):
        self.d, self.tracks, self.tail_y = drawing, tracks, tail_y
        self.vias, self.spans, self.tails, self.gates = {}, [], [], {}

    def drop(self, x, y0, y1):
        self.d.rect(2, x - 0.13, min(y0, y1) - 0.15, x + 0.13, max(y0, y1) + 0.15)

    def connect(self, row, net, x, y):
        """Brings a terminal at (x, y) on Metal2 to its rail, the RESET line or its track."""
        if net == row.rail[0]:
            self.drop(x, y, row.rail[1])
            return
        target = row.line if net == "RESET" else self.tracks[net]
        if net != "RESET":
            self.vias.setdefault(net, []).append(x)
        self.drop(x, y, target)
        self.d.cut(2, x, target)

    def tail_stack(self, x):
        d = self.d
        d.rect(2, x - 0.13, self.tail_y - 0.28, x + 0.13, self.tail_y + 0.28)
        d.cut(2, x, self.tail_y)
        self.tails.append(x)

    def device(self, row, w, l, ng, x, gate, strips, outward=-1):
        """Places a device with its activ's inner edge at x; returns the next free x outward."""
        d = self.d
        h = w / ng
        y = row.edge if row.near == "bottom" else row.edge - h
        mos = Mos(d, row.kind, w, l, ng, x, y, mirror=outward < 0)
        self.spans.append((row, mos.left, mos.right))
        far = "top" if row.near == "bottom" else "bottom"
        reach = x + outward * (mos.width + 0.45)
        middle = mos.gate(far, reach=reach)
        self.gates[gate] = (reach, middle)
        if gate not in ("INP", "INN"):
            d.cut(1, reach, middle)
            self.connect(row, gate, reach, middle)
        for k, net in enumerate(strips):
            if net == "TAIL":
                self.tail_stack(mos.tap(k, self.tail_y))
                continue
            if net == row.rail[0]:
                pad = mos.top - 0.2 if far == "top" else mos.y + 0.2
            elif far == "top":
                pad = min(mos.y + 0.2, mos.top - 0.175)
            else:
                pad = max(mos.top - 0.2, mos.y + 0.175)
            self.connect(row, net, mos.tap(k, pad), pad)
        return reach + outward * 0.55


def latch():
    d = Drawing("dt_latch")
    half = Drawing("dt_latch_half")
    p_edge = max(TRACKS.values()) + 0.75
    tail_y = p_edge + 0.45
    p_tallest = max(LATCH_INPUT_W / LATCH_INPUT_NG, LATCH_TAIL_W / 2, CROSS_P_W / CROSS_P_NG, INVERTER_P_W,
                    SR_P_W, OUTPUT_P_W, *BUFFER_P_W, CROSS_N_W / CROSS_N_NG)
    reset_y = p_edge + p_tallest + 0.515 + 0.5
    rail_y = reset_y + 1.0
    vdd_ring, vss_ring = rail_y + 1.0, rail_y + 1.8
    left_p = Row("pmos", p_edge, "bottom", ("VDD", rail_y), reset_y)
    left_n = Row("nmos", -p_edge, "top", ("VSS", -rail_y), -reset_y)
    right_p = Row("pmos", -p_edge, "top", ("VDD", -rail_y), -reset_y)
    right_n = Row("nmos", p_edge, "bottom", ("VSS", rail_y), reset_y)

    # HALF CORE, the A side
    a = Rows(half, {A_SIDE[role]: y for role, y in TRACKS.items()}, tail_y)
    n = A_SIDE
    x = -0.5
    x = a.device(left_p, LATCH_TAIL_W / 2, LATCH_TAIL_L, 1, x, "RESET", ["TAIL", "VDD"])
    x = a.device(left_p, LATCH_INPUT_W, LATCH_INPUT_L, LATCH_INPUT_NG, x, n["in"],
                 ["TAIL", n["x"]] * (LATCH_INPUT_NG // 2) + ["TAIL"])
    x = a.device(left_n, RESET_W, LATCH_L, 1, x, "RESET", [n["x"], "VSS"])
    x = a.device(left_p, CROSS_P_W, CROSS_P_L, CROSS_P_NG, x, n["other"], [n["x"], n["o"], n["x"]])
    x = a.device(left_n, RESET_W, LATCH_L, 1, x, "RESET", [n["o"], "VSS"])
    x = a.device(left_n, CROSS_N_W, CROSS_N_L, CROSS_N_NG, x, n["other"], ["VSS", n["o"], "VSS"])
    x = a.device(left_p, INVERTER_P_W, LATCH_L, 1, x, n["o"], [n["r"], "VDD"])
    x = a.device(left_n, INVERTER_N_W, LATCH_L, 1, x, n["o"], [n["r"], "VSS"])
    # A grounded Metal2 wall keeps the inverters' OA gate off the SR latch's QB drains.
    wall = x - 0.05
    a.drop(wall, -rail_y, p_edge - 0.3)
    x = wall - 0.6
    x = a.device(left_p, SR_P_W, LATCH_L, 1, x, n["r"], [n["sr"], "VDD"])
    x = a.device(left_n, SR_N_W, LATCH_L, 1, x, n["r"], [n["sr"], n["mid"]])
    x = a.device(left_p, SR_P_W, LATCH_L, 1, x, n["sr_other"], [n["sr"], "VDD"])
    core_end = a.device(left_n, SR_N_W, LATCH_L, 1, x, n["sr_other"], [n["mid"], "VSS"])
    outer = {role: max(map(abs, a.vias[n[role]])) for role in TRACKS}
    for role, y in TRACKS.items():
        inner = 0.0 if role in CROSSING else min(map(abs, a.vias[n[role]]))
        half.hwire(3, y, -outer[role], -inner)
    # Where RB has no track, a grounded piece keeps XA and OA off QB.
    rb_inner = -min(map(abs, a.vias[n["r"]])) + 0.6
    half.hwire(3, TRACKS["r"], -0.6, rb_inner)
    half.cut(2, -1.1, TRACKS["r"])
    a.drop(-1.1, TRACKS["r"], -rail_y)
    shield_x = -max(outer.values()) - 0.6
    half.hwire(3, SHIELD_Y, shield_x, -0.45)
    half.cut(2, shield_x, SHIELD_Y)
    a.drop(shield_x, SHIELD_Y, -rail_y)
    # TAIL joins the turned half on Metal4 down the axis.
    half.hwire(3, tail_y, min(a.tails), 0.0)
    half.cut(3, 0.0, tail_y)
    half.vwire(4, 0.0, 0.0, tail_y)

    # CLOCK BUFFER at the A end and OUTPUT INVERTER at the B end, outside the turned copy
    top = Rows(d, BUFFER_TRACKS)
    x = core_end - 1.5
    for stage, (into, out) in enumerate((("CLK", "CLKN"), ("CLKN", "CLKD"), ("CLKD", "RESET"))):
        x = top.device(left_p, BUFFER_P_W[stage], LATCH_L, 1, x, into, [out, "VDD"])
        x = top.device(left_n, BUFFER_N_W[stage], LATCH_L, 1, x, into, [out, "VSS"])
    out = Rows(d, OUTPUT_TRACKS)
    x = out.device(right_p, OUTPUT_P_W, LATCH_L, 1, -core_end + 1.5, "QB", ["DEC", "VDD"], outward=1)
    out.device(right_n, OUTPUT_N_W, LATCH_L, 1, x, "QB", ["DEC", "VSS"], outward=1)
    for rows, side in ((top, -1), (out, 1)):
        for net, xs in rows.vias.items():
            # The right end meets the turned copies of the left half's tracks. QB carries on along
            # its own; the other nets start clear of the core's.
            role = next(r for r, y in TRACKS.items() if y == -side * rows.tracks[net])
            start = outer[role] if net == "QB" else min(map(abs, xs))
            if net != "QB" and start < outer[role] + 0.6:
                raise SystemExit(f"{net} overlaps the core's {role} track")
            d.hwire(3, rows.tracks[net], side * start, side * max(map(abs, xs)))
    d.label(3, "CLK", -max(map(abs, top.vias["CLK"])), BUFFER_TRACKS["CLK"])
    d.label(3, "DEC", max(out.vias["DEC"]), OUTPUT_TRACKS["DEC"])

    # RESET LOOP, RAILS AND RINGS, drawn in the half so that the turned copy completes them
    reach = max(max(abs(left), abs(right)) for rows in (a, top, out) for _, left, right in rows.spans) + 1.2
    for y in (reset_y, -reset_y):
        half.hwire(3, y, -reach, 0.0)
    half.vwire(3, -reach, -reset_y, reset_y)
    rail_end = reach + 0.5
    p_inner = max(right for row, _, right in a.spans if row is left_p)
    half.rect("nwell", -rail_end, p_edge - 0.31, p_inner + 0.31, rail_y + 0.74)
    for kind, y in (("ntap1", rail_y), ("ptap1", -rail_y)):
        well_tap(half, kind, -rail_end, y - 0.5, rail_end - 1.0, 1.0)
        x = -rail_end + 1.0
        while x < -1.9:
            half.cut(1, x, y)
            x += 2.0
        half.hwire(2, y, -rail_end, -1.0)
    for ring, rail, x in ((vdd_ring, rail_y, rail_end + 1.0), (vss_ring, -rail_y, rail_end + 1.8)):
        for y in (ring, -ring):
            half.hwire(2, y, -x, 0.0)
            half.cut(2, -x, y)
        half.vwire(3, -x, -ring, ring)
        tie = -rail_end + (0.5 if rail > 0 else 1.5)
        half.vwire(3, tie, rail, ring if rail > 0 else -ring)
        half.cut(2, tie, rail)
        half.cut(2, tie, ring if rail > 0 else -ring)
    d.label(2, "VDD", 0.0, vdd_ring)
    d.label(2, "VSS", 0.0, vss_ring)

    # PLACE BOTH HALVES, and label the input pair's gates in the top cell
    d.place(half.cell, 0.0, 0.0)
    d.place(half.cell, 0.0, 0.0, rotation=math.pi)
    d.subcells.update(half.subcells)
    gate_x, gate_y = a.gates["INP"]
    d.label(1, "INP", gate_x, gate_y)
    d.label(1, "INN", -gate_x, -gate_y)
    return d.write()


if __name__ == "__main__":
    for build in (preamp, latch):
        box = build()
        (x0, y0), (x1, y1) = box
        print(f"{build.__name__}: {x1 - x0:.2f} x {y1 - y0:.2f} um")

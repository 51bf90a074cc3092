#!/usr/bin/env python3
from common import Drawing, Mos, pcell, well_tap

TRACK = 0.7
GAP = 0.8                                      # activ to activ in a row
WELL_GAP = 2.5                                 # activ to activ across wells on different nets (NW.b1)
TRUNK_PITCH = 0.8
PORTS = ("VDD", "VSS", "NBIAS", "NCAS", "PBIAS", "VG", "VCM", "EN")
XR1_L = 104.78                                 # five in parallel equal the 2u/82.3u bar of the schematic before


class Part:
    """A PCell of a row, with the net of every source and drain strip from left to right."""

    def __init__(self, kind, w, l, ng, strips, gate):
        if len(strips) != ng + 1:
            raise ValueError(f"{ng} fingers need {ng + 1} strips")
        self.kind, self.w, self.l, self.ng, self.strips, self.gate = kind, w, l, ng, strips, gate
        self.narrow = w / ng < 0.3
        self.width = l + 0.74 if self.narrow else ng * (l + 0.38) + 0.30
        self.height = 0.3 if self.narrow else w / ng

    def draw(self, d, x, y):
        return (NarrowMos if self.narrow else Mos)(d, self.kind, self.w, self.l, self.ng, x, y)


class NarrowMos(Mos):
    """A single finger under 0.3 um, whose PCell widens the activ to 0.3 um at the contacts."""

    def __init__(self, drawing, kind, w, l, ng, x, y):
        super().__init__(drawing, kind, w, l, ng, x, y)
        self.pitch, self.width, self.top = l + 0.44, l + 0.74, y + 0.15 + w / 2

    def finger(self, k):
        return self.x + 0.37 + self.l / 2 + k * self.pitch


class Tap:
    def __init__(self, kind, height, net=None):
        self.kind, self.net = kind, net or ("VDD" if kind == "ntap1" else "VSS")
        self.width, self.height, self.gate, self.strips = (1.0 if kind == "ntap1" else 0.5), max(height, 1.0), None, []


class Well:
    """Ends one nwell of a pMOS row and starts the next, for devices whose bodies sit on other nets."""

    height = 0.0


def stub(d, x, y0, y1, width=0.16):
    d.rect(1, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))
    d.rect(1, x - 0.13, y1 - 0.2, x + 0.13, y1 + 0.2)
    d.cut(1, x, y1)


class Block:
    """Rows of PCells from x = left upwards, each with a channel of Metal2 tracks under it for its
    sources and drains and one over it for its gates; nets that leave a channel run on Metal3 trunks
    left of the rows."""

    def __init__(self, d, left, bottom):
        self.d, self.left, self.y = d, left, bottom
        self.points = {}                       # net: [(x, y)] where a track meets its trunk
        self.pending = {}                      # (channel, group, net): [x]
        self.track_y = {}
        self.channel = 0
        self.previous_gates = []
        self.gate_stubs = []

    def row(self, kind, parts):
        d = self.d
        gates = self.previous_gates
        strips = []
        for part in parts:
            if isinstance(part, Well):
                continue
            for net in ([part.net] if isinstance(part, Tap) else part.strips):
                if net is not None and net not in strips:
                    strips.append(net)
        self._channel(gates, strips)
        y = self.y
        height = max(part.height for part in parts)
        x = self.left
        wells = [x]
        placed = []
        for part in parts:
            if isinstance(part, Well):
                wells += [x - GAP, x - GAP + WELL_GAP]
                x = wells[-1]
            elif isinstance(part, Tap):
                box = well_tap(d, part.kind, x, y, part.width, height)
                centre = (box[0] + box[2]) / 2
                stub(d, centre, box[1] + 0.1, self.track_y[self.channel, "strip", part.net])
                self._use("strip", part.net, centre)
            else:
                mos = part.draw(d, x, y)
                placed.append((part, mos))
                for k, net in enumerate(part.strips):
                    if net is None:
                        continue
                    stub(d, mos.strip(k), y + 0.1, self.track_y[self.channel, "strip", net])
                    self._use("strip", net, mos.strip(k))
            if not isinstance(part, Well):
                x += part.width + GAP
        wells.append(x - GAP)
        if kind == "pmos":
            for left, right in zip(wells[::2], wells[1::2]):
                d.rect("nwell", left - 0.31, y - 0.31, right + 0.31, y + height + 0.31)
        self.gate_stubs = []
        for part, mos in placed:
            middle = mos.gate("top")
            self.gate_stubs.append((part.gate, mos.finger(part.ng // 2), middle))
        self.previous_gates = []
        for net, _, _ in self.gate_stubs:
            if net not in self.previous_gates:
                self.previous_gates.append(net)
        self.y = y + height + 0.82
        self.channel += 1

    def _use(self, group, net, x):
        self.pending.setdefault((self.channel, group, net), []).append(x)

    def _channel(self, gates, strips):
        y = self.y + 0.5
        for group, nets in (("gate", gates), ("strip", strips)):
            for net in nets:
                self.track_y[self.channel, group, net] = y
                y += TRACK
        if self.channel > 0:
            for net, x, middle in self.gate_stubs:
                target = self.track_y[self.channel, "gate", net]
                self.d.rect(1, x - 0.155, middle, x + 0.155, target + 0.2)
                self.d.cut(1, x, target)
                self._use("gate", net, x)
        self.y = y - TRACK + 0.6

    def finish(self):
        """Closes the last gate channel."""
        self._channel(self.previous_gates, [])

    def route(self, trunk_x):
        """Draws every track, out to the net's trunk where it has one."""
        d = self.d
        for key, xs in self.pending.items():
            net = key[2]
            y = self.track_y[key]
            low, high = min(xs), max(xs)
            if net in trunk_x:
                low = min(low, trunk_x[net])
                d.cut(2, trunk_x[net], y)
                self.points.setdefault(net, []).append(y)
            middle = (low + high) / 2
            d.hwire(2, y, min(low, middle - 0.3), max(high, middle + 0.3))

    def nets(self):
        count = {}
        for _, _, net in self.pending:
            count[net] = count.get(net, 0) + 1
        return count


def nmos(w, l, ng, strips, gate):
    return Part("nmos", w, l, ng, strips, gate)


def pmos(w, l, ng, strips, gate):
    return Part("pmos", w, l, ng, strips, gate)


def alternate(first, second, ng):
    return [first if k % 2 == 0 else second for k in range(ng + 1)]


def stack(gate, drain, name):
    """dt_bias_stack: five 1.6u/10u devices in series, in two diffusions with a substrate tap between."""
    return [nmos(4.8, 10.0, 3, ["VSS", None, None, name], gate), Tap("ptap1", 1.6),
            nmos(3.2, 10.0, 2, [name, None, drain], gate)]


# RESISTORS
class Bar:
    """An rppd standing upright, from its bottom head's net to its top head's net."""

    def __init__(self, w, l, bottom, top):
        self.w, self.l, self.bottom, self.top = w, l, bottom, top


def bank(d, bars, right, bottom, trunks):
    """Bars side by side, ending at x = right; each end net on a Metal2 bus of its own, and buses of
    trunk nets on Metal4 from x = right + 1; returns {net: [y]} of those links."""
    pitch_gap = 1.0
    width = sum(bar.w for bar in bars) + pitch_gap * (len(bars) - 1)
    x = right - width
    heads = {"bottom": {}, "top": {}}
    tallest = max(bar.l for bar in bars)
    for bar in bars:
        d.place(pcell("rppd", w=bar.w, l=bar.l, b=0), x, bottom)
        centre = x + bar.w / 2
        heads["bottom"].setdefault(bar.bottom, []).append((centre, bottom - 0.28))
        heads["top"].setdefault(bar.top, []).append((centre, bottom + bar.l + 0.28))
        if bar.bottom == bar.top:
            d.rect(1, centre - 0.15, bottom - 0.28, centre + 0.15, bottom + bar.l + 0.28)
        x += bar.w + pitch_gap
    links = {}
    for end, sign, edge in (("bottom", -1, bottom - 0.28), ("top", 1, bottom + tallest + 0.28)):
        for level, (net, points) in enumerate(sorted(heads[end].items())):
            y = edge + sign * (0.9 + level * TRACK)
            for cx, cy in points:
                stub(d, cx, cy, y, width=0.3)
            leaves = net in trunks
            low = min(cx for cx, _ in points)
            high = right + 1.0 if leaves else max(max(cx for cx, _ in points), low + 0.6)
            d.hwire(2, y, low, high)
            if leaves:
                d.stack(right + 1.0, y, 2, 4)
                links.setdefault(net, []).append(y)
    return links


# CAPACITORS
def capacitor(d, side, x, y, top, bottom, order):
    """A cmim with its lower left at (x, y); both plates leave on Metal4 at its left edge, at heights
    set by its order in a row of capacitors so that no two links meet. Returns the link heights."""
    d.place(pcell("cmim", w=float(side), l=float(side)), x, y)
    escape = x - 2.5
    top_y, bottom_y = y + side - 2.0 - 2.5 * order, y + 2.0 + 2.5 * order
    d.rect(6, escape - 0.9, top_y - 0.9, x + 1.5, top_y + 0.9)
    d.stack(escape, top_y, 4, 6)
    d.rect(5, escape - 0.4, bottom_y - 0.4, x, bottom_y + 0.4)
    d.stack(escape, bottom_y, 4, 5)
    d.rect(4, escape - 0.2, bottom_y - 0.2, escape + 0.2, bottom_y + 0.2)
    return {top: top_y, bottom: bottom_y}, escape


def draw():
    d = Drawing("dt_bias")
    block = Block(d, 0.0, 0.0)
    p = lambda height: Tap("ntap1", height)
    n = lambda height: Tap("ptap1", height)
    dummy_core = nmos(10.0, 2.0, 1, ["VSS", "VSS"], "VSS")
    core = lambda: nmos(80.0, 2.0, 8, alternate("NDEG", "M2D", 8), "NG")

    # STACKS
    stacks = [("NBIAS", "NBIAS")] * 7 + [("NBIAS", "KD"), ("NR", "NR"), ("NBIAS", "PBIAS")]
    for first in range(0, len(stacks), 2):
        parts = [n(1.6)]
        for k in (first, first + 1):
            parts += stack(*stacks[k], f"K{k}") + [n(1.6)]
        block.row("nmos", parts)

    # CORE, XM1 in the middle of XM2 in every row, with one finger of XMY at alternate ends
    for row in range(4):
        middle = ["VY"] + alternate("VSS", "NG", 4) if row % 2 == 0 else alternate("VSS", "NG", 4) + ["VY"]
        block.row("nmos", [n(10), dummy_core, core(), n(10), core(), n(10), nmos(50.0, 2.0, 5, middle, "NG"),
                           n(10), core(), n(10), core(), dummy_core, n(10)])

    # XR, THE FOLLOWER COPY
    for _ in range(2):
        parts = [n(10)]
        for _ in range(3):
            parts += [nmos(220.0, 1.0, 22, alternate("NBIAS", "VGEN", 22), "VGEN"), n(10)]
        block.row("nmos", parts)

    # NMOS CASCODES, START-UP AND POWER-DOWN
    switch = lambda drain, gate: nmos(1.0, 0.5, 1, [drain, "VSS"], gate)
    block.row("nmos", [n(10), nmos(16.0, 10.0, 2, ["PC", "M2D", "PC"], "NGC"), n(10),
                       nmos(1.8, 10.0, 1, ["NGC", "NG"], "NGC"), nmos(20.0, 2.0, 2, ["PL", "KD", "PL"], "VGEN"),
                       nmos(20.0, 1.0, 2, ["NCAS", "RD", "NCAS"], "NCAS"), n(10),
                       nmos(0.3, 20.0, 1, ["ST", "VSS"], "NBIAS"), n(10),
                       nmos(0.5, 1.0, 1, ["STD", "NG"], "ST"), nmos(1.0, 0.5, 1, ["PC", "STD"], "ENI"),
                       switch("NG", "ENB"), switch("NBIAS", "ENB"), switch("VG", "ENB"), switch("NCAS", "ENB"),
                       nmos(0.3, 0.13, 1, ["ENB", "VSS"], "EN"), nmos(0.3, 0.13, 1, ["ENI", "VSS"], "ENB"), n(10)])

    # PC MIRRORS AT L = 2, PBIAS, THE NCAS MIRROR AND THE VG BUFFER
    # XPD and XP5 alternate by finger pairs in one diffusion. XMR sits between the halves of XMP,
    # and each of the three has a well of its own on its source, with taps at mirrored places.
    half = lambda w, drain: pmos(w, 2.0, 2, [drain, "VDD", drain], "PC")
    pair = ["PL", "VDD", "NCAS", "VDD"] * 3 + ["PL"]
    block.row("pmos", [p(8), half(2.0, "P2"), half(4.0, "PC"), pmos(2.0, 2.0, 1, ["VCM", "VDD"], "PC"),
                       half(4.0, "PC"), half(2.0, "P2"), p(8), pmos(1.9, 4.0, 1, ["PBIAS", "VDD"], "PBIAS"), p(8),
                       pmos(96.0, 2.0, 12, pair, "PL"), p(8), Well(),
                       Tap("ntap1", 8, "VG"), pmos(64.0, 1.0, 8, alternate("VSS", "VG", 8), "VY"), Well(),
                       Tap("ntap1", 8, "VGEN"), pmos(32.0, 1.0, 4, alternate("VY", "VGEN", 4), "VY"),
                       Tap("ntap1", 8, "VGEN"), Well(),
                       pmos(64.0, 1.0, 8, alternate("VSS", "VG", 8), "VY"), Tap("ntap1", 8, "VG")])

    # PC MIRRORS AT L = 10, mirrored about the middle, START-UP AND POWER-DOWN
    long = [pmos(8.9, 10.0, 1, ["P3", "VDD"], "PC"), pmos(12.9, 10.0, 1, ["P6", "VDD"], "PC"),
            pmos(10.3, 10.0, 1, ["P8", "VDD"], "PC")]
    pull = lambda drain: pmos(1.0, 0.5, 1, [drain, "VDD"], "ENI")
    block.row("pmos", [p(10)] + long + [p(10)] + long[::-1] + [p(10), pmos(0.3, 20.0, 1, ["ST", "VDD"], "NCAS"), p(10),
                       pmos(0.6, 0.13, 1, ["ENB", "VDD"], "EN"), pmos(0.6, 0.13, 1, ["ENI", "VDD"], "ENB"),
                       pull("PC"), pull("PBIAS"), p(10)])

    # PMOS CASCODES
    cascode = lambda w, ng, low, high: pmos(w, 1.0, ng, alternate(low, high, ng), "PCG")
    block.row("pmos", [p(8), cascode(104.0, 13, "P2", "NGC"), p(8), cascode(80.0, 10, "P3", "NBIAS"), p(8),
                       cascode(96.0, 12, "P6", "VGEN"), p(8), cascode(96.0, 12, "P8", "VG"), p(8)])
    block.finish()

    # CAPACITORS over the rows, on Metal4 to the trunks
    links = {}
    escapes = []
    for row_y, row in ((2.0, ((58, "VSS", "VGEN"), (58, "VSS", "VGEN"))),
                       (66.0, ((37, "VDD", "PCG"), (26, "VSS", "VGEN"), (30, "VSS", "VCM"))),
                       (109.0, ((30, "VSS", "VCM"),))):
        x = 4.0
        for order, (side, plate_top, plate_bottom) in enumerate(row):
            heights, escape = capacitor(d, side, x, row_y, plate_top, plate_bottom, order)
            x += side + 6.0
            for net, y_link in heights.items():
                links.setdefault(net, []).append(y_link)
                escapes.append((net, escape, y_link))

    # RESISTORS left of the trunks
    count = block.nets()
    trunks = {net for net in count if count[net] > 1 or net in PORTS} | set(links)
    # XR1's five segments alternate with the VCM string, so VCM is a ratio of matched bars.
    string = ["VCM", "V1", "V2", "V3", "V4", "VSS"]
    bars = [Bar(0.5, 105.0, "VSS", "VSS")]
    for k in range(5):
        bars.append(Bar(0.5, XR1_L, "VSS", "NDEG"))
        bars.append(Bar(0.5, 105.0, *((string[k + 1], string[k]) if k % 2 == 0 else (string[k], string[k + 1]))))
    bars += [Bar(0.5, 105.0, "VSS", "VSS"), Bar(0.5, 97.0, "PC_PCG", "PC"), Bar(0.5, 97.0, "PC_PCG", "PCG")]
    bars += [Bar(0.5, 90.67, "RD_NR1", "RD"), Bar(0.5, 90.67, "RD_NR1", "RD_NR2"), Bar(0.5, 90.67, "NR", "RD_NR2")]
    bars += [Bar(0.5, 105.0, "VSS", "VSS")]
    trunks |= {net for bar in bars for net in (bar.top, bar.bottom) if net in count}
    trunk_x = {net: block.left - 1.5 - k * TRUNK_PITCH for k, net in enumerate(sorted(trunks))}
    right = min(trunk_x.values()) - 2.0
    bank_links = bank(d, bars, right, 20.0, trunks)

    # TRUNKS
    block.route(trunk_x)
    for net, x_escape, y in escapes:
        d.hwire(4, y, trunk_x[net], x_escape)
        d.cut(3, trunk_x[net], y)
        block.points.setdefault(net, []).append(y)
    for net, ys in bank_links.items():
        for y in ys:
            d.hwire(4, y, right + 1.0, trunk_x[net])
            d.cut(3, trunk_x[net], y)
            block.points.setdefault(net, []).append(y)
    for net, ys in block.points.items():
        d.vwire(3, trunk_x[net], min(ys), max(max(ys), min(ys) + 0.6))
        if net in PORTS:
            d.label(3, net, trunk_x[net], max(ys))
    return d.write()


if __name__ == "__main__":
    (x0, y0), (x1, y1) = draw()
    print(f"dt_bias: {x1 - x0:.2f} x {y1 - y0:.2f} um")

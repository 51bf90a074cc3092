#!/usr/bin/env python3
from common import Drawing, Mos, well_tap

# SIZES (cells/dt_sensor.spice)
UNITS, STAGES = 9, 12
SINK_W, SINK_L = 3.6, 10.0
SWITCH_W, SWITCH_L = 2.0, 0.2
INVERTER_N_W, INVERTER_P_W, INVERTER_L = 0.3, 0.6, 0.13
FOLLOWER_W, FOLLOWER_L, FOLLOWER_NG = 1320.0, 1.0, 132
CASCODE_NG = 66                                # 660u, fingers as wide as the follower's
FINGER_W = FOLLOWER_W / FOLLOWER_NG
PAIR = 2                                       # fingers of one drawn follower or cascode device
PER_ROW = 22                                   # follower and cascode devices in a row

# GRID
GAP = 2.5                                      # activ to activ between columns, a substrate strip in the middle
PITCH_X = SINK_L + 0.68 + GAP
TRACK = 0.7
NBIAS_Y = 1.0                                  # above a row's activ
FIRST_JOIN_Y = 1.7
NBIAS_X = -3.0
GROUPS = ((0, 4, 8), (1, 5, 6), (2, 3, 7))


def arrangement():
    """Unit of every grid place, rows from the bottom."""
    grid = [[(column - row) % UNITS for column in range(UNITS)] for row in range(UNITS)]
    for shift in range(STAGES - UNITS):
        row = [0] * UNITS
        for group, columns in enumerate(GROUPS):
            for member in range(3):
                row[columns[(member + shift) % 3]] = 3 * group + member
        grid.append(row)
    return grid


def column_x(column):
    return (column + 1) * PITCH_X


def pack(spans):
    """Left-edge track assignment; returns the track of every span."""
    ends, tracks = [], {}
    for key, (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
        for track, end in enumerate(ends):
            if low > end + 1.0:
                ends[track] = high
                break
        else:
            track = len(ends)
            ends.append(high)
        tracks[key] = track
    return tracks


def stub(d, x, y0, y1):
    """Metal1 from a strip at y0 to a via pad on the track at y1."""
    d.rect(1, x - 0.08, y0, x + 0.08, y1)
    d.rect(1, x - 0.13, y1 - 0.2, x + 0.13, y1 + 0.2)
    d.cut(1, x, y1)


def drop(d, x, y0, y1):
    """Metal2 from a via at y0 to a via at y1."""
    d.rect(2, x - 0.13, min(y0, y1) - 0.15, x + 0.13, max(y0, y1) + 0.15)


def tie_dummy(d, mos, left, right):
    """Gate, source and drain of a dummy to one Metal1 bar over its top, reaching the strips at left and right."""
    mos.gate("top")
    for k in range(2):
        d.rect(1, mos.strip(k) - 0.08, mos.top - 0.05, mos.strip(k) + 0.08, mos.top + 0.3)
    d.rect(1, left - 0.08, mos.top + 0.205, right + 0.08, mos.top + 0.515)


# SINK ARRAY
def sink_array(d, grid, placed):
    column_of = [{unit: column for column, unit in enumerate(row)} for row in grid]
    drain = lambda column: column_x(column) + SINK_L + 0.53
    source = lambda column: column_x(column) + 0.15
    channels = []
    for row in range(STAGES - 1):
        spans = {}
        for unit in range(UNITS):
            a, b = drain(column_of[row][unit]), source(column_of[row + 1][unit])
            spans[unit] = (min(a, b), max(a, b))
        channels.append(pack(spans))
    tracks = max(max(channel.values()) for channel in channels) + 1
    pitch_y = SINK_W + FIRST_JOIN_Y + (tracks - 1) * TRACK + 0.6
    row_y = lambda row: (row + 1) * pitch_y

    # DEVICES, a ring of dummies round the grid
    devices = {}
    for row in range(-1, STAGES + 1):
        for column in range(-1, UNITS + 1):
            devices[row, column] = Mos(d, "nmos", SINK_W, SINK_L, 1, column_x(column), row_y(row))
    strip_x = [column_x(column) - GAP / 2 for column in range(-1, UNITS + 2)]
    for (row, column), mos in devices.items():
        if row in (-1, STAGES) or column in (-1, UNITS):
            tie_dummy(d, mos, strip_x[column + 1], strip_x[column + 2])
        else:
            unit = grid[row][column]
            placed.append({"unit": unit, "stage": row, "row": row, "column": column,
                           "x": mos.x + (SINK_L + 0.68) / 2, "y": mos.y + SINK_W / 2})
    for row in (-1, STAGES):
        top = row_y(row) + SINK_W
        d.rect(1, strip_x[0] - 0.08, top + 0.205, strip_x[-1] + 0.08, top + 0.515)

    # SUBSTRATE STRIPS between the columns
    bottom, top = row_y(-1) - 0.6, row_y(STAGES) + SINK_W + 0.6
    for x in strip_x:
        well_tap(d, "ptap1", x - 0.25, bottom, 0.5, top - bottom)

    # GATES, on one NBIAS track above every row
    for row in range(STAGES):
        y = row_y(row) + SINK_W + NBIAS_Y
        for column in range(UNITS):
            mos = devices[row, column]
            middle = mos.gate("top")
            x = mos.finger(0)
            d.rect(1, x - 0.155, middle, x + 0.155, y + 0.2)
            d.cut(1, x, y)
        d.hwire(2, y, NBIAS_X, devices[row, UNITS - 1].finger(0))
        d.cut(2, NBIAS_X, y)
    d.vwire(3, NBIAS_X, row_y(0) + SINK_W + NBIAS_Y, row_y(STAGES - 1) + SINK_W + NBIAS_Y)
    d.label(3, "NBIAS", NBIAS_X, row_y(0) + SINK_W + NBIAS_Y)

    # SERIES JOINS, drain of stage n up and source of stage n + 1 down to one track of the channel
    for row, channel in enumerate(channels):
        top, next_bottom = row_y(row) + SINK_W, row_y(row + 1)
        for unit, track in channel.items():
            y = top + FIRST_JOIN_Y + track * TRACK
            a, b = drain(column_of[row][unit]), source(column_of[row + 1][unit])
            stub(d, a, top - 0.1, y)
            stub(d, b, next_bottom + 0.1, y)
            d.hwire(2, y, a, b)

    # FIRST STAGE SOURCES down to the dummy bar
    for column in range(UNITS):
        x = source(column)
        d.rect(1, x - 0.08, row_y(-1) + SINK_W + 0.3, x + 0.08, row_y(0) + 0.1)

    # SINKS, from the last stage's drain up on Metal2
    top = row_y(STAGES - 1) + SINK_W
    sinks = []
    for column in range(UNITS):
        x = drain(column)
        stub(d, x, top - 0.1, top + FIRST_JOIN_Y)
        sinks.append((x, top + FIRST_JOIN_Y))
    return {"sinks": sinks, "top": row_y(STAGES) + SINK_W + 0.515, "bottom": bottom, "strips": strip_x,
            "vss_y": row_y(-1) + SINK_W + 0.36}


# STEERING
def steering(d, grid, array):
    base = array["top"] + 1.0
    bus = {"VS": base + 0.5, "DUMP": base + 1.2}
    rail = base + 1.8                           # substrate strip, 0.5 high
    n_y = rail + 1.1
    selp_y, seln_y = n_y + 3.0, n_y + 3.7
    p_y = n_y + 4.8
    tap_y = p_y + INVERTER_P_W + 0.6
    left, right = array["strips"][0], array["strips"][-1]
    well_tap(d, "ptap1", left - 0.25, rail, right - left + 0.5, 0.5)
    d.rect(1, left - 0.08, rail + 0.1, right + 0.08, rail + 0.4)
    for x in (left, right):
        d.rect(1, x - 0.08, array["top"] - 0.3, x + 0.08, rail + 0.4)
    ntap = well_tap(d, "ntap1", left, tap_y, right - left, 1.0)
    d.rect("nwell", left - 0.31, p_y - 0.31, right + 0.31, tap_y + 1.31)
    sel_top = tap_y + 1.6

    for column in range(UNITS):
        x0 = column_x(column)
        unit = grid[STAGES - 1][column]
        sink_x, sink_y = array["sinks"][column]

        # XV and XD share SINK, each finger with its own gate
        switch = Mos(d, "nmos", 2 * SWITCH_W, SWITCH_L, 2, sink_x - 0.73, n_y)
        for k, net in enumerate(("VS", "SINK", "DUMP")):
            x = switch.tap(k, n_y + (1.0 if net == "SINK" else 0.5))
            if net == "SINK":
                drop(d, x, sink_y, n_y + 1.0)
            else:
                drop(d, x, bus[net], n_y + 0.5)
                d.cut(2, x, bus[net])
        for k, y in ((0, selp_y), (1, seln_y)):
            x = switch.finger(k)
            d.rect("poly", x - 0.15, switch.top + 0.18, x + 0.15, switch.top + 0.52)
            d.rect("cont", x - 0.08, switch.top + 0.28, x + 0.08, switch.top + 0.44)
            d.rect(1, x - 0.155, switch.top + 0.205, x + 0.155, y + 0.2)
            d.cut(1, x, y)
        d.cut(2, switch.finger(1), seln_y)
        d.rect(2, switch.finger(1) - 0.2, seln_y - 0.2, switch.finger(1) + 0.2, seln_y + 0.2)

        # SELECT INVERTERS, nMOS under pMOS with joined gates
        inverters = []
        for x in (x0 + 2.0, x0 + 5.0):
            n = Mos(d, "nmos", INVERTER_N_W, INVERTER_L, 1, x, n_y)
            p = Mos(d, "pmos", INVERTER_P_W, INVERTER_L, 1, x, p_y)
            gate_x = x - 0.45
            low, high = n.gate("top", reach=gate_x), p.gate("bottom", reach=gate_x)
            d.vwire(1, gate_x, low, high)
            out_x = n.tap(1, n_y + 0.125)
            p.tap(1, p_y + 0.4)
            drop(d, out_x, n_y + 0.125, p_y + 0.4)
            d.rect(1, n.strip(0) - 0.08, rail + 0.2, n.strip(0) + 0.08, n_y + 0.1)
            d.rect(1, p.strip(0) - 0.08, p_y + 0.5, p.strip(0) + 0.08, ntap[1] + 0.1)
            inverters.append((gate_x, out_x))
        (sel_x, seln_x), (gate_x, selp_x) = inverters

        d.cut(1, sel_x, (n_y + p_y) / 2)
        drop(d, sel_x, (n_y + p_y) / 2, sel_top)
        d.label(2, f"SEL{unit}", sel_x, sel_top)
        d.stack(gate_x, seln_y, 1, 3)
        d.cut(2, seln_x, seln_y)
        d.hwire(3, seln_y, seln_x, switch.finger(1))
        d.hwire(2, selp_y, selp_x, switch.finger(0))
    return {"bus": bus, "ntap": ntap, "rail": rail + 0.25, "top": sel_top}


# FOLLOWERS
# MSF and its dump copy alternate device by device, two fingers each, and so do the cascodes. Every
# row starts with the other copy, so the copies share each row and column.
FOLLOWER_TRACKS = {"VS": 1.0, "DUMP": 2.5, "MD": 7.5, "DD": 9.0}
CASCODE_TRACKS = {"MD": 1.0, "DD": 2.5, "VDD": 8.5}
TRUNKS = ("VG", "NCAS", "MD", "DD", "DUMP", "VS", "VDD")


def followers(d, array, steer):
    trunk_x = {net: column_x(UNITS + 1) + 0.5 + k * 0.8 for k, net in enumerate(TRUNKS)}
    x0 = max(trunk_x.values()) + 1.5
    pitch = PAIR * (FOLLOWER_L + 0.38) + 0.3 + 0.5
    row_pitch = FINGER_W + 2.6
    first = array["bottom"] + 1.6
    kinds = ["cascode"] * (2 * CASCODE_NG // PAIR // PER_ROW) + ["follower"] * (2 * FOLLOWER_NG // PAIR // PER_ROW)
    reach = {net: [] for net in TRUNKS}
    strip_end = array["strips"][-1]
    for row, kind in enumerate(kinds):
        y = first + row * row_pitch
        tracks = FOLLOWER_TRACKS if kind == "follower" else CASCODE_TRACKS
        copies = (("VS", "MD"), ("DUMP", "DD")) if kind == "follower" else (("MD", "VDD"), ("DD", "VDD"))
        last = None
        for i in range(PER_ROW):
            outer, inner = copies[(i + row) % 2]
            last = Mos(d, "nmos", PAIR * FINGER_W, FOLLOWER_L, PAIR, x0 + i * pitch, y)
            for k, net in enumerate((outer, inner, outer)):
                last.tap(k, y + tracks[net])
            last.gate("top")
        end = last.right
        for net, offset in tracks.items():
            d.hwire(2, y + offset, trunk_x[net], end)
            d.stack(trunk_x[net], y + offset, 2, 4)
            reach[net].append(y + offset)
        gate_net = "VG" if kind == "follower" else "NCAS"
        gate_y = y + FINGER_W + 0.36
        d.rect(1, trunk_x[gate_net] - 0.15, gate_y - 0.155, end - 0.2, gate_y + 0.155)
        d.stack(trunk_x[gate_net], gate_y, 1, 4)
        reach[gate_net].append(gate_y)

        # substrate strip under every row and over the last, tied to the array's outer strip
        for tap_y in [y - 1.1] + ([y + row_pitch - 1.1] if row == len(kinds) - 1 else []):
            box = well_tap(d, "ptap1", x0 - 0.5, tap_y, end - x0 + 1.0, 0.5)
            d.rect(1, strip_end - 0.08, tap_y + 0.1, box[2], tap_y + 0.4)

    # TRUNKS, joined to the steering buses and the VDD strip
    for net in ("VS", "DUMP"):
        y = steer["bus"][net]
        d.hwire(3, y, column_x(0), trunk_x[net])
        d.cut(3, trunk_x[net], y)
        reach[net].append(y)
    vdd_y = (steer["ntap"][1] + steer["ntap"][3]) / 2
    d.rect(1, steer["ntap"][2] - 0.5, vdd_y - 0.15, trunk_x["VDD"] + 0.15, vdd_y + 0.15)
    d.stack(trunk_x["VDD"], vdd_y, 1, 4)
    reach["VDD"].append(vdd_y)
    for net, ys in reach.items():
        d.vwire(4, trunk_x[net], min(ys), max(ys))
    for net in ("VG", "NCAS", "VS", "VDD"):
        d.label(4, net, trunk_x[net], max(reach[net]))


def draw(grid=None, write=True):
    """Draws dt_sensor; returns its bounding box and the place of every unit device."""
    grid = grid or arrangement()
    d = Drawing("dt_sensor")
    placed = []
    array = sink_array(d, grid, placed)
    steer = steering(d, grid, array)
    followers(d, array, steer)
    d.label(1, "VSS", array["strips"][0], array["vss_y"])
    return (d.write() if write else d.cell.bounding_box()), placed


if __name__ == "__main__":
    (x0, y0), (x1, y1) = draw()[0]
    print(f"dt_sensor: {x1 - x0:.2f} x {y1 - y0:.2f} um")

# Tail bias and amplitude limiter layout
import sys
from pathlib import Path

import pya

# Put this folder on sys.path, because klayout -r does not add it.
sys.path.insert(0, str(Path(__file__).resolve().parent))
from primitives import (box, column_length, g5, li, ly, mos, ntap, overlap, pcell, place, ptap, res, stack,  # noqa: E402
                        via_array)

FINGER, LENGTH, PITCH = 5.0, 0.5, 0.88
ROWS, PAIR, GAP = 12, 13.0, 0.5
ARRAY_TOP = PAIR*ROWS/2 - 0.2
STRAP, STRAP_PITCH = 1.0, 2.2
ARRAY_EAST, NORTH = 82.56, 108.3
AXIS = 57.6
EAST = 2*AXIS
SWITCH_Y = 79.6
LIMITER_Y = 95.6
RES_PITCH, RES_WIDTH = 1.35, 0.5

# Schematic sizes of the tail filter, the bypass timer, the limiter threshold and its mirror stack
TAIL_FILTER, BYPASS_DELAY, DELAY_CAP = 960.0, 960.0, 44.7
LIM_RTOP, LIM_ROFF, LIM_RBOTTOM, LIM_SOURCE = 87.7, 62.75, 80.25, 7.7
LIM_REPLICA = (8.0, 0.13)
SOFT_START = 9.6
SOFT_START_X, SOFT_START_Y = 26.0, 101.0
LIM_FILTER = 17.0
LIM_MIRROR = (5.0, 0.13, 4)
TAIL_BYPASS = (5.0, 0.13, 20)
TAIL_BYPASS_LATE = (6.0, 0.13)
BYPASS_RESET = (1.0, 0.13)
INVERTERS = {"en": ((1.0, 0.13), (0.5, 0.13)), "bypass": ((0.5, 1.0), (0.5, 1.0)),
             "late": ((2.0, 0.5), (0.5, 4.0))}
BANK_X, BANK_Y, BANK_COLUMNS = 86.0, 17.0, 10
TIMER_X = 100.0

TAIL_WEST = (9.25, 9.85)
NBIAS_X = (84.0, 85.0)
NBIAS_PORT = 89.5
EN_X = (99.0, 99.7)

device_cells = {}


def gate_stop(span):
    """East end of the gate bar of one row segment."""
    return span[2] + 0.11 + PITCH*span[1]


def device(parent, x, y, wf, l, ng, kind="nmos", flip=False):
    """One row of fingers with its active's lower left corner at (x, y); flip puts the gate bar below."""
    key = (wf, l, ng, kind)
    if key not in device_cells:
        cell = ly.create_cell(f"pqo_bias_{kind}_{ng}x{wf}_{l}".replace(".", "p"))
        device_cells[key] = (cell, mos(cell, 0, 0, wf, l, ng, kind))
    cell, bars = device_cells[key]
    place(parent, cell, x, y + wf if flip else y, mirror=flip)
    if flip:
        return {k: (x + b[0], y + wf - b[3], x + b[2], y + wf - b[1]) for k, b in bars.items()}
    return {k: (x + b[0], y + b[1], x + b[2], y + b[3]) for k, b in bars.items()}


def small(parent, x, y, w, l, kind="nmos", flip=False):
    """One finger with its own gate head; flip puts the head below. Returns the source column, the drain pad
    (Metal1 and Metal2) and the gate head."""
    place(parent, pcell(kind, w=f"{w}u", l=f"{l}u", ng="1"), x, y + w if flip else y, mirror=flip)
    pitch, x0 = l + 0.38, x + 0.34
    drain = (x + pitch + 0.005, y, x + pitch + 0.295, y + w)
    box(parent, "M1", *drain)
    via_array(parent, "V1", *drain)
    box(parent, "M2", *drain)
    if flip:
        bar = (y - 0.54, y - 0.18)
        box(parent, "GatPoly", x0, bar[0], x0 + l, y)
    else:
        bar = (y + w + 0.18, y + w + 0.54)
        box(parent, "GatPoly", x0, y + w, x0 + l, bar[1])
    box(parent, "GatPoly", x0 - 0.15, bar[0], x0 + l + 0.15, bar[1])
    box(parent, "Cont", x0 + l/2 - 0.08, bar[0] + 0.1, x0 + l/2 + 0.08, bar[0] + 0.26)
    gate = (x0 - 0.15, bar[0] + 0.05, x0 + l + 0.15, bar[1] - 0.05)
    box(parent, "M1", *gate)
    return {"s": (x + 0.07, y, x + 0.23, y + w), "d": drain, "g": gate}


def series(parent, x, y, wf, l, ng, kind="pmos"):
    """Fingers in series on one active with the gate bar above; returns the diffusion columns and the gate bar."""
    place(parent, pcell(kind, w=f"{round(wf*ng, 3)}u", l=f"{l}u", ng=str(ng)), x, y)
    pitch, x0, gy = l + 0.38, x + 0.34, y + wf + 0.18
    for k in range(ng):
        px = x0 + pitch*k
        box(parent, "GatPoly", px, y + wf, px + l, gy + 0.36)
        box(parent, "Cont", px + l/2 - 0.08, gy + 0.1, px + l/2 + 0.08, gy + 0.26)
    box(parent, "GatPoly", x0 - 0.15, gy, x0 + pitch*(ng - 1) + l + 0.15, gy + 0.36)
    gate = (x0 - 0.15, gy + 0.05, x0 + pitch*(ng - 1) + l + 0.15, gy + 0.31)
    box(parent, "M1", *gate)
    columns = [(x + 0.045 + pitch*k, y, x + 0.255 + pitch*k, y + wf) for k in range(ng + 1)]
    return columns, gate


def most_columns(length, most=4):
    """The most series columns, up to most, that LVS still takes for one rppd."""
    for n in range(most, 1, -1):
        try:
            column_length(RES_WIDTH, length, n)
            return n
        except ValueError:
            pass
    return 1


def vias(c, layer, a, b):
    o = overlap(a, b)
    if o[2] - o[0] >= 0.29 and o[3] - o[1] >= 0.29:
        via_array(c, layer, *o)


def mirror_x(b):
    return (2*AXIS - b[2], b[1], 2*AXIS - b[0], b[3])


def mim(c, x, y, w):
    """Square cap_cmim with its MIM corner at (x, y); returns the TopMetal1 plate box."""
    p = pcell("cmim", w=f"{w}u", l=f"{w}u")
    place(c, p, x, y)
    b = pya.DBox()
    for s in p.each_shape(li("TM1")):
        b += s.dbox
    return (x + b.left, y + b.bottom, x + b.right, y + b.top)


def island(c, tab, top):
    """Bring a cap's top plate down: TopMetal1 tab onto a Metal5 island, then a stack to Metal2."""
    box(c, "TM1", tab[0], top, tab[2], tab[3])
    box(c, "M5", *tab)
    via_array(c, "TV1", *tab, size=0.42, space=0.42, enc=0.42)
    stack(c, tab[0] + 0.5, tab[1], tab[2] - 0.5, tab[3], "M2", "M5")


def chain(c, xs, length, y=LIMITER_Y):
    """Series rppd columns joined alternately at the top and the bottom; returns the first and last bottom heads.

    length is the schematic device's. Each column is cut short for its extra pair of heads. An odd
    chain gets a Metal1 return in the next slot, so both ends are at the bottom.
    """
    h = column_length(RES_WIDTH, length, len(xs))
    heads = [res(c, x, y, RES_WIDTH, h) for x in xs]
    if len(xs) % 2:
        x = xs[-1] + RES_PITCH
        bottom, top = ((x + 0.02, b[1], x + RES_WIDTH - 0.02, b[3]) for b in heads[-1])
        box(c, "M1", bottom[0], bottom[1], top[2], top[3])
        heads.append((bottom, top))
    for i in range(len(heads) - 1):
        a, b = heads[i][i % 2 == 0], heads[i + 1][i % 2 == 0]
        box(c, "M1", min(a[0], b[0]), a[1], max(a[2], b[2]), a[3])
    return heads[0][0], heads[-1][0]


def draw_pqo_bias(ly):
    cell = ly.create_cell("pqo_bias")
    m2 = []

    # Lay out the row segments
    segments = [("nbias", 10), ("boost_drain", 17), ("main_drain", 29), ("reference_drain", 2), ("main_drain", 29)]
    spans, x = [], 0.0
    for net, ng in segments:
        spans.append((net, ng, x, round(x + 0.3 + PITCH*ng, 3)))
        x = round(x + 0.3 + PITCH*ng + GAP, 3)
    right = spans[-1][3]

    # Draw the mirror rows
    # Rows come in pairs 13 um tall: a flipped row, a shared substrate tap, an upright row.
    # Every row holds the same share of each leg. The reference fills the slot of the two
    # middle rows, and the slot stays empty in the others.
    gates = []
    for r in range(ROWS):
        pair, flip = r // 2, r % 2 == 0
        y = PAIR*pair + (0.54 if flip else 7.24)
        for net, ng, x1, x2 in spans:
            if net == "reference_drain" and r not in (5, 6):
                continue
            bars = device(cell, x1, y, FINGER, LENGTH, ng, flip=flip)
            m2.append((net, bars["d"]))
        gy = PAIR*pair + (0.18 if flip else 12.6)
        box(cell, "M1", 0.19, gy - 0.13, gate_stop(spans[0]), gy + 0.13)
        if r in (5, 6):
            box(cell, "M1", TAIL_WEST[0], gy - 0.13, gate_stop(spans[2]), gy + 0.13)
            box(cell, "M1", spans[4][2] + 0.19, gy - 0.13, ARRAY_EAST, gy + 0.13)
        else:
            box(cell, "M1", TAIL_WEST[0], gy - 0.13, ARRAY_EAST, gy + 0.13)
        gates.append(gy)

    # Join the reference gates of the middle rows and feed them nbias on Metal4
    # The gate lines are cut between the helper load and the boost leg and round the reference
    # slot, so each leg keeps its share of every row on tail_gate while the reference and the
    # helper load stay on nbias.
    join = (gates[5] - 0.13, gates[6] + 0.13)
    box(cell, "M1", spans[3][2] - 0.38, join[0], gate_stop(spans[3]), join[1])
    stack(cell, spans[3][2] - 0.38, join[0], spans[3][2] + 0.27, join[1], "M1", "M4")
    nbias_run = (7.35, join[0], NBIAS_X[1], join[1])
    box(cell, "M4", *nbias_run)

    # Tie sources and substrate per row pair
    for pair in range(ROWS // 2):
        y = PAIR*pair
        plate = (0.005, y + 4.44, right - 0.005, y + 8.34)
        box(cell, "M2", *plate)
        m2.append(("vss", plate))
        via_array(cell, "V1", *ptap(cell, 0.03, round(y + 5.99, 3), right - 0.03, 0.8))

    # Place the switch row
    sy = SWITCH_Y
    cascode = device(cell, 1.8, sy, 4.0, 0.13, 1)
    helper = device(cell, 3.3, sy, 10.0, 0.3, 2)
    boost_sel = device(cell, 10.9, sy, 10.0, 0.13, 24)
    boost_en = device(cell, 25.3, sy, 10.0, 0.13, 24)
    main_en = device(cell, 61.5, sy, 10.0, 0.13, 40)
    inject = device(cell, AXIS - 2.7, sy, 10.0, 0.13, 10, "pmos")
    wf, l, ng = LIM_MIRROR
    mirror_west = round(AXIS - 4.8 - 0.3 - (l + 0.38)*ng, 3)
    mirror, mirror_gate = series(cell, mirror_west, sy + 10.0 - wf, wf, l, ng)
    well_west = mirror_west - 0.4
    m2 += [("main_drain", main_en["s"]), ("boost_drain", boost_sel["s"]), ("nbias", helper["s"])]
    taps = [(0.03, well_west - 0.5), (AXIS + 3.4, ARRAY_EAST - 0.03)]
    for x1, x2 in taps:
        ptap(cell, x1, sy - 1.3, round(x2 - x1, 3), 0.8)

    # Strap the array on Metal3
    straps = [("reference_drain", 52.3, 53.3), ("tail_gate", *TAIL_WEST)]
    for net, ng, x1, x2 in spans:
        if net == "reference_drain":
            continue
        n = int((x2 - x1 - STRAP) / STRAP_PITCH) + 1
        x0 = g5(x1 + (x2 - x1 - (n - 1)*STRAP_PITCH - STRAP) / 2)
        for i in range(n):
            straps.append(("vss" if i % 2 == 0 else net, x0 + i*STRAP_PITCH, x0 + i*STRAP_PITCH + STRAP))
    straps.append(("tail_gate", ARRAY_EAST - 2.0, ARRAY_EAST))
    for net, x1, x2 in straps:
        y1, y2 = 0.0, ARRAY_TOP
        if net == "vss" and any(a <= x1 and x2 <= b for a, b in taps):
            y2 = sy - 0.5
            stack(cell, x1, sy - 1.3, x2, y2, "M1", "M3")
        if any(other == net and b[1] > sy and min(x2, b[2]) - max(x1, b[0]) >= 0.6 for other, b in m2):
            y2 = sy + 1.1
        if net == "reference_drain":
            y1, y2 = min(b[1] for other, b in m2 if other == net), sy + 1.1
        box(cell, "M3", x1, y1, x2, y2)
        for other, b in m2:
            if other == net:
                vias(cell, "V2", (x1, y1, x2, y2), b)
        if net in ("nbias", "tail_gate"):
            for gy in gates:
                stack(cell, x1, gy - 0.17, x2, gy + 0.17, "M1", "M3")
        if net == "nbias":
            vias(cell, "V3", nbias_run, (x1, y1, x2, y2))

    # Collect the main leg drains on Metal4
    collector = (spans[2][2], 74.0, right, 76.0)
    box(cell, "M4", *collector)
    for net, x1, x2 in straps:
        if net == "main_drain":
            vias(cell, "V3", collector, (x1, 0, x2, 100))

    # Bring vss out on Metal4 and Metal5
    vss_plate = (0.0, 0.0, 6.5, ARRAY_TOP - 0.3)
    box(cell, "M4", *vss_plate)
    for net, x1, x2 in straps:
        if net == "vss":
            vias(cell, "V3", vss_plate, (x1, 0, x2, 100))
    spine = (0.0, 0.0, 3.0, 94.2)
    box(cell, "M5", *spine)
    vias(cell, "V4", spine, vss_plate)
    box(cell, "M5", 0.0, 93.2, ARRAY_EAST, 94.2)

    # Join the boost switches
    box(cell, "M2", boost_sel["d"][2], boost_sel["d"][1], 25.05, boost_sel["d"][3])
    box(cell, "M2", 23.75, boost_en["s"][1], boost_en["s"][0], boost_en["s"][3])
    link = (23.9, boost_en["s"][1], 24.9, boost_sel["d"][3])
    box(cell, "M3", *link)
    via_array(cell, "V2", link[0], link[1], link[2], boost_en["s"][3])
    via_array(cell, "V2", link[0], boost_sel["d"][1], link[2], link[3])

    # Run the tail bus on Metal4
    tail = (25.3, 84.5, EAST, 89.5)
    box(cell, "M4", *tail)
    for dev in (boost_en, main_en, inject):
        stack(cell, *dev["d"], "M2", "M4")

    # Route the reference drain to the cascode
    pad = cascode["s"]
    box(cell, "M3", *pad)
    via_array(cell, "V2", *pad)
    box(cell, "M4", pad[0], pad[1], 53.3, pad[3])
    via_array(cell, "V3", *pad)
    via_array(cell, "V3", 52.3, pad[1], 53.3, pad[3])

    # Route gate lines and west ports on Metal2 and Metal3
    lines = {"iref": 90.5, "en": 91.3, "boost": 92.1}
    stubs = {"iref": [helper], "en": [], "boost": [boost_sel]}
    ports = {}
    for net, y in lines.items():
        ends = []
        for dev in stubs[net]:
            g = dev["g"]
            box(cell, "M1", g[0], g[1], g[0] + 0.5, y + 0.5)
            via_array(cell, "V1", g[0], y, g[0] + 0.5, y + 0.5)
            ends.append(g[0] + 0.5)
        if net == "en":
            ends.append(EN_X[1])
            via_array(cell, "V2", EN_X[0], y, EN_X[1], y + 0.5)
        box(cell, "M2", 0.0, y, max(ends), y + 0.5)
        port = (0.0, y, 0.8, y + 0.5)
        if net == "iref":
            port = (0.0, cascode["d"][1], 0.8, y + 0.5)
            box(cell, "M2", 0.0, cascode["d"][1], cascode["d"][0], cascode["d"][3])
            via_array(cell, "V2", 0.0, cascode["d"][1], 0.8, cascode["d"][3])
        box(cell, "M3", *port)
        via_array(cell, "V2", 0.0, y, 0.8, y + 0.5)
        ports[net] = [("M3", port)]

    # Run en_tail to both enable switches on its own Metal2 track north of the port lines
    en_tail_y = 92.9
    for dev in (boost_en, main_en):
        g = dev["g"]
        box(cell, "M1", g[0], g[1], g[0] + 0.5, en_tail_y + 0.5)
        via_array(cell, "V1", g[0], en_tail_y, g[0] + 0.5, en_tail_y + 0.5)
    box(cell, "M2", boost_en["g"][0], en_tail_y, main_en["g"][0] + 0.5, en_tail_y + 0.5)

    # Feed vdd from a Metal4 bus
    vdd = (0.0, 90.6, EAST, 94.6)
    box(cell, "M4", *vdd)
    g = cascode["g"]
    box(cell, "M1", 1.95, g[1], 2.45, 93.5)
    stack(cell, 1.95, 93.0, 2.45, 93.5, "M1", "M4")
    d = helper["d"]
    box(cell, "M3", 4.2, d[1], 4.9, vdd[3])
    via_array(cell, "V2", 4.2, d[1], 4.9, d[3])
    via_array(cell, "V3", 4.2, vdd[1], 4.9, vdd[3])

    # Draw the PMOS mirror stack beside Xlim_inject in one well
    # The four stack devices share one active, so the inner diffusions are lim_mirror_c, _b and _a
    # from west to east and carry no metal beyond their own columns. vdd enters at the east end.
    tap = (AXIS - 4.4, sy, AXIS - 3.4)
    tap_metal = ntap(cell, tap[0], sy, 1, 10)
    box(cell, "NWell", well_west, sy - 0.4, AXIS + 3.1, sy + 10.4)
    s = inject["s"]
    box(cell, "M2", tap[0], s[1], s[0], s[3])
    via_array(cell, "V1", tap[0] + 0.08, s[1], tap[2] - 0.08, s[3])
    source = (mirror[-1][0], mirror[-1][1] + 0.1, tap_metal[2], mirror[-1][1] + 1.1)
    box(cell, "M1", *source)
    box(cell, "M2", tap[0], source[1], tap[2], source[3])
    via_array(cell, "V1", tap[0] + 0.08, source[1], tap[2] - 0.08, source[3])
    box(cell, "M3", tap[0] + 0.1, source[1], tap[2] - 0.1, vdd[3])
    via_array(cell, "V2", tap[0] + 0.1, source[1], tap[2] - 0.1, source[3])
    via_array(cell, "V3", tap[0] + 0.1, vdd[1], tap[2] - 0.1, vdd[3])
    gm, gi = mirror_gate, inject["g"]
    box(cell, "M1", gm[0], gm[1], gi[2], gm[3])

    # Short the west drain column to the gate bar
    column = mirror[0]
    box(cell, "M1", column[0], column[1], column[2], gm[3])
    stack(cell, AXIS - 0.4, gm[1] - 0.03, AXIS + 0.4, gm[3] + 0.05, "M1", "M3")

    # Place the source and filter caps over the array corner, bottom plates up to the vss bar
    source_top = mim(cell, 3.2, 67.6, 25.8)
    filter_top = mim(cell, 30.9, 93.2 - LIM_FILTER, LIM_FILTER)
    island(cell, (19.5, 96.0, 22.5, 98.0), source_top[3] - 1.0)
    box(cell, "M2", 20.0, 96.0, 22.0, 99.9)
    island(cell, (31.0, 96.0, 34.0, 98.0), filter_top[3] - 1.0)
    box(cell, "M2", 32.2, 94.3, 32.8, 96.0)

    # Draw the threshold string
    # rbottom, roff and rtop run west to east in slots of RES_PITCH, each with as many columns as
    # LVS allows up to four. The replica sits in the slot between roff and rtop.
    slots = iter(range(40))

    def string(length):
        n = most_columns(length)
        xs = [0.5 + RES_PITCH*next(slots) for _ in range(n)]
        if n % 2:
            next(slots)
        return chain(cell, xs, length)

    rbottom = string(LIM_RBOTTOM)
    roff = string(LIM_ROFF)
    replica_x = 0.5 + RES_PITCH*next(slots)
    rtop = string(LIM_RTOP)

    # Tie rbottom to the vss bar
    h = rbottom[0]
    stack(cell, h[0], 94.85, h[2], h[3], "M1", "M5")
    box(cell, "M5", h[0], 93.2, h[2], h[3])

    # Join rbottom and roff on lim_bias
    a, b = rbottom[1], roff[0]
    box(cell, "M1", a[0], a[1], b[2], a[3])
    box(cell, "M1", b[0], 94.3, b[2], b[3])
    via_array(cell, "V1", b[0], 94.3, b[2], 94.7)

    # Take rtop to the vdd bus
    h = rtop[1]
    stack(cell, h[0], h[1] - 0.07, h[2], h[3] + 0.03, "M1", "M3")
    box(cell, "M3", h[0], 93.9, h[2], h[3])
    via_array(cell, "V3", h[0], 93.9, h[2], 94.5)

    # Draw the replica follower on lim_ref
    replica = device(cell, replica_x, 96.0, *LIM_REPLICA, 1, flip=True)
    g = replica["g"]
    a, b = roff[1], rtop[0]
    box(cell, "M1", a[0], a[1], b[2], a[3])
    box(cell, "M1", g[0], a[1], g[2], g[3])
    d = replica["d"]
    box(cell, "M3", d[0], 93.9, d[2], d[3])
    via_array(cell, "V2", *d)
    via_array(cell, "V3", d[0], 93.9, d[2], 94.5)
    s = replica["s"]
    box(cell, "M2", s[0], s[1], s[2], 99.9)

    # Draw the lim_src resistor with its substrate tie
    source_end, tie_end = chain(cell, [0.5 + RES_PITCH*next(slots)], LIM_SOURCE, y=96.6)
    h = source_end
    via_array(cell, "V1", h[0], h[1], h[2], h[3])
    box(cell, "M2", h[0], h[1], h[2], 99.9)
    ptap(cell, 23.0, 96.0, 1, 10)
    h = tie_end
    box(cell, "M1", h[0], h[1], 23.2, h[3])
    stack(cell, 23.0, 101.0, 24.0, 106.0, "M1", "M5")
    box(cell, "M5", 23.0, 93.2, 24.0, 106.0)

    # Draw the soft-start resistor north of the lim_src run
    # Its south head drops to the en line and its north head to the en_tail track, each on
    # its own Metal3 riser.
    south, north = res(cell, SOFT_START_X, SOFT_START_Y, RES_WIDTH, SOFT_START)
    stack(cell, south[0], south[1] - 0.2, south[2], south[3], "M1", "M3")
    box(cell, "M3", south[0], lines["en"], south[2], south[3])
    via_array(cell, "V2", south[0], lines["en"], south[2], lines["en"] + 0.5)
    riser = (SOFT_START_X + 1.5, SOFT_START_X + 2.0)
    box(cell, "M1", north[0], north[1], riser[1], north[3])
    stack(cell, riser[0], north[1], riser[1], north[3], "M1", "M3")
    box(cell, "M3", riser[0], en_tail_y, riser[1], north[3])
    via_array(cell, "V2", riser[0], en_tail_y, riser[1], en_tail_y + 0.5)

    # Run lim_bias and lim_src across the limiter on Metal2
    box(cell, "M2", roff[0][0], 94.3, 2*AXIS - 36.0, 94.7)
    box(cell, "M2", replica_x, 98.9, 2*AXIS - 36.0, 99.9)

    # Draw the two detector halves as mirror images
    for side, flip_x in (("p", lambda b: b), ("n", mirror_x)):
        cc_top = mim(cell, flip_x((36.6, 0, 42.6, 0))[0], 101.0, 6.0)
        box(cell, "M5", *flip_x((42.0, 95.1, 44.3, 101.0)))
        stack(cell, *flip_x((43.3, 95.1, 44.3, 96.1)), "M2", "M5")
        tank = flip_x((38.6, cc_top[3] - 0.5, 40.6, NORTH))
        box(cell, "TM1", *tank)
        ports["tank_" + side] = [("TM1", tank)]

        xs = [flip_x((44.7 + RES_PITCH*i, 0, 45.2 + RES_PITCH*i, 0))[0] for i in range(4, 8)]
        bias_end, gate_end = chain(cell, xs, 96.0)
        box(cell, "M1", bias_end[0], 94.3, bias_end[2], bias_end[3])
        via_array(cell, "V1", bias_end[0], 94.3, bias_end[2], 94.7)
        line = flip_x((43.3, 95.1, 54.65, 95.5))
        box(cell, "M2", *line)
        vias(cell, "V1", gate_end, line)

        det = device(cell, flip_x((55.2, 0, 56.01, 0))[0], 96.0, 4.0, 0.13, 1, flip=True)
        g = det["g"]
        box(cell, "M1", min(gate_end[0], g[0]), gate_end[1], max(gate_end[2], g[2]), gate_end[3])
        box(cell, "M1", g[0], gate_end[1], g[2], g[3])

    # Join the detector drains on the axis and tie the substrate there
    box(cell, "M2", 2*AXIS - 60.0, 96.1, 60.0, 97.1)
    box(cell, "M3", AXIS - 0.4, 89.8, AXIS + 0.4, 97.1)
    via_array(cell, "V2", AXIS - 0.4, 96.1, AXIS + 0.4, 97.1)
    ptap(cell, AXIS - 0.5, 96.0, 1, 4)
    stack(cell, AXIS - 0.5, 97.4, AXIS + 0.5, 98.6, "M1", "M5")
    box(cell, "M5", AXIS - 0.5, 94.2, AXIS + 0.5, 98.6)

    # Place the delay cap over the array, bottom plate tied to the vss spine
    delay_x = ARRAY_EAST - 1.26 - DELAY_CAP
    delay_top = mim(cell, delay_x, 3.0, DELAY_CAP)
    box(cell, "M5", 0.0, 10.0, delay_x, 13.0)

    # Draw the tail filter and the delay resistor east of the array
    xs = [BANK_X + RES_PITCH*i for i in range(2*BANK_COLUMNS)]
    filter_nbias, filter_gate = chain(cell, xs[:BANK_COLUMNS], TAIL_FILTER, y=BANK_Y)
    delay_en, delay_end = chain(cell, xs[BANK_COLUMNS:], BYPASS_DELAY, y=BANK_Y)

    # Place the bypass switches below the tail filter
    w, l, ng = TAIL_BYPASS
    bypass = device(cell, BANK_X, 2.0, w, l, ng)
    late = device(cell, round(BANK_X + 0.3 + (l + 0.38)*ng + 0.5, 3), 2.0, *TAIL_BYPASS_LATE, 1)

    # Bring tail_gate from the east strap to the switch sources and the filter
    line = (ARRAY_EAST - 1.86, 2.1, filter_gate[2], late["s"][3])
    box(cell, "M2", *line)
    via_array(cell, "V2", line[0], line[1], ARRAY_EAST, line[3])
    box(cell, "M1", filter_gate[0], line[1], filter_gate[2], filter_gate[3])
    via_array(cell, "V1", filter_gate[0], line[1], filter_gate[2], line[3])

    # Bring nbias down on Metal4 to the switch drains and the filter
    x1, x2 = NBIAS_X
    top = bypass["d"]
    box(cell, "M4", x1, top[1], x2, nbias_run[3])
    box(cell, "M2", x1, top[1], top[0], top[3])
    stack(cell, x1, top[1], x2, top[3], "M2", "M4")
    # Leave the nbias port clear of the buffer's tank_n riser below the cell
    port = (NBIAS_PORT, 0.0, NBIAS_PORT + 1.0, top[3])
    box(cell, "M3", *port)
    via_array(cell, "V2", port[0], top[1], port[2], top[3])
    box(cell, "M1", x1, filter_nbias[1], filter_nbias[2], filter_nbias[3])
    stack(cell, x1, filter_nbias[1], x2, filter_nbias[3], "M1", "M4")
    d = late["d"]
    box(cell, "M2", d[0], min(d[1], top[1]), d[2], max(d[3], top[3]))
    box(cell, "M2", top[2] - 0.5, top[1], d[2], top[3])

    # Draw the bypass timer: en inverter, reset, and the two bypass inverters
    # Each inverter has its NMOS on the lower row and its PMOS flipped above, gates joined on a
    # Metal1 link between the two heads, inputs on a pad west of the link.
    ny, py = 2.0, 5.5
    tie = ptap(cell, TIMER_X - 0.2, 0.2, 12.4, 0.8)
    well_tap = ntap(cell, TIMER_X - 0.2, 8.6, EAST - 0.7 - TIMER_X, 1.0)
    box(cell, "NWell", TIMER_X - 0.5, 4.5, EAST - 0.2, well_tap[3] + 0.6)
    x = TIMER_X
    cells = {}
    for name in ("en", "reset", "bypass", "late"):
        if name == "reset":
            n = small(cell, x, ny, *BYPASS_RESET)
            p = None
            width = BYPASS_RESET[1] + 0.68
        else:
            (pw, pl), (nw, nl) = INVERTERS[name]
            n = small(cell, x, ny, nw, nl)
            p = small(cell, x, py, pw, pl, "pmos", flip=True)
            width = max(pl, nl) + 0.68
            box(cell, "M1", x + 0.19, n["g"][1], x + 0.49, p["g"][3])
            pad = (x - 0.45, 3.55, x - 0.05, 4.15)
            box(cell, "M1", pad[0], pad[1], x + 0.49, pad[3])
            via_array(cell, "V1", *pad)
            box(cell, "M2", *pad)
            s = p["s"]
            box(cell, "M1", s[0], s[3], s[2], well_tap[1] + 0.1)
        s = n["s"]
        box(cell, "M1", s[0], tie[3] - 0.1, s[2], s[1])
        cells[name] = (x, n, p)
        x = round(x + width + 1.2, 3)

    # Tie the timer to the supplies
    stack(cell, TIMER_X + 11.0, tie[1], TIMER_X + 12.0, tie[3], "M1", "M5")
    box(cell, "M5", delay_x + DELAY_CAP, 0.2, TIMER_X + 12.0, 2.9)
    vdd_x = (EAST - 1.7, EAST - 0.7)
    stack(cell, vdd_x[0], well_tap[1], vdd_x[1], well_tap[3], "M1", "M3")
    box(cell, "M3", vdd_x[0], well_tap[1], vdd_x[1], vdd[3])
    via_array(cell, "V3", vdd_x[0], vdd[1], vdd_x[1], vdd[3])

    # Bring en down to the en inverter and the delay resistor
    x, n, p = cells["en"]
    box(cell, "M3", EN_X[0], 3.55, EN_X[1], lines["en"] + 0.5)
    box(cell, "M2", EN_X[0], 3.55, x - 0.05, 4.15)
    via_array(cell, "V2", EN_X[0], 3.55, EN_X[1], 4.15)
    h = delay_en
    stack(cell, EN_X[0] + 0.3, h[1], h[2], h[3], "M1", "M3")

    # Join the en inverter output to the reset gate
    box(cell, "M2", n["d"][0], n["d"][1], n["d"][2], p["d"][3])
    x, reset, _ = cells["reset"]
    g = reset["g"]
    box(cell, "M1", x - 0.55, g[1] - 0.015, g[2], g[3] + 0.015)
    via_array(cell, "V1", x - 0.55, g[1] - 0.015, x - 0.25, g[3] + 0.015)
    box(cell, "M2", n["d"][0], g[1] - 0.015, x - 0.25, g[3] + 0.015)

    # Join bypass_delay: reset drain, both bypass inverter inputs, the delay end and the cap
    d = reset["d"]
    box(cell, "M2", d[0], d[1], d[2], 4.15)
    via_array(cell, "V2", d[0], 3.55, d[2], 4.15)
    for name in ("bypass", "late"):
        x = cells[name][0]
        via_array(cell, "V2", x - 0.45, 3.55, x - 0.05, 4.15)
    riser = (delay_end[2] - 0.13, delay_end[2] + 0.37)
    box(cell, "M3", d[0], 3.55, riser[1], 4.15)
    box(cell, "M3", riser[0], 3.55, riser[1], 15.0)
    tab = (riser[0] - 1.0, 12.0, riser[1] + 0.5, 15.0)
    box(cell, "TM1", delay_top[2] - 1.0, tab[1], tab[2], tab[3])
    box(cell, "M5", *tab)
    via_array(cell, "TV1", *tab, size=0.42, space=0.42, enc=0.42)
    stack(cell, tab[0] + 0.5, tab[1], tab[2] - 0.5, tab[3], "M2", "M5")
    h = delay_end
    box(cell, "M1", h[0], 14.0, h[2], h[3])
    via_array(cell, "V1", h[0], 14.0, h[2], 14.6)

    # Take bypass and bypass_late to the switch gates on Metal4
    for name, switch, y in (("bypass", bypass, 10.0), ("late", late, 11.0)):
        _, n, p = cells[name]
        if name == "bypass":
            box(cell, "M2", n["d"][0], n["d"][1], n["d"][2], y + 0.6)
            end = n["d"]
        else:
            box(cell, "M2", n["d"][0], n["d"][1], n["d"][2], 4.9)
            box(cell, "M2", p["d"][0], 4.4, n["d"][2], 4.9)
            box(cell, "M2", p["d"][0], 4.4, p["d"][2], y + 0.6)
            end = p["d"]
        stack(cell, end[0] - 0.1, y, end[2] + 0.1, y + 0.6, "M2", "M4")
        g = switch["g"]
        x1 = g[0] + 3.8 if name == "bypass" else g[0]
        x2 = min(x1 + 0.5, g[2])
        box(cell, "M1", x1, g[1], x2, y + 0.6)
        stack(cell, x1, y, x2, y + 0.6, "M1", "M4")
        box(cell, "M4", x1, y, end[2] + 0.1, y + 0.6)

    ports.update({
        "tail": [("M4", (EAST - 3.0, tail[1], EAST, tail[3]))],
        "nbias": [("M3", port)],
        "vdd": [("M4", (0.0, vdd[1], 3.0, vdd[3]))],
        "vss": [("M4", vss_plate)],
    })
    return cell, ports


if __name__ == "__main__":
    cell, _ = draw_pqo_bias(ly)
    box_um = cell.dbbox()
    ly.write(out)
    print(f"pqo_bias: wrote {out}, {box_um.width():.1f} x {box_um.height():.1f} um")

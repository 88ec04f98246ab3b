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
EAST, NORTH = 82.56, 108.3
AXIS = 57.6
SWITCH_Y = 79.6
LIMITER_Y = 95.6
RES_PITCH, RES_WIDTH = 1.35, 0.5

device_cells = {}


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
    slot = spans[3]
    mid = (slot[2] + slot[3]) / 2

    # Draw the mirror rows
    # Rows come in pairs 13 um tall: a flipped row, a shared substrate tap, an upright row.
    # Every row holds the same share of each leg. The reference fills the slot of the two
    # middle rows and the limiter offset finger the slot of the rows just outside them.
    gates = []
    for r in range(ROWS):
        pair, flip = r // 2, r % 2 == 0
        y = PAIR*pair + (0.54 if flip else 7.24)
        for net, ng, x1, x2 in spans:
            if net == "reference_drain" and r not in (5, 6):
                continue
            bars = device(cell, x1, y, FINGER, LENGTH, ng, flip=flip)
            m2.append((net, bars["d"]))
        if r in (4, 7):
            d = device(cell, g5(mid - 0.59), y, FINGER, LENGTH, 1, flip=flip)["d"]
            box(cell, "M2", 51.4, d[1], d[2], d[3])
            m2.append(("lim_bias", (51.4, d[1], d[2], d[3])))
        gy = PAIR*pair + (0.18 if flip else 12.6)
        box(cell, "M1", 0.19, gy - 0.13, EAST, gy + 0.13)
        gates.append(gy)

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
    mirror = device(cell, AXIS - 6.0, sy + 9.0, 1.0, 0.13, 1, "pmos")
    m2 += [("main_drain", main_en["s"]), ("boost_drain", boost_sel["s"]), ("nbias", helper["s"])]
    taps = [(0.03, AXIS - 6.9), (AXIS + 3.4, EAST - 0.03)]
    for x1, x2 in taps:
        ptap(cell, x1, sy - 1.3, round(x2 - x1, 3), 0.8)

    # Strap the array on Metal3
    straps = [("reference_drain", 52.3, 53.3), ("lim_bias", 51.4, 52.0)]
    for net, ng, x1, x2 in spans:
        if net == "reference_drain":
            continue
        n = int((x2 - x1 - STRAP) / STRAP_PITCH) + 1
        x0 = g5(x1 + (x2 - x1 - (n - 1)*STRAP_PITCH - STRAP) / 2)
        for i in range(n):
            straps.append(("vss" if i % 2 == 0 else net, x0 + i*STRAP_PITCH, x0 + i*STRAP_PITCH + STRAP))
    straps.append(("nbias", EAST - 2.0, EAST))
    for net, x1, x2 in straps:
        y1, y2 = 0.0, ARRAY_TOP
        if net == "vss" and any(a <= x1 and x2 <= b for a, b in taps):
            y2 = sy - 0.5
            stack(cell, x1, sy - 1.3, x2, y2, "M1", "M3")
        if any(other == net and b[1] > sy and min(x2, b[2]) - max(x1, b[0]) >= 0.6 for other, b in m2):
            y2 = sy + 1.1
        if net == "reference_drain":
            y1, y2 = min(b[1] for other, b in m2 if other == net), sy + 1.1
        if net == "lim_bias":
            y1, y2 = min(b[1] for other, b in m2 if other == net), 94.7
        box(cell, "M3", x1, y1, x2, y2)
        for other, b in m2:
            if other == net:
                vias(cell, "V2", (x1, y1, x2, y2), b)
        if net == "nbias":
            for gy in gates:
                stack(cell, x1, gy - 0.17, x2, gy + 0.17, "M1", "M3")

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
    box(cell, "M5", 0.0, 93.2, EAST, 94.2)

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
    stubs = {"iref": [helper], "en": [boost_en, main_en], "boost": [boost_sel]}
    ports = {}
    for net, y in lines.items():
        ends = []
        for dev in stubs[net]:
            g = dev["g"]
            box(cell, "M1", g[0], g[1], g[0] + 0.5, y + 0.5)
            via_array(cell, "V1", g[0], y, g[0] + 0.5, y + 0.5)
            ends.append(g[0] + 0.5)
        box(cell, "M2", 0.0, y, max(ends), y + 0.5)
        port = (0.0, y, 0.8, y + 0.5)
        if net == "iref":
            port = (0.0, cascode["d"][1], 0.8, y + 0.5)
            box(cell, "M2", 0.0, cascode["d"][1], cascode["d"][0], cascode["d"][3])
            via_array(cell, "V2", 0.0, cascode["d"][1], 0.8, cascode["d"][3])
        box(cell, "M3", *port)
        via_array(cell, "V2", 0.0, y, 0.8, y + 0.5)
        ports[net] = [("M3", port)]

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

    # Draw the PMOS mirror in its well
    tap = (AXIS - 4.4, sy, AXIS - 3.4)
    ntap(cell, tap[0], sy, 1, 10)
    box(cell, "NWell", AXIS - 6.4, sy - 0.4, AXIS + 3.1, sy + 10.4)
    s = inject["s"]
    box(cell, "M2", tap[0], s[1], s[0], s[3])
    via_array(cell, "V1", tap[0] + 0.08, s[1], tap[2] - 0.08, s[3])
    s = mirror["s"]
    box(cell, "M2", s[2], s[1], tap[2], s[3])
    via_array(cell, "V1", tap[0] + 0.08, s[1], tap[2] - 0.08, s[3])
    box(cell, "M3", tap[0] + 0.1, s[1], tap[2] - 0.1, vdd[3])
    via_array(cell, "V2", tap[0] + 0.1, s[1], tap[2] - 0.1, s[3])
    via_array(cell, "V3", tap[0] + 0.1, vdd[1], tap[2] - 0.1, vdd[3])
    gm, gi = mirror["g"], inject["g"]
    box(cell, "M1", gm[0], gm[1], gi[2], gm[3])
    # Short the mirror drain finger to its gate
    box(cell, "M1", mirror["d"][0] + 0.55, mirror["d"][3], mirror["d"][0] + 0.76, gm[3])
    stack(cell, AXIS - 0.4, gm[1] - 0.03, AXIS + 0.4, gm[3] + 0.05, "M1", "M3")

    # Place the source and filter caps over the array corner, bottom plates up to the vss bar
    source_top = mim(cell, 3.2, 67.6, 25.8)
    filter_top = mim(cell, 30.9, 80.5, 12.9)
    island(cell, (19.5, 96.0, 22.5, 98.0), source_top[3] - 1.0)
    box(cell, "M2", 20.0, 96.0, 22.0, 99.9)
    island(cell, (31.0, 96.0, 34.0, 98.0), filter_top[3] - 1.0)
    box(cell, "M2", 32.2, 94.3, 32.8, 96.0)

    # Draw the threshold divider and replica
    # Four columns at most for Xlim_roff and Xlim_rb, and one for the short resistors: each extra
    # pair of heads is paid back in length, and LVS allows the summed length only 1 percent.
    roff = chain(cell, [0.5 + RES_PITCH*i for i in range(4, 8)], 94.0)
    rtop = chain(cell, [12.6], 17.0)
    h = roff[0]
    box(cell, "M1", h[0], 94.3, h[2], h[3])
    via_array(cell, "V1", h[0], 94.3, h[2], 94.7)
    h = rtop[1]
    stack(cell, h[0], h[1] - 0.07, h[2], h[3] + 0.03, "M1", "M3")
    box(cell, "M3", h[0], 93.9, h[2], h[3])
    via_array(cell, "V3", h[0], 93.9, h[2], 94.5)
    replica = device(cell, 11.1, 96.0, 2.0, 0.13, 1, flip=True)
    g = replica["g"]
    box(cell, "M1", roff[1][0], roff[1][1], rtop[0][2], roff[1][3])
    box(cell, "M1", g[0], roff[1][1], g[0] + 0.575, g[3])
    # Short the replica drain finger to its gate
    box(cell, "M1", g[0] + 0.365, g[3], g[0] + 0.575, 96.3)
    s = replica["s"]
    box(cell, "M2", s[0], s[1], s[2], 99.9)

    # Draw the lim_src resistor with its substrate tie
    source_end, tie_end = chain(cell, [15.3], 15.4, y=96.6)
    h = source_end
    via_array(cell, "V1", h[0], h[1], h[2], h[3])
    box(cell, "M2", h[0], h[1], h[2], 99.9)
    ptap(cell, 18.2, 96.0, 1, 10)
    h = tie_end
    box(cell, "M1", h[0], h[1], 18.4, h[3])
    stack(cell, 18.2, 102.0, 19.2, 106.0, "M1", "M5")
    box(cell, "M5", 18.2, 94.2, 19.2, 106.0)

    # Run lim_bias and lim_src across the limiter on Metal2
    box(cell, "M2", 0.5, 94.3, 2*AXIS - 36.0, 94.7)
    via_array(cell, "V2", 51.4, 94.3, 52.0, 94.7)
    box(cell, "M2", 11.1, 98.9, 2*AXIS - 36.0, 99.9)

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

    ports.update({
        "tail": [("M4", (EAST - 3.0, tail[1], EAST, tail[3]))],
        "nbias": [("M3", (EAST - 2.0, 0.0, EAST, ARRAY_TOP))],
        "vdd": [("M4", (0.0, vdd[1], 3.0, vdd[3]))],
        "vss": [("M4", vss_plate)],
    })
    return cell, ports


if __name__ == "__main__":
    cell, _ = draw_pqo_bias(ly)
    box_um = cell.dbbox()
    ly.write(out)
    print(f"pqo_bias: wrote {out}, {box_um.width():.1f} x {box_um.height():.1f} um")

# Oscillator core layout
import sys
from pathlib import Path

import pya

# Put this folder on sys.path, because klayout -r does not add it.
sys.path.insert(0, str(Path(__file__).resolve().parent))
from primitives import (CUTS, box, cap, g5, ly, mirror, mos, ntap, pcell, place, ptap, res, tower,  # noqa: E402
                        via1_row, via_array)

# Shapes are drawn about the axis x = 0 from the south edge y = 0, then moved to a lower-left origin.
XW = 80.0
RING = 2.0


def cut(c, k, b):
    """Via array between LEVELS[k] and LEVELS[k + 1] inside box b."""
    v, size, space, enc = CUTS[k]
    via_array(c, v, *b, size=size, space=space, enc=enc)


def pair(c, y):
    """Cross-coupled pair: units of two fingers in the order A B B A A B B A A B B A, a dummy unit at each end."""
    ng, wf, p = 24, 5.0, 0.51
    x = -(0.3 + p * ng) / 2
    place(c, pcell("nmos", w=f"{wf * ng}u", l="0.13u", ng=str(ng)), x, y)
    units = "ABBAABBAABBA"
    tracks = {"T": (y + 0.1, y + 1.3), "A": (y + 1.9, y + 3.1), "B": (y + 3.7, y + 4.9)}
    gates = {"B": (y + 6.0, y + 6.8), "A": (y + 7.2, y + 8.0)}
    cx = [x + 0.15 + p * k for k in range(ng + 1)]
    gy = y + wf + 0.18

    def gate_bar(g0, g1, m):
        for g in (g0, g1):
            box(c, "GatPoly", g, y + wf, g + 0.13, gy + 0.36)
        box(c, "GatPoly", g0, gy, g1 + 0.13, gy + 0.36)
        box(c, "Cont", m - 0.08, gy + 0.1, m + 0.08, gy + 0.26)

    # place the dummies
    # Each dummy is a row of its own with every terminal on vss, because LVS drops only fully shorted devices.
    xd = x - 0.3 - 1.32
    for dx, tx in ((xd, xd - 1.5), (-x + 0.3, -x + 0.3 + 1.82)):
        place(c, pcell("nmos", w="10.0u", l="0.13u", ng="2"), dx, y)
        for k in range(3):
            box(c, "M1", dx + 0.07 + p * k, y - 0.7, dx + 0.23 + p * k, y + 0.2)
        box(c, "M1", min(dx + 0.07, tx + 0.5), y - 0.7, max(dx + 1.25, tx + 0.5), y - 0.4)
        gate_bar(dx + 0.34, dx + 0.34 + p, dx + 0.15 + p)
        box(c, "M1", min(tx + 0.5, dx + p), gy + 0.05, max(tx + 0.5, dx + p + 0.3), gy + 0.31)
        # tap the body beside it
        ptap(c, tx, RING + 0.5, 1.0, y + 5.6 - RING - 0.5)
        box(c, "M1", tx + 0.1, RING - 0.5, tx + 0.9, y + 5.0)

    # drop drains and sources onto M2 tracks
    for k in range(ng + 1):
        t = tracks["T" if k % 2 == 0 else units[k // 2]]
        box(c, "M1", cx[k] - 0.105, t[0], cx[k] + 0.105, t[1])
        via1_row(c, cx[k] - 0.105, cx[k] + 0.105, t[0], t[1])

    # strap each gate pair to its bus
    for u, kind in enumerate(units):
        m = cx[2 * u + 1]
        gate_bar(x + 0.34 + p * 2 * u, x + 0.34 + p * (2 * u + 1), m)
        g = gates[kind]
        box(c, "M1", m - 0.15, gy + 0.05, m + 0.15, g[1])
        via1_row(c, m - 0.15, m + 0.15, g[0], g[1])

    # run tracks and buses
    # tank_p leaves to the west and tank_n to the east, each on its drain track and gate bus.
    west, east = (xd - 6.0, xd - 2.0), (-xd + 2.0, -xd + 6.0)
    a_units = [cx[2 * u + 1] for u, k in enumerate(units) if k == "A"]
    b_units = [cx[2 * u + 1] for u, k in enumerate(units) if k == "B"]
    box(c, "M2", x, tracks["T"][0], -x, tracks["T"][1])
    # double the drain tracks on M3 and M4
    # Their vias stop short of the end stacks, whose own arrays would overlap them.
    for run, vias in (((west[0], tracks["A"][0], a_units[-1] + 0.3, tracks["A"][1]), (west[1] + 0.3, a_units[-1] + 0.3)),
                      ((b_units[0] - 0.3, tracks["B"][0], east[1], tracks["B"][1]), (b_units[0] - 0.3, east[0] - 0.3))):
        for m in ("M2", "M3", "M4"):
            box(c, m, *run)
        for k in (1, 2):
            cut(c, k, (vias[0], run[1], vias[1], run[3]))
    box(c, "M2", west[0], gates["B"][0], b_units[-1] + 0.3, gates["B"][1])
    box(c, "M2", a_units[0] - 0.3, gates["A"][0], east[1], gates["A"][1])

    # stack both ends up to TopMetal2
    sp = (west[0], tracks["A"][0], west[1], gates["B"][1])
    sn = (east[0], tracks["B"][0], east[1], gates["A"][1])
    for b, rows in ((sp, (tracks["A"], gates["B"])), (sn, (tracks["B"], gates["A"]))):
        for r in rows:
            cut(c, 1, (b[0], r[0], b[2], r[1]))
        tower(c, b, "M3", "TM2")

    # run the tail plate south
    cut(c, 1, (x + 0.2, tracks["T"][0], -x - 0.2, tracks["T"][1]))
    tail = (x, 0, -x, tracks["T"][1])
    tower(c, tail, "M3", "M4")


def varactors(c, yb):
    """Varactor row A B B A A B B A of 18-finger segments, gates up to the x_p (A) and x_n (B) lanes."""
    ng, wf, l = 18, 10.0, 0.5
    w, gap = 0.295 + (l + 0.38) * ng, 1.0
    x0 = -(8 * w + 7 * gap) / 2
    y = yb + 4.5
    lanes = {"B": (yb + 16.2, yb + 18.2), "A": (yb + 19.2, yb + 21.2)}

    # tie the body row to the ring
    ptap(c, x0 - 0.5, yb + 1.0, -2 * x0 + 1.0, 1.0)
    for s in (-1, 1):
        b = (-XW + 0.2, yb + 1.1, x0 + 1.5, yb + 1.9)
        box(c, "M2", *(b if s < 0 else mirror(b)))
        for v in ((-XW + 0.2, yb + 1.1, -XW + RING - 0.2, yb + 1.9), (x0 - 0.4, yb + 1.1, x0 + 1.5, yb + 1.9)):
            cut(c, 0, v if s < 0 else mirror(v))

    # run vtune under the row
    box(c, "M2", x0 - 3.0, yb + 2.5, -x0, yb + 4.0)
    cut(c, 1, (x0 - 3.0, yb + 2.5, x0 - 1.5, yb + 4.0))
    vtune = (-XW, yb + 2.5, x0 - 1.5, yb + 4.0)
    box(c, "M3", *vtune)

    for i, kind in enumerate("ABBAABBA"):
        sx = x0 + i * (w + gap)
        bars = mos(c, sx, y, wf, l, ng)
        # join source and drain bars
        for ex in (sx + 0.005, sx + w - 0.295):
            box(c, "M2", ex, yb + 2.5, ex + 0.29, y + wf - 0.1)
        # lift the gate to its lane
        g = bars["g"]
        box(c, "M1", g[0], g[1], g[2], y + 11.2)
        strip = (g[0], y + 10.6, g[2], y + 11.2)
        box(c, "M2", *strip)
        cut(c, 0, strip)
        cut(c, 1, strip)
        lane = lanes[kind]
        box(c, "M3", g[0], y + 10.6, g[2], lane[1])
        cut(c, 2, (g[0], lane[0], g[2], lane[1]))
    return lanes, vtune


def core_strap(c, head, rail):
    """Resistor head down to a rail on M3."""
    box(c, "M1", head[0], rail[0], head[2], head[3])
    tower(c, (head[0], rail[0], head[2], rail[1]), "M1", "M3")


def inverter(c, ix, iy, s):
    """Inverter with its taps; s = -1 mirrors it. Returns input, output, vss and vdd M1/M2 boxes."""
    def sb(layer, x1, y1, x2, y2):
        box(c, layer, ix + s * x1, y1, ix + s * x2, y2)
        return (min(ix + s * x1, ix + s * x2), y1, max(ix + s * x1, ix + s * x2), y2)
    px = ix if s > 0 else ix - 0.81
    place(c, pcell("nmos", w="0.5u", l="0.13u", ng="1"), px, iy)
    place(c, pcell("pmos", w="1.0u", l="0.13u", ng="1"), px, iy + 2.0)
    ptap(c, min(ix + s * -2.5, ix + s * 1.0), iy - 1.7, 3.5, 1.0)
    ntap(c, min(ix, ix + s * 2.5), iy + 3.8, 2.5, 1.0)
    sb("NWell", -0.31, iy + 1.69, 2.74, iy + 5.04)

    # shared gate with the input contact on the tap side
    sb("GatPoly", 0.34, iy + 0.5, 0.47, iy + 2.0)
    sb("GatPoly", -0.57, iy + 1.0, 0.47, iy + 1.36)
    sb("Cont", -0.5, iy + 1.1, -0.34, iy + 1.26)
    pad = sb("M1", -0.6, iy + 1.03, -0.24, iy + 1.33)

    # sources to the taps, drains joined into the output
    sb("M1", 0.07, iy - 1.0, 0.23, iy + 0.5)
    sb("M1", 0.07, iy + 3.0, 0.23, iy + 4.0)
    out = sb("M1", 0.58, iy, 0.9, iy + 3.0)
    vss = sb("M1", -2.4, iy - 1.52, -1.8, iy - 0.88)
    vdd = sb("M1", 1.8, iy + 3.98, 2.4, iy + 4.62)
    return pad, out, vss, vdd


def switch(c, ys, ng, bline):
    """Band switch on the axis, source bar out to the west plate and drain bar to the east one on M5."""
    w = 0.295 + 0.51 * ng
    x = -g5(w / 2)
    bars = mos(c, x, ys, 5.0, 0.13, ng)
    ptap(c, -11.8, ys - 1.7, 23.6, 1.0)
    for b in (bars["s"], bars["d"]):
        tower(c, b, "M2", "M5")
    box(c, "M5", -13.0, ys - 1.5, x + w, bars["s"][3])
    box(c, "M5", x, bars["d"][1], 13.0, ys + 6.5)
    g = bars["g"]
    box(c, "M1", g[0], g[1], g[2], ys + 6.4)
    cut(c, 0, (g[0], ys + 5.8, g[2], ys + 6.4))
    box(c, "M2", min(g[0], bline[0]), ys + 5.8, max(g[2], bline[1]), ys + 6.4)
    return (bline[0], ys + 5.8, bline[1], ys + 6.4)


def draw_pqo_core(ly):
    c = ly.create_cell("pqo_core")

    # set the floor plan, south to north
    mim, xin = 57.7, 13.1
    y1 = 14.5                  # lower coupling caps
    yb = y1 + mim + 1.2        # varactor band
    y2 = yb + 22.5             # upper coupling caps
    yk = y2 + mim + 1.2 + 2.5  # band bank
    yn = yk + 81.7             # inverters and north channel
    H = yn + 17.0

    # draw the substrate ring
    # The tap strips must not overlap, or their contacts merge into bars.
    for b in ((-XW, 0, 2 * XW, RING), (-XW, H - RING, 2 * XW, RING),
              (-XW, RING + 0.5, RING, H - 2 * RING - 1), (XW - RING, RING + 0.5, RING, H - 2 * RING - 1)):
        ptap(c, *b)
    for b in ((-XW, 0, XW, RING), (-XW, H - RING, XW, H), (-XW, 0, -XW + RING, H), (XW - RING, 0, XW, H)):
        box(c, "M1", *b)

    pair(c, 5.0)

    # run the tank trunks on TopMetal2
    trunk = (-11.5, 0, -2.5, H)
    foot = (-14.5, 0, -6.5, 6.9)
    north = (-11.5, H - 5.0, -2.5, H)
    for b in (trunk, mirror(trunk), (-14.5, 0, -2.5, 13.5), (2.5, 0, 14.5, 13.5)):
        box(c, "TM2", *b)
    for b in (foot, mirror(foot), north, mirror(north)):
        tower(c, b, "TM1", "TM2")

    # place the coupling caps
    for x, y in ((-xin - mim, y1), (xin, y1), (-xin - mim, y2), (xin, y2)):
        cap(c, x, y + 0.6, mim, mim)

    # tie top plates to the trunks
    # The lower row crosses under the far trunk to reach its own.
    tabs = (((-14.0, y2 + 20, -3.0, y2 + 38), (-11.5, -3.0)), ((3.0, y2 + 20, 14.0, y2 + 38), (3.0, 11.5)),
            ((-14.0, y1 + 34, 11.0, y1 + 52), (3.0, 11.0)), ((-11.0, y1 + 7, 14.0, y1 + 25), (-11.0, -3.0)))
    for t, (v0, v1) in tabs:
        box(c, "TM1", *t)
        cut(c, 5, (v0, t[1], v1, t[3]))

    lanes, vtune = varactors(c, yb)

    # run the x_p and x_n lanes
    box(c, "M4", -77.0, lanes["A"][0], 69.0, lanes["A"][1])
    box(c, "M4", -69.0, lanes["B"][0], 77.0, lanes["B"][1])

    # drop bottom plates onto the lanes
    # The east tabs are offset in x, because one passes the other's lane.
    for x, ya, yz, kind in ((-38.0, yb + 19.2, y2 + 1.0, "A"), (20.0, yb + 16.2, y2 + 1.0, "B"),
                            (-62.0, yb - 1.0, yb + 18.2, "B"), (44.0, yb - 1.0, yb + 21.2, "A")):
        box(c, "M5", x, ya, x + 18.0, yz)
        cut(c, 3, (x, lanes[kind][0], x + 18.0, lanes[kind][1]))

    # lay the north channel lines
    lines = {"b1": (yn + 7.5, yn + 8.5), "b0": (yn + 9.0, yn + 10.0), "vdd": (yn + 10.5, yn + 14.5)}
    box(c, "M3", -XW, lines["b1"][0], 62.0, lines["b1"][1])
    box(c, "M3", -XW, lines["b0"][0], -6.0, lines["b0"][1])
    box(c, "M3", -XW, lines["vdd"][0], XW, lines["vdd"][1])

    # build the varactor dividers
    for s, kind in ((1, "A"), (-1, "B")):
        def at(b):
            return b if s > 0 else mirror(b)
        yj = (lanes[kind][0] + lanes[kind][1]) / 2
        bottom, top = res(c, at((-75.0, 0, -74.0, 0))[0], yj - 0.28 - 29.1, 1.0, 29.1)
        box(c, "M1", *top)
        box(c, "M1", bottom[0], RING - 0.5, bottom[2], bottom[3])
        _, high = res(c, at((-77.0, 0, -76.0, 0))[0], yj + 0.28, 1.0, 8.0)
        box(c, "M1", *at((-76.98, top[1], -72.0, top[3])))
        tower(c, at((-73.6, yj - 0.9, -72.0, yj + 0.9)), "M1", "M4")
        # feed vdd from the channel
        box(c, "M1", *high)
        cut(c, 0, high)
        feed = (high[0], high[1], high[2], lines["vdd"][1])
        box(c, "M2", *feed)
        cut(c, 1, (feed[0], lines["vdd"][0], feed[2], lines["vdd"][1]))

    # place the fixed and bit caps
    for size, y in ((19.8, yk), (30.6, yk + 23.5), (21.6, yk + 57.8)):
        cap(c, -xin - size, y + 0.6, size, size)
        cap(c, xin, y + 0.6, size, size)

    # tie their top plates to the trunks
    for y, h in ((yk + 2, 4.0), (yk + 42.0, 8.0), (yk + 71.0, 8.0)):
        for t in ((-14.0, y, -3.5, y + h), (3.5, y, 14.0, y + h)):
            box(c, "TM1", *t)
            cut(c, 5, (max(t[0], -11.5), t[1], min(t[2], 11.5), t[3]))

    # cross the fixed cap bottom plates over
    for strip, pad in (((-13.0, yk + 8.5, 11.0, yk + 12.5), (3.5, yk + 8.5, 11.0, yk + 12.5)),
                       ((-11.0, yk + 15, 13.0, yk + 19), (-11.0, yk + 15, -3.5, yk + 19))):
        box(c, "M5", *strip)
        tower(c, pad, "M5", "TM2")

    # place the switches and feed their gates
    ys1, ys0 = yk + 34.7, yk + 67.7
    for ys, ng, name, bl in ((ys1, 36, "b1", (6.0, 7.0)), (ys0, 18, "b0", (-7.0, -6.0))):
        g = switch(c, ys, ng, bl)
        box(c, "M2", g[0], g[1], g[2], lines[name][1])
        cut(c, 1, (g[0], lines[name][0], g[2], lines[name][1]))

    # tie switch taps to the ring
    for b in ((-11.8, ys1 - 1.7, -10.8, H - 0.2), (10.8, ys1 - 1.7, 11.8, H - 0.2)):
        box(c, "M2", *b)
        for y in (ys1 - 1.7, ys0 - 1.7):
            cut(c, 0, (b[0], y + 0.18, b[2], y + 0.82))
        cut(c, 0, (b[0], H - RING + 0.2, b[2], H - 0.2))

    # lay the m0 and m1 rails
    rails = {"m0": (yk - 2.3, yk - 1.5), "m1": (yk - 1.0, yk - 0.2)}
    for name, r in rails.items():
        box(c, "M3", -54.2, r[0], 54.2, r[1])

    # place the bias resistors and inverters
    yr = yk + 1.2
    for s in (1, -1):
        def at(b):
            return b if s > 0 else mirror(b)
        m_near, m_far = ("m1", "m0") if s > 0 else ("m0", "m1")
        # connect rs1 to m1 and its plate
        bottom, top = res(c, at((-48.0, 0, -47.5, 0))[0], yr, 0.5, 40.0)
        core_strap(c, bottom, rails["m1"])
        tower(c, at((-48.2, top[1], -46.6, top[1] + 1.6)), "M1", "M5")
        box(c, "M5", *at((-48.2, top[1], -44.0, top[1] + 1.6)))
        # connect rs0 to m0 and its plate
        bottom, top = res(c, at((-50.0, 0, -49.5, 0))[0], yr + 39.5, 0.5, 40.0)
        box(c, "M1", *bottom)
        cut(c, 0, bottom)
        box(c, "M2", bottom[0], rails["m0"][0], bottom[2], bottom[3])
        cut(c, 1, (bottom[0], rails["m0"][0], bottom[2], rails["m0"][1]))
        tower(c, at((-50.2, top[1], -48.6, top[1] + 1.6)), "M1", "M5")
        box(c, "M5", *at((-50.2, top[1] - 1.1, -35.0, top[1] + 1.6)))
        # connect ra and rb
        # Each side holds the ra of one bit and the rb of the other, so the columns mirror.
        bottom, ra_top = res(c, at((-52.0, 0, -51.5, 0))[0], yr, 0.5, 80.0)
        core_strap(c, bottom, rails[m_far])
        bottom, rb_top = res(c, at((-54.0, 0, -53.5, 0))[0], yr, 0.5, 80.0)
        core_strap(c, bottom, rails[m_near])

        # wire the inverter
        pad, out, vss, vdd = inverter(c, -60.0 * s, yn + 2.0, s)
        box(c, "M1", ra_top[0], ra_top[1], ra_top[2], yn + 3.3)
        box(c, "M1", min(out[0], ra_top[0]), yn + 3.0, max(out[2], ra_top[2]), yn + 3.3)
        box(c, "M1", rb_top[0], rb_top[1], rb_top[2], yn + 1.1)
        box(c, "M1", *at((-59.2, yn + 0.6, -53.52, yn + 1.1)))
        name = "b0" if s > 0 else "b1"
        feeds = ((pad, lines[name]), (vdd, lines["vdd"]), (vss, (H - RING + 0.2, H - 0.2)))
        for p, line in feeds:
            box(c, "M2", p[0] - 0.05, p[1], p[2] + 0.05, line[1])
            cut(c, 0, p)
            cut(c, 1 if p is not vss else 0, (p[0] - 0.05, line[0], p[2] + 0.05, line[1]))

    # collect the ports
    ports = {
        "tank_p": [("TM2", foot), ("TM1", foot), ("TM2", north), ("TM1", north)],
        "tank_n": [("TM2", mirror(foot)), ("TM1", mirror(foot)), ("TM2", mirror(north)), ("TM1", mirror(north))],
        "tail": [("M3", (-3.0, 0, 3.0, 1.5)), ("M4", (-3.0, 0, 3.0, 1.5))],
        "vtune": [("M3", (-XW, vtune[1], -XW + RING, vtune[3]))],
        "b1": [("M3", (-XW, lines["b1"][0], -XW + RING, lines["b1"][1]))],
        "b0": [("M3", (-XW, lines["b0"][0], -XW + RING, lines["b0"][1]))],
        "vdd": [("M3", (-XW, lines["vdd"][0], -XW + 4.0, lines["vdd"][1]))],
        "vss": [("M3", (-XW, 20.0, -XW + 4.0, 26.0))],
    }
    tower(c, (-XW, 20.0, -XW + RING, 26.0), "M1", "M3")
    box(c, "M3", -XW, 20.0, -XW + 4.0, 26.0)

    # move the origin
    c.transform(pya.DTrans(XW, 0))
    for name in ports:
        ports[name] = [(m, (b[0] + XW, b[1], b[2] + XW, b[3])) for m, b in ports[name]]
    return c, ports


if __name__ == "__main__":
    cell, _ = draw_pqo_core(ly)
    box_um = cell.dbbox()
    ly.write(out)
    print(f"pqo_core: wrote {out}, {box_um.width():.1f} x {box_um.height():.1f} um")

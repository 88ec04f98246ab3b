# PassiveQuadOsc layout
import pya

# Primitives
L = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
     "M1": (8, 0), "M1pin": (8, 2), "M1txt": (8, 25), "V1": (19, 0), "M2": (10, 0), "M2pin": (10, 2), "M2txt": (10, 25),
     "V2": (29, 0), "M3": (30, 0), "M3pin": (30, 2), "M3txt": (30, 25)}
ly = pya.Layout(); ly.dbu = 0.001; ly.technology_name = "sg13g2"
def li(n): return ly.layer(*L[n])
def g5(v):
    return round(v / 0.005) * 0.005
def box(c, n, x1, y1, x2, y2):
    c.shapes(li(n)).insert(pya.DBox(g5(min(x1,x2)), g5(min(y1,y2)), g5(max(x1,x2)), g5(max(y1,y2))))
def pcell(name, **p):
    return ly.create_cell(name, "SG13_dev", p)
def place(parent, child, x, y, rot=0, mirror=False):
    parent.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(rot, mirror, x, y)))
def via1_row(c, x1, x2, y1, y2):
    # Via1 0.19 square, 0.22 space, centred in the box
    n = max(1, int(((x2 - x1) - 0.1 + 0.22) // 0.41)); m = max(1, int(((y2 - y1) - 0.1 + 0.22) // 0.41))
    w = n * 0.41 - 0.22; h = m * 0.41 - 0.22; x0 = g5((x1 + x2 - w) / 2); y0 = g5((y1 + y2 - h) / 2)
    for i in range(n):
        for j in range(m):
            box(c, "V1", x0 + i*0.41, y0 + j*0.41, x0 + i*0.41 + 0.19, y0 + j*0.41 + 0.19)
def label(c, net, layer, x, y, x1, y1, x2, y2):
    box(c, layer + "pin", x1, y1, x2, y2)
    c.shapes(li(layer + "txt")).insert(pya.DText(net, x, y))
PITCH = 0.51
def mos(c, x, y, wf, l, ng, kind="nmos"):
    """One PCell row: gate bar on M1 above, S bar and D bar on M2 over the active. Returns bar boxes."""
    pitch = l + 0.38
    m = pcell(kind, w=f"{round(wf*ng,3)}u", l=f"{l}u", ng=str(ng))
    place(c, m, x, y)
    hb = min(1.0, (wf - 0.2 - 0.21) / 2)
    xa, xb = x + 0.005, x + 0.295 + pitch*ng
    sb = (xa, y + 0.1, xb, y + 0.1 + hb)
    db = (xa, y + wf - 0.1 - hb, xb, y + wf - 0.1)
    for k in range(ng + 1):
        cx = x + 0.15 + pitch*k
        b = sb if k % 2 == 0 else db
        box(c, "M1", cx - 0.105, b[1], cx + 0.105, b[3])
        via1_row(c, cx - 0.105, cx + 0.105, b[1], b[3])
    box(c, "M2", *sb); box(c, "M2", *db)
    # gate bar
    gy = y + wf + 0.18
    x0 = x + 0.15 + 0.08 + 0.11
    box(c, "GatPoly", x0 - 0.15, gy, x0 + pitch*(ng-1) + l + 0.15, gy + 0.36)
    for k in range(ng):
        px = x0 + pitch*k
        box(c, "GatPoly", px, y + wf, px + l, gy + 0.36)
        cx = px + l/2
        box(c, "Cont", cx - 0.08, gy + 0.1, cx + 0.08, gy + 0.26)
    gb = (x0 - 0.15, gy + 0.05, x0 + pitch*(ng-1) + l + 0.15, gy + 0.31)
    box(c, "M1", *gb)
    return {"s": sb, "d": db, "g": gb}
L.update({"M4": (50, 0), "V3": (49, 0), "M5": (67, 0), "V4": (66, 0), "TV1": (125, 0), "TM1": (126, 0),
          "M4pin": (50, 2), "M4txt": (50, 25), "M5pin": (67, 2), "M5txt": (67, 25), "TM1pin": (126, 2), "TM1txt": (126, 25)})
METALS = ["M1", "M2", "M3", "M4", "M5"]
def via_array(c, vl, x1, y1, x2, y2, size=0.19, space=0.22, enc=0.05):
    """Largest grid of square vias inside the box shrunk by enc on every side."""
    pitch = size + space
    n = max(1, int((x2 - x1 - 2*enc + space) // pitch)); m = max(1, int((y2 - y1 - 2*enc + space) // pitch))
    if n > 3 and m > 3 and size < 0.3:  # V*.b1: wider space in arrays over 3 x 3
        space = 0.29; pitch = size + space
        n = max(1, int((x2 - x1 - 2*enc + space) // pitch)); m = max(1, int((y2 - y1 - 2*enc + space) // pitch))
    w = n*pitch - space; h = m*pitch - space
    x0 = g5((x1 + x2 - w) / 2); y0 = g5((y1 + y2 - h) / 2)
    for i in range(n):
        for j in range(m):
            box(c, vl, x0 + i*pitch, y0 + j*pitch, x0 + i*pitch + size, y0 + j*pitch + size)
def overlap(a, b):
    return (max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3]))
def stack(c, x1, y1, x2, y2, lo, hi):
    """Metal from layer lo to hi (names in METALS) over one box, with vias between; box at least 0.3 x 0.3."""
    a, b = METALS.index(lo), METALS.index(hi)
    for k in range(a, b + 1):
        box(c, METALS[k], x1, y1, x2, y2)
    for k in range(a, b):
        via_array(c, f"V{k+1}", x1, y1, x2, y2)
def cap(c, x, y, w, l):
    """cap_cmim w x l at (x, y) = MIM corner. Returns (bottom plate M5 box, top plate TM1 box)."""
    p = pcell("cmim", w=f"{w}u", l=f"{l}u")
    place(c, p, x, y)
    return (x - 0.6, y - 0.6, x + w + 0.6, y + l + 0.6), (x - 0.04, y - 0.04, x + w + 0.04, y + l + 0.04)
def res(c, x, y, w, l):
    """rppd w x l, vertical, at (x, y) = body corner. Returns (bottom head M1 box, top head M1 box)."""
    p = pcell("rppd", w=f"{w}u", l=f"{l}u", b="0")
    place(c, p, x, y)
    return (x + 0.02, y - 0.43, x + w - 0.02, y - 0.13), (x + 0.02, y + l + 0.13, x + w - 0.02, y + l + 0.43)
def ptap(c, x, y, w, l):
    """ptap1 w x l at (x, y). Returns its M1 box."""
    p = pcell("ptap1", w=f"{w}u", l=f"{l}u")
    place(c, p, x, y)
    b = [s.dbox for s in p.each_shape(li("M1"))][0]
    return (x + b.left, y + b.bottom, x + b.right, y + b.top)
def ntap(c, x, y, w, l):
    p = pcell("ntap1", w=f"{w}u", l=f"{l}u")
    place(c, p, x, y)
    b = [s.dbox for s in p.each_shape(li("M1"))][0]
    return (x + b.left, y + b.bottom, x + b.right, y + b.top)


# ==================== Oscillator core ====================

L.update({"TV2": (133, 0), "TM2": (134, 0), "TM2pin": (134, 2), "TM2txt": (134, 25)})
LEVELS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
CUTS = [("V1", 0.19, 0.22, 0.05), ("V2", 0.19, 0.22, 0.05), ("V3", 0.19, 0.22, 0.05), ("V4", 0.19, 0.22, 0.05),
        ("TV1", 0.42, 0.42, 0.42), ("TV2", 0.9, 1.06, 0.5)]

# Shapes are drawn about the axis x = 0 from the south edge y = 0, then moved to a lower-left origin.
XW = 80.0
RING = 2.0


def tower(c, b, lo, hi):
    """Metal lo..hi over one box, with full via arrays between."""
    a, z = LEVELS.index(lo), LEVELS.index(hi)
    for k in range(a, z + 1):
        box(c, LEVELS[k], *b)
    for k in range(a, z):
        v, size, space, enc = CUTS[k]
        via_array(c, v, *b, size=size, space=space, enc=enc)


def cut(c, k, b):
    """Via array between LEVELS[k] and LEVELS[k + 1] inside box b."""
    v, size, space, enc = CUTS[k]
    via_array(c, v, *b, size=size, space=space, enc=enc)


def mirror(b):
    return (-b[2], b[1], -b[0], b[3])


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
        bottom, top = res(c, at((-75.0, 0, -74.0, 0))[0], yj - 0.28 - 86.0, 1.0, 86.0)
        box(c, "M1", *top)
        box(c, "M1", bottom[0], RING - 0.5, bottom[2], bottom[3])
        _, high = res(c, at((-77.0, 0, -76.0, 0))[0], yj + 0.28, 1.0, 24.0)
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


# ==================== Tail bias and amplitude limiter ====================

FINGER, LENGTH, PITCH = 5.0, 0.5, 0.88
ROWS, PAIR, GAP = 12, 13.0, 0.5
ARRAY_TOP = PAIR*ROWS/2 - 0.2
STRAP, STRAP_PITCH = 1.0, 2.2
EAST, NORTH = 82.56, 108.3
AXIS = 57.6
SWITCH_Y = 79.6
LIMITER_Y = 95.6
RES_PITCH = 1.35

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


def chain(c, xs, h):
    """Series rppd columns joined alternately at the top and the bottom; returns the first and last bottom heads."""
    heads = [res(c, x, LIMITER_Y, 0.5, h) for x in xs]
    for i in range(len(xs) - 1):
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

    # Place the two 1 pF caps over the array corner
    source_top = mim(cell, 3.2, 67.6, 25.8)
    filter_top = mim(cell, 30.9, 67.6, 25.8)
    island(cell, (19.5, 96.0, 22.5, 98.0), source_top[3] - 1.0)
    box(cell, "M2", 20.0, 96.0, 22.0, 99.9)
    island(cell, (31.0, 96.0, 34.0, 98.0), filter_top[3] - 1.0)
    box(cell, "M2", 32.2, 94.3, 32.8, 96.0)

    # Draw the threshold divider and replica
    roff = chain(cell, [0.5 + RES_PITCH*i for i in range(8)], 11.75)
    rtop = chain(cell, [12.6 + RES_PITCH*i for i in range(2)], 8.5)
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

    # Draw the lim_src resistor, two columns, with its substrate tie
    upper = res(cell, 15.3, 96.6, 0.5, 7.7)
    lower = res(cell, 15.3 + RES_PITCH, 96.6, 0.5, 7.7)
    box(cell, "M1", upper[1][0], upper[1][1], lower[1][2], upper[1][3])
    h = upper[0]
    via_array(cell, "V1", h[0], h[1], h[2], h[3])
    box(cell, "M2", h[0], h[1], h[2], 99.9)
    ptap(cell, 18.2, 96.0, 1, 10)
    h = lower[0]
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

        xs = [flip_x((44.7 + RES_PITCH*i, 0, 45.2 + RES_PITCH*i, 0))[0] for i in range(8)]
        bias_end, gate_end = chain(cell, xs, 12.0)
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


# ==================== Tank buffer ====================

BUFFER_HEIGHT = 96.4
SINK_FINGERS, SINK_ROWS = 1298, 15

# Metal4 bus heights
VDD_BUS = (10.0, 18.0)
DRAIN_BUS = (34.5, 38.5)
EN_BUS = (42.5, 44.5)
VSS_BUS = (58.0, 66.0)
NBIAS_BUS = (70.0, 72.0)


def buffer_strap(c, x1, x2, y1, y2, hits=(), buses=()):
    """Metal3 strap with Via2 onto Metal2 boxes and Via3 onto Metal4 bus ranges."""
    box(c, "M3", x1, y1, x2, y2)
    for h in hits:
        via_array(c, "V2", *overlap((x1, y1, x2, y2), h))
    for b in buses:
        via_array(c, "V3", x1, max(y1, b[0]), x2, min(y2, b[1]))


def gate_strip(c, g, x2=None):
    box(c, "M2", g[0], g[1], g[2] if x2 is None else x2, g[3])
    via1_row(c, g[0], g[2], g[1], g[3])


def draw_half(c):
    """The p side, left of the axis at x = 0; the n side is its mirror image."""
    ports = {}

    # place follower, cascode and enable rows, east ends aligned
    x1 = -4.6
    follow = [mos(c, x1 - 25.8, 0.5 + 10.0*i, 9, 0.13, 50) for i in range(2)]
    cascode = mos(c, x1 - 23.25, 20.5, 10, 0.13, 45)
    enable = mos(c, x1 - 15.6, 31.5, 10, 0.13, 30)
    for row in follow + [enable]:
        gate_strip(c, row["g"])
    gate_strip(c, cascode["g"], x2=0.0)
    ports["vcasc"] = cascode["g"]

    # strap the rows on alternating tracks
    out_hits = [row["s"] for row in follow] + [cascode["s"]]
    for j in range(11):
        xa, xb = x1 - 1.3 - 2.0*j, x1 - 0.3 - 2.0*j
        if j % 2 == 0:
            buffer_strap(c, xa, xb, 0.0, cascode["s"][3], out_hits)
            if j <= 6:
                buffer_strap(c, xa, xb, cascode["d"][1], enable["s"][3], [cascode["d"], enable["s"]])
                buffer_strap(c, xa, xb, enable["g"][1] - 0.05, EN_BUS[1], [enable["g"]], [EN_BUS])
        else:
            buffer_strap(c, xa, xb, follow[0]["d"][1], follow[1]["d"][3], [row["d"] for row in follow], [VDD_BUS])
            if j <= 5:
                buffer_strap(c, xa, xb, DRAIN_BUS[0], enable["d"][3], [enable["d"]], [DRAIN_BUS])
    out = (x1 - 21.3, 0.0, x1 - 0.3, 1.6)
    box(c, "M3", *out)
    ports["out"] = out

    # bring the follower gates up to the north edge
    gate = follow[0]["g"]
    for xa in (x1 - 25.6, x1 - 23.6):
        buffer_strap(c, xa, xa + 1.2, gate[1] - 0.05, BUFFER_HEIGHT, [row["g"] for row in follow])
    tank = (x1 - 25.6, BUFFER_HEIGHT - 1.5, x1 - 22.4, BUFFER_HEIGHT)
    box(c, "M3", *tank)
    ports["tank"] = tank

    # tap the column on both sides
    for xa in (x1 - 27.4, x1 + 0.6):
        ptap(c, xa, 0.2, 1, round(VSS_BUS[1] - 0.2, 3))
        stack(c, xa, VSS_BUS[0], xa + 1, VSS_BUS[1], "M1", "M4")

    # draw the sink as rows of fingers with a tap row every fourth row
    rows = [SINK_FINGERS // SINK_ROWS + (k < SINK_FINGERS % SINK_ROWS) for k in range(SINK_ROWS)]
    width = round(0.3 + max(rows)*0.88, 3)
    xs = round(x1 - 28.0 - width, 3)
    y = 0.2
    sink, taps = [], []
    for k, fingers in enumerate(rows):
        if k % 4 == 0:
            taps.append(ptap(c, xs, y, width, 0.8))
            y += 1.3
        sink.append(mos(c, xs, y, 5, 0.5, fingers))
        y += 6.0
    taps.append(ptap(c, xs, y, width, 0.8))
    for t in taps:
        box(c, "M2", *t)
        via1_row(c, t[0], t[2], t[1], t[3])

    # join the sink gates on a Metal2 spine at the outer end
    for row in sink:
        g = row["g"]
        box(c, "M1", xs - 1.6, g[1], g[0] + 0.1, g[3])
        via1_row(c, xs - 1.6, xs - 0.6, g[1], g[3])
    box(c, "M2", xs - 1.6, sink[0]["g"][1], xs - 0.6, sink[-1]["g"][3])
    stack(c, xs - 1.6, NBIAS_BUS[0], xs - 0.6, NBIAS_BUS[1], "M2", "M4")

    # strap sink sources to vss and drains to the enable row
    y1, y2 = taps[0][1], taps[-1][3]
    for i in range(int((min(rows)*0.88 - 0.6) // 4.4)):
        xa = xs + 0.6 + 4.4*i
        buffer_strap(c, xa, xa + 1.0, y1, y2, [row["s"] for row in sink] + taps, [VSS_BUS])
        buffer_strap(c, xa + 2.2, xa + 3.2, y1, y2, [row["d"] for row in sink], [DRAIN_BUS])
    box(c, "M4", xs, DRAIN_BUS[0], x1 - 2.3, DRAIN_BUS[1])
    ports["west"] = xs - 2.0
    return ports


def draw_pqo_buffer(ly):
    cell = ly.create_cell("pqo_buffer")

    # draw one side and mirror it about the axis
    half = ly.create_cell("pqo_buffer_half")
    side = draw_half(half)
    for t in (pya.DTrans(), pya.DTrans(pya.DTrans.M90, 0, 0)):
        cell.insert(pya.DCellInstArray(half.cell_index(), t)).flatten(1)
    ly.delete_cell(half.cell_index())
    west = side["west"]

    # run the shared buses across the full width
    for bus in (VDD_BUS, EN_BUS, VSS_BUS, NBIAS_BUS):
        box(cell, "M4", west, bus[0], -west, bus[1])

    # bias the cascode gates: vdd, top resistor, replica, bottom resistor, vss
    top = res(cell, -1.25, 2.5, 0.5, 42)
    bottom = res(cell, 1.5, 2.5, 0.5, 21)
    replica = mos(cell, 1.475, 24.8, 2, 0.13, 1)
    pad = (-1.3, top[0][3] - 0.6, -0.7, top[0][3])
    stack(cell, *pad, "M1", "M3")
    buffer_strap(cell, pad[0], pad[2], pad[1], VDD_BUS[1], buses=[VDD_BUS])
    box(cell, "M1", bottom[0][0], bottom[0][1], 3.5, bottom[0][3])
    box(cell, "M1", 1.52, bottom[1][1], 1.73, replica["s"][1])
    g = replica["g"]
    via1_row(cell, g[0], g[2], g[1], g[3])
    vcasc = side["vcasc"]
    box(cell, "M2", g[0], replica["d"][1], g[2], vcasc[3])
    box(cell, "M2", 0.2, vcasc[1], 0.8, top[1][1])

    # place the decoupling cap and bring its top plate down south of it
    plate, top_plate = cap(cell, -22.35, 50.44, 44.7, 44.7)
    yb = top_plate[1]
    box(cell, "TM1", -1.0, yb - 6.0, 1.0, yb + 2.0)
    island = (-1.0, yb - 5.5, 1.0, yb - 2.5)
    via_array(cell, "TV1", *island, size=0.42, space=0.42, enc=0.42)
    stack(cell, *island, "M2", "M5")
    box(cell, "M2", -1.3, top[1][1] - 0.1, 1.0, island[3])
    via1_row(cell, top[1][0], top[1][2], top[1][1], top[1][3])
    # Via4 sits in the bottom plate margin only, to keep it out from under the MIM.
    for xa in (plate[0], plate[2] - 0.6):
        via_array(cell, "V4", xa, VSS_BUS[0], xa + 0.6, VSS_BUS[1])

    # collect ports, mirrored for the n side
    ports = {
        "tank_p": [("M3", side["tank"])], "tank_n": [("M3", mirror(side["tank"]))],
        "out_p": [("M3", side["out"])], "out_n": [("M3", mirror(side["out"]))],
    }
    for name, bus in (("nbias", NBIAS_BUS), ("en", EN_BUS), ("vdd", VDD_BUS), ("vss", VSS_BUS)):
        ports[name] = [("M4", (west, bus[0], west + 2.0, bus[1]))]
    return cell, ports


# ==================== Quadrature hybrid ====================

# Coordinates are centred on the channel until the final move to a lower-left origin.
# Phase columns are shared by both resistor rows, with the I pair (A, C) and the Q pair (B, D)
# each symmetric about x = 0.
COLUMN = {"D": -5.25, "A": -1.75, "C": 1.75, "B": 5.25}
DUMMY = 8.75
# Quadrant (x sign, y sign) of each phase's stage 1 cap. Its stage 2 partner sits outside it.
QUADRANT = {"A": (-1, 1), "B": (1, 1), "C": (1, -1), "D": (-1, -1)}
NEXT = {"A": "B", "B": "C", "C": "D", "D": "A"}
OUT = {"A": "i_p", "B": "q_n", "C": "i_n", "D": "q_p"}
DRIVE = {"A": "in_p", "B": "in_p", "C": "in_n", "D": "in_n"}

C1, C2 = 17.7, 14.6
EDGE = 9.0                    # channel half height, where the bottom plates begin
INNER = 0.9                   # stage 1 MIM edge nearest x = 0
BAR = INNER + C1 + 1.2        # vss bar between stage 1 and stage 2 bottom plates
OUTER = BAR + 2.0             # stage 2 MIM edge nearest x = 0
HYBRID_WIDTH, HYBRID_HEIGHT = 2 * (OUTER + C2 + 0.6), 2 * (EDGE + C1 + 1.2)

# Metal3 tracks in the channel, y of the lower edge
TRACK = 0.3
TOP_TRACK = {"in_p": 4.7, "in_n": 5.3, "vss": 5.9}
BOTTOM_TRACK = [("vss", -5.0), ("i_p", -5.6), ("i_n", -6.2), ("vss", -6.8),
                ("q_p", -7.4), ("q_n", -8.0), ("vss", -8.6)]
# Inner edges of the out straps (top cap, bottom cap) and of the vss straps beside them
OUT_X = (OUTER - 0.6, OUTER + 2.4)
SHIELD_X = (OUTER + 1.0, OUTER + 4.0)


def draw_pqo_hybrid(ly):
    cell = ly.create_cell("pqo_hybrid")
    ports = {}
    out_track = {net: y for net, y in BOTTOM_TRACK if net != "vss"}
    vss_track = [TOP_TRACK["vss"]] + [y for net, y in BOTTOM_TRACK if net == "vss"]

    # Place caps in rotated quadrants
    for sx, sy in QUADRANT.values():
        for size, edge in ((C1, INNER), (C2, OUTER)):
            cap(cell, edge if sx > 0 else -edge - size, EDGE + 0.6 if sy > 0 else -EDGE - 0.6 - size, size, size)

        # Join the quadrant's top plates
        y = sy * (EDGE + 0.6 + C2 / 2)
        box(cell, "TM1", sx * (INNER + C1 - 0.6), y - 2, sx * (OUTER + 0.8), y + 2)

    # Place both resistor rows
    for x in list(COLUMN.values()) + [-DUMMY, DUMMY]:
        res(cell, x - 1, 0.9, 2, 2.82)
        res(cell, x - 1, -3.72, 2, 2.82)
        box(cell, "M1", x - 0.98, -0.77, x + 0.98, 0.77)

    # Tie dummies and taps to vss
    for sx in (-1, 1):
        tap = ptap(cell, sx * 10.85 - 0.5, -4.3, 1, 8.6)
        for y1, y2 in ((3.85, 4.15), (-0.3, 0.3), (-4.15, -3.85)):
            box(cell, "M1", sx * (DUMMY - 0.5), y1, tap[0] if sx > 0 else tap[2], y2)
        x = (tap[0] + tap[2]) / 2
        box(cell, "M2", x - 0.25, 3.5, x + 0.25, TOP_TRACK["vss"] + TRACK)
        via_array(cell, "V1", x - 0.25, 3.5, x + 0.25, 4.2)
        via_array(cell, "V2", x - 0.25, TOP_TRACK["vss"], x + 0.25, TOP_TRACK["vss"] + TRACK)

    # Draw the channel tracks
    y = TOP_TRACK["vss"]
    box(cell, "M3", -HYBRID_WIDTH / 2, y, HYBRID_WIDTH / 2, y + TRACK)
    box(cell, "M3", 6.5, TOP_TRACK["in_n"], -16, TOP_TRACK["in_n"] + TRACK)
    box(cell, "M3", -6.5, TOP_TRACK["in_p"], 16, TOP_TRACK["in_p"] + TRACK)

    # Every out track gets the same span, so each output carries the same wire.
    for net, y in BOTTOM_TRACK:
        span = SHIELD_X[1] + 0.8 if net == "vss" else OUT_X[1] + 1.0
        box(cell, "M3", -span, y, span, y + TRACK)

    # Join stage 1 plates per side
    for sx, net in ((-1, "in_n"), (1, "in_p")):
        x1, x2 = sorted((sx * 14, sx * 16))
        box(cell, "M5", x1, -EDGE, x2, EDGE)
        stack(cell, x1, TOP_TRACK[net], x2, TOP_TRACK[net] + TRACK, "M3", "M5")

    # Shield every stage 2 plate and out strap with vss on Metal5. Unshielded, each output
    # couples about 1.5 fF to a drive plate or a neighbouring strap, which costs 0.2 degrees.
    for sx in (-1, 1):
        for edge, y1, y2 in [(BAR, -HYBRID_HEIGHT / 2, HYBRID_HEIGHT / 2)] + [(x, -EDGE + 0.4, EDGE - 0.4) for x in SHIELD_X]:
            x1, x2 = sorted((sx * edge, sx * (edge + 0.8)))
            box(cell, "M5", x1, y1, x2, y2)
            for y in vss_track:
                stack(cell, x1, y, x2, y + TRACK, "M3", "M5")

    # Bring stage 2 plates to out tracks
    for phase, (sx, sy) in QUADRANT.items():
        edge = OUT_X[0] if sy > 0 else OUT_X[1]
        x1, x2 = sorted((sx * edge, sx * (edge + 1.0)))
        box(cell, "M5", x1, -sy * (EDGE - 0.6), x2, sy * EDGE)
        y = out_track[OUT[NEXT[phase]]]
        stack(cell, x1, y, x2, y + TRACK, "M3", "M5")

    # Shield the output drops
    bottom = -HYBRID_HEIGHT / 2 + 1.6
    box(cell, "M3", -7.2, bottom, 7.2, -9.2)
    for x in (-7.0, -3.5, 0.0, 3.5, 7.0):
        box(cell, "M2", x - 0.2, bottom, x + 0.2, -4.3)
        via_array(cell, "V2", x - 0.2, bottom, x + 0.2, -9.2)
        for y in vss_track[1:]:
            via_array(cell, "V2", x - 0.2, y, x + 0.2, y + TRACK)

    for phase, x in COLUMN.items():
        sx, sy = QUADRANT[phase]

        # Run the junction to its top plate
        stack(cell, x - 0.98, -0.75, x + 0.98, 0.75, "M1", "M5")
        via_array(cell, "TV1", x - 0.31, -0.75, x + 0.31, 0.75, size=0.42, space=0.42, enc=0.1)
        box(cell, "TM1", x - 0.82, -sy * 1.1, x + 0.82, sy * (EDGE + 2.0))

        # Connect the drive head
        y = TOP_TRACK[DRIVE[phase]]
        box(cell, "M2", x - 0.98, 3.85, x + 0.98, 4.15)
        via_array(cell, "V1", x - 0.98, 3.85, x + 0.98, 4.15)
        box(cell, "M2", x - 0.2, 3.85, x + 0.2, y + TRACK)
        via_array(cell, "V2", x - 0.2, y, x + 0.2, y + TRACK)

        # Drop the output to its port
        net = OUT[phase]
        y = out_track[net]
        box(cell, "M2", x - 0.98, -4.15, x + 0.98, -3.85)
        via_array(cell, "V1", x - 0.98, -4.15, x + 0.98, -3.85)
        box(cell, "M2", x - 0.2, -HYBRID_HEIGHT / 2, x + 0.2, -3.85)
        via_array(cell, "V2", x - 0.2, y, x + 0.2, y + TRACK)
        pad = (x - 1, -HYBRID_HEIGHT / 2, x + 1, -HYBRID_HEIGHT / 2 + 1)
        box(cell, "M2", *pad)
        box(cell, "M3", *pad)
        via_array(cell, "V2", *pad)
        ports[net] = [("M3", pad)]

    # Place drive and vss ports
    for sx, net in ((-1, "in_n"), (1, "in_p")):
        x = sx * (INNER + C1 / 2)
        ports[net] = [("M5", (x - 1, HYBRID_HEIGHT / 2 - 1, x + 1, HYBRID_HEIGHT / 2))]
    pad = (-HYBRID_WIDTH / 2, TOP_TRACK["vss"], -HYBRID_WIDTH / 2 + 2, TOP_TRACK["vss"] + 2)
    box(cell, "M3", *pad)
    ports["vss"] = [("M3", pad)]

    # Move the origin to lower left
    cell.transform(pya.DTrans(HYBRID_WIDTH / 2, HYBRID_HEIGHT / 2))
    shift = (HYBRID_WIDTH / 2, HYBRID_HEIGHT / 2) * 2
    ports = {net: [(metal, tuple(round(v + d, 3) for v, d in zip(b, shift))) for metal, b in boxes]
             for net, boxes in ports.items()}
    return cell, ports


# ==================== Top ====================


def shifted(ports, dx, dy, flip=False):
    """Port boxes of a leaf placed at (dx, dy), mirrored about its y axis first if flip."""
    out = {}
    for net, pieces in ports.items():
        out[net] = []
        for metal, b in pieces:
            x1, x2 = (-b[2], -b[0]) if flip else (b[0], b[2])
            out[net].append((metal, (x1 + dx, b[1] + dy, x2 + dx, b[3] + dy)))
    return out


def only(ports, net):
    """The one box of a port, with its metal."""
    return ports[net][0]


def lowest(ports, net):
    """The southmost box of a port that has several."""
    return min(ports[net], key=lambda piece: piece[1][1])


def highest(ports, net):
    return max(ports[net], key=lambda piece: piece[1][3])


def draw_pqo_top(ly):
    top = ly.create_cell("pqo_top")
    pins = []

    # Build the leaves
    core, core_ports = draw_pqo_core(ly)
    bias, bias_ports = draw_pqo_bias(ly)
    buffer, buffer_ports = draw_pqo_buffer(ly)
    hybrid, hybrid_ports = draw_pqo_hybrid(ly)
    bias_box, core_box = bias.dbbox(), core.dbbox()

    # Stack hybrid, buffer, bias and core about the axis x = 0
    y_hybrid = OUT_STUB
    y_buffer = y_hybrid + HYBRID_HEIGHT + 8.0
    y_bias = y_buffer + BUFFER_HEIGHT + 18.0
    y_core = y_bias + bias_box.height() + 24.0
    x_bias = -(bias_box.left + bias_box.right) / 2
    x_core = -(core_box.left + core_box.right) / 2
    top.insert(pya.DCellInstArray(hybrid.cell_index(), pya.DTrans(pya.DTrans.M90, HYBRID_WIDTH / 2, y_hybrid)))
    top.insert(pya.DCellInstArray(buffer.cell_index(), pya.DTrans(0, y_buffer)))
    top.insert(pya.DCellInstArray(bias.cell_index(), pya.DTrans(x_bias, y_bias)))
    top.insert(pya.DCellInstArray(core.cell_index(), pya.DTrans(x_core, y_core)))
    hyb = shifted(hybrid_ports, HYBRID_WIDTH / 2, y_hybrid, flip=True)
    buf = shifted(buffer_ports, 0.0, y_buffer)
    bia = shifted(bias_ports, x_bias, y_bias)
    cor = shifted(core_ports, x_core, y_core)
    bias_east = x_bias + bias_box.right
    bias_west = x_bias + bias_box.left
    bias_top = y_bias + bias_box.top

    # Take the four outputs straight down to the south edge
    for net in ("i_p", "i_n", "q_p", "q_n"):
        metal, b = only(hyb, net)
        box(top, "M3", b[0], 0.0, b[2], b[3])
        pins.append((net, "M3", (b[0], 0.0, b[2], 1.0)))

    # Join the followers to the hybrid inputs
    for side in ("p", "n"):
        metal, port = only(hyb, "in_" + side)
        _, out = only(buf, "out_" + side)
        x1, x2 = port[0], port[2]
        box(top, "M5", x1, port[1], x2, out[3])
        tower(top, (x1, out[1], x2, out[3]), "M3", "M5")

    # Bring each tank side from the core down past the bias to the buffer and the limiter
    for side, sign in (("p", -1), ("n", 1)):
        _, south = lowest(cor, "tank_" + side)
        _, gate = only(buf, "tank_" + side)
        _, limiter = only(bia, "tank_" + side)
        x_run = sign * (max(abs(bias_west), abs(bias_east)) + TANK_CLEAR)
        run = tuple(sorted((x_run, x_run + sign * TANK_WIDTH)))
        upper = (bias_top + 6.0, bias_top + 6.0 + TANK_WIDTH)
        lower = (y_buffer + BUFFER_HEIGHT + 6.0, y_buffer + BUFFER_HEIGHT + 6.0 + TANK_WIDTH)
        box(top, "TM1", south[0], upper[0], south[2], south[1] + 2.0)
        box(top, "TM1", min(run[0], south[0], limiter[0]), upper[0], max(run[1], south[2], limiter[2]), upper[1])
        box(top, "TM1", run[0], lower[0], run[1], upper[1])
        xs = (gate[0] - 1.0, gate[2] + 1.0)
        box(top, "TM1", min(run[0], xs[0]), lower[0], max(run[1], xs[1]), lower[1])
        tower(top, (xs[0], lower[0], xs[1], lower[1]), "M3", "TM1")
        box(top, "M3", gate[0], gate[1], gate[2], lower[1])
        box(top, "TM1", limiter[0], limiter[1], limiter[2], upper[1])

    # Feed the tail from the bias along the channel under the core
    _, tail_in = only(bia, "tail")
    _, tail_out = only(cor, "tail")
    channel = (bias_top + 14.0, bias_top + 14.0 + TAIL_WIDTH)
    x_tail = bias_east + 2.0
    box(top, "M4", tail_in[0], tail_in[1], x_tail + TAIL_WIDTH, tail_in[3])
    box(top, "M4", x_tail, tail_in[1], x_tail + TAIL_WIDTH, channel[1])
    box(top, "M4", tail_out[0], channel[0], x_tail + TAIL_WIDTH, channel[1])
    box(top, "M4", tail_out[0], channel[0], tail_out[2], tail_out[3])

    # Feed nbias from the bias to the buffer along the channel under the bias
    _, source = only(bia, "nbias")
    _, sink = only(buf, "nbias")
    rail = (y_buffer + BUFFER_HEIGHT + 2.0, y_buffer + BUFFER_HEIGHT + 4.0)
    box(top, "M3", source[0], rail[0], source[2], source[1] + 1.0)
    tower(top, (source[0], rail[0], source[2], rail[1]), "M2", "M3")
    box(top, "M2", X_NBIAS, rail[0], source[2], rail[1])
    box(top, "M2", X_NBIAS, sink[1], X_NBIAS + 2.0, rail[1])
    box(top, "M4", X_NBIAS, sink[1], sink[0] + 1.0, sink[3])
    tower(top, (X_NBIAS, sink[1], X_NBIAS + 2.0, sink[3]), "M2", "M4")

    # Draw the supply trunks on the west side
    south, north = 0.0, y_core + core_box.height()
    trunks = {"vdd": X_VDD, "vss": X_VSS}
    for net, x in trunks.items():
        box(top, "M5", x, south, x + TRUNK_WIDTH, north)
        pins.append((net, "M5", (x, north - 10.0, x + TRUNK_WIDTH, north)))
    for ports in (buf, bia, cor):
        for net, x in trunks.items():
            metal, b = only(ports, net)
            middle = (b[1] + b[3]) / 2
            y1, y2 = max(b[1], middle - FEED_HALF), min(b[3], middle + FEED_HALF)
            box(top, metal, x, y1, b[0] + 1.0, y2)
            tower(top, (x, y1, x + TRUNK_WIDTH, y2), metal, "M5")
    _, b = only(hyb, "vss")
    box(top, "M3", b[0], b[1], HYBRID_WIDTH / 2 + 6.0, b[3])
    box(top, "M3", HYBRID_WIDTH / 2 + 4.0, b[1], HYBRID_WIDTH / 2 + 6.0, y_buffer - 2.0)
    tower(top, (HYBRID_WIDTH / 2 + 4.0, y_buffer - 4.0, HYBRID_WIDTH / 2 + 6.0, y_buffer - 2.0), "M2", "M3")
    box(top, "M2", X_VSS, y_buffer - 4.0, HYBRID_WIDTH / 2 + 6.0, y_buffer - 2.0)
    tower(top, (X_VSS, y_buffer - 4.0, X_VSS + TRUNK_WIDTH, y_buffer - 2.0), "M2", "M5")

    # Join en of the bias and the buffer on a west riser
    _, b_en = only(buf, "en")
    _, a_en = only(bia, "en")
    box(top, "M4", X_EN, b_en[1], b_en[0] + 1.0, b_en[3])
    tower(top, (X_EN, b_en[1], X_EN + 2.0, b_en[3]), "M2", "M4")
    box(top, "M2", X_EN, b_en[1], X_EN + 2.0, a_en[3])
    tower(top, (X_EN, a_en[1], X_EN + 2.0, a_en[3]), "M2", "M3")
    box(top, "M3", X_PIN, a_en[1], a_en[0] + 1.0, a_en[3])
    pins.append(("en", "M3", (X_PIN, a_en[1], X_PIN + 2.0, a_en[3])))

    # Bring the remaining controls out to the west edge
    for ports, net in ((bia, "iref"), (bia, "boost"), (cor, "vtune"), (cor, "b1"), (cor, "b0")):
        metal, b = only(ports, net)
        box(top, metal, X_PIN, b[1], b[0] + 1.0, b[3])
        pins.append((net, metal, (X_PIN, b[1], X_PIN + 2.0, b[3])))

    # Mark the tank ports on the north edge for the inductor
    for net in ("tank_p", "tank_n"):
        metal, b = highest(cor, net)
        pins.append((net, "TM1", b))

    for net, metal, b in pins:
        label(top, net, metal, (b[0] + b[2]) / 2, (b[1] + b[3]) / 2, *b)
    return top


OUT_STUB = 12.0
TANK_WIDTH, TANK_CLEAR, TAIL_WIDTH, TRUNK_WIDTH, FEED_HALF = 6.0, 8.0, 6.0, 8.0, 4.0
X_NBIAS, X_EN = -115.0, -119.0
X_VSS, X_VDD = -131.0, -143.0
X_PIN = -150.0

if __name__ == "__main__":
    cell = draw_pqo_top(ly)
    box_um = cell.dbbox()
    ly.write(out)
    print(f"pqo_top: wrote {out}, {box_um.width():.1f} x {box_um.height():.1f} um")

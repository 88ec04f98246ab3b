# Layout primitives
import pya

from rppd import ohms

L = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
     "M1": (8, 0), "M1pin": (8, 2), "M1txt": (8, 25), "V1": (19, 0), "M2": (10, 0), "M2pin": (10, 2), "M2txt": (10, 25),
     "V2": (29, 0), "M3": (30, 0), "M3pin": (30, 2), "M3txt": (30, 25), "V3": (49, 0), "M4": (50, 0), "M4pin": (50, 2),
     "M4txt": (50, 25), "V4": (66, 0), "M5": (67, 0), "M5pin": (67, 2), "M5txt": (67, 25), "TV1": (125, 0),
     "TM1": (126, 0), "TM1pin": (126, 2), "TM1txt": (126, 25), "TV2": (133, 0), "TM2": (134, 0), "TM2pin": (134, 2),
     "TM2txt": (134, 25)}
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
LVS_LENGTH = 0.01
def column_length(w, l, columns, joint=0.0):
    """Length of each of a number of series rppd columns w wide that add up to one w x l device.

    Every column brings its own pair of heads, so each is shorter than l / columns. joint is the
    resistance of each wire between two columns, in ohms. LVS compares the summed length with
    l within LVS_LENGTH, which bounds the number of columns.
    """
    target = ohms(w, l) - (columns - 1) * joint
    per_um = ohms(w, 2.0) - ohms(w, 1.0)
    head = ohms(w, 1.0) - per_um
    length = round(g5((target / columns - head) / per_um), 3)
    if columns * length < l * (1 - LVS_LENGTH):
        raise ValueError(f"{columns} columns of {length} um fall more than {LVS_LENGTH:.0%} short of the "
                         f"{l} um rppd, which LVS refuses; draw fewer, longer columns")
    return length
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


LEVELS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
CUTS = [("V1", 0.19, 0.22, 0.05), ("V2", 0.19, 0.22, 0.05), ("V3", 0.19, 0.22, 0.05), ("V4", 0.19, 0.22, 0.05),
        ("TV1", 0.42, 0.42, 0.42), ("TV2", 0.9, 1.06, 0.5)]


def tower(c, b, lo, hi):
    """Metal lo..hi over one box, with full via arrays between."""
    a, z = LEVELS.index(lo), LEVELS.index(hi)
    for k in range(a, z + 1):
        box(c, LEVELS[k], *b)
    for k in range(a, z):
        v, size, space, enc = CUTS[k]
        via_array(c, v, *b, size=size, space=space, enc=enc)


def mirror(b):
    return (-b[2], b[1], -b[0], b[3])

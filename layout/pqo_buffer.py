# Tank buffer layout
import sys
from pathlib import Path

import pya

# Put this folder on sys.path, because klayout -r does not add it.
sys.path.insert(0, str(Path(__file__).resolve().parent))
from primitives import box, cap, ly, mirror, mos, overlap, ptap, res, stack, via1_row, via_array  # noqa: E402

BUFFER_HEIGHT = 96.4
SINK_FINGERS, SINK_ROWS = 1288, 15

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


if __name__ == "__main__":
    cell, _ = draw_pqo_buffer(ly)
    box_um = cell.dbbox()
    ly.write(out)
    print(f"pqo_buffer: wrote {out}, {box_um.width():.1f} x {box_um.height():.1f} um")

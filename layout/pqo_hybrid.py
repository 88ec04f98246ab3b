# Quadrature hybrid layout
import sys
from pathlib import Path

import pya

# Put this folder on sys.path, because klayout -r does not add it.
sys.path.insert(0, str(Path(__file__).resolve().parent))
from primitives import box, cap, ly, ptap, res, stack, via_array  # noqa: E402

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


if __name__ == "__main__":
    cell, _ = draw_pqo_hybrid(ly)
    box_um = cell.dbbox()
    ly.write(out)
    print(f"pqo_hybrid: wrote {out}, {box_um.width():.1f} x {box_um.height():.1f} um")

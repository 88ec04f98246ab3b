# PassiveQuadOsc layout
import sys
from pathlib import Path

import pya

# Put this folder on sys.path, because klayout -r does not add it.
sys.path.insert(0, str(Path(__file__).resolve().parent))
from primitives import box, li, ly, tower  # noqa: E402
from pqo_bias import draw_pqo_bias, mim  # noqa: E402
from pqo_buffer import BUFFER_HEIGHT, draw_pqo_buffer  # noqa: E402
from pqo_core import draw_pqo_core  # noqa: E402
from pqo_hybrid import HYBRID_HEIGHT, HYBRID_WIDTH, draw_pqo_hybrid  # noqa: E402


def label(c, net, layer, x, y, x1, y1, x2, y2):
    box(c, layer + "pin", x1, y1, x2, y2)
    c.shapes(li(layer + "txt")).insert(pya.DText(net, x, y))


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

    # Place the reference filter cap west of the bias, under the iref line
    # Its bottom plate joins the vss trunk on Metal5 and its top plate drops onto the iref line.
    plate = mim(top, X_IREF_CAP, y_bias + 50.0, 25.8)
    box(top, "M5", X_VSS, y_bias + 55.0, X_IREF_CAP + 5.0, y_bias + 59.0)
    _, b = only(bia, "iref")
    drop = (X_IREF_CAP + 10.0, b[1] + 0.8, X_IREF_CAP + 14.0, b[3] - 1.7)
    box(top, "TM1", drop[0], plate[3] - 1.0, drop[2], drop[3])
    tower(top, drop, "M3", "TM1")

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
X_IREF_CAP = -100.0
X_VSS, X_VDD = -131.0, -143.0
X_PIN = -150.0

if __name__ == "__main__":
    cell = draw_pqo_top(ly)
    box_um = cell.dbbox()
    ly.write(out)
    print(f"pqo_top: wrote {out}, {box_um.width():.1f} x {box_um.height():.1f} um")

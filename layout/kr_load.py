import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import draw

PITCH = 20.0
EDGE = 0.7
DEGEN_BODY = 9.0            # two in series make XRs's 18 um


def pad(block, name, x, y, low="met1"):
    """A met2 port pad of 0.6 um joined by a via to the wire below it."""
    block.via(x, y, low, "met2")
    block.port("met2", name, x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def draw_block():
    block = draw.Block("kr_load")
    width, length = 2.5, 2.0
    row_x = (PITCH - draw.row_width(2, length)) / 2
    row_y = 1.45
    resistor_y = 5.3            # 0.67 um over the gate bar, so the rpm clears its poly by 0.2 um
    height = 7.4

    # SINK
    # Two fingers of W 2.5 um share the column drain, so col sees one strip.
    row = draw.mos_row(block, row_x, row_y, "n", width, length, ["top", "top"])
    draw.ring(block, EDGE, EDGE, PITCH - EDGE, height, "p")

    # DEGENERATION
    # Two bodies of the same unit as the five of XRnc in the bias, so the
    # heads keep the 2.5 ratio too.
    resistor_x = (PITCH - DEGEN_BODY - 2 * 2.08) / 2
    lower, upper = draw.poly_resistors_horizontal(block, resistor_x, resistor_y, 0.35, DEGEN_BODY, 2)
    block.box("met1", lower[1][0], lower[1][1], lower[1][2], upper[1][3])
    # The resistor's psdm ends 0.275 um short of the ring's, under the 0.38 um spacing, so the two are joined.
    block.box("psdm", resistor_x - 0.11, resistor_y + 1.0, PITCH - resistor_x + 0.11, height - 0.4)

    # sources to the lower head
    # The sources join in met1 round the sink and between the bodies. A met2 bus across the
    # drain would short to col's via once the fingers are narrow, as in sink_width_slip.patch.
    source_x, _, source_top = row.strips[0]
    other_x = row.strips[2][0]
    turn_y = source_top - 0.115
    degen_y = draw.snap((lower[0][3] + upper[0][1]) / 2)
    left_x, right_x = resistor_x + 1.08, resistor_x + 2.08 + DEGEN_BODY - 0.7
    block.wire("met1", [(source_x, turn_y), (left_x, turn_y), (left_x, degen_y),
                        (right_x, degen_y), (right_x, turn_y), (other_x, turn_y)], 0.23)

    # upper head to the ring
    vss_x = upper[0][0] + 0.2
    block.box("met1", vss_x - 0.15, upper[0][1], vss_x + 0.15, height - 0.3)

    # drain and gate to the top edge
    col_x, _, col_y1 = row.strips[1]
    top = height - 0.75
    block.via(col_x, col_y1 - 0.2, "met1", "met2")
    block.wire("met2", [(col_x, col_y1 - 0.2), (col_x, top)], 0.3)
    pad(block, "col", col_x, top, "met2")
    # vbn's port stays left of x = 8.5 um, where kr_column turns col upwards level with the
    # load's ports, so the gate bar's met1 reaches out to it.
    bar = row.bars["top"]
    gate_x = 6.295
    gate_y = (bar[1] + bar[3]) / 2
    block.box("met1", gate_x - 0.16, bar[1], bar[0] + 0.1, bar[3])
    block.via(gate_x, gate_y, "met1", "met2")
    block.wire("met2", [(gate_x, gate_y), (gate_x, top)], 0.3)
    pad(block, "vbn", gate_x, top, "met2")
    pad(block, "vss", PITCH - EDGE - 1.0, height - 0.205, "met1")
    return block


if __name__ == "__main__":
    draw.write([draw_block()], sys.argv[1] if len(sys.argv) > 1 else "build/gds/kr_load.gds")

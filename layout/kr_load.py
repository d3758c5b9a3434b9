import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import draw

PITCH = 20.0
EDGE = 0.7


def pad(block, name, x, y, low="met1"):
    """A met2 port pad of 0.6 um joined by a via to the wire below it."""
    block.via(x, y, low, "met2")
    block.port("met2", name, x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def draw_block():
    block = draw.Block("kr_load")
    width, length = 5.0, 4.0
    row_x = (PITCH - draw.row_width(2, length)) / 2
    row_y = 2.0
    height = row_y + width + 2.9

    # SINK
    # Two fingers of W 5 um share the column drain, so col sees one strip.
    row = draw.mos_row(block, row_x, row_y, "n", width, length, ["top", "top"])
    draw.ring(block, EDGE, EDGE, PITCH - EDGE, height, "p")

    # sources to the ring
    for index in (0, 2):
        x, y0, _ = row.strips[index]
        block.wire("met1", [(x, EDGE + 0.2), (x, y0 + 0.2)], 0.23)

    # drain and gate to the top edge
    col_x, _, col_y1 = row.strips[1]
    top = height - 0.75
    block.via(col_x, col_y1 - 0.2, "met1", "met2")
    block.wire("met2", [(col_x, col_y1 - 0.2), (col_x, top)], 0.3)
    pad(block, "col", col_x, top, "met2")
    bar = row.bars["top"]
    gate_x = bar[0] + 0.4
    gate_y = (bar[1] + bar[3]) / 2
    block.via(gate_x, gate_y, "met1", "met2")
    block.wire("met2", [(gate_x, gate_y), (gate_x, top)], 0.3)
    pad(block, "vbn", gate_x, top, "met2")
    pad(block, "vss", PITCH - EDGE - 1.0, height - 0.205, "met1")
    return block


if __name__ == "__main__":
    draw.write([draw_block()], sys.argv[1] if len(sys.argv) > 1 else "build/gds/kr_load.gds")

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import draw
from kr_load import pad

WIDTH = 6.3
ROW_Y = 2.0                 # sel_row's pad, which kr_column sets level with the pixel's sel


def draw_block():
    block = draw.Block("kr_rowdrv")
    n_y, p_y = 1.0, 3.61
    tap_y = 5.4
    rail_y = tap_y + draw.TAP_WIDTH / 2

    # STAGES
    # The row line stage sits left, towards the pixels, and the first stage
    # right, towards the array's edge where sel comes in.
    row = draw.inverter(block, 1.5, n_y, p_y, wn=0.75, wp=1.5, fingers=2)
    first = draw.inverter(block, 4.05, n_y, p_y)   # implants 0.43 apart

    # WELLS AND TAPS
    block.box("nwell", -draw.NWELL_ENCLOSE, p_y - 0.4, WIDTH + draw.NWELL_ENCLOSE,
              tap_y + draw.TAP_WIDTH + draw.NWELL_ENCLOSE)
    draw.tap(block, 0.0, tap_y, WIDTH, tap_y + draw.TAP_WIDTH, "n")
    draw.tap(block, 0.0, 0.0, WIDTH, draw.TAP_WIDTH, "p")
    supplies = [(row.nrow, row.prow, 0), (row.nrow, row.prow, 2), (first.nrow, first.prow, 0)]
    for nrow, prow, index in supplies:
        x, bottom, _ = nrow.strips[index]
        block.wire("met1", [(x, bottom + 0.2), (x, 0.2)], 0.23)
        x, _, top = prow.strips[index]
        block.wire("met1", [(x, top - 0.2), (x, rail_y)], 0.23)

    # SELECT IN
    # Both outputs climb in met2, so sel comes in under the first stage's and
    # selb crosses over the row line stage's.
    in_y = 0.7
    block.wire("met2", [(first.input_x, first.middle), (first.input_x, in_y), (WIDTH - 0.6, in_y)])
    pad(block, "sel", WIDTH - 0.6, in_y, "met2")
    over_y = 4.8
    block.wire("met2", [(first.output_x, first.middle), (first.output_x, over_y),
                        (row.input_x, over_y), (row.input_x, row.middle)])

    # ROW LINE
    block.wire("met2", [(row.output_x, ROW_Y), (0.75, ROW_Y)])
    pad(block, "sel_row", 0.75, ROW_Y, "met2")

    # SUPPLY PORTS
    pad(block, "vdd", 0.8, rail_y, "met1")
    pad(block, "vss", 0.8, draw.TAP_WIDTH / 2, "met1")
    return block


if __name__ == "__main__":
    draw.write([draw_block()], sys.argv[1] if len(sys.argv) > 1 else "build/gds/kr_rowdrv.gds")

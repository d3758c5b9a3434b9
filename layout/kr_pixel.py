import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import draw
from kr_load import EDGE, PITCH, pad


def draw_block():
    block = draw.Block("kr_pixel")
    height = 15.6
    top = height - 0.75

    # READOUT
    # The follower is four fingers of W 6 um and the select switch two of W 2 um,
    # so sfs is the shared inner strips and col one strip in the middle.
    follower = draw.mos_row(block, 1.6, 2.0, "nlvt", 6.0, 0.35, ["top"] * 4)
    select = draw.mos_row(block, 6.4, 2.0, "nlvt", 2.0, 0.35, ["top"] * 2)
    sfs = [follower.strips[1], follower.strips[3], select.strips[0], select.strips[2]]
    for x, _, _ in sfs:
        block.via(x, 2.5, "met1", "met2")
    block.wire("met2", [(sfs[0][0], 2.5), (sfs[-1][0], 2.5)])
    supply_x = 5.7
    for x, _, _ in follower.strips[0::2]:
        block.via(x, 7.5, "met1", "met2")
    block.wire("met2", [(follower.strips[0][0], 7.5), (supply_x, 7.5)])

    # RESET DEVICE
    reset = draw.mos_row(block, 2.0, 12.3, "p", 0.42, 4.0, ["top"])

    # ROW DRIVER
    first = draw.inverter(block, 11.0, 9.9, 12.3)
    second = draw.inverter(block, 13.5, 9.9, 12.3)

    # WELLS AND TAPS
    block.box("nwell", 1.5, 11.9, 18.6, 14.6)
    draw.tap(block, 1.9, 13.9, 18.2, 14.31, "n")
    draw.tap(block, 10.0, 9.1, PITCH - EDGE - draw.TAP_WIDTH, 9.51, "p")
    draw.ring(block, EDGE, EDGE, PITCH - EDGE, height, "p")
    for layer in ("li", "met1"):
        block.box(layer, PITCH - EDGE - 0.6, 9.14, PITCH - EDGE - 0.3, 9.47)
    for stage in (first, second):
        block.wire("met1", [(stage.vss_x, stage.vss_y + 0.2), (stage.vss_x, 9.3)], 0.23)
        block.wire("met1", [(stage.vdd_x, stage.vdd_y - 0.2), (stage.vdd_x, 14.1)], 0.23)

    # PHOTODIODE NODE
    gate_bar = follower.bars["top"]
    gate_y = (gate_bar[1] + gate_bar[3]) / 2
    block.via(2.4, gate_y, "met1", "met2")
    reset_source = reset.strips[0]
    reset_y = (reset_source[1] + reset_source[2]) / 2
    block.via(reset_source[0], reset_y, "met1", "met2")
    block.wire("met2", [(2.4, gate_y), (2.4, reset_y), (reset_source[0], reset_y)], 0.32)
    block.wire("met2", [(1.4, 10.5), (2.4, 10.5)])
    pad(block, "pd", 1.4, 10.5, "met2")

    # FEEDBACK AND RAMP
    reset_drain = reset.strips[1]
    block.via(reset_drain[0], reset_y, "met1", "met2")
    block.wire("met2", [(reset_drain[0], reset_y), (reset_drain[0], top)])
    pad(block, "fb", reset_drain[0], top, "met2")
    ramp_bar = reset.bars["top"]
    ramp_y = (ramp_bar[1] + ramp_bar[3]) / 2
    block.via(4.0, ramp_y, "met1", "met2")
    block.wire("met2", [(4.0, ramp_y), (4.0, top)])
    pad(block, "rg", 4.0, top, "met2")

    # COLUMN LINE
    column_x = select.strips[1][0]
    block.via(column_x, 3.4, "met1", "met2")
    block.wire("met2", [(column_x, 3.4), (column_x, top)])
    pad(block, "col", column_x, top, "met2")

    # SELECT
    block.wire("met2", [(first.output_x, first.middle), (second.input_x, second.middle)])
    select_bar = select.bars["top"]
    select_y = (select_bar[1] + select_bar[3]) / 2
    block.wire("met2", [(second.output_x, second.middle), (second.output_x, select_y)])
    block.via(second.output_x, select_y, "met1", "met2")
    block.wire("met1", [(select_bar[2] - 0.1, select_y), (second.output_x, select_y)], 0.3)
    block.wire("met2", [(first.input_x, first.middle), (10.3, first.middle), (10.3, 1.6)])
    pad(block, "sel", 10.3, 1.6, "met2")

    # SUPPLIES
    block.via(supply_x, 7.5, "met1", "met2")
    block.wire("met2", [(supply_x, 7.5), (supply_x, 14.1)])
    block.via(supply_x, 14.1, "met1", "met2")
    pad(block, "vdd", 17.0, 14.1, "met1")
    pad(block, "vss", 17.0, EDGE + 0.205, "met1")
    return block


if __name__ == "__main__":
    draw.write([draw_block()], sys.argv[1] if len(sys.argv) > 1 else "build/gds/kr_pixel.gds")

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import draw
from kr_load import EDGE, PITCH, pad

NEUTRALISING_LENGTH = 17.45      # um of pd finger in all, about 0.29 fF to fb for each um
FINGER_WIDTH = 0.14
FINGER_SPACE = 0.14
SPINE = 0.32
SELECT_X = 18.3                  # sel's pad, on the side facing the row driver


def neutralising_capacitor(block, pd_x, spine_x, y0, total, shield):
    """met2 fingers of pd, from the wire at pd_x, between fb fingers from a spine at spine_x.

    The pd fingers share the total length equally, as few as fit, and the outer
    fingers are fb. Under every pd finger lies a met1 strip on fb, from shield's
    left edge to the spine, with a slot under each inner fb finger to keep the
    met1 off the wide-metal spacing rules. shield is (x0, y0, y1) of the strips.
    """
    pitch = FINGER_WIDTH + FINGER_SPACE
    spine_x0 = spine_x - SPINE / 2
    count, length = finger_count(pd_x, spine_x, total)
    for index in range(2 * count + 1):
        y = y0 + index * pitch
        if index % 2 == 0:
            block.box("met2", pd_x + FINGER_SPACE, y, spine_x0, y + FINGER_WIDTH)
        else:
            block.box("met2", pd_x, y, pd_x + length, y + FINGER_WIDTH)
    y1 = y0 + 2 * count * pitch + FINGER_WIDTH
    shield_x0, shield_y0, shield_y1 = shield
    for finger in range(count):
        below = y0 + 2 * finger * pitch + FINGER_WIDTH
        above = below + 2 * pitch - FINGER_WIDTH
        block.box("met1", shield_x0, shield_y0 if finger == 0 else below,
                  spine_x0, shield_y1 if finger == count - 1 else above)
    for layer in ("met1", "met2"):
        block.box(layer, spine_x0, y0, spine_x0 + SPINE, max(y1, shield_y1))
    for index in range(count + 1):
        block.via(spine_x, y0 + index * 2 * pitch + FINGER_WIDTH / 2, "met1", "met2")


def finger_count(pd_x, spine_x, total):
    longest = spine_x - SPINE / 2 - FINGER_SPACE - pd_x
    count = math.ceil(total / longest - 1e-6)
    return count, draw.snap(total / count)


def draw_block():
    block = draw.Block("kr_pixel")
    capacitor_y = 8.64                  # the lowest fb finger runs over the follower's gate bar
    shield_y0, shield_y1 = 8.815, 12.14   # fb strips clear of the gate bar and the reset source
    pd_x, spine_x = 2.56, 5.33          # the pd wire's right edge, and clear of the vdd strap
    count, _ = finger_count(pd_x, spine_x, NEUTRALISING_LENGTH)
    capacitor_top = capacitor_y + 2 * count * (FINGER_WIDTH + FINGER_SPACE) + FINGER_WIDTH
    # Everything above the capacitor rises with it once the fingers outgrow the
    # gap under the reset device.
    lift = draw.snap(max(0.0, capacitor_top - shield_y1))
    height = 15.6 + lift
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
    reset = draw.mos_row(block, 2.0, 12.3 + lift, "p", 0.42, 4.0, ["top"])

    # WELLS AND TAPS
    rail_y = 14.1 + lift
    block.box("nwell", 1.5, 11.9 + lift, 18.6, 14.6 + lift)
    draw.tap(block, 1.9, 13.9 + lift, 18.2, 14.31 + lift, "n")
    draw.ring(block, EDGE, EDGE, PITCH - EDGE, height, "p")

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

    # NEUTRALISING CAPACITOR
    # The pd wire and pad lie over the fb strips too, so the fingers add little
    # to pd but their coupling to fb.
    shield = (1.21, shield_y0, shield_y1 + lift)
    neutralising_capacitor(block, pd_x, spine_x, capacitor_y, NEUTRALISING_LENGTH, shield)
    reset_drain = reset.strips[1]
    join_y = shield[2] - SPINE / 2
    block.wire("met1", [(spine_x, join_y), (reset_drain[0], join_y)], SPINE)
    block.wire("met1", [(reset_drain[0], join_y), (reset_drain[0], reset_drain[1] + 0.1)], 0.23)

    # FEEDBACK AND RAMP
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
    select_bar = select.bars["top"]
    select_y = (select_bar[1] + select_bar[3]) / 2
    block.wire("met1", [(select_bar[2] - 0.1, select_y), (SELECT_X, select_y)], 0.3)
    pad(block, "sel", SELECT_X, select_y)

    # SUPPLIES
    block.via(supply_x, 7.5, "met1", "met2")
    block.wire("met2", [(supply_x, 7.5), (supply_x, rail_y)])
    block.via(supply_x, rail_y, "met1", "met2")
    pad(block, "vdd", 17.0, rail_y, "met1")
    pad(block, "vss", 17.0, EDGE + 0.205, "met1")
    return block


if __name__ == "__main__":
    draw.write([draw_block()], sys.argv[1] if len(sys.argv) > 1 else "build/gds/kr_pixel.gds")

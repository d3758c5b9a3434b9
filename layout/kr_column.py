import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import draw

# FLOOR PLAN
# The column's own blocks stack in one 20 um pitch, the amplifier at the
# bottom, each 1.7 um above the one below. The bias, the row driver and the
# ramp sit at the array's edge to the right, the bias with its vbp units
# beside the amplifier's tail. The row driver rises with the pixel, its
# sel_row pad level with the pixel's sel pad, and the ramp is right of it.
EDGE_PLACES = {
    "kr_bias": (22.0, -8.0),
    "kr_ramp": (29.6, 67.0),
}
STACK_GAP = 1.7
ROW_DRIVER_X = 22.4         # right of the rg and vbp tracks

# ROUTING TRACKS
# Vertical runs are met3 and horizontal runs met4, so two nets cross freely.
# The tracks between the stacked blocks follow the blocks' places.
VDD_LEFT_X = -0.6
VSS_RIGHT_X = 19.75
RG_X = 20.75
VBP_X = 21.6
COL_X = 8.5
VBN_X = 66.3
EDGE_WAKE_X, EDGE_VSS_X, EDGE_VDD_X = 67.0, 68.5, 70.0
VDD_RAIL_Y, VSS_RAIL_Y, WAKE_RAIL_Y, CONTROL_END_Y = -10.0, -11.5, -14.0, -12.5
RG_LOW_Y = 66.5             # between the bias and the ramp
WIDE = 0.3


def vertical(block, x, y0, y1):
    block.wire("met3", [(x, y0), (x, y1)], pad_width(y0, y1))


def horizontal(block, y, x0, x1):
    block.wire("met4", [(x0, y), (x1, y)], pad_width(x0, x1))


def pad_width(start, end):
    """Short runs between two via pads take the pads' width, to leave no notch."""
    return 0.5 if abs(end - start) < 1.2 else WIDE


def corner(block, x, y):
    block.via(x, y, "met3", "met4")


def route(block, points):
    """Vertical runs in met3 and horizontal runs in met4, with a via at every bend."""
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if xa == xb:
            vertical(block, xa, ya, yb)
        else:
            horizontal(block, ya, xa, xb)
    for x, y in points[1:-1]:
        corner(block, x, y)


def label(block, layer, name, x, y):
    block.port(layer, name, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def port_y(block, name):
    _, box = block.ports[name]
    return (box[1] + box[3]) / 2


def places(blocks):
    """Where each block sits: the stack from its blocks' heights, the row driver by the pixel, the rest fixed."""
    spots = {"kr_colamp": (0.0, 0.0)}
    y = 0.0
    for below, name in (("kr_colamp", "kr_load"), ("kr_load", "kr_pixel")):
        y = draw.snap(y + blocks[below].bbox()[3] + STACK_GAP)
        spots[name] = (0.0, y)
    row_y = y + port_y(blocks["kr_pixel"], "sel") - port_y(blocks["kr_rowdrv"], "sel_row")
    spots["kr_rowdrv"] = (ROW_DRIVER_X, draw.snap(row_y))
    spots.update(EDGE_PLACES)
    return spots


def draw_block(blocks):
    column = draw.Block("kr_column")
    spots = places(blocks)
    col_jog_y = spots["kr_load"][1] - 1.8      # between the amplifier and vbn
    vbn_y = spots["kr_load"][1] - 0.8          # between the amplifier and the load
    fb_y = spots["kr_pixel"][1] - 0.5          # between the load and the pixel
    pins = {}
    for name, (x, y) in spots.items():
        column.place(blocks[name], x, y)
        for port, (_, box) in blocks[name].ports.items():
            pins[name, port] = (draw.snap(x + (box[0] + box[2]) / 2), draw.snap(y + (box[1] + box[3]) / 2))

    def drop(block_name, port, top):
        x, y = pins[block_name, port]
        low = "met4" if block_name == "kr_ramp" and port == "rg" else "met2"
        if low != top:
            column.via(x, y, low, top)
        return x, y

    # COLUMN LINE
    # The pixel's col pad is 0.75 um from its fb pad, so col climbs 1 um in
    # met2 before its via stack.
    amp_x, amp_y = drop("kr_colamp", "col", "met3")
    load_x, load_y = drop("kr_load", "col", "met4")
    pixel_x, pixel_y = pins["kr_pixel", "col"]
    pixel_y += 1.0
    column.wire("met2", [(pixel_x, pixel_y - 1.0), (pixel_x, pixel_y)], 0.3)
    column.via(pixel_x, pixel_y, "met2", "met4")
    column.wire("met3", [(amp_x, amp_y), (amp_x, col_jog_y), (load_x, col_jog_y)], 0.5)
    vertical(column, load_x, col_jog_y, load_y)
    route(column, [(load_x, load_y), (COL_X, load_y), (COL_X, pixel_y), (pixel_x, pixel_y)])
    label(column, "met3", "col", COL_X, (load_y + pixel_y) / 2)
    rg_high_y = pixel_y + 1.15                 # above the pixel and col's jog

    # FEEDBACK LINE
    amp_x, amp_y = drop("kr_colamp", "fb", "met3")
    pixel_x, pixel_y = drop("kr_pixel", "fb", "met3")
    route(column, [(amp_x, amp_y), (amp_x, fb_y), (pixel_x, fb_y), (pixel_x, pixel_y)])
    label(column, "met3", "fb", amp_x, (amp_y + fb_y) / 2)

    # RESET GATE
    ramp_x, ramp_y = drop("kr_ramp", "rg", "met3")
    pixel_x, pixel_y = drop("kr_pixel", "rg", "met3")
    route(column, [(ramp_x, ramp_y), (ramp_x, RG_LOW_Y), (RG_X, RG_LOW_Y), (RG_X, rg_high_y),
                   (pixel_x, rg_high_y), (pixel_x, pixel_y)])
    label(column, "met3", "rg", RG_X, (RG_LOW_Y + rg_high_y) / 2)

    # BIAS LINES
    amp_x, amp_y = drop("kr_colamp", "vbp", "met4")
    bias_x, bias_y = drop("kr_bias", "vbp", "met3")
    ramp_x, ramp_y = drop("kr_ramp", "vbp", "met4")
    route(column, [(amp_x, amp_y), (VBP_X, amp_y), (VBP_X, ramp_y), (ramp_x, ramp_y)])
    if bias_y < amp_y:
        vertical(column, VBP_X, bias_y, amp_y)
    column.wire("met3", [(VBP_X, bias_y), (bias_x, bias_y)], 0.5)
    bias_x, bias_y = drop("kr_bias", "vbn", "met3")
    load_x, load_y = drop("kr_load", "vbn", "met3")
    column.wire("met3", [(bias_x, bias_y), (VBN_X, bias_y)], WIDE)
    route(column, [(VBN_X, bias_y), (VBN_X, vbn_y), (load_x, vbn_y), (load_x, load_y)])

    # ROW SELECT
    driver_x, _ = drop("kr_rowdrv", "sel_row", "met4")
    pixel_x, pixel_y = drop("kr_pixel", "sel", "met4")
    horizontal(column, pixel_y, driver_x, pixel_x)

    # WAKE AND CONTROLS
    amp_x, amp_y = drop("kr_colamp", "wake", "met3")
    bias_x, bias_y = drop("kr_bias", "wake", "met4")
    ramp_x, ramp_y = drop("kr_ramp", "wake", "met4")
    route(column, [(amp_x, amp_y), (amp_x, WAKE_RAIL_Y), (EDGE_WAKE_X, WAKE_RAIL_Y),
                   (EDGE_WAKE_X, ramp_y), (ramp_x, ramp_y)])
    route(column, [(bias_x, bias_y), (EDGE_WAKE_X, bias_y)])
    corner(column, EDGE_WAKE_X, bias_y)
    label(column, "met4", "wake", (amp_x + EDGE_WAKE_X) / 2, WAKE_RAIL_Y)
    for port in ("pre", "loop", "clamp"):
        amp_x, amp_y = drop("kr_colamp", port, "met3")
        vertical(column, amp_x, CONTROL_END_Y, amp_y)
        label(column, "met3", port, amp_x, CONTROL_END_Y)
    for block_name, port in (("kr_colamp", "vref"), ("kr_pixel", "pd"), ("kr_rowdrv", "sel"), ("kr_ramp", "clear")):
        x, y = drop(block_name, port, "met3")
        label(column, "met3", port, x, y)

    # SUPPLIES
    # Rails under the amplifier and the bias, with a vdd spine left of the
    # column, a vss spine right of it and both at the edge blocks' far side.
    amp_x, _ = pins["kr_colamp", "vss"]
    horizontal(column, VSS_RAIL_Y, amp_x, EDGE_VSS_X)
    for block_name, rail_y in (("kr_colamp", VDD_RAIL_Y),):
        x, y = drop(block_name, "vdd", "met3")
        vertical(column, x, rail_y, y)
        corner(column, x, rail_y)
    for block_name in ("kr_colamp", "kr_bias"):
        x, y = drop(block_name, "vss", "met3")
        vertical(column, x, VSS_RAIL_Y, y)
        corner(column, x, VSS_RAIL_Y)
    pixel_x, pixel_y = drop("kr_pixel", "vdd", "met4")
    route(column, [(pixel_x, pixel_y), (VDD_LEFT_X, pixel_y), (VDD_LEFT_X, VDD_RAIL_Y), (EDGE_VDD_X, VDD_RAIL_Y)])
    label(column, "met3", "vdd", VDD_LEFT_X, (VDD_RAIL_Y + pixel_y) / 2)
    driver_x, driver_y = drop("kr_rowdrv", "vdd", "met3")
    route(column, [(driver_x, driver_y), (driver_x, pixel_y), (pixel_x, pixel_y)])
    tops = []
    for block_name in ("kr_load", "kr_pixel", "kr_rowdrv"):
        x, y = drop(block_name, "vss", "met4")
        horizontal(column, y, x, VSS_RIGHT_X)
        corner(column, VSS_RIGHT_X, y)
        tops.append(y)
    corner(column, VSS_RIGHT_X, VSS_RAIL_Y)
    vertical(column, VSS_RIGHT_X, VSS_RAIL_Y, max(tops))
    label(column, "met3", "vss", VSS_RIGHT_X, 20.0)
    for block_name, port, edge_x, rail_y in (("kr_bias", "vdd", EDGE_VDD_X, VDD_RAIL_Y),
                                             ("kr_ramp", "vdd", EDGE_VDD_X, VDD_RAIL_Y),
                                             ("kr_ramp", "vss", EDGE_VSS_X, VSS_RAIL_Y)):
        x, y = drop(block_name, port, "met4")
        horizontal(column, y, x, edge_x)
        corner(column, edge_x, y)
    corner(column, EDGE_VDD_X, VDD_RAIL_Y)
    corner(column, EDGE_VSS_X, VSS_RAIL_Y)
    vertical(column, EDGE_VDD_X, VDD_RAIL_Y, pins["kr_ramp", "vdd"][1])
    vertical(column, EDGE_VSS_X, VSS_RAIL_Y, pins["kr_ramp", "vss"][1])
    return column

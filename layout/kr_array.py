import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import draw
import kr_column
from kr_column import corner, horizontal, label, route, vertical
from kr_load import PITCH

COLUMNS = 16
STACK = ("kr_colamp", "kr_load", "kr_pixel")
BIAS_TILES = 10

# FLOOR PLAN
# Sixteen columns stack as in kr_column. Right of column 15 a channel of met3
# spines joins the lines across the array to the edge blocks: ten bias tiles
# in a row beside the amplifiers, with the ramp and the row driver above them.
# The tiles sit where their vbp pads meet the amplifiers' vbp line, and rg
# runs under the ramp to its spine.
SPINES = ("vss", "vdd", "wake", "vbn", "rg", "sel_row")
SPINE_START = 1.0           # first spine right of column 15's pitch
SPINE_PITCH = 1.5
TILE_GAP = 2.0              # between the tiles, and from the last spine to tile 0
RAMP_INSET = 2.6            # room for vbp's drop left of the ramp, clear of tile 0's vbp pad
ROWDRV_GAP = 2.0
RG_LOW = 1.0                # rg's run between the tiles and the ramp
SUPPLY = 1.0                # bottom rails and supply spines
LINE = 0.5                  # supply lines across the pixels and the tiles
CONTROL_PITCH = 1.0
LABEL_INSET = 0.6


def supply_line(block, layer, start, end):
    block.wire(layer, [start, end], SUPPLY)


def place_blocks(array, blocks, stack):
    """Place every block and return its pins' centres and layers, keyed by (instance, port)."""
    pins = {}

    def put(key, name, x, y):
        block = blocks[name]
        array.place(block, x, y)
        for port, (layer, box) in block.ports.items():
            pins[key, port] = (draw.snap(x + (box[0] + box[2]) / 2), draw.snap(y + (box[1] + box[3]) / 2), layer)

    for index in range(COLUMNS):
        for name in STACK:
            x, y = stack[name]
            put((name, index), name, index * PITCH + x, y)

    spine_x = {net: draw.snap(COLUMNS * PITCH + SPINE_START + number * SPINE_PITCH)
               for number, net in enumerate(SPINES)}
    bias = blocks["kr_bias"]
    bias_x0, bias_y0, bias_x1, bias_y1 = bias.bbox()
    vbp_y = pins[("kr_colamp", 0), "vbp"][1]
    _, vbp_box = bias.ports["vbp"]
    bias_y = draw.snap(vbp_y - (vbp_box[1] + vbp_box[3]) / 2)
    tile_x = spine_x[SPINES[-1]] + TILE_GAP
    for tile in range(BIAS_TILES):
        put(("kr_bias", tile), "kr_bias", tile_x + tile * (bias_x1 - bias_x0 + TILE_GAP) - bias_x0, bias_y)

    tile_top = bias_y + bias_y1
    ramp = blocks["kr_rowramp"]
    ramp_bbox = ramp.bbox()
    ramp_x = tile_x + RAMP_INSET - ramp_bbox[0]
    ramp_y = draw.snap(tile_top + 2 * RG_LOW - ramp_bbox[1])
    put("kr_rowramp", "kr_rowramp", ramp_x, ramp_y)
    driver_bbox = blocks["kr_rowdrv"].bbox()
    driver_x = ramp_x + ramp_bbox[2] + ROWDRV_GAP - driver_bbox[0]
    put("kr_rowdrv", "kr_rowdrv", driver_x, ramp_y + ramp_bbox[1] - driver_bbox[1])
    edges = {"ramp": tile_x + RAMP_INSET, "driver": draw.snap(driver_x + driver_bbox[2])}
    return pins, spine_x, draw.snap(tile_top + RG_LOW), edges


def draw_block(blocks):
    array = draw.Block("kr_array")
    stack = kr_column.places(blocks)
    pins, spine_x, rg_low_y, edges = place_blocks(array, blocks, stack)
    right = COLUMNS * PITCH
    tiles = [("kr_bias", tile) for tile in range(BIAS_TILES)]

    def drop(key, port, top):
        x, y, layer = pins[key, port]
        if draw.STACK.index(layer) < draw.STACK.index(top):
            array.via(x, y, layer, top)
        return x, y

    def column_pin(name, port, index=0):
        x, y, _ = pins[(name, index), port]
        return x, y

    # LINES OF THE STACK
    # Each line's height follows the blocks' places as kr_column's do.
    load_y, pixel_y = stack["kr_load"][1], stack["kr_pixel"][1]
    col_jog_y = load_y - 1.8
    vbn_y = load_y - 0.8
    fb_y = pixel_y - 0.5
    _, load_col_y = column_pin("kr_load", "col")
    vss_middle_y = draw.snap((load_col_y + fb_y) / 2)
    _, pixel_col_y = column_pin("kr_pixel", "col")
    rg_y = pixel_col_y + 1.0 + 1.15
    vdd_top_y = rg_y + 1.2

    for index in range(COLUMNS):
        amp, load, pixel = ("kr_colamp", index), ("kr_load", index), ("kr_pixel", index)
        pitch_x = index * PITCH

        # COLUMN LINE
        # As in kr_column, col climbs 1 um in met2 from the pixel's pad, clear of fb's pad.
        amp_x, amp_y = drop(amp, "col", "met3")
        load_x, load_pin_y = drop(load, "col", "met4")
        pixel_x, pixel_pin_y, _ = pins[pixel, "col"]
        climb_y = pixel_pin_y + 1.0
        array.wire("met2", [(pixel_x, pixel_pin_y), (pixel_x, climb_y)], 0.3)
        array.via(pixel_x, climb_y, "met2", "met4")
        array.wire("met3", [(amp_x, amp_y), (amp_x, col_jog_y), (load_x, col_jog_y)], 0.5)
        vertical(array, load_x, col_jog_y, load_pin_y)
        column_x = pitch_x + kr_column.COL_X
        route(array, [(load_x, load_pin_y), (column_x, load_pin_y), (column_x, climb_y), (pixel_x, climb_y)])
        label(array, "met3", f"col{index}", column_x, (load_pin_y + climb_y) / 2)

        # FEEDBACK LINE
        amp_x, amp_y = drop(amp, "fb", "met3")
        pixel_x, pixel_pin_y = drop(pixel, "fb", "met3")
        route(array, [(amp_x, amp_y), (amp_x, fb_y), (pixel_x, fb_y), (pixel_x, pixel_pin_y)])
        label(array, "met3", f"fb{index}", amp_x, (amp_y + fb_y) / 2)

        # PIXEL ROW PINS
        x, y = drop(pixel, "rg", "met3")
        vertical(array, x, y, rg_y)
        corner(array, x, rg_y)
        drop(pixel, "sel", "met4")
        x, y = drop(pixel, "pd", "met3")
        label(array, "met3", f"pd{index}", x, y)

        # BIAS AND REFERENCE DROPS
        drop(amp, "vbp", "met4")
        drop(amp, "vref", "met4")
        x, y = drop(load, "vbn", "met3")
        vertical(array, x, vbn_y, y)
        corner(array, x, vbn_y)

        # AMPLIFIER'S BOTTOM PINS
        for port in ("vdd", "vss", "wake", "pre", "loop", "clamp"):
            drop(amp, port, "met3")

        # LOAD AND PIXEL SUPPLIES
        for key, port, line_y in ((load, "vss", vss_middle_y), (pixel, "vss", vss_middle_y),
                                  (pixel, "vdd", vdd_top_y)):
            x, y = drop(key, port, "met3")
            vertical(array, x, y, line_y)
            corner(array, x, line_y)

    # BOTTOM RAILS
    # vdd and vss lie under the amplifiers, vss level with the tiles' vss pads,
    # and the controls below them.
    tile_vss_y = pins[tiles[0], "vss"][1]
    rail_y = {"vdd": draw.snap(tile_vss_y / 2), "vss": tile_vss_y}
    for number, port in enumerate(("wake", "pre", "loop", "clamp")):
        rail_y[port] = draw.snap(tile_vss_y - SUPPLY / 2 - (number + 1) * CONTROL_PITCH)
    ends = {"vdd": spine_x["vdd"], "vss": pins[tiles[-1], "vss"][0], "wake": spine_x["wake"]}
    for port, y in rail_y.items():
        start_x = column_pin("kr_colamp", port)[0]
        end_x = ends.get(port, right + LABEL_INSET)
        if port in ("vdd", "vss"):
            supply_line(array, "met4", (start_x, y), (end_x, y))
        else:
            horizontal(array, y, start_x, end_x)
        for index in range(COLUMNS):
            x, pin_y = column_pin("kr_colamp", port, index)
            vertical(array, x, y, pin_y)
            corner(array, x, y)
        label(array, "met4", port, right + LABEL_INSET, y)
    for tile in tiles:
        drop(tile, "vss", "met4")

    # BIAS LINES
    # vbp runs straight through every amplifier's pad and every tile's.
    vbp_x, vbp_y = column_pin("kr_colamp", "vbp")
    horizontal(array, vbp_y, vbp_x, pins[tiles[-1], "vbp"][0])
    label(array, "met4", "vbp", right + LABEL_INSET, vbp_y)
    for tile in tiles:
        drop(tile, "vbp", "met4")
    vbn_x, _ = column_pin("kr_load", "vbn")
    horizontal(array, vbn_y, vbn_x, spine_x["vbn"])
    label(array, "met4", "vbn", right + LABEL_INSET, vbn_y)
    vref_x, vref_y = column_pin("kr_colamp", "vref")
    horizontal(array, vref_y, vref_x, right + LABEL_INSET)
    label(array, "met4", "vref", right + LABEL_INSET, vref_y)

    # TILE LINES
    tile_line_y = {}
    for port in ("wake", "vbn", "vdd"):
        line_y = pins[tiles[0], port][1]
        tile_line_y[port] = line_y
        end_x = pins[tiles[-1], port][0]
        if port == "vdd":
            array.wire("met4", [(spine_x[port], line_y), (end_x, line_y)], LINE)
        else:
            horizontal(array, line_y, spine_x[port], end_x)
        for tile in tiles:
            drop(tile, port, "met4")

    # PIXEL LINES
    pixel_sel_x, sel_y = column_pin("kr_pixel", "sel")
    horizontal(array, sel_y, pixel_sel_x, spine_x["sel_row"])
    rg_x, _ = column_pin("kr_pixel", "rg")
    horizontal(array, rg_y, rg_x, spine_x["rg"])
    label(array, "met4", "rg", right + LABEL_INSET, rg_y)
    x, _ = column_pin("kr_load", "vss")
    array.wire("met4", [(min(x, column_pin("kr_pixel", "vss")[0]), vss_middle_y), (spine_x["vss"], vss_middle_y)], LINE)
    x, _ = column_pin("kr_pixel", "vdd")
    array.wire("met4", [(x, vdd_top_y), (spine_x["vdd"], vdd_top_y)], LINE)

    # SPINES
    driver_x, driver_y, _ = pins["kr_rowdrv", "sel_row"]
    spans = {
        "vss": (rail_y["vss"], vss_middle_y),
        "vdd": (rail_y["vdd"], vdd_top_y),
        "wake": (rail_y["wake"], tile_line_y["wake"]),
        "vbn": (tile_line_y["vbn"], vbn_y),
        "rg": (rg_low_y, rg_y),
        "sel_row": (driver_y, sel_y),
    }
    for net, (low, high) in spans.items():
        x = spine_x[net]
        if net in ("vss", "vdd"):
            supply_line(array, "met3", (x, low), (x, high))
        else:
            vertical(array, x, low, high)
        corner(array, x, low)
        corner(array, x, high)
    corner(array, spine_x["vdd"], tile_line_y["vdd"])

    # RAMP
    # rg leaves the ramp downwards under its MIM, and vbp jogs left of the ramp
    # before it drops onto the vbp line.
    x, y = drop("kr_rowramp", "rg", "met3")
    route(array, [(x, y), (x, rg_low_y), (spine_x["rg"], rg_low_y)])
    x, y = drop("kr_rowramp", "vbp", "met4")
    jog_x = draw.snap(edges["ramp"] - 0.6)
    route(array, [(x, y), (jog_x, y), (jog_x, vbp_y)])
    corner(array, jog_x, vbp_y)
    for port, line_y in (("wake", tile_line_y["wake"]), ("vdd", tile_line_y["vdd"]), ("vss", rail_y["vss"])):
        x, y = drop("kr_rowramp", port, "met3")
        vertical(array, x, line_y, y)
        corner(array, x, line_y)
    x, y = drop("kr_rowramp", "clear", "met3")
    label(array, "met3", "clear", x, y)

    # ROW DRIVER
    # sel_row runs to its spine under the ramp's MIM. The driver's vdd pad lies
    # above its sel_row and vss pads, so vdd turns right before it drops.
    drop("kr_rowdrv", "sel_row", "met4")
    horizontal(array, driver_y, spine_x["sel_row"], driver_x)
    x, y = drop("kr_rowdrv", "vss", "met3")
    vertical(array, x, rail_y["vss"], y)
    corner(array, x, rail_y["vss"])
    x, y = drop("kr_rowdrv", "vdd", "met4")
    turn_x = edges["driver"] + 1.0
    route(array, [(x, y), (turn_x, y), (turn_x, tile_line_y["vdd"])])
    corner(array, turn_x, tile_line_y["vdd"])
    x, y = drop("kr_rowdrv", "sel", "met3")
    label(array, "met3", "sel", x, y)
    return array

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import draw as shapes

LEFT, RIGHT = 0.65, 19.35
LINE = 0.23                 # met1 width of the vertical routing lines


class Transposed:
    """Draws into a block with x and y exchanged, so a row's gates stack along y."""

    def __init__(self, block, x, y):
        self.block = block
        self.name = block.name
        self.x = x
        self.y = y

    def box(self, layer, x0, y0, x1, y1):
        return self.block.box(layer, self.x + y0, self.y + x0, self.x + y1, self.y + x1)

    cuts = shapes.Block.cuts


class Mirrored:
    """Draws into a block mirrored about y = axis, so a row can face the one below.

    Boxes are returned in the unmirrored frame, in which the drawing functions
    place the rest of a device.
    """

    def __init__(self, block, axis):
        self.block = block
        self.name = block.name
        self.axis = axis

    def box(self, layer, x0, y0, x1, y1):
        self.block.box(layer, x0, 2 * self.axis - y1, x1, 2 * self.axis - y0)
        x0, x1 = sorted((shapes.snap(x0), shapes.snap(x1)))
        y0, y1 = sorted((shapes.snap(y0), shapes.snap(y1)))
        return (x0, y0, x1, y1)

    def y(self, value):
        return shapes.snap(2 * self.axis - value)

    cuts = shapes.Block.cuts
    via = shapes.Block.via
    wire = shapes.Block.wire


def column_row(block, x, y, kind, w, l, gates):
    """A transposed mos_row: diffusion from x to x + w, strips as horizontal met1."""
    row = shapes.mos_row(Transposed(block, x, y), 0, 0, kind, w, l, gates)
    row.strips = [None if strip is None else (shapes.snap(y + strip[0]), shapes.snap(x + strip[1]), shapes.snap(x + strip[2]))
                  for strip in row.strips]
    row.gates = [(shapes.snap(y + g0), shapes.snap(y + g1)) for g0, g1 in row.gates]
    return row


def hline(block, layer, x0, x1, y, width=LINE):
    block.box(layer, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)


def vline(block, layer, x, y0, y1, width=LINE):
    block.box(layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def tie_gate(block, row, index, strip, y0):
    """Tie a bare gate to a neighbouring strip below the diffusion with poly, licon and li."""
    gate_x0, gate_x1 = row.gates[index]
    middle = (gate_x0 + gate_x1) / 2
    strip_x = row.strips[strip][0]
    block.box("poly", gate_x0, y0 - 0.68, gate_x1, y0)
    block.box("licon", middle - 0.085, y0 - 0.6, middle + 0.085, y0 - 0.43)
    block.box("npc", middle - 0.185, y0 - 0.7, middle + 0.185, y0 - 0.33)
    block.box("li", min(strip_x - 0.085, middle - 0.165), y0 - 0.68, max(strip_x + 0.085, middle + 0.165), y0 - 0.35)
    block.box("li", strip_x - 0.085, y0 - 0.68, strip_x + 0.085, y0)


def buffer(block, x, y_n, y_p):
    """One buffer stage from draw.inverter, with its places by name."""
    stage = shapes.inverter(block, x, y_n, y_p)
    n_out, p_out = stage.nrow.strips[1], stage.prow.strips[1]
    return dict(input=(stage.input_x, stage.middle),
                output=(stage.output_x, (n_out[1] + n_out[2]) / 2, (p_out[1] + p_out[2]) / 2),
                nrow=stage.nrow, prow=stage.prow)


def draw_block():
    block = shapes.Block("kr_colamp")

    # FLOOR PLAN
    resistor_y = 1.2
    gain_body = 11.0            # ten bodies in series make XRgain's 110 um
    heads_y = resistor_y + 2.08 + gain_body
    # The tail above the pair's right end must clear XMqr, which sets the pair's
    # height. The mirror hangs below the pair, and the gap over the resistor stays open.
    pair_y = 48.17
    dummy_l = 2.0
    dummy_len = shapes.row_width(1, dummy_l)
    main_len = shapes.row_width(2, 8.0)
    mirror_top = shapes.snap(pair_y - 1.5)
    mirror_top_dummy_y = shapes.snap(mirror_top - dummy_len)
    mirror_main_y = shapes.snap(mirror_top_dummy_y - 0.27 - main_len)
    mirror_y = shapes.snap(mirror_main_y - 0.27 - dummy_len)
    # The ring height is set so that its side cuts centre exactly on the 5 nm grid.
    height = shapes.snap(round(pair_y + 14.5, 2) + 0.005)
    port_y0, port_y1 = height - 1.1, height - 0.5
    out_x, mir_x = 1.5, 2.0     # fb runs up the left edge as the amplifier's output
    fb_x = 12.4                 # and leaves between the pair's tap and the tail's
    vref_x, col_x, inp_x = 9.95, 10.75, 11.95
    vss_x = 10.2
    fb_stack_x = 12.6

    shapes.ring(block, LEFT + shapes.IMPLANT, shapes.IMPLANT, RIGHT - shapes.IMPLANT, height, "p")

    # GAIN RESISTOR
    heads = shapes.poly_resistors(block, 1.9, resistor_y, 0.35, gain_body, 10)
    for index in range(len(heads) - 1):
        side = 0 if index % 2 == 0 else 1
        a, b = heads[index][side], heads[index + 1][side]
        block.box("met1", a[0], a[1], b[2], a[3])
    out_head = heads[0][1]
    mir_head = heads[-1][1]
    out_route_y = heads_y + 1.02
    out_head_x = (out_head[0] + out_head[2]) / 2
    mir_head_x = (mir_head[0] + mir_head[2]) / 2
    block.via(out_head_x, out_route_y, "met1", "met2")
    hline(block, "met2", out_x, out_head_x, out_route_y, 0.32)
    block.via(mir_head_x, heads_y + 1.52, "met1", "met2")

    # BANDLIMIT CAPACITOR
    # The plates leave through short tabs beside the capm, so no via2 sits under it.
    # The top plate's tab crosses it in met4, from fb at the left edge to Mpre's drain.
    bottom, top = shapes.mim(block, 3.5, 11.0, 4.0, 4.0)
    block.box("met3", 2.5, bottom[1], bottom[0], bottom[1] + 0.8)
    block.via(2.85, bottom[1] + 0.4, "met2", "met3")
    hline(block, "met2", 2.85, 0.98, bottom[1] + 0.4, 0.32)
    block.via(0.98, bottom[1] + 0.4, "met1", "met2")
    tab_y = 14.6
    hline(block, "met4", out_x, fb_stack_x, tab_y, 0.5)
    block.via(out_x, tab_y, "met2", "met4")

    # MIRROR
    # Two columns of W 2.25 fingers in a cross (mir-A-vss-B-fb, then fb-B-vss-A-mir),
    # each capped by a shorted dummy on its own diffusion, because the mirror's
    # outer strips are drains and can't be shared with a dummy.
    finger = 2.25
    left_x, right_x = 2.0, 5.95
    left = column_row(block, left_x, mirror_main_y, "n", finger, 8.0, ["top", "top"])
    right = column_row(block, right_x, mirror_main_y, "n", finger, 8.0, ["bottom", "bottom"])
    y_a, y_b, y_c = (strip[0] for strip in left.strips)
    bar_x0, bar_x1 = left.bars["top"][0], right.bars["bottom"][2]
    block.box("met1", bar_x0, y_a - 0.115, bar_x1, y_c + 0.115)
    block.box("met1", left.strips[0][2] - 0.02, y_a - 0.115, bar_x0 + 0.1, y_a + 0.115)
    block.box("met1", bar_x1 - 0.1, y_c - 0.115, right.strips[2][1] + 0.02, y_c + 0.115)

    block.box("met1", out_x - LINE / 2, y_a - 0.16, out_x + LINE / 2, y_c + 0.16)
    hline(block, "met1", out_x, left.strips[2][1] + 0.02, y_c)
    block.via(out_x, y_a, "met1", "met2")
    block.via(out_x, y_c, "met1", "met2")
    block.via(7.8, y_a, "met1", "met2")
    hline(block, "met2", out_x, 7.8, y_a, 0.32)
    vline(block, "met2", out_x, tab_y, y_a, 0.32)

    block.via(3.4, y_b, "met1", "met2")
    block.via(7.8, y_b, "met1", "met2")
    hline(block, "met2", 3.4, 7.8, y_b, 0.32)
    hline(block, "met1", right.strips[1][2] - 0.02, vss_x, y_b)
    vline(block, "met1", vss_x, 0.2, mirror_top)

    for dummy_y in (mirror_y, mirror_top_dummy_y):
        dummy = column_row(block, left_x, dummy_y, "n", finger, dummy_l, ["top"])
        for strip in dummy.strips:
            hline(block, "met1", LEFT + 0.1, dummy.bars["top"][2], strip[0])
        dummy = column_row(block, right_x, dummy_y, "n", finger, dummy_l, ["bottom"])
        for strip in dummy.strips:
            hline(block, "met1", dummy.bars["bottom"][0], vss_x, strip[0])

    # mir rises from the resistor beside the mirror, clear of the fb crossing at y_a
    mir_bar_x = (bar_x0 + bar_x1) / 2
    block.box("met1", right.strips[2][2] - 0.02, y_c - 0.115, mir_head_x + 0.16, y_c + 0.115)
    vline(block, "met2", mir_head_x, heads_y + 1.52, y_c, 0.32)
    block.via(mir_head_x, y_c, "met1", "met2")

    # nsdm fills the 0.27 um gaps to the dummies, which are under the 0.38 um implant spacing
    for column_x in (left_x, right_x):
        block.box("nsdm", column_x - shapes.IMPLANT, mirror_y - shapes.IMPLANT, column_x + finger + shapes.IMPLANT, mirror_top + shapes.IMPLANT)

    # PRECHARGE SWITCH
    pre_row = shapes.mos_row(block, 10.85, 16.0, "n", 0.84, 0.15, ["bottom"])
    vss_strip, fb_strip = pre_row.strips
    block.box("met1", vss_x, 16.3, vss_strip[0] + 0.115, 16.6)
    hline(block, "met1", fb_strip[0], fb_stack_x, 16.5)
    block.via(fb_stack_x, 16.5, "met1", "met4")
    vline(block, "met4", fb_stack_x, tab_y, 16.5, 0.5)
    pre_bar = pre_row.bars["bottom"]
    preg_gate = ((pre_bar[0] + pre_bar[2]) / 2, (pre_bar[1] + pre_bar[3]) / 2)
    block.via(*preg_gate, "met1", "met2")

    # INPUT PAIR
    # Two rows of ABBA units in a cross, a dummy tied to tail at each end.
    # A (XMin1, vref) gates join at one bar and B (XMin2, inp) at the other.
    pair_x = 2.3
    upper_y = pair_y + 7.0
    rows = []
    for row_y, order in ((pair_y, "BBAAAABB"), (upper_y, "AABBBBAA")):
        sides = ["dummy"] + ["top" if (unit == "A") == (row_y == upper_y) else "bottom" for unit in order] + ["dummy"]
        row = shapes.mos_row(block, pair_x, row_y, "p", 5.0, 0.4, sides)
        tie_gate(block, row, 0, 0, row_y)
        tie_gate(block, row, 9, 10, row_y)
        rows.append((row_y, order, row))
    tap_x0 = 11.2
    shapes.tap(block, tap_x0, pair_y, tap_x0 + shapes.TAP_WIDTH, upper_y + 5.0, "n")
    tap_x = tap_x0 + shapes.TAP_WIDTH / 2
    block.box("nwell", 1.9, pair_y - 0.18, tap_x0 + shapes.TAP_WIDTH + 0.18, upper_y + 5.18)

    for row_y, order, row in rows:
        drains = {"A": "mir", "B": "fb"}
        nets = ["tail"] * 11
        for index in range(1, 9, 2):
            nets[index + 1] = drains[order[index]]
        bus = {"tail": row_y + 0.8, "mir": row_y + 2.5, "fb": row_y + 4.2}
        ends = {"tail": [tap_x], "mir": [mir_x], "fb": [out_x]}
        if row_y == upper_y:        # the upper fb bus reaches the port line
            ends["fb"].append(fb_x)
            block.via(fb_x, bus["fb"], "met1", "met2")
        for index, net in enumerate(nets):
            block.via(row.strips[index][0], bus[net], "met1", "met2")
            ends[net].append(row.strips[index][0])
        for net, xs in ends.items():
            hline(block, "met2", min(xs), max(xs), bus[net], 0.32)
        block.via(tap_x, bus["tail"], "met1", "met2")
        block.via(mir_x, bus["mir"], "met1", "met2")
        block.via(out_x, bus["fb"], "met1", "met2")

    lower, upper = rows[0][2], rows[1][2]
    vref_top, vref_bottom = upper.bars["top"], lower.bars["bottom"]
    block.box("met1", vref_top[2] - 0.1, vref_top[1], vref_x + 0.115, vref_top[3])
    block.box("met1", vref_bottom[2] - 0.1, vref_bottom[1], vref_x + 0.115, vref_bottom[3])
    vline(block, "met1", vref_x, vref_bottom[1], port_y0 + 0.3)

    inp_join_x = (upper.bars["bottom"][0] + upper.bars["bottom"][2]) / 2
    block.box("met1", inp_join_x - 0.2, lower.bars["top"][1], inp_join_x + 0.2, upper.bars["bottom"][3])
    inp_join_y = pair_y + 6.0
    block.via(inp_join_x, inp_join_y, "met1", "met2")
    hline(block, "met2", inp_join_x, inp_x, inp_join_y, 0.32)
    block.via(inp_x, inp_join_y, "met1", "met2")

    # fb and mir climb from the mirror in met2 over its dummies, then in met1 beside the pair
    step_y = mirror_top + 0.6
    vline(block, "met2", out_x, y_c, step_y, 0.32)
    block.via(out_x, step_y, "met1", "met2")
    vline(block, "met1", out_x, step_y, upper_y + 4.2)
    block.via(mir_bar_x, y_c - 0.5, "met1", "met2")
    vline(block, "met2", mir_bar_x, y_c - 0.5, step_y, 0.32)
    hline(block, "met2", mir_bar_x, mir_x, step_y, 0.32)
    block.via(mir_x, step_y, "met1", "met2")
    vline(block, "met1", mir_x, step_y, upper_y + 2.5)

    # TAIL AND POWER GATE
    # The tail's fingers stack along the right edge, next to the bias block's units.
    tail_x = 13.95
    tail_y = shapes.snap(upper_y + 5.5 - shapes.row_width(10, 2.0))
    gate_y = shapes.snap(tail_y - 0.6 - shapes.row_width(2, 0.15))
    tail = column_row(block, tail_x, tail_y, "p", 4.0, 2.0, ["top"] * 10)
    power = column_row(block, tail_x, gate_y, "p", 4.0, 0.15, ["top", "top"])
    # psdm bridges the gap between the power gate and the tail for the same reason
    block.box("psdm", tail_x - shapes.IMPLANT, gate_y - shapes.IMPLANT, tail_x + 4.0 + shapes.IMPLANT, tail_y + 1.0)
    vdd_tap_x0 = 13.25
    shapes.tap(block, vdd_tap_x0, gate_y, vdd_tap_x0 + shapes.TAP_WIDTH, tail_y + shapes.row_width(10, 2.0), "n")
    block.box("nwell", vdd_tap_x0 - 0.18, gate_y - 0.18, tail_x + 4.18, tail_y + shapes.row_width(10, 2.0) + 0.18)

    tail_bus_x, tsrc_bus_x = 14.4, 17.4
    for index, strip in enumerate(tail.strips):
        block.via(tail_bus_x if index % 2 else tsrc_bus_x, strip[0], "met1", "met2")
    vline(block, "met2", tail_bus_x, tail.strips[1][0], tail.strips[9][0], 0.32)
    vline(block, "met2", tsrc_bus_x, power.strips[0][0], tail.strips[10][0], 0.32)
    for strip in (power.strips[0], power.strips[2]):
        block.via(tsrc_bus_x, strip[0], "met1", "met2")
    hline(block, "met1", vdd_tap_x0 + 0.2, power.strips[1][1] + 0.05, power.strips[1][0])
    upper_tail_y = upper_y + 0.8
    hline(block, "met2", tap_x, tail_bus_x, upper_tail_y, 0.32)

    vbp_bar = tail.bars["top"]
    vbp_x = (vbp_bar[0] + vbp_bar[2]) / 2
    vbp_y = shapes.snap((vbp_bar[1] + vbp_bar[3]) / 2)
    block.via(vbp_x, vbp_y, "met1", "met2")
    block.port("met2", "vbp", vbp_x - 0.3, vbp_y - 0.3, vbp_x + 0.3, vbp_y + 0.3)

    # CONTROL BUFFERS
    n_y, p_y = 2.0, 4.3
    pre_stage, preb_stage, wake_stage = (buffer(block, x, n_y, p_y) for x in (12.4, 14.2, 16.7))
    rail_y0 = 5.6
    shapes.tap(block, 12.2, rail_y0, 18.2, rail_y0 + shapes.TAP_WIDTH, "n")
    block.box("nwell", 12.0, 3.9, 18.38, rail_y0 + shapes.TAP_WIDTH + 0.18)
    for stage in (pre_stage, preb_stage, wake_stage):
        if stage is not preb_stage:     # XMqn's source is pregs
            source = stage["nrow"].strips[0]
            block.box("met1", source[0] - 0.115, 0.2, source[0] + 0.115, source[1] + 0.05)
        source = stage["prow"].strips[0]
        block.box("met1", source[0] - 0.115, source[2] - 0.05, source[0] + 0.115, rail_y0 + 0.2)

    stage_x, _, _ = pre_stage["output"]
    in_x, in_y = preb_stage["input"]
    hline(block, "met2", stage_x, in_x, in_y, 0.32)

    stage_x, stage_y, _ = preb_stage["output"]
    vline(block, "met2", stage_x, stage_y, preg_gate[1], 0.32)
    hline(block, "met2", stage_x, preg_gate[0], preg_gate[1], 0.32)

    wake_bar = power.bars["top"]
    wakeb_gate = ((wake_bar[0] + wake_bar[2]) / 2, (wake_bar[1] + wake_bar[3]) / 2)
    block.via(*wakeb_gate, "met1", "met2")
    stage_x, stage_y, _ = wake_stage["output"]
    turn_y = gate_y - 0.7
    vline(block, "met2", stage_x, stage_y, turn_y, 0.32)
    hline(block, "met2", stage_x, wakeb_gate[0], turn_y, 0.32)
    vline(block, "met2", wakeb_gate[0], turn_y, wakeb_gate[1], 0.32)

    vdd_x = 15.6
    block.via(vdd_x, rail_y0 + shapes.TAP_WIDTH / 2, "met1", "met2")
    block.via(vdd_x, power.strips[1][0], "met1", "met2")
    vline(block, "met2", vdd_x, 0.4, power.strips[1][0], 0.32)

    # SOFT RELEASE OF THE PRECHARGE
    # XCpg sits level with Mpre, so its gate bar lies under the corner of the
    # preg route and preg gains no wire.
    preg_x = preb_stage["output"][0]
    cap = shapes.mos_row(block, 12.9, pre_row.diff[1], "n", 5.0, 5.0, ["bottom"])
    block.via(preg_x, preg_gate[1], "met1", "met2")
    # both strips join the ring through a strap over the gate's far end
    left_strip, right_strip = cap.strips
    strap_y0, strap_y1 = left_strip[2] - 0.05, left_strip[2] + 0.33
    block.box("met1", left_strip[0] - 0.115, strap_y0, RIGHT - shapes.IMPLANT - 0.3, strap_y1)

    # XMqs and XMqd share their vss strip, both gates on the qbias bar
    starve = column_row(block, 16.05, 21.7, "n", 0.42, 4.0, ["top", "top"])
    pregs_strip, vss_strip, qbias_strip = starve.strips
    qbias_bar = starve.bars["top"]
    block.box("met1", qbias_strip[2] - 0.02, qbias_bar[3] - 0.3, qbias_bar[2], qbias_strip[0] + 0.115)
    side_vss_x = 15.3
    hline(block, "met1", side_vss_x, vss_strip[1] + 0.02, vss_strip[0])
    vline(block, "met1", side_vss_x, strap_y1, vss_strip[0] + 0.115)

    # XMqr lines up with the tail, so vbp comes down the right edge over the ring
    feed = column_row(block, tail_x + 4.0 - 0.42, 22.7, "p", 0.42, 11.5, ["top"])
    # The well is widened to the 0.84 um minimum and runs up into the tail's,
    # whose tap ties it to vdd.
    # The tail's tap sits over 15 um from XMqr's drain, so the well gets a tap of
    # its own just below the device.
    feed_tap_y = shapes.snap(feed.diff[1] - 0.3 - 0.42)
    shapes.tap(block, tail_x + 4.0 - 0.42, feed_tap_y, tail_x + 4.0, feed_tap_y + 0.42, "n")
    block.box("nwell", 17.27, feed_tap_y - 0.18, tail_x + 4.18, gate_y)
    qbias_y = feed.strips[0][0]
    block.box("met1", qbias_bar[2] - 0.1, qbias_y - 0.115, feed.strips[0][1] + 0.02, qbias_y + 0.115)
    source_y = feed.strips[1][0]
    hline(block, "met1", vdd_x, feed.strips[1][1] + 0.02, source_y)
    block.via(vdd_x, source_y, "met1", "met2")
    vbp_bar_x = (feed.bars["top"][0] + feed.bars["top"][2]) / 2
    edge_x, low_y, high_y = 19.0, 30.0, tail.bars["top"][1] + 0.35
    block.via(vbp_bar_x, low_y, "met1", "met2")
    block.via(vbp_x, high_y, "met1", "met2")
    block.wire("met2", [(vbp_bar_x, low_y), (edge_x, low_y), (edge_x, high_y), (vbp_x, high_y)], 0.32)

    # pregs runs down beside the vdd spine and under it to XMqn
    pregs_x, pregs_y = 16.1, 1.2
    source = preb_stage["nrow"].strips[0]
    block.box("met1", source[0] - 0.115, pregs_y - 0.115, source[0] + 0.115, source[1] + 0.05)
    hline(block, "met1", source[0], pregs_x, pregs_y)
    block.via(pregs_x, pregs_y, "met1", "met2")
    vline(block, "met2", pregs_x, pregs_y, pregs_strip[0], 0.32)
    block.via(pregs_x, pregs_strip[0], "met1", "met2")

    # LOOP BUFFERS
    # A second row above the first, with its own well rail, which the clamp
    # buffers share from above.
    loop_n_y, loop_p_y = 7.0, 9.3
    loop_stage, loopb_stage = (buffer(block, x, loop_n_y, loop_p_y) for x in (11.2, 13.0))
    loop_rail_y0 = loop_p_y + 1.3
    shapes.tap(block, 11.0, loop_rail_y0, 15.8, loop_rail_y0 + shapes.TAP_WIDTH, "n")
    block.via(vdd_x, loop_rail_y0 + shapes.TAP_WIDTH / 2, "met1", "met2")
    sources = [stage["nrow"].strips[0] for stage in (loop_stage, loopb_stage)]
    block.box("met1", sources[0][0] - 0.115, 0.2, sources[0][0] + 0.115, sources[0][1] + 0.05)
    hline(block, "met1", sources[0][0], sources[1][0], loop_n_y - 0.35)
    block.box("met1", sources[1][0] - 0.115, loop_n_y - 0.35, sources[1][0] + 0.115, sources[1][1] + 0.05)
    for stage in (loop_stage, loopb_stage):
        source = stage["prow"].strips[0]
        block.box("met1", source[0] - 0.115, source[2] - 0.05, source[0] + 0.115, loop_rail_y0 + 0.2)
    stage_x, _, _ = loop_stage["output"]
    in_x, in_y = loopb_stage["input"]
    hline(block, "met2", stage_x, in_x, in_y, 0.32)

    # CLAMP BUFFERS
    # The loop row mirrored about its rail, so both rows share one well and tap.
    # Their nfet sources join vss at the mirror's spine.
    flipped = Mirrored(block, loop_rail_y0 + shapes.TAP_WIDTH / 2)
    clamp_stage, clampb_stage = (buffer(flipped, x, loop_n_y, loop_p_y) for x in (11.2, 13.0))
    block.box("nwell", 10.82, loop_p_y - 0.4, 15.98, flipped.y(loop_p_y - 0.4))
    sources = [stage["nrow"].strips[0] for stage in (clamp_stage, clampb_stage)]
    hline(flipped, "met1", vss_x, sources[1][0], loop_n_y - 0.35)
    for source in sources:
        flipped.box("met1", source[0] - 0.115, loop_n_y - 0.35, source[0] + 0.115, source[1] + 0.05)
    for stage in (clamp_stage, clampb_stage):
        source = stage["prow"].strips[0]
        flipped.box("met1", source[0] - 0.115, source[2] - 0.05, source[0] + 0.115, loop_rail_y0 + 0.2)
    stage_x, _, _ = clamp_stage["output"]
    in_x, in_y = clampb_stage["input"]
    hline(flipped, "met2", stage_x, in_x, in_y, 0.32)

    # INPUT SELECT
    # XMsc and XMsr share inp, the middle strip, just below the pair, so col and
    # inp stay short. loopg and clampg climb to their gate bars in met3.
    select_x, select_y = 10.505, 44.5
    select = shapes.mos_row(block, select_x, select_y, "n", 2.0, 0.15, ["bottom", "top"])
    col_strip, inp_strip, rep_strip = select.strips
    # col_x sits 0.1 um right of the strip, so the strip rises past the inp strip first
    block.box("met1", col_strip[0] - 0.115, col_strip[2] - 0.05, col_strip[0] + 0.115, col_strip[2] + 0.4)
    vline(block, "met1", col_x, col_strip[2] + 0.2, port_y0 + 0.3)

    inp_y = select_y + 1.3
    block.via(inp_strip[0], inp_y, "met1", "met2")
    hline(block, "met2", inp_strip[0], inp_x, inp_y, 0.32)
    block.via(inp_x, inp_y, "met1", "met2")
    vline(block, "met1", inp_x, inp_y, inp_join_y)

    bar = select.bars["bottom"]
    loopg_gate = ((bar[0] + bar[2]) / 2, (bar[1] + bar[3]) / 2)
    block.via(*loopg_gate, "met1", "met3")
    stage_x, _, _ = loopb_stage["output"]
    loopg_turn_y = 9.0
    block.via(stage_x, loopg_turn_y, "met2", "met3")
    block.wire("met3", [(stage_x, loopg_turn_y), (loopg_gate[0], loopg_turn_y), loopg_gate], 0.3)

    bar = select.bars["top"]
    clampg_gate = ((bar[0] + bar[2]) / 2, (bar[1] + bar[3]) / 2)
    clampg_x = 11.8
    block.via(*clampg_gate, "met1", "met2")
    hline(block, "met2", clampg_gate[0], clampg_x, clampg_gate[1], 0.32)
    block.via(clampg_x, clampg_gate[1], "met2", "met3")
    stage_x = clampb_stage["output"][0]
    clampg_turn_y = 12.5
    block.via(stage_x, clampg_turn_y, "met2", "met3")
    block.wire("met3", [(stage_x, clampg_turn_y), (clampg_x, clampg_turn_y), (clampg_x, clampg_gate[1])], 0.3)

    # REPLICA FOLLOWER
    # XMrep is two fingers of W 7 um with rep on the middle strip, under the
    # select and left of the tail, whose tap gives it vdd. fb comes down from
    # the port line to its gate bar.
    replica_y = select_y - 2.2 - 7.0
    replica = shapes.mos_row(block, 10.745, replica_y, "nlvt", 7.0, 0.35, ["top", "top"])
    left_vdd, replica_rep, right_vdd = replica.strips
    join_y = replica_y - 0.35
    hline(block, "met1", left_vdd[0], right_vdd[0], join_y)
    for strip in (left_vdd, right_vdd):
        block.box("met1", strip[0] - 0.115, join_y, strip[0] + 0.115, strip[1] + 0.05)
    hline(block, "met1", right_vdd[0], vdd_tap_x0 + 0.2, replica_y + 4.7)
    bar = replica.bars["top"]
    block.box("met1", bar[2] - 0.1, bar[1], fb_x + LINE / 2, bar[3])
    vline(block, "met1", fb_x, bar[1], port_y0 + 0.3)

    # XMrs and XMrd share their vss strip, both gates on the rbias bar, as the
    # starve pair does beside them. XMrp sits above in a well joined to the tail's.
    sink = column_row(block, 13.5, 21.7, "n", 1.0, 4.0, ["bottom", "bottom"])
    sink_rep, sink_vss, sink_rbias = sink.strips
    rbias_bar = sink.bars["bottom"]
    block.box("met1", rbias_bar[0], rbias_bar[3] - 0.3, sink_rbias[1] + 0.02, sink_rbias[0] + 0.115)
    hline(block, "met1", sink_vss[2] - 0.02, side_vss_x, sink_vss[0])

    rep_x = rep_strip[0]
    block.via(rep_x, select_y + 0.5, "met1", "met2")
    block.via(rep_x, replica_y + 3.5, "met1", "met2")
    rep_turn_x = 14.0
    block.via(rep_turn_x, sink_rep[0], "met1", "met2")
    block.wire("met2", [(rep_x, select_y + 0.5), (rep_x, sink_rep[0]), (rep_turn_x, sink_rep[0])], 0.23)

    bias = column_row(block, 13.5, 31.6, "p", 1.0, 2.0, ["top"])
    bias_rbias, bias_vdd = bias.strips
    block.box("nwell", 13.32, bias.diff[3], 14.68, gate_y)
    link_x = 13.9
    block.box("met1", link_x - 0.115, sink_rbias[0], link_x + 0.115, bias_rbias[0])
    block.box("met1", link_x - 0.115, bias_vdd[0], link_x + 0.115, source_y)
    hline(block, "met1", link_x, vdd_x, source_y)
    bar = bias.bars["top"]
    hline(block, "met1", (bar[0] + bar[2]) / 2, vbp_bar_x, (bar[1] + bar[3]) / 2)

    # PORTS
    for name, stage in (("pre", pre_stage), ("wake", wake_stage), ("loop", loop_stage)):
        x, y = stage["input"]
        vline(block, "met2", x, 0.4, y, 0.32)
        block.port("met2", name, x - 0.3, 0.1, x + 0.3, 0.7)
    # clamp rises between the preb stage's gate and its output, then turns over
    # the loop rail to its first stage
    clamp_x, clamp_turn_y = 14.615, 11.3
    x, y = clamp_stage["input"]
    block.wire("met2", [(clamp_x, 0.4), (clamp_x, clamp_turn_y), (x, clamp_turn_y), (x, flipped.y(y))], 0.32)
    block.port("met2", "clamp", clamp_x - 0.3, 0.1, clamp_x + 0.3, 0.7)
    block.port("met2", "vdd", vdd_x - 0.3, 0.1, vdd_x + 0.3, 0.7)
    block.via(5.3, 0.33, "met1", "met2")
    block.port("met2", "vss", 5.0, 0.1, 5.6, 0.7)
    for name, x in (("fb", fb_x), ("vref", vref_x), ("col", col_x)):
        block.via(x, port_y0 + 0.3, "met1", "met2")
        block.port("met2", name, x - 0.3, port_y0, x + 0.3, port_y1)
    return block


if __name__ == "__main__":
    shapes.write([draw_block()], sys.argv[1] if len(sys.argv) > 1 else "build/gds/kr_colamp.gds")

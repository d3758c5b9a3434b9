import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import draw as drawing
from draw import mos_row, poly_resistors, poly_resistors_horizontal, ring, row_width, snap, tap

RING = 0.125                # outer edge of the guard ring, so the ring's implant starts at 0
RING_INNER = RING + drawing.TAP_WIDTH
VERTICAL = 0.23             # met1 drop from a terminal to its track
TRACK = 0.32                # met2 track, as wide as a via pad
SPINE = 0.3

# ARRAY
ARRAY_X = 1.3
ARRAY_PITCH = 2.2
ARRAY_GAP = 1.4             # diffusion top to the next row's diffusion
CORE_W = 10
CORE_L = 1
EDGE_W = 2                  # dummy rows above and below the core
SPINE_X = {"vbp": 12.6, "vn": 13.4, "vbn": 14.2, "degen": 15.0}

# RESISTOR AND DECOUPLING
RESISTOR_X = 16.2
RESISTOR_Y = 1.4
RESISTOR_BODY = 37.6        # two bodies in series give 75.2 um
DECAP_GATE_X = 19.4
DECAP_X = 20.2
DECAP_W = 10
DECAP_L = 10
NC_BODY = 9.0               # five in series give 45 um, each the unit of the load's XRs
NC_BODIES = 5

# LOGIC BAND
TRACKS = ["inject", "sense", "wake", "vbn", "vn", "vbp", "wake_b", "wake_on", "sense_supply"]
TRACK_PITCH = 0.6
ROW_GAP = 0.7
N_BAND = 4.0                # n row height over its rail, which XRnc's bodies fill as well


class Channel:
    """Met2 tracks between the n row and the p row, one per net."""

    def __init__(self, block, y0):
        self.block = block
        self.y = {net: snap(y0 + index * TRACK_PITCH) for index, net in enumerate(TRACKS)}
        self.span = {}
        self.drops = []

    def drop(self, net, x, y, width=VERTICAL):
        """A met1 vertical from y to the net's track, with a via onto it."""
        track = self.y[net]
        self.block.box("met1", x - width / 2, min(y, track), x + width / 2, max(y, track))
        self.block.via(x, track, "met1", "met2")
        self.reach(net, x)
        self.drops.append((net, x - width / 2, min(y, track), x + width / 2, max(y, track)))
        self.drops.append((net, x - 0.16, track - 0.16, x + 0.16, track + 0.16))

    def reach(self, net, x):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def finish(self):
        for net, (low, high) in sorted(self.span.items()):
            y = self.y[net]
            self.block.box("met2", low - TRACK / 2, y - TRACK / 2, high + TRACK / 2, y + TRACK / 2)

    def clashes(self):
        found = []
        for index, (net, x0, y0, x1, y1) in enumerate(self.drops):
            for other, u0, v0, u1, v1 in self.drops[index + 1:]:
                if net != other and max(u0 - x1, x0 - u1) < 0.14 and max(v0 - y1, y0 - v1) < 0.14:
                    found.append((net, round(x0, 3), other, round(u0, 3)))
        return found


class Device:
    """One diffusion of the logic band, with the net of every strip and of its gates."""

    def __init__(self, block, x, y, kind, w, l, gate, strips, side):
        contacts = [net is not None for net in strips]
        self.row = mos_row(block, x, y, kind, w, l, [side] * (len(strips) - 1), contacts)
        self.gate = gate
        self.strips = strips
        self.side = side


def jog_target(row, index, side):
    """x of a strip's drop, moved out far enough to pass the gate bar."""
    centre = row.strips[index][0]
    bar = row.bars[side]
    clear = 0.14 + VERTICAL / 2
    if index == 0:
        return snap(min(centre, bar[0] - clear))
    return snap(max(centre, bar[2] + clear))


def wire_device(block, device, channel, rail):
    """Join a logic device to its tracks and to its supply rail (y of the rail's met1 edge)."""
    row = device.row
    up = device.side == "top"
    last = len(device.strips) - 1
    for index, net in enumerate(device.strips):
        if net is None:
            continue
        centre, y0, y1 = row.strips[index]
        if net == "vdegen":        # joined to XRnc in draw_block
            continue
        if net in ("vss", "vdd"):
            if up:
                block.box("met1", centre - 0.115, rail, centre + 0.115, y0 + 0.1)
            else:
                block.box("met1", centre - 0.115, y1 - 0.1, centre + 0.115, rail)
            continue
        if index not in (0, last):
            raise ValueError(f"inner strip on {net} cannot leave its row")
        target = jog_target(row, index, device.side)
        if up:
            block.box("met1", min(centre, target) - 0.115, y1 - VERTICAL, max(centre, target) + 0.115, y1)
            channel.drop(net, target, y1 - VERTICAL)
        else:
            block.box("met1", min(centre, target) - 0.115, y0, max(centre, target) + 0.115, y0 + VERTICAL)
            channel.drop(net, target, y0 + VERTICAL)
    bar = row.bars[device.side]
    middle = (bar[0] + bar[2]) / 2
    channel.drop(device.gate, middle, bar[3] - 0.1 if up else bar[1] + 0.1)


def dummy_cap(block, row, w_top):
    """Tie a dummy's strips and gate bar together in met1."""
    x0 = row.strips[0][0] - 0.115
    x1 = row.strips[-1][0] + 0.115
    block.box("met1", x0, w_top - 0.3, x1, row.bars["top"][3])


def draw_array(block):
    """The 1:8 core in a 3 x 3 common centroid, with dummies all round."""
    rows = []
    y = 1.8
    for index in range(5):
        w = CORE_W if 1 <= index <= 3 else EDGE_W
        rows.append((snap(y), w))
        y += w + ARRAY_GAP
    spines = {net: [] for net in SPINE_X}

    for index, (y, w) in enumerate(rows):
        top = y + w
        cells = []
        for column in range(5):
            x = ARRAY_X + column * ARRAY_PITCH
            cells.append(mos_row(block, x, y, "n", w, CORE_L, ["top"]))
        dummy_row = index in (0, 4)

        # vss bus from the ring
        vss_y = y + (1.0 if dummy_row else 5.0)
        ends = []
        for column, cell in enumerate(cells):
            if dummy_row or column in (0, 4) or (index == 2 and column == 2):
                strip = 1 if (index == 2 and column == 2) else 0
                block.via(cell.strips[strip][0], vss_y, "met1", "met2")
                ends.append(cell.strips[strip][0])
            if dummy_row or column in (0, 4):
                dummy_cap(block, cell, top)
        block.via(RING + drawing.TAP_WIDTH / 2, vss_y, "met1", "met2")
        block.box("met2", RING + drawing.TAP_WIDTH / 2 - TRACK / 2, vss_y - TRACK / 2, max(ends) + TRACK / 2, vss_y + TRACK / 2)
        if dummy_row:
            continue

        # drain and source buses
        for net, offset, strip in (("vbp", 1.0, 0), ("degen", 3.0, 1)):
            bus_y = y + offset
            for column in (1, 2, 3):
                if index == 2 and column == 2:
                    continue
                block.via(cells[column].strips[strip][0], bus_y, "met1", "met2")
            start = cells[1].strips[strip][0]
            block.box("met2", start - TRACK / 2, bus_y - TRACK / 2, SPINE_X[net] + TRACK / 2, bus_y + TRACK / 2)
            block.via(SPINE_X[net], bus_y, "met1", "met2")
            spines[net].append(bus_y)
        if index == 2:
            bus_y = y + 7.0
            start = cells[2].strips[0][0]
            block.via(start, bus_y, "met1", "met2")
            block.box("met2", start - TRACK / 2, bus_y - TRACK / 2, SPINE_X["vn"] + TRACK / 2, bus_y + TRACK / 2)
            block.via(SPINE_X["vn"], bus_y, "met1", "met2")
            spines["vn"].append(bus_y)

        # gate line
        first, last = cells[1].bars["top"], cells[3].bars["top"]
        block.box("met1", first[0], first[1], last[2], last[3])
        gate_y = (first[1] + first[3]) / 2
        gate_x = last[2] - 0.2
        block.via(gate_x, gate_y, "met1", "met2")
        block.box("met2", gate_x - TRACK / 2, gate_y - TRACK / 2, SPINE_X["vn"] + TRACK / 2, gate_y + TRACK / 2)
        block.via(SPINE_X["vn"], gate_y, "met1", "met2")
        spines["vn"].append(gate_y)

    # one implant over the array, as the cells sit closer than the implant spacing
    top = rows[-1][0] + rows[-1][1]
    block.box("nsdm", ARRAY_X - drawing.IMPLANT, rows[0][0] - drawing.IMPLANT,
              ARRAY_X + 4 * ARRAY_PITCH + row_width(1, CORE_L) + drawing.IMPLANT, top + drawing.IMPLANT)
    return rows, spines


def draw_decoupling(block):
    """Eight decoupling gates in four rows, each pair of rows on one shared gate bar. The lower
    pair decouples vbn. The upper pair's bar is tied to its own source and drain strips, so its
    four gates sit at vss as spares and vbn settles twice as fast after a wake."""
    y = 1.0
    taps = []
    bars = []
    for pair in range(2):
        lower = mos_row(block, DECAP_X, y, "n", DECAP_W, DECAP_L, ["top", "top"])
        upper_y = y + DECAP_W + 2 * drawing.BAR_GAP + drawing.BAR
        upper = mos_row(block, DECAP_X, upper_y, "n", DECAP_W, DECAP_L, ["bottom", "bottom"])
        tap_y = snap(upper_y + DECAP_W + 0.35)

        # strips to the taps
        rail = RING + 0.2 if pair == 0 else taps[0] + 0.2
        for centre, y0, y1 in lower.strips:
            block.box("met1", centre - 0.115, rail, centre + 0.115, y0 + 0.1)
        for centre, y0, y1 in upper.strips:
            block.box("met1", centre - 0.115, y1 - 0.1, centre + 0.115, tap_y + 0.2)
        taps.append(tap_y)

        bar = lower.bars["top"]
        if pair == 0:
            # shared bar to the gate vertical
            block.box("met1", DECAP_GATE_X - SPINE / 2, bar[1], bar[2], bar[3])
        else:
            # spare gates: the bar down to the lower row's first strip, at vss
            centre, y0, y1 = lower.strips[0]
            block.box("met1", centre - 0.115, y1 - 0.1, centre + 0.115, bar[3])
            block.box("met1", centre - 0.115, bar[1], bar[2], bar[3])
        bars.append(bar)
        y = tap_y + drawing.TAP_WIDTH + 0.35
    block.box("met1", DECAP_GATE_X - SPINE / 2, bars[0][1], DECAP_GATE_X + SPINE / 2, bars[1][3])
    return DECAP_X + row_width(2, DECAP_L), taps, bars


# Edges of taps and the ring are set in pairs with odd() and even(), so that
# each cut array centres exactly on the 5 nm grid.
def odd(value):
    value = snap(value)
    return value if round(value * 200) % 2 else snap(value + 0.005)


def even(value):
    value = snap(value)
    return value if not round(value * 200) % 2 else snap(value + 0.005)


def strap(block, x0, y0, x1, y1, left_ring=False, right_ring=False):
    """A p-tap strip, with li and met1 carried into the ring where it meets it."""
    tap(block, x0, y0, x1, y1, "p")
    for joined, x in ((left_ring, x0), (right_ring, x1)):
        if joined:
            block.box("li", x - 0.2, y0 + 0.04, x + 0.2, y1 - 0.04)
            block.box("met1", x - 0.2, y0 + 0.04, x + 0.2, y1 - 0.04)


N_ROW = [
    # gate net, strip nets, w, l
    ("vbn", ["vbn", "vdegen"], 2, 2),                    # XMnc
    ("wake_b", ["vn", "vss", "vbn"], 0.42, 0.5),         # XMcln, XMclb
    ("vbn", ["sense", "vss"], 1, 1),                     # XMsn
    None,                                                # spines pass here
    ("sense", ["vbp", "inject"], 0.42, 4),               # XMinj
    ("wake_on", ["inject", "vss"], 0.42, 0.5),           # XMie
    ("wake_b", ["sense", "vss"], 0.42, 0.5),             # XMsh
    ("wake_b", ["wake_on", "vss"], 0.42, 0.15),          # XMwi3
    ("wake", ["wake_b", "vss"], 0.42, 0.15),             # XMwi1
]

P_ROW = [
    ("vbp", ["vn", "vdd", "vbp"], 4, 2),                 # XMpa, XMpb
    ("vbp", ["vdd", "vbn"], 4, 2),                       # XMpc
    ("wake_on", ["vbp", "vdd"], 0.42, 0.5),              # XMclp
    ("wake_b", ["vdd", "sense_supply"], 0.42, 0.5),      # XMse
    ("vbn", ["sense_supply", None, None, "sense"], 0.42, 8),  # XMspa, XMspb, XMspc
    ("wake", ["wake_b", "vdd"], 0.84, 0.5),              # XMwi2
    ("wake_b", ["wake_on", "vdd"], 0.84, 0.5),           # XMwi4
]

CORRIDOR = (12.1, 15.3)


def place_row(block, entries, x, top, bottom, kind, side):
    devices = []
    for entry in entries:
        if entry is None:
            x = max(x, CORRIDOR[1])
            continue
        gate, strips, w, l = entry
        y = top - w if top is not None else bottom
        devices.append(Device(block, x, y, kind, w, l, gate, strips, side))
        x += row_width(len(strips) - 1, l) + ROW_GAP
    return devices, x - ROW_GAP


def draw_block(name="kr_bias"):
    block = drawing.Block(name)

    # CORE AND DECOUPLING
    rows, spines = draw_array(block)
    decap_x1, decap_taps, decap_bars = draw_decoupling(block)

    heads = poly_resistors(block, RESISTOR_X, RESISTOR_Y, 0.69, RESISTOR_BODY, 2)
    (a_bottom, a_top), (b_bottom, b_top) = heads
    block.box("met1", a_top[0], a_top[1], b_top[2], a_top[3])
    block.box("met1", b_bottom[0], RING + 0.2, b_bottom[2], b_bottom[1] + 0.1)
    degen_y = (a_bottom[1] + a_bottom[3]) / 2
    degen_x = SPINE_X["degen"]
    block.box("met1", degen_x - SPINE / 2, degen_y - 0.15, a_bottom[0] + 0.1, degen_y + 0.15)
    block.box("met1", degen_x - SPINE / 2, degen_y - 0.15, degen_x + SPINE / 2, max(spines["degen"]) + 0.16)

    # vbn from the decoupling gates to its spine, between core rows 1 and 2
    link_y = rows[1][0] + rows[1][1] + 1.05
    for x in (DECAP_GATE_X, SPINE_X["vbn"]):
        block.via(x, link_y, "met1", "met2")
    block.box("met2", SPINE_X["vbn"] - TRACK / 2, link_y - TRACK / 2, DECAP_GATE_X + TRACK / 2, link_y + TRACK / 2)
    spines["vbn"].append(link_y)

    # LOGIC BAND
    rail_y = decap_taps[1]
    n_top = snap(rail_y + drawing.TAP_WIDTH + 0.4 + max([N_BAND] + [entry[2] for entry in N_ROW if entry]))
    channel = Channel(block, n_top + 1.2)
    p_bottom = snap(channel.y[TRACKS[-1]] + 1.2)
    n_devices, n_end = place_row(block, N_ROW, ARRAY_X, n_top, None, "n", "top")
    p_devices, p_end = place_row(block, P_ROW, 1.2, None, p_bottom, "p", "bottom")
    ntap_y = snap(p_bottom + max(entry[2] for entry in P_ROW) + 0.5)

    for device in n_devices:
        wire_device(block, device, channel, rail_y + drawing.TAP_WIDTH - 0.1)
    for device in p_devices:
        wire_device(block, device, channel, ntap_y + 0.1)
    for net in ("vbp", "vn", "vbn"):
        channel.drop(net, SPINE_X[net], min(spines[net]) - 0.16, SPINE)

    # vbn diode degeneration, below the channel right of the n row
    nc_x = snap(n_end + 1.0)
    nc_y = snap(rail_y + drawing.TAP_WIDTH + 0.77)
    nc_heads = poly_resistors_horizontal(block, nc_x, nc_y, 0.35, NC_BODY, NC_BODIES)
    for index in range(NC_BODIES - 1):
        side = 1 if index % 2 == 0 else 0
        lower, upper = nc_heads[index][side], nc_heads[index + 1][side]
        block.box("met1", lower[0], lower[1], lower[2], upper[3])

    # XMnc's source to the first head, under the n row in met2
    source_x, source_y0, _ = n_devices[0].row.strips[1]
    head = nc_heads[0][0]
    head_y = snap((head[1] + head[3]) / 2)
    head_x = snap(head[0] + 0.6)
    block.box("met1", source_x - 0.115, head_y, source_x + 0.115, source_y0 + 0.1)
    for x in (source_x, head_x):
        block.via(x, head_y, "met1", "met2")
    block.box("met2", source_x - TRACK / 2, head_y - TRACK / 2, head_x + TRACK / 2, head_y + TRACK / 2)
    vss_head = nc_heads[-1][1]
    nc_x1 = vss_head[2]         # the last head joins the ring's right side

    # vbp decoupling above the n-tap
    pdecap_y = snap(ntap_y + drawing.TAP_WIDTH + 0.4)
    pdecap = mos_row(block, 1.2, pdecap_y, "p", DECAP_W, DECAP_L, ["top"] * 3)
    for centre, y0, y1 in pdecap.strips:
        block.box("met1", centre - 0.115, ntap_y + 0.2, centre + 0.115, y0 + 0.1)
    pdecap_x1 = 1.2 + row_width(3, DECAP_L)

    # RING, TAPS AND WELL
    right_inner = odd(max(decap_x1 + 0.6, p_end + 0.8, n_end + 0.6, pdecap_x1 + 0.8, nc_x1 + 0.6))
    top_inner = odd(pdecap.bars["top"][3] + 0.5)
    ring_x1 = right_inner + drawing.TAP_WIDTH
    ring_y1 = top_inner + drawing.TAP_WIDTH
    ring(block, RING, RING, ring_x1, ring_y1, "p")
    block.box("met1", vss_head[2] - 0.1, vss_head[1], right_inner + 0.1, vss_head[3])
    strap(block, odd(DECAP_X - 0.2), decap_taps[0], right_inner, decap_taps[0] + drawing.TAP_WIDTH, right_ring=True)
    strap(block, RING_INNER, rail_y, odd(CORRIDOR[0]), rail_y + drawing.TAP_WIDTH, left_ring=True)
    strap(block, odd(CORRIDOR[1] - 0.6), rail_y, right_inner, rail_y + drawing.TAP_WIDTH, right_ring=True)
    ntap_x1 = even(max(p_end, pdecap_x1))
    tap(block, 1.2, ntap_y, ntap_x1, ntap_y + drawing.TAP_WIDTH, "n")
    block.box("nwell", 1.2 - 0.18, p_bottom - 0.18, ntap_x1 + 0.18, pdecap_y + DECAP_W + 0.18)

    # PORTS
    edge = ring_x1 + drawing.IMPLANT
    pad = 0.6

    vbp_y = channel.y["vbp"]
    bar = pdecap.bars["top"]
    bar_y = (bar[1] + bar[3]) / 2
    block.via(bar[0] + 0.3, bar_y, "met1", "met2")
    block.box("met2", 0.45, vbp_y - TRACK / 2, 0.75, bar_y + TRACK / 2)
    block.box("met2", 0.45, bar_y - TRACK / 2, bar[0] + 0.3, bar_y + TRACK / 2)
    channel.reach("vbp", 0.6)
    block.port("met2", "vbp", 0, vbp_y - pad / 2, pad, vbp_y + pad / 2)

    # vbn and wake run on neighbouring tracks, so their pads grow away from each other
    for net, low, high in (("wake", 0.44, 0.16), ("vbn", 0.16, 0.44)):
        y = channel.y[net]
        channel.reach(net, edge - pad / 2)
        block.port("met2", net, edge - pad, y - low, edge, y + high)

    vdd_y = ntap_y + drawing.TAP_WIDTH / 2
    block.via(ntap_x1 - 0.3, vdd_y, "met1", "met2")
    block.box("met2", ntap_x1 - 0.3, vdd_y - TRACK / 2, edge, vdd_y + TRACK / 2)
    block.port("met2", "vdd", edge - pad, vdd_y - pad / 2, edge, vdd_y + pad / 2)

    vss_x = 3.0
    block.via(vss_x, RING + drawing.TAP_WIDTH / 2, "met1", "met2")
    block.port("met2", "vss", vss_x - pad / 2, 0, vss_x + pad / 2, pad)

    channel.finish()
    clashes = channel.clashes()
    if clashes:
        raise ValueError(f"{name}: routing clashes {clashes}")
    return block


if __name__ == "__main__":
    drawing.write([draw_block()], sys.argv[1] if len(sys.argv) > 1 else "build/gds/kr_bias.gds")

"""Drawing functions for the column's SKY130 layout, in um on the 5 nm grid."""

import datetime
import math

import gdstk

GRID = 0.005

# GDS LAYERS
LAYER = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
    "rpm": (86, 20),
    "capm": (89, 44),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# Cut size, cut space, and the pads each cut needs below and above
# (x and y enclosure kept equal, at the larger of each layer's two rules).
CUT = {
    "mcon": dict(size=0.17, space=0.19, below="li", above="met1", pad_below=0.25, pad_above=0.32),
    "via": dict(size=0.15, space=0.17, below="met1", above="met2", pad_below=0.32, pad_above=0.32),
    "via2": dict(size=0.2, space=0.2, below="met2", above="met3", pad_below=0.37, pad_above=0.5),
    "via3": dict(size=0.2, space=0.2, below="met3", above="met4", pad_below=0.5, pad_above=0.5),
}
STACK = ["li", "met1", "met2", "met3", "met4"]
CUT_ABOVE = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}
WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "poly": 0.15}

# FRONT-END RULES
LICON = 0.17
LICON_SPACE = 0.17
LICON_TO_GATE = 0.06       # kept above the 0.055 rule
DIFF_ENCLOSE = 0.06        # licon in diff, the wider of the two rules on both sides
STRIP = DIFF_ENCLOSE + LICON + LICON_TO_GATE
ENDCAP = 0.13
BAR_GAP = 0.35             # diff edge to a gate bar, clears an opposite gate's endcap by 0.21
BAR = 0.33                 # poly bar height, 0.08 over the licon on both sides
IMPLANT = 0.125
NWELL_ENCLOSE = 0.18
LVT_ENCLOSE = 0.18
TAP_WIDTH = 0.41           # licon 0.12 in from every side of the tap


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Block:
    """A cell being drawn, with the shapes it holds."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.name = name
        self.ports = {}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 < GRID or y1 - y0 < GRID:
            raise ValueError(f"{self.name}: empty {layer} box at {x0},{y0}")
        layer_number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))
        return (x0, y0, x1, y1)

    def cuts(self, cut, x0, y0, x1, y1, pitch=None):
        """Fill a region with as many cuts as fit, centred in it."""
        size = LICON if cut == "licon" else CUT[cut]["size"]
        space = LICON_SPACE if cut == "licon" else CUT[cut]["space"]
        pitch = pitch or size + space
        columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        # Snap the first cut only, so the pitch stays exact; the snap never pulls
        # a cut outside the region by more than half a grid step.
        left = snap((x0 + x1 - (columns - 1) * pitch - size) / 2)
        bottom = snap((y0 + y1 - (rows - 1) * pitch - size) / 2)
        for column in range(columns):
            for row in range(rows):
                x = round(left + column * pitch, 3)
                y = round(bottom + row * pitch, 3)
                self.box(cut, x, y, x + size, y + size)
        return columns * rows

    def via(self, x, y, low, high):
        """A stack of single cuts centred at (x, y) from layer low up to layer high."""
        for level in range(STACK.index(low), STACK.index(high)):
            cut = CUT_ABOVE[STACK[level]]
            rule = CUT[cut]
            half = rule["size"] / 2
            self.box(cut, x - half, y - half, x + half, y + half)
            for layer, pad in ((rule["below"], rule["pad_below"]), (rule["above"], rule["pad_above"])):
                self.box(layer, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)

    def wire(self, layer, points, width=None):
        """A Manhattan wire through the points, square-ended by half its width."""
        width = width or WIDTH[layer]
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise ValueError(f"{self.name}: {layer} wire is not Manhattan")
            self.box(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def port(self, layer, name, x0, y0, x1, y1):
        """A labelled port: metal, its pin shape and its text."""
        self.ports[name] = (layer, self.box(layer, x0, y0, x1, y1))
        pin_layer, pin_type = PIN[layer]
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=pin_layer, datatype=pin_type))
        label_layer, label_type = LABEL[layer]
        self.cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=label_layer, texttype=label_type))

    def place(self, block, x, y, rotation=0, mirror=False):
        """Place another block, rotated by a multiple of 90 degrees."""
        self.cell.add(gdstk.Reference(block.cell, (snap(x), snap(y)), rotation=math.radians(rotation), x_reflection=mirror))

    def bbox(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        return (snap(x0), snap(y0), snap(x1), snap(y1))


# TRANSISTORS

class Row:
    """Where a row of gates put its strips and gate bars."""

    def __init__(self):
        self.strips = []        # (x centre, y0, y1) of each source or drain strip's met1
        self.gates = []         # (x0, x1) of each gate
        self.bars = {}          # "top" or "bottom": (x0, y0, x1, y1) of the bar's met1
        self.diff = None


def mos_row(block, x0, y0, kind, w, l, gates, strip_contacts=True):
    """A row of gates across one diffusion strip, gate length along x.

    kind is "n", "p", "nlvt" or "plvt". gates lists, for each gate, "top" or "bottom":
    the side of the poly bar that joins it to the others of that side. Every
    source or drain strip gets licons, li, mcons and a met1 strip, unless its
    index is left out of strip_contacts (a list of booleans).
    """
    count = len(gates)
    pitch = l + STRIP
    x1 = x0 + count * pitch + STRIP
    y1 = y0 + w
    row = Row()
    row.diff = block.box("diff", x0, y0, x1, y1)

    # implants and wells
    implant = "psdm" if kind.startswith("p") else "nsdm"
    block.box(implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    if kind.startswith("p"):
        block.box("nwell", x0 - NWELL_ENCLOSE, y0 - NWELL_ENCLOSE, x1 + NWELL_ENCLOSE, y1 + NWELL_ENCLOSE)
    if kind.endswith("lvt"):
        block.box("lvtn", x0 - LVT_ENCLOSE, y0 - LVT_ENCLOSE, x1 + LVT_ENCLOSE, y1 + LVT_ENCLOSE)

    # source and drain strips
    if strip_contacts is True:
        strip_contacts = [True] * (count + 1)
    for index in range(count + 1):
        centre = x0 + index * pitch + STRIP / 2
        if not strip_contacts[index]:
            row.strips.append(None)
            continue
        left = centre - LICON / 2
        block.cuts("licon", left, y0 + DIFF_ENCLOSE, left + LICON, y1 - DIFF_ENCLOSE, pitch=0.34)
        li_y0, li_y1 = y0 + DIFF_ENCLOSE - 0.08, y1 - DIFF_ENCLOSE + 0.08
        block.box("li", left, li_y0, left + LICON, li_y1)
        block.cuts("mcon", left, li_y0 + 0.06, left + LICON, li_y1 - 0.06, pitch=0.36)
        metal_y0, metal_y1 = li_y0, li_y1
        if metal_y1 - metal_y0 < 0.4:
            middle = (y0 + y1) / 2
            metal_y0, metal_y1 = middle - 0.2, middle + 0.2
        block.box("met1", centre - 0.115, metal_y0, centre + 0.115, metal_y1)
        row.strips.append((snap(centre), snap(metal_y0), snap(metal_y1)))

    # gates and their bars
    for side in ("top", "bottom"):
        members = [index for index, where in enumerate(gates) if where == side]
        if not members:
            continue
        gate_x0 = x0 + STRIP + members[0] * pitch
        gate_x1 = x0 + STRIP + members[-1] * pitch + l
        bar_x0, bar_x1 = gate_x0, gate_x1
        if bar_x1 - bar_x0 < LICON + 0.1:
            middle = (bar_x0 + bar_x1) / 2
            bar_x0, bar_x1 = middle - (LICON + 0.1) / 2, middle + (LICON + 0.1) / 2
        if side == "top":
            bar_y0 = y1 + BAR_GAP
        else:
            bar_y0 = y0 - BAR_GAP - BAR
        bar_y1 = bar_y0 + BAR
        block.box("poly", bar_x0, bar_y0, bar_x1, bar_y1)
        licon_y0 = bar_y0 + 0.08
        count_licons = block.cuts("licon", bar_x0 + 0.05, licon_y0, bar_x1 - 0.05, licon_y0 + LICON, pitch=0.34)
        licon_span = (count_licons - 1) * 0.34 + LICON
        middle = (bar_x0 + bar_x1) / 2
        block.box("npc", middle - licon_span / 2 - 0.1, licon_y0 - 0.1, middle + licon_span / 2 + 0.1, licon_y0 + LICON + 0.1)
        li_x0 = max(bar_x0, middle - licon_span / 2 - 0.08)
        li_x1 = min(bar_x1, middle + licon_span / 2 + 0.08)
        if li_x1 - li_x0 < licon_span + 0.16:
            li_x0, li_x1 = middle - licon_span / 2 - 0.08, middle + licon_span / 2 + 0.08
        block.box("li", li_x0, licon_y0, li_x1, licon_y0 + LICON)
        block.cuts("mcon", li_x0, licon_y0, li_x1, licon_y0 + LICON, pitch=0.36)
        metal = block.box("met1", li_x0 - 0.03, licon_y0 - 0.065, li_x1 + 0.03, licon_y0 + LICON + 0.065)
        row.bars[side] = metal

    for index, side in enumerate(gates):
        gate_x0 = x0 + STRIP + index * pitch
        if side == "top":
            block.box("poly", gate_x0, y0 - ENDCAP, gate_x0 + l, y1 + BAR_GAP + 0.01)
        elif side == "bottom":
            block.box("poly", gate_x0, y0 - BAR_GAP - 0.01, gate_x0 + l, y1 + ENDCAP)
        else:
            block.box("poly", gate_x0, y0 - ENDCAP, gate_x0 + l, y1 + ENDCAP)
        row.gates.append((snap(gate_x0), snap(gate_x0 + l)))
    return row


def row_width(count, l):
    return snap(count * (l + STRIP) + STRIP)


# TAPS AND GUARD RINGS

def tap(block, x0, y0, x1, y1, kind):
    """A substrate (kind "p") or well (kind "n") tap with li and met1 over it."""
    block.box("tap", x0, y0, x1, y1)
    if kind == "p":
        block.box("psdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    else:
        block.box("nsdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
        block.box("nwell", x0 - NWELL_ENCLOSE, y0 - NWELL_ENCLOSE, x1 + NWELL_ENCLOSE, y1 + NWELL_ENCLOSE)
    block.cuts("licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, pitch=0.34)
    block.box("li", x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)
    block.cuts("mcon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, pitch=0.36)
    block.box("met1", x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)


def ring(block, x0, y0, x1, y1, kind, width=TAP_WIDTH):
    """A closed guard ring whose outer edge is the given box."""
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]
    for box in sides:
        block.box("tap", *box)
        block.box("li", box[0] + 0.04, box[1] + 0.04, box[2] - 0.04, box[3] - 0.04)
        block.box("met1", box[0] + 0.04, box[1] + 0.04, box[2] - 0.04, box[3] - 0.04)
    implant = "psdm" if kind == "p" else "nsdm"
    block.box(implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y0 + width + IMPLANT)
    block.box(implant, x0 - IMPLANT, y1 - width - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    block.box(implant, x0 - IMPLANT, y0 - IMPLANT, x0 + width + IMPLANT, y1 + IMPLANT)
    block.box(implant, x1 - width - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    if kind == "n":
        for box in sides:
            block.box("nwell", box[0] - NWELL_ENCLOSE, box[1] - NWELL_ENCLOSE, box[2] + NWELL_ENCLOSE, box[3] + NWELL_ENCLOSE)
    inner = width - 0.12
    for cut, pitch in (("licon", 0.34), ("mcon", 0.36)):
        block.cuts(cut, x0 + 0.12, y0 + 0.12, x1 - 0.12, y0 + inner, pitch=pitch)
        block.cuts(cut, x0 + 0.12, y1 - inner, x1 - 0.12, y1 - 0.12, pitch=pitch)
        block.cuts(cut, x0 + 0.12, y0 + width + 0.2, x0 + inner, y1 - width - 0.2, pitch=pitch)
        block.cuts(cut, x1 - inner, y0 + width + 0.2, x1 - 0.12, y1 - width - 0.2, pitch=pitch)


# PASSIVES

def poly_resistors(block, x0, y0, w, l, count, space=0.48):
    """count res_high_po bodies side by side, each l long, heads at both ends.

    Returns the met1 head boxes as a list of (bottom, top) per body. The head
    is the kit's: a licon 0.19 wide and 2 um long, starting at the body's end.
    """
    head = 2.08
    heads = []
    x = x0
    for _ in range(count):
        body_y0, body_y1 = y0 + head, y0 + head + l
        block.box("poly", x, y0, x + w, body_y1 + head)
        block.box("polyres", x, body_y0, x + w, body_y1)
        block.box("npc", x - 0.095, y0 - 0.095, x + w + 0.095, body_y1 + head + 0.095)
        pair = []
        for start, end in ((body_y0 - 2.0, body_y0), (body_y1, body_y1 + 2.0)):
            middle = x + w / 2
            block.box("licon", middle - 0.095, start, middle + 0.095, end)
            block.box("li", x, start - 0.08, x + w, end + 0.08)
            block.cuts("mcon", middle - 0.085, start, middle + 0.085, end, pitch=0.36)
            metal_half = max(0.125, w / 2 - 0.05)
            pair.append(block.box("met1", middle - metal_half, start - 0.055, middle + metal_half, end + 0.05))
        heads.append(tuple(pair))
        x += w + space
    x1 = x - space
    block.box("rpm", x0 - 0.46, y0 - 0.2, x1 + 0.46, y0 + l + 2 * head + 0.2)
    block.box("psdm", x0 - 0.11, y0 - 0.11, x1 + 0.11, y0 + l + 2 * head + 0.11)
    return heads


def poly_resistors_horizontal(block, x0, y0, w, l, count, space=0.48):
    """poly_resistors on its side: bodies along x from x0, stacked upwards from y0.

    Returns the met1 head boxes as a list of (left, right) per body.
    """
    class Turned:
        name = block.name
        cuts = Block.cuts

        def box(self, layer, u0, v0, u1, v1):
            return block.box(layer, v0, u0, v1, u1)

    return poly_resistors(Turned(), y0, x0, w, l, count, space)


def mim(block, x0, y0, w, l):
    """A cap_mim_m3_1 of w by l: met3 bottom plate 0.2 around it, met4 top plate.

    Returns the met3 bottom plate box and the met4 top plate box.
    """
    block.box("capm", x0, y0, x0 + w, y0 + l)
    bottom = block.box("met3", x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + l + 0.2)
    block.cuts("via3", x0 + 0.3, y0 + 0.3, x0 + w - 0.3, y0 + l - 0.3, pitch=0.4)
    top = block.box("met4", x0 + 0.195, y0 + 0.195, x0 + w - 0.195, y0 + l - 0.195)
    return bottom, top


def write(blocks, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    seen = set()
    for block in blocks:
        for cell in [block.cell] + block.cell.dependencies(True):
            if cell.name not in seen:
                library.add(cell)
                seen.add(cell.name)
    # A fixed time stamp, so that a rerun writes the same bytes
    library.write_gds(path, timestamp=datetime.datetime(2000, 1, 1))


# LOGIC

class Inverter:
    """Where an inverter put its input, output and supply strips."""

    def __init__(self, **places):
        self.__dict__.update(places)


def inverter(block, x0, yn, yp, wn=0.42, ln=0.5, wp=0.84, lp=0.5, fingers=1):
    """A CMOS inverter: nfet row at yn below the pfet row at yp, gate bars facing.

    The gates join in met1 between the rows. The input is a met2 via pad left
    of the gates at the rows' mid-height (input_x, middle); the output is a
    met2 line from the nfet drain to the pfet drain at output_x. The supply
    strips (vss_x below, vdd_x above) are left for the caller to extend.
    wn and wp are each finger's width. With two fingers the output is the
    middle strip, and the rows' last strips are supplies too.
    """
    shift = lp - ln
    nrow = mos_row(block, x0 + shift, yn, "n", wn, ln, ["top"] * fingers)
    prow = mos_row(block, x0, yp, "p", wp, lp, ["bottom"] * fingers)
    n_bar, p_bar = nrow.bars["top"], prow.bars["bottom"]
    join_x0 = max(n_bar[0], p_bar[0])
    join_x1 = min(n_bar[2], p_bar[2])
    if join_x1 - join_x0 < 0.14:
        raise ValueError(f"{block.name}: inverter gate bars do not overlap")
    block.box("met1", join_x0, n_bar[1], join_x1, p_bar[3])
    middle = snap((n_bar[3] + p_bar[1]) / 2)
    if p_bar[1] - n_bar[3] < 0.5:
        raise ValueError(f"{block.name}: inverter rows too close for the input via")
    input_x = snap(join_x0 - 0.45)
    block.box("met1", input_x - 0.16, middle - 0.16, join_x0 + 0.01, middle + 0.16)
    block.via(input_x, middle, "met1", "met2")
    output_x = prow.strips[1][0]
    n_out, p_out = nrow.strips[1], prow.strips[1]
    n_via_y = snap((n_out[1] + n_out[2]) / 2)
    p_via_y = snap((p_out[1] + p_out[2]) / 2)
    block.via(output_x, n_via_y, "met1", "met2")
    block.via(output_x, p_via_y, "met1", "met2")
    block.wire("met2", [(output_x, n_via_y), (output_x, p_via_y)])
    return Inverter(input_x=input_x, middle=middle, output_x=output_x,
                    vss_x=nrow.strips[0][0], vss_y=nrow.strips[0][1],
                    vdd_x=prow.strips[0][0], vdd_y=prow.strips[0][2],
                    nrow=nrow, prow=prow)

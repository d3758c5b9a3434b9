import re
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import draw  # noqa: E402
import kr_column  # noqa: E402
import kr_layout  # noqa: E402
import kr_pixel  # noqa: E402

LEAVES = ["kr_pixel", "kr_load", "kr_colamp", "kr_ramp", "kr_bias", "kr_rowdrv", "kr_rowramp"]


def shapes_on(block, layer):
    number, datatype = draw.LAYER[layer]
    return sorted(tuple(round(value, 3) for value in polygon.bounding_box()[0] + polygon.bounding_box()[1])
                  for polygon in block.cell.polygons if (polygon.layer, polygon.datatype) == (number, datatype))


def subcircuit_ports(cell):
    text = re.sub(r"\n\+", " ", (ROOT / "cells" / f"{cell}.spice").read_text())
    match = re.search(rf"^\.subckt {cell} (.+)$", text, re.MULTILINE)
    return set(match.group(1).split())


# CUTS

@pytest.mark.parametrize("x0", [0.0, 0.0025, 0.005, 0.0125])
def test_cuts_keep_their_exact_pitch(x0):
    block = draw.Block("cuts")
    block.cuts("licon", x0, 0.0, x0 + 2.0, 0.17, pitch=0.34)
    lefts = [box[0] for box in shapes_on(block, "licon")]
    assert len(lefts) == 6
    assert {round(b - a, 3) for a, b in zip(lefts, lefts[1:])} == {0.34}


def test_cuts_stay_inside_their_region():
    block = draw.Block("cuts")
    block.cuts("mcon", 1.0, 1.0, 2.31, 1.17, pitch=0.36)
    for x0, _, x1, _ in shapes_on(block, "mcon"):
        assert x0 >= 1.0 - draw.GRID / 2 and x1 <= 2.31 + draw.GRID / 2


# TRANSISTOR ROWS

def test_row_shares_strips_between_fingers():
    block = draw.Block("row")
    row = draw.mos_row(block, 0.0, 0.0, "n", 1.0, 0.5, ["top", "bottom", "top"])
    assert len(row.strips) == 4
    assert [round(b[0] - a[0], 3) for a, b in zip(row.strips, row.strips[1:])] == [0.79] * 3
    assert set(row.bars) == {"top", "bottom"}
    assert shapes_on(block, "diff") == [(0.0, 0.0, draw.row_width(3, 0.5), 1.0)]


def test_p_row_sits_in_its_own_well():
    block = draw.Block("row")
    draw.mos_row(block, 0.0, 0.0, "p", 1.0, 0.5, ["top"])
    (x0, y0, x1, y1), = shapes_on(block, "nwell")
    assert (x0, y0) == (-draw.NWELL_ENCLOSE, -draw.NWELL_ENCLOSE)


def test_a_non_manhattan_wire_is_refused():
    with pytest.raises(ValueError):
        draw.Block("wire").wire("met1", [(0, 0), (1, 1)])


# BLOCKS

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    kr_layout.main(folder)
    return folder


@pytest.mark.parametrize("cell", LEAVES + ["kr_column"])
def test_every_subcircuit_port_is_labelled(drawn, cell):
    library = gdstk.read_gds(str(drawn / f"{cell}.gds"))
    top = next(item for item in library.top_level() if item.name == cell)
    labels = {label.text for label in top.labels}
    assert subcircuit_ports(cell) <= labels


def test_the_script_writes_the_same_bytes_twice(drawn, tmp_path):
    kr_layout.main(tmp_path)
    for cell in LEAVES + ["kr_column"]:
        assert (tmp_path / f"{cell}.gds").read_bytes() == (drawn / f"{cell}.gds").read_bytes()


@pytest.mark.parametrize("cell", ["kr_pixel", "kr_load", "kr_colamp"])
def test_column_blocks_fit_the_pitch(drawn, cell):
    library = gdstk.read_gds(str(drawn / f"{cell}.gds"))
    top = next(item for item in library.top_level() if item.name == cell)
    (x0, _), (x1, _) = top.bounding_box()
    assert x0 >= 0.5 - 1e-6 and x1 <= 19.5 + 1e-6


# FLOOR PLAN

def test_the_column_stack_keeps_its_gaps():
    blocks = kr_layout.draw_blocks()
    places = kr_column.places(blocks)
    for below, above in (("kr_colamp", "kr_load"), ("kr_load", "kr_pixel")):
        top = places[below][1] + blocks[below].bbox()[3]
        bottom = places[above][1] + blocks[above].bbox()[1]
        assert bottom - top >= kr_column.STACK_GAP - 1e-6


def test_the_row_driver_sits_between_the_pixel_and_the_ramp():
    blocks = kr_layout.draw_blocks()
    places = kr_column.places(blocks)

    def span(name):
        x0, y0, x1, y1 = blocks[name].bbox()
        x, y = places[name]
        return x + x0, y + y0, x + x1, y + y1

    pixel, driver, ramp = span("kr_pixel"), span("kr_rowdrv"), span("kr_ramp")
    assert pixel[2] < kr_column.RG_X < kr_column.VBP_X < driver[0] < driver[2] < ramp[0]
    assert pixel[1] < driver[1] and driver[3] < pixel[3]
    select = places["kr_pixel"][1] + kr_column.port_y(blocks["kr_pixel"], "sel")
    row_line = places["kr_rowdrv"][1] + kr_column.port_y(blocks["kr_rowdrv"], "sel_row")
    assert abs(select - row_line) < draw.GRID


def test_the_row_ramp_differs_in_its_capacitor():
    blocks = kr_layout.draw_blocks()
    sizes = {}
    for name in ("kr_ramp", "kr_rowramp"):
        (x0, y0, x1, y1), = shapes_on(blocks[name], "capm")
        sizes[name] = (round(x1 - x0, 3), round(y1 - y0, 3))
    assert sizes == {"kr_ramp": (23.0, 23.0), "kr_rowramp": (21.6, 21.6)}
    for layer in ("diff", "tap", "poly", "li"):
        assert shapes_on(blocks["kr_ramp"], layer) == shapes_on(blocks["kr_rowramp"], layer)


def test_a_larger_neutralising_capacitor_only_grows_the_pixel_upwards(monkeypatch):
    x0, y0, x1, y1 = kr_pixel.draw_block().bbox()
    monkeypatch.setattr(kr_pixel, "NEUTRALISING_LENGTH", 2 * kr_pixel.NEUTRALISING_LENGTH)
    grown = kr_pixel.draw_block().bbox()
    assert grown[:3] == (x0, y0, x1)
    assert grown[3] > y1


# ARRAY

def array_labels(folder):
    library = gdstk.read_gds(str(folder / "kr_array.gds"))
    top = next(item for item in library.top_level() if item.name == "kr_array")
    return {label.text: label.origin for label in top.labels}


def test_every_array_port_is_labelled_once(drawn):
    library = gdstk.read_gds(str(drawn / "kr_array.gds"))
    top = next(item for item in library.top_level() if item.name == "kr_array")
    texts = [label.text for label in top.labels]
    assert sorted(texts) == sorted(subcircuit_ports("kr_array"))


def test_column_labels_stay_in_their_pitch(drawn):
    for name, (x, _) in array_labels(drawn).items():
        match = re.fullmatch(r"(col|fb|pd)(\d+)", name)
        if match:
            index = int(match.group(2))
            assert index * 20.0 < x < (index + 1) * 20.0


def test_the_array_is_written_the_same_twice(drawn, tmp_path):
    kr_layout.main(tmp_path)
    assert (tmp_path / "kr_array.gds").read_bytes() == (drawn / "kr_array.gds").read_bytes()

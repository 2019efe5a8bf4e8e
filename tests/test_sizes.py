"""Tests of the size variants: every shape on the 5 nm grid, every cut its rule size, and the grid check itself."""

import pathlib
import random
import tomllib

import klayout.db as kdb
import pytest

from akis import devices as dev
from akis import primitives
from akis.checks import grid
from akis.checks.structure import check as structure_check
from akis.draw import DBU, Drawing, GridError, RuleError, middle
from akis.tech import LAYERS, RULES

ROOT = pathlib.Path(__file__).resolve().parents[1]

# review case P1: sizes drawn at random that failed the kit's DRC
REVIEW_P1 = [
    ("prim_mirror", {"w": 9.4, "l": 7.085}),
    ("prim_pair", {"w": 3.395, "l": 5.815}),
    ("prim_rarray", {"w": 1.015, "l": 29.045}),
    ("prim_guard", {"w": 1.235, "l": 9.665, "fingers": 5}),
    ("prim_carray", {"w": 11.125, "l": 13.56}),
    ("prim_carray", {"w": 9.175, "l": 5.325}),
    ("prim_carray", {"w": 16.765, "l": 22.655}),
]


# HELPERS

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    for name in primitives.CELLS:
        primitives.build(name).write(folder / f"{name}.gds", folder / f"{name}.spice")
    return folder


def cell_with(folder, draw):
    """A one-cell GDS named t, drawn straight into klayout.db in dbu by draw(layout, cell)."""
    layout = kdb.Layout()
    layout.dbu = DBU
    cell = layout.create_cell("t")
    draw(layout, cell)
    path = folder / "t.gds"
    layout.write(str(path))
    return path


def boxes(name, *items):
    def draw(layout, cell):
        for item in items:
            cell.shapes(layout.layer(*LAYERS[name])).insert(kdb.Box(*item))
    return draw


# THE SIZE LIST

def test_review_sizes_listed():
    listed = list(primitives.SIZES.values())
    missing = [case for case in REVIEW_P1 if case not in listed]
    assert not missing


def test_config_lists_every_cell():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    assert config["library"]["cells"] == primitives.CELLS


def test_size_cells_take_their_primitive_structure():
    for name, (primitive, _) in primitives.SIZES.items():
        assert name.startswith("size_")
        assert primitives.STRUCTURE[name] == primitives.STRUCTURE[primitive]


def test_size_cell_without_ring_fails_structure(tmp_path):
    name = "size_mirror_w300_l450"
    gds = tmp_path / f"{name}.gds"
    primitives.build(name).write(gds, tmp_path / f"{name}.spice")
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.cell(name)
    activ, oxide = layout.layer(*LAYERS["Activ"]), layout.layer(*LAYERS["ThickGateOx"])
    kept = kdb.Region(cell.shapes(activ)).inside(kdb.Region(cell.shapes(oxide)))
    cell.shapes(activ).clear()
    cell.shapes(activ).insert(kept)
    layout.write(str(gds))
    problems = structure_check(gds, name)
    assert any("ptap ring missing" in problem for problem in problems), problems


@pytest.mark.parametrize("name", primitives.CELLS)
def test_cell_on_grid_with_exact_cuts(built, name):
    assert grid.check(built / f"{name}.gds", name) == []


# DRAWING ON THE GRID

def test_box_off_grid_stops_the_build():
    layout = kdb.Layout()
    layout.dbu = DBU
    drawing = Drawing(layout, "t")
    drawing.box("Metal1", 0.0, 0.0, 0.5, 0.5)
    with pytest.raises(GridError, match="Metal1 coordinate 0.5025 um is off the 5 nm grid"):
        drawing.box("Metal1", 0.0, 0.0, 0.5025, 0.5)
    with pytest.raises(GridError):
        drawing.box("Via1", 0.001, 0.0, 0.191, 0.19)


@pytest.mark.parametrize("low, high, centre", [
    (0.0, 0.01, 0.005),
    (0.0, 0.005, 0.0),
    (0.005, 0.0, 0.0),
    (1.0, 8.085, 4.54),
    (8.085, 1.0, 4.54),
])
def test_middle_on_grid(low, high, centre):
    assert middle(low, high) == pytest.approx(centre)


@pytest.mark.parametrize("w, l", [(1.14, 1.14), (1.145, 1.13)])
def test_cmim_under_minimum_area_refused(w, l):
    layout = kdb.Layout()
    layout.dbu = DBU
    with pytest.raises(RuleError, match=r"\(MIM\.f\)|\(MIM\.a\)"):
        dev.cmim_unit(Drawing(layout, "t"), 0.0, 0.0, w, l)


@pytest.mark.parametrize("w, l", [(1.14, 1.145), (1.145, 1.14)])
def test_cmim_at_minimum_area(w, l):
    layout = kdb.Layout()
    layout.dbu = DBU
    unit = dev.cmim_unit(Drawing(layout, "t"), 0.0, 0.0, w, l)
    x1, y1, x2, y2 = unit["top"]
    assert x2 - x1 >= RULES["TM1.a"] - 1e-9 and y2 - y1 >= RULES["TM1.a"] - 1e-9
    assert x1 + x2 == pytest.approx(w) and y1 + y2 == pytest.approx(l)


@pytest.mark.parametrize("w, l, plate", [
    (1.64, 20.0, (0.0, 0.0, 1.64, 20.0)),
    (1.635, 20.0, (-0.005, 0.0, 1.64, 20.0)),
    (20.0, 1.145, (0.0, -0.25, 20.0, 1.395)),
])
def test_cmim_plate(w, l, plate):
    assert dev.cmim_plate(0.0, 0.0, w, l) == pytest.approx(plate)


# THE GRID CHECK ITSELF

def test_clean_shapes_pass(tmp_path):
    gds = cell_with(tmp_path, boxes("Via1", (0, 0, 190, 190), (410, 0, 600, 190)))
    assert grid.check(gds, "t") == []


@pytest.mark.parametrize("box", [(1, 0, 191, 190), (0, 0, 190, 194), (0, 3, 190, 193)])
def test_point_off_grid_fails(tmp_path, box):
    gds = cell_with(tmp_path, boxes("Metal1", box))
    problems = grid.check(gds, "t")
    assert len(problems) == 1 and "of Metal1 off the 5 nm grid" in problems[0], problems


def test_text_off_grid_fails(tmp_path):
    def draw(layout, cell):
        cell.shapes(layout.layer(*LAYERS["Metal1.text"])).insert(kdb.Text("VSS", kdb.Trans(502, 500)))
    problems = grid.check(cell_with(tmp_path, draw), "t")
    assert len(problems) == 1 and "Metal1.text" in problems[0], problems


@pytest.mark.parametrize("name, box", [
    ("Via1", (0, 0, 185, 190)),
    ("Via1", (0, 0, 195, 190)),
    ("Via1", (0, 0, 190, 185)),
    ("Cont", (0, 0, 165, 165)),
    ("TopVia1", (0, 0, 415, 420)),
    ("Vmim", (0, 0, 425, 425)),
    ("Via4", (0, 0, 200, 200)),
])
def test_cut_of_wrong_size_fails(tmp_path, name, box):
    gds = cell_with(tmp_path, boxes(name, box))
    problems = grid.check(gds, "t")
    assert len(problems) == 1 and f"{name} cuts are not" in problems[0], problems


def test_overlapping_cuts_fail(tmp_path):
    gds = cell_with(tmp_path, boxes("Via2", (0, 0, 190, 190), (100, 0, 290, 190)))
    problems = grid.check(gds, "t")
    assert len(problems) == 1 and "0.290 x 0.190" in problems[0], problems


def test_missing_file(tmp_path):
    with pytest.raises(grid.InputError, match="no such file"):
        grid.check(tmp_path / "none.gds", "t")


def test_garbled_file(tmp_path):
    noise = random.Random(11)
    gds = tmp_path / "t.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(noise.randrange(256) for _ in range(2048)))
    with pytest.raises(grid.InputError, match="unreadable GDS"):
        grid.check(gds, "t")


def test_wrong_cell(tmp_path):
    gds = cell_with(tmp_path, boxes("Metal1", (0, 0, 200, 200)))
    with pytest.raises(grid.InputError, match="no cell other"):
        grid.check(gds, "other")

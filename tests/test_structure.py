"""Tests of the guard ring and dummy check."""

import pathlib
import random
import subprocess
import sys

import klayout.db as kdb
import pytest

from akis import devices as dev
from akis import primitives
from akis.checks import structure
from akis.checks.structure import GAP_LIMIT, check
from akis.draw import DBU
from akis.tech import LAYERS, RULES

ROOT = pathlib.Path(__file__).resolve().parents[1]
PRIMITIVES = ["prim_mirror", "prim_pair", "prim_rarray", "prim_carray", "prim_guard"]
CONT = RULES["Cnt.a"]
PITCH_GAP = 0.34  # contact edge to edge in the test rings


# HELPERS

def build(name, folder):
    if name not in primitives.BUILDERS:
        pytest.fail(f"no builder for {name} in akis.primitives.BUILDERS")
    gds = folder / f"{name}.gds"
    primitives.BUILDERS[name]().write(gds, folder / f"{name}.spice")
    return gds


def run(*arguments):
    command = [sys.executable, "-m", "akis.checks.structure", *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def box(x1, y1, x2, y2):
    return kdb.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU))


def edit(gds, name, change):
    """Rewrite one layer of the file's top cell as change(region, layout, cell)."""
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    index = layout.layer(*LAYERS[name])
    region = kdb.Region(cell.shapes(index))
    region.merged_semantics = False
    kept = change(region, layout, cell)
    cell.shapes(index).clear()
    cell.shapes(index).insert(kept)
    layout.write(str(gds))
    return gds


def layer_region(layout, cell, name):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))


def mos_cell(folder, gates, diffusions, ring_contacts=None):
    """A small hv nmos row in a ptap ring, drawn as prim_mirror; ring_contacts redraws the top side."""
    cell = primitives.Cell("prim_mirror", ["D", "G", "S"])
    row = dev.mos_row(cell.d, "nmos", 2.0, 1.0, [(diffusions, gates)], bulk="S")
    cell.add(row)
    ring = cell.ring("ptap", primitives.grown(row.bbox, primitives.RING_MARGIN), "S")
    cell.tie(ring, row.extra["buses"][("lower", "S")])
    if ring_contacts is not None:
        top_contacts(cell.d, ring, ring_contacts)
    gds = folder / "prim_mirror.gds"
    cell.finish().write(gds, folder / "prim_mirror.spice")
    return gds


def top_contacts(drawing, ring, gaps):
    """Redraw the contacts between the top corners with the given edge gaps, then 0.34 um ones."""
    outer, inner = ring["outer"], ring["inner"]
    left, right = (outer[0] + inner[0]) / 2, (outer[2] + inner[2]) / 2
    y = (outer[3] + inner[3]) / 2
    shapes = drawing.cell.shapes(drawing.layer("Cont"))
    side = kdb.Region(box(left + CONT, inner[3], right - CONT, outer[3]))
    contacts = kdb.Region(shapes)
    contacts.merged_semantics = False
    kept = contacts - contacts.interacting(side)
    shapes.clear()
    shapes.insert(kept)

    edge = left + CONT / 2
    steps = [PITCH_GAP] * 3
    for gap in gaps:
        steps += [gap] + [PITCH_GAP] * 3
    corner = right - CONT / 2
    while True:
        step = steps.pop(0) if steps else PITCH_GAP
        if edge + step + CONT + PITCH_GAP > corner:
            assert not steps, "ring side too short for the gaps"
            break
        drawing.box("Cont", edge + step, y - CONT / 2, edge + step + CONT, y + CONT / 2)
        edge += step + CONT


# PRIMITIVES

@pytest.mark.parametrize("name", PRIMITIVES)
def test_primitive_passes(tmp_path, name):
    assert check(build(name, tmp_path), name) == []


def test_cli_passes_built_cells(tmp_path):
    files = [build(name, tmp_path) for name in ("prim_mirror", "prim_rarray")]
    result = run(*files)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.split("\n")[:2] == ["structure PASS prim_mirror", "structure PASS prim_rarray"]


# CONTACTS

DUMMY_GATES = ["S", "G", "G", "S"]
DUMMY_DIFFUSIONS = ["S", "S", "D", "S", "S"]


def test_small_cell_passes(tmp_path):
    assert check(mos_cell(tmp_path, DUMMY_GATES, DUMMY_DIFFUSIONS), "prim_mirror") == []


def test_gap_at_limit_passes(tmp_path):
    gds = mos_cell(tmp_path, DUMMY_GATES, DUMMY_DIFFUSIONS, ring_contacts=[GAP_LIMIT])
    assert check(gds, "prim_mirror") == []


def test_gap_over_limit_fails(tmp_path):
    gds = mos_cell(tmp_path, DUMMY_GATES, DUMMY_DIFFUSIONS, ring_contacts=[GAP_LIMIT + 0.005])
    problems = check(gds, "prim_mirror")
    assert len(problems) == 1
    assert f"contact gap of {GAP_LIMIT + 0.005:.3f} um" in problems[0]


@pytest.mark.parametrize("gaps", [(1.2, 1.5), (1.5, 1.2)])
def test_largest_gap_reported(tmp_path, gaps):
    gds = mos_cell(tmp_path, DUMMY_GATES, DUMMY_DIFFUSIONS, ring_contacts=list(gaps))
    problems = check(gds, "prim_mirror")
    assert len(problems) == 1
    assert "contact gap of 1.500 um" in problems[0]


# RINGS

OPEN_CUTS = {
    "side": lambda left, bottom, right, top: (right - 1.0, (bottom + top) / 2 - 0.15, right + 0.1, (bottom + top) / 2 + 0.15),
    "corner": lambda left, bottom, right, top: (left - 0.1, bottom - 0.1, left + 0.6, bottom + 0.6),
    "stretch": lambda left, bottom, right, top: (left + 5.0, bottom - 0.1, left + 15.0, bottom + 0.6),
}


@pytest.mark.parametrize("place", OPEN_CUTS)
def test_open_ring_fails(tmp_path, place):
    def cut(region, layout, cell):
        outer = region.bbox()
        window = OPEN_CUTS[place](outer.left * DBU, outer.bottom * DBU, outer.right * DBU, outer.top * DBU)
        return region - kdb.Region(box(*window))

    gds = edit(build("prim_mirror", tmp_path), "Activ", cut)
    problems = check(gds, "prim_mirror")
    assert any("ptap ring is open" in problem for problem in problems), problems
    assert not any("missing" in problem for problem in problems), problems


def test_missing_ring_fails(tmp_path):
    def drop(region, layout, cell):
        return region - region.not_inside(layer_region(layout, cell, "ThickGateOx"))

    gds = edit(build("prim_mirror", tmp_path), "Activ", drop)
    problems = check(gds, "prim_mirror")
    assert any("ptap ring missing (0 closed of 1)" in problem for problem in problems), problems


def test_missing_ntap_ring_fails(tmp_path):
    def drop(region, layout, cell):
        taps = region.not_inside(layer_region(layout, cell, "ThickGateOx"))
        return region - taps.interacting(layer_region(layout, cell, "NWell"))

    gds = edit(build("prim_guard", tmp_path), "Activ", drop)
    problems = check(gds, "prim_guard")
    assert any("ntap ring missing (0 closed of 1)" in problem for problem in problems), problems
    assert not any("ptap ring" in problem for problem in problems), problems


def test_ring_without_metal_fails(tmp_path):
    def cut(region, layout, cell):
        left = region.bbox().left * DBU
        middle = region.bbox().center().y * DBU
        return region - kdb.Region(box(left - 0.1, middle - 0.15, left + 1.0, middle + 0.15))

    gds = edit(build("prim_mirror", tmp_path), "Metal1", cut)
    problems = check(gds, "prim_mirror")
    assert any("not covered by a closed Metal1 ring" in problem for problem in problems), problems


# DUMMIES

@pytest.mark.parametrize("end, gates, diffusions", [
    ("left", ["G", "G", "S"], ["S", "D", "S", "S"]),
    ("right", ["S", "G", "G"], ["S", "S", "D", "S"]),
])
def test_missing_mos_dummy_fails(tmp_path, end, gates, diffusions):
    problems = check(mos_cell(tmp_path, gates, diffusions), "prim_mirror")
    assert len(problems) == 1, problems
    assert f"no dummy at its {end} end" in problems[0]


@pytest.mark.parametrize("end", ["left", "right"])
def test_missing_rppd_dummy_fails(tmp_path, end):
    def drop_strip(name):
        def change(region, layout, cell):
            bodies = sorted(layer_region(layout, cell, "PolyRes").each(), key=lambda polygon: polygon.bbox().left)
            body = (bodies[0] if end == "left" else bodies[-1]).bbox()
            column = kdb.Region(kdb.Box(body.left, region.bbox().bottom, body.right, region.bbox().top))
            return region - region.interacting(column)
        return change

    gds = build("prim_rarray", tmp_path)
    edit(gds, "GatPoly", drop_strip("GatPoly"))
    edit(gds, "PolyRes", drop_strip("PolyRes"))
    problems = check(gds, "prim_rarray")
    assert len(problems) == 1, problems
    assert f"no dummy at its {end} end" in problems[0]


def test_no_fingers_fails(tmp_path):
    gds = edit(build("prim_mirror", tmp_path), "GatPoly", lambda region, layout, cell: kdb.Region())
    problems = check(gds, "prim_mirror")
    assert any("no hv gate fingers found" in problem for problem in problems), problems


# UNUSABLE INPUT

def test_cli_fails_on_problem(tmp_path):
    gds = mos_cell(tmp_path, ["G", "G", "S"], ["S", "D", "S", "S"])
    result = run(gds)
    assert result.returncode == 1
    assert result.stdout.startswith("structure FAIL prim_mirror: ")


def test_missing_file(tmp_path):
    result = run(tmp_path / "prim_mirror.gds")
    assert result.returncode == 2
    assert "no such file" in result.stderr


@pytest.mark.parametrize("head", [b"", b"\x00\x06\x00\x02\x02\x58"])
def test_garbled_file(tmp_path, head):
    noise = random.Random(7)
    gds = tmp_path / "prim_mirror.gds"
    gds.write_bytes(head + bytes(noise.randrange(256) for _ in range(4096)))
    result = run(gds)
    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1


def test_wrong_top_cell(tmp_path):
    gds = build("prim_mirror", tmp_path)
    result = run(gds, "--cell", "prim_pair")
    assert result.returncode == 2
    assert "no cell prim_pair" in result.stderr


def test_cell_not_in_table(tmp_path):
    gds = build("prim_mirror", tmp_path)
    other = tmp_path / "other.gds"
    other.write_bytes(gds.read_bytes())
    result = run(other)
    assert result.returncode == 2
    assert "no entry in the STRUCTURE table" in result.stderr
    with pytest.raises(structure.InputError):
        check(other, "other")

"""Tests of the device generators and of each primitive's netlist against its drawing."""

import klayout.db as kdb
import pytest

from akis import devices as dev
from akis.draw import Drawing, RuleError
from akis.primitives import BUILDERS
from akis.tech import LAYERS


# HELPERS

def drawing():
    layout = kdb.Layout()
    layout.dbu = 0.001
    return Drawing(layout, "t")


def one_finger():
    return dev.finger_islands(1, 0)


def build(name, folder):
    gds, spice = folder / f"{name}.gds", folder / f"{name}.spice"
    BUILDERS[name]().write(gds, spice)
    layout = kdb.Layout()
    layout.read(str(gds))
    return layout, layout.top_cell(), spice.read_text()


def region(layout, cell, name):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))


def instances(netlist, model):
    """Nets of every instance of the model, in netlist order."""
    found = []
    for line in netlist.splitlines():
        if not line.upper().startswith("X"):
            continue
        words = [word for word in line.split() if "=" not in word]
        if words[-1] == model:
            found.append(tuple(words[1:-1]))
    return found


def ports(netlist):
    line = next(line for line in netlist.splitlines() if line.lower().startswith(".subckt"))
    return line.split()[2:]


# SIZE LIMITS

@pytest.mark.parametrize("kind, w, l, message", [
    ("nmos", 1.0, 0.445, r"^l = 0\.445 um is under 0\.45 um \(Gat\.a3\)"),
    ("nmos", 1.0, 0.40, r"^l = 0\.4 um is under 0\.45 um \(Gat\.a3\)"),
    ("pmos", 1.0, 0.395, r"^l = 0\.395 um is under 0\.4 um \(Gat\.a4\)"),
    ("nmos", 0.295, 1.0, r"^w = 0\.295 um is under 0\.3 um \(hv model width per finger\)"),
    ("pmos", 10.005, 1.0, r"^w = 10\.005 um is over 10\.0 um \(hv model width per finger\)"),
    ("nmos", 1.0, 0.4523, r"^l = 0\.4523 um is off the 5 nm grid"),
    ("nmos", 1.0025, 1.0, r"^w = 1\.0025 um is off the 5 nm grid"),
])
def test_mos_size_refused(kind, w, l, message):
    with pytest.raises(RuleError, match=message):
        dev.mos_row(drawing(), kind, w, l, one_finger(), bulk="B")


@pytest.mark.parametrize("kind, w, l", [
    ("nmos", 1.0, 0.45),
    ("pmos", 1.0, 0.40),
    ("nmos", 0.30, 1.0),
    ("pmos", 10.0, 1.0),
])
def test_mos_size_at_limit(kind, w, l):
    drawn = dev.mos_row(drawing(), kind, w, l, one_finger(), bulk="B")
    assert [device.model for device in drawn.devices] == [f"sg13_hv_{kind}"]
    assert drawn.devices[0].params["l"] == dev.um(l)


@pytest.mark.parametrize("value", [None, "8u", float("nan"), True])
def test_width_not_a_number(value):
    with pytest.raises(RuleError, match=r"^w = .* is not a number"):
        dev.mos_row(drawing(), "nmos", value, 1.0, one_finger(), bulk="B")
    with pytest.raises(RuleError, match=r"^w = .* is not a number"):
        BUILDERS["prim_mirror"](w=value)


def test_zero_fingers():
    with pytest.raises(RuleError, match=r"^fingers = 0 is under 1"):
        dev.finger_islands(0, 0)
    with pytest.raises(RuleError, match=r"^fingers = 0 is under 1"):
        dev.mos_row(drawing(), "nmos", 1.0, 1.0, [(["S"], [])], bulk="B")


def test_wrong_kind():
    with pytest.raises(RuleError, match=r"^kind = 'nokit' is neither nmos nor pmos"):
        dev.mos_row(drawing(), "nokit", 1.0, 1.0, one_finger(), bulk="B")
    with pytest.raises(RuleError, match=r"^kind = 'nokit' is neither ptap nor ntap"):
        dev.tap_ring(drawing(), "nokit", (0.0, 0.0, 5.0, 5.0))


@pytest.mark.parametrize("w, l, message", [
    (0.495, 10.0, r"^w = 0\.495 um is under 0\.5 um \(Rppd\.a\)"),
    (1.0, 0.495, r"^l = 0\.495 um is under 0\.5 um \(Rppd\.e\)"),
])
def test_rppd_size_refused(w, l, message):
    with pytest.raises(RuleError, match=message):
        dev.check_rppd(w, l)
    with pytest.raises(RuleError, match=message):
        dev.rppd_strip(drawing(), 0.0, 0.0, w, l)
    with pytest.raises(RuleError, match=message):
        BUILDERS["prim_rarray"](w=w, l=l)


def test_rppd_size_at_limit():
    pads = dev.rppd_strip(drawing(), 0.0, 0.0, 0.5, 0.5)
    dev.check_rppd(0.5, 0.5)
    assert len(pads) == 2


def test_cmim_size_refused():
    with pytest.raises(RuleError, match=r"^w = 1\.135 um is under 1\.14 um \(MIM\.a\)"):
        dev.check_cmim(1.135, 10.0)
    with pytest.raises(RuleError, match=r"^w = 1\.135 um is under 1\.14 um \(MIM\.a\)"):
        dev.cmim_unit(drawing(), 0.0, 0.0, 1.135, 10.0)
    with pytest.raises(RuleError, match=r"^l = 1\.1 um is under 1\.14 um \(MIM\.a\)"):
        BUILDERS["prim_carray"](w=10.0, l=1.1)
    dev.check_cmim(1.14, 1.145)


# NETLIST AGAINST DRAWING

@pytest.mark.parametrize("name, fingers", [("prim_mirror", 7), ("prim_pair", 12), ("prim_guard", 4)])
def test_gate_fingers(tmp_path, name, fingers):
    layout, cell, netlist = build(name, tmp_path)
    gates = region(layout, cell, "GatPoly") & region(layout, cell, "Activ")
    mos = instances(netlist, "sg13_hv_nmos") + instances(netlist, "sg13_hv_pmos")
    assert gates.count() == len(mos) == fingers


def test_rppd_bodies(tmp_path):
    layout, cell, netlist = build("prim_rarray", tmp_path)
    assert region(layout, cell, "PolyRes").count() == len(instances(netlist, "rppd")) == 18


def test_mim_plates(tmp_path):
    layout, cell, netlist = build("prim_carray", tmp_path)
    assert region(layout, cell, "MIM").count() == len(instances(netlist, "cap_cmim")) == 24


@pytest.mark.parametrize("name", sorted(BUILDERS))
def test_port_pins(tmp_path, name):
    layout, cell, netlist = build(name, tmp_path)
    pins = [shape.box for shape in cell.shapes(layout.layer(*LAYERS["Metal1.pin"])).each()]
    labelled = set()
    for shape in cell.shapes(layout.layer(*LAYERS["Metal1.text"])).each():
        if shape.is_text() and any(pin.contains(shape.text_pos) for pin in pins):
            labelled.add(shape.text_string)
    assert ports(netlist)
    assert [port for port in ports(netlist) if port not in labelled] == []


# RARRAY CHAINS

def walk(edges, start, end):
    """Units passed from start to end, failing on a branch or a dead end."""
    node, used = start, set()
    assert sum(end in edge for edge in edges) == 1, f"{end} is not a chain end"
    while node != end:
        step = [k for k, edge in enumerate(edges) if k not in used and node in edge]
        assert len(step) == 1, f"{node} joins {len(step)} further units"
        used.add(step[0])
        first, second = edges[step[0]]
        node = second if node == first else first
    return used


def test_rarray_chains(tmp_path):
    _, _, netlist = build("prim_rarray", tmp_path)
    units = instances(netlist, "rppd")
    assert all(bulk == "VSS" for _, _, bulk in units)
    edges = [(plus, minus) for plus, minus, _ in units]
    chain_a = walk(edges, "A1", "A2")
    chain_b = walk(edges, "B1", "B2")
    assert len(chain_a) == len(chain_b) == 8
    assert not chain_a & chain_b
    rest = [edges[k] for k in range(len(edges)) if k not in chain_a | chain_b]
    assert rest == [("VSS", "VSS"), ("VSS", "VSS")]

"""Bench runs on the schematic netlists, checked against hand calculations."""

import math
import os
import pathlib
import re

import pytest

from akis import benchsim
from akis.benchsim import SimError
from akis.primitives import BUILDERS

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "benches"
VDD = 2.0
THERMAL = 1.380649e-23 * 300.15 / 1.602176634e-19   # kT/q at 27 C, V
EPS0 = 8.8541878128e-12                             # F/m
SLOPE = 1.34                                        # hv nmos weak-inversion slope factor n


# HELPERS

@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlists")
    paths = {}
    for name in ("prim_mirror", "prim_pair", "prim_rarray", "prim_carray"):
        paths[name] = folder / f"{name}.spice"
        BUILDERS[name]().write(folder / f"{name}.gds", paths[name])
    return paths


def simulate(folder, bench, netlist):
    return benchsim.run(BENCHES / f"{bench}.sp", [netlist], vdd=VDD, corner="tt", workdir=folder)


def models():
    return pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def kit_number(file, block, pattern):
    """First number after the pattern, searched from the line that starts the block."""
    text = (models() / file).read_text()
    match = re.compile(pattern + r"'?([-+0-9.eE]+)").search(text, text.index(block))
    return float(match.group(1))


def kit_value(file, block, name):
    return kit_number(file, block, rf"\b{name}\s*=\s*")


def sizes(netlist, model):
    """w and l in um of the first instance of the model."""
    for line in pathlib.Path(netlist).read_text().splitlines():
        if model in line.split():
            values = dict(word.split("=") for word in line.split() if "=" in word)
            return float(values["w"].rstrip("u")), float(values["l"].rstrip("u"))
    raise AssertionError(f"no {model} in {netlist}")


def ekv_overdrive(coefficient):
    """(VG - VT0) / (n VT) at an inversion coefficient, source at 0."""
    return 2 * math.log(math.expm1(math.sqrt(coefficient)))


# MIRROR

def test_mirror(tmp_path, netlists):
    figures = simulate(tmp_path, "mirror", netlists["prim_mirror"])
    assert figures["iout_ua"] == pytest.approx(4 * 1.0, rel=0.05)
    assert figures["ratio_error"] == pytest.approx(abs(figures["iout_ua"] / 4 - 1) * 100, abs=1e-4)


def test_mirror_unequal(tmp_path):
    figures = simulate(tmp_path, "mirror", CASES / "mirror_three_out.spice")
    assert figures["iout_ua"] == pytest.approx(3 * 1.0, rel=0.05)
    assert figures["ratio_error"] == pytest.approx(25.0, abs=3.0)


# PAIR

def pair_hand_offset():
    """Gate voltage step in mV between 4 and 3 fingers of w = 10, l = 4 at 1 uA each side.

    Each side sits at vgs_a = 0.56 V and an inversion coefficient near 0.26, which is
    moderate inversion, so the weak-inversion figure n VT ln(4/3) = 10.0 mV reads low.
    The EKV interpolation with the kit's toxo and uo gives 13.0 mV instead.
    """
    block = ".model sg13g2_hv_nmos_psp "
    oxide = 3.9 * EPS0 / kit_value("sg13g2_moshv_parm.lib", block, "toxo")
    specific = 2 * SLOPE * kit_value("sg13g2_moshv_parm.lib", block, "uo") * oxide * THERMAL ** 2
    side_a = 1e-6 / (specific * 4 * 10 / 4)
    side_b = 1e-6 / (specific * 3 * 10 / 4)
    return SLOPE * THERMAL * (ekv_overdrive(side_b) - ekv_overdrive(side_a)) * 1000


def test_pair(tmp_path, netlists):
    figures = simulate(tmp_path, "pair", netlists["prim_pair"])
    assert figures["offset"] < 0.5
    assert 0.3 < figures["vgs_a"] < 1.0


def test_pair_unequal(tmp_path, netlists):
    nominal = simulate(tmp_path / "nominal", "pair", netlists["prim_pair"])
    figures = simulate(tmp_path / "unequal", "pair", CASES / "pair_three_b.spice")
    assert figures["vgs_a"] == pytest.approx(nominal["vgs_a"], abs=1e-3)
    assert figures["offset"] == pytest.approx(pair_hand_offset(), rel=0.4)


# RARRAY

def rarray_hand_kohm(w, l):
    """Eight units of the kit's rppd at typical.

    The rppd subcircuit passes W = w + 0.006 um and an end resistance rz = rzspec / w,
    and the r3_cmc model widens the body again by its own xw = 0.006 um.
    """
    rsh = kit_value("cornerRES.lib", ".LIB res_typ", "rsh_rppd")
    rzspec = kit_value("resistors_mod.lib", ".subckt rppd", "rzspec")
    widen = kit_number("resistors_mod.lib", ".subckt rppd", r"\bweff\s*=\s*w\+") * 1e6
    xw = kit_value("resistors_mod.lib", ".model res_rppd", "xw")
    unit = rsh * l / (w + widen + xw) + 2 * rzspec / (w * 1e-6)
    return 8 * unit / 1000


def test_rarray(tmp_path, netlists):
    figures = simulate(tmp_path, "rarray", netlists["prim_rarray"])
    hand = rarray_hand_kohm(*sizes(netlists["prim_rarray"], "rppd"))
    assert hand == pytest.approx(21.113, rel=1e-3)
    assert figures["ra_kohm"] == pytest.approx(hand, rel=0.03)
    assert figures["rb_kohm"] == pytest.approx(hand, rel=0.03)
    recomputed = abs(figures["ra_kohm"] / figures["rb_kohm"] - 1) * 100
    assert figures["ratio_error"] == pytest.approx(recomputed, abs=1e-4)


# CARRAY

def unit_ff(netlist):
    w, l = sizes(netlist, "cap_cmim")
    area = kit_value("cornerCAP.lib", ".LIB cap_typ", "cap_carea")
    perimeter = kit_value("capacitors_mod.lib", ".model cmim_core", "CJSW")
    return (area * w * l + perimeter * 2 * (w + l)) * 1e15


def test_carray(tmp_path, netlists):
    figures = simulate(tmp_path, "carray", netlists["prim_carray"])
    hand = 4 * unit_ff(netlists["prim_carray"])
    assert hand == pytest.approx(606.4)
    assert figures["ca_ff"] == pytest.approx(hand, rel=0.02)
    assert figures["cb_ff"] == pytest.approx(hand, rel=0.02)
    recomputed = abs(figures["ca_ff"] / figures["cb_ff"] - 1) * 100
    assert figures["ratio_error"] == pytest.approx(recomputed, abs=1e-4)


def test_carray_unequal(tmp_path):
    netlist = CASES / "carray_three_a.spice"
    figures = simulate(tmp_path, "carray", netlist)
    assert figures["ca_ff"] == pytest.approx(3 * unit_ff(netlist), rel=0.02)
    assert figures["ratio_error"] == pytest.approx(25.0, abs=1.0)


# FAILURES

def test_run_failures(tmp_path, netlists):
    with pytest.raises(SimError, match="no bench file"):
        benchsim.run(BENCHES / "nosuch.sp", [netlists["prim_mirror"]], workdir=tmp_path / "missing")
    with pytest.raises(SimError, match="Error on line"):
        benchsim.run(CASES / "garbled.sp", [netlists["prim_rarray"]], workdir=tmp_path / "garbled")
    with pytest.raises(SimError, match="cannot read figure"):
        benchsim.run(CASES / "complex_figure.sp", [netlists["prim_carray"]], workdir=tmp_path / "complex")
    with pytest.raises(SimError, match="figures not printed: iout_na"):
        benchsim.run(BENCHES / "mirror.sp", [netlists["prim_mirror"]], workdir=tmp_path / "short",
                     figures=["iout_na"])

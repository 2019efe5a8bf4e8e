"""Tests of the reference sizing and of its agreement with the drawn reference."""

import re
from pathlib import Path

import pytest

from akis import benchsim, sizing, theory
from akis.devicedata import load
from akis.sizing import SizingError, Targets

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def result():
    return sizing.size(load())


def test_r1_by_hand(result):
    # Vgs(30 nA) = 0.538390 V and Vgs(3.75 nA) = 0.455737 V at 27 C in the fixture
    # R1 = (0.538390 - 0.455737) / 30 nA = 2.75510 Mohm, n = 0.082653 / (0.0258648 ln 8) = 1.5367
    assert result.r1 == pytest.approx(2.75510e6, rel=1e-4)
    assert result.n == pytest.approx(1.5367, rel=1e-3)


def test_zero_tc_at_the_target(result):
    assert result.vref == pytest.approx(0.6, abs=1e-6)
    assert result.box_tc < 20
    values = list(result.vref_by_temp.values())
    assert max(values) - min(values) < 0.001


def test_eq9_as_derived_is_eq6(result):
    vt = theory.thermal_voltage(300.15)
    i1 = theory.ptat_current(result.n, vt, result.k, result.r1)
    assert i1 == pytest.approx(result.i1, rel=1e-6)
    assert theory.vref_eq6(result.r3, i1, result.i2) == pytest.approx(result.vref, rel=1e-9)


def test_resistor_area_by_hand(result):
    # 1 Mohm: (1e6 - 140) * 0.506 um / 260 = 1945.88 um of body, at a 1.1 um pitch 2140.5 um2
    assert sizing.resistor_length(1e6) * 1e6 == pytest.approx(1945.88, rel=1e-5)
    assert result.area(1e6) == pytest.approx(2140.47, rel=1e-5)


def test_resistor_under_its_heads_fails():
    with pytest.raises(SizingError):
        sizing.resistor_length(139.0)
    assert sizing.resistor_length(141.0) > 0


@pytest.mark.parametrize("values", [[0.6, 0.601, 0.599], [0.599, 0.601, 0.6], [0.601, 0.599, 0.6]])
def test_box_picks_greatest_and_least_in_any_order(values):
    # (0.601 - 0.599) / 0.6 / 80 C = 41.67 ppm/C
    assert sizing.box(values) == pytest.approx(41.6667, rel=1e-4)


@pytest.mark.parametrize("targets", [Targets(vref=0.19), Targets(vref=1.01), Targets(i1=0.9e-9), Targets(i1=501e-9),
                                     Targets(k=1), Targets(k=2.5)])
def test_targets_out_of_range_fail(targets):
    with pytest.raises(SizingError):
        sizing.size(load(), targets)


def test_schematic_holds_the_sized_resistors(result):
    """The drawn reference (its source, which the schematic is written from) holds the sized
    resistors; R3 is drawn as three pieces tapped for power-good's lower threshold and is checked as
    their sum, and R3X1 and R3X2 above it give the upper threshold's taps."""
    text = (ROOT / "xschem" / "source" / "reference.cir").read_text()
    lengths = {name: float(value) * 1e-6 for name, value in re.findall(r"^X(R\w+) \S+ \S+ \S+ rppd w=0\.5e-6 l=([\d.]+)u",
                                                                       text, re.MULTILINE)}
    assert set(lengths) == {"R1", "R2A", "R2B", "R3A", "R3B", "R3C", "R3X1", "R3X2"}
    for name, value in {"R1": result.r1, "R2A": result.r2, "R2B": result.r2}.items():
        assert lengths[name] == pytest.approx(sizing.resistor_length(value), rel=1e-4), name

    def ohms(length):
        return sizing.RPPD_SHEET * length / (sizing.RPPD_WIDTH + sizing.RPPD_GROW) + sizing.RPPD_HEADS / sizing.RPPD_WIDTH

    pieces = [ohms(lengths[name]) for name in ("R3A", "R3B", "R3C")]
    assert sum(pieces) == pytest.approx(result.r3, rel=1e-4)
    assert (pieces[1] + pieces[2]) / sum(pieces) == pytest.approx(0.975, abs=1e-4)
    assert pieces[2] / sum(pieces) == pytest.approx(0.96, abs=1e-4)
    # VH1 and VH2 against VREF: VOUT 1.24 and 1.25 V against 1.2 V
    assert 1 + ohms(lengths["R3X1"]) / sum(pieces) == pytest.approx(1.24 / 1.2, abs=1e-4)
    assert 1 + (ohms(lengths["R3X1"]) + ohms(lengths["R3X2"])) / sum(pieces) == pytest.approx(1.25 / 1.2, abs=1e-4)
    assert re.search(r"^XM6 C C VSS VSS sg13_hv_nmos w=32u l=10u ng=8", text, re.MULTILINE)
    assert re.search(r"^XM7 A A VSS VSS sg13_hv_nmos w=4u l=10u ng=1", text, re.MULTILINE)


# EQ. (9) AGAINST NGSPICE

# the reference alone, from the block's netlist: eq. (9) is the reference's own. The whole block's
# plain transient (no retry) aborted at the start-up sequence's release once the keeper of DL
# moved its edges (tt, 2.0 V, in `.ci/run` on a clean clone of commit 421ce4b)
BENCH = """* reference nodes 200 us after a 1 us VRAW ramp, KOFF low as on its own supply
vraw vraw 0 pwl 0 0 1u {vdd}
xref vraw vref 0 pg a vrt vft vh1 vh2 0 z reference
.control
tran 0.2u 200u
meas tran vfinal avg v(vref) from=180u to=200u
meas tran va avg v(a) from=180u to=200u
meas tran vb avg v(xref.b) from=180u to=200u
meas tran vc avg v(xref.c) from=180u to=200u
print vfinal
print va
print vb
print vc
.endc
.end
"""


def test_eq9_against_ngspice(result, tmp_path):
    netlist = ROOT / "build" / "spice" / "tag_regulator.spice"
    assert netlist.exists(), "run make netlists first"
    bench = tmp_path / "nodes.sp"
    bench.write_text(BENCH)
    found = benchsim.run(bench, [netlist], vdd=2.0, corner="tt", temp=27, workdir=tmp_path / "run")

    # within 2 % of the sizing, and the amplifier holds A and B together
    assert found["vfinal"] == pytest.approx(result.vref, rel=0.02)
    assert found["va"] == pytest.approx(found["vb"], abs=2e-3)
    i1 = (found["vb"] - found["vc"]) / result.r1
    assert i1 == pytest.approx(result.i1, rel=0.05)

"""Tests of the regulator's benches and current budget: the loop break, the second loop method, and
the measured quiescent current against the budget counted from the drawing."""

import importlib.util
import os
from pathlib import Path

import pytest

from akis import budget, sizing
from akis.budget import BudgetError

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "spice" / "tag_regulator.spice"
SPEC = importlib.util.spec_from_file_location("regulator_bench", ROOT / "benches" / "regulator.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

NET = """.subckt tag_regulator VRAW VOUT PGOOD VREF REFOK VSS
xamp VRAW VOUT G FB REFIN PG N1 N2 BSTB VSS tag_amp
XMPASS VOUT G SPASS VRAW sg13_hv_pmos w=10u l=0.45u ng=2 m=1
XR1 VOUT FB VSS rppd w=0.5e-6 l=10u m=1 b=0
.ends
"""


def header_text(vdd=1.5, iload="0", cload="50p", corner=("mos_tt", "res_typ", "cap_typ")):
    """The header signoff would write for one bench run, at 27 C."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    return (f"* test\n.lib {models}/cornerMOShv.lib {corner[0]}\n.lib {models}/cornerRES.lib {corner[1]}\n"
            f".lib {models}/cornerCAP.lib {corner[2]}\n.temp 27\n.param vdd={vdd}\n.param iload={iload}\n"
            f".param cload={cload}\n")


def run_bench(tmp_path, mode, vdd=1.5, iload="0", cload="50p", corner=("mos_tt", "res_typ", "cap_typ"), both=False):
    """One bench run as signoff would start it, at 27 C."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    header = tmp_path / "header.spice"
    header.write_text(header_text(vdd, iload, cload, corner))
    cells = tmp_path / "cells.spice"
    cells.write_text(NETLIST.read_text())
    os.environ.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells), SIGNOFF_DIR=str(tmp_path))
    try:
        head, cells_text, extra, workdir = bench.environment(mode)
        options = {"both": True} if both else {}
        return bench.MODES[mode](head, cells_text, extra, workdir, **options)
    finally:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            os.environ.pop(name, None)


# THE LOOP BREAK

def test_break_cuts_the_pass_drain_only():
    text = bench.broken_loop(NET)
    block = text[text.index(".subckt tag_regulator_loop"):]
    assert block.splitlines()[0].endswith("VSS VD")
    assert "XMPASS VD G SPASS VRAW sg13_hv_pmos" in block
    assert "XR1 VOUT FB VSS" in block and "xamp VRAW VOUT G FB" in block


@pytest.mark.parametrize("text, message", [
    (NET.replace("XMPASS VOUT G", "XMPASS VX G"), "does not have its drain on VOUT"),
    (NET.replace("XMPASS VOUT G SPASS VRAW sg13_hv_pmos w=10u l=0.45u ng=2 m=1\n", ""), "0 instances"),
    (NET.replace("XMPASS VOUT G SPASS VRAW sg13_hv_pmos w=10u l=0.45u ng=2 m=1\n",
                 "XMPASS VOUT G SPASS VRAW sg13_hv_pmos w=10u l=0.45u ng=2 m=1\n"
                 "XMPASS VOUT G SPASS VRAW sg13_hv_pmos w=10u l=0.45u ng=2 m=1\n"), "2 instances"),
    (NET.replace("tag_regulator", "other"), "no .subckt tag_regulator"),
])
def test_break_refuses_a_netlist_it_cannot_cut(text, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.broken_loop(text)


def test_missing_environment_fails(tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        os.environ.pop(name, None)
    with pytest.raises(bench.BenchError, match="not set"):
        bench.environment("dc")
    assert bench.main(["dc"]) == 1
    assert bench.main(["nosuch"]) == 2
    assert bench.main(["dc", "--both"]) == 2


def test_loop_needs_cload(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* t\n.param vdd=1.5\n.param iload=0\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(NET)
    os.environ.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells), SIGNOFF_DIR=str(tmp_path))
    try:
        with pytest.raises(bench.BenchError, match="cload"):
            bench.environment("loop")
        assert bench.environment("dc")[2] == [".param cload=10p"]
        header.write_text("* t\n.param vdd=1.5\n")
        with pytest.raises(bench.BenchError, match="iload"):
            bench.environment("dc")
    finally:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            os.environ.pop(name, None)


# THE SECOND LOOP METHOD, ONCE

def test_double_injection_against_single_current_injection(tmp_path):
    """At tt, 1.5 V, 50 uA, 10 pF the two methods agree within 3 deg. The break is at the pass
    device's drain, a current source into VOUT, so the return side's impedance is far above the
    forward side's and the current injection alone, Ti, comes close to the true loop gain."""
    assert NETLIST.exists(), "run make netlists first"
    figures = run_bench(tmp_path, "loop", iload="50u", cload="10p", both=True)
    assert abs(figures["pm"] - figures["pm_current"]) < 3
    assert figures["pm"] > 45


@pytest.mark.xfail(reason="listed miss: a check of the Miller-compensated loop of commit 9c22ca5; the current "
                          "buffer's loop crosses over near 100 kHz at no load, see Tag regulator sizing, "
                          "section Loop design", strict=False)
def test_crossover_against_the_miller_hand_figure(tmp_path):
    """The old hand figure gm1 / (2 pi Cc) times the divider's 1/2, some 5 kHz (within 30 %)."""
    assert NETLIST.exists(), "run make netlists first"
    figures = run_bench(tmp_path, "loop", both=True)
    assert figures["crossover_hz"] == pytest.approx(5.0e3, rel=0.3)


# QUIESCENT CURRENT AGAINST THE BUDGET

def test_measured_iq_against_the_budget(tmp_path):
    assert NETLIST.exists(), "run make netlists first"
    figures = run_bench(tmp_path, "dc", vdd=1.5)
    _, total = budget.table(budget.branches())
    assert figures["iq"] * 1e-6 == pytest.approx(total, rel=0.10)
    assert figures["vout"] == pytest.approx(1.2, abs=0.01)


def test_budget_sums_its_rows():
    rows = budget.branches()
    text, total = budget.table(rows)
    assert total == pytest.approx(sum(row[2] for row in rows))
    assert "under the 1 uA limit" in text
    divider = next(row for row in rows if row[0] == "divider")[2]
    assert divider == pytest.approx(1.2 / 6.6e6, rel=0.01)   # eight units of 825 kohm by hand


@pytest.mark.parametrize("change, message", [
    (lambda found: found.pop("tag_amp.MT"), "no device tag_amp.MT"),
    (lambda found: found.update({"tag_amp.MT": ("sg13_hv_pmos", {"w": "0.3x", "l": "20u"})}), "cannot read"),
    (lambda found: found.update({"tag_amp.MT": ("rppd", {"w": "0.5u", "l": "20u"})}), "not a MOS"),
    (lambda found: found.pop("tag_regulator.RF0A"), "no rppd"),
])
def test_garbled_sizes_fail(change, message):
    found = dict(budget.devices())
    change(found)
    with pytest.raises(BudgetError, match=message):
        budget.branches(found)


def test_missing_sources_fail(tmp_path):
    with pytest.raises(BudgetError, match="no sources"):
        budget.devices(tmp_path)

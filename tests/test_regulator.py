"""Tests of the regulator's benches and current budget: the loop break, the second loop method, the
measured quiescent current against the budget counted from the drawing, the warm start of the
settled benches (its judgement, and its figures against the start-up run it replaces) and the
dipreturn bench's figures from given waveforms."""

import importlib.util
import os
from pathlib import Path

import numpy as np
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


def run_bench(tmp_path, mode, vdd=1.5, iload="0", cload="50p", corner=("mos_tt", "res_typ", "cap_typ"), both=False,
              netlist=None):
    """One bench run as signoff would start it, at 27 C (on netlist, a text, in place of the build's)."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    header = tmp_path / "header.spice"
    header.write_text(header_text(vdd, iload, cload, corner))
    cells = tmp_path / "cells.spice"
    cells.write_text(netlist if netlist is not None else NETLIST.read_text())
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


# THE WARM START

def warm_values(level=1.5, **changes):
    """Final values of a warm start in which every held node is at its level."""
    values = {"v(vraw)": level}
    values.update({f"v({name})": level for name in bench.HELD_HIGH})
    values.update({f"v({name})": 0.0 for name in bench.HELD_LOW})
    values.update(changes)
    return values


STILL = {"vo0": 1.2, "vo1": 1.2}


def test_warm_start_counts_inside_its_bands():
    values = warm_values(3.3, **{"v(xdut.run)": 3.3 - 0.09, "v(xdut.hold)": 0.09, "v(xdut.xpg.w)": -0.09})
    bench.judge_warm(values, {"vo0": 1.2 + 0.149, "vo1": 1.2 + 0.149 - 0.00049})
    bench.judge_warm(values, {"vo0": 1.2 - 0.149, "vo1": 1.2 - 0.149 + 0.00049})


@pytest.mark.parametrize("values, found, message", [
    (warm_values(**{"v(xdut.run)": 1.5 - 0.11}), STILL, "xdut.run ends at 1.390 V, not 1.500 V"),
    (warm_values(**{"v(xdut.run)": 1.5 + 0.11}), STILL, "xdut.run ends"),
    (warm_values(**{"v(xdut.hold)": 0.11}), STILL, "xdut.hold ends at 0.110 V"),
    (warm_values(**{"v(xdut.hold)": -0.11}), STILL, "xdut.hold ends"),
    (warm_values(), {"vo0": 1.2 + 0.151, "vo1": 1.2 + 0.151}, "VOUT ends at 1.351 V"),
    (warm_values(), {"vo0": 1.2 - 0.151, "vo1": 1.2 - 0.151}, "VOUT ends at 1.049 V"),
    (warm_values(), {"vo0": 1.2, "vo1": 1.2 + 0.00051}, "VOUT still moves by 0.51 mV"),
    (warm_values(), {"vo0": 1.2 + 0.00051, "vo1": 1.2}, "VOUT still moves by 0.51 mV"),
])
def test_warm_start_misses_just_past_its_bands(values, found, message):
    with pytest.raises(bench.WarmMiss, match=message):
        bench.judge_warm(values, found)


@pytest.mark.parametrize("missing, message", [("v(xdut.run)", "held node xdut.run is not in the netlist"),
                                              ("v(xdut.hold)", "held node xdut.hold is not in the netlist"),
                                              ("v(vraw)", "no v\\(vraw\\)")])
def test_warm_start_refuses_values_without_a_held_node(missing, message):
    values = warm_values()
    del values[missing]
    with pytest.raises(bench.BenchError, match=message):
        bench.judge_warm(values, STILL)


def test_warm_start_against_the_start_up(tmp_path):
    """The dc bench's figures at tt, 1.5 V, 50 uA from the warm start and from the start-up run that
    it replaces (windows at 580 to 600 us after the ramp). Both are the settled block's DC state;
    the start-up run is still settling by some 0.01 mV in 40 us (its window pair), so within
    0.3 mV for VOUT, and 0.5 % for the VRAW current. A held node left at the wrong level, a wrong
    node set of the reference or a load not on from t = 0 moves them by more."""
    assert NETLIST.exists(), "run make netlists first"
    head, cells = header_text(1.5, "50u", "10p"), NETLIST.read_text()
    _, warm = bench.warm(head, cells, [], tmp_path / "warm", bench.DUT,
                         ["iload vout 0 {iload}", "cload vout 0 {cload}"], "{vdd}", "dc")
    full = bench.transient(head, cells, [], tmp_path / "full", "dc", bench.RAMP, bench.DC_END,
                           [(bench.DC_END - 20, bench.DC_END), (bench.DC_END - 60, bench.DC_END - 40)])
    assert abs(warm["vo0"] - full["vo0"]) < 0.3e-3
    assert warm["ir0"] == pytest.approx(full["ir0"], rel=0.005)


def test_a_warm_start_that_does_not_count_runs_the_start_up(tmp_path, monkeypatch, capsys):
    """VOUT held at VSS in the operating point is a state that the block is not in when it
    regulates: once free, VOUT comes back to 1.2 V and the logic leaves its held levels (in this
    run BSTB fell first). The warm start does not count, and the dc bench runs the start-up."""
    assert NETLIST.exists(), "run make netlists first"
    monkeypatch.setattr(bench, "HELD_LOW", bench.HELD_LOW + ("vout",))
    figures = run_bench(tmp_path, "dc", vdd=1.5, cload="10p")
    assert "the warm start does not count (the held node" in capsys.readouterr().err
    assert figures["vout"] == pytest.approx(1.2, abs=0.01)


# THE DIP'S RETURN

def dip_waves(peaks=(), pgood_end=True):
    """Waveforms as the dipreturn bench reads them: VOUT at 1.2 V with a peak at each (us, V) of
    peaks; PGOOD follows VOUT, or is low over the last 30 us; VREF at 0.6 V."""
    time = np.arange(0, bench.DIP_END * 10 + 1) * 1e-7
    vout = np.full_like(time, 1.2)
    for at, value in peaks:
        vout[np.abs(time - at * 1e-6) < 0.05e-6] = value
    pgood = vout.copy()
    if not pgood_end:
        pgood[time > (bench.DIP_END - 30) * 1e-6] = 0.0
    return time, vout, pgood, np.full_like(time, 0.6)


@pytest.mark.parametrize("peaks", [((100, 1.5), (200, 1.3)), ((100, 1.3), (200, 1.5))])
def test_dip_peak_is_the_highest_after_the_dip_in_either_order(peaks):
    figures = bench.dip_figures(*dip_waves(peaks + ((bench.DIP[0] - 25, 2.0),)))
    assert figures["vpeak"] == pytest.approx(1.5)
    assert figures["vref"] == pytest.approx(0.6)


def test_dip_peak_counts_nothing_before_the_dip():
    assert bench.dip_figures(*dip_waves(((bench.DIP[0] - 25, 2.9),)))["vpeak"] == pytest.approx(1.2)


@pytest.mark.parametrize("drift, fails", [(1.9e-3, False), (2.1e-3, True), (-2.1e-3, True)])
def test_dip_return_must_start_settled(drift, fails):
    time, vout, pgood, vref = dip_waves()
    early = (time >= 30e-6) & (time <= bench.DIP[0] * 1e-6)
    vout[early] += drift
    pgood = vout.copy()
    if fails:
        with pytest.raises(bench.BenchError, match="before the dip"):
            bench.dip_figures(time, vout, pgood, vref)
    else:
        assert bench.dip_figures(time, vout, pgood, vref)["vpeak"] == pytest.approx(1.2 + max(drift, 0))


def test_dip_return_needs_pgood_at_the_end():
    with pytest.raises(bench.BenchError, match="PGOOD is not high"):
        bench.dip_figures(*dip_waves(pgood_end=False))


def dip_environment(tmp_path, header_text):
    """bench.environment for the dipreturn bench on a header of header_text and the netlist NET."""
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    cells = tmp_path / "cells.spice"
    cells.write_text(NET)
    os.environ.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells), SIGNOFF_DIR=str(tmp_path))
    try:
        return bench.environment("dipreturn")
    finally:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            os.environ.pop(name, None)


def test_dip_return_needs_the_load(tmp_path):
    with pytest.raises(bench.BenchError, match="no iload"):
        dip_environment(tmp_path, ".param vdd=3.0\n.param cload=10p\n")

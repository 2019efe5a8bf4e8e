"""Tests of the check of xschem netlists."""

import shutil
from pathlib import Path

import pytest

from akis.netlist import NetlistError, check

CASES = Path(__file__).parent / "cases" / "netlist"
ROOT = Path(__file__).resolve().parent.parent


def write(tmp_path, text):
    shutil.copy(CASES / "pair.sch", tmp_path / "pair.sch")
    path = tmp_path / "pair.spice"
    path.write_text(text)
    return path


def test_clean_case_passes(tmp_path):
    path = write(tmp_path, (CASES / "pair.spice").read_text())
    assert len(check(path, "pair", tmp_path)["pair"]) == 2


def test_built_regulator_passes():
    netlist = ROOT / "build" / "spice" / "tag_regulator.spice"
    assert netlist.exists(), "run make netlists first"
    blocks = check(netlist, "tag_regulator", ROOT / "xschem")
    assert set(blocks) == {"tag_regulator", "reference", "tag_amp", "tag_buffer", "tag_pgood"}


def test_missing_device_fails(tmp_path):
    text = (CASES / "pair.spice").read_text().replace("XR1 A VSS VSS rppd w=0.5e-6 l=10e-6 m=1 b=0\n", "")
    with pytest.raises(NetlistError, match="missing"):
        check(write(tmp_path, text), "pair", tmp_path)


def test_ideal_element_fails(tmp_path):
    text = (CASES / "pair.spice").read_text().replace("XR1 A VSS VSS rppd w=0.5e-6 l=10e-6 m=1 b=0", "R1 A VSS 1meg")
    with pytest.raises(NetlistError, match="ideal"):
        check(write(tmp_path, text), "pair", tmp_path)


def test_unknown_model_fails(tmp_path):
    text = (CASES / "pair.spice").read_text().replace("sg13_hv_nmos", "nokit_nmos")
    with pytest.raises(NetlistError, match="neither"):
        check(write(tmp_path, text), "pair", tmp_path)


def test_wrong_top_fails(tmp_path):
    with pytest.raises(NetlistError, match="no .subckt"):
        check(write(tmp_path, (CASES / "pair.spice").read_text()), "other", tmp_path)


def test_garbled_netlist_fails(tmp_path):
    text = (CASES / "pair.spice").read_text().replace(".ends\n", "")
    with pytest.raises(NetlistError, match="no .ends"):
        check(write(tmp_path, text), "pair", tmp_path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="no netlist"):
        check(tmp_path / "none.spice", "pair", tmp_path)


def test_missing_schematic_fails(tmp_path):
    path = tmp_path / "pair.spice"
    path.write_text((CASES / "pair.spice").read_text())
    with pytest.raises(NetlistError, match="no schematic"):
        check(path, "pair", tmp_path)

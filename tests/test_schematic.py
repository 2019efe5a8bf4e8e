"""Tests of the xschem schematic writer."""

import shutil
import subprocess
from pathlib import Path

import pytest

from akis import schematic
from akis.netlist import subcircuits
from akis.schematic import SchematicError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "schematic"


def folder(tmp_path, *names, extra=None):
    source = tmp_path / "source"
    source.mkdir()
    for name in names:
        shutil.copy(CASES / name, source / name)
    for name, text in (extra or {}).items():
        (source / name).write_text(text)
    return tmp_path


def test_committed_schematics_match_their_sources():
    assert schematic.main([str(ROOT / "xschem"), "--check"]) == 0


def test_case_draws_every_device_with_its_labels(tmp_path):
    files = schematic.build(folder(tmp_path, "pair.cir", "top.cir"))
    assert set(files) == {"pair.sch", "pair.sym", "top.sch"}
    pair = files["pair.sch"]
    assert pair.count("sg13_hv_nmos.sym") == 2 and "rppd.sym" in pair and "cap_cmim.sym" in pair
    assert "name=R1 w=0.5e-6 l=10u model=rppd body=VSS" in pair
    # four labels for each MOS, two for the resistor and the capacitor, and three port pins
    assert pair.count("lab_pin.sym") == 4 * 2 + 2 + 2
    assert pair.count("{iopin.sym}") == 2 and pair.count("{opin.sym}") == 1
    assert "B 5 97.5" in files["pair.sym"] and "name=OUT dir=out" in files["pair.sym"]


def test_check_finds_a_stale_file(tmp_path):
    path = folder(tmp_path, "pair.cir")
    assert schematic.main([str(path)]) == 0
    assert schematic.main([str(path), "--check"]) == 0
    (path / "pair.sch").write_text((path / "pair.sch").read_text().replace("w=2u", "w=3u", 1))
    assert schematic.main([str(path), "--check"]) == 1


@pytest.mark.parametrize("text, message", [
    ("* no subcircuit\nXM1 D D VSS VSS sg13_hv_nmos w=2u l=1u\n", "outside"),
    (".subckt bad A\n*.PININFO A:B\nXM1 D D VSS sg13_hv_nmos w=2u l=1u\n.ends\n", "takes 4 nets"),
    (".subckt bad A\n*.PININFO A:X\n.ends\n", "direction"),
    (".subckt bad A B\n*.PININFO A:B\n.ends\n", "each port once"),
    (".subckt bad A\n*.PININFO A:B\nM1 A A 0 0 nmos\n.ends\n", "not a subcircuit instance"),
    (".subckt bad A\n*.PININFO A:B\nx1 A nosuch\n.ends\n", "no source for block"),
    (".subckt bad A\n*.PININFO A:B\nXM1 A A A A sg13_hv_nmos w=1u l=1u\nXM1 A A A A sg13_hv_nmos w=1u l=1u\n.ends\n",
     "used twice"),
    (".subckt bad A\n*.PININFO A:B\n", "no complete"),
])
def test_garbled_source_fails(tmp_path, text, message):
    with pytest.raises(SchematicError, match=message):
        schematic.build(folder(tmp_path, extra={"bad.cir": text}))


def test_missing_source_folder_fails(tmp_path):
    with pytest.raises(SchematicError, match="no sources"):
        schematic.build(tmp_path)
    assert schematic.main([str(tmp_path)]) == 1


def test_xschem_netlists_the_case_as_its_source(tmp_path):
    """The drawn case, netlisted by xschem, holds the source's devices and nets."""
    path = folder(tmp_path, "pair.cir", "top.cir")
    schematic.main([str(path)])
    shutil.copy(ROOT / "xschem" / "xschemrc", path / "xschemrc")
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    done = subprocess.run(["xschem", "--rcfile", str(path / "xschemrc"), "-n", "-s", "-q", "-x", "--tcl",
                           "set top_is_subckt 1; set undo_type memory", "-o", str(tmp_path), "-N", "top.spice",
                           str(path / "top.sch")], capture_output=True, text=True, env={"HOME": str(home),
                           "PATH": "/usr/bin:/usr/local/bin:/bin", "PDK_ROOT": str(Path(
                               __import__("os").environ["PDK_ROOT"]))}, timeout=120)
    assert done.returncode == 0, done.stderr
    blocks = subcircuits((tmp_path / "top.spice").read_text())
    for name in ("pair", "top"):
        source = subcircuits((CASES / f"{name}.cir").read_text())[name]
        assert sorted(" ".join(words).upper() for words in blocks[name]) == \
            sorted(" ".join(words).upper() for words in source)


def test_built_netlist_matches_the_sources():
    """build/spice/tag_regulator.spice, as xschem wrote it, against xschem/source line by line."""
    netlist = ROOT / "build" / "spice" / "tag_regulator.spice"
    assert netlist.exists(), "run make netlists first"
    blocks = subcircuits(netlist.read_text())
    assert set(blocks) == {"tag_regulator", "reference", "tag_amp", "tag_buffer", "tag_pgood"}
    for name, lines in blocks.items():
        source = subcircuits((ROOT / "xschem" / "source" / f"{name}.cir").read_text())[name]
        assert sorted(" ".join(words).upper() for words in lines) == \
            sorted(" ".join(words).upper() for words in source), name

"""Hand checks of the regulator's transient benches, each at one point (tt, 27 C)."""

import math
from pathlib import Path

import pytest

from akis import benchsim
from test_regulator import NETLIST, bench, header_text, run_bench

ROOT = Path(__file__).resolve().parent.parent
SWEEP = """* the pass device alone: Vsg for a drain current, with VOUT at 1.2 V and VRAW at 1.5 V
.temp 27
xpass vout g vraw vraw sg13_hv_pmos w=10u l=0.45u ng=2 m=1
vraw vraw 0 1.5
vout vout 0 1.2
vg g 0 1.5
.control
dc vg 1.5 0.3 -0.001
let id = i(vout)
meas dc g_low when id=0.2u
meas dc g_high when id=50u
let droop = g_low - g_high
print droop
.endc
.end
"""


def pass_gate_swing(tmp_path):
    """How far the pass gate must fall for the pass current to go from the divider's 0.2 uA to 50.2 uA."""
    output = benchsim.ngspice(header_text() + SWEEP, tmp_path, "sweep")
    return bench.printed_values(output, ["droop"])["droop"]


@pytest.mark.xfail(reason="listed miss: a check of the Miller-compensated design of commit 94970d0, where the "
                          "gate moved one for one with VOUT; the current buffer moves it some 18 times as far, "
                          "see Tag regulator sizing, section Load-step budget", strict=False)
def test_load_droop_against_the_gate_swing(tmp_path):
    """The old design's check: with the Miller capacitor the pass gate moved one for one with VOUT,
    so the droop was about the gate swing that the pass device needs for 50 uA more. Within
    30 %."""
    assert NETLIST.exists(), "run make netlists first"
    swing = pass_gate_swing(tmp_path / "sweep")
    droop = run_bench(tmp_path / "bench", "load", vdd=1.5, cload="10p")["dv"] * 1e-3
    assert 0.15 < swing < 0.8
    assert droop == pytest.approx(swing, rel=0.3)


@pytest.mark.xfail(reason="listed miss: a check of the soft start of commit 94970d0 (RSS 2 Mohm, CSS 2 pF); the "
                          "start-up is now set by the REFOK delay that waits for the reference, the follower's "
                          "ramp of REFIN and the loop; Tag regulator sizing, section Start-up budget",
                   strict=False)
def test_startup_settle_against_the_soft_start(tmp_path):
    """The issue's hand check: settling to 2 % of an RC rise takes ln(50) RSS CSS after release."""
    assert NETLIST.exists(), "run make netlists first"
    rss, css = 2.0e6, 2.0e-12
    settle = run_bench(tmp_path, "startup", vdd=1.5, cload="50p")["settle"] * 1e-6
    assert settle == pytest.approx(math.log(50) * rss * css, rel=0.3)

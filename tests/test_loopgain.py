"""Tests of the loop probe's arithmetic: Middlebrook's double injection and the phase margin."""

import math
import shutil
import struct
import subprocess
from pathlib import Path

import numpy as np
import pytest

from akis import loopgain
from akis.loopgain import LoopError

CASES = Path(__file__).parent / "cases" / "loop"
FREQ = np.logspace(-1, 8, 361)


def forward(freq, a0=1000.0, p1=100.0, p2=100e3):
    s = 2j * math.pi * freq
    return a0 / ((1 + s / (2 * math.pi * p1)) * (1 + s / (2 * math.pi * p2)))


def injections(gain, rin, rout):
    """What the two injections read on a loop of forward gain A with finite impedances.

    Worked by hand for a forward side of input resistance Rin at X and a return side that is a
    source -A V(X) behind Rout at Y: Tv = A + Rout/Rin, Ti = (1 + A) Rin/Rout, and the true loop
    gain is A Rin/(Rin + Rout).
    """
    r = rout / rin
    v_fbl = 1 / (1 + gain + r)
    v_fb = v_fbl - 1
    v = 1 / (1 / rin + (1 + gain) / rout)
    i_probe = v * (1 + gain) / rout
    return v_fb, v_fbl, i_probe


def analytic_margin(a0, p1, p2, scale):
    """Phase margin of scale * a0 / ((1 + s/p1)(1 + s/p2)) by bisection on |T| = 1."""
    low, high = p1 * 1e-3, p2 * 1e3
    for _ in range(200):
        mid = math.sqrt(low * high)
        if abs(scale * forward(np.array([mid]), a0, p1, p2)[0]) > 1:
            low = mid
        else:
            high = mid
    fc = math.sqrt(low * high)
    return fc, 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2))


def test_double_injection_gives_the_true_loop_gain():
    gain = forward(FREQ)
    v_fb, v_fbl, i_probe = injections(gain, 20e3, 10e3)
    tv = loopgain.voltage_gain(v_fb, v_fbl)
    ti = loopgain.current_gain(i_probe)
    assert np.allclose(tv, gain + 0.5)
    assert np.allclose(ti, (1 + gain) * 2)
    assert np.allclose(loopgain.middlebrook(tv, ti), gain * 20e3 / 30e3)


def test_phase_margin_against_the_hand_figure():
    gain = forward(FREQ) * 2 / 3
    crossover, margin = loopgain.phase_margin(FREQ, gain)
    fc, expected = analytic_margin(1000, 100, 100e3, 2 / 3)
    assert crossover == pytest.approx(fc, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.2)
    # the single voltage injection reads high here, where the forward side is not a gate
    tv_margin = loopgain.phase_margin(FREQ, forward(FREQ) + 0.5)[1]
    assert tv_margin > margin + 10


def test_a_gate_break_makes_both_methods_agree():
    gain = forward(FREQ)
    v_fb, v_fbl, i_probe = injections(gain, 1e15, 10e3)
    tv = loopgain.voltage_gain(v_fb, v_fbl)
    double = loopgain.middlebrook(tv, loopgain.current_gain(i_probe))
    assert loopgain.phase_margin(FREQ, tv)[1] == pytest.approx(loopgain.phase_margin(FREQ, double)[1], abs=0.01)


def test_ngspice_signs_match_the_hand_working(tmp_path):
    """The toy loop in ngspice, through the bench's probe elements, gives A Rin / (Rin + Rout)."""
    shutil.copy(CASES / "toy.sp", tmp_path / "toy.sp")
    done = subprocess.run(["ngspice", "-b", "toy.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    freq, (v_fb, v_fbl, _) = loopgain.read_columns((tmp_path / "voltage.txt").read_text(), 3)
    _, (_, _, i_probe) = loopgain.read_columns((tmp_path / "current.txt").read_text(), 3)
    gain = loopgain.middlebrook(loopgain.voltage_gain(v_fb, v_fbl), loopgain.current_gain(i_probe))
    assert np.allclose(gain, forward(freq) * 2 / 3, rtol=1e-3)
    assert loopgain.phase_margin(freq, gain)[1] == pytest.approx(analytic_margin(1000, 100, 100e3, 2 / 3)[1],
                                                                 abs=0.3)


@pytest.mark.parametrize("gain, message", [
    (np.full(FREQ.shape, 0.999 + 0j), "not above 1"),
    (np.full(FREQ.shape, 1.0 + 0j), "not above 1"),
    (np.full(FREQ.shape, 1.001 + 0j), "does not fall below 1"),
    (-forward(FREQ), "not negative feedback"),
    (np.where(FREQ < 1e6, forward(FREQ), 5 + 0j), "does not fall below 1"),
    (np.where(FREQ < 1e3, np.nan, forward(FREQ)), "not finite"),
])
def test_probe_results_without_a_margin_fail(gain, message):
    with pytest.raises(LoopError, match=message):
        loopgain.phase_margin(FREQ, gain)


def test_the_first_crossing_just_past_one_is_found():
    """|T| falls from 1.01 to 0.99 between two points: the crossover lies between them."""
    freq = np.array([1.0, 10.0, 100.0])
    gain = np.array([2.0, 1.01, 0.99]) * np.exp(-1j * math.pi / 2)
    crossover, margin = loopgain.phase_margin(freq, gain)
    assert 10 < crossover < 100 and margin == pytest.approx(90)


@pytest.mark.parametrize("text, message", [
    ("", "fewer than two"),
    ("1 2 3 1 2 3 1 2 3\n", "fewer than two"),
    ("1 2 3 1 2 3\n2 2 3 2 2 3\n", "expected 9"),
    ("1 2 3 1 2 3 1 2 3\n2 x 3 2 2 3 2 2 3\n", "cannot read"),
    ("2 2 3 2 2 3 2 2 3\n1 2 3 1 2 3 1 2 3\n", "must rise"),
    ("1 2 3 1 2 3 1 2 3\n2 2 3 3 2 3 2 2 3\n", "one frequency scale"),
])
def test_garbled_columns_fail(text, message):
    with pytest.raises(LoopError, match=message):
        loopgain.read_columns(text, 3)


RAW = """Title: t
Date: d
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(vout)\tvoltage
\t2\tv(n.xdut.xm1.nsg13_hv_pmos#bi)\tvoltage
\t3\ti(vraw)\tcurrent
Values:
 0\t0.0
\t0.1
\t0.2
\t0.3
 1\t1e-6
\t1.2
\t0.5
\t-1e-6
"""


def test_operating_point_from_the_last_point():
    values = loopgain.final_values(RAW)
    assert values["v(vout)"] == 1.2 and values["i(vraw)"] == -1e-6
    assert loopgain.nodesets(values) == [".nodeset v(vout)=1.2"]


@pytest.mark.parametrize("text, message", [
    ("garbage", "not an ngspice"),
    (RAW.replace("\t-1e-6\n", ""), "whole points"),
    (RAW.replace("\t0.5\n", "\tx\n"), "cannot read value"),
])
def test_garbled_raw_fails(text, message):
    with pytest.raises(LoopError, match=message):
        loopgain.final_values(text)


def binary_raw(points, count=4, flags="real"):
    """RAW's header as a binary raw file with the given points (lists of count numbers)."""
    head = RAW.split("Values:")[0].replace("Flags: real", f"Flags: {flags}")
    body = b"".join(struct.pack("<" + "d" * count, *point) for point in points)
    return head.encode() + b"Binary:\n" + body


def test_binary_operating_point_from_the_last_point():
    values = loopgain.final_values_binary(binary_raw([(0, 0.1, 0.2, 0.3), (1e-6, 1.2, 0.5, -1e-6)]))
    assert values == {"time": 1e-6, "v(vout)": 1.2, "v(n.xdut.xm1.nsg13_hv_pmos#bi)": 0.5, "i(vraw)": -1e-6}
    # the same file as text gives the same values
    assert values == loopgain.final_values(RAW)


@pytest.mark.parametrize("data, message", [
    (b"garbage", "not an ngspice binary"),
    (binary_raw([(0, 0.1, 0.2, 0.3), (1e-6, 1.2, 0.5, -1e-6)])[:-8], "do not make whole points"),
    (binary_raw([]), "do not make whole points"),
    (binary_raw([(0, 0.1, 0.2, 0.3)], flags="complex"), "real vectors"),
    (RAW.split("Values:")[0].replace("No. Variables: 4", "No. Variables: 5").encode() + b"Binary:\n" + b"\0" * 40,
     "names 4 of 5 vectors"),
    (b"\xff\xfe" + binary_raw([(0, 0.1, 0.2, 0.3)]), "not text"),
])
def test_garbled_binary_raw_fails(data, message):
    with pytest.raises(LoopError, match=message):
        loopgain.final_values_binary(data)


def test_no_node_voltages_fail():
    with pytest.raises(LoopError, match="no node voltages"):
        loopgain.nodesets({"i(vraw)": 1.0})


@pytest.mark.parametrize("phases, margin", [
    ((0.0, 120.0, 235.0, 236.0), 55.5),       # a turn counted too far: 415.5 deg taken back to 55.5
    ((0.0, -100.0, -180.5, -181.5), -1.0),    # just past -180 deg at the crossover: the margin stays negative
    ((0.0, 100.0, 180.5, 181.5), 1.0),        # the same distance from -180 deg the other way round
])
def test_margin_is_taken_into_one_turn(phases, margin):
    """The margin is 180 deg plus the phase at the crossover, within (-180, 180] deg."""
    freq = np.array([1.0, 10.0, 100.0, 1000.0])
    gain = np.array([2.0, 1.5, 1.01, 0.99]) * np.exp(1j * np.radians(phases))
    assert loopgain.phase_margin(freq, gain)[1] == pytest.approx(margin, abs=0.6)


@pytest.mark.parametrize("phases, margin, crossover", [
    ((0.0, -120.0, -120.0, -60.0, -60.0), 60.0, (10, 100)),    # the first crossing has the least margin
    ((0.0, -60.0, -60.0, -120.0, -120.0), 60.0, (1e3, 1e4)),   # the last one has
])
def test_least_margin_of_several_crossings(phases, margin, crossover):
    """|T| falls through 1, rises and falls again: the least margin is taken, either order."""
    freq = np.array([1.0, 10.0, 100.0, 1e3, 1e4])
    gain = np.array([3.0, 1.1, 0.9, 1.1, 0.9]) * np.exp(1j * np.radians(phases))
    found, least = loopgain.phase_margin(freq, gain)
    assert least == pytest.approx(margin, abs=0.1)
    assert crossover[0] < found < crossover[1]

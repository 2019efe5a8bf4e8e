"""Tests of the waveform figures that the regulator's transient benches print."""

import numpy as np
import pytest

from akis import waveform
from akis.waveform import WaveError

TIME = np.linspace(0, 100e-6, 1001)


def rise(tau=10e-6, final=1.2):
    return final * (1 - np.exp(-TIME / tau))


def test_settle_time_of_an_rc_rise_against_the_hand_figure():
    # within 2 % of the final value after ln(50) time constants
    settle = waveform.settle_time(TIME, rise(), 1.2, 0.02)
    assert settle == pytest.approx(10e-6 * np.log(50), abs=0.2e-6)


def test_settle_time_just_inside_and_just_outside_the_band():
    value = np.full(TIME.shape, 1.2)
    value[500] = 1.2 * 1.0199
    assert waveform.settle_time(TIME, value, 1.2, 0.02) == 0.0
    value[500] = 1.2 * 1.0201
    assert waveform.settle_time(TIME, value, 1.2, 0.02) == pytest.approx(TIME[501])


def test_settle_time_counts_from_the_start_given():
    assert waveform.settle_time(TIME, rise(), 1.2, 0.02, start=5e-6) == pytest.approx(
        waveform.settle_time(TIME, rise(), 1.2, 0.02) - 5e-6)


def test_a_signal_outside_its_band_at_the_end_never_settles():
    with pytest.raises(WaveError, match="end of the run"):
        waveform.settle_time(TIME, rise(tau=100e-6), 1.2, 0.02)
    with pytest.raises(WaveError, match="zero"):
        waveform.settle_time(TIME, rise(), 0.0, 0.02)


def test_extremes_while_high_in_both_orders():
    value = np.where(TIME < 50e-6, 1.10, 1.25)
    flag = np.full(TIME.shape, 1.2)
    assert waveform.extremes_while(value, waveform.high(flag, value)) == (1.10, 1.25)
    assert waveform.extremes_while(value[::-1], waveform.high(flag, value)[::-1]) == (1.10, 1.25)
    # a flag high only in the second half sees only the higher value
    flag = np.where(TIME < 50e-6, 0.0, 1.25)
    assert waveform.extremes_while(value, waveform.high(flag, value)) == (1.25, 1.25)


def test_high_needs_half_the_supply_and_the_floor():
    supply = np.array([1.2, 1.2, 0.6, 0.6])
    flag = np.array([0.61, 0.59, 0.49, 0.51])
    assert list(waveform.high(flag, supply)) == [True, False, False, True]


def test_a_flag_that_never_rises_gives_no_figure():
    value = rise()
    with pytest.raises(WaveError, match="never rises"):
        waveform.extremes_while(value, np.zeros(TIME.shape, bool))
    with pytest.raises(WaveError, match="never rises"):
        waveform.at_rises(value, np.zeros(TIME.shape, bool))


def test_values_at_each_rise():
    mask = np.zeros(TIME.shape, bool)
    mask[100:200] = True
    mask[600:] = True
    value = np.arange(len(TIME), dtype=float)
    assert list(waveform.at_rises(value, mask)) == [100.0, 600.0]
    mask[:5] = True
    assert list(waveform.at_rises(value, mask))[0] == 0.0


@pytest.mark.parametrize("flag, count", [
    ([True, True, True], 0),
    ([False, False], 0),
    ([True, False, True, False], 2),
    ([False, True, False, True], 1),
    ([True], 0),
])
def test_falls_counted_at_each_high_to_low_edge(flag, count):
    assert waveform.falls(np.array(flag)) == count


@pytest.mark.parametrize("flag", [np.array([], dtype=bool), np.array([[True, False]]), np.array([1.0, 0.0]), None])
def test_falls_refuses_a_flag_it_cannot_read(flag):
    with pytest.raises(waveform.WaveError):
        waveform.falls(flag)


def test_departure_and_average():
    value = np.full(TIME.shape, 1.2)
    value[700] = 1.17
    value[800] = 1.215
    assert waveform.departure(TIME, value, 1.2, 60e-6) == pytest.approx(0.03)
    assert waveform.departure(TIME, value, 1.2, 75e-6) == pytest.approx(0.015)
    assert waveform.average(TIME, np.full(TIME.shape, 0.5), 10e-6, 20e-6) == pytest.approx(0.5)
    with pytest.raises(WaveError, match="fewer than two"):
        waveform.average(TIME, value, 200e-6, 300e-6)
    with pytest.raises(WaveError, match="no point"):
        waveform.departure(TIME, value, 1.2, 1.0)


@pytest.mark.parametrize("text, message", [
    ("", "fewer than two"),
    ("0 1 0 1\n", "fewer than two"),
    ("0 1 0\n1 1 1\n", "expected 4"),
    ("0 1 0 1\n1 x 1 1\n", "cannot read"),
    ("1 1 1 1\n0 1 0 1\n", "backwards"),
    ("0 1 0 1\n1 1 2 1\n", "one time scale"),
    ("0 1 0 1\n1 nan 1 1\n", "not finite"),
])
def test_garbled_wrdata_fails(text, message):
    with pytest.raises(WaveError, match=message):
        waveform.read(text, 2)


def test_wrdata_reads_pairs():
    time, (first, second) = waveform.read("0 1 0 2\n1e-6 3 1e-6 4\n", 2)
    assert list(time) == [0, 1e-6] and list(first) == [1, 3] and list(second) == [2, 4]

"""Tests of the device data fixture and its reader."""

import math

import pytest

from akis import devicedata
from akis.devicedata import DataError, load


def test_fixture_says_it_is_generated():
    first = devicedata.FIXTURE.read_text().splitlines()[0]
    assert first == devicedata.HEADER


def test_data_point_read_exactly():
    data = load()
    # tt, 27 C, 30 nA in the fixture
    assert data.vgs(30e-9, 27) == pytest.approx(0.538390, abs=1e-9)


def test_between_currents_log_linear():
    data = load()
    # 3.75 nA between 2 nA (0.432814 V) and 5 nA (0.466228 V)
    # share = ln(3.75 / 2) / ln(5 / 2) = 0.686037, Vgs = 0.432814 + 0.686037 * 0.033414 = 0.455737
    assert data.vgs(3.75e-9, 27) == pytest.approx(0.455737, abs=2e-6)


def test_between_temperatures_linear():
    data = load()
    # 30 nA: 0.538390 V at 27 C, halfway to 40 C is the mean of the two points
    middle = (data.vgs(30e-9, 27) + data.vgs(30e-9, 40)) / 2
    assert data.vgs(30e-9, 33.5) == pytest.approx(middle, abs=1e-9)


def test_slope_factor_by_hand():
    data = load()
    # 20 nA to 50 nA at 27 C: (0.562746 - 0.520646) / ln(2.5) / 0.0258648 = 1.7763
    rise = data.vgs(50e-9, 27) - data.vgs(20e-9, 27)
    assert rise / math.log(2.5) / 0.0258648 == pytest.approx(1.7763, abs=1e-3)
    assert 1.3 < data.slope_factor(30e-9, 27) < 2.0


def test_vgs_falls_with_temperature_and_rises_with_current():
    data = load()
    assert data.vgs(30e-9, -30) > data.vgs(30e-9, 27) > data.vgs(30e-9, 50)
    assert data.vgs(10e-9, 27) < data.vgs(30e-9, 27) < data.vgs(100e-9, 27)


def test_corners_order():
    assert load(corner="ss").vgs(30e-9, 27) > load().vgs(30e-9, 27) > load(corner="ff").vgs(30e-9, 27)


@pytest.mark.parametrize("current, temp", [(0.99e-9, 27), (501e-9, 27), (30e-9, -30.1), (30e-9, 50.1), (0, 27), (-1e-9, 27)])
def test_outside_the_data_fails(current, temp):
    with pytest.raises(DataError):
        load().vgs(current, temp)


def test_missing_file_fails(tmp_path):
    with pytest.raises(DataError, match="no device data"):
        load(tmp_path / "none.csv")


@pytest.mark.parametrize("old, new, says", [
    ("tt,27,3e-08,0.538390", "tt,27,3e-08,zero", "cannot be read"),
    ("tt,27,3e-08,0.538390\n", "", "full grid"),
])
def test_damaged_fixture_fails(tmp_path, old, new, says):
    path = tmp_path / "damaged.csv"
    path.write_text(devicedata.FIXTURE.read_text().replace(old, new))
    with pytest.raises(DataError, match=says):
        load(path)


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "columns.csv"
    path.write_text("corner,temp,id,vgs\ntt,27,1e-9,0.4\n")
    with pytest.raises(DataError, match="columns"):
        load(path)


def test_unknown_corner_fails():
    with pytest.raises(DataError, match="no corner"):
        load(corner="nokit")

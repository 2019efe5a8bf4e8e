"""Tests of akis.theory against hand-worked values."""

import math

import pytest

from akis import theory as th

REL = 1e-6

# PTAT POINT
N = 1.37
TEMP = 300.15
K = 8
R1 = 2.45e6
R2 = 12.1e6
R3 = 8.7e6
VGS6 = 0.40


# LINK BUDGET

def test_wavelength():
    # 299792458 / 915e6 = 0.3276420306 m
    assert th.wavelength(915e6) == pytest.approx(0.3276420306, rel=REL)


def test_friis_range():
    # lambda / (4 pi) = 0.3276420306 / 12.56637061 = 0.02607292437
    # 1 * 1.64 * 4 * (1 - 0.01) / 10e-6 = 649440, sqrt = 805.8784027
    # r = 0.02607292437 * 805.8784027 = 21.01160664 m
    r = th.friis_range(th.wavelength(915e6), 1.0, 1.64, 4.0, 0.1, 10e-6)
    assert r == pytest.approx(21.01160664, rel=REL)


def test_friis_range_complex_s11():
    # |0.06 + 0.08j| = 0.1, same as the real case
    r = th.friis_range(th.wavelength(915e6), 1.0, 1.64, 4.0, 0.06 + 0.08j, 10e-6)
    assert r == pytest.approx(21.01160664, rel=REL)


def test_pce():
    # 3.8 uW / 10 uW = 0.38
    assert th.pce(3.8e-6, 10e-6) == pytest.approx(0.38, rel=REL)


def test_gamma_conjugate_match():
    assert th.gamma(20 - 150j, 20 + 150j) == pytest.approx(1.0, rel=1e-12)


def test_gamma_mismatch():
    # Z_C + Z_A = 60 - 50j, |.|^2 = 3600 + 2500 = 6100
    # 4 * 10 * 50 / 6100 = 2000 / 6100 = 0.3278688525
    assert th.gamma(10 - 150j, 50 + 100j) == pytest.approx(0.3278688525, rel=REL)


# REGULATOR

def test_ldo_output():
    # (1 + 1) * 0.5 = 1.0 and (1 + 2) * 0.5 = 1.5
    assert th.ldo_output(0.5, 1e6, 1e6) == pytest.approx(1.0, rel=REL)
    assert th.ldo_output(0.5, 2e6, 1e6) == pytest.approx(1.5, rel=REL)


# PTAT REFERENCE

def test_thermal_voltage():
    # 1.380649e-23 * 300.15 / 1.602176634e-19 = 0.02586492579 V
    assert th.thermal_voltage(TEMP) == pytest.approx(0.02586492579, rel=REL)


def test_ptat_current():
    # n VT = 1.37 * 0.02586492579 = 0.03543494833
    # times ln 8 = 2.079441542 gives 0.07368490358 V
    # over 2.45 MOhm gives 30.07547085 nA
    i1 = th.ptat_current(N, th.thermal_voltage(TEMP), K, R1)
    assert i1 == pytest.approx(30.07547085e-9, rel=REL)


def test_vref_matches_eq6_and_eq7():
    vt = th.thermal_voltage(TEMP)
    i1 = th.ptat_current(N, vt, K, R1)
    i2 = th.i2_from_vgs(VGS6, i1, R1, R2)
    derived = th.vref(R1, R2, R3, N, vt, K, VGS6)
    assert derived == pytest.approx(th.vref_eq6(R3, i1, i2), rel=1e-12)
    assert derived == pytest.approx(th.vref_eq7(R1, R2, R3, i1, VGS6), rel=1e-12)


def test_vref_value():
    # R3/R2 = 8.7 / 12.1 = 0.7190082645, 1 + R2/R1 = 5.938775510
    # 5.938775510 * 0.07368490358 = 0.4375981008
    # 0.7190082645 * (0.40 + 0.4375981008) = 0.6022399568 V
    vt = th.thermal_voltage(TEMP)
    assert th.vref(R1, R2, R3, N, vt, K, VGS6) == pytest.approx(0.6022399568, rel=REL)


def test_printed_eq7_minus_eq9():
    # eq. (7) with eq. (8) is 0.6022399568 V, as in test_vref_value
    # eq. (9) is 0.40 + 0.07368490358 * 12.1 / 2.45
    #   = 0.40 + 0.3639131973 = 0.7639131973 V
    # difference 0.6022399568 - 0.7639131973 = -0.1616732405 V
    vt = th.thermal_voltage(TEMP)
    i1 = th.ptat_current(N, vt, K, R1)
    difference = (th.vref_eq7(R1, R2, R3, i1, VGS6)
                  - th.vref_eq9_printed(R1, R2, N, vt, K, VGS6))
    assert difference == pytest.approx(-0.1616732405, rel=REL)


def test_eq9_agrees_with_vref_when_read_as_vgs7():
    # R3 = R2 and Vgs6 replaced by Vgs7 = Vgs6 + n VT ln k
    vt = th.thermal_voltage(TEMP)
    vgs7 = VGS6 + N * vt * math.log(K)
    printed = th.vref_eq9_printed(R1, R2, N, vt, K, vgs7)
    assert printed == pytest.approx(th.vref(R1, R2, R2, N, vt, K, VGS6), rel=1e-12)


# LIMITS

@pytest.mark.parametrize("call", [
    lambda: th.friis_range(0.33, -1.0, 1.64, 4.0, 0.1, 10e-6),
    lambda: th.friis_range(0.33, 1.0, 1.64, 4.0, 0.1, 0.0),
    lambda: th.friis_range(0.0, 1.0, 1.64, 4.0, 0.1, 10e-6),
    lambda: th.friis_range(0.33, 1.0, 0.0, 4.0, 0.1, 10e-6),
    lambda: th.friis_range(0.33, 1.0, 1.64, 4.0, 1.0000001, 10e-6),
    lambda: th.friis_range(0.33, float("nan"), 1.64, 4.0, 0.1, 10e-6),
    lambda: th.friis_range(0.33, 1.0, 1.64, 4.0, complex(float("nan"), 0), 10e-6),
    lambda: th.wavelength(0.0),
    lambda: th.pce(1e-6, 0.0),
    lambda: th.pce(-1e-9, 1e-6),
    lambda: th.gamma(-1 + 10j, 50),
    lambda: th.gamma(50, -1e-9 + 0j),
    lambda: th.gamma(10 + 5j, -10 - 5j),
    lambda: th.ldo_output(0.5, 0.0, 1e6),
    lambda: th.ldo_output(0.5, 1e6, 0.0),
    lambda: th.thermal_voltage(-0.01),
    lambda: th.ptat_current(N, 0.0259, 1, R1),
    lambda: th.ptat_current(N, 0.0259, 0.5, R1),
    lambda: th.ptat_current(N, 0.0259, K, 0.0),
    lambda: th.ptat_current(0.0, 0.0259, K, R1),
    lambda: th.ptat_current(N, -0.0259, K, R1),
    lambda: th.ptat_current(N, float("nan"), K, R1),
    lambda: th.vref(R1, R2, R3, N, 0.0259, 1, VGS6),
    lambda: th.vref(R1, 0.0, R3, N, 0.0259, K, VGS6),
    lambda: th.vref(R1, R2, R3, N, 0.0259, K, float("nan")),
    lambda: th.vref_eq9_printed(R1, R2, N, 0.0259, 0.5, VGS6),
    lambda: th.vref_eq7(R1, R2, 0.0, 30e-9, VGS6),
    lambda: th.vref_eq6(R3, 30e-9, float("nan")),
])
def test_out_of_range_raises(call):
    with pytest.raises(ValueError):
        call()


def test_error_names_argument():
    with pytest.raises(ValueError, match="k must be above 1"):
        th.ptat_current(N, 0.0259, 1, R1)
    with pytest.raises(ValueError, match="s11"):
        th.friis_range(0.33, 1.0, 1.64, 4.0, 1.0000001, 10e-6)


def test_just_inside_limits():
    assert th.ptat_current(N, 0.0259, 1.000001, R1) > 0
    assert th.friis_range(0.33, 1.0, 1.64, 4.0, 1.0, 10e-6) == 0.0
    assert th.pce(0.0, 1e-6) == 0.0

"""Equations of Regulated Voltage Supply for Passive RFID Tag, in SI units."""

import cmath
import math

SPEED_OF_LIGHT = 299792458.0      # m/s
BOLTZMANN = 1.380649e-23          # J/K
ELECTRON_CHARGE = 1.602176634e-19  # C


# ARGUMENT CHECKS

def _finite(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value}")
    return value


def _positive(name, value):
    value = _finite(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be positive, got {value}")
    return value


def _not_negative(name, value):
    value = _finite(name, value)
    if value < 0:
        raise ValueError(f"{name} must not be negative, got {value}")
    return value


def _complex(name, value):
    value = complex(value)
    if not cmath.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value}")
    return value


def _ratio(name, value):
    value = _finite(name, value)
    if value <= 1:
        raise ValueError(
            f"{name} must be above 1 so that the PTAT voltage is positive, got {value}")
    return value


# LINK BUDGET

def wavelength(frequency):
    """Free-space wavelength in m for a frequency in Hz."""
    return SPEED_OF_LIGHT / _positive("frequency", frequency)


def friis_range(wavelength, p_t, g_t, g_r, s11, p_th):
    """Largest reader to tag distance in m.

    Regulated Voltage Supply for Passive RFID Tag, section 1, eq. (1).
    Gains are linear, not in dBi. s11 may be complex and only its magnitude
    is used.
    """
    wavelength = _positive("wavelength", wavelength)
    p_t = _positive("p_t", p_t)
    g_t = _positive("g_t", g_t)
    g_r = _positive("g_r", g_r)
    p_th = _positive("p_th", p_th)
    reflection = abs(_complex("s11", s11))
    if reflection > 1:
        raise ValueError(f"s11 magnitude must be at most 1, got {reflection}")
    return wavelength / (4 * math.pi) * math.sqrt(
        p_t * g_t * g_r * (1 - reflection ** 2) / p_th)


def pce(p_dc, p_rf):
    """Power conversion efficiency as a fraction, so 0.38 means 38 %.

    Regulated Voltage Supply for Passive RFID Tag, section 1, eq. (2).
    The paper multiplies by 100 % and this function does not.
    """
    p_dc = _not_negative("p_dc", p_dc)
    p_rf = _positive("p_rf", p_rf)
    return p_dc / p_rf


def gamma(z_chip, z_antenna):
    """Power transmission coefficient from antenna to chip.

    Regulated Voltage Supply for Passive RFID Tag, section 2, eq. (4).
    It is 1 for a conjugate match.
    """
    z_chip = _complex("z_chip", z_chip)
    z_antenna = _complex("z_antenna", z_antenna)
    if z_chip.real < 0:
        raise ValueError(f"z_chip must not have a negative real part, got {z_chip}")
    if z_antenna.real < 0:
        raise ValueError(
            f"z_antenna must not have a negative real part, got {z_antenna}")
    total = abs(z_chip + z_antenna) ** 2
    if total == 0:
        raise ValueError("z_chip + z_antenna must not be zero")
    return 4 * z_chip.real * z_antenna.real / total


# REGULATOR

def ldo_output(vref, rf0, rf1):
    """Regulated output voltage.

    Regulated Voltage Supply for Passive RFID Tag, section 5, eq. (5).
    """
    vref = _positive("vref", vref)
    rf0 = _positive("rf0", rf0)
    rf1 = _positive("rf1", rf1)
    return (1 + rf0 / rf1) * vref


# PTAT REFERENCE

def thermal_voltage(temp_kelvin):
    """kT/q in V."""
    temp_kelvin = _positive("temp_kelvin", temp_kelvin)
    return BOLTZMANN * temp_kelvin / ELECTRON_CHARGE


def ptat_current(n, vt, k, r1):
    """PTAT current I1 in A.

    Regulated Voltage Supply for Passive RFID Tag, section 6, eq. (8).
    k is (W/L)6 over (W/L)7 and n the subthreshold slope factor.
    """
    n = _positive("n", n)
    vt = _positive("vt", vt)
    k = _ratio("k", k)
    r1 = _positive("r1", r1)
    return n * vt * math.log(k) / r1


def i2_from_vgs(vgs6, i1, r1, r2):
    """Current I2 in each R2 branch, (Vgs6 + R1 I1) / R2."""
    vgs6 = _finite("vgs6", vgs6)
    i1 = _positive("i1", i1)
    r1 = _positive("r1", r1)
    r2 = _positive("r2", r2)
    return (vgs6 + r1 * i1) / r2


def vref_eq6(r3, i1, i2):
    """Regulated Voltage Supply for Passive RFID Tag, section 6, eq. (6)."""
    r3 = _positive("r3", r3)
    i1 = _positive("i1", i1)
    i2 = _positive("i2", i2)
    return r3 * (i1 + i2)


def vref_eq7(r1, r2, r3, i1, vgs6):
    """Regulated Voltage Supply for Passive RFID Tag, section 6, eq. (7)."""
    r1 = _positive("r1", r1)
    r2 = _positive("r2", r2)
    r3 = _positive("r3", r3)
    i1 = _positive("i1", i1)
    vgs6 = _finite("vgs6", vgs6)
    return r3 / r2 * (r2 * i1 + r1 * i1 + vgs6)


def vref_eq9_printed(r1, r2, n, vt, k, vgs6):
    """Regulated Voltage Supply for Passive RFID Tag, section 6, eq. (9) as printed.

    The printed prefactor is R2/R2, which is 1. See vref for why this form
    is kept only for comparison.
    """
    r1 = _positive("r1", r1)
    r2 = _positive("r2", r2)
    n = _positive("n", n)
    vt = _positive("vt", vt)
    k = _ratio("k", k)
    vgs6 = _finite("vgs6", vgs6)
    return r2 / r2 * (vgs6 + n * vt * math.log(k) * r2 / r1)


def vref(r1, r2, r3, n, vt, k, vgs6):
    """Reference voltage (R3/R2) [Vgs6 + (1 + R2/R1) n VT ln k].

    The circuit is a Banba-style current-mode reference. M7 (one unit) is
    diode-connected at node A. M6 (k units) is diode-connected with R1 in
    series at node B. The amplifier holds A and B equal, so both carry I1
    and Vgs7 = Vgs6 + I1 R1. With both sources at ground this gives
    Regulated Voltage Supply for Passive RFID Tag, section 6, eq. (8).

    R2 from A, and an equal R2 from B, carries I2 = (Vgs6 + R1 I1) / R2.
    Eq. (6) then gives VREF = (R3/R2)(R2 I1 + R1 I1 + Vgs6), which is eq. (7)
    as printed. Substituting eq. (8) gives the form returned here.

    Eq. (9) as printed has R2/R2 where eq. (7) has R3/R2, and it drops the
    R1 I1 term, which is n VT ln k inside the bracket. It equals this form
    only with R3 = R2 and with Vgs6 read as the gate voltage
    Vgs7 = Vgs6 + n VT ln k. This form is used because it follows from
    eq. (6) and eq. (8) for this circuit.
    """
    r1 = _positive("r1", r1)
    r2 = _positive("r2", r2)
    r3 = _positive("r3", r3)
    n = _positive("n", n)
    vt = _positive("vt", vt)
    k = _ratio("k", k)
    vgs6 = _finite("vgs6", vgs6)
    return r3 / r2 * (vgs6 + (1 + r2 / r1) * n * vt * math.log(k))

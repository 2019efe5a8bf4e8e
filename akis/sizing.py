"""Sizing of the tag regulator's zero-TC reference from the device data."""

import argparse
import math
import sys
from dataclasses import dataclass

from akis import theory
from akis.devicedata import DataError, load
from akis.primitives import RARRAY_SPACE
from akis.tech import RPPD_GROW, RPPD_HEADS, RPPD_SHEET, RPPD_TC1, RPPD_TC2, RULES

RPPD_WIDTH = RULES["Rppd.a"] * 1e-6   # every reference resistor at the least body width

TEMPS = (-30.0, -10.0, 10.0, 27.0, 40.0, 50.0)
NOMINAL = 27.0


class SizingError(Exception):
    pass


@dataclass
class Targets:
    vref: float = 0.6       # V at the zero-TC point
    i1: float = 30e-9       # A, PTAT current in each core branch at 27 C
    k: int = 8              # units of M6 against one of M7
    tail: float = 0.1       # amplifier tail against M7, by size
    startup: float = 0.3e-9 # A, start-up sense branch once started, as measured

    def check(self):
        if not 0.2 <= self.vref <= 1.0:
            raise SizingError(f"vref {self.vref} V is outside 0.2 to 1.0 V")
        if not 1e-9 <= self.i1 <= 500e-9:
            raise SizingError(f"i1 {self.i1} A is outside 1 nA to 500 nA")
        if int(self.k) != self.k or self.k < 2:
            raise SizingError(f"k {self.k} must be a whole number of units, at least 2")


@dataclass
class Sizing:
    k: int
    r1: float
    r2: float
    r3: float
    i1: float
    i2: float
    n: float
    vgs6: float
    vref: float
    box_tc: float
    vref_by_temp: dict
    total: float

    def length(self, resistance):
        return resistor_length(resistance)

    def squares(self, resistance):
        return self.length(resistance) / (RPPD_WIDTH + RPPD_GROW)

    def area(self, resistance):
        return self.length(resistance) * (RPPD_WIDTH + RARRAY_SPACE * 1e-6) * 1e12


# RESISTORS

def resistor_length(resistance, width=RPPD_WIDTH):
    """Body length of a straight rppd of this value, from the kit model's formula."""
    if not resistance > RPPD_HEADS / width:
        raise SizingError(f"resistance {resistance} ohm is not above the heads' {RPPD_HEADS / width:.0f} ohm")
    return (resistance - RPPD_HEADS / width) * (width + RPPD_GROW) / RPPD_SHEET


def drift(temp):
    step = temp - NOMINAL
    return 1 + RPPD_TC1 * step + RPPD_TC2 * step * step


# CORE EQUATIONS

def core_current(data, r1, k, temp):
    """I1 where R1 I1 equals the Vgs difference of one unit at I1 and of k units at I1."""
    resistance = r1 * drift(temp)
    low, high = 1.01e-9 * k, 499e-9
    if resistance * low > data.vgs(low, temp) - data.vgs(low / k, temp):
        raise SizingError(f"R1 = {r1:.4g} ohm leaves no PTAT current at {temp} C")
    for _ in range(80):
        middle = math.sqrt(low * high)
        excess = data.vgs(middle, temp) - data.vgs(middle / k, temp) - resistance * middle
        low, high = (middle, high) if excess > 0 else (low, middle)
    return math.sqrt(low * high)


def bracket(data, r1, x, k, temp):
    """Vgs6 + (1 + R2/R1) R1 I1, the voltage that R3/R2 scales into VREF."""
    i1 = core_current(data, r1, k, temp)
    return data.vgs(i1 / k, temp) + (1 + x) * r1 * drift(temp) * i1


def box(values):
    values = list(values)
    mean = sum(values) / len(values)
    return (max(values) - min(values)) / mean / (TEMPS[-1] - TEMPS[0]) * 1e6


def size(data, targets=None):
    targets = targets or Targets()
    targets.check()
    k = int(targets.k)
    vt = theory.thermal_voltage(NOMINAL + 273.15)

    # R1 from the PTAT current
    delta = data.vgs(targets.i1, NOMINAL) - data.vgs(targets.i1 / k, NOMINAL)
    r1 = delta / targets.i1
    n = delta / (vt * math.log(k))

    # R2/R1 for the least box TC, golden section
    def cost(x):
        return box(bracket(data, r1, x, k, temp) for temp in TEMPS)

    low, high = 0.5, 40.0
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - golden * (high - low), low + golden * (high - low)
        low, high = (low, right) if cost(left) < cost(right) else (left, high)
    x = (low + high) / 2
    if x < 0.6 or x > 39:
        raise SizingError(f"no zero-TC point for R2/R1 between 0.5 and 40 (found {x:.3g})")
    r2 = x * r1

    # R3 for VREF at 27 C, then eq. (9) as derived
    vgs6 = data.vgs(targets.i1 / k, NOMINAL)
    r3 = targets.vref * r2 / bracket(data, r1, x, k, NOMINAL)
    vref = theory.vref(r1, r2, r3, n, vt, k, vgs6)
    i2 = theory.i2_from_vgs(vgs6, targets.i1, r1, r2)
    by_temp = {temp: r3 / r2 * bracket(data, r1, x, k, temp) for temp in TEMPS}
    total = 3 * (targets.i1 + i2) + targets.tail * targets.i1 + targets.startup
    return Sizing(k, r1, r2, r3, targets.i1, i2, n, vgs6, vref, cost(x), by_temp, total)


# REPORT

def report(result):
    rows = [("R1", result.r1), ("R2 (each of two)", result.r2), ("R3", result.r3)]
    lines = ["| resistor | value | body length | squares | area |", "|---|---|---|---|---|"]
    area = 0.0
    for name, value in rows:
        count = 2 if name.startswith("R2") else 1
        area += count * result.area(value)
        lines.append(f"| {name} | {value / 1e6:.3f} Mohm | {result.length(value) * 1e6:.1f} um "
                     f"| {result.squares(value):.0f} | {result.area(value):.0f} um2 |")
    lines.append(f"| all four | | | | {area:.0f} um2 |")
    lines += ["", "| figure | value |", "|---|---|",
              f"| k | {result.k} |", f"| n | {result.n:.3f} |",
              f"| I1 | {result.i1 * 1e9:.1f} nA |", f"| I2 | {result.i2 * 1e9:.1f} nA |",
              f"| Vgs6 | {result.vgs6:.4f} V |", f"| VREF, eq. (9) as derived | {result.vref:.4f} V |",
              f"| box TC, -30 to 50 C | {result.box_tc:.1f} ppm/C |",
              f"| reference current | {result.total * 1e9:.0f} nA |"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m akis.sizing")
    parser.add_argument("--vref", type=float, default=Targets.vref)
    parser.add_argument("--i1", type=float, default=Targets.i1)
    parser.add_argument("--k", type=float, default=Targets.k)
    parser.add_argument("--data", default=None)
    args = parser.parse_args(argv)
    try:
        data = load(args.data) if args.data else load()
        print(report(size(data, Targets(vref=args.vref, i1=args.i1, k=args.k))))
    except (DataError, SizingError, ValueError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

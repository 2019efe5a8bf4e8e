"""Loop gain and phase margin from a loop probe, and the operating point that the probe needs.

The loop is broken at one point between the return side Y (the divider tap FB) and the forward
side X (the amplifier's input). A voltage source VLP in series (plus at X) and a current source
ILP into X make two injections, one a run:

- voltage injection (VLP ac 1): Tv = -V(Y) / V(X);
- current injection (ILP ac 1 into X): the current I(VLP) flows from X through VLP into the
  return side, the rest into the forward side, and Ti = I(VLP) / (1 - I(VLP)).

Middlebrook's double injection combines them: T = (Tv Ti - 1) / (Tv + Ti + 2). At a break into a
gate, where the forward side draws almost no current, Ti is large and T comes close to Tv, the
single voltage injection, which is the second method that the bench compares once.
"""

import math
import re

import numpy as np

from akis import wrdata


class LoopError(ValueError):
    """A probe result that cannot give a figure."""


# OPERATING POINT


def header_names(lines, kind):
    """The vector count and names of a raw file's header lines."""
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:")
    except (StopIteration, ValueError, IndexError):
        raise LoopError(f"not an ngspice {kind} raw file") from None
    names = []
    for line in lines[start + 1:start + 1 + count]:
        words = line.split()
        if len(words) < 3:
            raise LoopError(f"cannot read variable line: {line!r}")
        names.append(words[1])
    if len(names) != count:
        raise LoopError(f"the header names {len(names)} of {count} vectors")
    return count, names


def final_values(raw_text):
    """Values at the last point of an ngspice ASCII raw file, by vector name."""
    lines = raw_text.splitlines()
    if "Values:" not in lines:
        raise LoopError("not an ngspice ASCII raw file")
    count, names = header_names(lines, "ASCII")
    values_at = lines.index("Values:")
    numbers = []
    for line in lines[values_at + 1:]:
        words = line.split()
        if not words:
            continue
        try:
            numbers.append(float(words[-1]))
        except ValueError:
            raise LoopError(f"cannot read value line: {line!r}") from None
    if not numbers or len(numbers) % count:
        raise LoopError(f"{len(numbers)} values do not make whole points of {count} vectors")
    last = numbers[-count:]
    return dict(zip(names, last))


BINARY = b"Binary:\n"


def final_values_binary(data):
    """Values at the last point of an ngspice binary raw file of real vectors (set filetype=binary;
    each point is one little-endian double per vector), by vector name."""
    at = data.find(BINARY)
    if at < 0:
        raise LoopError("not an ngspice binary raw file")
    try:
        lines = data[:at].decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise LoopError("the binary raw file's header is not text") from None
    if "Flags: real" not in [line.strip() for line in lines]:
        raise LoopError("the binary raw file does not hold real vectors")
    count, names = header_names(lines, "binary")
    body = data[at + len(BINARY):]
    if not body or len(body) % (8 * count):
        raise LoopError(f"{len(body)} bytes do not make whole points of {count} vectors")
    last = np.frombuffer(body[-8 * count:], dtype="<f8")
    return dict(zip(names, (float(value) for value in last)))


NODE = re.compile(r"v\(([^()#]+)\)")


def nodesets(values):
    """.nodeset lines for every circuit node (device-internal nodes left out)."""
    lines = []
    for name, value in values.items():
        match = NODE.fullmatch(name)
        if match and not match.group(1).startswith("n."):
            if not math.isfinite(value):
                raise LoopError(f"{name} is {value}")
            lines.append(f".nodeset v({match.group(1)})={value:.9g}")
    if not lines:
        raise LoopError("no node voltages in the operating point")
    return lines


# LOOP GAIN


def read_columns(text, columns):
    """Rows of an ngspice wrdata file of complex vectors: frequency, then re and im of each."""
    data = wrdata.read(text, columns, 3, LoopError, "frequencies", "frequency")
    freq = data[:, 0]
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise LoopError("frequencies must rise from above zero")
    vectors = [data[:, 3 * column + 1] + 1j * data[:, 3 * column + 2] for column in range(columns)]
    return freq, vectors


def voltage_gain(v_return, v_forward):
    """Tv of the voltage injection."""
    if np.any(v_forward == 0):
        raise LoopError("no signal at the forward side")
    return -v_return / v_forward


def current_gain(i_probe):
    """Ti of the current injection: I(VLP) is the part of the unit current that returns."""
    if np.any(i_probe == 1):
        raise LoopError("all of the injected current went to the return side")
    return i_probe / (1 - i_probe)


def middlebrook(tv, ti):
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise LoopError("Tv + Ti + 2 is zero")
    return (tv * ti - 1) / denominator


def phase_margin(freq, gain):
    """Crossover frequency (Hz) and phase margin (deg) of a loop gain T over frequency.

    T must be above 1 at the lowest frequency and below 1 at the highest. The phase is unwrapped
    from the lowest frequency, where a negative feedback loop has T near its positive DC value
    (a phase near 0). At each crossing of |T| = 1 the margin is 180 deg plus the phase there,
    taken into (-180, 180] deg: where the phase turns fast between two points of the sweep (the
    current buffer's loop at 50 uA did so in earlier sizings), the unwrapping can count a turn
    too far, and the margin is the distance from -180 deg either way. Where |T| stays near
    1 over a band and crosses it several times (the current buffer's plateau at no load), the
    least margin of all the crossings is the loop's, and its crossing is the crossover.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.shape != gain.shape or len(freq) < 2:
        raise LoopError("frequency and gain must be equal vectors of two or more points")
    if not np.all(np.isfinite(gain)):
        raise LoopError("the loop gain holds a value that is not finite")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise LoopError(f"|T| is {magnitude[0]:.3g} at the lowest frequency, not above 1")
    if np.cos(np.angle(gain[0])) <= 0:
        raise LoopError("T is not positive at the lowest frequency: the loop is not negative feedback")
    if magnitude[-1] >= 1:
        raise LoopError("|T| does not fall below 1 within the sweep")
    above = magnitude > 1
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    found = []
    for k in crossings:
        share = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
        crossover = math.exp(math.log(freq[k]) + share * (math.log(freq[k + 1]) - math.log(freq[k])))
        margin = 180 + phase[k] + share * (phase[k + 1] - phase[k])
        margin = (margin + 180) % 360 - 180
        found.append((180.0 if margin == -180 else margin, crossover))
    margin, crossover = min(found)
    return crossover, margin

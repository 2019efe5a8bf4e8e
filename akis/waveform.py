"""Figures from ngspice transient waveforms: settling time, extremes while a flag is high, values at edges.

Every function refuses a waveform from which its figure cannot be taken (a signal that never
settles, a flag that never rises) with WaveError, so that a bench run gives no figure rather than
a wrong one.
"""

import numpy as np

from akis import wrdata


class WaveError(ValueError):
    """A waveform that cannot give the figure asked for."""


def read(text, count):
    """Time and `count` vectors from an ngspice wrdata file of real vectors (time, value pairs)."""
    data = wrdata.read(text, count, 2, WaveError, "time points", "time")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveError("time runs backwards")
    if not np.all(np.isfinite(data)):
        raise WaveError("a value is not finite")
    return time, [data[:, 2 * column + 1] for column in range(count)]


def average(time, value, start, end):
    """Time average of value over [start, end]."""
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise WaveError(f"fewer than two points between {start:g} and {end:g} s")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def settle_time(time, value, final, band, start=0.0):
    """Time from start until value stays within band (a fraction) of final.

    The last sample must be inside the band, or the signal never settled within the run.
    """
    if final == 0:
        raise WaveError("the final value is zero, so a relative band means nothing")
    outside = np.abs(value - final) > band * abs(final)
    if outside[-1]:
        raise WaveError("the signal is outside its band at the end of the run")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return max(0.0, float(time[last + 1]) - start)


def high(flag, reference, fraction=0.5, floor=0.5):
    """Where a logic output is high: above fraction of its supply and above floor volts.

    The floor is about the threshold of an hv nmos at the fast corner: below it no gate that
    the output drives can switch, however low the supply still is while VRAW rises.
    """
    return (flag > fraction * reference) & (flag > floor)


def extremes_while(value, mask):
    """Least and greatest value where mask is true; the mask must be true somewhere."""
    if not mask.any():
        raise WaveError("the flag never rises")
    chosen = value[mask]
    return float(chosen.min()), float(chosen.max())


def at_rises(value, mask):
    """Value at each sample where mask turns true (the first sample of a high stretch)."""
    rises = np.nonzero(mask[1:] & ~mask[:-1])[0] + 1
    if mask[0]:
        rises = np.concatenate([[0], rises])
    if len(rises) == 0:
        raise WaveError("the flag never rises")
    return value[rises]


def falls(mask):
    """How many times a flag goes from true to false; a flag that ends low after being high has
    fallen once. The flag must be a 1-D array of truth values with at least one sample."""
    mask = np.asarray(mask)
    if mask.ndim != 1 or mask.size == 0 or mask.dtype != bool:
        raise WaveError("falls needs a non-empty 1-D array of truth values")
    return int(np.count_nonzero(mask[:-1] & ~mask[1:]))


def departure(time, value, before, start):
    """Largest |value - before| from start to the end of the run."""
    after = time >= start
    if not after.any():
        raise WaveError(f"no point after {start:g} s")
    return float(np.max(np.abs(value[after] - before)))

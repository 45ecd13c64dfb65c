"""Eye-centre figures of a simulated current: amplitude, mean, eye height, bit errors and data-dependent jitter."""

import dataclasses

import numpy as np


@dataclasses.dataclass
class Eye:
    delay: float        # from each bit's start at the source to the sampling point, s
    one: float          # mean level of ones at the eye centre
    zero: float         # mean level of zeros at the eye centre
    height: float       # smallest one minus largest zero
    errors: int         # bits on the wrong side of the mid level

    @property
    def amplitude(self):
        return self.one - self.zero

    @property
    def mean(self):
        return (self.one + self.zero) / 2


def _checked(time, value):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise ValueError("a waveform needs time and value arrays of one length, at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("the waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise ValueError("the waveform's time does not rise")
    return time, value


def eye_centre(time, value, bits, period, start, skip=8, latest=1e-9, steps=64):
    """The sampling delay, common to every bit, at which the vertical eye is largest.

    Bit k leaves the source at start + k * period. Delays from 0 to `latest` are tried in steps of period / steps,
    which also finds how many whole bits the channel takes. Bits before `skip` are not judged.
    """
    time, value = _checked(time, value)
    bits = np.asarray(bits, int)
    if skip >= len(bits) or not set(np.unique(bits[skip:])) == {0, 1}:
        raise ValueError("the judged bits need both ones and zeros")
    if start + len(bits) * period + latest > time[-1] or start < time[0]:
        raise ValueError("the run does not cover the pattern and the latest delay")
    index = np.arange(skip, len(bits))
    ones, zeros = bits[skip:] == 1, bits[skip:] == 0
    best = None
    for delay in np.arange(0.0, latest + period / steps / 2, period / steps):
        sampled = np.interp(start + index * period + delay, time, value)
        height = sampled[ones].min() - sampled[zeros].max()
        if best is None or height > best[1]:
            best = delay, height, sampled
    delay, height, sampled = best
    one, zero = sampled[ones].mean(), sampled[zeros].mean()
    middle = (one + zero) / 2
    errors = int(np.sum(sampled[ones] <= middle) + np.sum(sampled[zeros] >= middle))
    return Eye(float(delay), float(one), float(zero), float(height), errors)


def crossings(time, value, level, after=None):
    """Times at which the waveform passes `level`, by linear interpolation."""
    time, value = _checked(time, value)
    above = value > level
    found = np.nonzero(above[1:] != above[:-1])[0]
    times = time[found] + (level - value[found]) * (time[found + 1] - time[found]) / (value[found + 1] - value[found])
    return times if after is None else times[times >= after]


def jitter(time, value, eye, bits, period, start, skip=8):
    """Peak-to-peak spread of the mid-level crossings about the bit grid, from bit `skip` on (s)."""
    time, value = _checked(time, value)
    # crossings sit half a bit from the eye centre, so the grid is taken from there and wrapped to +-period/2
    edge = start + eye.delay - period / 2
    found = crossings(time, value, eye.mean, after=edge + skip * period)
    found = found[found <= edge + len(bits) * period]
    if len(found) < 2:
        raise ValueError("fewer than two crossings of the mid level: the eye is closed or the data stuck")
    phase = (found - edge) % period
    phase = np.where(phase >= period / 2, phase - period, phase)
    return float(phase.max() - phase.min())

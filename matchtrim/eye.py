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


def _sampled(time, value, bits, period, start, skip, delay):
    return np.interp(start + np.arange(skip, len(bits)) * period + delay, time, value)


def eye_centre(time, value, bits, period, start, skip=8, latest=1e-9, steps=64, passes=20):
    """The sampling delay, common to every bit, midway between the mean rising and the mean falling mid-level crossing.

    Bit k leaves the source at start + k * period, and bits before `skip` are not judged. The largest eye over delays
    from 0 to `latest`, in steps of period / steps, gives the first phase. Then the mid level at the phase gives the
    crossings, whose mean rising and mean falling phases give a new phase half a bit from their midpoint, until the
    delay stops moving. The whole bits of latency are those that give the largest eye at the first new phase.
    """
    time, value = _checked(time, value)
    bits = np.asarray(bits, int)
    if skip >= len(bits) or not set(np.unique(bits[skip:])) == {0, 1}:
        raise ValueError("the judged bits need both ones and zeros")
    if start + len(bits) * period + latest > time[-1] or start < time[0]:
        raise ValueError("the run does not cover the pattern and the latest delay")
    ones, zeros = bits[skip:] == 1, bits[skip:] == 0

    def height(delay):
        sampled = _sampled(time, value, bits, period, start, skip, delay)
        return sampled[ones].min() - sampled[zeros].max()

    def largest(delays):
        return float(delays[np.argmax([height(delay) for delay in delays])])

    delay = largest(np.arange(0.0, latest + period / steps / 2, period / steps))
    for count in range(passes):
        sampled = _sampled(time, value, bits, period, start, skip, delay)
        middle = (sampled[ones].mean() + sampled[zeros].mean()) / 2

        # crossings between the first and the last judged sample, as angles on the bit period
        first = start + skip * period + delay
        found, rising = _crossings(time, value, middle)
        inside = (found >= first) & (found <= first + (len(bits) - 1 - skip) * period)
        found, rising = found[inside], rising[inside]
        if not rising.any() or rising.all():
            raise ValueError("the judged bits need both rising and falling crossings of the mid level")
        turn = np.exp(2j * np.pi * ((found - start) % period) / period)
        # the mean rising and mean falling crossings lie close together, so their midpoint is on the short arc
        crossing = turn[rising].mean() / abs(turn[rising].mean()) + turn[~rising].mean() / abs(turn[~rising].mean())
        if abs(crossing) < 1e-9:
            raise ValueError("the rising and falling crossings lie half a bit apart: the eye is closed")
        phase = (np.angle(crossing) / (2 * np.pi) * period + period / 2) % period

        # whole bits of latency: the largest eye on the first pass, then the delay nearest the last one
        delays = phase + period * np.arange(int((latest - phase) // period) + 1) if phase <= latest else np.array([])
        if not len(delays):
            raise ValueError("the eye centre lies beyond the latest delay")
        moved = largest(delays) if count == 0 else float(delays[np.argmin(abs(delays - delay))])
        still = abs(moved - delay) < period * 1e-4
        delay = moved
        if still:
            break
    else:
        raise ValueError(f"the eye centre still moves after {passes} passes")

    sampled = _sampled(time, value, bits, period, start, skip, delay)
    one, zero = sampled[ones].mean(), sampled[zeros].mean()
    middle = (one + zero) / 2
    errors = int(np.sum(sampled[ones] <= middle) + np.sum(sampled[zeros] >= middle))
    return Eye(delay, float(one), float(zero), float(height(delay)), errors)


def _crossings(time, value, level):
    above = value > level
    found = np.nonzero(above[1:] != above[:-1])[0]
    times = time[found] + (level - value[found]) * (time[found + 1] - time[found]) / (value[found + 1] - value[found])
    return times, value[found + 1] > value[found]


def crossings(time, value, level, after=None):
    """Times at which the waveform passes `level`, by linear interpolation."""
    time, value = _checked(time, value)
    times, _ = _crossings(time, value, level)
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

"""Settled figures of a simulated current: the levels of long runs, the DAC step and how far a DAC output moves."""

import dataclasses

import numpy as np

from . import eye


@dataclasses.dataclass
class Settled:
    one: float          # mean level of settled ones at the eye centre
    zero: float         # mean level of settled zeros at the eye centre
    one_samples: int
    zero_samples: int

    @property
    def amplitude(self):
        return self.one - self.zero


def positions(bits):
    """Place of each bit in its run of equal bits, 1 for the first bit of a run."""
    place = np.ones(len(bits), int)
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            place[index] = place[index - 1] + 1
    return place


def settled(time, value, bits, period, start, delay, skip=8, run=5):
    """Mean levels at the eye centre of the bits that are the run-th or later of their run.

    Bit k leaves the source at start + k * period and is sampled `delay` later, the delay of an eye.Eye.
    Runs are counted from the first bit of the pattern, and bits before `skip` are not judged.
    """
    time, value = eye._checked(time, value)
    bits = np.asarray(bits)
    if bits.ndim != 1 or not len(bits) or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("the bits must be a sequence of ones and zeros")
    if not (np.isfinite(period) and period > 0 and np.isfinite(start) and np.isfinite(delay)):
        raise ValueError("period, start and delay must be finite, and the period positive")
    if run < 1 or skip < 0:
        raise ValueError("a run is one bit or longer, and skip is not negative")
    index = np.arange(skip, len(bits))
    sampling = start + index * period + delay
    if len(index) and (sampling[0] < time[0] or sampling[-1] > time[-1]):
        raise ValueError("the run does not cover the pattern at this delay")

    # settled bits only
    late = positions(bits)[skip:] >= run
    ones, zeros = late & (bits[skip:] == 1), late & (bits[skip:] == 0)
    if not ones.any() or not zeros.any():
        raise ValueError(f"the judged bits need ones and zeros that are bit {run} or later of their run")
    sampled = np.interp(sampling, time, value)
    return Settled(float(sampled[ones].mean()), float(sampled[zeros].mean()), int(ones.sum()), int(zeros.sum()))


def step_per_code(values_by_code):
    """Least-squares slope of amplitude against code, in amperes a code."""
    if len(values_by_code) < 2:
        raise ValueError("a step needs amplitudes at two or more codes")
    codes = np.array(list(values_by_code), float)
    values = np.array(list(values_by_code.values()), float)
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(values))):
        raise ValueError("the amplitudes hold a value that is not a number")
    offsets = codes - codes.mean()
    return float(np.sum(offsets * (values - values.mean())) / np.sum(offsets ** 2))


def share_pct(eye_amplitude, settled_amplitude):
    """Eye-centre amplitude against the settled one, signed, in percent of the settled amplitude."""
    if not (np.isfinite(eye_amplitude) and np.isfinite(settled_amplitude)) or settled_amplitude <= 0:
        raise ValueError("a share is taken against a positive, finite settled amplitude")
    return float(100 * (eye_amplitude - settled_amplitude) / settled_amplitude)


def movement_pct(samples, nominal):
    """How far an output moves with the data: 100 (max - min) / nominal."""
    samples = np.asarray(samples, float)
    if not samples.size or not np.all(np.isfinite(samples)):
        raise ValueError("a movement needs one or more finite samples")
    if not np.isfinite(nominal) or nominal <= 0:
        raise ValueError("a movement is taken against a positive, finite nominal")
    return float(100 * (samples.max() - samples.min()) / nominal)

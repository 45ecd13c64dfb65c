"""Fits of the behavioural model's parameters to block simulations."""

import math

import numpy as np


def _checked(*arrays, names=("time", "value")):
    arrays = [np.asarray(array, float) for array in arrays]
    length = len(arrays[0])
    for name, array in zip(names, arrays):
        if array.ndim != 1 or len(array) != length:
            raise ValueError(f"{name} must be one array of the same length as the others")
        if not np.all(np.isfinite(array)):
            raise ValueError(f"{name} holds a value that is not a number")
    if length < 4:
        raise ValueError("a fit needs at least four points")
    return arrays


def _rising(time):
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not rise")


def filtered(time, value, tau, order=1):
    """value through `order` equal first-order poles of time constant tau, exact for linear segments."""
    time, value = _checked(time, value)
    _rising(time)
    if tau <= 0 or order < 1:
        raise ValueError("a pole needs a positive time constant and an order of one or more")
    for _ in range(order):
        output = np.empty_like(value)
        output[0] = value[0]
        steps = np.diff(time)
        decay = np.exp(-steps / tau)
        slope = np.diff(value) / steps
        for index in range(1, len(value)):
            lag = slope[index - 1] * tau
            output[index] = value[index] - lag + (output[index - 1] - value[index - 1] + lag) * decay[index - 1]
        value = output
    return value


def _golden(error, low, high, count=30):
    """Least of a one-humped error between low and high, on a log scale."""
    ratio = (math.sqrt(5) - 1) / 2
    a, b = math.log(low), math.log(high)
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    fc, fd = error(math.exp(c)), error(math.exp(d))
    for _ in range(count):
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - ratio * (b - a)
            fc = error(math.exp(c))
        else:
            a, c, fc = c, d, fd
            d = a + ratio * (b - a)
            fd = error(math.exp(d))
    return math.exp((a + b) / 2)


def time_constant(time, drive, response, order=1, low=1e-12, high=500e-12):
    """Time constant of `order` equal poles that takes drive to response with the least squared error."""
    time, drive, response = _checked(time, drive, response, names=("time", "drive", "response"))
    if np.ptp(drive) <= 0:
        raise ValueError("a step fit needs a drive that moves")
    return chain_time_constant(time, response, lambda tau: filtered(time, drive, tau, order), low, high)


def chain_time_constant(time, response, chain, low=1e-12, high=500e-12):
    """Time constant that makes chain(tau), a waveform on time, nearest to response in the least-squares sense."""
    time, response = _checked(time, response, names=("time", "response"))
    _rising(time)
    if np.ptp(response) <= 0:
        raise ValueError("a step fit needs a response that moves")
    error = lambda tau: float(np.sum((chain(tau) - response) ** 2))

    # coarse grid first, so that the golden search starts inside the right hump
    grid = np.geomspace(low, high, 25)
    errors = [error(tau) for tau in grid]
    best = int(np.argmin(errors))
    if best in (0, len(grid) - 1):
        raise ValueError(f"the time constant lies at the end of the range {low:.3g} to {high:.3g} s")
    return _golden(error, grid[best - 1], grid[best + 1])


def limiter(drive, response):
    """(amplitude, gain) of amplitude * tanh(gain * drive / amplitude) fitted to a DC transfer curve.

    The gain carries the sign of the curve's slope.
    """
    drive, response = _checked(drive, response, names=("drive", "response"))
    if np.ptp(drive) <= 0:
        raise ValueError("a transfer curve needs a drive that moves")
    peak = float(np.max(np.abs(response)))
    if peak <= 0:
        raise ValueError("the transfer curve's response stays at zero")

    def solve(amplitude):
        # with the amplitude known, the gain is linear in atanh of the normalised response
        straightened = amplitude * np.arctanh(np.clip(response / amplitude, -0.999999, 0.999999))
        weight = 1 - (response / amplitude) ** 2
        gain = float(np.sum(weight * straightened * drive) / np.sum(weight * drive ** 2))
        fitted = amplitude * np.tanh(gain * drive / amplitude)
        return float(np.sum((fitted - response) ** 2)), gain

    amplitude = _golden(lambda value: solve(value)[0], peak * 1.0001, peak * 4)
    return amplitude, solve(amplitude)[1]


def steering(gate, current):
    """(centre, swing, voltage) of centre + swing * tanh(gate / voltage) fitted to the out current."""
    gate, current = _checked(gate, current, names=("gate", "current"))
    if np.ptp(gate) <= 0:
        raise ValueError("a steering curve needs a gate difference that moves")

    def solve(voltage):
        basis = np.column_stack([np.ones_like(gate), np.tanh(gate / voltage)])
        coefficients, *_ = np.linalg.lstsq(basis, current, rcond=None)
        return float(np.sum((basis @ coefficients - current) ** 2)), coefficients

    span = float(np.max(np.abs(gate)))
    voltage = _golden(lambda value: solve(value)[0], span / 100, span * 10)
    centre, swing = solve(voltage)[1]
    if swing <= 0:
        raise ValueError("the out current falls as the gate difference rises: the gate's sign is swapped")
    return float(centre), float(swing), voltage


def bit_weights(currents):
    """(base, [weight of bit 0 to 5]) from the output currents with no bit and with each bit alone.

    currents maps "none" and 0 to 5 to amperes.
    """
    missing = [key for key in ["none", *range(6)] if key not in currents]
    if missing:
        raise ValueError(f"no current for the states {missing}")
    values = {key: float(currents[key]) for key in ["none", *range(6)]}
    if not all(math.isfinite(value) for value in values.values()):
        raise ValueError("a DAC current is not a number")
    base = values["none"]
    weights = [values[bit] - base for bit in range(6)]
    if any(weight <= 0 for weight in weights):
        raise ValueError(f"a bit that does not add current: weights {weights}")
    return base, weights


def dac(currents):
    """(base, unit, droop, power, [weight of bit 0 to 5]) of base + unit * w / (1 + droop * w ** power), w the sum of
    the weights of the bits set, from the currents with no bit and with each bit alone.

    The compression is fitted with binary weights, then each bit's weight is the one that gives its own current.
    """
    base, alone = bit_weights(currents)
    alone = np.array(alone)
    binary = 2.0 ** np.arange(6)
    best = None
    for power in np.linspace(0.05, 2.0, 196):
        # alone * (1 + droop * binary ** power) = unit * binary, in relative terms
        basis = np.column_stack([binary, -alone * binary ** power]) / alone[:, None]
        (unit, droop), *_ = np.linalg.lstsq(basis, np.ones(6), rcond=None)
        if unit <= 0 or 1 + droop * 63.0 ** power <= 0 or 1 + droop * binary.min() ** power <= 0:
            continue
        error = float(np.max(np.abs(unit * binary / (1 + droop * binary ** power) / alone - 1)))
        if best is None or error < best[0]:
            best = error, float(unit), float(droop), float(power)
    if best is None:
        raise ValueError("no compression curve fits the bits alone")
    _, unit, droop, power = best
    curve = lambda weight: unit * weight / (1 + droop * weight ** power)
    if np.any(np.diff(curve(np.linspace(0, 80, 801))) <= 0):
        raise ValueError("the fitted DAC curve does not rise over the code range")
    weights = []
    for current in alone:
        low, high = 0.0, 80.0
        if curve(high) < current:
            raise ValueError(f"a bit's current {current:.3g} A lies beyond the fitted curve")
        for _ in range(60):
            middle = (low + high) / 2
            low, high = (middle, high) if curve(middle) < current else (low, middle)
        weights.append((low + high) / 2)
    return base, unit, droop, power, weights


def dac_current(base, unit, droop, power, weights, code):
    total = sum(weight for bit, weight in enumerate(weights) if (code >> bit) & 1)
    return base + unit * total / (1 + droop * total ** power)


def capacitance(frequency, admittance):
    """Capacitance of an AC admittance, imaginary part over angular frequency."""
    if frequency <= 0 or not math.isfinite(admittance.imag):
        raise ValueError("a capacitance needs a positive frequency and a finite admittance")
    value = admittance.imag / (2 * math.pi * frequency)
    if value <= 0:
        raise ValueError(f"the node is not capacitive: {value:.3g} F")
    return value


def compliance(voltage, current):
    """(knee, softness) of current = full / (1 + exp((voltage - knee) / softness)), full the current at the lowest voltage."""
    voltage, current = _checked(voltage, current, names=("voltage", "current"))
    order = np.argsort(voltage)
    voltage, current = voltage[order], current[order]
    full = current[0]
    if full <= 0:
        raise ValueError("no out current at the bottom of the sweep")
    share = current / full
    if share.min() > 0.5:
        raise ValueError("the sweep does not reach the compliance knee (the current never halves)")

    # the top of the curve matters, where the current first gives way
    used = share > 0.5
    knee_start = float(np.interp(0.5, share[::-1], voltage[::-1]))

    def error_at(softness):
        def knee_error(knee):
            return float(np.sum((1 / (1 + np.exp((voltage[used] - knee) / softness)) - share[used]) ** 2))
        knee = _linear_search(knee_error, knee_start - 0.3, knee_start + 0.3)
        return knee_error(knee), knee

    softness = _golden(lambda value: error_at(value)[0], 2e-3, 0.5)
    return error_at(softness)[1], softness


def _linear_search(error, low, high, count=40):
    ratio = (math.sqrt(5) - 1) / 2
    a, b = low, high
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    fc, fd = error(c), error(d)
    for _ in range(count):
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - ratio * (b - a)
            fc = error(c)
        else:
            a, c, fc = c, d, fd
            d = a + ratio * (b - a)
            fd = error(d)
    return (a + b) / 2


def out_stage(time, steered, forward, out_voltage, pin_current, out_capacitance, tau_low=1e-12, tau_high=300e-12):
    """(path tau, forward capacitance) of the out pin's current, the out node's capacitance known.

    pin = steered through one pole of tau + c_forward * d(forward)/dt - c_out * d(out)/dt, with steered the DC
    current that the gate difference gives (A), forward the half gate difference (V) and out the out voltage (V).
    """
    time, steered, forward, out_voltage, pin_current = _checked(
        time, steered, forward, out_voltage, pin_current, names=("time", "steered", "forward", "out voltage", "pin current"))
    _rising(time)
    slope_forward = np.gradient(forward, time)
    slope_out = np.gradient(out_voltage, time)

    def solve(tau):
        rest = pin_current - filtered(time, steered, tau) + out_capacitance * slope_out
        forward_c = float(np.dot(slope_forward, rest) / np.dot(slope_forward, slope_forward))
        return float(np.sum((forward_c * slope_forward - rest) ** 2)), forward_c

    grid = np.geomspace(tau_low, tau_high, 25)
    errors = [solve(tau)[0] for tau in grid]
    best = int(np.argmin(errors))
    if best in (0, len(grid) - 1):
        raise ValueError(f"the path's time constant lies at the end of the range {tau_low:.3g} to {tau_high:.3g} s")
    tau = _golden(lambda value: solve(value)[0], grid[best - 1], grid[best + 1])
    return tau, solve(tau)[1]

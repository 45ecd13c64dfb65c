"""Bit patterns and the piecewise-linear sources that carry them."""

# trim pattern: runs of one to five bits, 16 ones and 16 zeros so the board capacitors see no mean shift
TRIM_PATTERN = [1, 0, 1, 1, 0, 0, 1, 1, 1, 0, 0, 0, 1, 1, 1, 1, 0, 0, 0, 0, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 1, 0]


def prbs(order=7, length=None, seed=0x7F):
    """Bits of a maximal-length sequence, x^7 + x^6 + 1 for order 7 and x^15 + x^14 + 1 for order 15."""
    taps = {7: (7, 6), 15: (15, 14)}
    if order not in taps:
        raise ValueError(f"no taps for PRBS{order}")
    if not 0 < seed < 2 ** order:
        raise ValueError("the seed must be a non-zero state of the register")
    first, second = taps[order]
    state, bits = seed, []
    for _ in range(length or 2 ** order - 1):
        bit = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        state = ((state << 1) | bit) & (2 ** order - 1)
        bits.append(bit)
    return bits


def pwl(bits, period, edge, low, high, start=0.0, rest=None):
    """(time, value) corners of a bit stream with linear edges, resting at `rest` until `start`."""
    if not bits or period <= 0 or not 0 < edge < period:
        raise ValueError("a stream needs bits, a period, and an edge shorter than the period")
    rest = (low + high) / 2 if rest is None else rest
    points = [(0.0, rest)]
    level = rest
    for index, bit in enumerate(bits):
        time = start + index * period
        value = high if bit else low
        if value != level:
            points += [(time, level), (time + edge, value)]
            level = value
    points.append((start + len(bits) * period, level))
    return points


def pwl_text(points):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)

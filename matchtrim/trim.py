"""The trim search: secant steps from two measured codes until two neighbouring codes bracket the target."""

import math


class OutOfRange(ValueError):
    """The target lies beyond the value at the lowest or the highest code."""

    def __init__(self, lowest, low, highest, high, target):
        ends = ", ".join(f"{code}: " + ("not measurable" if value is None else f"{value:.6g}")
                         for code, value in ((lowest, low), (highest, high)))
        super().__init__(f"target {target:.6g} is outside the code range ({ends})")
        self.low, self.high, self.target = low, high, target


def search(measure, target, first, second, lowest=0, highest=63, limit=12):
    """The code whose measured value is nearest the target, and every (code, value) measured on the way.

    A plain successive approximation keeps the largest code below the target and so leaves a whole step of error.
    Here the search ends only when codes c and c + 1 are both measured with the target between their values,
    and the nearer of the two is kept. A target beyond either end of the range raises OutOfRange.
    """
    if first == second:
        raise ValueError("the two first codes must differ")
    if not lowest <= min(first, second) <= max(first, second) <= highest:
        raise ValueError(f"the first codes {first} and {second} must lie in {lowest} to {highest}")
    if not math.isfinite(target):
        raise ValueError(f"the target {target} is not a number")
    seen = {}

    def value(code):
        if code not in seen:
            measured = float(measure(code))
            if not math.isfinite(measured):
                raise ValueError(f"the measurement at code {code} is not a number ({measured})")
            seen[code] = measured
        return seen[code]

    def far_end(code):
        # only for the report: at code 0 the eye can be closed, and the target is out of range either way
        try:
            return value(code)
        except ValueError:
            return None

    def rising(low, high):
        slope = (value(high) - value(low)) / (high - low)
        if slope <= 0:
            raise ValueError(f"the measured value does not rise with the code ({low}: {seen[low]}, {high}: {seen[high]})")
        return slope

    value(first)
    value(second)
    # every pass measures a new code, and the bound also stops a search that would repeat itself
    for _ in range(limit - 1):
        codes = sorted(seen)
        for low, high in zip(codes, codes[1:]):
            rising(low, high)
        below = [code for code in codes if seen[code] <= target]
        above = [code for code in codes if seen[code] >= target]

        # done
        if below and above and above[0] - below[-1] <= 1:
            low, high = below[-1], above[0]
            return (low if target - seen[low] <= seen[high] - target else high), seen

        # ends of the range
        if not above and highest in seen:
            raise OutOfRange(lowest, far_end(lowest), highest, seen[highest], target)
        if not below and lowest in seen:
            raise OutOfRange(lowest, seen[lowest], highest, far_end(highest), target)
        if len(seen) >= limit:
            break

        # secant through the two latest codes
        low, high = sorted(list(seen)[-2:])
        code = round(low + (target - seen[low]) / rising(low, high))
        if below and above:
            code = min(above[0] - 1, max(below[-1] + 1, code))
        code = min(highest, max(lowest, code))
        if code in seen:
            # a step that lands on a measured code would repeat itself, so move one code toward the target
            code = code + 1 if seen[code] < target else code - 1
        value(code)
    raise ValueError(f"no two neighbouring codes bracket {target:.6g} after {len(seen)} measurements: {seen}")

"""The trim search: two measured codes, a straight line between them, then the nearer of two neighbours."""


def search(measure, target, first, second, lowest=0, highest=63):
    """The code whose measured value is nearest the target, and every (code, value) measured on the way.

    A plain successive approximation keeps the largest code below the target and so leaves a whole step of error.
    Here the interpolated code is rounded, measured, and compared with its neighbour on the far side of the target.
    """
    if first == second:
        raise ValueError("the two first codes must differ")
    seen = {}

    def value(code):
        if code not in seen:
            seen[code] = float(measure(code))
        return seen[code]

    slope = (value(second) - value(first)) / (second - first)
    if slope <= 0:
        raise ValueError(f"the measured value does not rise with the code ({first}: {seen[first]}, {second}: {seen[second]})")
    code = min(highest, max(lowest, round(first + (target - value(first)) / slope)))
    neighbour = code + 1 if value(code) < target else code - 1
    if lowest <= neighbour <= highest and abs(value(neighbour) - target) < abs(value(code) - target):
        code = neighbour
    return code, seen

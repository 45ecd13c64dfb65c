"""ngspice's raw files, ASCII or binary, real data only."""

import numpy as np


def read(path):
    """{vector name in lower case: array} of the first plot in the file."""
    data = open(path, "rb").read()
    marker = next((word for word in (b"Binary:\n", b"Values:\n") if word in data), None)
    if marker is None:
        raise ValueError(f"{path} is not an ngspice raw file")
    head, body = data.split(marker, 1)
    lines = head.decode(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1].lower() for index in range(count)]
    except (StopIteration, ValueError, IndexError):
        raise ValueError(f"{path} has no readable header") from None
    if any(line.startswith("Flags:") and "complex" in line for line in lines):
        raise ValueError(f"{path} holds complex data")
    if marker == b"Binary:\n":
        if len(body) < points * count * 8:
            raise ValueError(f"{path} is cut short: {len(body)} bytes for {points} points of {count} vectors")
        table = np.frombuffer(body[:points * count * 8], dtype="<f8").reshape(points, count)
    else:
        words = body.split()
        if len(words) != points * (count + 1):
            raise ValueError(f"{path} is cut short: {len(words)} words for {points} points of {count} vectors")
        table = np.array(words).reshape(points, count + 1)[:, 1:].astype(float)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds a value that is not a number")
    return {name: table[:, index] for index, name in enumerate(names)}


def voltage(vectors):
    """A function from a node name to its voltage, as the raw file names it."""
    return lambda node: vectors[f"v({node})"]

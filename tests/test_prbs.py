import pytest

from matchtrim import prbs


@pytest.mark.parametrize("order", [7, 15])
def test_maximal_length(order):
    bits = prbs.prbs(order)
    assert len(bits) == 2 ** order - 1
    assert sum(bits) == 2 ** (order - 1)
    windows = {tuple(bits[(i + k) % len(bits)] for k in range(order)) for i in range(len(bits))}
    assert len(windows) == 2 ** order - 1


def test_prbs7_longest_runs():
    bits = prbs.prbs(7) * 2
    runs, count = [], 1
    for first, second in zip(bits, bits[1:]):
        count = count + 1 if first == second else runs.append((first, count)) or 1
    assert max(length for bit, length in runs if bit) == 7
    assert max(length for bit, length in runs if not bit) == 6


def test_trim_pattern_balance_and_runs():
    bits = prbs.TRIM_PATTERN
    assert len(bits) == 32 and sum(bits) == 16
    lengths, count = [], 1
    for first, second in zip(bits, bits[1:]):
        count = count + 1 if first == second else lengths.append(count) or 1
    lengths.append(count)
    assert set(lengths) == {1, 2, 3, 4, 5}


def test_pwl_edges():
    points = prbs.pwl([1, 0, 0, 1], 100e-12, 30e-12, -0.1, 0.1, start=1e-9, rest=0.0)
    expected = [(0.0, 0.0), (1e-9, 0.0), (1.03e-9, 0.1), (1.1e-9, 0.1), (1.13e-9, -0.1), (1.3e-9, -0.1), (1.33e-9, 0.1), (1.4e-9, 0.1)]
    assert len(points) == len(expected)
    for point, wanted in zip(points, expected):
        assert point == pytest.approx(wanted, abs=1e-15)


@pytest.mark.parametrize("order, seed", [(9, 1), (7, 0), (7, 128)])
def test_bad_register_fails(order, seed):
    with pytest.raises(ValueError):
        prbs.prbs(order, seed=seed)

import pytest

from matchtrim import figures


@pytest.mark.parametrize("values", [[4.0, 3.95, 3.9], [3.9, 3.95, 4.0]])
def test_spread_is_unsigned_either_way(values):
    assert figures.spread_pct(values) == pytest.approx(100 * 0.1 / 3.95)


def test_spread_sees_a_sweep_that_comes_back():
    assert figures.spread_pct([4.0, 4.12, 4.0]) == pytest.approx(100 * 0.12 / 4.04)


@pytest.mark.parametrize("values", [[], [4.0], [4.0, float("nan")], [-1.0, -2.0]])
def test_spread_refuses_garbled_input(values):
    with pytest.raises(ValueError):
        figures.spread_pct(values)


@pytest.mark.parametrize("model", [3.9, 4.1])
def test_error_is_unsigned(model):
    assert figures.error_pct(model, 4.0) == pytest.approx(2.5)


def test_error_refuses_a_zero_reference():
    with pytest.raises(ValueError):
        figures.error_pct(4.0, 0.0)


@pytest.mark.parametrize("values, expected", [([3.9, 4.0, 4.25], 4.25), ([4.25, 4.0, 3.9], 4.25), ([3.7, 4.2], 3.7), ([4.2, 3.7], 3.7)])
def test_farthest_in_both_orders(values, expected):
    assert figures.farthest(values, 4.0) == expected


def test_farthest_refuses_nothing():
    with pytest.raises(ValueError):
        figures.farthest([], 4.0)

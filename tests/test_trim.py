import pytest

from matchtrim import trim


def linear(step, offset=0.0):
    return lambda code: offset + step * code


@pytest.mark.parametrize("step, expected", [(97.6e-6, 41), (103e-6, 39), (100e-6, 40), (88e-6, 45)])
def test_steps_off_the_nominal_lsb(step, expected):
    code, _ = trim.search(linear(step), 4e-3, 32, 48)
    assert code == expected


def test_plain_successive_approximation_would_stop_one_short():
    # the case of the review: 97.6 uA a code, where 40 gives 3.904 mA and 41 gives 4.002 mA
    code, seen = trim.search(linear(97.6e-6), 4e-3, 32, 48)
    assert code == 41 and abs(seen[41] - 4e-3) < abs(seen[40] - 4e-3)


@pytest.mark.parametrize("spike, expected", [(4.12e-3, 39), (3.88e-3, 41)])
def test_neighbour_wins_on_either_side(spike, expected):
    def measure(code):
        return spike if code == 40 else 100e-6 * code
    code, seen = trim.search(measure, 4e-3, 32, 48)
    assert code == expected and 40 in seen


def test_codes_stay_in_range():
    code, _ = trim.search(linear(50e-6), 4e-3, 32, 48)
    assert code == 63
    code, _ = trim.search(linear(1e-3), 4e-3, 32, 48)
    assert code == 4


def test_falling_response_fails():
    with pytest.raises(ValueError):
        trim.search(linear(-100e-6, 8e-3), 4e-3, 32, 48)


def test_equal_first_codes_fail():
    with pytest.raises(ValueError):
        trim.search(linear(100e-6), 4e-3, 40, 40)


def test_at_most_four_measurements():
    calls = []
    trim.search(lambda code: calls.append(code) or 97.6e-6 * code, 4e-3, 32, 48)
    assert len(calls) <= 4 and len(set(calls)) == len(calls)

import math

import pytest

from matchtrim import trim


def linear(step, offset=0.0):
    return lambda code: offset + step * code


def counted(measure):
    calls = []

    def wrapped(code):
        calls.append(code)
        return measure(code)
    return wrapped, calls


def bracketed(code, seen, target):
    # the kept code and its neighbour across the target were both measured
    neighbour = code + 1 if seen[code] < target else code - 1
    return neighbour in seen and min(seen[code], seen[neighbour]) <= target <= max(seen[code], seen[neighbour])


@pytest.mark.parametrize("step, expected", [(97.6e-6, 41), (103e-6, 39), (100e-6, 40), (88e-6, 45)])
def test_steps_off_the_nominal_lsb(step, expected):
    # the 0.3 uA offset keeps every code off the target, so a neighbour must be measured
    code, seen = trim.search(linear(step, 0.3e-6), 4e-3, 32, 48)
    assert code == expected and bracketed(code, seen, 4e-3)


def test_plain_successive_approximation_would_stop_one_short():
    # 97.6 uA a code: 40 gives 3.904 mA and 41 gives 4.002 mA
    code, seen = trim.search(linear(97.6e-6), 4e-3, 32, 48)
    assert code == 41 and abs(seen[41] - 4e-3) < abs(seen[40] - 4e-3)


@pytest.mark.parametrize("spike, expected", [(4.12e-3, 39), (3.88e-3, 41)])
def test_neighbour_wins_on_either_side(spike, expected):
    def measure(code):
        return spike if code == 40 else 100e-6 * code
    code, seen = trim.search(measure, 4e-3, 32, 48)
    assert code == expected and 40 in seen


@pytest.mark.parametrize("offset, expected", [(10e-9, 41), (-10e-9, 40)])
def test_nearer_code_either_side_of_the_midpoint(offset, expected):
    code, seen = trim.search(linear(100e-6), 4.05e-3 + offset, 32, 48)
    assert code == expected and {40, 41} <= set(seen)


def knee(code):
    return 100e-6 * min(code, 40) + 20e-6 * max(code - 40, 0) + 0.3e-6


def compressed(code):
    return 4e-3 * math.sqrt(code / 24) + 0.3e-6


@pytest.mark.parametrize("measure, expected", [(knee, 40), (compressed, 24)])
def test_bent_curve_ends_on_the_nearest_code(measure, expected):
    measured, calls = counted(measure)
    code, seen = trim.search(measured, 4e-3, 32, 48)
    nearest = min(range(64), key=lambda candidate: abs(measure(candidate) - 4e-3))
    line = 32 + (4e-3 - measure(32)) * 16 / (measure(48) - measure(32))
    assert code == nearest == expected and bracketed(code, seen, 4e-3)
    assert abs(round(line) - expected) >= 2
    assert len(calls) <= 8 and len(set(calls)) == len(calls)


@pytest.mark.parametrize("step", [97.6e-6, 100e-6, 103e-6])
def test_few_measurements_on_a_linear_dac(step):
    measured, calls = counted(linear(step, 0.3e-6))
    trim.search(measured, 4e-3, 32, 48)
    assert len(calls) <= 5 and len(set(calls)) == len(calls)


@pytest.mark.parametrize("step, target, lowest_value, highest_value", [(50e-6, 4e-3, "0.0001", "0.00325"), (1e-3, 0.05e-3, "0.0001", "0.0631")])
def test_target_beyond_the_range_is_reported(step, target, lowest_value, highest_value):
    with pytest.raises(trim.OutOfRange) as raised:
        trim.search(linear(step, 0.1e-3), target, 32, 48)
    assert lowest_value in str(raised.value) and highest_value in str(raised.value)
    assert raised.value.low == pytest.approx(float(lowest_value)) and raised.value.high == pytest.approx(float(highest_value))
    assert isinstance(raised.value, ValueError)


@pytest.mark.parametrize("closed, target", [(0, 4e-3), (63, 0.05e-3)])
def test_target_beyond_the_range_with_a_closed_eye_at_the_far_end(closed, target):
    def measure(code):
        if code == closed:
            raise ValueError("the eye centre still moves after 20 passes")
        return 0.1e-3 + 50e-6 * code if target > 1e-3 else 0.1e-3 + 1e-3 * code
    with pytest.raises(trim.OutOfRange, match=f"{closed}: not measurable") as raised:
        trim.search(measure, target, 32, 48)
    assert (raised.value.low if closed == 0 else raised.value.high) is None


def test_a_failed_measurement_inside_the_range_is_not_hidden():
    def measure(code):
        if code == 40:
            raise ValueError("the eye centre still moves after 20 passes")
        return 100e-6 * code
    with pytest.raises(ValueError, match="still moves") as raised:
        trim.search(measure, 4e-3, 32, 48)
    assert not isinstance(raised.value, trim.OutOfRange)


def test_step_onto_a_measured_code_moves_one_on():
    # the secant from 32 and 48 gives 48.2, which is measured already
    measured, calls = counted(linear(100e-6))
    code, _ = trim.search(measured, 4.82e-3, 32, 48)
    assert code == 48 and calls == [32, 48, 49]


def test_just_inside_the_top_code_is_found():
    code, seen = trim.search(linear(63.6e-6), 4e-3, 32, 48)
    assert code == 63 and bracketed(code, seen, 4e-3)


def test_flat_response_fails():
    with pytest.raises(ValueError) as raised:
        trim.search(linear(0.0, 3e-3), 4e-3, 32, 48)
    assert not isinstance(raised.value, trim.OutOfRange)


def test_falling_response_fails():
    with pytest.raises(ValueError) as raised:
        trim.search(linear(-100e-6, 8e-3), 4e-3, 32, 48)
    assert not isinstance(raised.value, trim.OutOfRange)


def test_falling_between_later_codes_fails():
    def measure(code):
        return 100e-6 * code if code != 41 else 3.5e-3
    with pytest.raises(ValueError):
        trim.search(measure, 4.02e-3, 32, 48)


@pytest.mark.parametrize("garbled", [math.nan, math.inf, -math.inf])
def test_garbled_measurement_fails(garbled):
    def measure(code):
        return garbled if code == 40 else 100e-6 * code
    with pytest.raises(ValueError, match="code 40"):
        trim.search(measure, 4e-3, 32, 48)


def test_equal_first_codes_fail():
    with pytest.raises(ValueError):
        trim.search(linear(100e-6), 4e-3, 40, 40)


def test_measurements_are_capped():
    measured, calls = counted(linear(97.6e-6))
    with pytest.raises(ValueError) as raised:
        trim.search(measured, 4e-3, 32, 48, limit=3)
    assert len(calls) == 3 and not isinstance(raised.value, trim.OutOfRange)

import math

import numpy as np
import pytest

from matchtrim import eye, prbs, settled

PERIOD, START, LATENCY = 100e-12, 0.2e-9, 150e-12
BITS = [1, 0] * 4 + prbs.prbs(7)


def first_order(bits, zero=4e-3, one=8e-3, tau=30e-12, step=1e-12):
    """A current that follows each bit's level with one time constant."""
    time = np.arange(0.0, START + LATENCY + (len(bits) + 10) * PERIOD, step)
    index = np.floor((time - START - LATENCY) / PERIOD + 1e-9).astype(int)
    levels = np.where(np.asarray(bits)[np.clip(index, 0, len(bits) - 1)] == 1, one, zero)
    levels[index < 0] = zero
    current, decay = np.empty_like(time), math.exp(-step / tau)
    current[0] = zero
    for point in range(1, len(time)):
        current[point] = levels[point] + (current[point - 1] - levels[point]) * decay
    return time, current


def stepped(levels, edge=2e-12):
    """A current holding one level through each bit, with short linear edges."""
    times, values = [0.0], [levels[0]]
    for index, level in enumerate(levels):
        times += [START + index * PERIOD + edge, START + (index + 1) * PERIOD]
        values += [level, level]
    return np.array(times), np.array(values)


def by_place(bits, early_one=7e-3, late_one=8e-3, early_zero=5e-3, late_zero=4e-3, run=5):
    places = settled.positions(bits)
    return [(late_one if bit else late_zero) if place >= run else (early_one if bit else early_zero)
            for bit, place in zip(bits, places)]


def test_positions_count_from_the_first_bit_of_a_run():
    assert list(settled.positions([1, 1, 0, 0, 0, 1, 0])) == [1, 2, 1, 2, 3, 1, 1]


def test_first_order_current_settles_to_its_levels():
    time, current = first_order(BITS)
    found = eye.eye_centre(time, current, BITS, PERIOD, START)
    figure = settled.settled(time, current, BITS, PERIOD, START, found.delay)
    assert figure.amplitude == pytest.approx(4e-3, rel=0.005)
    assert figure.one == pytest.approx(8e-3, rel=0.005) and figure.zero == pytest.approx(4e-3, rel=0.005)
    # single bits are about 90% settled at the eye centre, so the eye's figure reads low
    assert found.amplitude < 0.98 * figure.amplitude
    assert settled.share_pct(found.amplitude, figure.amplitude) < -2


def test_unequal_levels_keep_their_sides():
    time, current = first_order(BITS, zero=3e-3, one=8e-3)
    figure = settled.settled(time, current, BITS, PERIOD, START, LATENCY + PERIOD / 2)
    assert figure.one == pytest.approx(8e-3, rel=0.005)
    assert figure.zero == pytest.approx(3e-3, rel=0.005)
    assert figure.amplitude == pytest.approx(5e-3, rel=0.005)


def test_fifth_bit_of_a_run_is_the_first_settled():
    bits = [0] * 5 + [1] * 4 + [0] * 2 + [1] * 5 + [0]
    time, current = stepped(by_place(bits))
    figure = settled.settled(time, current, bits, PERIOD, START, PERIOD / 2, skip=0)
    assert (figure.one, figure.zero) == (pytest.approx(8e-3), pytest.approx(4e-3))
    assert (figure.one_samples, figure.zero_samples) == (1, 1)


def test_runs_of_four_are_not_settled_at_five():
    bits = [0] * 4 + [1] * 4 + [0] * 4 + [1] * 4
    time, current = stepped(by_place(bits, run=4))
    with pytest.raises(ValueError):
        settled.settled(time, current, bits, PERIOD, START, PERIOD / 2, skip=0)
    figure = settled.settled(time, current, bits, PERIOD, START, PERIOD / 2, skip=0, run=4)
    assert figure.amplitude == pytest.approx(4e-3) and (figure.one_samples, figure.zero_samples) == (2, 2)


def test_bits_before_skip_are_not_judged():
    bits = [1] * 8 + [0] * 5 + [1] * 5
    levels = [20e-3] * 8 + by_place(bits)[8:]
    time, current = stepped(levels)
    figure = settled.settled(time, current, bits, PERIOD, START, PERIOD / 2)
    assert figure.one == pytest.approx(8e-3) and figure.one_samples == 1


@pytest.mark.parametrize("change", [
    {"value": "nan"}, {"value": "short"}, {"bits": [0, 1, 2] * 10}, {"bits": []}, {"period": 0.0},
    {"delay": 5e-9}, {"bits": [1] * 20 + [0] * 3}, {"delay": math.nan}])
def test_garbled_waveforms_and_patterns_fail(change):
    bits = [0] * 10 + [1] * 10 + [0] * 10
    time, current = stepped(by_place(bits))
    if change.get("value") == "nan":
        current[len(current) // 2] = math.nan
    if change.get("value") == "short":
        current = current[:-1]
    arguments = {"bits": bits, "period": PERIOD, "delay": PERIOD / 2}
    arguments.update({key: item for key, item in change.items() if key != "value"})
    with pytest.raises(ValueError):
        settled.settled(time, current, arguments["bits"], arguments["period"], START, arguments["delay"])


def test_step_is_the_least_squares_slope():
    # the two lower codes alone give 100 uA and the two ends 133 uA
    assert settled.step_per_code({38: 3.8e-3, 40: 4.0e-3, 41: 4.2e-3}) == pytest.approx(9e-3 / 70)


def test_step_of_a_line_in_either_order():
    codes = [36, 40, 44]
    rising = {code: 97.6e-6 * code for code in codes}
    falling = {code: 97.6e-6 * code for code in reversed(codes)}
    assert settled.step_per_code(rising) == settled.step_per_code(falling) == pytest.approx(97.6e-6)


@pytest.mark.parametrize("values", [{}, {40: 4e-3}, {39: 3.9e-3, 40: math.nan}, {39: 3.9e-3, 40: math.inf}])
def test_step_refuses_garbled_input(values):
    with pytest.raises(ValueError):
        settled.step_per_code(values)


@pytest.mark.parametrize("eye_amplitude, expected", [(3.8e-3, -5.0), (4.2e-3, 5.0)])
def test_share_is_signed(eye_amplitude, expected):
    assert settled.share_pct(eye_amplitude, 4e-3) == pytest.approx(expected)


@pytest.mark.parametrize("settled_amplitude", [0.0, -4e-3, math.nan])
def test_share_refuses_a_bad_settled_amplitude(settled_amplitude):
    with pytest.raises(ValueError):
        settled.share_pct(3.8e-3, settled_amplitude)


@pytest.mark.parametrize("samples", [[4.0e-3, 4.1e-3, 3.98e-3], [3.98e-3, 4.1e-3, 4.0e-3]])
def test_movement_is_the_spread_over_the_nominal(samples):
    assert settled.movement_pct(samples, 4e-3) == pytest.approx(3.0)


@pytest.mark.parametrize("samples, nominal", [([], 4e-3), ([4e-3, math.nan], 4e-3), ([4e-3, 4.1e-3], 0.0),
                                              ([4e-3, 4.1e-3], -4e-3), ([4e-3, math.inf], 4e-3)])
def test_movement_refuses_garbled_input(samples, nominal):
    with pytest.raises(ValueError):
        settled.movement_pct(samples, nominal)

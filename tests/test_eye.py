import numpy as np
import pytest

from matchtrim import eye, prbs

PERIOD, EDGE, START = 100e-12, 20e-12, 0.2e-9
BITS = [1, 0] * 4 + prbs.prbs(7)


def waveform(bits, latency=150e-12, zero=4e-3, one=8e-3, shifts=None):
    """A current stepping between two levels with linear edges; shifts moves each rising or falling edge."""
    times, values, level = [0.0], [zero], zero
    for index, bit in enumerate(bits):
        value = one if bit else zero
        if value != level:
            moved = (shifts or {}).get("rise" if value > level else "fall", 0.0)
            edge = START + latency + index * PERIOD + moved
            times += [edge, edge + EDGE]
            values += [level, value]
            level = value
    times.append(START + latency + (len(bits) + 10) * PERIOD)
    values.append(level)
    return np.array(times), np.array(values)


def shaped(bits, rise, fall, latency=150e-12, zero=4e-3, one=8e-3, tilt=0.0, step=0.5e-12):
    """Linear edges of their own length on a fine grid, with a tilt that lifts ones and lowers zeros across each bit."""
    time = np.arange(0.0, START + latency + (len(bits) + 10) * PERIOD, step)
    position = (time - START - latency) / PERIOD
    index = np.floor(position).astype(int)
    fraction = position - index
    levels = np.array([zero] + [one if bit else zero for bit in bits])
    now = levels[np.clip(index + 1, 0, len(bits))]
    before = levels[np.clip(index, 0, len(bits))]
    length = np.where(now > before, rise, fall)
    current = before + (now - before) * np.clip(fraction * PERIOD / length, 0, 1)
    inside = (index >= 0) & (index < len(bits))
    return time, current + np.where(inside, tilt * fraction * np.sign(now - (zero + one) / 2), 0.0)


def test_levels_of_a_clean_eye():
    time, current = waveform(BITS)
    found = eye.eye_centre(time, current, BITS, PERIOD, START)
    assert found.amplitude == pytest.approx(4e-3, rel=1e-3)
    assert found.mean == pytest.approx(6e-3, rel=1e-3)
    assert found.height == pytest.approx(4e-3, rel=1e-3)
    assert found.errors == 0
    assert 150e-12 + EDGE <= found.delay <= 150e-12 + PERIOD


def test_latency_of_several_bits_is_found():
    time, current = waveform(BITS, latency=430e-12)
    found = eye.eye_centre(time, current, BITS, PERIOD, START, latest=0.8e-9)
    assert found.errors == 0
    assert 430e-12 + EDGE <= found.delay <= 430e-12 + PERIOD


def test_inverted_data_is_all_errors():
    time, current = waveform([1 - bit for bit in BITS])
    found = eye.eye_centre(time, current, BITS, PERIOD, START)
    assert found.height < 0
    # a shifted copy of the sequence agrees on about half the bits, never on all
    assert found.errors >= 30


def test_one_flipped_bit_is_one_error():
    flipped = list(BITS)
    index = next(i for i in range(20, len(flipped)) if flipped[i] == 1 and flipped[i - 1] == 0 and flipped[i + 1] == 0)
    flipped[index] = 0
    time, current = waveform(flipped)
    assert eye.eye_centre(time, current, BITS, PERIOD, START).errors == 1


def test_smaller_eye_reads_smaller():
    time, current = waveform(BITS, zero=5e-3, one=7e-3)
    found = eye.eye_centre(time, current, BITS, PERIOD, START)
    assert found.amplitude == pytest.approx(2e-3, rel=1e-3)
    assert found.mean == pytest.approx(6e-3, rel=1e-3)


@pytest.mark.parametrize("rise, fall", [(5e-12, -3e-12), (-3e-12, 5e-12)])
def test_jitter_of_shifted_edges(rise, fall):
    time, current = waveform(BITS, shifts={"rise": rise, "fall": fall})
    found = eye.eye_centre(time, current, BITS, PERIOD, START)
    assert eye.jitter(time, current, found, BITS, PERIOD, START) == pytest.approx(8e-12, abs=0.3e-12)


def test_clean_edges_have_no_jitter():
    time, current = waveform(BITS)
    found = eye.eye_centre(time, current, BITS, PERIOD, START)
    assert eye.jitter(time, current, found, BITS, PERIOD, START) == pytest.approx(0, abs=0.1e-12)


def test_stuck_output_fails():
    time = np.linspace(0, 20e-9, 2000)
    found = eye.Eye(0.0, 6e-3, 6e-3, 0.0, 0)
    with pytest.raises(ValueError):
        eye.jitter(time, np.full_like(time, 6e-3), found, BITS, PERIOD, START)


@pytest.mark.parametrize("garble", ["short", "nan", "backwards", "lengths", "window"])
def test_garbled_input_fails(garble):
    time, current = waveform(BITS)
    if garble == "short":
        time, current = time[:1], current[:1]
    elif garble == "nan":
        current = current.copy()
        current[5] = np.nan
    elif garble == "backwards":
        time = time[::-1]
    elif garble == "lengths":
        current = current[:-1]
    elif garble == "window":
        time = time * 0.5
    with pytest.raises(ValueError):
        eye.eye_centre(time, current, BITS, PERIOD, START)


@pytest.mark.parametrize("tilt", [0.0, 20e-6])
def test_flat_top_is_sampled_midway_between_the_crossings(tilt):
    time, current = shaped(BITS, 5e-12, 5e-12, tilt=tilt)
    found = eye.eye_centre(time, current, BITS, PERIOD, START)
    # mid level crossed 2.5 ps into each edge
    assert found.delay == pytest.approx(150e-12 + 2.5e-12 + PERIOD / 2, abs=0.5e-12)
    assert found.errors == 0 and found.amplitude == pytest.approx(4e-3, rel=0.01)
    if tilt:
        # the tilt opens the eye most at the end of the top, where the largest eye would have sampled
        judged = np.asarray(BITS[8:])
        sampling = START + np.arange(8, len(BITS)) * PERIOD
        heights = []
        for delay in (found.delay, 245e-12):
            sampled = np.interp(sampling + delay, time, current)
            heights.append(sampled[judged == 1].min() - sampled[judged == 0].max())
        assert heights[1] > heights[0]


@pytest.mark.parametrize("latency", [150e-12, 385e-12])
def test_slow_fall_moves_the_centre_by_half_the_difference(latency):
    # 20 ps rise and 60 ps fall cross the mid level 10 and 30 ps into their bit, and 385 ps puts those either side
    # of a bit boundary
    time, current = shaped(BITS, 20e-12, 60e-12, latency=latency)
    found = eye.eye_centre(time, current, BITS, PERIOD, START)
    assert found.delay == pytest.approx(latency + 20e-12 + PERIOD / 2, abs=1e-12)
    assert found.one == pytest.approx(8e-3, rel=1e-3) and found.zero == pytest.approx(4e-3, rel=1e-3)
    assert found.height == pytest.approx(4e-3, rel=1e-3) and found.errors == 0


@pytest.mark.parametrize("shape", ["constant", "rising", "falling"])
def test_missing_crossings_fail(shape):
    time = np.linspace(0, 20e-9, 4001)
    step = (time > START + 60 * PERIOD).astype(float)
    current = {"constant": np.full_like(time, 6e-3), "rising": 4e-3 + 4e-3 * step, "falling": 8e-3 - 4e-3 * step}[shape]
    with pytest.raises(ValueError, match="crossings"):
        eye.eye_centre(time, current, BITS, PERIOD, START)


def test_crossings_spread_past_half_a_bit_still_give_the_centre():
    # edges moved by up to +-45 ps about a 150 ps latency: some crossings sit nearer the next sampling point than
    # their own edge, which a linear mean of offsets wraps round and a mean on the period's circle does not
    generator = np.random.default_rng(7)
    times, values, level = [0.0], [4e-3], 4e-3
    for index, bit in enumerate(BITS):
        value = 8e-3 if bit else 4e-3
        if value != level:
            edge = START + 150e-12 + index * PERIOD + generator.uniform(-45e-12, 45e-12)
            times += [edge, edge + EDGE]
            values += [level, value]
            level = value
    times.append(START + 150e-12 + (len(BITS) + 10) * PERIOD)
    values.append(level)
    found = eye.eye_centre(np.array(times), np.array(values), BITS, PERIOD, START)
    assert found.delay == pytest.approx(150e-12 + EDGE / 2 + PERIOD / 2, abs=8e-12)

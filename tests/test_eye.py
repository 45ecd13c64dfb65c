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

import numpy as np
import pytest

from matchtrim import bench


def point(mod, amplitude_ma, bias=25, temp=27.0, vdd=1.2, vddh=3.3, vf_offset=0.0):
    return (mod, bias, temp, vdd, vddh, vf_offset, amplitude_ma, 6.0)


# the trim's first two eyes, then eyes the step must pass over: another bias, temperature, supply or forward voltage
POINTS = [point(32, 3.20), point(48, 4.84), point(40, 4.02), point(48, 4.90, bias=30), point(32, 3.00, temp=85.0),
          point(48, 4.70, vddh=3.0), point(32, 3.30, vf_offset=0.45)]


def test_step_between_the_trim_codes():
    # (4.84 - 3.20) mA over 16 codes
    assert bench.pattern_step(POINTS, (32, 48)) == pytest.approx(102.5e-6)


def test_step_of_codes_and_points_in_either_order():
    assert bench.pattern_step(POINTS[::-1], (48, 32)) == pytest.approx(102.5e-6)


@pytest.mark.parametrize("points", [POINTS[:1] + POINTS[2:], POINTS[1:], []])
def test_missing_code_fails(points):
    with pytest.raises(ValueError):
        bench.pattern_step(points, (32, 48))


def source_bits(start, count):
    """Bits that the data source carries from `start`, read at the middle of each bit."""
    stream = bench.prbs.pwl(bench.STREAM, bench.PERIOD, bench.EDGE, -0.1, 0.1, start=bench.START, rest=0.0)
    times, values = zip(*stream)
    middles = start + (np.arange(count) + 0.5) * bench.PERIOD
    return [int(level > 0) for level in np.interp(middles, times, values)]


def test_judged_trim_pattern_follows_forty_ns_of_data():
    judged = bench.TRIM_START + bench.SKIP * bench.PERIOD
    assert judged - bench.START >= 40e-9
    assert bench.TRIM_BITS[bench.SKIP:] == bench.prbs.TRIM_PATTERN
    assert source_bits(bench.TRIM_START, len(bench.TRIM_BITS)) == bench.TRIM_BITS
    # the repetitions before and after it
    before = bench.STREAM[bench.TRIM_AT - bench.SETTLING_REPEATS * 32:bench.TRIM_AT]
    assert before == bench.prbs.TRIM_PATTERN * bench.SETTLING_REPEATS
    assert source_bits(judged + 32 * bench.PERIOD, 8) == bench.prbs.TRIM_PATTERN[:8]


def test_judged_prbs7_follows_a_whole_period():
    prbs7 = bench.prbs.prbs(7)
    assert bench.PRBS7_BITS[bench.SKIP:] == prbs7
    assert source_bits(bench.PRBS7_START, len(bench.PRBS7_BITS)) == bench.PRBS7_BITS
    assert source_bits(bench.PRBS7_START + bench.SKIP * bench.PERIOD - 127 * bench.PERIOD, 127) == prbs7
    assert source_bits(bench.PRBS7_START + (bench.SKIP + 127) * bench.PERIOD, 8) == prbs7[:8]


def test_runs_cover_the_latest_delay():
    assert bench.TRIM_STOP >= bench.TRIM_START + len(bench.TRIM_BITS) * bench.PERIOD + bench.LATEST
    assert bench.PRBS7_STOP >= bench.PRBS7_START + len(bench.PRBS7_BITS) * bench.PERIOD + bench.LATEST
    assert bench.TRIM_STOP < bench.PRBS7_START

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

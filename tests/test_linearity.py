import numpy as np
import pytest

from matchtrim import linearity

LSB = 100e-6


def ideal(offset=2e-6):
    return {code: offset + code * LSB for code in range(64)}


def with_bit4_short(short):
    # bit 4 carries 16 - short units, so every code with it set sits short LSBs low
    return {code: (code - (short if code & 16 else 0)) * LSB for code in range(64)}


def log(currents):
    return "".join(f"iout_c{code}_ma = {current * 1e3:.9g}\n" for code, current in currents.items())


def test_ideal_dac_is_linear():
    figures = linearity.linearity(ideal())
    assert figures["lsb"] == pytest.approx(LSB)
    assert max(abs(value) for value in figures["dnl"].values()) < 1e-9
    assert max(abs(value) for value in figures["inl"].values()) < 1e-9


def test_known_dnl_and_inl_are_recovered():
    # end points 0 and 59 units, so the LSB is 59/63 of a unit. code 31 sits at 27 units and code 32 at 32,
    # code 15 at 15 and code 16 at 12
    figures = linearity.linearity(with_bit4_short(4))
    scale = 63 / 59
    assert figures["lsb"] == pytest.approx(LSB / scale)
    assert linearity.worst(figures["dnl"]) == (32, pytest.approx(5 * scale - 1))
    assert figures["dnl"][16] == pytest.approx(-3 * scale - 1)
    assert figures["dnl"][17] == pytest.approx(scale - 1)
    assert figures["inl"][16] == pytest.approx(12 * scale - 16)
    assert figures["inl"][47] == pytest.approx(47 * scale - 47)
    assert figures["inl"][0] == figures["inl"][63] == pytest.approx(0)


@pytest.mark.parametrize("sign", [1, -1])
def test_known_bump_is_recovered(sign):
    # code 40 moved 0.3 LSB and code 41 0.1 LSB, end points kept
    currents = ideal()
    currents[40] += sign * 0.3 * LSB
    currents[41] += sign * 0.1 * LSB
    figures = linearity.linearity(currents)
    assert linearity.worst(figures["dnl"]) == (40, pytest.approx(sign * 0.3))
    assert figures["dnl"][41] == pytest.approx(-sign * 0.2)
    assert figures["dnl"][42] == pytest.approx(-sign * 0.1)
    assert linearity.worst(figures["inl"]) == (40, pytest.approx(sign * 0.3))
    assert figures["inl"][41] == pytest.approx(sign * 0.1)


def test_factor_of_two_or_swapped_sign_misses_the_known_answer():
    known = 5 * 63 / 59 - 1
    assert known == pytest.approx(4.3390, abs=1e-4)
    dnl = linearity.worst(linearity.linearity(with_bit4_short(4))["dnl"])[1]
    assert dnl == pytest.approx(known)
    for wrong in (2 * known, known / 2, -known):
        assert dnl != pytest.approx(wrong)
    assert linearity.worst(linearity.linearity(with_bit4_short(8))["dnl"])[1] != pytest.approx(known)


@pytest.mark.parametrize("values, expected", [({3: 0.2, 7: -0.35}, (7, -0.35)), ({7: -0.35, 3: 0.2}, (7, -0.35)),
                                              ({3: -0.2, 7: 0.35}, (7, 0.35)), ({7: 0.35, 3: -0.2}, (7, 0.35))])
def test_worst_in_both_orders(values, expected):
    assert linearity.worst(values) == expected


def test_codes_in_any_order_give_the_same_figures():
    currents = with_bit4_short(4)
    shuffled = dict(reversed(list(currents.items())))
    assert linearity.linearity(shuffled) == linearity.linearity(currents)


def test_log_round_trip():
    currents = with_bit4_short(4)
    read = linearity.parse("Note: Simulation executed\n" + log(currents))
    assert sorted(read) == list(range(64))
    assert np.allclose([read[code] for code in range(64)], [currents[code] for code in range(64)], rtol=1e-8, atol=1e-12)


def test_missing_code_is_an_error():
    currents = ideal()
    del currents[17]
    with pytest.raises(ValueError, match="17"):
        linearity.linearity(linearity.parse(log(currents)))


@pytest.mark.parametrize("text", ["", "iout_c5_ma = 0.5oops\n", "iout_c5_ma 0.5\n", "iout_c5_ma = 0.5\niout_c5_ma = 0.5\n"])
def test_garbled_log_is_an_error(text):
    with pytest.raises(ValueError):
        linearity.linearity(linearity.parse(text))


def test_non_finite_or_falling_output_is_an_error():
    currents = ideal()
    currents[30] = float("nan")
    with pytest.raises(ValueError):
        linearity.linearity(currents)
    with pytest.raises(ValueError):
        linearity.linearity({code: -current for code, current in ideal().items()})


@pytest.mark.parametrize("code, said, dac, corner, reason", [
    (1, "mod_dac ss: ngspice: Error: timestep too small\n", "mod_dac", "ss", "timestep too small"),
    (0, "", "bias_dac", "ff", "no run log"),
])
def test_a_failed_or_missing_run_gives_a_failed_row(tmp_path, monkeypatch, code, said, dac, corner, reason):
    class Done:
        returncode, stdout, stderr = code, said, ""

    monkeypatch.setattr(linearity.subprocess, "run", lambda *args, **kwargs: Done)
    row = linearity.simulate("config.toml", dac, corner, tmp_path)
    assert row["status"] == "failed" and reason in row["reason"]

import math

import numpy as np
import pytest

from matchtrim import fit


def step(tau, order=1, amplitude=1.0):
    time = np.linspace(0, 1e-9, 2001)
    drive = np.where(time >= 100e-12, amplitude, 0.0)
    # two equal poles: 1 - (1 + t/tau) exp(-t/tau)
    after = np.clip(time - 100e-12, 0, None)
    if order == 1:
        response = amplitude * (1 - np.exp(-after / tau))
    else:
        response = amplitude * (1 - (1 + after / tau) * np.exp(-after / tau))
    return time, drive, response


def test_filtered_matches_the_analytic_step():
    time, drive, response = step(30e-12)
    assert np.max(np.abs(fit.filtered(time, drive, 30e-12) - response)) < 0.01


@pytest.mark.parametrize("order", [1, 2])
@pytest.mark.parametrize("tau", [12e-12, 40e-12])
def test_time_constant_is_recovered(tau, order):
    time, drive, response = step(tau, order)
    assert fit.time_constant(time, drive, response, order) == pytest.approx(tau, rel=0.02)


def test_time_constant_tells_a_factor_of_two():
    time, drive, response = step(40e-12)
    assert fit.time_constant(time, drive, response) < 0.6 * 80e-12


def test_time_constant_of_a_falling_step():
    time, drive, response = step(25e-12, amplitude=-0.5)
    assert fit.time_constant(time, drive, response) == pytest.approx(25e-12, rel=0.02)


def test_time_constant_refuses_a_garbled_waveform():
    time, drive, response = step(25e-12)
    response[10] = np.nan
    with pytest.raises(ValueError):
        fit.time_constant(time, drive, response)
    with pytest.raises(ValueError):
        fit.time_constant(time[:-1], drive, response)
    with pytest.raises(ValueError):
        fit.time_constant(time[::-1], drive, response)


def test_limiter_is_recovered_with_its_sign():
    drive = np.linspace(-0.2, 0.2, 81)
    amplitude, gain = fit.limiter(drive, 0.4 * np.tanh(6.0 * drive / 0.4))
    assert amplitude == pytest.approx(0.4, rel=0.02)
    assert gain == pytest.approx(6.0, rel=0.02)
    amplitude, gain = fit.limiter(drive, -0.4 * np.tanh(6.0 * drive / 0.4))
    assert gain == pytest.approx(-6.0, rel=0.02)


def test_steering_is_recovered_and_a_swapped_gate_fails():
    gate = np.linspace(-0.7, 0.7, 71)
    current = 8e-3 + 1.9e-3 * np.tanh(gate / 0.15)
    centre, swing, voltage = fit.steering(gate, current)
    assert (centre, swing, voltage) == pytest.approx((8e-3, 1.9e-3, 0.15), rel=0.02)
    with pytest.raises(ValueError):
        fit.steering(-gate, current)


def test_bit_weights_are_recovered():
    weights = [101e-6, 198e-6, 405e-6, 790e-6, 1.61e-3, 3.18e-3]
    currents = {"none": 2e-6} | {bit: 2e-6 + weight for bit, weight in enumerate(weights)}
    base, found = fit.bit_weights(currents)
    assert base == pytest.approx(2e-6)
    assert found == pytest.approx(weights, rel=0.02)


def test_bit_weights_refuse_a_missing_or_negative_state():
    currents = {"none": 0.0} | {bit: 100e-6 * 2 ** bit for bit in range(6)}
    del currents[3]
    with pytest.raises(ValueError):
        fit.bit_weights(currents)
    currents = {"none": 0.0} | {bit: -100e-6 * 2 ** bit for bit in range(6)}
    with pytest.raises(ValueError):
        fit.bit_weights(currents)
    currents = {"none": 0.0} | {bit: 100e-6 * 2 ** bit for bit in range(6)}
    currents[2] = math.nan
    with pytest.raises(ValueError):
        fit.bit_weights(currents)


def test_compliance_knee_is_recovered():
    voltage = np.linspace(1.5, 3.2, 171)
    current = 8e-3 / (1 + np.exp((voltage - 2.55) / 0.04))
    knee, softness = fit.compliance(voltage, current)
    assert knee == pytest.approx(2.55, abs=0.01)
    assert softness == pytest.approx(0.04, rel=0.02)
    # the order of the sweep does not matter
    assert fit.compliance(voltage[::-1], current[::-1])[0] == pytest.approx(2.55, abs=0.01)


def test_compliance_refuses_a_sweep_short_of_the_knee():
    voltage = np.linspace(1.5, 2.0, 51)
    with pytest.raises(ValueError):
        fit.compliance(voltage, 8e-3 / (1 + np.exp((voltage - 2.55) / 0.04)))


def test_out_stage_is_recovered():
    time = np.linspace(0, 2e-9, 4001)
    gate = 0.35 * np.tanh((time - 0.5e-9) / 20e-12) - 0.35 * np.tanh((time - 1.3e-9) / 20e-12)
    steered = 4e-3 * (gate / 0.7)
    out_voltage = 2.0 + 0.2 * fit.filtered(time, gate / 0.7, 50e-12)
    pin = fit.filtered(time, steered, 25e-12) + 0.6e-12 * np.gradient(gate / 2, time) - 0.4e-12 * np.gradient(out_voltage, time)
    tau, forward = fit.out_stage(time, steered, gate / 2, out_voltage, pin, 0.4e-12)
    assert tau == pytest.approx(25e-12, rel=0.02)
    assert forward == pytest.approx(0.6e-12, rel=0.02)
    # the forward current carries the sign of its gate
    tau, forward = fit.out_stage(time, steered, -gate / 2, out_voltage, pin, 0.4e-12)
    assert forward == pytest.approx(-0.6e-12, rel=0.02)


def compressed(weights, unit=120e-6, droop=0.1, power=0.25, base=1e-7):
    return {"none": base} | {bit: fit.dac_current(base, unit, droop, power, weights, 1 << bit) for bit in range(6)}


def test_dac_compression_and_weights_are_recovered():
    weights = [1.0, 2.0, 4.0, 8.0, 16.0, 32.0]
    base, unit, droop, power, found = fit.dac(compressed(weights))
    assert (unit, droop, power) == pytest.approx((120e-6, 0.1, 0.25), rel=0.02)
    assert found == pytest.approx(weights, rel=0.02)
    for code in range(64):
        expected = fit.dac_current(1e-7, 120e-6, 0.1, 0.25, weights, code)
        assert fit.dac_current(base, unit, droop, power, found, code) == pytest.approx(expected, rel=0.005)


def test_dac_shows_a_halved_bit():
    weights = [1.0, 2.0, 4.0, 8.0, 8.0, 32.0]
    found = fit.dac(compressed(weights))[4]
    assert found[4] / found[3] == pytest.approx(1.0, rel=0.05)
    # the compression is fitted with binary weights, so a wrong bit bends it a little
    assert found[4] / found[5] == pytest.approx(0.25, rel=0.1)


def test_capacitance_of_an_admittance():
    assert fit.capacitance(1e9, complex(1e-4, 2 * math.pi * 1e9 * 0.7e-12)) == pytest.approx(0.7e-12, rel=1e-6)
    with pytest.raises(ValueError):
        fit.capacitance(1e9, complex(0, -1e-3))
    with pytest.raises(ValueError):
        fit.capacitance(1e9, complex(0, math.nan))

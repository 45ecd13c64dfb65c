import pytest

from matchtrim import fit, model


def dac_lines(weights):
    lines = ["ngspice banner", "dac_state none 1e-07 2e-07"]
    for bit in range(6):
        current = fit.dac_current(0.0, 110e-6, 0.08, 0.3, weights, 1 << bit)
        lines.append(f"dac_state {bit} {1e-07 + current:.9g} {2e-07 + 1.5 * current:.9g}")
    return lines


def test_dac_states_fit_both_dacs():
    weights = [1.0, 2.0, 4.0, 8.0, 16.0, 32.0]
    mod, bias = model.dac_states(dac_lines(weights))
    assert mod[0] == pytest.approx(1e-7)
    assert bias[0] == pytest.approx(2e-7)
    assert fit.dac_current(*mod, 40) == pytest.approx(fit.dac_current(1e-7, 110e-6, 0.08, 0.3, weights, 40), rel=0.005)
    assert fit.dac_current(*bias, 40) / fit.dac_current(*mod, 40) == pytest.approx(1.5, rel=0.01)


def test_dac_states_refuse_a_garbled_or_missing_line():
    lines = dac_lines([1.0, 2.0, 4.0, 8.0, 16.0, 32.0])
    with pytest.raises(ValueError):
        model.dac_states(lines[:3] + ["dac_state 2 1.2e-4"] + lines[4:])
    with pytest.raises(ValueError):
        model.dac_states(lines[:3] + ["dac_state 2 nonsense 1e-4"] + lines[4:])
    with pytest.raises(ValueError):
        model.dac_states(lines[:-1])


def test_model_lines_carry_every_parameter():
    lines = model.model_lines({"front_tau": 2.5e-11, "keep": 1.7e-3})
    assert lines[0].startswith(".subckt laser_driver inp inn out iref")
    assert lines[-1] == ".model laser_driver_fitted laser_driver front_tau=2.5e-11 keep=0.0017"

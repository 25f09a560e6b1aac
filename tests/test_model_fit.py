import numpy as np
import pytest
from scipy.constants import k as BOLTZMANN

from zandla_rf import (
    cell_parameters,
    cell_y,
    gate_bias_parameters,
    gate_bias_y,
    noise_gamma,
    shunt_parameters,
    y_matrix,
)

FREQUENCY = np.linspace(0.25e9, 12e9, 48)
CELL = {
    "gm": 0.047,
    "zero_time": 2.9e-12,
    "pole_time": 1.3e-12,
    "gate_capacitance": 380e-15,
    "channel_capacitance": 220e-15,
    "channel_resistance": 43.0,
    "drain_conductance": 0.22e-3,
    "drain_capacitance": 250e-15,
    "drain_resistance": 3.2,
    "feedback_capacitance": 14.6e-15,
}


def drives(y, seed=5):
    # two runs through source impedances, so neither port voltage is ideal
    rng = np.random.default_rng(seed)
    runs = []
    for _ in range(2):
        voltages = rng.normal(size=(FREQUENCY.size, 2)) + 1j * rng.normal(size=(FREQUENCY.size, 2))
        currents = np.einsum("fij,fj->fi", y, voltages)
        runs.append((voltages[:, 0], voltages[:, 1], currents[:, 0], currents[:, 1]))
    return runs


def test_y_matrix_from_two_drives():
    y = cell_y(FREQUENCY, CELL)
    first, second = drives(y)
    assert np.allclose(y_matrix(first, second), y, rtol=1e-9, atol=0)


def test_y_matrix_needs_independent_drives():
    first, _ = drives(cell_y(FREQUENCY, CELL))
    with pytest.raises(ValueError):
        y_matrix(first, first)
    with pytest.raises(ValueError):
        y_matrix(first, first[:3])


def test_cell_round_trip():
    fitted = cell_parameters(FREQUENCY, cell_y(FREQUENCY, CELL))
    for name, value in CELL.items():
        assert fitted[name] == pytest.approx(value, rel=1e-4), name


def test_cell_inverted_transconductance_fails():
    inverted = dict(CELL, gm=-CELL["gm"])
    with pytest.raises(ValueError):
        cell_parameters(FREQUENCY, cell_y(FREQUENCY, inverted))


def test_cell_garbled_y_fails():
    y = cell_y(FREQUENCY, CELL)
    y[4, 1, 0] = np.nan
    with pytest.raises(ValueError):
        cell_parameters(FREQUENCY, y)
    with pytest.raises(ValueError):
        cell_parameters(FREQUENCY[:-1], cell_y(FREQUENCY, CELL))
    with pytest.raises(ValueError):
        cell_parameters(FREQUENCY / 100, cell_y(FREQUENCY / 100, CELL))


def test_noise_gamma():
    kelvin = 300.15
    noise = np.full(3, 4 * BOLTZMANN * kelvin * 0.8 * CELL["gm"])
    assert noise_gamma(noise, CELL["gm"], kelvin) == pytest.approx(0.8)
    with pytest.raises(ValueError):
        noise_gamma(np.array([1e-22, np.nan]), CELL["gm"], kelvin)
    with pytest.raises(ValueError):
        noise_gamma(np.array([]), CELL["gm"], kelvin)


def test_shunt_in_both_orders():
    frequency = np.array([1e8, 2e9])
    admittance = 0.02 * (1 + 0.01 * frequency / 1e9) + 2j * np.pi * frequency * 300e-15
    for order in (slice(None), slice(None, None, -1)):
        conductance, capacitance = shunt_parameters(frequency[order], admittance[order])
        assert conductance == pytest.approx(0.02 * 1.001)
        assert capacitance == pytest.approx(300e-15)


def test_shunt_garbled_fails():
    with pytest.raises(ValueError):
        shunt_parameters(np.array([1e8, 2e9]), np.array([-0.02, 0.02 + 1e-3j]))
    with pytest.raises(ValueError):
        shunt_parameters(np.array([1e8]), np.array([0.02]))
    with pytest.raises(ValueError):
        shunt_parameters(np.array([1e8, 2e9]), np.array([0.02, np.inf]))


# VGB

GATE_BIAS_FREQUENCY = np.logspace(6, np.log10(5e9), 75)
GATE_BIAS = {"capacitance": 200e-12, "conductance": 0.0198, "loop_frequency": 63e6, "loop_quality": 0.54}


def test_gate_bias_known_answer():
    # 200 pF and 50.5 ohm at DC; at f0 the loop's share is -j Q G
    admittance = gate_bias_y(GATE_BIAS_FREQUENCY, GATE_BIAS)
    assert gate_bias_y([1.0], GATE_BIAS)[0].real == pytest.approx(0.0198)
    assert gate_bias_y([63e6], GATE_BIAS)[0] == pytest.approx(
        2j * np.pi * 63e6 * 200e-12 - 0.54j * 0.0198)
    fitted = gate_bias_parameters(GATE_BIAS_FREQUENCY, admittance)
    for name, value in GATE_BIAS.items():
        assert fitted[name] == pytest.approx(value, rel=1e-4), name


def test_gate_bias_in_reverse_order():
    admittance = gate_bias_y(GATE_BIAS_FREQUENCY, GATE_BIAS)
    fitted = gate_bias_parameters(GATE_BIAS_FREQUENCY[::-1], admittance[::-1])
    assert fitted["loop_frequency"] == pytest.approx(63e6, rel=1e-4)


def test_gate_bias_garbled_fails():
    admittance = gate_bias_y(GATE_BIAS_FREQUENCY, GATE_BIAS)
    with pytest.raises(ValueError):
        gate_bias_parameters(GATE_BIAS_FREQUENCY, np.conj(admittance))
    with pytest.raises(ValueError):
        gate_bias_parameters(GATE_BIAS_FREQUENCY, -admittance)
    with pytest.raises(ValueError):
        gate_bias_parameters(GATE_BIAS_FREQUENCY[:-1], admittance)
    with pytest.raises(ValueError):
        gate_bias_parameters(GATE_BIAS_FREQUENCY[:5], admittance[:5])
    broken = admittance.copy()
    broken[20] = np.nan
    with pytest.raises(ValueError):
        gate_bias_parameters(GATE_BIAS_FREQUENCY, broken)


def test_gate_bias_outside_its_form_fails():
    # a conductance that never rolls off, then a step the form cannot follow
    flat = 0.02 + 2j * np.pi * GATE_BIAS_FREQUENCY * 200e-12
    with pytest.raises(ValueError):
        gate_bias_parameters(GATE_BIAS_FREQUENCY, flat)
    stepped = gate_bias_y(GATE_BIAS_FREQUENCY, GATE_BIAS) * np.where(GATE_BIAS_FREQUENCY > 1e8, 1.3, 1.0)
    with pytest.raises(ValueError):
        gate_bias_parameters(GATE_BIAS_FREQUENCY, stepped)

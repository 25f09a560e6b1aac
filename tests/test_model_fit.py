import numpy as np
import pytest
from scipy.constants import k as BOLTZMANN

from zandla_rf import cell_parameters, cell_y, noise_gamma, shunt_parameters, y_matrix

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

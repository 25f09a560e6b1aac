import numpy as np
import pytest

from zandla_rf import available_dbm, power_dbm, taylor_terms, tone_amplitudes, two_tone_intercept

TONES = (1.99e9, 2.01e9)
PRODUCTS = (2 * TONES[0] - TONES[1], 2 * TONES[1] - TONES[0])
WINDOW = 100e-9


def uneven_time(stop, step=1e-12, seed=3):
    # simulator-like time points, 0.5 to 1.5 steps apart
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(1.2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


# Taylor terms

VOLTAGE = np.linspace(0.35, 0.65, 301)


def drain_current(voltage, center=0.5, gm=0.044, gm2=0.2, gm3=0.35):
    v = voltage - center
    return 3.5e-3 + gm * v + gm2 * v ** 2 + gm3 * v ** 3 + 2.0 * v ** 4 - 5.0 * v ** 5


def test_taylor_known_answer():
    gm, gm2, gm3 = taylor_terms(VOLTAGE, drain_current(VOLTAGE), 0.5, 0.06)
    assert gm == pytest.approx(0.044, rel=1e-6)
    assert gm2 == pytest.approx(0.2, rel=1e-4)
    assert gm3 == pytest.approx(0.35, rel=1e-4)


def test_taylor_sign_and_centre():
    current = drain_current(VOLTAGE, center=0.48, gm2=-0.1, gm3=-0.7)
    gm, gm2, gm3 = taylor_terms(VOLTAGE, current, 0.48, 0.06)
    assert gm == pytest.approx(0.044, rel=1e-6)
    assert gm2 == pytest.approx(-0.1, rel=1e-4)
    assert gm3 == pytest.approx(-0.7, rel=1e-4)


@pytest.mark.parametrize("voltage, current, span", [
    (VOLTAGE, drain_current(VOLTAGE), 0.2),
    (VOLTAGE[:-1], drain_current(VOLTAGE), 0.06),
    (VOLTAGE, np.where(VOLTAGE > 0.52, np.nan, drain_current(VOLTAGE)), 0.06),
    (VOLTAGE[::40], drain_current(VOLTAGE[::40]), 0.06),
])
def test_taylor_bad_sweep_fails(voltage, current, span):
    with pytest.raises(ValueError):
        taylor_terms(voltage, current, 0.5, span)


# tone amplitudes

def test_tone_amplitudes_on_uneven_points():
    time = uneven_time(115e-9)
    signal = np.cos(2 * np.pi * TONES[0] * time) + 1e-3 * np.sin(2 * np.pi * PRODUCTS[1] * time)
    found = tone_amplitudes(time, signal, [TONES[0], TONES[1], PRODUCTS[1]], 10e-9, WINDOW)
    assert abs(found[0]) == pytest.approx(1.0, rel=1e-4)
    assert abs(found[1]) < 1e-6
    assert abs(found[2]) == pytest.approx(1e-3, rel=1e-3)


def test_tone_window_must_be_coherent_and_inside():
    time = uneven_time(115e-9)
    signal = np.cos(2 * np.pi * TONES[0] * time)
    with pytest.raises(ValueError):
        tone_amplitudes(time, signal, [1.995e9], 10e-9, WINDOW)
    with pytest.raises(ValueError):
        tone_amplitudes(time, signal, [TONES[0]], 20e-9, WINDOW)


def test_tone_garbled_signal_fails():
    time = uneven_time(115e-9)
    signal = np.cos(2 * np.pi * TONES[0] * time)
    signal[500] = np.nan
    with pytest.raises(ValueError):
        tone_amplitudes(time, signal, [TONES[0]], 0, WINDOW)
    with pytest.raises(ValueError):
        tone_amplitudes(time[::-1], signal, [TONES[0]], 0, WINDOW)


# powers

def test_power_units():
    # 1 V peak across 50 ohm is 10 mW; a 2 V source behind 50 ohm makes it available
    assert power_dbm(1.0) == pytest.approx(10.0)
    assert available_dbm(2.0) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        power_dbm(0.0)


# two-tone intercept

def cubic_outputs(amplitudes, a=1.0, b=-2.0):
    time = uneven_time(115e-9)
    lower, upper = [[], []], [[], []]
    for amplitude in amplitudes:
        x = amplitude * (np.cos(2 * np.pi * TONES[0] * time) + np.cos(2 * np.pi * TONES[1] * time))
        y = a * x + b * x ** 3
        levels = power_dbm(tone_amplitudes(time, y, TONES + PRODUCTS, 10e-9, WINDOW))
        lower[0].append(levels[0])
        upper[0].append(levels[1])
        lower[1].append(levels[2])
        upper[1].append(levels[3])
    return lower, upper


def test_intercept_of_a_known_cubic():
    # y = x - 2 x^3 intercepts at x = sqrt(4 / (3 * 2))
    intercept = power_dbm(np.sqrt(4 / 6))
    amplitudes = np.sqrt(4 / 6) * 10 ** (-np.array([40, 35, 30]) / 20)
    lower, upper = cubic_outputs(amplitudes)
    result = two_tone_intercept(power_dbm(amplitudes), lower, upper)
    assert result["iip3_dbm"] == pytest.approx(intercept, abs=0.05)
    assert result["slope"] == pytest.approx(3.0, abs=0.02)


def straight_lines(inputs, intercept, gain=10.0):
    fundamental = inputs + gain
    product = 3 * inputs + gain - 2 * intercept
    return fundamental, product


def test_worse_side_in_both_orders():
    inputs = np.array([-30.0, -25.0, -20.0])
    low = straight_lines(inputs, 2.0)
    high = straight_lines(inputs, 5.0)
    first = two_tone_intercept(inputs, low, high)
    second = two_tone_intercept(inputs, high, low)
    assert first["iip3_dbm"] == pytest.approx(2.0)
    assert first["side"] == "lower"
    assert second["iip3_dbm"] == pytest.approx(2.0)
    assert second["side"] == "upper"


def test_slope_out_of_cubic_region_fails():
    inputs = np.array([-30.0, -25.0, -20.0])
    fundamental = inputs + 10
    with pytest.raises(ValueError):
        two_tone_intercept(inputs, (fundamental, 2 * inputs - 20), straight_lines(inputs, 2.0))
    with pytest.raises(ValueError):
        two_tone_intercept(inputs, straight_lines(inputs, 2.0), (fundamental, 3.5 * inputs - 10))


@pytest.mark.parametrize("inputs, low", [
    (np.array([-30.0, -25.0, -20.0]), (np.array([-20.0, -15.0]), np.array([-80.0, -65.0]))),
    (np.array([-30.0, -25.0, -20.0]), (np.array([-20.0, -15.0, np.nan]), np.array([-80.0, -65.0, -50.0]))),
    (np.array([-20.0]), (np.array([-10.0]), np.array([-50.0]))),
])
def test_garbled_levels_fail(inputs, low):
    with pytest.raises(ValueError):
        two_tone_intercept(inputs, low, low)

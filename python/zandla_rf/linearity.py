"""Weakly nonlinear transfer and two-tone intercept."""

import numpy as np

from .samples import paired

# A tone's window must hold a whole number of its periods to this share of one period
COHERENCE = 1e-6


def taylor_terms(voltage, current, center, span, degree=5):
    """First, second and third Taylor coefficients of current(voltage) about center.

    A polynomial of the given degree is fitted over center +- span, so that
    i = i0 + g1 v + g2 v^2 + g3 v^3 + ... with v = voltage - center.
    """
    voltage, current = paired(voltage, current, "voltage", "current")
    if not span > 0 or degree < 3:
        raise ValueError(f"need a positive span and a degree of 3 or more, got {span} and {degree}")
    if voltage.min() > center - span * (1 - 1e-9) or voltage.max() < center + span * (1 - 1e-9):
        raise ValueError(f"the sweep {voltage.min():g} to {voltage.max():g} V does not cover "
                         f"{center:g} +- {span:g} V")

    inside = np.abs(voltage - center) <= span * (1 + 1e-9)
    if np.count_nonzero(inside) < 3 * (degree + 1):
        raise ValueError(f"{np.count_nonzero(inside)} points within the span, too few for degree {degree}")

    # fit on v / span so the normal equations stay well scaled
    scaled = (voltage[inside] - center) / span
    coefficients = np.polynomial.polynomial.polyfit(scaled, current[inside], degree)
    return tuple(float(coefficients[order] / span ** order) for order in (1, 2, 3))


def tone_amplitudes(time, signal, frequencies, start, window):
    """Complex amplitude of each tone over [start, start + window].

    The signal may come on the simulator's own uneven time points: it is
    taken as piecewise linear and integrated against each tone exactly
    enough when the steps are small against a period. Every tone must
    complete a whole number of cycles in the window.
    """
    time, signal = paired(time, signal, "time", "signal")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not rise")
    stop = start + window
    if not window > 0 or start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the run "
                         f"({time[0]:g} to {time[-1]:g} s)")

    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    steps = np.diff(points)

    amplitudes = []
    for frequency in frequencies:
        cycles = frequency * window
        if abs(cycles - round(cycles)) > COHERENCE * max(cycles, 1):
            raise ValueError(f"{frequency:g} Hz makes {cycles:.6f} cycles in the window, not a whole number")
        product = values * np.exp(-2j * np.pi * frequency * (points - start))
        amplitudes.append(np.sum((product[1:] + product[:-1]) / 2 * steps) * 2 / window)
    return np.array(amplitudes)


def power_dbm(amplitude, resistance=50.0):
    """Power of a sine of the given peak voltage into resistance, in dBm."""
    amplitude = np.abs(np.asarray(amplitude))
    if np.any(amplitude <= 0):
        raise ValueError("a tone has no amplitude, so it has no power in dB")
    return 10 * np.log10(amplitude ** 2 / (2 * resistance) / 1e-3)


def available_dbm(source_amplitude, resistance=50.0):
    """Available power of a source of the given peak EMF behind resistance, in dBm."""
    return power_dbm(np.asarray(source_amplitude, dtype=float) / 2, resistance)


def two_tone_intercept(input_dbm, lower, upper, slope=3.0, tolerance=0.3):
    """Input third-order intercept of the worse side, in dBm.

    input_dbm holds the available power of each tone at each level. lower and
    upper are each (fundamental, product) in dBm at the output: the tone at f1
    with 2 f1 - f2, and the tone at f2 with 2 f2 - f1. Every product must
    rise by slope +- tolerance dB per dB over the levels, or the levels do
    not lie in the cubic region and no intercept is given. Each side's
    intercept is the mean over the levels of Pin + (Pfund - Pim3) / 2.
    """
    input_dbm = np.asarray(input_dbm, dtype=float)
    if input_dbm.ndim != 1 or input_dbm.size < 2:
        raise ValueError(f"need two levels or more, got {input_dbm.size}")
    if np.ptp(input_dbm) < 1:
        raise ValueError("the levels span less than 1 dB, so no slope can be read")

    results = {}
    for side, (fundamental, product) in (("lower", lower), ("upper", upper)):
        fundamental = np.asarray(fundamental, dtype=float)
        product = np.asarray(product, dtype=float)
        if fundamental.shape != input_dbm.shape or product.shape != input_dbm.shape:
            raise ValueError(f"{side} side: {fundamental.shape} and {product.shape} "
                             f"for {input_dbm.size} levels")
        if not (np.all(np.isfinite(fundamental)) and np.all(np.isfinite(product))):
            raise ValueError(f"{side} side holds a value that is not finite")
        rise = np.polyfit(input_dbm, product, 1)[0]
        if abs(rise - slope) > tolerance:
            raise ValueError(f"{side} product rises {rise:.3f} dB per dB, not {slope} +- {tolerance}")
        intercept = np.mean(input_dbm + (fundamental - product) / 2)
        results[side] = (float(intercept), float(rise))

    worst = min(results, key=lambda side: results[side][0])
    return {"iip3_dbm": results[worst][0], "slope": results[worst][1], "side": worst,
            "lower_dbm": results["lower"][0], "upper_dbm": results["upper"][0]}

"""The gain control's law from a sweep of the cascode gate: the gate for a gain step, and rises."""

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from .raw import read_raw


def s21_from_noise_db(output_noise, input_noise):
    """|S21| in dB from the onoise_spectrum and inoise_spectrum of one .noise run.

    The input noise is the output noise referred to the driving source's voltage, so
    their ratio is |V2 / Vs|, and S21 = 2 V2 / Vs for a source behind the port's
    resistance and a matched load. A sweep point thus gives the gain and the noise
    figure from one analysis and one operating point.
    """
    output_noise = np.asarray(output_noise, dtype=float)
    input_noise = np.asarray(input_noise, dtype=float)
    if output_noise.shape != input_noise.shape:
        raise ValueError(f"output noise {output_noise.shape} and input noise {input_noise.shape} do not pair up")
    if not (np.all(np.isfinite(output_noise)) and np.all(np.isfinite(input_noise))):
        raise ValueError("a noise density is not finite")
    if np.any(output_noise <= 0) or np.any(input_noise <= 0):
        raise ValueError("a noise density is zero or negative")
    return 20 * np.log10(2 * output_noise / input_noise)


def _sweep(vcas, s21_db, least):
    vcas = np.asarray(vcas, dtype=float)
    s21_db = np.asarray(s21_db, dtype=float)
    if vcas.ndim != 1 or vcas.shape != s21_db.shape or vcas.size < least:
        raise ValueError(f"need {least} or more sweep points with one gain each, got {vcas.shape} and {s21_db.shape}")
    if not (np.all(np.isfinite(vcas)) and np.all(np.isfinite(s21_db))):
        raise ValueError("a sweep point or its gain is not finite")
    order = np.argsort(vcas)[::-1]
    if np.any(np.diff(vcas[order]) == 0):
        raise ValueError("two sweep points share one VCAS")
    return vcas[order], s21_db[order]


def vcas_for_step(vcas, s21_db, step_db):
    """VCAS where S21 first falls step_db under its value at the sweep's highest VCAS.

    Walking down from the highest point, the first pair of neighbours that straddles the
    target brackets it. A cubic spline through every point is solved inside that pair,
    which holds the law's bend below 0.6 V far better than a straight line between points
    50 mV apart.
    """
    if not step_db > 0:
        raise ValueError(f"the gain step must be positive, got {step_db}")
    vcas, s21_db = _sweep(vcas, s21_db, 4)
    target = s21_db[0] - step_db
    below = np.flatnonzero(s21_db <= target)
    if below.size == 0:
        raise ValueError(f"S21 never falls {step_db} dB under {s21_db[0]:.3f} dB down to VCAS = {vcas[-1]:.3f} V")
    low = below[0]

    ascending = CubicSpline(vcas[::-1], s21_db[::-1])
    return float(brentq(lambda level: ascending(level) - target, vcas[low], vcas[low - 1], xtol=1e-7))


def rises(vcas, s21_db):
    """Largest change of S21 from one sweep point to the next lower VCAS, and the count of rises.

    The largest change is negative when S21 falls at every step.
    """
    vcas, s21_db = _sweep(vcas, s21_db, 2)
    steps = np.diff(s21_db)
    return float(steps.max()), int(np.count_nonzero(steps > 0))


def nodeset_lines(path, leave_out=()):
    """.nodeset lines for every node voltage in the operating point of an ASCII raw file.

    Device-internal nodes (names with #) and the nodes named in leave_out are left out.
    """
    vectors = read_raw(path)
    lines = []
    for name, values in vectors.items():
        if not (name.startswith("v(") and name.endswith(")")) or "#" in name:
            continue
        if name[2:-1] in leave_out:
            continue
        if values.size != 1:
            raise ValueError(f"{path}: {name} holds {values.size} points, not one operating point")
        lines.append(f".nodeset {name}={values[0]:.9g}")
    if not lines:
        raise ValueError(f"{path}: no node voltages")
    return lines

"""Parameters of the behavioural model from block simulations."""

import numpy as np
from scipy.constants import k as BOLTZMANN
from scipy.optimize import least_squares

from .samples import paired

# band over which the cell's small-signal elements are fitted
CELL_BAND = (0.25e9, 12e9)


def y_matrix(drive1, drive2):
    """Two-port Y-parameters from two ac runs.

    Each drive is (v1, v2, i1, i2): both port voltages and the currents into
    both ports, one complex value a frequency. The two runs must excite the
    ports independently, so the port voltages need not be ideal.
    """
    arrays = []
    for label, drive in (("drive1", drive1), ("drive2", drive2)):
        if len(drive) != 4:
            raise ValueError(f"{label} must hold (v1, v2, i1, i2)")
        arrays.append([np.asarray(value, dtype=complex) for value in drive])
    shape = arrays[0][0].shape
    if len(shape) != 1 or shape[0] == 0:
        raise ValueError("port values must be non-empty 1-D arrays")
    for drive in arrays:
        for value in drive:
            if value.shape != shape:
                raise ValueError(f"port values of shapes {value.shape} and {shape} do not pair up")
            if not np.all(np.isfinite(value)):
                raise ValueError("a port value is not finite")

    voltages = np.stack([np.stack(arrays[0][:2], axis=-1), np.stack(arrays[1][:2], axis=-1)], axis=-1)
    currents = np.stack([np.stack(arrays[0][2:], axis=-1), np.stack(arrays[1][2:], axis=-1)], axis=-1)
    if np.any(np.abs(np.linalg.det(voltages)) < 1e-30):
        raise ValueError("the two drives do not excite the ports independently")
    return currents @ np.linalg.inv(voltages)


def _slope(x, y):
    """Least-squares slope of y against x through the origin."""
    return float(np.dot(x, y) / np.dot(x, x))


def _shunt_with_branch(omega, admittance, direct, series):
    """Fit direct + series R-C to a shunt admittance.

    direct is "capacitance" or "conductance", the element straight to ground;
    the branch is a capacitance behind a resistance. The fit is on the
    relative error, so low and high frequencies weigh alike.
    """
    def model(values):
        first, capacitance, resistance = values
        branch = 1 / (resistance + 1 / (1j * omega * capacitance))
        return (1j * omega * first if direct == "capacitance" else first) + branch

    def residual(values):
        error = (model(values) - admittance) / np.abs(admittance)
        return np.concatenate((error.real, error.imag))

    total = _slope(omega, admittance.imag)
    if not total > 0:
        raise ValueError(f"shunt admittance shows no capacitance ({total:g} F)")
    start = [0.3 * total if direct == "capacitance" else max(float(np.min(admittance.real)), 1e-9),
             0.7 * total if direct == "capacitance" else total, series]
    scale = np.array([total if direct == "capacitance" else start[0], total, series])
    result = least_squares(lambda values: residual(values * scale), np.array(start) / scale,
                           bounds=(0, np.inf), x_scale=1.0, xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if not result.success:
        raise ValueError(f"shunt fit did not converge: {result.message}")
    return [float(value) for value in result.x * scale]


def cell_parameters(frequency, y, band=CELL_BAND):
    """Small-signal elements of a gain cell from its Y-parameters.

    Port 1 is the gate and port 2 the drain. The gate has a capacitance to
    ground and a channel capacitance behind the channel's resistance, whose
    voltage v drives the drain current gm v (1 - j w a) / (1 + j w b). The
    zero time a and pole time b stand for the channel's delay and the cascode
    node's pole together. The drain has a conductance and a capacitance behind
    a small resistance, and a feedback capacitance joins gate and drain.
    """
    frequency = np.asarray(frequency, dtype=float)
    y = np.asarray(y, dtype=complex)
    if frequency.ndim != 1 or y.shape != (frequency.size, 2, 2):
        raise ValueError(f"frequency {frequency.shape} and Y {y.shape} do not pair up")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(y))):
        raise ValueError("a frequency or Y-parameter is not finite")
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 6:
        raise ValueError(f"{np.count_nonzero(inside)} points in the band {band}, need 6")
    omega = 2 * np.pi * frequency[inside]
    y11, y12, y21, y22 = (y[inside, row, column] for row, column in ((0, 0), (0, 1), (1, 0), (1, 1)))

    # feedback, then the gate and drain to ground
    feedback_capacitance = _slope(omega, -y12.imag)
    gate_capacitance, channel_capacitance, channel_resistance = _shunt_with_branch(
        omega, y11 + y12, "capacitance", series=10.0)
    drain_conductance, drain_capacitance, drain_resistance = _shunt_with_branch(
        omega, y22 + y12, "conductance", series=1.0)

    # transfer behind the channel's R-C: t (1 + j w b) = gm - j w gm a, linear in gm, gm a and b
    transfer = (y21 - y12) * (1 + 1j * omega * channel_resistance * channel_capacitance)
    matrix = np.stack([np.ones_like(omega), -1j * omega, -1j * omega * transfer], axis=1)
    weight = 1 / np.abs(transfer)
    solution = np.linalg.lstsq(
        np.concatenate([matrix.real, matrix.imag]) * np.concatenate([weight, weight])[:, None],
        np.concatenate([transfer.real, transfer.imag]) * np.concatenate([weight, weight]),
        rcond=None)[0]
    gm, zero_time, pole_time = solution[0], solution[1] / solution[0], solution[2]

    parameters = {
        "gm": float(gm),
        "zero_time": float(zero_time),
        "pole_time": float(pole_time),
        "gate_capacitance": gate_capacitance,
        "channel_capacitance": channel_capacitance,
        "channel_resistance": channel_resistance,
        "drain_capacitance": drain_capacitance,
        "drain_resistance": drain_resistance,
        "drain_conductance": drain_conductance,
        "feedback_capacitance": feedback_capacitance,
    }
    for name in ("gm", "channel_capacitance", "channel_resistance"):
        if not parameters[name] > 0:
            raise ValueError(f"{name} fitted as {parameters[name]:g}, not positive")
    return parameters


def cell_y(frequency, parameters):
    """Y-parameters of the cell that cell_parameters describes, for its tests and checks."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    channel = parameters["channel_resistance"] * parameters["channel_capacitance"]
    gate = 1j * omega * parameters["gate_capacitance"] + 1 / (
        parameters["channel_resistance"] + 1 / (1j * omega * parameters["channel_capacitance"]))
    drain = parameters["drain_conductance"] + 1 / (
        parameters["drain_resistance"] + 1 / (1j * omega * parameters["drain_capacitance"]))
    feedback = 1j * omega * parameters["feedback_capacitance"]
    transfer = (parameters["gm"] * (1 - 1j * omega * parameters["zero_time"])
                / (1 + 1j * omega * parameters["pole_time"]) / (1 + 1j * omega * channel))
    y = np.empty((omega.size, 2, 2), dtype=complex)
    y[:, 0, 0] = gate + feedback
    y[:, 0, 1] = -feedback
    y[:, 1, 0] = transfer - feedback
    y[:, 1, 1] = drain + feedback
    return y


def noise_gamma(drain_noise, gm, kelvin):
    """Channel noise factor from the drain's noise current density in A^2/Hz."""
    drain_noise = np.asarray(drain_noise, dtype=float)
    if drain_noise.size == 0 or not np.all(np.isfinite(drain_noise)) or np.any(drain_noise <= 0):
        raise ValueError("drain noise must be positive and finite")
    if not gm > 0 or not kelvin > 0:
        raise ValueError(f"gm {gm} and temperature {kelvin} K must be positive")
    return float(np.mean(drain_noise)) / (4 * BOLTZMANN * kelvin * gm)


def shunt_parameters(frequency, admittance):
    """Conductance at the lowest frequency and capacitance at the highest, of a shunt admittance."""
    frequency, admittance = paired(frequency, admittance, "frequency", "admittance", complex)
    low, high = np.argmin(frequency), np.argmax(frequency)
    conductance = float(admittance[low].real)
    capacitance = float(admittance[high].imag / (2 * np.pi * frequency[high]))
    if not conductance > 0:
        raise ValueError(f"conductance {conductance:g} S is not positive")
    return conductance, capacitance


def gate_bias_y(frequency, parameters):
    """Admittance of VGB to ground that gate_bias_parameters describes."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    ratio = 1j * omega / (2 * np.pi * parameters["loop_frequency"])
    return (1j * omega * parameters["capacitance"]
            + parameters["conductance"] / (1 + ratio / parameters["loop_quality"] + ratio ** 2))


def gate_bias_parameters(frequency, admittance, tolerance=0.05):
    """Elements of VGB's admittance to ground, TERM_G apart.

    The decoupling is a capacitance C. The bias block drives VGB with a
    conductance G that its follower loop loses above the loop's natural
    frequency f0, as a second-order low-pass of quality Q:
    Y = j w C + G / (1 + j (f / f0) / Q - (f / f0)^2). The fit is on the
    relative error, and fails if any point is off by more than tolerance.
    """
    frequency, admittance = paired(frequency, admittance, "frequency", "admittance", complex)
    order = np.argsort(frequency)
    frequency, admittance = frequency[order], admittance[order]
    if frequency[0] <= 0 or frequency.size < 8:
        raise ValueError(f"need 8 positive frequencies or more, got {frequency.size} from {frequency[0]:g} Hz")

    # starts: G at the lowest frequency, C at the highest, f0 where G has halved
    conductance = float(admittance[0].real)
    capacitance = float(admittance[-1].imag / (2 * np.pi * frequency[-1]))
    if not (conductance > 0 and capacitance > 0):
        raise ValueError(f"VGB shows {conductance:g} S and {capacitance:g} F, both must be positive")
    halved = np.nonzero(admittance.real < conductance / 2)[0]
    if halved.size == 0:
        raise ValueError("the bias block's conductance does not roll off within the sweep")
    start = np.array([capacitance, conductance, frequency[halved[0]], 0.7])
    names = ("capacitance", "conductance", "loop_frequency", "loop_quality")

    def residual(scaled):
        error = gate_bias_y(frequency, dict(zip(names, scaled * start))) / admittance - 1
        return np.concatenate((error.real, error.imag))

    result = least_squares(residual, np.ones(4), bounds=(1e-6, np.inf), xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if not result.success:
        raise ValueError(f"VGB fit did not converge: {result.message}")
    parameters = {name: float(value) for name, value in zip(names, result.x * start)}
    worst = float(np.max(np.abs(gate_bias_y(frequency, parameters) / admittance - 1)))
    if worst > tolerance:
        raise ValueError(f"VGB fit is off by {100 * worst:.1f}% at worst, more than {100 * tolerance:g}%")
    return parameters

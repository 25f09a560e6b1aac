"""Two-port S-parameters from the port voltages of two ac runs."""

import numpy as np
import skrf

from .wrdata import read_wrdata


def s_network(frequency, port1_drive, port2_drive, resistance=50.0, amplitude=1.0):
    """Build a skrf.Network from the port voltages of two ac runs.

    port1_drive holds (V1, V2) from the run with the source at port 1 and
    port 2 terminated, port2_drive the same from the run driving port 2. Each
    port is a source of ac amplitude `amplitude` behind `resistance` ohms, and
    V1, V2 are taken on the two-port side of those resistors. The
    S-parameters are referred to `resistance`, so S11 = 2 V1 / Vs - 1 and
    S21 = 2 V2 / Vs.
    """
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size == 0:
        raise ValueError("frequency must be a non-empty 1-D array")
    if not np.all(np.isfinite(frequency)) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be finite and strictly increasing")
    if not resistance > 0:
        raise ValueError(f"port resistance must be positive, got {resistance}")
    if amplitude == 0:
        raise ValueError("source amplitude must not be zero")

    voltages = []
    for label, drive in (("port1_drive", port1_drive), ("port2_drive", port2_drive)):
        if len(drive) != 2:
            raise ValueError(f"{label} must hold (V1, V2)")
        for port, voltage in enumerate(drive, start=1):
            voltage = np.asarray(voltage, dtype=complex)
            if voltage.shape != frequency.shape:
                raise ValueError(
                    f"{label} V{port} has shape {voltage.shape}, "
                    f"frequency {frequency.shape}"
                )
            if not np.all(np.isfinite(voltage)):
                raise ValueError(f"{label} V{port} is not finite")
            voltages.append(voltage)
    v1_drive1, v2_drive1, v1_drive2, v2_drive2 = voltages

    s = np.empty((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0] = 2 * v1_drive1 / amplitude - 1
    s[:, 1, 0] = 2 * v2_drive1 / amplitude
    s[:, 0, 1] = 2 * v1_drive2 / amplitude
    s[:, 1, 1] = 2 * v2_drive2 / amplitude - 1

    return skrf.Network(
        frequency=skrf.Frequency.from_f(frequency, unit="hz"),
        s=s,
        z0=resistance,
    )


def _read_drive(path, nodes):
    """Frequency and the port voltages (V1, V2) of one ac run's wrdata table."""
    frequency, vectors = read_wrdata(path, nodes)
    for node in nodes:
        if not np.iscomplexobj(vectors[node]):
            raise ValueError(f"{path}: {node} is real, expected ac data")
    return frequency, [vectors[node] for node in nodes]


def read_s_network(port1_path, port2_path, nodes=("v(p1)", "v(p2)"),
                   resistance=50.0, amplitude=1.0):
    """Read the wrdata tables of the two ac runs and build the network.

    `nodes` names the port 1 and port 2 voltage vectors as written in both
    tables.
    """
    frequency, drive1 = _read_drive(port1_path, nodes)
    frequency2, drive2 = _read_drive(port2_path, nodes)
    if frequency.shape != frequency2.shape or not np.allclose(
        frequency, frequency2, rtol=1e-9, atol=0
    ):
        raise ValueError(
            f"{port1_path} and {port2_path} do not share one frequency sweep"
        )
    return s_network(frequency, drive1, drive2, resistance, amplitude)


def read_forward(port1_path, nodes=("v(p1)", "v(p2)"), resistance=50.0, amplitude=1.0):
    """S11 and S21 from the wrdata table of the run that drives port 1 alone."""
    frequency, drive = _read_drive(port1_path, nodes)
    network = s_network(frequency, drive, [np.zeros_like(voltage) for voltage in drive], resistance, amplitude)
    return network.f, network.s[:, 0, 0], network.s[:, 1, 0]

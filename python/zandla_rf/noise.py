"""Noise figure and per-device noise shares from ngspice .noise results."""

from fnmatch import fnmatchcase

import numpy as np
from scipy.constants import k as BOLTZMANN

from .figures import value_at
from .raw import read_raw_table
from .wrdata import read_table

T0 = 290.0


def noise_figure_db(input_noise, source_kelvin, resistance=50.0):
    """Noise figure in dB from ngspice's inoise_spectrum in V/sqrt(Hz).

    inoise_spectrum refers all output noise to the input source, the output
    termination's noise included. The noise bench must therefore make that
    resistor noiseless (noisy=0), or its noise adds 1/|S21|^2 to the noise
    factor. source_kelvin is the temperature of the source resistor.
    """
    if not source_kelvin > 0:
        raise ValueError(f"source temperature must be positive kelvin, got {source_kelvin}")
    if not resistance > 0:
        raise ValueError(f"source resistance must be positive, got {resistance}")
    input_noise = np.asarray(input_noise, dtype=float)
    if not np.all(np.isfinite(input_noise)):
        raise ValueError("input noise holds NaN or inf")

    source = 4 * BOLTZMANN * source_kelvin * resistance
    factor = 1 + (input_noise ** 2 - source) / (4 * BOLTZMANN * T0 * resistance)

    # A factor below 1 means the input noise is less than the source resistor
    # alone makes, so the temperature or resistance passed in is wrong.
    if np.any(factor < 1 - 1e-6):
        raise ValueError(
            f"noise factor {factor.min():.6f} below 1, check the source "
            "temperature and resistance"
        )
    return 10 * np.log10(factor)


def read_noise_contributions(path):
    """Frequency, total output noise and per-device output noise from noise1.

    The table is a wrdata of the noise1 plot (all its vectors). ngspice writes
    an onoise_<device> vector for each noisy device, in V/sqrt(Hz) at the
    output, and an onoise_<device>_<source> vector for each of its noise
    sources, but only when .noise gets a points-per-summary value (its last
    argument). Use 1, since a larger value thins the whole plot to every n-th
    frequency.

    A name that is another device's name followed by an underscore is taken
    as one of its sources and left out. Should that hit a real device (r1 and
    r1_bias), its power goes missing and noise_shares fails its sum check.
    """
    header, table = read_table(path)
    return _device_totals(path, table[:, 0], _columns(path, header[1:], table[:, 1:]))


def read_noise_raw(path):
    """The same from an ASCII raw file of the noise1 plot.

    OSDI devices such as the kit's rppd name their noise sources with spaces,
    which a wrdata header cannot carry, so benches with them write a raw file.
    """
    names, table = read_raw_table(path)
    if names[0] != "frequency":
        raise ValueError(f"{path}: scale is {names[0]!r}, not a noise1 plot")
    return _device_totals(path, table[:, 0], _columns(path, names[1:], table[:, 1:]))


def _columns(path, names, table):
    # Some devices repeat a noise source's name (PSP's two flicker terms), which
    # is harmless, but a repeated device total cannot be told apart.
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, []).append(index)
    for name in _devices(columns):
        if len(columns[name]) > 1:
            raise ValueError(f"{path}: device vector {name} appears twice")
    return {name: table[:, found[0]] for name, found in columns.items()}


def _devices(names):
    noise_names = [
        name for name in names
        if name.startswith("onoise_") and name != "onoise_spectrum"
    ]
    return [
        name for name in noise_names
        if not any(name.startswith(other + "_") for other in noise_names)
    ]


def _device_totals(path, frequency, vectors):
    if "onoise_spectrum" not in vectors:
        raise ValueError(f"{path}: no onoise_spectrum, not a noise1 table")

    devices = _devices(vectors)
    if not devices:
        raise ValueError(
            f"{path}: no per-device noise vectors "
            "(give .noise a points-per-summary value of 1)"
        )

    contributions = {name.removeprefix("onoise_"): vectors[name] for name in devices}
    return frequency, vectors["onoise_spectrum"], contributions


def noise_shares(frequency, output_noise, contributions, groups, at, tolerance=1e-6):
    """Each group's share of the output noise power at one frequency.

    groups maps a group name to glob patterns on device names as ngspice
    spells them (r.xatt.rb, n.xm1.nsg13_lv_nmos). A device goes to the first
    group with a matching pattern. Every device must land in a group, every
    group must get a device, and the shares must add up to 1.
    """
    total = value_at(frequency, np.asarray(output_noise, dtype=float) ** 2, at)
    if not total > 0:
        raise ValueError(f"no output noise at {at:g} Hz")

    members = {group: [] for group in groups}
    unassigned = []
    for device in contributions:
        for group, patterns in groups.items():
            if isinstance(patterns, str):
                patterns = [patterns]
            if any(fnmatchcase(device, pattern.lower()) for pattern in patterns):
                members[group].append(device)
                break
        else:
            unassigned.append(device)
    if unassigned:
        raise ValueError(f"devices in no group: {', '.join(unassigned)}")
    empty = [group for group, devices in members.items() if not devices]
    if empty:
        raise ValueError(f"groups with no device: {', '.join(empty)}")

    shares = {}
    for group, devices in members.items():
        power = sum(
            value_at(frequency, np.asarray(contributions[device], dtype=float) ** 2, at)
            for device in devices
        )
        shares[group] = power / total

    if abs(sum(shares.values()) - 1) > tolerance:
        raise ValueError(
            f"shares add up to {sum(shares.values()):.6f}, not 1, at {at:g} Hz"
        )
    return shares

"""Figures of merit over a frequency band."""

import numpy as np

# ngspice prints nine significant digits, so a sweep edge may come back a few
# parts in 1e9 off the value the bench asked for. We accept a band edge that
# close to the first or last point as covered.
EDGE_SLACK = 1e-8

PASSBAND = (1e8, 6e9)
STABILITY_BAND = (1e6, 20e9)


def value_at(frequency, values, at):
    """Interpolate values (dB, K, NF) linearly in frequency at one frequency."""
    frequency, values = _checked(frequency, values)
    at, _ = _covered(frequency, (at, at))
    return float(np.interp(at, frequency, values))


def largest(frequency, values, band):
    """Largest value over a band, for the worst |S11| or |S22| in dB."""
    _, band_values = _band_samples(frequency, values, band)
    return float(band_values.max())


def ripple(frequency, gain_db, band):
    """Half the peak-to-peak of the gain in dB over a band."""
    _, band_values = _band_samples(frequency, gain_db, band)
    return float(band_values.max() - band_values.min()) / 2


def bandwidth_3db(frequency, gain_db, band=PASSBAND):
    """First frequency above the band start where the gain falls 3 dB.

    The reference is the mean gain over the band, taken as the integral of
    the dB curve over linear frequency divided by the band width, so the
    spacing of the sweep points does not weigh it. The crossing is
    interpolated linearly between the two points around it.
    """
    band_frequency, band_values = _band_samples(frequency, gain_db, band)
    widths = np.diff(band_frequency)
    reference = np.sum(widths * (band_values[1:] + band_values[:-1]) / 2) / (
        band_frequency[-1] - band_frequency[0]
    )
    level = reference - 3

    frequency, gain_db = _checked(frequency, gain_db)
    start = band_frequency[0]
    above = frequency > start
    search_frequency = np.concatenate(([start], frequency[above]))
    search_values = np.concatenate(([band_values[0]], gain_db[above]))
    if search_values[0] <= level:
        raise ValueError(
            f"gain at the band start {start:g} Hz is already 3 dB below "
            f"the reference {reference:.3f} dB"
        )

    below = np.nonzero(search_values <= level)[0]
    if below.size == 0:
        raise ValueError(
            f"gain never falls 3 dB below {reference:.3f} dB up to "
            f"{frequency[-1]:g} Hz, bandwidth undecided"
        )
    index = below[0]
    f0, f1 = search_frequency[index - 1], search_frequency[index]
    v0, v1 = search_values[index - 1], search_values[index]
    return float(f0 + (level - v0) * (f1 - f0) / (v1 - v0))


def match_low_edge(frequency, s11_db, limit=-10.0, top=PASSBAND[1]):
    """Lowest frequency from which S11 stays at or below limit up to top."""
    return _low_edge(frequency, s11_db, -np.inf, limit, top)


def gain_low_edge(frequency, gain_db, tolerance=0.75, band=PASSBAND):
    """Lowest frequency from which the gain stays within tolerance of its band's centre.

    The gain must stay in that window from there up to the band's top.
    """
    # The centre is the midpoint of the band's highest and lowest gain, the level about
    # which the ripple (half their difference) is judged. A mean would lean on the sweep's
    # spacing or, taken over linear frequency, on the GHz range alone.
    _, band_values = _band_samples(frequency, gain_db, band)
    centre = (band_values.max() + band_values.min()) / 2
    return _low_edge(frequency, gain_db, centre - tolerance, centre + tolerance, band[1])


def _stability_terms(network, figure):
    """S11, S12, S21, S22 and Delta of a two-port whose loop S12 S21 is nowhere zero."""
    if network.nports != 2:
        raise ValueError(f"{figure} needs a two-port, got {network.nports} ports")
    s11, s12, s21, s22 = (network.s[:, i, j] for i, j in ((0, 0), (0, 1), (1, 0), (1, 1)))
    if np.any(np.abs(s12 * s21) == 0):
        raise ValueError(f"S12 S21 is zero at some frequency, {figure} undefined")
    return s11, s12, s21, s22, s11 * s22 - s12 * s21


def stability(network):
    """Rollett factor K (scikit-rf's Network.stability) and |Delta| at each frequency of a two-port."""
    *_, delta = _stability_terms(network, "K")
    return np.asarray(network.stability, dtype=float), np.abs(delta)


def mu_factors(network):
    """Edwards-Sinsky mu seen from the input and from the output at each frequency.

    The two-port is unconditionally stable where either exceeds 1, and a larger
    value is a larger margin, which K does not tell.
    """
    s11, s12, s21, s22, delta = _stability_terms(network, "mu")
    loop = np.abs(s12 * s21)
    mu_input = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + loop)
    mu_output = (1 - np.abs(s22) ** 2) / (np.abs(s11 - delta * np.conj(s22)) + loop)
    return mu_input, mu_output


def least_k(network, band):
    """Least K and largest |Delta| over a band.

    Unconditional stability needs K > 1 together with |Delta| < 1, so both
    come back.
    """
    frequency = network.f
    k, delta = stability(network)
    _, band_k = _band_samples(frequency, k, band)
    _, band_delta = _band_samples(frequency, delta, band)
    return float(band_k.min()), float(band_delta.max())


def least_mu(network, band):
    """Least mu over a band, of the input's and the output's."""
    frequency = network.f
    least = []
    for values in mu_factors(network):
        _, band_values = _band_samples(frequency, values, band)
        least.append(band_values.min())
    return float(min(least))


def _band_samples(frequency, values, band):
    """Points inside a band, with values interpolated at both band edges."""
    frequency, values = _checked(frequency, values)
    low, high = _covered(frequency, band)
    if not low < high:
        raise ValueError(f"band {band} is empty")

    inside = (frequency > low) & (frequency < high)
    band_frequency = np.concatenate(([low], frequency[inside], [high]))
    band_values = np.concatenate((
        [np.interp(low, frequency, values)],
        values[inside],
        [np.interp(high, frequency, values)],
    ))
    return band_frequency, band_values


def _low_edge(frequency, values, low, high, top):
    """Where the values enter low to high for the last time below top, interpolated linearly."""
    frequency, values = _checked(frequency, values)
    _, top = _covered(frequency, (frequency[0], top))
    below = frequency < top
    edge_frequency = np.concatenate((frequency[below], [top]))
    edge_values = np.concatenate((values[below], [np.interp(top, frequency, values)]))

    outside = (edge_values < low) | (edge_values > high)
    if outside[-1]:
        raise ValueError(
            f"value {edge_values[-1]:.3f} at {top:g} Hz lies outside "
            f"{low:.3f} to {high:.3f}, so the condition never holds"
        )
    failing = np.nonzero(outside)[0]
    if failing.size == 0:
        raise ValueError(
            f"the condition holds down to the first point at {edge_frequency[0]:g} Hz, "
            "so the edge lies below the sweep"
        )

    index = failing[-1]
    bound = high if edge_values[index] > high else low
    f0, f1 = edge_frequency[index], edge_frequency[index + 1]
    v0, v1 = edge_values[index], edge_values[index + 1]
    return float(f0 + (bound - v0) * (f1 - f0) / (v1 - v0))


def _checked(frequency, values):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values)
    if np.iscomplexobj(values):
        raise ValueError("values are complex, pass dB or another real figure")
    values = values.astype(float)
    if frequency.ndim != 1 or frequency.shape != values.shape:
        raise ValueError(
            f"frequency {frequency.shape} and values {values.shape} do not match"
        )
    if frequency.size < 2:
        raise ValueError("need at least two frequency points")
    if not np.all(np.isfinite(frequency)) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be finite and strictly increasing")
    if not np.all(np.isfinite(values)):
        raise ValueError("values hold NaN or inf")
    return frequency, values


def _covered(frequency, band):
    low, high = (float(edge) for edge in band)
    first, last = frequency[0], frequency[-1]
    if low < first * (1 - EDGE_SLACK) or high > last * (1 + EDGE_SLACK):
        raise ValueError(
            f"band {low:g} to {high:g} Hz is not covered by the data "
            f"({first:g} to {last:g} Hz)"
        )
    if low > high:
        raise ValueError(f"band start {low:g} Hz lies above its end {high:g} Hz")
    return max(low, first), min(high, last)

import numpy as np
import pytest
import skrf

from zandla_rf import bandwidth_3db, largest, least_k, least_mu, mu_factors, ripple, s_network, value_at

GHZ = 1e9
FREQUENCY = np.array([1, 2, 3, 4, 5]) * GHZ
BAND = (1 * GHZ, 5 * GHZ)


def test_value_at_interpolates_linearly_in_frequency():
    assert value_at(FREQUENCY, [0, 10, 20, 30, 40], 2.25 * GHZ) == pytest.approx(12.5)
    assert value_at(FREQUENCY, [0, 10, 20, 30, 40], 5 * GHZ) == 40
    assert value_at(FREQUENCY, [0, 10, 20, 30, 40], 1 * GHZ) == 0


@pytest.mark.parametrize("at", [0.99 * GHZ, 5.01 * GHZ])
def test_value_at_outside_the_data_fails(at):
    with pytest.raises(ValueError, match="not covered"):
        value_at(FREQUENCY, [0, 10, 20, 30, 40], at)


def test_value_at_accepts_edge_rounded_by_ngspice():
    frequency = np.array([1.00000000e08, 6.00000000e09])
    assert value_at(frequency, [1, 2], 6.000000001e9) == 2


@pytest.mark.parametrize(
    "values, expected",
    [
        ([-8, -15, -20, -18, -12], -8),
        ([-12, -15, -20, -18, -8], -8),
        ([-15, -8, -20, -18, -12], -8),
    ],
)
def test_largest_finds_worst_match_in_any_position(values, expected):
    assert largest(FREQUENCY, values, BAND) == expected


def test_largest_uses_interpolated_band_edges():
    # the band stops halfway between -12 at 4 GHz and -8 at 5 GHz
    values = [-20, -20, -20, -12, -8]
    assert largest(FREQUENCY, values, (1 * GHZ, 4.5 * GHZ)) == pytest.approx(-10)


@pytest.mark.parametrize(
    "gain, expected",
    [
        ([9, 7, 7, 7, 7], 1.0),
        ([7, 7, 7, 7, 9], 1.0),
        ([5, 7, 7, 7, 7], 1.0),
        ([7, 7, 7, 7, 5], 1.0),
        ([6.5, 7, 7.5, 7, 7], 0.5),
    ],
)
def test_ripple_is_half_peak_to_peak(gain, expected):
    assert ripple(FREQUENCY, gain, BAND) == pytest.approx(expected)


def test_band_not_covered_fails():
    with pytest.raises(ValueError, match="not covered"):
        largest(FREQUENCY, [0, 1, 2, 3, 4], (0.5 * GHZ, 5 * GHZ))
    with pytest.raises(ValueError, match="not covered"):
        ripple(FREQUENCY, [0, 1, 2, 3, 4], (1 * GHZ, 6 * GHZ))
    with pytest.raises(ValueError, match="above its end"):
        ripple(FREQUENCY, [0, 1, 2, 3, 4], (4 * GHZ, 2 * GHZ))
    with pytest.raises(ValueError, match="empty"):
        ripple(FREQUENCY, [0, 1, 2, 3, 4], (2 * GHZ, 2 * GHZ))


def test_nan_in_values_fails():
    with pytest.raises(ValueError, match="NaN or inf"):
        largest(FREQUENCY, [0, 1, np.nan, 3, 4], BAND)


def attenuators(gains):
    """A matched attenuator at each frequency, S21 = S12 = gain."""
    gains = np.asarray(gains, dtype=float)
    half = 0.5 * np.ones_like(gains)
    return s_network(FREQUENCY, (half, gains / 2), (gains / 2, half))


@pytest.mark.parametrize(
    "gains",
    [[0.7, 0.5, 0.5, 0.5, 0.5], [0.5, 0.5, 0.5, 0.5, 0.7], [0.5, 0.6, 0.7, 0.6, 0.5]],
)
def test_least_k_in_any_position(gains):
    # matched attenuator: K = (1 + a^4) / (2 a^2) and |Delta| = a^2
    k, delta = least_k(attenuators(gains), BAND)
    assert k == pytest.approx((1 + 0.7**4) / (2 * 0.7**2), rel=1e-12)
    assert delta == pytest.approx(0.49, rel=1e-12)


def test_least_k_band_not_covered_fails():
    with pytest.raises(ValueError, match="not covered"):
        least_k(attenuators([0.5] * 5), (1e6, 20e9))


BANDWIDTH_FREQUENCY = np.array([0.1, 1, 2, 3, 4, 5, 6, 7, 8, 9]) * GHZ


def test_bandwidth_interpolates_the_crossing():
    # mean over 0.1 to 6 GHz is 7 dB, so the level is 4 dB, crossed halfway from 7 to 8 GHz
    gain = [7, 7, 7, 7, 7, 7, 7, 5, 3, 1]
    assert bandwidth_3db(BANDWIDTH_FREQUENCY, gain) == pytest.approx(7.5 * GHZ, rel=1e-12)


def test_bandwidth_reference_is_mean_over_frequency():
    # gain falls linearly in frequency from 8 to 6 dB across the band, so its mean
    # over frequency is 7 dB. A plain mean of the points would weigh the lone
    # 0.1 GHz point like any other and give 7.012 dB, moving the answer to 7.494 GHz.
    band_gain = 8 - 2 * (BANDWIDTH_FREQUENCY[:7] - 0.1 * GHZ) / (5.9 * GHZ)
    gain = np.concatenate((band_gain, [5, 3, 1]))
    assert bandwidth_3db(BANDWIDTH_FREQUENCY, gain) == pytest.approx(7.5 * GHZ, rel=1e-12)


def test_bandwidth_crossing_on_a_point():
    gain = [7, 7, 7, 7, 7, 7, 7, 4, 1, 1]
    assert bandwidth_3db(BANDWIDTH_FREQUENCY, gain) == pytest.approx(7 * GHZ, rel=1e-12)


def test_bandwidth_that_never_falls_fails():
    gain = [7, 7, 7, 7, 7, 7, 7, 6, 5, 4.01]
    with pytest.raises(ValueError, match="never falls 3 dB"):
        bandwidth_3db(BANDWIDTH_FREQUENCY, gain)


def test_bandwidth_already_low_at_start_fails():
    gain = [3, 8, 8, 8, 8, 8, 8, 8, 8, 8]
    with pytest.raises(ValueError, match="already 3 dB below"):
        bandwidth_3db(BANDWIDTH_FREQUENCY, gain)


def test_bandwidth_needs_the_whole_passband():
    with pytest.raises(ValueError, match="not covered"):
        bandwidth_3db(BANDWIDTH_FREQUENCY[1:], [7, 7, 7, 7, 7, 7, 5, 3, 1])


@pytest.mark.parametrize(
    "gains",
    [[0.7, 0.5, 0.5, 0.5, 0.5], [0.5, 0.5, 0.5, 0.5, 0.7], [0.5, 0.6, 0.7, 0.6, 0.5]],
)
def test_least_mu_in_any_position(gains):
    # matched attenuator: mu = (1 - 0) / (0 + a^2), least where a is largest
    assert least_mu(attenuators(gains), BAND) == pytest.approx(1 / 0.49, rel=1e-12)


def test_mu_of_a_mismatched_two_port():
    # S11 = 0.5, S22 = 0.2, S21 = 2, S12 = 0.1 (all real): Delta = 0.1 - 0.2 = -0.1
    frequency = np.array([1e9, 2e9])
    network = skrf.Network(frequency=frequency, s=np.tile([[0.5, 0.1], [2.0, 0.2]], (2, 1, 1)), f_unit="Hz")
    mu_input, mu_output = mu_factors(network)
    np.testing.assert_allclose(mu_input, (1 - 0.25) / (abs(0.2 + 0.1 * 0.5) + 0.2))
    np.testing.assert_allclose(mu_output, (1 - 0.04) / (abs(0.5 + 0.1 * 0.2) + 0.2))


def test_mu_without_reverse_transfer_fails():
    frequency = np.array([1e9, 2e9])
    network = skrf.Network(frequency=frequency, s=np.tile([[0.5, 0.0], [2.0, 0.2]], (2, 1, 1)), f_unit="Hz")
    with pytest.raises(ValueError, match="mu undefined"):
        mu_factors(network)

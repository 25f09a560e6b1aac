import numpy as np
import pytest

from zandla_rf import gain_low_edge, match_low_edge

MHZ = 1e6
GHZ = 1e9
SWEEP = np.logspace(6, np.log10(20 * GHZ), 2001)


def series_capacitor_s11_db(frequency, capacitance):
    # 50 ohm behind a series capacitor: S11 = 1 / (1 + j 100 ohm w C)
    return -10 * np.log10(1 + (100 * 2 * np.pi * frequency * capacitance) ** 2)


def high_pass_db(frequency, corner):
    return -10 * np.log10(1 + (corner / frequency) ** 2)


def test_match_edge_of_a_series_capacitor():
    # |S11| = 0.3162 where 100 ohm w C = 3, which is 4.775 MHz for 1 nF
    s11_db = series_capacitor_s11_db(SWEEP, 1e-9)
    expected = 3 / (2 * np.pi * 100 * 1e-9)
    assert match_low_edge(SWEEP, s11_db) == pytest.approx(expected, rel=1e-3)


def test_gain_edge_of_a_high_pass():
    # the band's centre is half the high pass's loss at 100 MHz, and the edge is where
    # the loss reaches 0.75 dB below that centre
    corner = 10 * MHZ
    gain_db = 12 + high_pass_db(SWEEP, corner)
    centre_loss = (high_pass_db(100 * MHZ, corner) + high_pass_db(6 * GHZ, corner)) / 2
    expected = corner / np.sqrt(10 ** ((0.75 - centre_loss) / 10) - 1)
    assert gain_low_edge(SWEEP, gain_db) == pytest.approx(expected, rel=1e-3)
    assert 22 * MHZ < expected < 24 * MHZ


FREQUENCY = np.array([1, 2, 5, 10, 20, 50, 100, 1000, 6000, 8000]) * MHZ


def test_match_edge_interpolates_between_points():
    s11 = [-3, -5, -8, -9, -11, -14, -15, -15, -14, -13]
    assert match_low_edge(FREQUENCY, s11) == pytest.approx(15 * MHZ)


@pytest.mark.parametrize(
    "s11, expected",
    [
        # the edge follows the higher of two bad stretches, in either order
        ([-3, -12, -12, -12, -6, -14, -15, -15, -14, -13], 35 * MHZ),
        ([-3, -12, -6, -14, -12, -14, -15, -15, -14, -13], 7.5 * MHZ),
        ([-12, -12, -12, -12, -12, -12, -12, -12, -9, -8], None),
    ],
)
def test_match_edge_takes_the_highest_failure(s11, expected):
    if expected is None:
        with pytest.raises(ValueError, match="never holds"):
            match_low_edge(FREQUENCY, s11)
    else:
        assert match_low_edge(FREQUENCY, s11) == pytest.approx(expected)


@pytest.mark.parametrize(
    "gain, expected",
    [
        # band 10.0 to 10.4 dB, centre 10.2, window 9.45 to 10.95
        ([0, 5, 9, 11.2, 11.2, 10.7, 10.0, 10.2, 10.4, 8], 35 * MHZ),
        ([0, 5, 9, 9.2, 9.2, 9.7, 10.4, 10.2, 10.0, 8], 35 * MHZ),
        # a peak above the window and a dip below it, in both orders
        ([0, 12, 10.2, 8.95, 10.2, 10.2, 10.0, 10.2, 10.4, 8], 14 * MHZ),
        ([0, 8.95, 10.2, 11.45, 10.2, 10.2, 10.0, 10.2, 10.4, 8], 14 * MHZ),
    ],
)
def test_gain_edge_leaves_through_either_side(gain, expected):
    assert gain_low_edge(FREQUENCY, gain) == pytest.approx(expected)


def test_gain_edge_centre_takes_both_band_extremes_in_either_order():
    rising = [0, 9, 9, 10.0, 10.2, 10.2, 10.0, 10.2, 11.0, 8]
    falling = [0, 9, 9, 10.0, 10.2, 10.2, 11.0, 10.2, 10.0, 8]
    # centre 10.5, so the window starts at 9.75 dB, reached between 9 dB at 5 MHz and 10 dB at 10 MHz
    for gain in (rising, falling):
        assert gain_low_edge(FREQUENCY, gain) == pytest.approx(8.75 * MHZ)


@pytest.mark.parametrize(
    "frequency, values, message",
    [
        ([], [], "at least two"),
        (FREQUENCY[:-1], [-20] * 10, "do not match"),
        (FREQUENCY[[0, 2, 1, 3, 4, 5, 6, 7, 8, 9]], [-20] * 10, "strictly increasing"),
        (FREQUENCY, [-3, -5, np.nan, -12, -12, -12, -12, -12, -12, -12], "NaN"),
        (FREQUENCY[:8], [-3, -5, -12, -12, -12, -12, -12, -12], "not covered"),
        (FREQUENCY, [-12] * 10, "below the sweep"),
    ],
)
def test_match_edge_refuses_bad_sweeps(frequency, values, message):
    with pytest.raises(ValueError, match=message):
        match_low_edge(frequency, values)


def test_gain_edge_needs_the_band_for_its_centre():
    # 100 MHz missing: no centre, whatever the gain does above
    frequency = np.array([150, 200, 1000, 6000, 8000]) * MHZ
    with pytest.raises(ValueError, match="not covered"):
        gain_low_edge(frequency, [5, 10, 10, 10, 10])


def test_gain_edge_that_never_enters_the_window_fails():
    gain = [0, 5, 9, 10, 10, 10, 10, 10, 12, 12]
    with pytest.raises(ValueError, match="never holds"):
        gain_low_edge(FREQUENCY, gain)


def test_gain_edge_below_the_sweep_fails():
    with pytest.raises(ValueError, match="below the sweep"):
        gain_low_edge(FREQUENCY, [10] * 10)

from pathlib import Path

import numpy as np
import pytest
from scipy.constants import k as BOLTZMANN

from zandla_rf import noise_figure_db, noise_shares, read_noise_contributions

CASES = Path(__file__).parent / "cases" / "rf"
T0 = 290.0


def input_noise(factor, source_kelvin, resistance=50.0):
    """inoise_spectrum of a two-port with noise factor `factor` at T0."""
    power = 4 * BOLTZMANN * (source_kelvin * resistance + T0 * resistance * (factor - 1))
    return np.sqrt(power)


def test_noise_figure_at_t0():
    assert noise_figure_db(input_noise(4.0, T0), T0) == pytest.approx(6.0206, abs=1e-4)


def test_noise_figure_with_source_away_from_t0():
    assert noise_figure_db(input_noise(4.0, 300.15), 300.15) == pytest.approx(6.0206, abs=1e-4)
    assert noise_figure_db(input_noise(2.0, 250.0, 75.0), 250.0, 75.0) == pytest.approx(
        3.0103, abs=1e-4
    )


def test_noise_figure_noiseless_two_port_is_zero_db():
    assert noise_figure_db(input_noise(1.0, 300.15), 300.15) == pytest.approx(0, abs=1e-9)


def test_celsius_for_kelvin_shows():
    assert abs(noise_figure_db(input_noise(4.0, T0), 16.85) - 6.0206) > 0.5


def test_noise_factor_below_one_fails():
    with pytest.raises(ValueError, match="below 1"):
        noise_figure_db(input_noise(4.0, T0), 2000.0)
    with pytest.raises(ValueError, match="positive kelvin"):
        noise_figure_db(input_noise(4.0, T0), 0.0)


def test_contributions_leave_out_noise_sources():
    frequency, output, contributions = read_noise_contributions(CASES / "noise_table.txt")

    np.testing.assert_array_equal(frequency, [1e6, 1e9])
    assert sorted(contributions) == ["n.xm1.nsg13_lv_nmos", "r1"]
    assert contributions["n.xm1.nsg13_lv_nmos"][0] == 5e-9
    assert output[0] == 5.38516481e-09


def test_shares_of_table():
    frequency, output, contributions = read_noise_contributions(CASES / "noise_table.txt")

    shares = noise_shares(
        frequency, output, contributions, {"mos": "n.*", "resistors": ["r*"]}, 1e6
    )
    assert shares == pytest.approx({"mos": 25 / 29, "resistors": 4 / 29}, abs=1e-7)


def test_first_matching_group_wins():
    frequency, output, contributions = read_noise_contributions(CASES / "noise_table.txt")

    shares = noise_shares(
        frequency, output, contributions, {"input": ["r1"], "rest": ["*"]}, 1e9
    )
    assert shares["input"] == pytest.approx(1 / 4.13400532**2, rel=1e-7)


def test_device_in_no_group_fails():
    frequency, output, contributions = read_noise_contributions(CASES / "noise_table.txt")
    with pytest.raises(ValueError, match="devices in no group: r1"):
        noise_shares(frequency, output, contributions, {"mos": ["n.*"]}, 1e6)


def test_group_without_device_fails():
    frequency, output, contributions = read_noise_contributions(CASES / "noise_table.txt")
    with pytest.raises(ValueError, match="groups with no device: hbt"):
        noise_shares(
            frequency, output, contributions,
            {"mos": ["n.*"], "hbt": ["q.*"], "resistors": ["r*"]}, 1e6,
        )


def test_shares_not_adding_to_one_fail():
    frequency, output, contributions = read_noise_contributions(CASES / "noise_table.txt")
    del contributions["r1"]
    with pytest.raises(ValueError, match="add up to 0.862069"):
        noise_shares(frequency, output, contributions, {"all": ["*"]}, 1e6)


def test_table_without_device_vectors_fails():
    with pytest.raises(ValueError, match="no onoise_spectrum"):
        read_noise_contributions(CASES / "ac_table.txt")


def test_noise_run_without_summary_points_fails():
    with pytest.raises(ValueError, match="points-per-summary value of 1"):
        read_noise_contributions(CASES / "noise_without_summary.txt")

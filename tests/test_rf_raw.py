from pathlib import Path

import numpy as np
import pytest

from zandla_rf import noise_shares, read_noise_contributions, read_noise_raw, read_raw

CASES = Path(__file__).parent / "cases" / "rf"


def test_names_with_spaces():
    vectors = read_raw(CASES / "spaced_names_raw.txt")
    assert list(vectors) == [
        "frequency", "onoise_n.xr1.nr1", "onoise_n.xr1.nr1_body thermal noise",
        "onoise_r2", "onoise_spectrum",
    ]
    np.testing.assert_array_equal(vectors["frequency"], [1e9, 2e9])
    np.testing.assert_array_equal(vectors["onoise_r2"], [4e-9, 8e-9])


def test_device_totals_leave_sources_out():
    frequency, total, contributions = read_noise_raw(CASES / "spaced_names_raw.txt")
    assert sorted(contributions) == ["n.xr1.nr1", "r2"]
    shares = noise_shares(frequency, total, contributions,
                          {"rppd": "n.xr1.*", "plain": "r2"}, 1e9)
    assert shares["rppd"] == pytest.approx(0.36)
    assert shares["plain"] == pytest.approx(0.64)


@pytest.mark.parametrize("case", [
    "raw_short.txt", "raw_complex.txt", "raw_nan.txt", "raw_text.txt",
    "raw_no_values.txt", "raw_index.txt", "missing_raw.txt",
])
def test_garbled_raw_fails(case):
    with pytest.raises((ValueError, FileNotFoundError)):
        read_raw(CASES / case)


def test_raw_agrees_with_wrdata(runs):
    frequency, total, contributions = read_noise_raw(runs / "noise.raw")
    frequency_w, total_w, contributions_w = read_noise_contributions(runs / "noise.txt")
    np.testing.assert_allclose(frequency, frequency_w, rtol=1e-8)
    np.testing.assert_allclose(total, total_w, rtol=1e-6)
    assert sorted(contributions) == sorted(contributions_w)

from pathlib import Path

import numpy as np
import pytest

from zandla_rf import (
    PASSBAND,
    STABILITY_BAND,
    bandwidth_3db,
    largest,
    least_k,
    noise_figure_db,
    noise_shares,
    read_noise_contributions,
    read_s_network,
    read_wrdata,
    ripple,
    stability,
    value_at,
)

T0 = 290.0
LOSS_DB = 20 * np.log10(2)


def db(values):
    return 20 * np.log10(np.abs(values))


def test_s_parameters(runs):
    network = read_s_network(runs / "port1.txt", runs / "port2.txt")

    assert network.f[0] == 1e6 and network.f[-1] == 20e9
    np.testing.assert_allclose(network.z0, 50.0)
    np.testing.assert_allclose(db(network.s[:, 1, 0]), -LOSS_DB, atol=1e-6)
    np.testing.assert_allclose(db(network.s[:, 0, 1]), -LOSS_DB, atol=1e-6)
    assert largest(network.f, np.abs(network.s[:, 0, 0]), PASSBAND) < 1e-7
    assert largest(network.f, np.abs(network.s[:, 1, 1]), PASSBAND) < 1e-7
    assert value_at(network.f, db(network.s[:, 1, 0]), 2.4e9) == pytest.approx(-6.0206, abs=1e-4)
    assert ripple(network.f, db(network.s[:, 1, 0]), PASSBAND) < 1e-6


def test_stability(runs):
    network = read_s_network(runs / "port1.txt", runs / "port2.txt")

    k, delta = least_k(network, STABILITY_BAND)
    assert k == pytest.approx(2.125, abs=1e-6)
    assert delta == pytest.approx(0.25, abs=1e-7)
    np.testing.assert_allclose(stability(network)[0], network.stability, rtol=1e-12)


def test_flat_attenuator_bandwidth_is_undecided(runs):
    network = read_s_network(runs / "port1.txt", runs / "port2.txt")
    with pytest.raises(ValueError, match="never falls 3 dB"):
        bandwidth_3db(network.f, db(network.s[:, 1, 0]))


def test_noise_figure_equals_loss_at_t0(runs):
    # .temp 16.85 puts every resistor at 290 K
    frequency, vectors = read_wrdata(runs / "noise.txt", ["inoise_spectrum"], real=True)
    figure = noise_figure_db(vectors["inoise_spectrum"], T0)

    assert frequency.size == 44
    np.testing.assert_allclose(figure, LOSS_DB, atol=0.05)
    assert value_at(frequency, figure, 3e9) == pytest.approx(6.0206, abs=1e-3)


def test_noisy_load_adds_its_noise(runs):
    # A noisy 50 ohm load adds 1/|S21|^2 = 4 to the noise factor of 4, so it reads 9.03 dB.
    frequency, vectors = read_wrdata(runs / "noise_loaded.txt", ["inoise_spectrum"], real=True)
    figure = noise_figure_db(vectors["inoise_spectrum"], T0)
    np.testing.assert_allclose(figure, 10 * np.log10(8), atol=1e-3)


def test_noise_shares(runs):
    # With a noiseless load the output sees the source through 1/4 in voltage
    # (1/4 of the output power), ra and rc alike (1/12 and 1/3) and rb 1/3.
    frequency, output, contributions = read_noise_contributions(runs / "noise.txt")
    assert sorted(contributions) == ["r.xatt.ra", "r.xatt.rb", "r.xatt.rc", "rs1"]

    shares = noise_shares(
        frequency, output, contributions,
        {"source": ["rs1"], "series": ["r.xatt.ra", "r.xatt.rc"], "shunt": ["r.xatt.rb"]},
        3e9,
    )
    assert shares == pytest.approx({"source": 1 / 4, "series": 5 / 12, "shunt": 1 / 3}, abs=1e-6)


def test_noise_shares_with_noisy_load(runs):
    frequency, output, contributions = read_noise_contributions(runs / "noise_loaded.txt")

    shares = noise_shares(
        frequency, output, contributions,
        {"source": ["rs1"], "load": ["rs2"], "attenuator": ["r.xatt.*"]},
        3e9,
    )
    assert shares == pytest.approx({"source": 1 / 8, "load": 1 / 2, "attenuator": 3 / 8}, abs=1e-6)

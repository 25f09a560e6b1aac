import numpy as np
import pytest
import skrf

from zandla_rf import (
    PASSBAND,
    STABILITY_BAND,
    largest,
    least_k,
    read_forward,
    ripple,
    s_network,
    stability,
    value_at,
)

FREQUENCY = np.linspace(1e6, 20e9, 41)
ONES = np.ones_like(FREQUENCY)


def drives(v1, v2):
    """Port voltages of both runs for a two-port that looks the same from either side."""
    return (v1 * ONES, v2 * ONES), (v2 * ONES, v1 * ONES)


def db(values):
    return 20 * np.log10(np.abs(values))


def attenuator_figures(network):
    k, delta = stability(network)
    return {
        "s21_db": value_at(network.f, db(network.s[:, 1, 0]), 3e9),
        "s12_db": value_at(network.f, db(network.s[:, 0, 1]), 3e9),
        "s11": largest(network.f, np.abs(network.s[:, 0, 0]), PASSBAND),
        "s22": largest(network.f, np.abs(network.s[:, 1, 1]), PASSBAND),
        "k": least_k(network, STABILITY_BAND),
    }


def is_attenuator_6db(figures):
    return (
        figures["s21_db"] == pytest.approx(-6.0206, abs=1e-4)
        and figures["s12_db"] == pytest.approx(-6.0206, abs=1e-4)
        and figures["s11"] < 1e-12
        and figures["s22"] < 1e-12
        and figures["k"] == pytest.approx((2.125, 0.25), abs=1e-9)
    )


def test_matched_attenuator():
    # Vs = 1 into a matched port gives V1 = 1/2, and S21 = 1/2 gives V2 = 1/4.
    port1, port2 = drives(0.5, 0.25)
    network = s_network(FREQUENCY, port1, port2)

    assert is_attenuator_6db(attenuator_figures(network))
    np.testing.assert_allclose(network.z0, 50.0)
    assert ripple(network.f, db(network.s[:, 1, 0]), PASSBAND) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize(
    "slip, port1, port2",
    [
        ("V1 doubled", (1.0, 0.25), (0.25, 0.5)),
        ("V2 doubled", (0.5, 0.5), (0.25, 1.0)),
        ("V2 taken as S21", (0.5, 0.125), (0.125, 0.5)),
    ],
)
def test_factor_of_two_slip_is_caught(slip, port1, port2):
    network = s_network(
        FREQUENCY,
        (port1[0] * ONES, port1[1] * ONES),
        (port2[0] * ONES, port2[1] * ONES),
    )
    assert not is_attenuator_6db(attenuator_figures(network))


def test_v2_without_factor_two_reads_12db():
    port1, port2 = drives(0.5, 0.25 / 2)
    network = s_network(FREQUENCY, port1, port2)
    assert value_at(network.f, db(network.s[:, 1, 0]), 3e9) == pytest.approx(-12.0412, abs=1e-4)


def test_k_matches_skrf_and_formula():
    port1, port2 = drives(0.5, 0.25)
    network = s_network(FREQUENCY, port1, port2)

    k, delta = stability(network)
    np.testing.assert_allclose(k, network.stability, rtol=1e-12)
    np.testing.assert_allclose(k, 2.125, rtol=1e-12)
    np.testing.assert_allclose(delta, 0.25, rtol=1e-12)


def test_shunt_100_ohm_reflects_negative():
    # 100 ohm across the ports loads port 1 with 100 || 50 = 100/3 ohm,
    # so S11 = (100/3 - 50) / (100/3 + 50) = -1/5 and V1 = V2 = (1 + S11) / 2.
    port1, port2 = drives(0.4, 0.4)
    network = s_network(FREQUENCY, port1, port2)

    np.testing.assert_allclose(network.s[:, 0, 0], -0.2, atol=1e-12)
    np.testing.assert_allclose(network.s[:, 1, 1], -0.2, atol=1e-12)
    np.testing.assert_allclose(network.s[:, 1, 0], 0.8, atol=1e-12)
    assert largest(network.f, network.s_db[:, 0, 0], PASSBAND) == pytest.approx(
        20 * np.log10(0.2), abs=1e-9
    )
    assert least_k(network, STABILITY_BAND) == pytest.approx((1.0, 0.6), abs=1e-12)


def test_series_100_ohm_reflects_positive():
    # 100 ohm in series makes port 1 see 150 ohm, so S11 = +1/2, V1 = 3/4 and V2 = 1/4.
    port1, port2 = drives(0.75, 0.25)
    network = s_network(FREQUENCY, port1, port2)

    np.testing.assert_allclose(network.s[:, 0, 0], 0.5, atol=1e-12)
    np.testing.assert_allclose(network.s[:, 1, 0], 0.5, atol=1e-12)


def test_matched_lossless_line():
    delay = 100e-12
    phase = -2 * np.pi * FREQUENCY * delay
    v2 = 0.5 * np.exp(1j * phase)
    network = s_network(FREQUENCY, (0.5 * ONES, v2), (v2, 0.5 * ONES))

    np.testing.assert_allclose(db(network.s[:, 1, 0]), 0.0, atol=1e-12)
    np.testing.assert_allclose(network.s[:, 1, 0], np.exp(1j * phase), atol=1e-12)
    assert network.s_deg[1, 1, 0] == pytest.approx(-360 * FREQUENCY[1] * delay, abs=1e-9)
    assert value_at(network.f, db(network.s[:, 1, 0]), 2.4e9) == pytest.approx(0, abs=1e-12)
    assert least_k(network, STABILITY_BAND) == pytest.approx((1.0, 1.0), abs=1e-12)


def tee_abcd(series, shunt):
    half = np.array([[1, series], [0, 1]], dtype=complex)
    middle = np.array([[1, 0], [1 / shunt, 1]], dtype=complex)
    return half @ middle @ half


def port_voltages(abcd, resistance):
    """V1, V2 for a unit source behind `resistance` at port 1 and `resistance` at port 2."""
    a, b = abcd[0]
    c, d = abcd[1]
    v2 = 1 / (a + b / resistance + c * resistance + d)
    return (a + b / resistance) * v2, v2


@pytest.mark.parametrize("resistance", [50.0, 75.0])
def test_reference_resistance_follows_the_ports(resistance):
    # the 50 ohm 6 dB tee, measured between ports of `resistance`
    abcd = tee_abcd(50 / 3, 200 / 3)
    v1, v2 = port_voltages(abcd, resistance)
    network = s_network(
        FREQUENCY, (v1 * ONES, v2 * ONES), (v2 * ONES, v1 * ONES), resistance=resistance
    )

    expected = skrf.network.a2s(np.repeat(abcd[None], FREQUENCY.size, axis=0), resistance)
    np.testing.assert_allclose(network.s, expected, atol=1e-12)
    np.testing.assert_allclose(network.z0, resistance)
    if resistance == 75.0:
        # the tee is no longer matched: S11 = (a + b/R - cR - d) / (a + b/R + cR + d)
        assert abs(network.s[0, 0, 0]) > 0.1


def test_port_amplitude_other_than_one():
    port1, port2 = drives(0.5 * 2, 0.25 * 2)
    network = s_network(FREQUENCY, port1, port2, amplitude=2.0)
    assert is_attenuator_6db(attenuator_figures(network))


def test_mismatched_shapes_fail():
    with pytest.raises(ValueError, match="shape"):
        s_network(FREQUENCY, (0.5 * ONES, 0.25 * ONES[:-1]), (0.25 * ONES, 0.5 * ONES))


def test_each_voltage_lands_in_its_own_entry():
    # a gain stage with S11 = 0.2, S21 = 2.24 (7 dB), S12 = 0.05, S22 = -0.3
    network = s_network(
        FREQUENCY,
        ((1 + 0.2) / 2 * ONES, 2.24 / 2 * ONES),
        (0.05 / 2 * ONES, (1 - 0.3) / 2 * ONES),
    )

    np.testing.assert_allclose(network.s[:, 0, 0], 0.2, atol=1e-12)
    np.testing.assert_allclose(network.s[:, 1, 0], 2.24, atol=1e-12)
    np.testing.assert_allclose(network.s[:, 0, 1], 0.05, atol=1e-12)
    np.testing.assert_allclose(network.s[:, 1, 1], -0.3, atol=1e-12)
    # Delta = 0.2 (-0.3) - 0.05 (2.24) = -0.172, K = 0.899584 / 0.224
    assert least_k(network, STABILITY_BAND) == pytest.approx((4.016, 0.172), abs=1e-12)


def test_k_undefined_without_reverse_path():
    network = s_network(FREQUENCY, (0.5 * ONES, 1.0 * ONES), (0 * ONES, 0.5 * ONES))
    with pytest.raises(ValueError, match="K undefined"):
        least_k(network, STABILITY_BAND)


def forward_table(path, v1, v2):
    # wrdata's layout: frequency, then the real and imaginary parts of each vector
    frequency = np.array([1e8, 1e9, 2e9])
    lines = [" frequency v(p1) v(p1) v(p2) v(p2)"]
    for f in frequency:
        lines.append(f" {f:.8e} {v1.real:.8e} {v1.imag:.8e} {v2.real:.8e} {v2.imag:.8e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_forward_of_a_mismatched_stage(tmp_path):
    # V1 = 0.75 gives S11 = +0.5; V2 = -1.5j gives S21 = -3j
    frequency, s11, s21 = read_forward(forward_table(tmp_path / "port1.txt", 0.75 + 0j, -1.5j))
    np.testing.assert_allclose(frequency, [1e8, 1e9, 2e9])
    np.testing.assert_allclose(s11, 0.5)
    np.testing.assert_allclose(s21, -3j)


def test_forward_needs_ac_data(tmp_path):
    path = tmp_path / "port1.txt"
    path.write_text(" frequency v(p1) v(p2)\n 1e8 0.5 0.25\n 1e9 0.5 0.25\n")
    with pytest.raises(ValueError):
        read_forward(path)

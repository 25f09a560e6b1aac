from pathlib import Path

import numpy as np
import pytest

from zandla_rf import nodeset_lines, read_raw_table, rises, s21_from_noise_db, vcas_for_step

CASES = Path(__file__).parent / "cases" / "rf"

# S21 at 2 GHz against VCAS at tt (gain bench, extracted core, searched codes)
LAW_VCAS = np.array([1.2, 0.95, 0.8, 0.7, 0.65, 0.6, 0.55, 0.5, 0.45])
LAW_DB = np.array([9.5893, 8.638, 7.87203, 7.10775, 6.46984, 5.34559, 3.14235, -0.91049, -7.27291])


def law(vcas):
    # a smooth stand-in with the same bend: flat near the supply, steep below 0.6 V
    return 10 - 8 * np.exp(-(vcas - 0.45) / 0.08) - (1.2 - vcas)


def test_s21_from_noise_on_the_attenuator(runs):
    names, table = read_raw_table(runs / "noise.raw")
    output = table[:, names.index("onoise_spectrum")]
    input_ = table[:, names.index("inoise_spectrum")]
    np.testing.assert_allclose(s21_from_noise_db(output, input_), -20 * np.log10(2), atol=1e-6)


@pytest.mark.parametrize("output, input_", [([1e-9], [0.0]), ([np.nan], [1e-9]), ([1e-9, 2e-9], [1e-9])])
def test_s21_from_noise_rejects_bad_densities(output, input_):
    with pytest.raises(ValueError):
        s21_from_noise_db(output, input_)


def test_step_on_a_known_law():
    vcas = np.array([1.2, 0.95, 0.8, 0.7, 0.65, 0.6, 0.55, 0.5, 0.45])
    found = vcas_for_step(vcas, law(vcas), 6.0)
    fine = np.linspace(0.45, 1.2, 75001)
    exact = fine[np.argmin(np.abs(law(fine) - (law(1.2) - 6.0)))]
    assert found == pytest.approx(exact, abs=1e-3)
    assert law(found) == pytest.approx(law(1.2) - 6.0, abs=0.05)


def test_step_at_tt_lies_between_its_neighbours():
    found = vcas_for_step(LAW_VCAS, LAW_DB, 6.0)
    # the point's own run at tt put it at 0.55778 V, 6.0006 dB under VDD's S21
    assert 0.55 < found < 0.6
    assert found == pytest.approx(0.55778, abs=5e-4)


def test_step_ignores_the_order_of_the_points():
    order = np.random.default_rng(1).permutation(LAW_VCAS.size)
    assert vcas_for_step(LAW_VCAS[order], LAW_DB[order], 6.0) == pytest.approx(vcas_for_step(LAW_VCAS, LAW_DB, 6.0))


def test_step_on_a_sweep_point():
    db = LAW_DB.copy()
    db[6] = db[0] - 6.0
    assert vcas_for_step(LAW_VCAS, db, 6.0) == pytest.approx(0.55, abs=1e-6)


def test_step_beyond_the_sweep_fails():
    with pytest.raises(ValueError, match="never falls"):
        vcas_for_step(LAW_VCAS[:6], LAW_DB[:6], 6.0)


@pytest.mark.parametrize("vcas, db, step", [
    (LAW_VCAS[:3], LAW_DB[:3], 1.0),
    (np.append(LAW_VCAS, 0.6), np.append(LAW_DB, 5.3), 6.0),
    (LAW_VCAS, np.append(LAW_DB[:-1], np.nan), 6.0),
    (LAW_VCAS, LAW_DB, 0.0),
    (LAW_VCAS, LAW_DB[:-1], 6.0),
])
def test_step_rejects_garbled_sweeps(vcas, db, step):
    with pytest.raises(ValueError):
        vcas_for_step(vcas, db, step)


def test_falling_sweep_has_no_rises():
    largest, count = rises(LAW_VCAS, LAW_DB)
    assert count == 0
    assert largest == pytest.approx(6.46984 - 7.10775)


def test_a_bump_is_a_rise():
    db = LAW_DB.copy()
    db[3] = 8.0
    largest, count = rises(LAW_VCAS[::-1], db[::-1])
    assert count == 1
    assert largest == pytest.approx(8.0 - 7.87203)


def test_nodesets_from_an_operating_point():
    lines = nodeset_lines(CASES / "operating_point_raw.txt", leave_out={"ctl"})
    assert lines == [".nodeset v(vdd)=1.2", ".nodeset v(xamp.xcore.x1.a)=0.705123457"]


def test_nodesets_need_one_point():
    with pytest.raises(ValueError):
        nodeset_lines(CASES / "spaced_names_raw.txt")

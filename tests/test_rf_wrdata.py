from pathlib import Path

import numpy as np
import pytest

from zandla_rf import read_table, read_wrdata

CASES = Path(__file__).parent / "cases" / "rf"


def test_ac_table_pairs_and_singles():
    frequency, vectors = read_wrdata(
        CASES / "ac_table.txt", ["v(out)", "mag(v(out))", "i(v1)"]
    )

    np.testing.assert_array_equal(frequency, [1e3, 1e4, 1e5, 1e6])
    assert np.iscomplexobj(vectors["v(out)"])
    assert not np.iscomplexobj(vectors["mag(v(out))"])
    assert np.iscomplexobj(vectors["i(v1)"])
    assert vectors["v(out)"][0] == 4.99995065e-01 - 1.57078082e-03j
    assert vectors["i(v1)"][3] == -9.54000166e-04 - 1.44512741e-04j
    np.testing.assert_allclose(
        np.abs(vectors["v(out)"]), vectors["mag(v(out))"], rtol=1e-8
    )


def test_names_match_whatever_the_case():
    _, vectors = read_wrdata(CASES / "ac_table.txt", ["V(OUT)"])
    assert vectors["V(OUT)"][1] == 4.99507006e-01 - 1.56924754e-02j


def test_real_table_keeps_each_column():
    frequency, vectors = read_wrdata(
        CASES / "noise_table.txt", ["inoise_spectrum", "onoise_spectrum"], real=True
    )
    np.testing.assert_array_equal(frequency, [1e6, 1e9])
    assert not np.iscomplexobj(vectors["onoise_spectrum"])
    assert vectors["onoise_spectrum"][0] == 5.38516481e-09


def test_name_written_twice_in_real_table_is_ambiguous():
    with pytest.raises(ValueError, match="appears 2 times"):
        read_wrdata(
            CASES / "noise_table.txt", ["onoise_n.xm1.nsg13_lv_nmos_flicker"], real=True
        )


def test_missing_file():
    with pytest.raises(FileNotFoundError, match="no such wrdata file"):
        read_wrdata(CASES / "absent.txt", ["v(out)"])


def test_missing_vector():
    with pytest.raises(ValueError, match=r"no vector 'v\(p2\)'"):
        read_wrdata(CASES / "ac_table.txt", ["v(out)", "v(p2)"])


@pytest.mark.parametrize(
    "name, message",
    [
        ("empty.txt", "empty file"),
        ("header_only.txt", "no data rows"),
        ("no_header.txt", "wr_vecnames"),
        ("cut_row.txt", r":5: 3 fields where the header has 6"),
        ("long_row.txt", r":3: 7 fields where the header has 6"),
        ("text_row.txt", r":3: text where a number belongs"),
        ("nan_value.txt", r":3: nan in column 2 \(v\(out\)\)"),
        ("inf_value.txt", r":4: -inf in column 3 \(v\(out\)\)"),
        ("non_monotonic.txt", r":4: scale frequency does not increase"),
        ("integrated_noise.txt", "scale is 'onoise_total'"),
    ],
)
def test_garbled_tables_fail(name, message):
    with pytest.raises(ValueError, match=message):
        read_table(CASES / name)
    with pytest.raises(ValueError, match=message):
        read_wrdata(CASES / name, ["v(out)"])

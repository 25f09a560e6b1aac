"""The logic bench's model of the trim and its reading of simulation logs."""

import importlib.util
import sys
from fractions import Fraction
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb" / "cocotb"))

from term_cal_model import (  # noqa: E402
    CMP_EN_EDGE,
    DONE_EDGE,
    RESET_OUTPUTS,
    Trim,
    clear_of_rails,
    direct_result,
    edge_outputs,
    expected_code,
    pair_failed,
    swapped_result,
)

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)


# Comparator and expected codes

def test_comparator_polarity():
    trim = Trim.of("40.3", "10.5")
    assert trim.comparator(0, 0, 32) == 1
    assert trim.comparator(0, 0, 41) == 0
    assert trim.comparator(0, 1, 32) == 0
    assert trim.comparator(1, 0, 10) == 1
    assert trim.comparator(1, 0, 11) == 0


def test_offset_moves_both_searches_apart():
    # +3.7 codes of offset: direct lands high, swapped low, and the mean between them
    assert direct_result(Fraction("17.3"), Fraction("3.7")) == 20
    assert swapped_result(Fraction("17.3"), Fraction("3.7")) == 13
    assert direct_result(Fraction("17.3"), Fraction("-3.7")) == 13
    assert swapped_result(Fraction("17.3"), Fraction("-3.7")) == 21
    assert expected_code("17.3", "3.7") == 17
    assert expected_code("17.3", "-3.7") == 17


def test_mean_is_rounded_up():
    # 20 and 19 from the two searches: a truncated mean would give 19
    assert direct_result(Fraction("20.2"), Fraction("0.6")) == 20
    assert swapped_result(Fraction("20.2"), Fraction("0.6")) == 19
    assert expected_code("20.2", "0.6") == 20


def test_ties_and_rails():
    assert expected_code(32, 0) == 32
    assert direct_result(Fraction(32), Fraction(0)) == 31
    assert swapped_result(Fraction(32), Fraction(0)) == 32
    assert expected_code(0, 0) == 0
    assert expected_code(63, 0) == 63
    assert expected_code(0, "2.5") == 1
    assert expected_code(63, "-2.5") == 62


def test_offset_cancels_away_from_the_rails():
    for hundredths in range(1200, 5101, 37):
        target = Fraction(hundredths, 100)
        for offset in (Fraction(-10), Fraction("-4.3"), Fraction(0), Fraction("0.5"), Fraction("9.9")):
            assert clear_of_rails(target, offset)
            assert abs(expected_code(target, offset) - target) <= 1, (target, offset)
    assert not clear_of_rails(Fraction("0.4"), Fraction("1.2"))
    assert not clear_of_rails(Fraction("62.6"), Fraction("-1.2"))


def test_floats_are_refused():
    with pytest.raises(TypeError):
        Trim.of(31.4, 20)


# Edge by edge sequence

def test_sequence_timing():
    outputs, _ = edge_outputs(Trim.of("40.3", "20.6", "1.1"))
    assert len(outputs) == DONE_EDGE
    assert outputs[0] == RESET_OUTPUTS
    assert outputs[CMP_EN_EDGE - 2] == RESET_OUTPUTS
    assert outputs[CMP_EN_EDGE - 1] == (32, 63, 0, 0, 1, 0, 0)
    assert [row[5] for row in outputs].index(1) == DONE_EDGE - 1
    assert outputs[-1][2:] == (1, 1, 0, 1, 0)
    assert all(row[6] == 0 for row in outputs)


def test_pair_verdict():
    assert pair_failed(0, 0) and pair_failed(63, 63)
    assert pair_failed(0, 63) and pair_failed(63, 0)
    assert pair_failed(4, 60) and not pair_failed(4, 59)
    assert not pair_failed(0, 17) and not pair_failed(63, 33)
    assert not pair_failed(1, 1) and not pair_failed(62, 62)


def test_gate_direct_search_steps():
    outputs, results = edge_outputs(Trim.of("40.3", "20.6"))
    deciding = outputs[CMP_EN_EDGE + 1:CMP_EN_EDGE + 11:2]
    assert [row[0] for row in deciding] == [48, 40, 44, 42, 41]
    assert results == [40, 40, 20, 20]


def test_sequence_agrees_with_the_closed_form():
    for target_g, target_d, offset in [("0", "63", "0"), ("63", "0", "2.5"), ("0.4", "62.6", "-1.2"),
                                       ("32", "31", "3"), ("20.2", "40.3", "-0.6"),
                                       ("12.4", "51.6", "8.3"), ("45.57", "59.92", "6.14")]:
        trim = Trim.of(target_g, target_d, offset)
        outputs, _ = edge_outputs(trim)
        assert outputs[-1][:2] == (expected_code(target_g, offset), expected_code(target_d, offset))


# Logs

def test_failure_count():
    log = "gate direct reversed  failed as expected\nfailures = 3\n"
    assert logic_bench.failure_count(log, "test") == 3
    assert logic_bench.failure_count("failures = 0", "test") == 0


@pytest.mark.parametrize("log", [
    "",
    "time-out\n",
    "failures = \n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 2 of 5\n",
    "failures = 0\nfailures = 0\n",
])
def test_unreadable_counts_fail(log):
    with pytest.raises(logic_bench.LogError):
        logic_bench.failure_count(log, "test")


def test_quoted_source_is_not_a_count():
    log = "failures = 4\n    failures = 0\n"
    assert logic_bench.failure_count(log, "test") == 4


def test_stopped_simulator_without_failures():
    assert logic_bench.judged_count("failures = 2\n", 1, "test") == 2
    with pytest.raises(logic_bench.LogError):
        logic_bench.judged_count("failures = 0\n", 1, "test")

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def one_number(path, pattern):
    found = re.findall(pattern, path.read_text(), re.MULTILINE)
    assert len(found) == 1, f"{path.name}: {len(found)} matches of {pattern}"
    return float(found[0])


def test_flow_times_cmp_as_the_trim_bench_checks_it():
    bench = one_number(ROOT / "benches" / "trim.sp", r"^let tdecide = ([0-9.]+)n$")
    constraint = one_number(ROOT / "flow" / "constraint.sdc", r"^set cmp_decision ([0-9.]+)$")
    assert bench == constraint


def test_cmp_is_timed_from_the_falling_edge():
    text = (ROOT / "flow" / "constraint.sdc").read_text()
    delays = [line for line in text.splitlines() if line.startswith("set_input_delay") and "cmp" in line]
    assert delays and all("-clock_fall" in line for line in delays)
    assert any("-max $cmp_decision" in line for line in delays)

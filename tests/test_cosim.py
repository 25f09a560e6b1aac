"""TERM_CAL co-simulation smoke test in ngspice with d_cosim."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"
LIBRARY = ROOT / "build" / "verilator" / "term_cal_cosim.so"

CLOCK_PERIOD = 20e-9
FIRST_EDGE = 110e-9  # first rising clock edge after the reset release at 100 ns
WAIT_CYCLES = 128
SEARCH_CYCLES = 12
CMP_EN_EDGE = WAIT_CYCLES + 1
DONE_EDGE = CMP_EN_EDGE + 4 * SEARCH_CYCLES
# d_cosim output delay, bridge delay and half an edge
OUTPUT_LAG = (0.5e-9, 2e-9)

MEASURES = (
    "code_g_reset", "code_d_reset", "code_g_wait", "code_d_wait", "cmp_en_wait",
    "t_cmp_en_on", "t_cmp_en_off", "t_done", "done_end", "cmp_en_end",
    "code_g_end", "code_d_end", "fail_wait", "fail_end",
)


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.lower())
    assert match, f"cannot read the number {text}"
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def deck_parameters(text):
    parameters = {}
    for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, re.MULTILINE):
        parameters[name] = spice_number(value)
    return parameters


def search_result(keep):
    code = 0
    for bit in range(5, -1, -1):
        trial = code | (1 << bit)
        if keep(trial):
            code = trial
    return code


def expected_code(lsb, target, offset):
    """Rounded mean of the direct and swapped searches against the behavioural comparator."""
    def comparator(trial, swapped):
        sense = lsb * (target - trial)
        return (-sense if swapped else sense) + offset > 0

    direct = search_result(lambda trial: comparator(trial, False))
    swapped = search_result(lambda trial: not comparator(trial, True))
    return (direct + swapped + 1) >> 1


def assert_code(measured, code, name):
    assert abs(measured - code) < 0.01, f"{name} reads {measured:.3f}, expected {code}"


def edge_time(edge):
    return FIRST_EDGE + (edge - 1) * CLOCK_PERIOD


def assert_edge(measured, edge, name):
    lag = measured - edge_time(edge)
    assert OUTPUT_LAG[0] < lag < OUTPUT_LAG[1], (
        f"{name} at {measured:.4e} s is not just after clock edge {edge} ({edge_time(edge):.4e} s)")


def run_deck(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    assert LIBRARY.is_file(), f"{LIBRARY} is missing, build it with make cosim-lib"

    text = DECK.read_text()
    deck = tmp_path / DECK.name
    deck.write_text(text.replace("$ROOT", str(ROOT)))
    result = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=600)
    log = result.stdout + result.stderr
    (tmp_path / "ngspice.log").write_text(log)
    assert result.returncode == 0, f"ngspice exited with {result.returncode}\n{log[-3000:]}"
    for pattern in (r"d_cosim failed", r"cannot open", r"\berror\b"):
        assert not re.search(pattern, log, re.IGNORECASE), f"ngspice reported '{pattern}'\n{log[-3000:]}"

    values = {}
    for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)\s*$", log, re.MULTILINE):
        values[name] = float(value)
    missing = [name for name in MEASURES if name not in values]
    assert not missing, f"measures missing from the log: {missing}\n{log[-3000:]}"
    return deck_parameters(text), values


def test_cosim_smoke(tmp_path):
    parameters, values = run_deck(tmp_path)
    vdd = parameters["vdd"]
    lsb = parameters["lsb"]
    offset = parameters["offset"]
    code_g = expected_code(lsb, parameters["target_g"], offset)
    code_d = expected_code(lsb, parameters["target_d"], offset)

    # The deck's offset must move each search well away from the target.
    assert abs(offset / lsb) >= 2
    assert abs(code_g - parameters["target_g"]) <= 1
    assert abs(code_d - parameters["target_d"]) <= 1

    # Reset and wait
    assert_code(values["code_g_reset"], 0, "code_g in reset")
    assert_code(values["code_d_reset"], 63, "code_d in reset")
    assert_code(values["code_g_wait"], 0, "code_g in the wait")
    assert_code(values["code_d_wait"], 63, "code_d in the wait")
    assert values["cmp_en_wait"] < 0.1 * vdd
    assert values["fail_wait"] < 0.1 * vdd

    # Searches
    assert_edge(values["t_cmp_en_on"], CMP_EN_EDGE, "cmp_en rise")
    assert_edge(values["t_cmp_en_off"], DONE_EDGE, "cmp_en fall")
    assert_edge(values["t_done"], DONE_EDGE, "done rise")

    # Final state
    assert values["done_end"] > 0.9 * vdd
    assert values["cmp_en_end"] < 0.1 * vdd
    assert values["fail_end"] < 0.1 * vdd, "fail raised on an in-range trim"
    assert_code(values["code_g_end"], code_g, "final code_g")
    assert_code(values["code_d_end"], code_d, "final code_d")

import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "gain"

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "tools" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


@pytest.fixture
def spec_dir(tmp_path):
    # the tt run stands in for every corner
    for corner in datasheet.CORNERS:
        folder = tmp_path / "gain" / corner
        folder.mkdir(parents=True)
        for name in ("command.log", "gain_vcas.txt"):
            shutil.copy(CASES / name, folder / name)
    return tmp_path


def test_slope_around_the_step():
    rows = np.loadtxt(CASES / "gain_vcas.txt")
    assert datasheet.slope_at_step(rows, 0.557776) == pytest.approx(5.34559 - 3.14235)


def test_slope_needs_points_on_both_sides():
    rows = np.loadtxt(CASES / "gain_vcas.txt")
    with pytest.raises(SystemExit):
        datasheet.slope_at_step(rows[rows[:, 0] > 0.55], 0.557776)


def test_gain_section(spec_dir):
    lines = datasheet.gain_lines(spec_dir, "the test run")
    assert lines[0].startswith("From the test run,")
    assert "| VCAS at the 6-dB point | 0.558 | 0.558 | 0.558 | 0.558 | V |" in lines
    assert any("2.20 to 2.20 dB per 50 mV between the sweep points around the 6-dB point" in line for line in lines)
    assert any("match and flatness hold from VDD down to 0.558 V at tt" in line for line in lines)


def test_gain_section_names_a_miss(spec_dir):
    log = spec_dir / "gain" / "ss_hot" / "command.log"
    log.write_text(log.read_text().replace("s22_max_db = -13.6339", "s22_max_db = -9.5"))
    lines = datasheet.gain_lines(spec_dir, "the test run")
    assert any("miss their limits: S22 -9.50 dB at ss_hot" in line for line in lines)
    assert not any("hold from VDD" in line for line in lines)


def test_gain_section_fails_on_a_missing_figure(spec_dir):
    log = spec_dir / "gain" / "ff_cold" / "command.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("nf_3g_db")))
    with pytest.raises(SystemExit, match="ff_cold printed no nf_3g_db"):
        datasheet.gain_lines(spec_dir, "the test run")


def test_gain_section_fails_on_a_missing_sweep(spec_dir):
    (spec_dir / "gain" / "tt" / "gain_vcas.txt").unlink()
    with pytest.raises(SystemExit, match="gain_vcas.txt is missing"):
        datasheet.gain_lines(spec_dir, "the test run")

import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).parent / "cases" / "rf" / "attenuator.sp"


@pytest.fixture(scope="package")
def runs(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")

    # -n skips any .spiceinit, so only the deck decides what is loaded
    folder = tmp_path_factory.mktemp("attenuator")
    result = subprocess.run(
        [ngspice, "-b", "-n", str(DECK)],
        cwd=folder, capture_output=True, text=True, timeout=120,
    )
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    # ngspice exits 0 after many errors in a control block
    errors = [line for line in log.splitlines() if "error" in line.lower()]
    assert not errors, log
    return folder



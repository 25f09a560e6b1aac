"""Running ngspice from the command benches under signoff."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def environment(bench):
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"{bench}: not set: {', '.join(missing)}")
    env = {name: os.environ[name] for name in names}
    folder = Path(env["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit",
                folder / ".spiceinit")
    return env, folder


# the choke's parallel resistance, for its Q of 10 at 5 GHz (spice/lines.spice)
CHOKE_PARALLEL_OHM = 10 * 2 * math.pi * 5e9 * 1e-6


def termination_admittances(amp):
    """ngspice lines for yg and yd: the line current into each end over the voltage across it.

    amp is the path of the zandla_amp instance. TERM_D's current is the choke's and the
    drain line's balance, since the two meet at its end.
    """
    return "\n".join([
        f"let yg = i(l.{amp}.xgl.x4.l1)/(v({amp}.gend)-v(vgb))",
        f"let id = i(l.{amp}.xch.l1)+(v(vdd)-v({amp}.dend))/{CHOKE_PARALLEL_OHM:.6g}-i(l.{amp}.xdl.x1.l1)",
        f"let yd = id/(v({amp}.dend)-v(vdd))",
    ])


def header(env):
    return (f".include {env['SIGNOFF_HEADER']}\n"
            f".include {env['SIGNOFF_NETLIST']}\n"
            f".include {ROOT}/spice/zandla.spice\n"
            f".include {ROOT}/benches/bench_common.spice\n"
            ".option method=gear reltol=1e-4\n")


def ngspice(bench, deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
        env={**os.environ, "PDK": "ihp-sg13g2"}, timeout=1800,
    )
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)

    # ngspice exits 0 after errors in a control block, and d_cosim carries on without its library
    bad = [line for line in log.splitlines()
           if re.search(r"\berror\b|failed|timestep too small", line, re.I)]
    if result.returncode != 0 or bad:
        sys.exit(f"{bench}: {name} run failed:\n" + "\n".join(bad[:20]))
    return log


def values(bench, log, names):
    found = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.M)
        if match is None:
            sys.exit(f"{bench}: {name} missing from the run's output")
        found[name] = float(match.group(1))
    return found


def cell_basis(env, folder, name, replacements):
    """env with SIGNOFF_NETLIST rewritten in da_cell's subcircuit alone, each (old, new) in turn.

    The extracted fingers carry pre_layout and rfmode as signoff gives them. The bound bench
    moves them to pre_layout = 1; the trim transients and the searches' DC runs take the
    cells off the RF model.
    """
    text = Path(env["SIGNOFF_NETLIST"]).read_text()
    match = re.search(r"^\.subckt da_cell .*?^\.ends\b[^\n]*", text, re.M | re.S)
    if match is None:
        sys.exit(f"{name}: no da_cell subcircuit in {env['SIGNOFF_NETLIST']}")
    cell = match.group(0)
    fingers = len(re.findall(r" sg13_lv_nmos ", cell))
    for old, new in replacements:
        if len(re.findall(rf"(?<!\S){re.escape(old)}(?!\S)", cell)) != fingers:
            sys.exit(f"{name}: {old} is not on each of da_cell's {fingers} fingers")
        cell = re.sub(rf"(?<!\S){re.escape(old)}(?!\S)", new, cell)
    path = folder / f"{name}.netlist.spice"
    path.write_text(text[:match.start()] + cell + text[match.end():])
    return {**env, "SIGNOFF_NETLIST": str(path)}

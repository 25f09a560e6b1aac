#!/usr/bin/env python3
"""search bench: each trim search by operating points, then each termination at its code."""

import resource
import sys

import numpy as np

from bench_tools import cell_basis, environment, header, ngspice, termination_admittances, values
from zandla_rf import crossing, read_raw, sar_code

BENCH = "search"
SWEEP_STEP = 3e-3
SWEEP_FROM = 0.3   # of VDD, below both DACs' lowest taps


def circuit(env, ctlg, ctld):
    # The DAC outputs load only gates, so each control is its tap's voltage; the DACs
    # stay in, at code 0, for their taps and for the gate string's current into VGBS.
    grounded_codes = " ".join(["0"] * 12)
    return f"""{header(env)}
Vdd vdd_s 0 {{vdd}}
Vs1 s1 0 dc 0 ac 1
Vs2 s2 0 0
Xamp rfin rfout vdd 0 vcas iref vgb vgbs {ctlg} {ctld} rg rr rt rd zandla_amp
Xdacs {grounded_codes} dac_g dac_d vgbs vdd 0 trim_dacs
"""


def balance_deck(env):
    vdd = float(env["SIGNOFF_VDD"])
    return f"""* zandla search bench: replica balance against the DAC controls
{circuit(env, "ctl", "ctl")}
Vctl ctl 0 0

.control
set num_threads=1
set filetype=ascii
op
write taps.raw
dc Vctl {SWEEP_FROM * vdd:.4f} {vdd:.4f} {SWEEP_STEP}
let balance_g = v(rg)-v(refg)
let balance_d = v(rd)-v(refd)
write balance.raw balance_g balance_d
.endc
.end
"""


def termination_deck(env, controls):
    # terminations from the line current into each end, at 100 MHz, as the rf bench reads them
    runs = []
    for name, (gate, drain) in controls.items():
        runs.append(f"""alter Vctlg dc={gate:.6f}
alter Vctld dc={drain:.6f}
ac lin 1 100meg 100meg
{termination_admittances("xamp")}
let rterm_g_{name} = 1/real(yg)
let rterm_d_{name} = 1/real(yd)
print rterm_g_{name} rterm_d_{name}""")
    return f"""* zandla search bench: terminations at the searched codes
{circuit(env, "ctlg", "ctld")}
Vctlg ctlg 0 0
Vctld ctld 0 0

.control
set num_threads=1
{chr(10).join(runs)}
.endc
.end
"""


def taps(vectors, dac):
    names = [f"v(xdacs.{dac}_lo)"] + [f"v(xdacs.x{dac}.t[{code}])" for code in range(1, 64)]
    missing = [name for name in names if name not in vectors]
    if missing:
        sys.exit(f"{BENCH}: taps missing from the operating point: {missing[:3]}")
    levels = np.array([vectors[name][0] for name in names])
    if np.any(np.diff(levels) <= 0):
        sys.exit(f"{BENCH}: {dac} taps do not rise with the code")
    return levels


def searches(bench, env, folder):
    """Each search as TERM_CAL runs it, on the balance at its DAC's taps.

    Gives the control sweep and, for each side, its taps, its balance along the
    sweep and the code that the search loads.
    """
    # DC alone, where the RF model's gate network carries no current: the cells come off it
    plain = cell_basis(env, folder, "balance", [("rfmode=1", "rfmode=0")])
    ngspice(bench, balance_deck(plain), folder, "balance")
    operating = read_raw(folder / "taps.raw")
    sweep = read_raw(folder / "balance.raw")
    level = sweep.get("v(v-sweep)")
    if level is None or len(level) < 100:
        sys.exit(f"{bench}: the control sweep holds {0 if level is None else len(level)} points")

    sides = {}
    for side, dac in (("g", "dacg"), ("d", "dacd")):
        balance = sweep[f"balance_{side}"]
        tap = taps(operating, dac)
        if tap[0] < level[0] or tap[-1] > level[-1]:
            sys.exit(f"{bench}: {dac} taps run outside the control sweep")
        sides[side] = (tap, balance, sar_code(np.interp(tap, level, balance)))
    return level, sides


def main():
    env, folder = environment(BENCH)
    level, sides = searches(BENCH, env, folder)

    figures = {}
    controls = {"searched": [], "balanced": []}
    for side, (tap, balance, code) in sides.items():
        balanced = crossing(level, balance)
        figures[f"code_{side}"] = code
        controls["searched"].append(tap[code])
        controls["balanced"].append(tap[code] if balanced is None else balanced)
        if balanced is not None:
            figures[f"crossing_{side}"] = np.interp(balanced, tap, np.arange(64))

    log = ngspice(BENCH, termination_deck(env, controls), folder, "terminations")
    found = values(BENCH, log, [f"rterm_{side}_{name}" for name in controls for side in ("g", "d")])
    for side in ("g", "d"):
        # at the searched code, and at the exact balance: the replica's own error
        figures[f"term_{side}_err_pct"] = 100 * (found[f"rterm_{side}_searched"] / 50 - 1)
        figures[f"track_{side}_err_pct"] = 100 * (found[f"rterm_{side}_balanced"] / 50 - 1)
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

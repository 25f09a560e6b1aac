#!/usr/bin/env python3
"""search bench: each trim search by operating points, then each termination at its code."""

import os
import resource
import sys

import numpy as np

from bench_tools import cell_basis, environment, header, ngspice, termination_admittances, values
from zandla_rf import crossing, read_raw, sar_code

BENCH = "search"
GATE_SWEEP = (0.0, 0.30, 2e-3)     # V, over every gate tap
DRAIN_STEP = 3e-3
DRAIN_FROM = 0.2                   # of VDD, below the drain DAC's lowest tap
SUPPLY_MOVES = {"low": 0.95, "high": 1.05}


def circuit(env, ctlg, ctld):
    # The DAC outputs load only gates, so each control is its tap's voltage; the DACs
    # stay in, at code 0, for their taps and for their strings' currents.
    grounded_codes = " ".join(["0"] * 12)
    return f"""{header(env)}
Vdd vdd_s 0 {{vdd}}
Vs1 s1 0 dc 0 ac 1
Vs2 s2 0 0
Xamp rfin rfout vdd 0 vcas iref vgb vgbs dsink {ctlg} {ctld} rg rr rt rd vgb vgbs zandla_amp
Xdacs {grounded_codes} dac_g dac_d vgbs dsink vdd 0 trim_dacs
"""


def balance_deck(env):
    vdd = float(env["SIGNOFF_VDD"])
    start, stop, step = GATE_SWEEP
    return f"""* zandla search bench: replica balance against the DAC controls
{circuit(env, "ctlg", "ctld")}
Vctlg ctlg 0 0
Vctld ctld 0 {vdd:.4f}

.control
set num_threads=1
set filetype=ascii
op
write taps.raw
dc Vctlg {start} {stop} {step}
let balance = v(rg)-v(refg)
write balance_g.raw balance
dc Vctld {DRAIN_FROM * vdd:.4f} {vdd:.4f} {DRAIN_STEP}
let balance = v(rd)-v(refd)
write balance_d.raw balance
.endc
.end
"""


def held_deck(env, codes, vdd, name):
    # the DACs drive the terminations at the held codes, bit 0 first on each DAC
    bits = " ".join("vdd" if codes[side] >> bit & 1 else "0" for side in ("g", "d") for bit in range(6))
    return f"""* zandla search bench: terminations at the held codes, supply at {vdd:.4f} V
{header(env)}
Vdd vdd_s 0 {vdd:.4f}
Vs1 s1 0 dc 0 ac 1
Vs2 s2 0 0
Xamp rfin rfout vdd 0 vcas iref vgb vgbs dsink ctlg ctld rg rr rt rd vgb vgbs zandla_amp
Xdacs {bits} ctlg ctld vgbs dsink vdd 0 trim_dacs

.control
set num_threads=1
ac lin 1 100meg 100meg
{termination_admittances("xamp")}
let rterm_g_{name} = 1/real(yg)
let rterm_d_{name} = 1/real(yd)
print rterm_g_{name} rterm_d_{name}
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


# each DAC's code 0 node, and whether its taps rise with the code
CODE_ZERO = {"dacg": ("v(xdacs.dacg_top)", -1), "dacd": ("v(dsink)", 1)}


def taps(vectors, dac):
    zero, direction = CODE_ZERO[dac]
    names = [zero] + [f"v(xdacs.x{dac}.t[{code}])" for code in range(1, 64)]
    missing = [name for name in names if name not in vectors]
    if missing:
        sys.exit(f"{BENCH}: taps missing from the operating point: {missing[:3]}")
    levels = np.array([vectors[name][0] for name in names])
    if np.any(direction * np.diff(levels) <= 0):
        sys.exit(f"{BENCH}: {dac} taps are not monotonic in the code")
    return levels


def read_sides(bench, folder):
    """Each side's control sweep, taps, balance and searched code, from a run's raw files."""
    operating = read_raw(folder / "taps.raw")
    sides = {}
    for side, dac in (("g", "dacg"), ("d", "dacd")):
        sweep = read_raw(folder / f"balance_{side}.raw")
        level = sweep.get("v(v-sweep)")
        if level is None or len(level) < 100:
            sys.exit(f"{bench}: the {side} control sweep holds {0 if level is None else len(level)} points")
        balance = sweep["balance"]
        tap = taps(operating, dac)
        if tap.min() < level[0] or tap.max() > level[-1]:
            sys.exit(f"{bench}: {dac} taps run outside the control sweep")
        sides[side] = (level, tap, balance, sar_code(np.interp(tap, level, balance)))
    return sides


def searches(bench, env, folder):
    """Each search as TERM_CAL runs it, on the balance at its DAC's taps.

    Gives, for each side, its control sweep, its taps, its balance along the sweep
    and the code that the search loads.
    """
    # DC alone, where the RF model's gate network carries no current: the cells come off it
    plain = cell_basis(env, folder, "balance", [("rfmode=1", "rfmode=0")])
    ngspice(bench, balance_deck(plain), folder, "balance")
    return read_sides(bench, folder)


def balanced_code(level, tap, balance):
    """The fractional code where the balance crosses zero, and its control, or None."""
    if tap[-1] > tap[0]:
        control = crossing(level, balance)
    else:
        # PMOS side: the replica's voltage rises with the control, so read the sweep backwards
        control = crossing(-level[::-1], balance[::-1])
        control = None if control is None else -control
    if control is None:
        return None, None
    order = np.argsort(tap)
    return control, float(np.interp(control, tap[order], np.arange(64)[order]))


def main():
    env, folder = environment(BENCH)
    sides = searches(BENCH, env, folder)

    figures = {}
    controls = {"searched": [], "balanced": []}
    for side, (level, tap, balance, code) in sides.items():
        control, balanced = balanced_code(level, tap, balance)
        figures[f"code_{side}"] = code
        controls["searched"].append(tap[code])
        controls["balanced"].append(tap[code] if control is None else control)
        if balanced is not None:
            figures[f"crossing_{side}"] = balanced

    log = ngspice(BENCH, termination_deck(env, controls), folder, "terminations")
    found = values(BENCH, log, [f"rterm_{side}_{name}" for name in controls for side in ("g", "d")])
    for side in ("g", "d"):
        # at the searched code, and at the exact balance: the replica's own error
        figures[f"term_{side}_err_pct"] = 100 * (found[f"rterm_{side}_searched"] / 50 - 1)
        figures[f"track_{side}_err_pct"] = 100 * (found[f"rterm_{side}_balanced"] / 50 - 1)

    # codes held, supply moved after the trim, at the corners alone
    vdd = float(env["SIGNOFF_VDD"])
    for name, factor in ({} if os.environ.get("SIGNOFF_SEED") else SUPPLY_MOVES).items():
        codes = {side: figures[f"code_{side}"] for side in ("g", "d")}
        log = ngspice(BENCH, held_deck(env, codes, factor * vdd, name), folder, f"terminations_{name}")
        found = values(BENCH, log, [f"rterm_{side}_{name}" for side in ("g", "d")])
        for side in ("g", "d"):
            figures[f"term_{side}_{name}_err_pct"] = 100 * (found[f"rterm_{side}_{name}"] / 50 - 1)
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

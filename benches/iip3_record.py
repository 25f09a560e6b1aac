#!/usr/bin/env python3
"""IIP3 record: two tones at 2 GHz through the transistor netlist at the searched codes."""

import datetime
import os
import resource
import subprocess
import sys

import numpy as np

from bench_tools import ROOT, environment, header, ngspice
from model import (
    PRODUCTS,
    RECORD_LEVELS_DBM,
    RECORD_SETTLE,
    RECORD_STEP,
    TONES,
    WINDOW,
    searched_codes,
    source_amplitude,
)
from rf import held_digital, held_levels
from zandla_rf import power_dbm, read_raw, tone_amplitudes, two_tone_intercept

RECORD = ROOT / "build/model/iip3_record.txt"


def fail(message):
    sys.exit(f"iip3_record: {message}")


def tone_deck(env, codes, level_dbm, index):
    amplitude = source_amplitude(level_dbm)
    return f"""* zandla IIP3 record: two tones of {level_dbm:g} dBm each at the searched codes
{header(env)}
{held_digital(held_levels(codes), float(env["SIGNOFF_VDD"]))}

Vdd vdd_s 0 {{vdd}}
Vlow s1 m1 dc 0 sin(0 {amplitude:.6g} {TONES[0]:g})
Vhigh m1 0 dc 0 sin(0 {amplitude:.6g} {TONES[1]:g})
Vs2 s2 0 0
Vclk clk 0 0
Vrst rst_n 0 {{vdd}}
Xdut rfin rfout vdd 0 vcas iref vgb refg refd rg rr rt rd clk rst_n done fail zandla
.options klu
.option reltol=1e-5

.control
set num_threads=1
save v(p2)
tran {RECORD_STEP:g} {RECORD_SETTLE + WINDOW:g} {RECORD_SETTLE - 1e-9:g} {RECORD_STEP:g}
set filetype=ascii
write tones{index}.raw v(p2)
.endc
.end
"""


def main():
    env, folder = environment("iip3_record")

    # the tree as the run starts, since a run takes many minutes
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()

    codes, _ = searched_codes(env, folder)

    lower, upper = [[], []], [[], []]
    for index, level in enumerate(RECORD_LEVELS_DBM):
        ngspice("iip3_record", tone_deck(env, codes, level, index), folder, f"tones{index}")
        run = read_raw(folder / f"tones{index}.raw")
        output = power_dbm(tone_amplitudes(run["time"], run["v(p2)"], TONES + PRODUCTS, RECORD_SETTLE, WINDOW))
        lower[0].append(output[0])
        upper[0].append(output[1])
        lower[1].append(output[2])
        upper[1].append(output[3])
        print(f"level{index}_dbm = {level:.6g}")
        print(f"level{index}_im3_dbc = {max(output[2] - output[0], output[3] - output[1]):.6g}")
    try:
        result = two_tone_intercept(np.array(RECORD_LEVELS_DBM), lower, upper)
    except ValueError as error:
        fail(f"two-tone intercept: {error}")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text(
        f"iip3_2g_dbm = {result['iip3_dbm']:.2f}\n"
        f"im3_slope = {result['slope']:.3f}\n"
        f"worse_side = {result['side']}\n"
        f"lower_dbm = {result['lower_dbm']:.2f}\n"
        f"upper_dbm = {result['upper_dbm']:.2f}\n"
        f"corner = {os.environ.get('SIGNOFF_CORNER', 'unknown')}\n"
        f"codes = {codes['g']} {codes['d']}\n"
        f"tones_ghz = {TONES[0] / 1e9:g} {TONES[1] / 1e9:g}\n"
        f"levels_dbm = {' '.join(f'{level:g}' for level in RECORD_LEVELS_DBM)}\n"
        f"settle_ns = {RECORD_SETTLE * 1e9:g}\n"
        f"window_ns = {WINDOW * 1e9:g}\n"
        f"step_ps = {RECORD_STEP * 1e12:g}\n"
        f"netlist = transistors, whole IP with the drawn leaves extracted, codes held\n"
        f"bench = signoff sim model/iip3_record.toml iip3_record (make iip3-record)\n"
        f"commit = {commit}{' with uncommitted changes' if changed else ''}\n"
        f"date = {datetime.date.today()}\n"
        f"cpu_s = {cpu:.0f}\n")

    print(f"iip3_2g_dbm = {result['iip3_dbm']:.6g}")
    print(f"im3_slope = {result['slope']:.6g}")
    print(f"code_g = {codes['g']}")
    print(f"code_d = {codes['d']}")
    print(f"cpu_s = {cpu:.6g}")


if __name__ == "__main__":
    sys.exit(main())

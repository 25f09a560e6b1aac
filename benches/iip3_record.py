#!/usr/bin/env python3
"""IIP3 record: two tones at 2 GHz through the transistor netlist at the searched codes."""

import datetime
import os
import resource
import subprocess
import sys

import numpy as np

from bench_tools import ROOT, environment, header, ngspice
from model import searched_codes
from rf import held_digital, held_levels
from zandla_rf import available_dbm, power_dbm, read_raw, tone_amplitudes, two_tone_intercept

# 40 MHz apart, so a 25 ns window holds whole cycles of both tones and both products. A
# step of 4 ps and 15 ns to settle moved the model's intercept by under 0.02 dB at these
# levels against 1 ps and 60 ns, and keep each level near 4 CPU minutes.
TONES = (2.00e9, 2.04e9)
PRODUCTS = (2 * TONES[0] - TONES[1], 2 * TONES[1] - TONES[0])
SETTLE = 15e-9
WINDOW = 25e-9
STEP = 4e-12
# Between -26 and -16 dBm a tone the products rose only 2.5 dB per dB, since the fifth-order
# term already cancels part of the cubic one, so the levels sit 10 dB lower.
LEVELS_DBM = (-36.0, -31.0, -26.0)
RECORD = ROOT / "build/model/iip3_record.txt"


def fail(message):
    sys.exit(f"iip3_record: {message}")


def source_amplitude(level_dbm):
    # the EMF whose available power into 50 ohm is the level
    return 2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (level_dbm / 10))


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
Xdut rfin rfout vdd 0 vcas iref vgb refg refd rg rr rt rd clk rst_n done zandla
.options klu
.option reltol=1e-5

.control
set num_threads=1
save v(p2)
tran {STEP:g} {SETTLE + WINDOW:g} {SETTLE - 1e-9:g} {STEP:g}
set filetype=ascii
write tones{index}.raw v(p2)
.endc
.end
"""


def main():
    env, folder = environment("iip3_record")
    codes, _ = searched_codes(env, folder)

    if not np.allclose(available_dbm(source_amplitude(np.array(LEVELS_DBM))), LEVELS_DBM):
        fail("tone amplitudes do not give the planned levels")

    lower, upper = [[], []], [[], []]
    for index, level in enumerate(LEVELS_DBM):
        ngspice("iip3_record", tone_deck(env, codes, level, index), folder, f"tones{index}")
        run = read_raw(folder / f"tones{index}.raw")
        output = power_dbm(tone_amplitudes(run["time"], run["v(p2)"], TONES + PRODUCTS, SETTLE, WINDOW))
        lower[0].append(output[0])
        upper[0].append(output[1])
        lower[1].append(output[2])
        upper[1].append(output[3])
        print(f"level{index}_dbm = {level:.6g}")
        print(f"level{index}_im3_dbc = {max(output[2] - output[0], output[3] - output[1]):.6g}")
    try:
        result = two_tone_intercept(np.array(LEVELS_DBM), lower, upper)
    except ValueError as error:
        fail(f"two-tone intercept: {error}")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text(
        f"iip3_2g_dbm = {result['iip3_dbm']:.2f}\n"
        f"im3_slope = {result['slope']:.3f}\n"
        f"worse_side = {result['side']}\n"
        f"corner = {os.environ.get('SIGNOFF_CORNER', 'unknown')}\n"
        f"codes = {codes['g']} {codes['d']}\n"
        f"tones_ghz = {TONES[0] / 1e9:g} {TONES[1] / 1e9:g}\n"
        f"levels_dbm = {' '.join(f'{level:g}' for level in LEVELS_DBM)}\n"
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

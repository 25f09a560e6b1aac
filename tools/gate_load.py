#!/usr/bin/env python3
"""Gate capacitance that Magic's extraction leaves out of one input finger, and the load estimate it gives.

signoff gives every extracted MOS pre_layout = 0, which drops the model's gate overlap, and Magic adds back
only the coupling of each source and drain stripe to the gate. The kit's finger at pre_layout = 1 against
pre_layout = 0 gives what was dropped, and one more finger in Magic's array gives what came back.

    build/venv/bin/python tools/gate_load.py [--width 8] [--fingers 35]
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"

# the cell's bias at tt: 3.5 mA over 35 fingers, node A one cascode Vgs under 1.2 V
FINGER_CURRENT = 100e-6
NODE_A = 0.65


def coupling(folder, fingers, width):
    """Sum of Magic's capacitors from the gate to the source and drain stripes of one array."""
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(ROOT / "layout/gate_array.tcl")],
                   cwd=folder, env={**os.environ, "FINGERS": str(fingers), "WIDTH": str(width)},
                   stdin=subprocess.DEVNULL, capture_output=True, check=True)
    netlist = (folder / f"gate_array_{fingers}.spice").read_text()
    devices = re.findall(r"^X\d+ (\S+) (\S+) (\S+) \S+ sg13_lv_nmos ", netlist, re.M)
    if len(devices) != fingers:
        sys.exit(f"gate_load: {len(devices)} devices in the extraction of {fingers} fingers")
    gates = {gate for _, gate, _ in devices}
    stripes = {net for drain, _, source in devices for net in (drain, source)}
    total = 0.0
    for first, second, value in re.findall(r"^C\d+ (\S+) (\S+) ([0-9.e+-]+)f", netlist, re.M):
        if {first, second} & gates and {first, second} & stripes:
            total += float(value) * 1e-15
    return total


def finger(folder, width, pre_layout):
    """Cgs and Cgd of one kit finger at the cell's bias, tt, from its Y-parameters at 2 GHz."""
    deck = f"""* one input finger at the cell's bias
.lib {MODELS} mos_tt
.temp 27
X1 d g 0 0 sg13_lv_nmos w={width}u l=0.13u ng=1 rfmode=1 pre_layout={pre_layout}
Vd d 0 dc {NODE_A} ac 0
Bloop set 0 V = 0.5 + 0.3*tanh(1e6*(i(Vd) + {FINGER_CURRENT}))
Lchoke set g 1k
Cin g drive 1
Vac drive 0 dc 0 ac 1
.control
set num_threads=1
op
ac lin 1 2g 2g
let cgg = imag(-i(vac))/(2*pi*2e9)
print cgg
alter vac acmag=0
alter vd acmag=1
ac lin 1 2g 2g
let cgd = imag(i(vac))/(2*pi*2e9)
print cgd
.endc
.end
"""
    (folder / "finger.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "finger.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "PDK": "ihp-sg13g2"})
    found = dict(re.findall(r"^(cgg|cgd) = ([-0-9.e+]+)", result.stdout, re.M))
    if result.returncode != 0 or len(found) != 2 or re.search(r"\berror\b", result.stdout + result.stderr, re.I):
        sys.exit(f"gate_load: the finger run at pre_layout = {pre_layout} failed")
    cgd = float(found["cgd"])
    return float(found["cgg"]) - cgd, cgd


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--width", type=float, default=8.0)   # the drawn cell's finger (um)
    parser.add_argument("--fingers", type=int, default=35)
    parser.add_argument("--out", default=str(ROOT / "build/gate_load"))
    arguments = parser.parse_args()
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")

    # one more interior finger in the array: one more stripe, two more gate edges
    magic_finger = coupling(folder, 6, arguments.width) - coupling(folder, 5, arguments.width)
    cgs_full, cgd_full = finger(folder, arguments.width, 1)
    cgs_bare, cgd_bare = finger(folder, arguments.width, 0)
    missing_gs = cgs_full - cgs_bare - magic_finger / 2
    missing_gd = cgd_full - cgd_bare - magic_finger / 2

    # Node A sits at about -1 times the gate, so the input's missing Cgd loads the gate twice over
    fingers = arguments.fingers
    figures = {
        "magic_finger_ff": magic_finger,
        "dropped_gs_ff": cgs_full - cgs_bare,
        "dropped_gd_ff": cgd_full - cgd_bare,
        "missing_gs_ff": missing_gs,
        "missing_gd_ff": missing_gd,
        "gate_load_ff": fingers * (missing_gs + 2 * missing_gd),
        "drain_load_ff": fingers * missing_gd,
        "node_a_left_out_ff": fingers * (missing_gs + missing_gd),
    }
    for name, value in figures.items():
        print(f"{name} = {value * 1e15:.4g}")


if __name__ == "__main__":
    main()

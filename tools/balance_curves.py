#!/usr/bin/env python3
"""Writes tb/cocotb/balance_curves.py: each replica's balance at every code, from search bench runs.

    build/venv/bin/python tools/balance_curves.py RUN "NAME OF THE RUN"

RUN holds the search bench's folders, CORNER/balance.raw and CORNER/taps.raw, as
`signoff sim signoff/zandla.toml search --corner CORNER --out DIR` leaves them under DIR/spec/search.
"""

import sys
from pathlib import Path

import numpy as np

from zandla_rf import read_raw

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "tb" / "cocotb" / "balance_curves.py"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")


def taps(vectors, dac):
    names = [f"v(xdacs.{dac}_lo)"] + [f"v(xdacs.x{dac}.t[{code}])" for code in range(1, 64)]
    missing = [name for name in names if name not in vectors]
    if missing:
        sys.exit(f"balance_curves: taps missing from the operating point: {missing[:3]}")
    return np.array([vectors[name][0] for name in names])


def curves(folder):
    operating = read_raw(folder / "taps.raw")
    sweep = read_raw(folder / "balance.raw")
    level = sweep["v(v-sweep)"]
    found = {}
    for side, dac in (("gate", "dacg"), ("drain", "dacd")):
        tap = taps(operating, dac)
        if tap[0] < level[0] or tap[-1] > level[-1]:
            sys.exit(f"balance_curves: {dac} taps run outside the sweep in {folder}")
        balance = 1e3 * np.interp(tap, level, sweep[f"balance_{side[0]}"])
        if np.any(np.diff(balance) >= 0):
            sys.exit(f"balance_curves: the {side} balance does not fall with the code in {folder}")
        found[side] = [f"{value:.4f}" for value in balance]
    return found


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    run, name = Path(sys.argv[1]), sys.argv[2]

    lines = [f'"""Written by tools/balance_curves.py from the search bench ({name}).',
             "",
             "Each replica's voltage less its reference, in mV, at codes 0 to 63, on the DAC taps.",
             '"""',
             "",
             "CURVES = {"]
    for corner in CORNERS:
        found = curves(run / corner)
        lines.append(f'    "{corner}": {{')
        for side in ("gate", "drain"):
            lines.append(f'        "{side}": (')
            for start in range(0, 64, 8):
                lines.append("            " + " ".join(f'"{value}",' for value in found[side][start:start + 8]))
            lines.append("        ),")
        lines.append("    },")
    lines.append("}")
    OUTPUT.write_text("\n".join(lines) + "\n")
    print(f"wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Writes tb/cocotb/balance_curves.py: each replica's balance at every code, from search bench runs.

    build/venv/bin/python tools/balance_curves.py RUN "NAME OF THE RUN"

RUN holds the search bench's folders, CORNER/balance_g.raw, balance_d.raw and taps.raw, as
`signoff sim signoff/zandla.toml search --corner CORNER --out DIR` leaves them under DIR/spec/search.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from search import read_sides  # noqa: E402

OUTPUT = ROOT / "tb" / "cocotb" / "balance_curves.py"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")


def curves(folder):
    found = {}
    for side, (level, tap, balance, _) in read_sides("balance_curves", folder).items():
        name = {"g": "gate", "d": "drain"}[side]
        values = 1e3 * np.interp(tap, level, balance)
        if np.any(np.diff(values) >= 0):
            sys.exit(f"balance_curves: the {name} balance does not fall with the code in {folder}")
        found[name] = [f"{value:.4f}" for value in values]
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

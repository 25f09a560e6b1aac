"""Metal density of each drawn leaf over its own outline, for the datasheet's fill note.

    $PYTHON_EXE tools/layout_density.py [CELL ...]
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["da_cell", "term_gate", "term_drain"]
METALS = {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "TopMetal2": (134, 0),
}


def densities(gds, cell_name):
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(cell_name):
        sys.exit(f"layout_density: {gds} holds no cell {cell_name}")
    cell = layout.cell(cell_name)
    outline = cell.bbox().to_dtype(layout.dbu)
    if outline.area() <= 0:
        sys.exit(f"layout_density: {cell_name} is empty")
    found = {}
    for name, (layer, datatype) in METALS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            found[name] = 0.0
            continue
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        found[name] = region.area() * layout.dbu ** 2 / outline.area()
    return outline, found


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cells", nargs="*", default=LEAVES)
    arguments = parser.parse_args()
    print("| leaf | outline | " + " | ".join(METALS) + " |")
    print("|---|---|" + "---|" * len(METALS))
    for cell in arguments.cells:
        gds = ROOT / "build" / "layout" / f"{cell}.gds"
        if not gds.is_file():
            sys.exit(f"layout_density: no layout at {gds}")
        outline, found = densities(gds, cell)
        shares = " | ".join(f"{100 * found[name]:.1f}%" for name in METALS)
        print(f"| {cell} | {outline.width():.1f} x {outline.height():.1f} um | {shares} |")


if __name__ == "__main__":
    main()

"""Results table of README.md, from a finished `signoff run signoff/zandla.toml`.

Reads build/signoff/zandla/spec/table.md and values.csv, and rewrites the
lines between the two results markers in README.md. The run is named on the
command line, since the table itself does not know which commit it came from.

    python3 tools/results_table.py "CI run of commit abc1234, 2026-12-23" [SPEC_DIR]

SPEC_DIR defaults to build/signoff/zandla/spec.
"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = "<!-- results: written by tools/results_table.py -->"
END = "<!-- end of results -->"


def specs():
    # table.md lists the rows in the configuration's order: locked file first
    rows = []
    for path in ("signoff/zandla.limits.toml", "signoff/zandla.toml"):
        rows += tomllib.loads((ROOT / path).read_text()).get("spec", [])
    return rows


def table(spec_dir, run):
    lines = (spec_dir / "table.md").read_text().splitlines()
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    body = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines[2:] if line.strip()]
    rows = specs()
    if len(body) != len(rows):
        sys.exit(f"results_table: {len(body)} rows in table.md against {len(rows)} in the configuration")
    typical = {}
    with open(spec_dir / "values.csv", newline="") as handle:
        for value in csv.DictReader(handle):
            if value["where"] == "tt":
                typical[value["row"]] = f"{float(value['value']):.4g}"
    col = {name: header.index(name) for name in ("Row", "Limit", "Worst", "Unit", "Where", "Status")}
    out = [f"From {run}.", "",
           "| row | what | limit | tt | worst | at | status |", "|---|---|---|---|---|---|---|"]
    for spec, cells in zip(rows, body):
        name = spec["name"]
        if (cells[col["Row"]], cells[col["Unit"]]) != (spec["about"], spec.get("unit", "")):
            sys.exit(f"results_table: table.md row '{cells[col['Row']]}' does not match {name}")
        unit = cells[col["Unit"]]
        limit = cells[col["Limit"]] + (f" {unit}" if unit else "")
        tt = typical.get(name, "")
        out.append(f"| {name} | {cells[col['Row']]} | {limit} | {tt} | {cells[col['Worst']]} "
                   f"| {cells[col['Where']]} | {cells[col['Status']]} |")
    return out


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    spec_dir = Path(sys.argv[2]) if len(sys.argv) == 3 else ROOT / "build/signoff/zandla/spec"
    readme = ROOT / "README.md"
    text = readme.read_text().splitlines()
    if BEGIN not in text or END not in text:
        sys.exit("results_table: README.md has no results markers")
    start, stop = text.index(BEGIN), text.index(END)
    new = text[:start + 1] + table(spec_dir, sys.argv[1]) + text[stop:]
    readme.write_text("\n".join(new) + "\n")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Run each block's shortest bench at the crossings and write doc/crossings.md."""

import argparse
import concurrent.futures
import datetime
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CROSSINGS = ["ss_cold", "ff_hot_low", "ff_hot_high", "ss_bcs_cold", "ss_bcs_hot", "ff_wcs_cold", "ff_wcs_hot"]
RUNS = [
    ("crossings/zandla_crossings.toml", "bias", "bias mirror and VGBS loops"),
    ("crossings/zandla_crossings.toml", "trim", "DACs, multiplexer and comparator"),
    ("crossings/zandla_crossings.toml", "search", "trim searches and terminations, whole IP"),
    ("crossings/zandla_core_crossings.toml", "cell_gm", "gain cell"),
    ("crossings/zandla_core_crossings.toml", "term_span", "terminations at both DAC ends"),
]
CORNERS = {
    "ss_cold": "ss, 1.08 V, -40 C, passives wcs",
    "ff_hot_low": "ff, 1.08 V, 85 C, passives bcs",
    "ff_hot_high": "ff, 1.32 V, 85 C, passives bcs",
    "ss_bcs_cold": "ss, 1.08 V, -40 C, passives bcs",
    "ss_bcs_hot": "ss, 1.08 V, 85 C, passives bcs",
    "ff_wcs_cold": "ff, 1.32 V, -40 C, passives wcs",
    "ff_wcs_hot": "ff, 1.32 V, 85 C, passives wcs",
}


def run(config, bench, corner):
    out = f"build/crossings/{bench}.{corner}"
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "--out", out]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    figures = ""
    match = re.search(rf"^{bench} {corner}: (.*)$", text, re.M)
    if match:
        figures = match.group(1)
    rows = re.findall(r"^row (\S+), ([^:]+): (.*)$", text, re.M)
    # a missed row also ends the command non-zero, so only missing figures mean a failed run
    failed = not match
    return {"command": " ".join(command), "figures": figures, "rows": rows, "failed": failed,
            "text": text.strip().splitlines()[:3]}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", type=int, default=4, help="runs at once")
    parser.add_argument("--out", default="doc/crossings.md")
    args = parser.parse_args()

    jobs = [(config, bench, corner) for config, bench, _ in RUNS for corner in CROSSINGS]
    with concurrent.futures.ThreadPoolExecutor(args.j) as pool:
        results = dict(zip(jobs, pool.map(lambda job: run(*job), jobs)))

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    lines = [
        "# Crossings",
        "",
        "Each block's shortest bench was run once at the crossings of the supply, temperature and "
        "process ranges that the signed-off corners leave out: slow and cold, fast and hot at both "
        "supplies, and each MOS process against the opposite passives. These runs are outside CI. "
        "Figures are on the netlists that the configurations name (extracted leaves where a layout "
        "exists), without mismatch.",
        "",
        f"Written by `make crossings` (tools/crossings.py) on {datetime.date.today()} from commit "
        f"{commit or 'unknown'}{' with uncommitted changes' if dirty else ''}.",
        "",
        "| crossing | corner |",
        "|---|---|",
    ]
    lines += [f"| {name} | {what} |" for name, what in CORNERS.items()]
    misses = []
    for config, bench, what in RUNS:
        lines += ["", f"## {bench}: {what}", "", "| crossing | figures | rows |", "|---|---|---|"]
        for corner in CROSSINGS:
            result = results[(config, bench, corner)]
            if result["failed"]:
                figures = "run failed: " + " ".join(result["text"])
                misses.append(f"{bench} at {corner}: run failed")
            else:
                figures = result["figures"]
            rows = []
            for name, verdict, detail in result["rows"]:
                value = detail.rsplit(f" at {corner}", 1)[0]
                rows.append(f"{name} {verdict} ({value})")
                if not verdict.startswith("met"):
                    misses.append(f"{bench} at {corner}: {name} {verdict}, {value}")
            lines.append(f"| {corner} | {figures} | {'; '.join(rows) or 'no row'} |")
        lines += ["", f"Command: `signoff sim {config} {bench} --corner CROSSING --samples 0`"]
    lines += ["", "## Misses", ""]
    lines += [f"- {miss}" for miss in misses] or ["None."]
    (ROOT / args.out).write_text("\n".join(lines) + "\n")
    print(f"crossings: {len(jobs)} runs, {len(misses)} misses; written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

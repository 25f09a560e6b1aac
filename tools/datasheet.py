"""Electrical table and curves of doc/datasheet.md, from a finished `make signoff`.

Reads each corner's bench logs under build/signoff/zandla/spec (rf, startup, bias, bound, model),
the areas in build/signoff/zandla_core/report.json and the IIP3 record of `make iip3-record`,
rewrites the lines between the two datasheet markers in doc/datasheet.md, and draws
doc/s_parameters.png, doc/noise_figure.png and doc/gain_control.png. The run is named on
the command line, since the logs do not know which commit they came from.

    build/venv/bin/python tools/datasheet.py "make signoff on commit abc1234, 2026-12-23" [SIGNOFF_DIR]

SIGNOFF_DIR defaults to build/signoff.
"""

import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from zandla_rf import noise_figure_db, read_forward, read_raw_table, read_s_network  # noqa: E402

BEGIN = "<!-- electrical: written by tools/datasheet.py -->"
END = "<!-- end of electrical -->"
DATASHEET = ROOT / "doc/datasheet.md"
RECORD = ROOT / "build/model/iip3_record.txt"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
TEMPERATURE = {"tt": 27.0, "ss_cold": -40.0, "ss_hot": 85.0, "ff_cold": -40.0}
DRAWN = ["da_cell", "term_gate", "term_drain"]
CELLS = 3

# figure, its bench's printed name, unit, digits, what the netlist is
ROWS = [
    ("gain at 2 GHz", "rf", "s21_2g_db", "dB", 2, "extracted"),
    ("gain ripple 0.1 to 6 GHz, trimmed", "rf", "ripple_db", "dB", 2, "extracted"),
    ("gain ripple 0.1 to 6 GHz, at the reset codes", "rf", "reset_ripple_db", "dB", 2, "extracted"),
    ("gain at 2 GHz, at the reset codes", "rf", "reset_s21_2g_db", "dB", 2, "extracted"),
    ("3-dB bandwidth", "rf", "bw3db_ghz", "GHz", 2, "extracted"),
    ("3-dB bandwidth, cells' gate capacitance at its upper bound", "bound", "bw3db_ghz", "GHz", 2, "extracted"),
    ("3-dB bandwidth, cells' gate capacitance at its lower bound", "bound", "lower_bw3db_ghz", "GHz", 2,
     "extracted"),
    ("gain ripple, gate capacitance at its upper bound", "bound", "ripple_db", "dB", 2, "extracted"),
    ("gain ripple, gate capacitance at its lower bound", "bound", "lower_ripple_db", "dB", 2, "extracted"),
    ("S11, worst 0.1 to 6 GHz, trimmed", "rf", "s11_max_db", "dB", 1, "extracted"),
    ("S11, worst 0.1 to 6 GHz, at the reset codes", "rf", "reset_s11_max_db", "dB", 1, "extracted"),
    ("S22, worst 0.1 to 6 GHz, trimmed", "rf", "s22_max_db", "dB", 1, "extracted"),
    ("noise figure at 3 GHz", "rf", "nf_3g_db", "dB", 2, "extracted"),
    ("stability factor K, least 1 MHz to 20 GHz", "rf", "k_min", "", 2, "extracted"),
    ("stability factor mu, least 1 MHz to 20 GHz", "rf", "mu_min", "", 3, "extracted"),
    ("S11 at or below -10 dB from", "rf", "s11_low_edge_mhz", "MHz", 1, "extracted"),
    ("S21 within 0.75 dB of its band's centre from", "rf", "s21_low_edge_mhz", "MHz", 1, "extracted"),
    ("RFIN DC level", "rf", "rfin_dc_v", "V", 3, "extracted"),
    ("RFOUT DC level", "rf", "rfout_dc_v", "V", 3, "extracted"),
    ("TERM_G after the trim, against 50 ohm", "rf", "term_g_err_pct", "%", 2, "extracted"),
    ("TERM_D after the trim, against 50 ohm", "rf", "term_d_err_pct", "%", 2, "extracted"),
    ("TERM_G code after the trim", "rf", "code_g", "", 0, "extracted"),
    ("TERM_D code after the trim", "rf", "code_d", "", 0, "extracted"),
    ("trim time, reset released to DONE, 50 MHz clock", "startup", "done_us", "us", 2, "extracted"),
    ("supply current", "rf", "supply_ma", "mA", 2, "extracted"),
    ("supply power after the trim", "startup", "power_mw", "mW", 2, "extracted"),
    ("cell current, each", "bias", "cell_ma", "mA", 3, "extracted"),
    ("gm/ID of the input device", "bias", "gm_id", "S/V", 1, "extracted"),
    ("IIP3 at 2 GHz, two tones", "model", "iip3_2g_dbm", "dBm", 2, "model"),
    ("model S21 at 2 GHz against the transistors", "model", "s21_err_db", "dB", 3, "model"),
]

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$", re.M)


def fail(message):
    sys.exit(f"datasheet: {message}")


def bench_figures(spec_dir, bench, corner):
    folder = spec_dir / bench / corner
    for log in ("command.log", "run.log"):
        if (folder / log).is_file():
            found = dict(FIGURE.findall((folder / log).read_text(errors="replace")))
            if not found:
                fail(f"{folder / log} prints no figures")
            return {name: float(value) for name, value in found.items()}
    fail(f"{folder} holds no log of bench {bench}")


def electrical(spec_dir, run):
    figures = {(bench, corner): bench_figures(spec_dir, bench, corner)
               for bench in {row[1] for row in ROWS} for corner in CORNERS}
    out = [f"From {run}, at the corners tt, ss_cold, ss_hot and ff_cold; min and max are over the four, "
           "typ is tt. Extracted: the whole IP with the drawn leaves from their extraction and every other "
           "block from its schematic. Model: the behavioural model fitted at each corner.", "",
           "| figure | min | typ | max | unit | netlist | bench figure |", "|---|---|---|---|---|---|---|"]
    for what, bench, name, unit, digits, netlist in ROWS:
        values = []
        for corner in CORNERS:
            if name not in figures[bench, corner]:
                fail(f"bench {bench} at {corner} printed no {name}")
            values.append(figures[bench, corner][name])
        low, typ, high = min(values), values[0], max(values)
        out.append(f"| {what} | {low:.{digits}f} | {typ:.{digits}f} | {high:.{digits}f} | {unit} "
                   f"| {netlist} | {bench}.{name} |")
    return out


# power by block at tt, from rf's operating point after the trim
BLOCKS = [
    ("gain cells, through the choke and TERM_D", "cells_ma"),
    ("gate DAC string", "dac_g_ma"),
    ("drain DAC string", "dac_d_ma"),
    ("IREF, drawn from VDD by the user's source", "iref_ma"),
    ("bias block, comparator and multiplexer", "rest_ma"),
]


def power_lines(spec_dir):
    rf = bench_figures(spec_dir, "rf", "tt")
    startup = bench_figures(spec_dir, "startup", "tt")
    vdd = 1.2
    out = ["", "Supply current by block at tt after the trim (rf's operating point, 1.2 V):", "",
           "| block | current | power |", "|---|---|---|"]
    for what, name in BLOCKS:
        if name not in rf:
            fail(f"rf at tt printed no {name}")
        out.append(f"| {what} | {rf[name]:.3f} mA | {rf[name] * vdd:.2f} mW |")
    out.append(f"| total | {rf['supply_ma']:.3f} mA | {rf['supply_ma'] * vdd:.2f} mW |")
    out += ["", f"The startup bench's supply power at tt, averaged over 100 ns after DONE, is "
            f"{startup['power_mw']:.2f} mW; TERM_CAL's own power is not in either figure."]
    return out


def trim_code_lines(spec_dir):
    # rf trims with the cells off the RF model to save CPU, startup on it
    same = []
    for corner in CORNERS:
        rf = bench_figures(spec_dir, "rf", corner)
        startup = bench_figures(spec_dir, "startup", corner)
        for side in ("g", "d"):
            name = f"code_{side}"
            if name not in rf or name not in startup:
                fail(f"rf or startup at {corner} printed no {name}")
        codes = [(int(bench["code_g"]), int(bench["code_d"])) for bench in (rf, startup)]
        same.append((corner, *codes))
    differ = [f"{corner} (rf {a}, startup {b})" for corner, a, b in same if a != b]
    if differ:
        return ["", "The trim's codes with the cells on the RF model (startup) differ from those without it "
                "(rf) at " + ", ".join(differ) + "."]
    return ["", "The trim lands on the same codes with the cells on the RF model (startup bench) as with "
            "the cells off it (rf bench) at every corner: " +
            ", ".join(f"{corner} {a[0]} and {a[1]}" for corner, a, _ in same) + " (gate and drain)."]


def record_lines():
    if not RECORD.is_file():
        fail(f"{RECORD.relative_to(ROOT)} is missing: run make iip3-record")
    record = dict(line.split(" = ", 1) for line in RECORD.read_text().splitlines() if " = " in line)
    for key in ("iip3_2g_dbm", "im3_slope", "corner", "commit", "date"):
        if key not in record:
            fail(f"the IIP3 record gives no {key}")
    return ["", f"IIP3 of the transistor netlist at {record['corner']} (`make iip3-record` on commit "
            f"{record['commit']}, {record['date']}): {float(record['iip3_2g_dbm']):+.2f} dBm, products rising "
            f"{float(record['im3_slope']):.2f} dB per dB."]


def area_lines(core_dir, core_run):
    figures = json.loads((core_dir / "report.json").read_text())["figures"]
    areas = {leaf: figures[f"{leaf}.area_um2"] for leaf in DRAWN}
    total = CELLS * areas["da_cell"] + areas["term_gate"] + areas["term_drain"]
    out = ["", f"Drawn leaves ({core_run}):", "", "| leaf | copies | area |", "|---|---|---|"]
    for leaf in DRAWN:
        out.append(f"| {leaf} | {CELLS if leaf == 'da_cell' else 1} | {areas[leaf]:.0f} um2 |")
    out.append(f"| total | | {total:.0f} um2 |")
    return out


def s_parameter_plot(spec_dir, png):
    figure, axes = plt.subplots(1, 3, figsize=(9, 2.8), sharex=True)
    for corner in CORNERS:
        network = read_s_network(spec_dir / "rf" / corner / "port1.txt", spec_dir / "rf" / corner / "port2.txt")
        shown = (network.f >= 1e8) & (network.f <= 12e9)
        for axis, (i, j) in zip(axes, [(1, 0), (0, 0), (1, 1)]):
            axis.plot(network.f[shown] / 1e9, 20 * np.log10(np.abs(network.s[shown, i, j])), label=corner)
    reset_frequency, _, reset_s21 = read_forward(spec_dir / "rf/tt/reset_port1.txt")
    shown = (reset_frequency >= 1e8) & (reset_frequency <= 12e9)
    axes[0].plot(reset_frequency[shown] / 1e9, 20 * np.log10(np.abs(reset_s21[shown])), "k:", label="tt, reset codes")
    for axis, title in zip(axes, ["S21", "S11", "S22"]):
        axis.set_title(title)
        axis.set_xlabel("frequency (GHz)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("dB")
    axes[0].set_ylim(0, 14)
    axes[1].set_ylim(-35, 0)
    axes[2].set_ylim(-35, 0)
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png, dpi=90)


def finish(figure, axis, xlabel, ylabel, png):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png, dpi=90)


def noise_plot(spec_dir, png):
    figure, axis = plt.subplots(figsize=(4.5, 2.8))
    for corner in CORNERS:
        names, table = read_raw_table(spec_dir / "rf" / corner / "noise.raw")
        frequency = table[:, names.index("frequency")]
        input_noise = table[:, names.index("inoise_spectrum")]
        nf = [noise_figure_db(value, TEMPERATURE[corner] + 273.15) for value in input_noise]
        axis.plot(frequency / 1e9, nf, label=corner)
    finish(figure, axis, "frequency (GHz)", "noise figure (dB)", png)


def gain_control_plot(spec_dir, png):
    figure, axis = plt.subplots(figsize=(4.5, 2.8))
    for corner in CORNERS:
        rows = np.loadtxt(spec_dir / "rf" / corner / "gain_vcas.txt", ndmin=2)
        axis.plot(rows[:, 0], rows[:, 1], "o-", markersize=3, label=corner)
    finish(figure, axis, "VCAS (V)", "S21 at 2 GHz (dB)", png)


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit(__doc__)
    signoff_dir = Path(sys.argv[2]) if len(sys.argv) == 3 else ROOT / "build/signoff"
    spec_dir = signoff_dir / "zandla" / "spec"
    run = sys.argv[1]
    out = (electrical(spec_dir, run) + trim_code_lines(spec_dir) + power_lines(spec_dir) + record_lines()
           + area_lines(signoff_dir / "zandla_core", run))

    text = DATASHEET.read_text().splitlines()
    if BEGIN not in text or END not in text:
        fail("doc/datasheet.md has no electrical markers")
    start, stop = text.index(BEGIN), text.index(END)
    DATASHEET.write_text("\n".join(text[:start + 1] + out + text[stop:]) + "\n")

    s_parameter_plot(spec_dir, ROOT / "doc/s_parameters.png")
    noise_plot(spec_dir, ROOT / "doc/noise_figure.png")
    gain_control_plot(spec_dir, ROOT / "doc/gain_control.png")


if __name__ == "__main__":
    main()

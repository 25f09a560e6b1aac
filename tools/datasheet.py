"""Electrical table and curves of doc/datasheet.md, from a finished `make signoff`.

Reads each corner's bench logs under build/signoff/zandla/spec (rf, startup, bias, bound, model, gain),
the areas in build/signoff/zandla_core/report.json and the IIP3 record of `make iip3-record`,
rewrites the electrical and the gain control sections of doc/datasheet.md between their markers, and
draws doc/s_parameters.png, doc/noise_figure.png and doc/gain_control.png. The run is named on
the command line, since the logs do not know which commit they came from.

    build/venv/bin/python tools/datasheet.py "make signoff on commit abc1234, 2026-12-23" [SIGNOFF_DIR]
    build/venv/bin/python tools/datasheet.py --gain "RUN" SPEC_DIR

SIGNOFF_DIR defaults to build/signoff. With --gain only the gain control section and its curves are
rewritten, from SPEC_DIR/gain/CORNER of a `signoff sim` run of the gain bench at each corner.
"""

import json
import re
import sys
import tomllib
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
GAIN_BEGIN = "<!-- gain control: written by tools/datasheet.py -->"
GAIN_END = "<!-- end of gain control -->"
CONFIG = ROOT / "signoff/zandla.toml"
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


# figure, the gain bench's printed name, unit, digits; all at the 6-dB point unless named
GAIN_ROWS = [
    ("VCAS at the 6-dB point", "vcas_step_v", "V", 3),
    ("S21 at 2 GHz, VCAS at VDD", "s21_2g_top_db", "dB", 2),
    ("S21 at 2 GHz", "s21_2g_db", "dB", 2),
    ("gain ripple 0.1 to 6 GHz", "ripple_db", "dB", 2),
    ("S11, worst 0.1 to 6 GHz", "s11_max_db", "dB", 1),
    ("S22, worst 0.1 to 6 GHz", "s22_max_db", "dB", 1),
    ("3-dB bandwidth", "bw3db_ghz", "GHz", 2),
    ("noise figure at 3 GHz, VCAS at VDD", "nf_3g_top_db", "dB", 2),
    ("noise figure at 3 GHz", "nf_3g_db", "dB", 2),
    ("largest change of S21 at 2 GHz between sweep points, VDD down", "largest_rise_db", "dB", 2),
    ("TERM_G against 50 ohm, codes searched at VDD", "held_term_g_err_pct", "%", 2),
    ("TERM_D against 50 ohm, codes searched at VDD", "held_term_d_err_pct", "%", 2),
    ("TERM_G against 50 ohm, codes searched at the 6-dB point", "term_g_err_pct", "%", 2),
    ("TERM_D against 50 ohm, codes searched at the 6-dB point", "term_d_err_pct", "%", 2),
]
# the rows whose limits decide where match and flatness hold
HOLD_ROWS = {"ripple_db": "gain_step_ripple", "s11_max_db": "gain_step_input_match",
             "s22_max_db": "gain_step_output_match"}


def row_limits():
    rows = {row["name"]: row for row in tomllib.loads(CONFIG.read_text()).get("spec", [])}
    limits = {}
    for figure, name in HOLD_ROWS.items():
        if name not in rows or "max" not in rows[name]:
            fail(f"{CONFIG.relative_to(ROOT)} has no row {name} with a max")
        limits[figure] = rows[name]["max"]
    return limits


def gain_sweep(spec_dir, corner):
    path = spec_dir / "gain" / corner / "gain_vcas.txt"
    if not path.is_file():
        fail(f"{path} is missing")
    rows = np.loadtxt(path, ndmin=2)
    if rows.shape[1] != 3 or rows.shape[0] < 4:
        fail(f"{path} holds {rows.shape}, not VCAS, S21 and NF at four points or more")
    return rows[np.argsort(rows[:, 0])]


def law_db(rows, high, low):
    """S21's fall at 2 GHz from VCAS = high to low, from the sweep's own points."""
    points = {round(vcas, 4): s21 for vcas, s21, _ in rows}
    if high not in points or low not in points:
        fail(f"the gain sweep has no points at {high} and {low} V")
    return points[high] - points[low]


def slope_at_step(rows, step):
    """S21's fall per 50 mV between the two sweep points on either side of the 6-dB point."""
    sweep = rows[np.abs(rows[:, 0] - step) > 1e-6]
    above, below = sweep[sweep[:, 0] > step], sweep[sweep[:, 0] < step]
    if not len(above) or not len(below):
        fail(f"the gain sweep does not straddle its 6-dB point at {step:.4f} V")
    high, low = above[np.argmin(above[:, 0])], below[np.argmax(below[:, 0])]
    return (high[1] - low[1]) / (high[0] - low[0]) * 0.05


def gain_lines(spec_dir, run):
    figures = {corner: bench_figures(spec_dir, "gain", corner) for corner in CORNERS}
    out = [f"From {run}, at the searched codes unless a row says otherwise, on the extracted core as the "
           "electrical table above.", "",
           "| figure | " + " | ".join(CORNERS) + " | unit |", "|---|" + "---|" * len(CORNERS) + "---|"]
    for what, name, unit, digits in GAIN_ROWS:
        cells = []
        for corner in CORNERS:
            if name not in figures[corner]:
                fail(f"bench gain at {corner} printed no {name}")
            cells.append(f"{figures[corner][name]:.{digits}f}")
        out.append(f"| {what} | " + " | ".join(cells) + f" | {unit} |")
    codes = [f"{int(figures[c]['code_g'])} and {int(figures[c]['code_d'])}" for c in CORNERS]
    trimmed = [f"{int(figures[c]['trim_code_g'])} and {int(figures[c]['trim_code_d'])}" for c in CORNERS]
    out.append("| gate and drain codes searched at VDD | " + " | ".join(codes) + " | |")
    out.append("| gate and drain codes searched at the 6-dB point | " + " | ".join(trimmed) + " | |")

    steps = {corner: figures[corner]["vcas_step_v"] for corner in CORNERS}
    sweeps = {corner: gain_sweep(spec_dir, corner) for corner in CORNERS}
    gentle = [law_db(sweeps[corner], 0.8, 0.7) / 2 for corner in CORNERS]
    steep = [law_db(sweeps[corner], 0.6, 0.55) for corner in CORNERS]
    local = [slope_at_step(sweeps[corner], steps[corner]) for corner in CORNERS]
    out += ["", f"Over the four corners S21 at 2 GHz falls {min(gentle):.2f} to {max(gentle):.2f} dB per 50 mV of "
            f"VCAS between 0.8 and 0.7 V, {min(steep):.2f} to {max(steep):.2f} dB between 0.6 and 0.55 V, and "
            f"{min(local):.2f} to {max(local):.2f} dB per 50 mV between the sweep points around the 6-dB point. "
            f"The 6-dB point lies between {min(steps.values()):.3f} V ({min(steps, key=steps.get)}) and "
            f"{max(steps.values()):.3f} V ({max(steps, key=steps.get)}), "
            f"{1000 * (max(steps.values()) - min(steps.values())):.0f} mV apart."]

    limits = row_limits()
    words = {"ripple_db": "ripple", "s11_max_db": "S11", "s22_max_db": "S22"}
    missed = [f"{words[name]} {figures[corner][name]:.2f} dB at {corner}" for corner in CORNERS
              for name, limit in limits.items() if figures[corner][name] > limit]
    if missed:
        out += ["", "At the 6-dB point match or flatness miss their limits: " + ", ".join(missed) + "."]
    else:
        out += ["", f"At the 6-dB point S11 stays at or below {limits['s11_max_db']:g} dB, S22 at or below "
                f"{limits['s22_max_db']:g} dB and the ripple at or below {limits['ripple_db']:g} dB at every corner, so match and flatness hold from VDD down to "
                + ", ".join(f"{steps[corner]:.3f} V at {corner}" for corner in CORNERS)
                + ". They are judged at those two ends only; between them the sweep gives S21 and the noise "
                "figure."]
    return out


def gain_control_plot(spec_dir, png):
    figure, (law, noise) = plt.subplots(1, 2, figsize=(8, 2.8))
    for corner in CORNERS:
        rows = gain_sweep(spec_dir, corner)
        step = bench_figures(spec_dir, "gain", corner)["vcas_step_v"]
        at_step = rows[np.argmin(np.abs(rows[:, 0] - step))]
        line, = law.plot(rows[:, 0], rows[:, 1], "o-", markersize=3, label=corner)
        law.plot(at_step[0], at_step[1], "s", color=line.get_color(), markersize=6, fillstyle="none")
        noise.plot(rows[:, 1], rows[:, 2], "o-", markersize=3, label=corner)
    law.set_title("squares at the 6-dB point", fontsize=8)
    # the sweep's last points lie 20 to 30 dB down at the slow corners and would flatten the useful range
    law.set_ylim(-12, 12)
    noise.set_xlim(-12, 12)
    noise.set_ylim(2, 14)
    law.set_xlabel("VCAS (V)")
    law.set_ylabel("S21 at 2 GHz (dB)")
    law.grid(alpha=0.3)
    law.legend(fontsize=7)
    finish(figure, noise, "S21 at 2 GHz (dB)", "noise figure at 3 GHz (dB)", png)


def rewrite(begin, end, lines):
    text = DATASHEET.read_text().splitlines()
    if begin not in text or end not in text:
        fail(f"doc/datasheet.md has no markers {begin} and {end}")
    start, stop = text.index(begin), text.index(end)
    DATASHEET.write_text("\n".join(text[:start + 1] + lines + text[stop:]) + "\n")


def main():
    arguments = sys.argv[1:]
    if arguments[:1] == ["--gain"]:
        if len(arguments) != 3:
            sys.exit(__doc__)
        spec_dir = Path(arguments[2])
        rewrite(GAIN_BEGIN, GAIN_END, gain_lines(spec_dir, arguments[1]))
        gain_control_plot(spec_dir, ROOT / "doc/gain_control.png")
        return

    if len(arguments) not in (1, 2):
        sys.exit(__doc__)
    signoff_dir = Path(arguments[1]) if len(arguments) == 2 else ROOT / "build/signoff"
    spec_dir = signoff_dir / "zandla" / "spec"
    run = arguments[0]
    rewrite(BEGIN, END, electrical(spec_dir, run) + trim_code_lines(spec_dir) + power_lines(spec_dir)
            + record_lines() + area_lines(signoff_dir / "zandla_core", run))
    rewrite(GAIN_BEGIN, GAIN_END, gain_lines(spec_dir, run))

    s_parameter_plot(spec_dir, ROOT / "doc/s_parameters.png")
    noise_plot(spec_dir, ROOT / "doc/noise_figure.png")
    gain_control_plot(spec_dir, ROOT / "doc/gain_control.png")


if __name__ == "__main__":
    main()

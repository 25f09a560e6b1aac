#!/usr/bin/env python3
"""gain bench: the cascode gate that takes 6 dB off S21 at 2 GHz, the IP there, and the trim there."""

import resource
import sys

import numpy as np

from bench_tools import cell_basis, environment, ngspice, values
from rf import forward_and_terminations, held_circuit, held_levels
from search import searches, termination_deck
from zandla_rf import (
    PASSBAND,
    bandwidth_3db,
    largest,
    nodeset_lines,
    noise_figure_db,
    read_forward,
    read_raw_table,
    read_s_network,
    rises,
    ripple,
    s21_from_noise_db,
    vcas_for_step,
    value_at,
)

BENCH = "gain"
STEP_DB = 6.0
# below the supply; the law bends below 0.6 V, where the step lands at every corner
SWEEP = [0.95, 0.8, 0.7, 0.65, 0.6, 0.55, 0.5, 0.45]
# the spline's error at the found point, against the point's own run
STEP_TOLERANCE_DB = 0.1
VCAS_TOLERANCE_V = 1e-4


def operating_deck(env, levels):
    return f"""* zandla gain bench: operating point at VDD, for the nodesets of the held runs
{held_circuit(env, levels, "{vdd}")}
.control
set num_threads=1
set filetype=ascii
op
write operating.raw
.endc
.end
"""


def point_noise(vcas, name):
    # one .noise run gives S21 at 2 GHz and the noise figure at 3 GHz from one operating point
    return f"""alter Vcas dc = {vcas:.6f}
noise v(p2) Vs1 lin 2 2g 3g
setplot previous
write {name}.raw onoise_spectrum inoise_spectrum"""


def sweep_deck(env, levels, points):
    runs = "\n".join(point_noise(vcas, f"sweep{index}") for index, vcas in enumerate(points))
    return f"""* zandla gain bench: S21 at 2 GHz and noise at 3 GHz against the cascode gate
{held_circuit(env, levels, "{vdd}")}
.include nodesets.spice
.control
set num_threads=1
set filetype=ascii
{runs}
.endc
.end
"""


def step_deck(env, levels, vcas):
    return f"""* zandla gain bench: S-parameters and noise with VCAS at the gain step
{held_circuit(env, levels, "{vdd}")}
.include nodesets.spice
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter Vcas dc = {vcas:.6f}
{forward_and_terminations()}

alter Vs1 acmag = 0
alter Vs2 acmag = 1
ac dec 40 1meg 20g
wrdata port2.txt v(p1) v(p2)

alter Vs2 acmag = 0
alter Vs1 acmag = 1
set filetype=ascii
{point_noise(vcas, "step")}
.endc
.end
"""


def noise_point(path, temp):
    names, table = read_raw_table(path)
    if names != ["frequency", "onoise_spectrum", "inoise_spectrum"] or table.shape != (2, 3):
        sys.exit(f"{BENCH}: {path.name} holds {names} at {table.shape[0]} points, not the two noise densities at two")
    if not np.allclose(table[:, 0], [2e9, 3e9], rtol=1e-6):
        sys.exit(f"{BENCH}: {path.name} is at {table[:, 0]} Hz, not 2 and 3 GHz")
    s21_db = s21_from_noise_db(table[0, 1], table[0, 2])
    nf_db = noise_figure_db(table[1, 2], temp + 273.15)
    return float(s21_db), float(nf_db)


def trim_at(env, folder, vcas):
    """The searches and the terminations at the searched codes, with the pin held at vcas.

    search.py's decks drive VCAS from bench_common.spice at VDD through 1 kohm. A stiff source
    through 1 mohm overrides that drive; the searches and the termination readout are DC and
    the termination's own admittance, which the pin's source impedance does not enter.
    """
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text((folder.parent / ".spiceinit").read_text())
    # the nodesets of the run at VDD spare each operating point its gmin stepping
    nodesets = nodeset_lines(folder.parent / "taps.raw", leave_out={"ctlg", "ctld"})
    netlist = folder / "held_vcas.netlist.spice"
    netlist.write_text(open(env["SIGNOFF_NETLIST"]).read() + "\n" + "\n".join([
        "* VCAS at the gain step, over the bench's own drive",
        f"Vgain_step vcas_step 0 {vcas:.6f}",
        "Rgain_step vcas_step vcas 1m",
        *nodesets,
    ]) + "\n")
    trim_env = {**env, "SIGNOFF_NETLIST": str(netlist)}

    sides = searches(BENCH, trim_env, folder)
    names, table = read_raw_table(folder / "taps.raw")
    if "v(vcas)" not in names:
        sys.exit(f"{BENCH}: the search's operating point holds no v(vcas)")
    held = table[0, names.index("v(vcas)")]
    if abs(held - vcas) > VCAS_TOLERANCE_V:
        sys.exit(f"{BENCH}: VCAS sat at {held:.5f} V in the search, not at {vcas:.5f} V")

    controls = {"searched": [sides[side][1][sides[side][3]] for side in ("g", "d")]}
    log = ngspice(BENCH, termination_deck(trim_env, controls), folder, "terminations")
    found = values(BENCH, log, ["rterm_g_searched", "rterm_d_searched"])
    return {
        "trim_code_g": sides["g"][3],
        "trim_code_d": sides["d"][3],
        "term_g_err_pct": 100 * (found["rterm_g_searched"] / 50 - 1),
        "term_d_err_pct": 100 * (found["rterm_d_searched"] / 50 - 1),
    }


def main():
    env, folder = environment(BENCH)
    vdd = float(env["SIGNOFF_VDD"])
    temp = float(env["SIGNOFF_TEMP"])

    # codes from the searches at VDD, as the bound bench holds them
    sides = searches(BENCH, env, folder)
    codes = {side: code for side, (_, _, _, code) in sides.items()}
    levels = held_levels(codes)

    # DC alone, so the cells come off the RF model; the node voltages are the same on it
    plain = cell_basis(env, folder, "operating", [("rfmode=1", "rfmode=0")])
    ngspice(BENCH, operating_deck(plain, levels), folder, "operating")
    (folder / "nodesets.spice").write_text("\n".join(nodeset_lines(folder / "operating.raw")) + "\n")

    points = [vdd] + [vcas for vcas in SWEEP if vcas < vdd]
    ngspice(BENCH, sweep_deck(env, levels, points), folder, "sweep")
    sweep = np.array([noise_point(folder / f"sweep{index}.raw", temp) for index in range(len(points))])
    top_db = sweep[0, 0]
    try:
        vcas = vcas_for_step(points, sweep[:, 0], STEP_DB)
    except ValueError as error:
        sys.exit(f"{BENCH}: {error}")

    ngspice(BENCH, step_deck(env, levels, vcas), folder, "step")
    step_s21_db, step_nf_db = noise_point(folder / "step.raw", temp)
    if abs(top_db - step_s21_db - STEP_DB) > STEP_TOLERANCE_DB:
        sys.exit(f"{BENCH}: S21 at VCAS = {vcas:.4f} V is {top_db - step_s21_db:.3f} dB under VDD's, "
                 f"not {STEP_DB} dB")

    network = read_s_network(folder / "port1.txt", folder / "port2.txt")
    s21_db = 20 * np.log10(np.abs(network.s[:, 1, 0]))
    s11_db = 20 * np.log10(np.abs(network.s[:, 0, 0]))
    s22_db = 20 * np.log10(np.abs(network.s[:, 1, 1]))
    forward_frequency, _, forward_s21 = read_forward(folder / "port1.txt")
    ac_s21_db = value_at(forward_frequency, 20 * np.log10(np.abs(forward_s21)), 2e9)
    # the .ac sweep has no point at 2 GHz; between its neighbours S21 is flat to far below this
    if abs(ac_s21_db - step_s21_db) > 0.02:
        sys.exit(f"{BENCH}: S21 at 2 GHz reads {ac_s21_db:.4f} dB from .ac and {step_s21_db:.4f} dB from .noise")
    log = (folder / "step.log").read_text()
    held = values(BENCH, log, ["rterm_g_100m", "rterm_d_100m"])

    # monotonic from VDD down to the step, the step's own run as the last point
    above = [index for index, point in enumerate(points) if point > vcas]
    largest_rise_db, rise_count = rises([points[index] for index in above] + [vcas],
                                        list(sweep[above, 0]) + [step_s21_db])

    rows = [(point, s21, nf) for point, (s21, nf) in zip(points, sweep)] + [(vcas, step_s21_db, step_nf_db)]
    np.savetxt(folder / "gain_vcas.txt", sorted(rows, reverse=True), fmt="%.6g",
               header="vcas_v s21_2g_db nf_3g_db (benches/gain.py)")

    figures = {
        "code_g": codes["g"],
        "code_d": codes["d"],
        "vcas_step_v": vcas,
        "s21_2g_top_db": top_db,
        "s21_2g_db": step_s21_db,
        "gain_step_db": top_db - step_s21_db,
        "ripple_db": ripple(network.f, s21_db, PASSBAND),
        "s11_max_db": largest(network.f, s11_db, PASSBAND),
        "s22_max_db": largest(network.f, s22_db, PASSBAND),
        "bw3db_ghz": bandwidth_3db(network.f, s21_db) / 1e9,
        "nf_3g_db": step_nf_db,
        "nf_3g_top_db": sweep[0, 1],
        "largest_rise_db": largest_rise_db,
        "rises": rise_count,
        "held_term_g_err_pct": 100 * (held["rterm_g_100m"] / 50 - 1),
        "held_term_d_err_pct": 100 * (held["rterm_d_100m"] / 50 - 1),
    }
    figures.update(trim_at(env, folder / "trim", vcas))
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

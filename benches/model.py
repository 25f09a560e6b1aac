#!/usr/bin/env python3
"""model bench: block sweeps at the corner, the behavioural model's fit, and the model against the transistors."""

import math
import re
import resource
import sys

import numpy as np

from bench_tools import ROOT, environment, ngspice, termination_admittances, values
from rf import held_circuit, held_levels
from search import circuit, searches
from zandla_rf import (
    available_dbm,
    bandwidth_3db,
    cell_parameters,
    gate_bias_parameters,
    gate_bias_y,
    noise_figure_db,
    noise_gamma,
    power_dbm,
    read_raw,
    read_raw_table,
    read_s_network,
    read_table,
    shunt_parameters,
    taylor_terms,
    tone_amplitudes,
    two_tone_intercept,
    value_at,
    y_matrix,
)

BENCH = "model"
OSDI = ROOT / "build/model/zandla_model.osdi"

# cell sweeps
GATE_SPAN = 0.06
GATE_STEP = 1e-3
TERMINATION_SPAN = 0.06
CELL_FREQUENCIES = "lin 48 0.25g 12g"
GATE_BIAS_FREQUENCIES = "dec 20 1meg 5g"

# Two tones 40 MHz apart, for this bench and make iip3-record alike. The record runs the
# transistors for about six CPU minutes a level, and at 40 MHz a window of 25 ns holds whole
# cycles of both tones and both products, where 20 MHz would need 50 ns. The choke settles
# with TERM_D and the load in about 40 ns, and the ports' DC blocks through TERM_G and VGB in
# about 150 ns, so the model waits 400 ns. The record cannot afford that and waits 30 ns with
# a coarser step; the model repeats that reading at the record's levels, so that the two
# compare like for like.
TONES = (2.00e9, 2.04e9)
PRODUCTS = (2 * TONES[0] - TONES[1], 2 * TONES[1] - TONES[0])
WINDOW = 25e-9
SETTLE = 400e-9
STEP = 1e-12
RECORD_SETTLE = 30e-9
RECORD_STEP = 4e-12
# tone levels below the intercept that the fitted cubic predicts, in dB; the highest is kept
# 25 dB down, where the fundamental is within 0.1 dB of linear
BACKOFF = (40, 35, 30, 25)
# From -26 dBm up the transistors' products rose only 2.5 dB per dB, since the fifth-order
# term already cancels part of the cubic one, so the record's levels end there.
RECORD_LEVELS_DBM = (-36.0, -31.0, -26.0)

AC_SWEEP = "dec 40 100meg 20g"


def fail(message):
    sys.exit(f"{BENCH}: {message}")


def complex_columns(path, names):
    """Complex vectors of an ac wrdata table, by name, and its frequency."""
    header_names, table = read_table(path)
    expected = ["frequency"] + [name for name in names for _ in range(2)]
    if header_names != expected:
        fail(f"{path.name} holds {header_names}, expected {expected}")
    return table[:, 0], [table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index]
                         for index in range(len(names))]


# trim searches and terminations, in the amplifier with its bias

def termination_deck(env, control_g, control_d):
    # Terminations: line current into each end over the voltage across it, as the rf bench
    # reads them. VGB's admittance: a current driven into VGB plus TERM_G's own current into
    # it (the line current into its end), over VGB, which leaves TERM_G out.
    return f"""* zandla model bench: bias, terminations and VGB at the searched codes
{circuit(env, "ctlg", "ctld")}
Vctlg ctlg 0 {control_g:.6f}
Vctld ctld 0 {control_d:.6f}
Ivgb 0 vgb dc 0 ac 0
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vgb_v = v(vgb)
let vdd_v = v(vdd)
let drain_v = v(xamp.d2)
let dend_v = v(xamp.dend)
let cells_a = i(l.xamp.xch.l1)
print vgb_v vdd_v drain_v dend_v cells_a
ac lin 20 100meg 2g
{termination_admittances("xamp")}
wrdata terminations.txt yg yd
alter Vs1 acmag = 0
alter Ivgb acmag = 1
ac {GATE_BIAS_FREQUENCIES}
let yb = (1+i(l.xamp.xgl.x4.l1))/v(vgb)
wrdata gate_bias.txt yb
.endc
.end
"""


def searched_codes(env, folder):
    """Each DAC's code after its SAR search, and that tap's voltage."""
    sides = searches(BENCH, env, folder)
    codes = {side: code for side, (_, _, _, code) in sides.items()}
    controls = {side: tap[code] for side, (_, tap, _, code) in sides.items()}
    return codes, controls


def terminations_at(env, folder, controls):
    log = ngspice(BENCH, termination_deck(env, controls["g"], controls["d"]), folder, "terminations")
    bias = values(BENCH, log, ["vgb_v", "vdd_v", "drain_v", "dend_v", "cells_a"])
    frequency, (gate, drain) = complex_columns(folder / "terminations.txt", ["yg", "yd"])
    terminations = {}
    for side, admittance in (("g", gate), ("d", drain)):
        conductance, capacitance = shunt_parameters(frequency, admittance)
        terminations[f"term_{side}_conductance"] = conductance
        terminations[f"term_{side}_capacitance"] = capacitance

    # VGB to ground, TERM_G apart
    frequency, (admittance,) = complex_columns(folder / "gate_bias.txt", ["yb"])
    try:
        vgb = gate_bias_parameters(frequency, admittance)
    except ValueError as error:
        fail(f"VGB: {error}")
    terminations.update({f"vgb_{name}": value for name, value in vgb.items()})
    figures = {"vgb_fit_err_pct": 100 * float(np.max(np.abs(gate_bias_y(frequency, vgb) / admittance - 1)))}

    # square and cubic terms from each termination's own DC transfer about its line end
    ngspice(BENCH, termination_dc_deck(env, bias, controls), folder, "termination_dc")
    for side, centre in (("g", bias["vgb_v"]), ("d", bias["dend_v"])):
        sweep = read_raw(folder / f"term_{side}_dc.raw")
        linear, terminations[f"term_{side}_quadratic"], terminations[f"term_{side}_cubic"] = taylor_terms(
            sweep["v(v-sweep)"], -sweep[f"i(vend{side})"], centre, TERMINATION_SPAN)
        figures[f"term_{side}_dc_ms"] = 1e3 * linear
    return bias, terminations, figures


def termination_dc_deck(env, bias, controls):
    vgb, vdd, dend = bias["vgb_v"], bias["vdd_v"], bias["dend_v"]
    return f"""* zandla model bench: each termination's DC transfer at its searched code
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.option method=gear reltol=1e-4

Vdd vdd 0 {vdd:.6f}
Vvgb vgb 0 {vgb:.6f}
Vctlg ctlg 0 {controls["g"]:.6f}
Vctld ctld 0 {controls["d"]:.6f}
Vendg gend 0 {vgb:.6f}
Vendd dend 0 {dend:.6f}

* replicas idle
Xg gend vgb ctlg vgb vgb 0 term_gate
Xd dend vdd ctld vdd vdd 0 term_drain

.control
set num_threads=1
set filetype=ascii
dc Vendg {vgb - 2 * TERMINATION_SPAN:.6f} {vgb + 2 * TERMINATION_SPAN:.6f} {GATE_STEP}
write term_g_dc.raw i(vendg)
dc Vendd {dend - 2 * TERMINATION_SPAN:.6f} {dend + 2 * TERMINATION_SPAN:.6f} {GATE_STEP}
write term_d_dc.raw i(vendd)
.endc
.end
"""


# one gain cell at the amplifier's bias, and the drain line's padding capacitor

def padding_size():
    # the three padding capacitors of the drain line, which must match
    text = (ROOT / "spice/lines.spice").read_text()
    body = re.search(r"^\.subckt drain_line .*?^\.ends", text, re.M | re.S)
    sizes = re.findall(r"^XC\d\s+\S+\s+\S+\s+cap_cmim\s+w=(\S+)\s+l=(\S+)\s*$",
                       body.group(0) if body else "", re.M)
    if len(sizes) != 3 or len(set(sizes)) != 1:
        fail(f"drain_line holds padding {sizes}, not three equal cap_cmim")
    return sizes[0]


def cell_deck(env, bias):
    vgb, vdd, drain = bias["vgb_v"], bias["vdd_v"], bias["drain_v"]
    width, length = padding_size()
    return f"""* zandla model bench: one gain cell at the amplifier's bias
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {ROOT}/spice/da_core.spice
.option method=gear reltol=1e-4
.options sparse

* the cell with its gate wiring and load estimates, as the amplifier holds it; the drain is
* held through 1 ohm, across which its noise current is read
Xcell g d vcas 0 gain_cell
Vg g 0 dc {vgb:.6f} ac 1
Vd dsrc 0 dc {drain:.6f} ac 0
Rsense dsrc d 1 noisy=0
Vcas vcas_s 0 {vdd:.6f}
Rcas vcas_s vcas 1k noisy=0

Xpad pad 0 cap_cmim w={width} l={length}
Vpad pad 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let cell_a = -i(vd)
print cell_a
ac {CELL_FREQUENCIES}
let ig = -i(vg)
let id = -i(vd)
let ipad = -i(vpad)
wrdata cell_gate.txt v(g) v(d) ig id ipad
alter Vg acmag = 0
alter Vd acmag = 1
ac {CELL_FREQUENCIES}
let ig = -i(vg)
let id = -i(vd)
wrdata cell_drain.txt v(g) v(d) ig id
alter Vd acmag = 0
alter Vg acmag = 1
noise v(d,dsrc) Vg lin 3 2g 4g
setplot previous
set filetype=ascii
write cell_noise.raw onoise_spectrum
dc Vg {vgb - 2 * GATE_SPAN:.6f} {vgb + 2 * GATE_SPAN:.6f} {GATE_STEP}
write cell_dc.raw i(vd)
.endc
.end
"""


def fit_cell(env, folder, bias):
    log = ngspice(BENCH, cell_deck(env, bias), folder, "cell")
    cell_current = values(BENCH, log, ["cell_a"])["cell_a"]

    frequency, gate_drive = complex_columns(folder / "cell_gate.txt", ["v(g)", "v(d)", "ig", "id", "ipad"])
    frequency_d, drain_drive = complex_columns(folder / "cell_drain.txt", ["v(g)", "v(d)", "ig", "id"])
    if not np.array_equal(frequency, frequency_d):
        fail("the cell's two ac runs differ in frequency")
    y = y_matrix(gate_drive[:4], drain_drive)
    cell = cell_parameters(frequency, y)
    pad_capacitance = float(np.mean(gate_drive[4].imag / (2 * np.pi * frequency)))

    noise = read_raw(folder / "cell_noise.raw")
    drain_noise = noise["onoise_spectrum"] ** 2
    if len(drain_noise) != 3:
        fail(f"cell noise holds {len(drain_noise)} points")
    kelvin = float(env["SIGNOFF_TEMP"]) + 273.15
    cell["gamma"] = noise_gamma(drain_noise, cell["gm"], kelvin)

    sweep = read_raw(folder / "cell_dc.raw")
    gm_dc, cell["gm2"], cell["gm3"] = taylor_terms(sweep["v(v-sweep)"], -sweep["i(vd)"], bias["vgb_v"], GATE_SPAN)
    return cell, pad_capacitance, {"cell_ma": 1e3 * cell_current, "gm_dc_ms": 1e3 * gm_dc}


# the model: S-parameters and noise, then two tones

def model_header(env, parameters):
    params = "\n".join(f".param {name} = {value:.8g}" for name, value in parameters.items())
    return f""".include {ROOT}/model/zandla_model.spice
{params}
.temp {float(env['SIGNOFF_TEMP'])}"""


def small_signal_control():
    # two drives for the S-parameters, then .noise at the output
    return "\n".join([
        "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"ac {AC_SWEEP}", "wrdata port1.txt v(p1) v(p2)",
        "alter Vs1 acmag = 0", "alter Vs2 acmag = 1",
        f"ac {AC_SWEEP}", "wrdata port2.txt v(p1) v(p2)",
        "alter Vs2 acmag = 0", "alter Vs1 acmag = 1",
        "noise v(p2) Vs1 lin 5 2g 4g", "setplot previous",
        "set filetype=ascii", "write noise.raw inoise_spectrum"])


def model_ac_deck(env, parameters):
    return f"""* zandla model bench: the model's S-parameters and noise
{model_header(env, parameters)}
Vs1 s1 0 dc 0 ac 1
Vs2 s2 0 dc 0 ac 0
Rs1 s1 p1 50
Rs2 s2 p2 50 noisy=0
Xmodel p1 p2 zandla_model

.control
pre_osdi {OSDI}
{small_signal_control()}
.endc
.end
"""


def port_blocks():
    # the ports' DC blocks of the transistor benches, which the tones' difference frequency sees
    text = (ROOT / "benches/bench_common.spice").read_text()
    blocks = [re.findall(rf"^Cb{port}\s+p{port}\s+{pin}\s+(\S+)\s*$", text, re.M)
              for port, pin in ((1, "rfin"), (2, "rfout"))]
    if any(len(found) != 1 for found in blocks):
        fail(f"bench_common.spice holds port DC blocks {blocks}, not one at each port")
    return blocks[0][0], blocks[1][0]


def source_amplitude(level_dbm):
    # the EMF whose available power into 50 ohm is the level
    amplitude = 2 * np.sqrt(2 * 50 * 1e-3 * 10 ** (np.asarray(level_dbm, dtype=float) / 10))
    if not np.allclose(available_dbm(amplitude), level_dbm):
        fail("tone amplitudes do not give the planned levels")
    return amplitude


def model_tone_deck(env, parameters, levels, settle, step, name):
    # one copy of the model for each level, so a single run serves them all
    input_block, output_block = port_blocks()
    copies = []
    for index, amplitude in enumerate(source_amplitude(levels)):
        copies.append(f"""Vlow{index} s{index} m{index} dc 0 sin(0 {amplitude:.6g} {TONES[0]:g})
Vhigh{index} m{index} 0 dc 0 sin(0 {amplitude:.6g} {TONES[1]:g})
Rs{index} s{index} p{index} 50
Cin{index} p{index} in{index} {input_block}
Xmodel{index} in{index} out{index} zandla_model
Cout{index} out{index} load{index} {output_block}
Rl{index} load{index} 0 50""")
    saved = " ".join(f"v(load{index})" for index in range(len(levels)))
    return f"""* zandla model bench: two tones at 2 GHz
{model_header(env, parameters)}
{chr(10).join(copies)}
.option method=gear reltol=1e-6

.control
pre_osdi {OSDI}
set num_threads=1
save {saved}
tran {step:g} {settle + WINDOW:g} {settle - 1e-9:g} {step:g}
set filetype=ascii
write {name}.raw {saved}
.endc
.end
"""


def planned_levels(cell):
    # a lone cubic stage, with the gate at half the source EMF
    if cell["gm3"] == 0:
        fail("the fitted cubic term is zero, so no tone level can be planned")
    amplitude = math.sqrt(4 / 3 * cell["gm"] / abs(cell["gm3"]))
    predicted = float(available_dbm(2 * amplitude))
    return predicted, np.array([predicted - backoff for backoff in BACKOFF])


def intercept(env, folder, parameters, levels, settle, step, name):
    ngspice(BENCH, model_tone_deck(env, parameters, levels, settle, step, name), folder, name)
    run = read_raw(folder / f"{name}.raw")
    lower, upper = [[], []], [[], []]
    for index in range(len(levels)):
        spectrum = tone_amplitudes(run["time"], run[f"v(load{index})"], TONES + PRODUCTS, settle, WINDOW)
        output = power_dbm(spectrum)
        lower[0].append(output[0])
        upper[0].append(output[1])
        lower[1].append(output[2])
        upper[1].append(output[3])
    try:
        return two_tone_intercept(levels, lower, upper)
    except ValueError as error:
        fail(f"two-tone intercept ({name}): {error}")


# the transistors at the same codes

def transistor_deck(env, codes):
    return f"""* zandla model bench: the transistor netlist at the searched codes
{held_circuit(env, held_levels(codes), "{vdd}")}
.control
{small_signal_control()}
.endc
.end
"""


def small_signal_figures(folder, kelvin):
    network = read_s_network(folder / "port1.txt", folder / "port2.txt")
    s21_db = 20 * np.log10(np.abs(network.s[:, 1, 0]))
    names, table = read_raw_table(folder / "noise.raw")
    if names != ["frequency", "inoise_spectrum"]:
        fail(f"noise.raw holds {names}")
    return {
        "s21_2g_db": value_at(network.f, s21_db, 2e9),
        "bw3db_ghz": bandwidth_3db(network.f, s21_db) / 1e9,
        "nf_3g_db": float(noise_figure_db(value_at(table[:, 0], table[:, 1], 3e9), kelvin)),
    }


def main():
    env, folder = environment(BENCH)
    if not OSDI.is_file():
        fail(f"{OSDI} is missing (make model)")
    kelvin = float(env["SIGNOFF_TEMP"]) + 273.15

    # block sweeps and the fit
    codes, controls = searched_codes(env, folder)
    bias, terminations, termination_figures = terminations_at(env, folder, controls)
    cell, pad_capacitance, cell_figures = fit_cell(env, folder, bias)
    parameters = {f"cell_{name}": value for name, value in cell.items()}
    parameters.update(terminations)
    parameters["pad_capacitance"] = pad_capacitance
    for name, value in parameters.items():
        if not math.isfinite(value):
            fail(f"{name} fitted as {value}")
    (folder / "fit.spice").write_text(
        "".join(f".param {name} = {value:.8g}\n" for name, value in parameters.items()))

    # model
    ngspice(BENCH, model_ac_deck(env, parameters), folder, "model_ac")
    model = small_signal_figures(folder, kelvin)
    predicted, levels = planned_levels(cell)
    tones = intercept(env, folder, parameters, levels, SETTLE, STEP, "tones")
    recorded = intercept(env, folder, parameters, np.array(RECORD_LEVELS_DBM), RECORD_SETTLE, RECORD_STEP,
                         "record_tones")

    # transistors
    transistor_folder = folder / "transistors"
    transistor_folder.mkdir(exist_ok=True)
    ngspice(BENCH, transistor_deck(env, codes), transistor_folder, "ac")
    transistors = small_signal_figures(transistor_folder, kelvin)

    figures = {
        "s21_err_db": abs(model["s21_2g_db"] - transistors["s21_2g_db"]),
        "iip3_2g_dbm": tones["iip3_dbm"],
        "s21_2g_db": model["s21_2g_db"],
        "transistor_s21_2g_db": transistors["s21_2g_db"],
        "bw3db_ghz": model["bw3db_ghz"],
        "transistor_bw3db_ghz": transistors["bw3db_ghz"],
        "nf_3g_db": model["nf_3g_db"],
        "transistor_nf_3g_db": transistors["nf_3g_db"],
        "im3_slope": tones["slope"],
        "iip3_lower_dbm": tones["lower_dbm"],
        "iip3_upper_dbm": tones["upper_dbm"],
        "iip3_predicted_dbm": predicted,
        "iip3_record_timing_dbm": recorded["iip3_dbm"],
        "iip3_record_timing_lower_dbm": recorded["lower_dbm"],
        "iip3_record_timing_upper_dbm": recorded["upper_dbm"],
        "im3_slope_record_timing": recorded["slope"],
        "code_g": codes["g"],
        "code_d": codes["d"],
        "vgb_v": bias["vgb_v"],
        **cell_figures,
        "gm_ms": 1e3 * cell["gm"],
        "gm2_a_v2": cell["gm2"],
        "gm3_a_v3": cell["gm3"],
        "zero_ps": 1e12 * cell["zero_time"],
        "pole_ps": 1e12 * cell["pole_time"],
        "cgate_ff": 1e15 * cell["gate_capacitance"],
        "cchannel_ff": 1e15 * cell["channel_capacitance"],
        "rchannel_ohm": cell["channel_resistance"],
        "cdrain_ff": 1e15 * cell["drain_capacitance"],
        "rdrain_ohm": cell["drain_resistance"],
        "gdrain_ms": 1e3 * cell["drain_conductance"],
        "cfeedback_ff": 1e15 * cell["feedback_capacitance"],
        "gamma": cell["gamma"],
        "term_g_ohm": 1 / terminations["term_g_conductance"],
        "term_d_ohm": 1 / terminations["term_d_conductance"],
        "term_g_ff": 1e15 * terminations["term_g_capacitance"],
        "term_d_ff": 1e15 * terminations["term_d_capacitance"],
        "term_g_quadratic_a_v2": terminations["term_g_quadratic"],
        "term_d_quadratic_a_v2": terminations["term_d_quadratic"],
        "term_g_cubic_a_v3": terminations["term_g_cubic"],
        "term_d_cubic_a_v3": terminations["term_d_cubic"],
        "vgb_pf": 1e12 * terminations["vgb_capacitance"],
        "vgb_ms": 1e3 * terminations["vgb_conductance"],
        "vgb_loop_mhz": 1e-6 * terminations["vgb_loop_frequency"],
        "vgb_loop_quality": terminations["vgb_loop_quality"],
        **termination_figures,
        "pad_ff": 1e15 * pad_capacitance,
    }
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

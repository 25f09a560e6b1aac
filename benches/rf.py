#!/usr/bin/env python3
"""rf bench: trim from reset with TERM_CAL co-simulated, then .ac and .noise at the final codes."""

import os
import resource
import sys

import numpy as np

from bench_tools import ROOT, cell_basis, environment, header, ngspice, termination_admittances, values
from zandla_rf import (
    PASSBAND,
    STABILITY_BAND,
    bandwidth_3db,
    gain_low_edge,
    largest,
    least_k,
    least_mu,
    match_low_edge,
    noise_figure_db,
    noise_shares,
    read_noise_raw,
    read_forward,
    read_raw_table,
    read_s_network,
    ripple,
    value_at,
)

BENCH = "rf"
CODES = [f"code_g{bit}" for bit in range(6)] + [f"code_d{bit}" for bit in range(6)]
DIGITAL_PORTS = ["clk", "rst_n", "cmp", *CODES, "sel", "swap", "cmp_en", "done", "fail", "vdd", "vss"]
CONTROLS = ["sel", "swap", "cmp_en"]

# Trim runs 128 wait cycles and four 12-cycle searches at 50 MHz after the supply ramp
TRIM_STOP = 3.9e-6
NOISE_GROUPS = {
    "term_g": ["*.xcore.xg.*"],
    "term_d": ["*.xcore.xd.*"],
    "cells": ["*.xcore.x1.*", "*.xcore.x2.*", "*.xcore.x3.*"],
    "lines": ["*.xgl.*", "*.xdl.*", "*.xch.*"],
    "source": ["rs1"],
    "other": ["*"],
}


def trim_deck(env):
    vdd = float(env["SIGNOFF_VDD"])
    measures = "\n".join(
        f"meas tran {code} find v(xdut.{code}) at={TRIM_STOP - 50e-9}"
        for code in CODES + CONTROLS)
    return f"""* zandla rf bench: trim from power-up
{header(env)}
.include {ROOT}/spice/term_cal_digital.spice
.model term_cal_cosim d_cosim simulation="{ROOT}/build/verilator/term_cal_cosim.so"

* The supply ramps from zero, so the operating point is trivial with KLU in every
* sample. On the core split into fingers at tt, reltol 1e-3 with 500 ps clock edges and
* steps of up to 5 ns gave the same codes as reltol 1e-4 with 100 ps edges and 1 ns
* steps, in 13,354 time points against 31,663.
.options klu
.option reltol=1e-3
.param ramp_start = 0
Vdd vdd_s 0 pwl(0 0 200n {{vdd}})
Rrst vdd rst_n 10k
Vs1 s1 0 0
Vs2 s2 0 0
Vclk clk_s 0 pulse(0 {{vdd}} 5n 500p 500p 9.5n 20n)
Rclk clk_s clk 50
Xdut rfin rfout vdd 0 vcas iref vgb refg refd rg rr rt rd clk rst_n done fail zandla

.control
set num_threads=1
save v(done) v(fail) v(vgb) {' '.join(f'v(xdut.{name})' for name in CODES + CONTROLS)}
tran 1n {TRIM_STOP} 0 5n
meas tran t_done when v(done)={vdd / 2:.4f} rise=1
meas tran vgb_end find v(vgb) at={TRIM_STOP - 50e-9}
meas tran fail_end find v(fail) at={TRIM_STOP - 50e-9}
{measures}
.endc
.end
"""


def held_digital(levels, vdd):
    lines = [".subckt term_cal_digital " + " ".join(DIGITAL_PORTS),
             "* outputs held at the levels the bench gives"]
    for name in CODES + CONTROLS:
        level = vdd if levels[name] else 0.0
        lines.append(f"V{name} {name}_s vss {level}")
        lines.append(f"R{name} {name}_s {name} 100")
    lines.append("Vdone_h done_s vss {:.4f}".format(vdd))
    lines.append("Rdone_h done_s done 100")
    lines.append("Vfail_h fail_s vss 0")
    lines.append("Rfail_h fail_s fail 100")
    lines.append(".ends term_cal_digital")
    return "\n".join(lines)


# the codes that TERM_CAL's reset loads
RESET_CODES = {"g": 0, "d": 63}


def held_levels(codes):
    """Logic levels that hold both codes, with the comparator and multiplexer idle."""
    levels = {name: 0 for name in CODES + CONTROLS}
    for side in ("g", "d"):
        for bit in range(6):
            levels[f"code_{side}{bit}"] = (codes[side] >> bit) & 1
    return levels


def forward_and_terminations():
    """Port 1's sweep, and each termination from the line current into its end at 100 MHz."""
    return f"""ac dec 40 1meg 20g
wrdata port1.txt v(p1) v(p2)
{termination_admittances("xdut.xan.xamp")}
let rterm_g = 1/real(yg)
let rterm_d = 1/real(yd)
meas ac rterm_g_100m find rterm_g at=100meg
meas ac rterm_d_100m find rterm_d at=100meg"""


def held_circuit(env, levels, reset_level):
    """The whole IP with the logic's outputs held, both ports driven from 50 ohm."""
    return f"""{header(env)}
{held_digital(levels, float(env["SIGNOFF_VDD"]))}

Vdd vdd_s 0 {{vdd}}
Vs1 s1 0 dc 0 ac 1
Vs2 s2 0 dc 0 ac 0
Vclk clk 0 0
Vrst rst_n 0 {reset_level}
Xdut rfin rfout vdd 0 vcas iref vgb refg refd rg rr rt rd clk rst_n done fail zandla
.options sparse
"""


def reset_deck(env, levels):
    """Forward transfer at the codes that reset leaves, before any trim."""
    return f"""* zandla rf bench: forward transfer at the reset codes
{held_circuit(env, levels, 0)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1meg 20g
wrdata reset_port1.txt v(p1) v(p2)
.endc
.end
"""


def ac_deck(env, levels, corner):
    temp = float(env["SIGNOFF_TEMP"])
    return f"""* zandla rf bench: S-parameters and noise at the trimmed codes
* the source resistor sits at the circuit's temperature, which the noise figure takes in
{held_circuit(env, levels, "{vdd}")}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(vgb) v(rfin) v(rfout)
* supply current by block: the cells through the drain line (the choke and TERM_D), the DAC strings
* through their offset resistors, and the bench's IREF
let supply_ma = -1000*i(Vdd)
let cells_ma = 1000*i(l.xdut.xan.xamp.xdl.x1.l1)
let choke_ma = 1000*i(l.xdut.xan.xamp.xch.l1)
let dac_g_ma = 1000*abs(@n.xdut.xan.xdacs.xrg.nr1[ibody])
let dac_d_ma = 1000*abs(@n.xdut.xan.xdacs.xrd.nr1[ibody])
let iref_ma = 1000*@iref[current]
print supply_ma cells_ma choke_ma dac_g_ma dac_d_ma iref_ma
{forward_and_terminations()}

{reverse_and_noise() if corner else "* mismatch samples: no row of theirs needs port 2, noise or curves"}
.endc
.end
""", temp


def reverse_and_noise():
    return """alter Vs1 acmag = 0
alter Vs2 acmag = 1
ac dec 40 1meg 20g
wrdata port2.txt v(p1) v(p2)

alter Vs2 acmag = 0
alter Vs1 acmag = 1
noise v(p2) Vs1 lin 60 0.1g 6g 1
setplot previous
set filetype=ascii
write noise.raw"""


def two_port(folder, temp):
    """Reverse transfer, stability and noise, with a Touchstone file of the run."""
    network = read_s_network(folder / "port1.txt", folder / "port2.txt")
    network.write_touchstone(str(folder / f"zandla_{folder.name}"))
    s22_db = 20 * np.log10(np.abs(network.s[:, 1, 1]))
    k_min, delta_max = least_k(network, STABILITY_BAND)

    noise_frequency, output_noise, contributions = read_noise_raw(folder / "noise.raw")
    names, table = read_raw_table(folder / "noise.raw")
    if names.count("inoise_spectrum") != 1:
        sys.exit("rf: noise.raw holds no single inoise_spectrum")
    input_noise = table[:, names.index("inoise_spectrum")]
    nf_db = noise_figure_db(value_at(noise_frequency, input_noise, 3e9), temp + 273.15)
    shares = noise_shares(noise_frequency, output_noise, contributions, NOISE_GROUPS, 3e9)

    figures = {
        "s22_max_db": largest(network.f, s22_db, PASSBAND),
        "nf_3g_db": float(nf_db),
        "k_min": k_min,
        "delta_max": delta_max,
        "mu_min": least_mu(network, STABILITY_BAND),
    }
    for group, share in shares.items():
        figures[f"noise_{group}_pct"] = 100 * share
    return figures


def datasheet_curves(env, folder, frequency):
    """S-parameters at the codes that reset leaves."""
    ngspice(BENCH, reset_deck(env, held_levels(RESET_CODES)), folder, "reset")
    reset_frequency, reset_s11, reset_s21 = read_forward(folder / "reset_port1.txt")
    if not np.allclose(reset_frequency, frequency):
        sys.exit("rf: the reset run's frequencies are not the trimmed run's")
    reset_s21_db = 20 * np.log10(np.abs(reset_s21))
    reset_s11_db = 20 * np.log10(np.abs(reset_s11))
    return {
        "reset_ripple_db": ripple(frequency, reset_s21_db, PASSBAND),
        "reset_s21_2g_db": value_at(frequency, reset_s21_db, 2e9),
        "reset_s11_max_db": largest(frequency, reset_s11_db, PASSBAND),
    }


def main():
    env, folder = environment(BENCH)
    vdd = float(env["SIGNOFF_VDD"])
    # Reverse transfer, noise and the datasheet's curves at the corners alone: the mismatch
    # samples' rows take only the forward transfer and the terminations.
    corner = not os.environ.get("SIGNOFF_SEED")

    # Trim from reset with the cells off the RF model, which costs the transient a third more CPU and
    # moves no code (startup trims on the RF model and prints its codes at every corner)
    plain = cell_basis(env, folder, "trim", [("rfmode=1", "rfmode=0")])
    log = ngspice(BENCH, trim_deck(plain), folder, "trim")
    trim = values(BENCH, log, ["t_done", "vgb_end", "fail_end", *CODES, *CONTROLS])
    levels = {name: int(trim[name] > vdd / 2) for name in CODES + CONTROLS}
    code_g = sum(levels[f"code_g{bit}"] << bit for bit in range(6))
    code_d = sum(levels[f"code_d{bit}"] << bit for bit in range(6))
    for name in CODES + CONTROLS:
        if 0.1 * vdd < trim[name] < 0.9 * vdd:
            sys.exit(f"rf: {name} ended at {trim[name]:.3f} V, neither 0 nor 1")
    if levels["cmp_en"]:
        sys.exit("rf: cmp_en still high after DONE")
    if 0.1 * vdd < trim["fail_end"] < 0.9 * vdd:
        sys.exit(f"rf: fail ended at {trim['fail_end']:.3f} V, neither 0 nor 1")
    trim_fail = int(trim["fail_end"] > vdd / 2)

    # small signal at the final codes
    deck, temp = ac_deck(env, levels, corner)
    log = ngspice(BENCH, deck, folder, "ac")
    ac = values(BENCH, log, [r"v\(vgb\)", r"v\(rfin\)", r"v\(rfout\)", "rterm_g_100m", "rterm_d_100m",
                             "supply_ma", "cells_ma", "choke_ma", "dac_g_ma", "dac_d_ma", "iref_ma"])
    vgb_ac = ac[r"v\(vgb\)"]

    # The ac run rebuilds the circuit, so its mismatch draws must be the trim run's.
    if abs(vgb_ac - trim["vgb_end"]) > 1e-3:
        sys.exit(f"rf: VGB {vgb_ac:.4f} V at the ac run against "
                 f"{trim['vgb_end']:.4f} V after the trim; the two runs differ")

    frequency, s11, s21 = read_forward(folder / "port1.txt")
    s21_db = 20 * np.log10(np.abs(s21))
    s11_db = 20 * np.log10(np.abs(s11))
    figures = {
        "s21_2g_db": value_at(frequency, s21_db, 2e9),
        "bw3db_ghz": bandwidth_3db(frequency, s21_db) / 1e9,
        "s11_max_db": largest(frequency, s11_db, PASSBAND),
        "ripple_db": ripple(frequency, s21_db, PASSBAND),
        "s21_0g1_db": value_at(frequency, s21_db, 1e8),
        "s11_low_edge_mhz": match_low_edge(frequency, s11_db) / 1e6,
        "s21_low_edge_mhz": gain_low_edge(frequency, s21_db) / 1e6,
        "code_g": code_g,
        "code_d": code_d,
        "term_g_err_pct": 100 * (ac["rterm_g_100m"] / 50 - 1),
        "term_d_err_pct": 100 * (ac["rterm_d_100m"] / 50 - 1),
        "done_us": trim["t_done"] * 1e6,
        "trim_fail": trim_fail,
        "rfin_dc_v": ac[r"v\(rfin\)"],
        "rfout_dc_v": ac[r"v\(rfout\)"],
        "supply_ma": ac["supply_ma"],
        "cells_ma": ac["cells_ma"],
        "choke_ma": ac["choke_ma"],
        "dac_g_ma": ac["dac_g_ma"],
        "dac_d_ma": ac["dac_d_ma"],
        "iref_ma": ac["iref_ma"],
        "rest_ma": ac["supply_ma"] - ac["cells_ma"] - ac["dac_g_ma"] - ac["dac_d_ma"] - ac["iref_ma"],
    }
    if corner:
        figures.update(two_port(folder, temp))
        figures.update(datasheet_curves(env, folder, frequency))
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""bound bench: S-parameters at the searched codes with the cells' gate capacitance at both bounds."""

import argparse
import resource

import numpy as np

from bench_tools import cell_basis, environment, ngspice
from rf import held_circuit, held_levels
from search import searches
from zandla_rf import PASSBAND, bandwidth_3db, largest, read_s_network, ripple, value_at

BENCH = "bound"

# upper: the kit's whole overlap on every finger, besides Magic's coupling (so the stripes'
# share counts twice); lower: Magic's extraction alone; nominal: the extraction with the load
# estimate of spice/da_core.spice, as every other bench simulates the cells
BASES = {
    "upper": ([("pre_layout=0", "pre_layout=1")], False),
    "lower": ([], False),
    "nominal": ([], True),
}


def s_deck(env, levels, basis, estimate, wiring):
    loads = "" if estimate else ".param cell_gate_load = 0\n.param cell_drain_load = 0"
    if not wiring:
        loads += "\n.param cell_gate_wiring = 0"
    return f"""* zandla bound bench: S-parameters, cells at the {basis} bound
{held_circuit(env, levels, "{vdd}")}
{loads}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1meg 20g
wrdata {basis}_port1.txt v(p1) v(p2)
alter Vs1 acmag = 0
alter Vs2 acmag = 1
ac dec 40 1meg 20g
wrdata {basis}_port2.txt v(p1) v(p2)
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--wiring-extracted", action="store_true",
                        help="the cells come with their wiring resistance, so the gates take no estimate of it")
    wiring = not parser.parse_args().wiring_extracted
    env, folder = environment(BENCH)
    _, sides = searches(BENCH, env, folder)
    codes = {side: code for side, (_, _, code) in sides.items()}
    levels = held_levels(codes)

    figures = {"code_g": codes["g"], "code_d": codes["d"]}
    for basis, (replacements, estimate) in BASES.items():
        basis_env = cell_basis(env, folder, basis, replacements)
        ngspice(BENCH, s_deck(basis_env, levels, basis, estimate, wiring), folder, basis)
        network = read_s_network(folder / f"{basis}_port1.txt", folder / f"{basis}_port2.txt")
        frequency = network.f
        s21_db = 20 * np.log10(np.abs(network.s[:, 1, 0]))
        s11_db = 20 * np.log10(np.abs(network.s[:, 0, 0]))
        prefix = "" if basis == "upper" else f"{basis}_"
        figures.update({
            f"{prefix}s21_2g_db": value_at(frequency, s21_db, 2e9),
            f"{prefix}bw3db_ghz": bandwidth_3db(frequency, s21_db) / 1e9,
            f"{prefix}ripple_db": ripple(frequency, s21_db, PASSBAND),
            f"{prefix}s11_max_db": largest(frequency, s11_db, PASSBAND),
        })
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

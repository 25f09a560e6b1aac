#!/usr/bin/env python3
"""bound bench: forward transfer at the searched codes with the cells' gate capacitance at both bounds."""

import argparse
import resource

import numpy as np

from bench_tools import cell_basis, environment, ngspice
from rf import held_circuit, held_levels
from search import searches
from zandla_rf import PASSBAND, bandwidth_3db, largest, read_forward, ripple, value_at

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
        # 1 mohm, not 0: ngspice turns a zero resistor into 1e-12 ohm, whose conductance
        # swamps the gate nodes' equations and leaves tens of uA of false gate current
        loads += "\n.param cell_gate_wiring = 1m"
    # every row of the bench is a forward figure, so port 1 alone is driven
    return f"""* zandla bound bench: forward transfer, cells at the {basis} bound
{held_circuit(env, levels, "{vdd}")}
{loads}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1meg 20g
wrdata {basis}_port1.txt v(p1) v(p2)
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--wiring-extracted", action="store_true",
                        help="the cells come with their wiring resistance, so the gates take no estimate of it")
    parser.add_argument("--nominal", action="store_true",
                        help="also the extraction with the load estimate, which the rf bench gives at the corners")
    arguments = parser.parse_args()
    wiring = not arguments.wiring_extracted
    bases = [basis for basis in BASES if basis != "nominal" or arguments.nominal]
    env, folder = environment(BENCH)
    sides = searches(BENCH, env, folder)
    codes = {side: code for side, (_, _, _, code) in sides.items()}
    levels = held_levels(codes)

    figures = {"code_g": codes["g"], "code_d": codes["d"]}
    for basis in bases:
        replacements, estimate = BASES[basis]
        basis_env = cell_basis(env, folder, basis, replacements)
        ngspice(BENCH, s_deck(basis_env, levels, basis, estimate, wiring), folder, basis)
        frequency, s11, s21 = read_forward(folder / f"{basis}_port1.txt")
        s21_db = 20 * np.log10(np.abs(s21))
        s11_db = 20 * np.log10(np.abs(s11))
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

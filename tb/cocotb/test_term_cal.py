"""TERM_CAL on Icarus around behavioural replicas, multiplexer and comparator."""

from fractions import Fraction
import random

import cocotb
from cocotb.triggers import Timer

from balance_curves import CURVES
from term_cal_model import (
    CMP_EN_EDGE,
    CYCLES_PER_SEARCH,
    DONE_EDGE,
    OUTPUT_NAMES,
    RESET_OUTPUTS,
    TOP_CODE,
    Curves,
    Stuck,
    Trim,
    clear_of_rails,
    edge_outputs,
    expected_code,
    level,
    line,
    exact,
)

SEED = 20261223
RANDOM_CASES = 12
TAIL_EDGES = 20
STOP_NS = 1500
RESET_CYCLES = 3

# Largest comparator offset that a good part must survive without raising fail, in mV
GOOD_OFFSET_MV = 3

# First edges of the later searches
GATE_SWAPPED = CMP_EN_EDGE + CYCLES_PER_SEARCH
DRAIN_DIRECT = CMP_EN_EDGE + 2 * CYCLES_PER_SEARCH
DRAIN_SWAPPED = CMP_EN_EDGE + 3 * CYCLES_PER_SEARCH


class Case:
    def __init__(self, name):
        self.name = name
        self.errors = {}

    def fail(self, check, message):
        # one failure a check, with its first message
        self.errors.setdefault(check, message)


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.trim = None

    def outputs(self):
        values = []
        for name in OUTPUT_NAMES:
            text = str(getattr(self.dut, name).value)
            if not text or set(text) - {"0", "1"}:
                return None
            values.append(int(text, 2))
        return tuple(values)

    def fire(self):
        # StrongARM clocked on the falling edge while cmp_en is high; its latch holds otherwise
        state = self.outputs()
        if state is None or not state[4]:
            return
        code_g, code_d, sel, swap = state[:4]
        self.dut.cmp.value = self.trim.comparator(sel, swap, code_d if sel else code_g)

    async def rise(self, case, hold_ns=0):
        await Timer(5, unit="ns")
        self.dut.clk.value = 1
        await Timer(1, unit="ns")
        state = self.outputs()
        if hold_ns:
            await Timer(hold_ns, unit="ns")
            if self.outputs() != state:
                case.fail("held while stopped", f"outputs moved with the clock stopped high: {state}")
        return state

    async def fall(self):
        await Timer(9, unit="ns")
        self.dut.clk.value = 0
        await Timer(1, unit="ns")
        self.fire()
        await Timer(4, unit="ns")

    async def stop_low(self, case):
        state = self.outputs()
        await Timer(STOP_NS, unit="ns")
        if self.outputs() != state:
            case.fail("held while stopped", f"outputs moved with the clock stopped low: {state}")

    async def reset(self, case, cycles=RESET_CYCLES):
        # Asserted and released in the low phase, half a cycle from any edge
        self.dut.rst_n.value = 0
        await Timer(1, unit="ns")
        if self.outputs() != RESET_OUTPUTS:
            case.fail("reset values", f"outputs {self.outputs()} just after reset, expected {RESET_OUTPUTS}")
        if cycles:
            for _ in range(cycles):
                await self.rise(case)
                if self.outputs() != RESET_OUTPUTS:
                    case.fail("reset values", f"outputs {self.outputs()} with reset held")
                await self.fall()
        else:
            await Timer(STOP_NS, unit="ns")
        self.dut.rst_n.value = 1

    async def trim_run(self, case, trim, stops=None, cut=None, flag=None):
        """Clock a trim through from reset release, checking every edge.

        stops maps an edge number to "low" (clock held before it) or "high" (held after it).
        cut = (edge, phase) asserts reset after that edge, in its high or low phase, and ends the run.
        flag, where given, is the level that fail must hold after done.
        """
        stops = stops or {}
        self.trim = trim
        expected, _ = edge_outputs(trim)
        first_done = None
        last_edge = cut[0] if cut else DONE_EDGE + TAIL_EDGES

        for edge in range(1, last_edge + 1):
            if stops.get(edge) == "low":
                await self.stop_low(case)
            state = await self.rise(case, STOP_NS if stops.get(edge) == "high" else 0)
            wanted = expected[min(edge, len(expected)) - 1]

            if state is None:
                case.fail("unknown output", f"X or Z on an output after edge {edge}")
            elif state != wanted:
                case.fail("sequence", f"edge {edge}: outputs {state}, expected {wanted}")
            if state is not None and state[5] and first_done is None:
                first_done = edge

            if cut and edge == cut[0] and cut[1] == "high":
                await Timer(2, unit="ns")
                self.dut.rst_n.value = 0
                await Timer(1, unit="ns")
                if self.outputs() != RESET_OUTPUTS:
                    case.fail("reset values", f"outputs {self.outputs()} just after reset in the high phase")
                await self.fall()
                return
            await self.fall()

        if cut:
            return
        if first_done != DONE_EDGE:
            case.fail("done timing", f"done rose at edge {first_done}, expected {DONE_EDGE}")
        final = self.outputs()
        if flag is not None and (final is None or final[6] != flag):
            case.fail("fail flag", f"fail {final and final[6]} after done, expected {flag}")
        if not isinstance(trim, Trim):
            return
        wanted = (expected_code(trim.target_g, trim.offset), expected_code(trim.target_d, trim.offset))
        if final is None or final[0] != wanted[0]:
            case.fail("gate code", f"code_g {final and final[0]}, expected {wanted[0]}")
        if final is None or final[1] != wanted[1]:
            case.fail("drain code", f"code_d {final and final[1]}, expected {wanted[1]}")

        # Away from the rails the offset must cancel to within a code
        for index, (side, target) in enumerate((("gate", trim.target_g), ("drain", trim.target_d))):
            if final is not None and clear_of_rails(target, trim.offset) and abs(final[index] - target) > 1:
                case.fail(f"{side} offset", f"code {final[index]} for a target of {float(target):.2f}")


def fixed_cases():
    return [
        ("middle, no offset", Trim.of("31.4", "20.6")),
        ("ends, no offset", Trim.of(0, 63)),
        ("ends reversed, no offset", Trim.of(63, 0)),
        ("ends, offset +2.5", Trim.of(0, 63, "2.5")),
        ("ends, offset -2.5", Trim.of(0, 63, "-2.5")),
        ("ends reversed, offset +2.5", Trim.of(63, 0, "2.5")),
        ("ends reversed, offset -2.5", Trim.of(63, 0, "-2.5")),
        ("near the ends, offset +1.2", Trim.of("0.4", "62.6", "1.2")),
        ("near the ends, offset -1.2", Trim.of("0.4", "62.6", "-1.2")),
        ("fractional, offset +3.7", Trim.of("17.3", "45.8", "3.7")),
        ("fractional, offset -3.7", Trim.of("17.3", "45.8", "-3.7")),
        ("half codes, offset +4.25", Trim.of("40.5", "22.5", "4.25")),
        ("odd sums, offset +0.6", Trim.of("20.2", "40.3", "0.6")),
        ("odd sums, offset -0.6", Trim.of("20.2", "40.3", "-0.6")),
        ("whole codes, no offset", Trim.of(32, 31)),
        ("whole codes, offset +3", Trim.of(32, 31, 3)),
        ("large offset +8.3", Trim.of("12.4", "51.6", "8.3")),
        ("large offset -8.3", Trim.of("12.4", "51.6", "-8.3")),
    ]


def random_cases(rng):
    cases = []
    for number in range(RANDOM_CASES):
        trim = Trim.of(Fraction(rng.randrange(6301), 100), Fraction(rng.randrange(6301), 100),
                       Fraction(rng.randrange(-1000, 1001), 100))
        cases.append((f"random {number + 1}", trim))
    return cases


def moved(curve, code):
    """The curve with its reference moved so that it balances halfway between code and code + 1."""
    shift = (curve[code] + curve[code + 1]) / 2
    return tuple(value - shift for value in curve)


def offsets(step):
    count = int(GOOD_OFFSET_MV / exact(step))
    return [exact(step) * number for number in range(-count, count + 1)]


def failing_cases():
    """A stuck comparator, an open or shorted replica and a reference beyond the DAC's span."""
    typical = {side: tuple(map(exact, curve)) for side, curve in CURVES["tt"].items()}
    below = tuple(value - typical["gate"][0] - 4 for value in typical["gate"])
    above = tuple(value - typical["drain"][TOP_CODE] + 4 for value in typical["drain"])
    faults = [
        ("gate replica open", level(400), typical["drain"]),
        ("gate replica shorted", level(-25), typical["drain"]),
        ("drain replica open", typical["gate"], level(-1000)),
        ("drain replica shorted", typical["gate"], level(50)),
        ("gate reference below code 1", below, typical["drain"]),
        ("drain reference above code 63", typical["gate"], above),
        ("both references beyond the span", line(-25, "0.2"), line(90, "0.21")),
    ]
    cases = [("comparator stuck at 0", Stuck(0)), ("comparator stuck at 1", Stuck(1))]
    for name, gate, drain in faults:
        for offset in (-GOOD_OFFSET_MV, 0, GOOD_OFFSET_MV):
            cases.append((f"{name}, offset {offset:+d} mV", Curves.of(gate, drain, offset)))
    return cases


def spread_cases():
    """Offsets in code units that part one pair by the spread limit and by one code more."""
    return [
        ("both pairs 55 apart", Trim.of(32, 32, "27.5"), flagged(0)),
        ("gate pair 56 apart", Trim.of("32.5", 20, 28), flagged(1)),
        ("drain pair 56 apart", Trim.of(20, "32.5", 28), flagged(1)),
    ]


def good_cases():
    """Each corner's replicas from the search bench, at their own balance and moved to every code.

    A balance under code 1 ends both searches on code 0, since the search never tries code 0,
    so the moved curves run from 1.5 to 62.5.
    """
    groups = []
    for corner, curves in CURVES.items():
        gate, drain = (tuple(map(exact, curves[side])) for side in ("gate", "drain"))
        trims = [Curves.of(gate, drain, offset) for offset in offsets("0.25")]
        groups.append((f"{corner} replicas, offsets to 3 mV", trims))
        trims = [Curves.of(moved(gate, code), moved(drain, code), offset)
                 for code in range(1, TOP_CODE) for offset in offsets(GOOD_OFFSET_MV)]
        groups.append((f"{corner} replicas moved to codes 1.5 to 62.5", trims))
    return groups


async def plain(bench, case, trim):
    await bench.reset(case)
    await bench.trim_run(case, trim)


def flagged(level_after_done):
    async def run(bench, case, trim):
        await bench.reset(case)
        await bench.trim_run(case, trim, flag=level_after_done)
    return run


def cut_case(cut, before, stopped=False):
    async def run(bench, case, trim):
        await bench.reset(case)
        await bench.trim_run(case, before, cut=cut)
        if stopped:
            await bench.reset(case, cycles=0)
        else:
            await bench.reset(case)
        await bench.trim_run(case, trim)
    return run


def stopped_clock(stops):
    async def run(bench, case, trim):
        await bench.reset(case)
        await bench.trim_run(case, trim, stops=stops)
    return run


def event_cases():
    first = Trim.of("20.2", "40.6", "3.1")
    return [
        ("reset in the wait", Trim.of("12.6", "50.2", "2"),
         cut_case((60, "low"), first)),
        ("reset in gate swapped search", Trim.of("12.6", "50.2", "2"),
         cut_case((GATE_SWAPPED + 5, "high"), first)),
        ("reset in drain direct search", Trim.of("44.3", "8.9", "-4.6"),
         cut_case((DRAIN_DIRECT + 8, "low"), first)),
        ("reset, clock stopped", Trim.of("33.5", "29.5", "-1.5"),
         cut_case((DRAIN_SWAPPED + 3, "low"), first, stopped=True)),
        ("reset after done", Trim.of("5.1", "57.9", "0.8"),
         cut_case((DONE_EDGE + 4, "low"), first)),
        ("clock stops", Trim.of("27.7", "36.2", "-2.9"),
         stopped_clock({60: "low", CMP_EN_EDGE: "high", CMP_EN_EDGE + 3: "high",
                        GATE_SWAPPED + 6: "low", DRAIN_DIRECT + 11: "high",
                        DRAIN_SWAPPED: "low", DONE_EDGE: "low", DONE_EDGE + 1: "high"})),
    ]


def describe(trim):
    if isinstance(trim, Trim):
        gate = expected_code(trim.target_g, trim.offset)
        drain = expected_code(trim.target_d, trim.offset)
        return (f"gate {float(trim.target_g):5.2f} -> {gate:2d}  drain {float(trim.target_d):5.2f}"
                f" -> {drain:2d}  offset {float(trim.offset):+6.2f}")
    outputs, results = edge_outputs(trim)
    return f"searches {results}  codes {outputs[-1][0]:2d} {outputs[-1][1]:2d}  fail {outputs[-1][6]}"


@cocotb.test(timeout_time=200, timeout_unit="ms")
async def trim_cases(dut):
    rng = random.Random(SEED)
    bench = Bench(dut)
    dut.clk.value = 0
    dut.rst_n.value = 0
    dut.cmp.value = rng.randrange(2)
    await Timer(5, unit="ns")

    runs = [(name, trim, plain) for name, trim in fixed_cases() + random_cases(rng)]
    runs += event_cases()
    runs += [(name, trim, flagged(1)) for name, trim in failing_cases()]
    runs += spread_cases()

    failures = 0
    for name, trim, run in runs:
        case = Case(name)
        try:
            await run(bench, case, trim)
        except Exception as error:
            case.fail("bench error", repr(error))
        failures += len(case.errors)

        verdict = "pass" if not case.errors else "FAIL " + ", ".join(case.errors)
        print(f"{name:36s} {describe(trim)}  {verdict}", flush=True)
        for message in case.errors.values():
            print(f"    {message}", flush=True)

    # Good parts in groups, a line a group
    for name, trims in good_cases():
        errors = {}
        for trim in trims:
            case = Case(name)
            try:
                await flagged(0)(bench, case, trim)
            except Exception as error:
                case.fail("bench error", repr(error))
            for check, message in case.errors.items():
                errors.setdefault(check, f"offset {float(trim.offset):+.2f} mV: {message}")
        failures += len(errors)
        verdict = "pass" if not errors else "FAIL " + ", ".join(errors)
        print(f"{name:48s} {len(trims):4d} trims, fail low after each  {verdict}", flush=True)
        for message in errors.values():
            print(f"    {message}", flush=True)

    print(f"failures = {failures}", flush=True)
    assert failures == 0, f"{failures} failed checks"

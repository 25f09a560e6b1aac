"""TERM_CAL on Icarus around behavioural replicas, multiplexer and comparator."""

from fractions import Fraction
import random

import cocotb
from cocotb.triggers import Timer

from term_cal_model import (
    CMP_EN_EDGE,
    CYCLES_PER_SEARCH,
    DONE_EDGE,
    OUTPUT_NAMES,
    RESET_OUTPUTS,
    Trim,
    clear_of_rails,
    edge_outputs,
    expected_code,
)

SEED = 20261223
RANDOM_CASES = 12
TAIL_EDGES = 20
STOP_NS = 1500
RESET_CYCLES = 3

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

    async def trim_run(self, case, trim, stops=None, cut=None):
        """Clock a trim through from reset release, checking every edge.

        stops maps an edge number to "low" (clock held before it) or "high" (held after it).
        cut = (edge, phase) asserts reset after that edge, in its high or low phase, and ends the run.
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


async def plain(bench, case, trim):
    await bench.reset(case)
    await bench.trim_run(case, trim)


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


@cocotb.test(timeout_time=20, timeout_unit="ms")
async def trim_cases(dut):
    rng = random.Random(SEED)
    bench = Bench(dut)
    dut.clk.value = 0
    dut.rst_n.value = 0
    dut.cmp.value = rng.randrange(2)
    await Timer(5, unit="ns")

    runs = [(name, trim, plain) for name, trim in fixed_cases() + random_cases(rng)]
    runs += event_cases()

    failures = 0
    for name, trim, run in runs:
        case = Case(name)
        try:
            await run(bench, case, trim)
        except Exception as error:
            case.fail("bench error", repr(error))
        failures += len(case.errors)

        gate = expected_code(trim.target_g, trim.offset)
        drain = expected_code(trim.target_d, trim.offset)
        verdict = "pass" if not case.errors else "FAIL " + ", ".join(case.errors)
        print(f"{name:30s} gate {float(trim.target_g):5.2f} -> {gate:2d}  drain {float(trim.target_d):5.2f}"
              f" -> {drain:2d}  offset {float(trim.offset):+6.2f}  {verdict}", flush=True)
        for message in case.errors.values():
            print(f"    {message}", flush=True)

    print(f"failures = {failures}", flush=True)
    assert failures == 0, f"{failures} failed checks"

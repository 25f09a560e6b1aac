"""Behavioural replicas, multiplexer and comparator around TERM_CAL, and what it must load."""

from dataclasses import dataclass
from fractions import Fraction
import math

BITS = 6
TOP_CODE = (1 << BITS) - 1
FIRST_TRIAL = 1 << (BITS - 1)
WAIT_CYCLES = 128
CYCLES_PER_SEARCH = 2 * BITS
SEARCHES = ((0, 0), (0, 1), (1, 0), (1, 1))
CMP_EN_EDGE = WAIT_CYCLES + 1
DONE_EDGE = CMP_EN_EDGE + len(SEARCHES) * CYCLES_PER_SEARCH
RESET_OUTPUTS = (0, TOP_CODE, 0, 0, 0, 0, 0)
OUTPUT_NAMES = ("code_g", "code_d", "sel", "swap", "cmp_en", "done", "fail")
SPREAD_LIMIT = 55


def exact(value):
    # Exact arithmetic, so that a tie at a code boundary is decided the same way everywhere
    if isinstance(value, float):
        raise TypeError("give targets and offsets as int, str or Fraction, not float")
    return Fraction(value)


@dataclass(frozen=True)
class Trim:
    """Targets of both replicas and the comparator's input offset, all in code units.

    A target is the code at which the replica balances its reference. A positive offset
    makes the comparator answer 1 for inputs up to that much below zero.
    """

    target_g: Fraction
    target_d: Fraction
    offset: Fraction

    @classmethod
    def of(cls, target_g, target_d, offset=0):
        return cls(exact(target_g), exact(target_d), exact(offset))

    def target(self, sel):
        return self.target_d if sel else self.target_g

    def comparator(self, sel, swap, code):
        balance = self.target(sel) - code
        if swap:
            balance = -balance
        return int(balance + self.offset > 0)


def direct_result(target, offset):
    # kept while trial < target + offset: the highest such code
    return min(max(math.ceil(target + offset) - 1, 0), TOP_CODE)


def swapped_result(target, offset):
    # answer inverted, so kept while trial <= target - offset
    return min(max(math.floor(target - offset), 0), TOP_CODE)


def rounded_mean(first, second):
    return (first + second + 1) >> 1


def pair_failed(first, second):
    same_rail = first == second and first in (0, TOP_CODE)
    return same_rail or abs(first - second) > SPREAD_LIMIT


@dataclass(frozen=True)
class Curves:
    """Each replica's voltage less its reference at every code, in mV, and the comparator's offset in mV.

    A target beyond the curves is a reference out of range; a constant curve is an open or shorted replica.
    """

    gate: tuple
    drain: tuple
    offset: Fraction

    @classmethod
    def of(cls, gate, drain, offset=0):
        return cls(tuple(map(exact, gate)), tuple(map(exact, drain)), exact(offset))

    def comparator(self, sel, swap, code):
        balance = (self.drain if sel else self.gate)[code]
        if swap:
            balance = -balance
        return int(balance + self.offset > 0)


def line(target, slope):
    """Replica of a constant slope in mV a code, balancing at target."""
    target, slope = exact(target), exact(slope)
    return tuple(slope * (target - code) for code in range(TOP_CODE + 1))


def level(value):
    return (exact(value),) * (TOP_CODE + 1)


@dataclass(frozen=True)
class Stuck:
    """Comparator whose output is held at one level."""

    answer: int

    def comparator(self, sel, swap, code):
        return self.answer


def clear_of_rails(target, offset):
    target, offset = exact(target), exact(offset)
    return all(0 < result < TOP_CODE for result in (direct_result(target, offset), swapped_result(target, offset)))


def expected_code(target, offset):
    """Code that an ideal SAR loads after a direct and a swapped search, from their rounded mean."""
    target, offset = exact(target), exact(offset)
    return rounded_mean(direct_result(target, offset), swapped_result(target, offset))


def edge_outputs(trim, wait_cycles=WAIT_CYCLES):
    """Outputs (code_g, code_d, sel, swap, cmp_en, done, fail) after every rising edge from reset release.

    Entry k is after edge k + 1. Each bit takes a settling edge and a deciding edge, and the
    deciding edge acts on the comparator's answer for the trial code that was held before it.
    """
    codes = [0, TOP_CODE]
    sel = swap = cmp_en = done = fail = 0
    outputs = []

    def record():
        outputs.append((codes[0], codes[1], sel, swap, cmp_en, done, fail))

    # wait
    for _ in range(wait_cycles):
        record()
    codes[0] = FIRST_TRIAL
    cmp_en = 1
    record()

    # four searches
    results = []
    for search_sel, search_swap in SEARCHES:
        assert (sel, swap) == (search_sel, search_swap)
        for bit in reversed(range(BITS)):
            record()
            trial = codes[sel]
            keep = trim.comparator(sel, swap, trial) ^ swap
            decided = trial if keep else trial & ~(1 << bit)
            if bit:
                codes[sel] = decided | (1 << (bit - 1))
                record()
        results.append(decided)

        if swap == 0:
            codes[sel] = FIRST_TRIAL
            swap = 1
        else:
            codes[sel] = rounded_mean(results[-2], decided)
            if sel == 0:
                sel = 1
                swap = 0
                codes[1] = FIRST_TRIAL
            else:
                # the multiplexer stays on the drain replica, swapped
                cmp_en = 0
                done = 1
                fail = int(pair_failed(*results[:2]) or pair_failed(*results[2:]))
        record()

    return outputs, results

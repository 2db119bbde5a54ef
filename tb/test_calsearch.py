import sys
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from comparators import SLICES, Comparators  # noqa: E402
from model import search  # noqa: E402

PERIOD_NS = 4
DECISION_NS = 1.5     # q settles this long after the slice's rising edge
READ_NS = 0.5         # outputs are read this long after a falling edge
INPUT_EDGES = 2       # start and fine act on the second falling edge that sees them
ALL_ONES = (1 << 5 * SLICES) - 1
MV = 1e-3


# ---- SLICE MODEL ---------------------------------------------------------------------------

def magnitudes(word):
    """Trim magnitudes of the fifteen slices from a 75-bit active-low pin word."""
    return np.array([(~(word >> 5 * k)) & 31 for k in range(SLICES)])


def pins(side, mag):
    """The tpb and tnb words that put each slice's code on its side's bank."""
    tpb, tnb = ALL_ONES, ALL_ONES
    for k, (s, m) in enumerate(zip(side, mag)):
        if s == search.DP:
            tpb &= ~(int(m) << 5 * k)
        else:
            tnb &= ~(int(m) << 5 * k)
    return tpb, tnb


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.problems = []
        self.comparators = None
        self.noise = None
        self.row = None
        self.cal = []
        self.pins = []   # tpb, tnb of each decision of a search

    def check(self, ok, message):
        if not ok:
            self.problems.append(message)
            self.dut._log.error(message)

    def words(self):
        return int(self.dut.tpb.value), int(self.dut.tnb.value)

    def launched(self):
        dut = self.dut
        return (int(dut.rst_n.value), *self.words(), int(dut.cal.value), int(dut.fineb.value))

    async def slices(self):
        """Each rising edge decides on the pins present at it and drives q after DECISION_NS. Row
        d of the noise belongs to the d-th decision after the search was started."""
        while True:
            await RisingEdge(self.dut.clk)
            launched = self.launched()
            await Timer(DECISION_NS, unit="ns")
            # An asynchronous reset may move the pins at any time.
            self.check(self.launched() == launched or not launched[0] or not self.dut.rst_n.value,
                       "trim, cal or fineb pins moved while clk was high")
            tpb, tnb, cal = launched[1:4]
            tp, tn = magnitudes(tpb), magnitudes(tnb)
            self.check(not np.any((tp > 0) & (tn > 0)), f"both banks on in a slice: tp {tp}, tn {tn}")
            if self.row is None or self.comparators is None:
                self.dut.q.value = 0
                continue
            if self.row >= len(self.noise):
                self.check(False, f"the search ran past the {len(self.noise)} decisions drawn")
                self.row = None
                continue
            trips = self.comparators.trip_pins(tp, tn)
            q = self.noise[self.row] > trips
            self.cal.append(cal)
            self.pins.append((tpb, tnb))
            self.row += 1
            self.dut.q.value = sum(int(b) << k for k, b in enumerate(q))

    async def reset(self, fine=0):
        self.dut.rst_n.value = 0
        self.dut.start.value = 0
        self.dut.fine.value = fine
        self.dut.log2n.value = 0
        self.dut.q.value = 0
        await Timer(1, unit="ns")
        cocotb.start_soon(self.slices())
        await Timer(3 * PERIOD_NS, unit="ns")
        await RisingEdge(self.dut.clk)
        self.dut.rst_n.value = 1
        await FallingEdge(self.dut.clk)

    async def after_falling_edge(self):
        await FallingEdge(self.dut.clk)
        await Timer(READ_NS, unit="ns")

    async def run_search(self, comparators, log2n):
        """Starts a search, waits for done, checks its length and cal, and returns the pins' codes
        and flags with the noise rows it used."""
        expected = search.cycles(log2n)
        self.comparators = comparators
        self.noise = comparators.draw(expected + 4)
        self.cal = []
        self.pins = []
        self.dut.log2n.value = log2n
        await RisingEdge(self.dut.clk)
        self.dut.start.value = 1
        for edge in range(INPUT_EDGES):
            await FallingEdge(self.dut.clk)
        self.row = 0
        await Timer(READ_NS, unit="ns")
        self.dut.start.value = 0
        ticks = 0
        while not int(self.dut.done.value) and ticks <= expected + 2:
            self.check(int(self.dut.cal.value) == 1, f"cal low during the search at decision {ticks}")
            await self.after_falling_edge()
            ticks += 1
        self.row = None
        self.check(ticks == expected, f"done after {ticks} decisions, not {expected}")
        self.check(int(self.dut.cal.value) == 0, "cal still high at done")
        self.check(all(c == 1 for c in self.cal[:expected]), "a decision of the search was taken with cal low")
        tpb, tnb = self.words()
        flags = int(self.dut.out_of_range.value)
        return tpb, tnb, flags, self.noise[:expected]

    async def case(self, offsets_mv, step_mv, sigma_mv, log2n, seed, flagged_slices, bounded=True):
        """One search on the model's comparators, against model/search.py's replay of the same
        draws, bit for bit, on the pins of every decision and at done; then the noise-free residual
        of every code, where bounded. flagged_slices counts the slices whose offset lies beyond 31
        steps, which must be flagged."""
        comparators = Comparators(np.asarray(offsets_mv) * MV, step_mv * MV, sigma_mv * MV, seed)
        tpb, tnb, flags, noise = await self.run_search(comparators, log2n)

        side, mag, flagged, applied = search.replay(comparators.trip, noise, log2n)
        self.check(len(self.pins) == len(applied), f"{len(self.pins)} decisions seen, {len(applied)} replayed")
        differ = [d for d, (code, seen) in enumerate(zip(applied, self.pins)) if pins(*code) != seen]
        self.check(not differ, f"pins differ from the replay's codes at {len(differ)} decisions, first {differ[:1]}")
        want_tpb, want_tnb = pins(side, mag)
        want_flags = sum(int(f) << k for k, f in enumerate(flagged))
        self.check(tpb == want_tpb, f"tpb {tpb:019x}, replay {want_tpb:019x}")
        self.check(tnb == want_tnb, f"tnb {tnb:019x}, replay {want_tnb:019x}")
        self.check(flags == want_flags, f"flags {flags:04x}, replay {want_flags:04x}")

        self.dut._log.info("codes %s flags %04x", [int(c) for c in search.signed(side, mag)], flags)
        steps = comparators.steps()
        if not bounded:
            return
        _, n_last = search.counts(log2n)
        allowed = [search.allowance(s, comparators.sigma, n_last) if comparators.sigma > 0 else 0.0
                   for s in steps]
        residual = comparators.trip_pins(magnitudes(tpb), magnitudes(tnb))
        beyond = np.abs(comparators.offsets) > 31 * steps
        self.check(np.sum(beyond) == flagged_slices, f"the case has {np.sum(beyond)} slices out of range")
        for k in range(SLICES):
            expect_flag = beyond[k]
            self.check(bool(flags >> k & 1) == expect_flag,
                       f"slice {k + 1}: flag {flags >> k & 1}, expected {int(expect_flag)}")
            if expect_flag:
                far = comparators.trip(search.DN if offsets_mv[k] > 0 else search.DP, 31)[k]
                self.check(abs(residual[k] - far) < 1e-12, f"slice {k + 1}: out of range but not at 31 against its offset")
            else:
                # Without noise every last count ties and keeps m, within a step of zero.
                bound = steps[k] / 2 + allowed[k] if comparators.sigma > 0 else steps[k]
                self.check(abs(residual[k]) <= bound + 1e-12,
                           f"slice {k + 1}: residual {residual[k] / MV:.3f} mV over {bound / MV:.3f} mV")
        self.dut._log.info("noise-free residual, worst slice in range: %.3f mV",
                           np.max(np.abs(np.where(flagged, 0, residual))) / MV)


async def started(dut, fine=0):
    bench = Bench(dut)
    cocotb.start_soon(Clock(dut.clk, PERIOD_NS, unit="ns").start())
    await bench.reset(fine)
    return bench


def finish(bench):
    assert not bench.problems, f"{len(bench.problems)} failed checks: {bench.problems[:5]}"


# ---- CASES ---------------------------------------------------------------------------------

# Offsets at the edges of the search: zero, the review's +-2.0 mV, half a step, whole steps, the
# range's end and beyond it.
EDGES_MV = [0.0, 2.0, -2.0, 1.3, -1.3, 2.6, -7.8, 15.0, -33.3, 41.6, -60.1, 79.0, -79.0, 95.0, -120.0]


@cocotb.test()
async def reset_puts_every_trim_pin_high(dut):
    bench = Bench(dut)
    cocotb.start_soon(Clock(dut.clk, PERIOD_NS, unit="ns").start())
    dut.rst_n.value = 1
    dut.start.value = 0
    dut.fine.value = 0
    dut.log2n.value = 0
    dut.q.value = 0
    await Timer(1, unit="ns")
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    for cycle in range(3):
        bench.check(bench.words() == (ALL_ONES, ALL_ONES), f"trim pins not all ones in reset: {bench.words()}")
        bench.check(int(dut.cal.value) == 0 and int(dut.done.value) == 0, "cal or done high in reset")
        bench.check(int(dut.fineb.value) == 1 and int(dut.out_of_range.value) == 0, "fineb low or a flag in reset")
        await bench.after_falling_edge()
    dut.rst_n.value = 1
    for cycle in range(4):
        await bench.after_falling_edge()
        bench.check(bench.words() == (ALL_ONES, ALL_ONES), "trim pins left all ones with no start")
    finish(bench)


@cocotb.test()
async def edges_without_noise_log2n_0(dut):
    bench = await started(dut)
    await bench.case(EDGES_MV, 2.6, 0.0, 0, seed=1, flagged_slices=2)
    finish(bench)


@cocotb.test()
async def edges_with_noise_log2n_5(dut):
    bench = await started(dut)
    await bench.case(EDGES_MV, 2.6, 1.5, 5, seed=2, flagged_slices=2)
    finish(bench)


@cocotb.test()
async def mismatch_typical_log2n_5(dut):
    offsets = np.random.default_rng(3).normal(0, 10, SLICES)
    bench = await started(dut)
    await bench.case(offsets, 2.6, 1.5, 5, seed=4, flagged_slices=0)
    finish(bench)


@cocotb.test()
async def mismatch_large_step_log2n_4(dut):
    offsets = np.random.default_rng(5).normal(0, 10, SLICES)
    bench = await started(dut)
    await bench.case(offsets, 3.8, 1.5, 4, seed=6, flagged_slices=0)
    finish(bench)


@cocotb.test()
async def ties_log2n_2(dut):
    # Trip points near zero with four counts a step: half the counts tie. N is too small for
    # the residual bound, so the codes are compared with the replay alone.
    offsets = np.random.default_rng(10).uniform(-0.3, 0.3, SLICES)
    bench = await started(dut)
    await bench.case(offsets, 2.6, 1.5, 2, seed=11, flagged_slices=0, bounded=False)
    finish(bench)


@cocotb.test()
async def log2n_above_6_counts_as_6(dut):
    # The longest counts: 64 a step and 512 in each of the last two, near the counters' top.
    offsets = np.random.default_rng(14).normal(0, 10, SLICES)
    bench = await started(dut)
    await bench.case(offsets, 2.6, 1.5, 9, seed=15, flagged_slices=0)
    finish(bench)


@cocotb.test()
async def range_end_log2n_3(dut):
    # Trip points about zero at code 31, so the two last counts at 31 differ by chance and a
    # search that let 31 + 1 wrap would take code 0. The flags are compared with the replay.
    rng = np.random.default_rng(12)
    signs = np.where(np.arange(SLICES) % 2, 1, -1)
    steps = Comparators(np.zeros(SLICES), 2.6 * MV, 0, 0).steps() / MV
    offsets = signs * 31 * steps + rng.uniform(-1.0, 1.0, SLICES)
    bench = await started(dut)
    await bench.case(offsets, 2.6, 1.5, 3, seed=13, flagged_slices=None, bounded=False)
    finish(bench)


@cocotb.test()
async def fine_range_change_clears_the_codes(dut):
    bench = await started(dut)
    await bench.case(EDGES_MV, 2.6, 0.0, 0, seed=7, flagged_slices=2)
    bench.check(int(dut.done.value) == 1 and bench.words() != (ALL_ONES, ALL_ONES), "no codes to clear")

    dut.fine.value = 1
    for edge in range(INPUT_EDGES):
        await bench.after_falling_edge()
    bench.check(int(dut.done.value) == 0, "done still high after fine changed")
    bench.check(bench.words() == (ALL_ONES, ALL_ONES), "trim pins not all ones after fine changed")
    bench.check(int(dut.fineb.value) == 0, "fineb not low two falling edges after fine rose")
    bench.check(int(dut.out_of_range.value) == 0, "flags kept after fine changed")

    # A change in the middle of a search stops it.
    bench.comparators = Comparators(np.asarray(EDGES_MV) * MV, 1.6 * MV, 0.0, 8)
    bench.noise = bench.comparators.draw(search.cycles(5))
    dut.log2n.value = 5
    await RisingEdge(dut.clk)
    dut.start.value = 1
    for edge in range(INPUT_EDGES):
        await FallingEdge(dut.clk)
    bench.row = 0
    for cycle in range(60):
        await bench.after_falling_edge()
        dut.start.value = 0
    bench.check(int(dut.cal.value) == 1 and bench.words() != (ALL_ONES, ALL_ONES), "the search is not under way")
    dut.fine.value = 0
    for edge in range(INPUT_EDGES):
        await bench.after_falling_edge()
    bench.row = None
    bench.check(int(dut.cal.value) == 0 and int(dut.done.value) == 0, "the search went on after fine changed")
    bench.check(bench.words() == (ALL_ONES, ALL_ONES), "trim pins not all ones after fine changed mid-search")
    bench.check(int(dut.fineb.value) == 1, "fineb not high two falling edges after fine fell")
    for cycle in range(40):
        await bench.after_falling_edge()
        bench.check(bench.words() == (ALL_ONES, ALL_ONES) and int(dut.done.value) == 0,
                    "the stopped search came back")

    # The other range searches afresh.
    await bench.case(EDGES_MV, 1.6, 0.0, 0, seed=9, flagged_slices=5)
    finish(bench)

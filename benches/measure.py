import math
import re
import sys
from pathlib import Path

import numpy as np

# The search is one definition for the RTL's bench, the model and these benches.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.search import DN, DP, last_step, search, signed  # noqa: E402,F401

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(ValueError):
    """A measurement could not be made from what it was given; never read as a pass or a zero."""


# ---- Bisection -----------------------------------------------------------------------------

class Bisection:
    """Parallel bisection of trip points. Each lane holds an interval [lo, hi] that should contain
    the trip: the decision is 1 (q high) above the trip and 0 below it. probe() gives the
    mid-points; update() narrows each lane with the decisions taken there. A lane whose interval
    still touches an edge of its first window may have its trip outside it: at_edge() names them."""

    def __init__(self, lo, hi):
        self.lo = np.array(lo, dtype=float)
        self.hi = np.array(hi, dtype=float)
        if self.lo.shape != self.hi.shape or np.any(self.hi <= self.lo):
            raise MeasureError("bisection needs windows with hi > lo, lane by lane")
        self.first = (self.lo.copy(), self.hi.copy())

    def probe(self):
        return (self.lo + self.hi) / 2

    def update(self, decisions):
        q = np.asarray(decisions)
        if q.shape != self.lo.shape or not np.all(np.isin(q, (0, 1))):
            raise MeasureError(f"bisection needs one 0/1 decision a lane, got {decisions!r}")
        mid = self.probe()
        above = q == 1  # q = 1 at mid: the trip lies below mid
        self.hi = np.where(above, mid, self.hi)
        self.lo = np.where(above, self.lo, mid)

    def trip(self):
        return (self.lo + self.hi) / 2

    def at_edge(self):
        return (self.lo <= self.first[0]) | (self.hi >= self.first[1])


def rounds_for(window, resolution):
    """The number of halvings that bring a window down to the resolution (or finer)."""
    if window <= 0 or resolution <= 0:
        raise MeasureError("window and resolution must be positive")
    return max(0, math.ceil(math.log2(window / resolution)))


# ---- Codes ---------------------------------------------------------------------------------

def levels(vfs, bits=4):
    """Ideal decision levels of the flash, in volts: (k - 8) * vfs / 16 for k = 1..15."""
    n = 2 ** bits
    return np.array([(k - n // 2) * vfs / n for k in range(1, n)])


def thermometer(word):
    """The code of a thermometer word (bit k-1 is level k's output, 1 = input above it), or None
    when the word is no thermometer code (a 1 above a 0)."""
    bits = [int(b) for b in word]
    if any(b not in (0, 1) for b in bits):
        raise MeasureError(f"a word holds only 0 and 1: {word!r}")
    ones = sum(bits)
    return ones if all(bits[:ones]) and not any(bits[ones:]) else None


def ideal_code(x, level_volts):
    """The code an ideal flash gives for input x: the number of levels below x."""
    return int(np.sum(np.asarray(level_volts) < x))


def code_errors(words, inputs, level_volts, tolerance=1):
    """Words that are no thermometer code, or lie more than `tolerance` levels from the ideal code
    of the matching input. Returns (count, list of (index, word, code, ideal))."""
    if len(words) != len(inputs):
        raise MeasureError(f"{len(words)} words for {len(inputs)} inputs")
    if not len(words):
        raise MeasureError("no words to check")
    bad = []
    for n, (word, x) in enumerate(zip(words, inputs)):
        code, ideal = thermometer(word), ideal_code(x, level_volts)
        if code is None or abs(code - ideal) > tolerance:
            bad.append((n, "".join(map(str, word)), code, ideal))
    return len(bad), bad


def fit_aperture(words, signal, edges, level_volts, grid):
    """The delay tau, from the grid, at which the ideal codes of signal(edge + tau) best match the
    words' codes (least squares; words that are no thermometer code are left out). With 4-bit codes
    a span of the grid often ties for the least cost: the middle of that span is taken (the first
    span, where there are several). signal is a function of time, edges the clock edges in seconds.
    A best span that touches either end of the grid is no fit: the best may lie beyond it."""
    codes = [thermometer(w) for w in words]
    use = [n for n, c in enumerate(codes) if c is not None]
    if len(use) < len(words) / 2 or not len(grid):
        raise MeasureError("too few thermometer words, or no grid, to fit an aperture")
    cost = np.array([sum((codes[n] - ideal_code(signal(edges[n] + tau), level_volts)) ** 2 for n in use)
                     for tau in grid])
    first = int(np.argmin(cost))
    last = first
    while last + 1 < len(grid) and cost[last + 1] == cost[first]:
        last += 1
    if first == 0 or last == len(grid) - 1:
        raise MeasureError(f"the best aperture fit lies at the grid's edge ({grid[first]:.3g} to {grid[last]:.3g} s)")
    return grid[(first + last) // 2]


# ---- Power ---------------------------------------------------------------------------------

def average_power(time, current, volts, start, stop):
    """Average power delivered by a supply of `volts` whose branch current (ngspice's sign: negative
    when the source delivers) is sampled at `time`, over [start, stop], trapezoidal on the samples."""
    t, i = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if t.shape != i.shape or t.size < 2 or np.any(np.diff(t) < 0):
        raise MeasureError("power needs matching, increasing time and current samples")
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start}..{stop} lies outside the run {t[0]}..{t[-1]}")
    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    ig = np.interp(grid, t, i)
    charge = np.sum((ig[1:] + ig[:-1]) / 2 * np.diff(grid))
    return -volts * charge / (stop - start)


# ---- Reading ngspice's output --------------------------------------------------------------

def value(text, name):
    """The last 'name = number' that ngspice printed for name (case-insensitive)."""
    found = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", text)
    if not found:
        raise MeasureError(f"ngspice printed no value for {name}")
    return float(found[-1])


def vector(text, name):
    """The numbers of 'print name' for a vector, in the form 'name = ( a b c )' or a table."""
    match = re.search(rf"(?ims)^\s*{re.escape(name)}\s*=\s*\(\s*(.*?)\)", text)
    if not match:
        raise MeasureError(f"ngspice printed no vector {name}")
    words = match[1].split()
    if not words or not all(re.fullmatch(NUMBER, w) for w in words):
        raise MeasureError(f"vector {name} is garbled: {match[1][:80]!r}")
    return np.array([float(w) for w in words])


def decisions(volts, vdd, margin=0.3):
    """Logic values of sampled outputs: 1 above vdd/2, 0 below, and a mask of the outputs that lay
    between margin vdd and (1 - margin) vdd, i.e. a decision not finished when it was read (a
    metastable one at a bisection probe that fell on the trip point). The caller counts those."""
    v = np.asarray(volts, dtype=float)
    if v.size == 0 or np.any(~np.isfinite(v)):
        raise MeasureError("no finite output samples")
    unfinished = (v > margin * vdd) & (v < (1 - margin) * vdd)
    return (v > vdd / 2).astype(int), unfinished


# ---- Windowed bisection with a second pass over the whole range -----------------------------

def bisection(decide, lo, hi, resolution):
    """Bisect every lane's trip inside [lo, hi] down to the resolution. decide(probe) returns the
    decisions at the probe values, one a lane."""
    search = Bisection(lo, hi)
    for _ in range(rounds_for(float(np.max(search.hi - search.lo)), resolution)):
        search.update(decide(search.probe()))
    return search


def windowed_trips(decide, centre, window, full_lo, full_hi, resolution):
    """Trips bisected first in centre +- window; a lane that ends at that window's edge may lie
    beyond it, so it is bisected again over [full_lo, full_hi] (R11). decide(lanes, probe) returns
    the decisions of the listed lanes at their probe values. Returns (trips, at_edge of the second
    pass, redone) with redone the lanes that needed the second pass."""
    centre = np.asarray(centre, dtype=float)
    every = np.arange(centre.size)
    first = bisection(lambda probe: decide(every, probe), centre - window, centre + window, resolution)
    trips, edge = first.trip(), np.zeros(centre.size, dtype=bool)
    redone = first.at_edge()
    if redone.any():
        lanes = every[redone]
        second = bisection(lambda probe: decide(lanes, probe), np.asarray(full_lo, dtype=float)[lanes],
                           np.asarray(full_hi, dtype=float)[lanes], resolution)
        trips[lanes] = second.trip()
        edge[lanes] = second.at_edge()
    return trips, edge, redone

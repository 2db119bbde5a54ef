import numpy as np
from scipy.stats import binom, norm

DP, DN = 1, -1      # the side of a code: capacitance on dp raises the trip point, on dn lowers it
BITS = 5
TOP = 2 ** BITS - 1
LAST_EXTRA = 3      # the last two counts take 2**(log2n + 3) cycles each
MAX_LOG2N = 6       # a larger log2n counts as 6
LATENCY = 6         # decisions on the old code while a count reaches the next one
PROBABILITY = 0.999
Z = 3.1             # one-sided normal quantile of PROBABILITY, rounded up


class SearchError(ValueError):
    """The search was given something it cannot run on; never read as a result."""


# ---- THE SEARCH ----------------------------------------------------------------------------

def search(decide, lanes, bits=BITS):
    """decide(side, mag) sets each lane's code (side DP or DN, magnitude 0..31 on that side's bank)
    and returns each lane's decision at zero input in cal mode: one q, or the majority of a count.
    1 at code zero means the trip point lies below zero, so the side is dp (which raises it), else
    dn. Each bit from the top is kept unless the decision flips. Returns (side, mag). The side is
    kept where the magnitude ends at 0, because the last step tries m + 1 on it."""
    first = np.asarray(decide(np.full(lanes, DP), np.zeros(lanes, dtype=int)))
    side = np.where(first == 1, DP, DN)
    mag = np.zeros(lanes, dtype=int)
    for b in range(bits - 1, -1, -1):
        trial = mag | (1 << b)
        q = np.asarray(decide(side, trial))
        mag = np.where(q == first, trial, mag)
    return side, mag


def last_step(mag, trip_m, trip_m1, top=TOP):
    """Keep m or m + 1 (on the side the search chose), whichever lies nearer zero: a cal-mode trip
    point, or a count's distance from half its cycles (2 ones - N). A tie keeps m. At m = top there
    is no m + 1, so the lane keeps top and is flagged out of range. Returns (mag, flags)."""
    mag = np.asarray(mag)
    flagged = mag >= top
    take = (np.abs(np.asarray(trip_m1)) < np.abs(np.asarray(trip_m))) & ~flagged
    return np.where(take, mag + 1, mag), flagged


def signed(side, mag):
    """A code as one signed number for reports: +m on dp, -m on dn (at m = 0 the side is lost)."""
    return np.asarray(side) * np.asarray(mag)


# ---- COUNTED SEARCH (the RTL's sequence) ---------------------------------------------------

def counts(log2n):
    """Cycles counted at each step of the bit search, and at each of the last two codes."""
    if not isinstance(log2n, (int, np.integer)) or not 0 <= log2n <= 15:
        raise SearchError(f"log2n is a 4-bit number, got {log2n!r}")
    order = min(int(log2n), MAX_LOG2N)
    return 2 ** order, 2 ** (order + LAST_EXTRA)


def cycles(log2n):
    """Decisions from the search's first code to done: every step is one settling decision, its
    counted ones and LATENCY more, six steps of N and the two last ones."""
    n, n_last = counts(log2n)
    return 6 * (n + 1 + LATENCY) + 2 * (n_last + 1 + LATENCY)


def counted_search(count, lanes, log2n):
    """The search as calsearch runs it. count(side, mag, n) applies the code, lets one decision
    settle and returns each lane's ones over the next n decisions, after which LATENCY decisions
    more go by on the same code. At m = 31 the m + 1 count runs on 31 and is not used. Returns
    (side, mag, flags)."""
    n, n_last = counts(log2n)

    def majority(side, mag):
        return (2 * np.asarray(count(side, mag, n)) > n).astype(int)

    side, mag = search(majority, lanes)
    ones_m = np.asarray(count(side, mag, n_last))
    ones_m1 = np.asarray(count(side, np.minimum(mag + 1, TOP), n_last))
    final, flags = last_step(mag, 2 * ones_m - n_last, 2 * ones_m1 - n_last)
    return side, final, flags


class Replay:
    """Counts taken from recorded decisions: row d of noise is the comparator noise of decision d
    after the search's first code, one column a lane, and q = 1 where it exceeds the lane's trip
    point at the code applied. trip(side, mag) gives the cal-mode trip points."""

    def __init__(self, trip, noise):
        self.trip = trip
        self.noise = np.asarray(noise, dtype=float)
        if self.noise.ndim != 2 or not np.all(np.isfinite(self.noise)):
            raise SearchError("noise draws are a finite array of decisions by lanes")
        self.row = 0
        self.applied = []   # (side, mag) of each decision

    def count(self, side, mag, n):
        if self.row + 1 + n + LATENCY > len(self.noise):
            raise SearchError(f"the search needs more than the {len(self.noise)} decisions drawn")
        trips = np.asarray(self.trip(side, mag), dtype=float)
        self.applied += [(np.array(side), np.array(mag))] * (1 + n + LATENCY)
        counted = self.noise[self.row + 1:self.row + 1 + n]
        self.row += 1 + n + LATENCY
        return np.sum(counted > trips, axis=0)


def replay(trip, noise, log2n):
    """The counted search on recorded noise draws. Returns (side, mag, flags, applied) with applied
    the code of every decision it used."""
    record = Replay(trip, noise)
    side, mag, flags = counted_search(record.count, record.noise.shape[1], log2n)
    return side, mag, flags, record.applied


# ---- COUNT SIZING --------------------------------------------------------------------------

def _power_of_two(n):
    return 2 ** int(np.ceil(np.log2(max(n, 1.0)) - 1e-12))


def majority_n(step, sigma):
    """The smallest power of two for which a trip point half a step from zero gets the right
    majority with probability 0.999: N >= (3.1 / (2 Phi(step / 2 sigma) - 1))^2."""
    if not step > 0 or not sigma > 0:
        raise SearchError("step and noise must be positive")
    return _power_of_two((Z / (2 * norm.cdf(step / (2 * sigma)) - 1)) ** 2)


def wrong_last(step, sigma, n, allowance):
    """Probability that the last step keeps a code whose residual exceeds step/2 + allowance. The
    worst case has the right code at step/2 - allowance on one side of zero and the wrong one at
    step/2 + allowance on the other, and counts the wrong one as m, which a tie keeps."""
    half = step / 2
    p_right = norm.sf((half - allowance) / sigma)
    p_wrong = norm.sf(-(half + allowance) / sigma)
    ones = np.arange(n + 1)
    distance = np.abs(2 * ones - n)
    right, wrong = binom.pmf(ones, n, p_right), binom.pmf(ones, n, p_wrong)
    right_at_least = np.array([right[distance >= d].sum() for d in distance])
    return float(np.sum(wrong * right_at_least))


def allowance(step, sigma, n_last):
    """The smallest allowance that the last step keeps with probability 0.999, to 1 part in 1000
    of the step."""
    if not step > 0 or not sigma > 0 or n_last < 1:
        raise SearchError("step, noise and count must be positive")
    low, high = 0.0, step / 2
    if wrong_last(step, sigma, n_last, high) > 1 - PROBABILITY:
        raise SearchError(f"{n_last} counts cannot tell the two codes apart")
    while high - low > step * 1e-3:
        middle = (low + high) / 2
        if wrong_last(step, sigma, n_last, middle) > 1 - PROBABILITY:
            low = middle
        else:
            high = middle
    return high


def last_n(step, sigma, allowed):
    """The smallest power of two of counts whose last step meets the allowance."""
    n = 1
    while wrong_last(step, sigma, n, allowed) > 1 - PROBABILITY:
        n *= 2
        if n > 2 ** 20:
            raise SearchError(f"no count meets an allowance of {allowed} at this step and noise")
    return n

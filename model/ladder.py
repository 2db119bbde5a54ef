import numpy as np

LEVELS = 15


class LadderModelError(ValueError):
    """The ladder's taps are missing or no usable numbers."""


def ideal_levels(vfs, levels=LEVELS):
    """(k - 8) vfs / 16 for k = 1..15: the decision levels of a 4-bit flash, in volts."""
    middle = (levels + 1) // 2
    return (np.arange(1, levels + 1) - middle) * vfs / (levels + 1)


def level_errors(taps, vfs):
    """Each level's reference minus its ideal level. Slice k compares against v(t_k) - v(t_16-k)."""
    taps = np.asarray(taps, dtype=float)
    if taps.shape != (LEVELS,) or not np.all(np.isfinite(taps)):
        raise LadderModelError(f"ladder: {LEVELS} finite tap voltages are needed, got {taps.shape} values")
    if not vfs > 0:
        raise LadderModelError(f"ladder: the full scale must be positive, got {vfs!r}")
    return taps - taps[::-1] - ideal_levels(vfs)

import re

import numpy as np

from measure import MeasureError


def _samples(t, v):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 3 or np.any(np.diff(t) <= 0):
        raise MeasureError("a waveform needs matching, strictly increasing time and value samples")
    if not np.all(np.isfinite(v)):
        raise MeasureError("a waveform holds values that are no finite numbers")
    return t, v


def crossing(t, v, level, edge, after=None):
    """The first time after `after` at which v crosses level on a 'rise' or a 'fall', interpolated."""
    t, v = _samples(t, v)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"an edge is 'rise' or 'fall', not {edge!r}")
    s = v - level if edge == "rise" else level - v
    start = 0 if after is None else int(np.searchsorted(t, after))
    for i in range(max(start, 1), t.size):
        if s[i - 1] < 0 <= s[i]:
            return t[i - 1] + (t[i] - t[i - 1]) * (-s[i - 1]) / (s[i] - s[i - 1])
    raise MeasureError(f"the waveform never crosses {level:.4g} on a {edge} after {after}")


def settled(t, v, rail, band):
    """The time after which v stays within band of rail: the last crossing into the band. v must end
    inside the band and must lie outside it at its first sample, so that a node that never moved
    gives no time."""
    t, v = _samples(t, v)
    if band <= 0:
        raise MeasureError("a settling band must be positive")
    outside = np.abs(v - rail) > band
    if not outside[0]:
        raise MeasureError(f"the waveform starts within {band:.3g} of {rail:.4g}: it has nothing to settle")
    if outside[-1]:
        raise MeasureError(f"the waveform ends {abs(v[-1] - rail):.3g} from {rail:.4g}, outside the band of {band:.3g}")
    last = int(np.flatnonzero(outside)[-1])
    edge = rail + band if v[last] > rail else rail - band
    return t[last] + (t[last + 1] - t[last]) * (v[last] - edge) / (v[last] - v[last + 1])


def settling(t, pin, gates, vdd, fraction=0.02):
    """From a falling pin's vdd/2 crossing to the last of its gates settling within fraction vdd of
    its rail. gates maps a name to (waveform, rail). Returns (time, name of the slowest gate)."""
    if not gates:
        raise MeasureError("no gates to settle")
    start = crossing(t, pin, vdd / 2, "fall")
    times = {name: settled(t, v, rail, fraction * vdd) - start for name, (v, rail) in gates.items()}
    early = [name for name, time in times.items() if time <= 0]
    if early:
        raise MeasureError(f"{', '.join(early)} settled before the pin fell")
    slowest = max(times, key=times.get)
    return times[slowest], slowest


def slope(t, v, at, span):
    """dv/dt at a time, from a straight-line fit over [at - span/2, at + span/2]."""
    t, v = _samples(t, v)
    use = (t >= at - span / 2) & (t <= at + span / 2)
    if np.count_nonzero(use) < 3:
        raise MeasureError(f"fewer than 3 samples within {span:.3g} s of {at:.4g} s to fit a slope")
    return np.polyfit(t[use], v[use], 1)[0]


def growth(t, v, low, high):
    """Time constant of exponential growth of |v|, from a straight-line fit of ln|v| over the
    stretch where low <= |v| <= high that ends where |v| first exceeds high. A kick that enters
    the window and leaves it again before that is not fitted. Returns (tau, start, largest
    relative deviation of the fit)."""
    t, v = _samples(t, v)
    if not 0 < low < high:
        raise MeasureError("a growth fit needs 0 < low < high")
    inside = (np.abs(v) >= low) & (np.abs(v) <= high)
    above = np.abs(v) > high
    if not np.any(above):
        raise MeasureError(f"|v| never exceeds {high:.3g}")
    last = int(np.argmax(above)) - 1
    if last < 0 or not inside[last]:
        raise MeasureError(f"|v| exceeds {high:.3g} with no sample between {low:.3g} and {high:.3g} before")
    first = last
    while first > 0 and inside[first - 1]:
        first -= 1
    if last - first < 4:
        raise MeasureError("fewer than 5 samples in the stretch of exponential growth")
    ts, logs = t[first:last + 1], np.log(np.abs(v[first:last + 1]))
    rate, offset = np.polyfit(ts, logs, 1)
    if rate <= 0:
        raise MeasureError("|v| does not grow in the fitted stretch")
    deviation = np.max(np.abs(np.exp(logs - (rate * ts + offset)) - 1))
    return 1 / rate, ts[0], deviation


def window_density(frequency, density, time):
    """The white density that integrates on a capacitor over `time` to the same variance as the given
    one-sided spectrum: the spectrum averaged with the weight |sin(pi f t) / (pi f)|^2 of an
    integrator that runs for that time. Log-log interpolation between the given frequencies."""
    f, s = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 2 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasureError("a spectrum needs matching, increasing, positive frequencies and densities")
    if not np.all(np.isfinite(s)) or np.any(s < 0) or time <= 0:
        raise MeasureError("a spectrum holds a negative or non-finite density, or the time is not positive")
    grid = np.linspace(f[0], f[-1], 200001)
    floor = np.max(s) * 1e-30 + 1e-300
    values = np.exp(np.interp(np.log(grid), np.log(f), np.log(s + floor)))
    weight = np.sinc(grid * time) ** 2 * time ** 2
    return np.trapezoid(values * weight, grid) / np.trapezoid(weight, grid)


# ---- ngspice's ASCII raw file ----------------------------------------------------------------

def read_raw(text):
    """The vectors of the first plot of an ngspice ASCII raw file (real values), by name."""
    head = re.search(r"(?m)^No\. Variables:\s*(\d+)\s*$", text)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)\s*$", text)
    if not head or not points or "\nVariables:" not in text or "\nValues:" not in text:
        raise MeasureError("no ASCII raw file: its header is missing")
    count, length = int(head[1]), int(points[1])
    variables, values = text.split("\nVariables:", 1)[1].split("\nValues:", 1)
    names = [line.split()[1] for line in variables.strip().splitlines()[:count]]
    if len(names) != count:
        raise MeasureError(f"the raw file lists {len(names)} of its {count} variables")
    words = values.split()
    if len(words) != length * (count + 1):
        raise MeasureError(f"the raw file holds {len(words)} numbers, not {length} points of {count} vectors")
    try:
        table = np.array([float(w) for w in words]).reshape(length, count + 1)[:, 1:]
    except ValueError as garbled:
        raise MeasureError(f"the raw file holds a word that is no number: {garbled}") from None
    return {name: table[:, n] for n, name in enumerate(names)}


def device_noise(vectors):
    """Each noise source's output density from a noise1 plot: the vectors of ngspice's per-device
    totals, keyed by the device's path. A device's mechanisms (id, 1overf, thermal, ...) are left out
    where its total is there, and the devices must add up to onoise_spectrum within 0.1%."""
    if "onoise_spectrum" not in vectors:
        raise MeasureError("the noise plot has no onoise_spectrum")
    names = set(vectors) - {"frequency", "inoise_spectrum", "onoise_spectrum"}
    devices = {}
    for name in names:
        if not re.match(r"onoise[._]", name):
            raise MeasureError(f"the noise plot holds an unknown vector {name}")
        bases = {name.rsplit(mark, 1)[0] for mark in "._" if mark in name[len("onoise."):]}
        if bases & names:
            continue
        devices[name[len("onoise."):]] = np.asarray(vectors[name], dtype=float)
    if not devices:
        raise MeasureError("the noise plot holds no device densities")
    total = np.asarray(vectors["onoise_spectrum"], dtype=float)
    added = np.sum(list(devices.values()), axis=0)
    if np.any(np.abs(added - total) > 1e-3 * np.abs(total) + 1e-300):
        raise MeasureError("the devices' densities do not add up to onoise_spectrum")
    return devices


def group_noise(devices, groups):
    """Densities added up by group: groups maps a name to the path pieces that mark its devices
    (e.g. 'xarr.xs8.xcmp.xm1.'); a device in no group goes to 'other', and one in two is an error,
    as is a mark that no device carries."""
    unmatched = [mark for marks in groups.values() for mark in marks if not any(mark in path for path in devices)]
    if unmatched:
        raise MeasureError(f"no noise source carries {', '.join(unmatched)}")
    out = {name: 0 for name in groups}
    out["other"] = 0
    for path, density in devices.items():
        found = [name for name, marks in groups.items() if any(mark in path for mark in marks)]
        if len(found) > 1:
            raise MeasureError(f"noise source {path} falls in groups {found}")
        key = found[0] if found else "other"
        out[key] = out[key] + density
    return out

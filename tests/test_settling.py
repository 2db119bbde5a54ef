import math
import sys
import types
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import calibrate  # noqa: E402
import slice_devices  # noqa: E402
import waveform  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8
T = np.linspace(0, 10e-9, 20001)


def pin_falling_at(when, edge=100e-12):
    return np.clip(VDD * (0.5 - (T - when) / edge), 0, VDD)


def exponential(start, tau, rail):
    """From the other rail toward rail, leaving at start with time constant tau."""
    other = VDD - rail
    left = np.exp(-np.clip(T - start, 0, None) / tau)
    return rail + (other - rail) * left


# ---- KNOWN ANSWERS ----

def test_settled_exponential_known_answer():
    # within 2% of vdd: exp(-x / tau) = 0.02 at x = tau ln 50
    v = exponential(1e-9, 0.1e-9, 0.0)
    assert waveform.settled(T, v, 0.0, 0.02 * VDD) == pytest.approx(1e-9 + 0.1e-9 * math.log(50), abs=2e-12)


def test_settling_from_the_pin_crossing():
    pin = pin_falling_at(2e-9)
    gates = {"cali": (exponential(2.05e-9, 0.1e-9, 0.0), 0.0),
             "calb": (exponential(2.15e-9, 0.2e-9, VDD), VDD)}
    time, slowest = waveform.settling(T, pin, gates, VDD)
    assert slowest == "calb"
    assert time == pytest.approx(0.15e-9 + 0.2e-9 * math.log(50), abs=3e-12)


def test_a_slower_gate_doubles_its_part():
    pin = pin_falling_at(2e-9)
    slow = {"g": (exponential(2e-9, 0.2e-9, 0.0), 0.0)}
    fast = {"g": (exponential(2e-9, 0.1e-9, 0.0), 0.0)}
    assert waveform.settling(T, pin, slow, VDD)[0] == pytest.approx(2 * waveform.settling(T, pin, fast, VDD)[0], rel=1e-3)


def test_a_ringing_gate_counts_its_last_entry():
    v = exponential(1e-9, 0.1e-9, 0.0)
    v = np.where((T > 3e-9) & (T < 3.2e-9), 0.1, v)
    assert waveform.settled(T, v, 0.0, 0.036) == pytest.approx(3.2e-9, abs=1e-12)


# ---- WORST IN BOTH ORDERS ----

def test_slowest_slice_in_both_orders():
    pin = pin_falling_at(2e-9)
    a = ("xs1.cali", (exponential(2.1e-9, 0.1e-9, 0.0), 0.0))
    b = ("xs9.cali", (exponential(2.1e-9, 0.3e-9, 0.0), 0.0))
    for order in ((a, b), (b, a)):
        time, slowest = waveform.settling(T, pin, dict(order), VDD)
        assert slowest == "xs9.cali"
        assert time == pytest.approx(0.1e-9 + 0.3e-9 * math.log(50), abs=3e-12)


# ---- SWAPPED EDGES AND RAILS ----

def test_a_rising_pin_is_refused():
    rising = VDD - pin_falling_at(2e-9)
    with pytest.raises(MeasureError):
        waveform.settling(T, rising, {"cali": (exponential(2.1e-9, 0.1e-9, 0.0), 0.0)}, VDD)


def test_a_gate_that_goes_to_the_other_rail_is_refused():
    pin = pin_falling_at(2e-9)
    with pytest.raises(MeasureError):
        waveform.settling(T, pin, {"calb": (exponential(2.1e-9, 0.1e-9, 0.0), VDD)}, VDD)


def test_a_gate_that_stops_short_of_its_rail_is_refused():
    pin = pin_falling_at(2e-9)
    half = exponential(2.1e-9, 0.1e-9, 0.0) / 2 + 0.45
    with pytest.raises(MeasureError, match="ends"):
        waveform.settling(T, pin, {"cali": (half, 0.0)}, VDD)


def test_a_gate_that_never_moved_is_refused():
    pin = pin_falling_at(2e-9)
    with pytest.raises(MeasureError, match="nothing to settle"):
        waveform.settling(T, pin, {"cali": (np.zeros_like(T), 0.0)}, VDD)


def test_a_gate_settled_before_the_pin_is_refused():
    pin = pin_falling_at(5e-9)
    with pytest.raises(MeasureError, match="before the pin"):
        waveform.settling(T, pin, {"cali": (exponential(1e-9, 0.1e-9, 0.0), 0.0)}, VDD)


# ---- MISSING OR GARBLED INPUT ----

def test_no_gates_fail():
    with pytest.raises(MeasureError):
        waveform.settling(T, pin_falling_at(2e-9), {}, VDD)


@pytest.mark.parametrize("bad", [np.array([]), np.full(T.size, np.nan), np.zeros(T.size - 1)])
def test_missing_or_garbled_waveform_fails(bad):
    with pytest.raises(MeasureError):
        waveform.settling(T, pin_falling_at(2e-9), {"cali": (bad, 0.0)}, VDD)
    with pytest.raises(MeasureError):
        waveform.settling(T, bad, {"cali": (exponential(2.1e-9, 0.1e-9, 0.0), 0.0)}, VDD)


# ---- CALIBRATE'S TRANSIENT ----

class WaveformSim:
    """Stands for ngspice: writes a wrdata table of the asked nodes, slice 9's calb the slowest."""

    def __init__(self, swap=False):
        self.swap = swap
        self.lines = []

    def run(self, *lines):
        self.lines += lines
        for line in lines:
            if line.startswith("wrdata"):
                _, path, *nodes = line.split()
                columns = []
                for node in nodes:
                    if node == "v(cal)":
                        v = pin_falling_at(2.6e-9)
                    else:
                        calb = node.endswith("calb)") != self.swap
                        tau = 0.3e-9 if node.startswith("v(xarr.xs9.") and calb else 0.1e-9
                        v = exponential(2.7e-9, tau, VDD if calb else 0.0)
                    columns += [T, v]
                np.savetxt(path, np.column_stack(columns))
        return ""


def cal_settling(tmp_path, sim):
    cell = slice_devices.find((ROOT / "tests" / "cases" / "slice_schematic.spice").read_text())
    corner = types.SimpleNamespace(vdd=VDD, dir=tmp_path)
    return calibrate.cal_settling(corner, cell, types.SimpleNamespace(sim=sim))


def test_calibrate_reads_each_gate_from_its_own_column(tmp_path):
    sim = WaveformSim()
    time, slowest = cal_settling(tmp_path, sim)
    assert slowest == "9:calb"
    assert time == pytest.approx(0.1e-9 + 0.3e-9 * math.log(50), abs=5e-12)
    assert any(line.startswith("alter @vcal[pwl]") for line in sim.lines)


def test_calibrate_refuses_gates_on_the_wrong_rails(tmp_path):
    with pytest.raises(MeasureError):
        cal_settling(tmp_path, WaveformSim(swap=True))

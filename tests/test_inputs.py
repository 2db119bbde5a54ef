import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import inputs  # noqa: E402
from measure import MeasureError  # noqa: E402


def rc_line(capacitance, resistance=100.0):
    f = np.logspace(6, 10.5, 91)
    line = 1 / (1 + 2j * math.pi * f * resistance * capacitance)
    return f, np.ones_like(line), line


def test_capacitance_of_a_known_rc():
    f, source, line = rc_line(2e-12)
    assert inputs.input_capacitance(f, source, line, 100.0) == pytest.approx(2e-12, rel=1e-6)


def test_bandwidth_of_a_known_rc():
    f, _, line = rc_line(2e-12)
    assert inputs.bandwidth(f, line) == pytest.approx(1 / (2 * math.pi * 100 * 2e-12), rel=0.01)


def test_bandwidth_is_the_first_crossing():
    f, _, slow = rc_line(4e-12)
    _, _, fast = rc_line(1e-12)
    assert inputs.bandwidth(f, slow) < inputs.bandwidth(f, fast)
    assert inputs.bandwidth(f, slow) == pytest.approx(1 / (2 * math.pi * 400e-12), rel=0.01)


def test_a_gain_that_never_falls_gives_no_figure():
    f = np.logspace(6, 9, 31)
    with pytest.raises(MeasureError):
        inputs.bandwidth(f, np.ones_like(f))


def test_missing_or_garbled_samples_fail():
    f, source, line = rc_line(2e-12)
    with pytest.raises(MeasureError):
        inputs.input_capacitance(f[:-1], source, line, 100.0)
    with pytest.raises(MeasureError):
        inputs.input_capacitance(f, source, line, 0.0)
    with pytest.raises(MeasureError):
        inputs.bandwidth(f[::-1], line[::-1])


def test_dc_load_of_a_known_resistor_across_the_bus():
    # 1 Mohm across the lines, 100 ohm a line: the lines keep 1e6 / (1e6 + 200) of the difference
    source = 0.175
    line = source * 1e6 / (1e6 + 200)
    loss, across = inputs.dc_load(source, line)
    assert loss == pytest.approx(source * 200 / (1e6 + 200), rel=1e-9)
    assert across == pytest.approx(1e6, rel=1e-6)


def test_dc_load_needs_a_loss():
    with pytest.raises(MeasureError):
        inputs.dc_load(0.175, 0.175)           # no load: no figure, not an infinite resistance
    with pytest.raises(MeasureError):
        inputs.dc_load(0.175, 0.18)
    with pytest.raises(MeasureError):
        inputs.dc_load(0.0, 0.0)


def test_rms_noise_of_a_white_band_and_of_an_rc():
    f = np.linspace(1e6, 1e9 + 1e6, 1001)
    assert inputs.rms_noise(f, np.full_like(f, 1e-18)) == pytest.approx(math.sqrt(1e-18 * 1e9), rel=1e-9)
    # 4kTR through a 100 ohm x 2 pF low pass integrates to kT/C
    kt = 1.380649e-23 * 300
    f = np.logspace(3, 13, 20001)
    density = 4 * kt * 100 / (1 + (2 * math.pi * f * 100 * 2e-12) ** 2)
    assert inputs.rms_noise(f, density) == pytest.approx(math.sqrt(kt / 2e-12), rel=1e-3)
    with pytest.raises(MeasureError):
        inputs.rms_noise(f[::-1], density[::-1])
    with pytest.raises(MeasureError):
        inputs.rms_noise(f, -density)


def test_the_top_cell_is_instantiated_with_its_cmo_pin():
    c = inputs.rig.Corner({"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_VCM": "1.2", "SIGNOFF_VFS": "0.4",
                           "SIGNOFF_TEMP": "27", "SIGNOFF_DIR": "/tmp", "SIGNOFF_HEADER": "/tmp/h.spice",
                           "SIGNOFF_NETLIST": "/tmp/n.spice"})
    top = [line for line in inputs.body(c) if line.startswith("xtop ")]
    assert len(top) == 1 and top[0].startswith("xtop inp inn vrt vrb cmo clk cal fineb ")

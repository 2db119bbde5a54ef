import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import waveform  # noqa: E402
from measure import MeasureError  # noqa: E402
from model.noise import NoiseModelError, estimate, integrated_variance, regenerated_variance, reset_variance, worst  # noqa: E402

CASES = ROOT / "tests" / "cases"
K = 1.380649e-23


def parameters(**changes):
    p = {"temperature": 300.0, "cx": 25e-15, "cout": 30e-15, "gm_signal": 0.5e-3, "phase1": 200e-12,
         "phase2": 150e-12, "tau": 75e-12, "gm_latch_n": 0.6e-3,
         "densities_phase1": {"signal_pair": 3.2e-23, "reference_pair": 3.2e-23},
         "density_phase2": 2e-23, "density_phase3": 4e-23}
    p.update(changes)
    return p


# ---- model: the physics ----

def test_kt_over_c_of_20_ff_at_300_k():
    assert math.sqrt(reset_variance(300, 20e-15)) == pytest.approx(0.455e-3, abs=0.002e-3)


def test_integrated_white_noise_grows_linearly():
    s, c = 3.2e-23, 25e-15
    at_t, at_2t = integrated_variance(s, 100e-12, c), integrated_variance(s, 200e-12, c)
    assert at_2t == pytest.approx(2 * at_t, rel=1e-12)
    assert at_t == pytest.approx(s * 100e-12 / (2 * c ** 2), rel=1e-12)


def test_integrated_white_noise_against_a_random_walk():
    # A capacitor integrating sampled white current of one-sided density S: the variance of the
    # sum over n steps of dt, each step's current of variance S / (2 dt).
    rng = np.random.default_rng(7)
    s, c, dt, n = 1e-22, 20e-15, 1e-12, 200
    current = rng.normal(0, math.sqrt(s / (2 * dt)), size=(20000, n))
    volts = np.cumsum(current, axis=1) * dt / c
    for steps in (100, 200):
        assert np.var(volts[:, steps - 1]) == pytest.approx(integrated_variance(s, steps * dt, c), rel=0.05)


def test_regeneration_refers_to_its_start():
    assert regenerated_variance(4e-23, 75e-12, 30e-15) == pytest.approx(4e-23 * 75e-12 / (4 * 900e-30))


def test_phase_one_alone_known_answer():
    # No latch noise: vn^2 = 2kT/Cx / A1^2 + S t1 / (2 Cx^2) / A1^2 with A1 = gm t1 / Cx.
    p = parameters(density_phase2=0.0, density_phase3=0.0, gm_latch_n=1e3, densities_phase1={"signal_pair": 3.2e-23})
    a1 = 0.5e-3 * 200e-12 / 25e-15
    expected = math.sqrt(2 * K * 300 / 25e-15 / a1 ** 2 + 3.2e-23 * 200e-12 / (2 * (25e-15) ** 2) / a1 ** 2)
    result = estimate(p)
    assert result["total"] == pytest.approx(expected, rel=1e-3)
    assert result["gain_phase1"] == pytest.approx(4.0)
    assert result["contributions"]["signal_pair"] == pytest.approx(math.sqrt(3.2e-23 / (2 * 0.5e-3 ** 2 * 200e-12)))


def test_only_the_signal_pair_gm_gives_gain():
    # Doubling the signal gm halves the input-referred reset noise and the pair terms scale as 1/sqrt(2)
    base, doubled = estimate(parameters()), estimate(parameters(gm_signal=1e-3))
    assert doubled["contributions"]["reset_drain"] == pytest.approx(base["contributions"]["reset_drain"] / 2)
    assert doubled["contributions"]["reference_pair"] == pytest.approx(base["contributions"]["reference_pair"] / 2)


def test_latch_noise_is_divided_by_the_whole_gain():
    p = parameters()
    result = estimate(p)
    gain = result["gain_phase1"] * result["gain_phase2"]
    assert result["gain_phase2"] == pytest.approx(0.6e-3 * 150e-12 / 30e-15)
    assert result["contributions"]["regeneration"] == pytest.approx(
        math.sqrt(4e-23 * 75e-12 / (4 * (30e-15) ** 2)) / gain)
    total = math.sqrt(sum(v ** 2 for v in result["contributions"].values()))
    assert result["total"] == pytest.approx(total)


# ---- model: refused inputs ----

@pytest.mark.parametrize("name", ["temperature", "cx", "cout", "gm_signal", "phase1", "phase2", "tau",
                                  "gm_latch_n", "densities_phase1", "density_phase2", "density_phase3"])
def test_missing_parameter_is_refused_by_name(name):
    p = parameters()
    del p[name]
    with pytest.raises(NoiseModelError, match=name):
        estimate(p)


@pytest.mark.parametrize("name, value", [("cx", "25f"), ("cx", -25e-15), ("tau", 0.0), ("gm_signal", float("nan")),
                                         ("density_phase2", -1e-23), ("temperature", True),
                                         ("densities_phase1", {}), ("densities_phase1", {"signal_pair": "3e-23"})])
def test_garbled_parameter_is_refused(name, value):
    with pytest.raises(NoiseModelError):
        estimate(parameters(**{name: value}))


def test_density_may_not_take_another_contributions_name():
    with pytest.raises(NoiseModelError, match="reset_drain"):
        estimate(parameters(densities_phase1={"reset_drain": 1e-23}))


def test_worst_in_both_orders():
    quiet, loud = estimate(parameters()), estimate(parameters(gm_signal=0.25e-3))
    assert worst({"slice8": quiet, "slice15": loud})[0] == "slice15"
    assert worst({"slice8": loud, "slice15": quiet})[0] == "slice8"
    with pytest.raises(NoiseModelError):
        worst({})


# ---- bench measurements ----

def test_crossing_on_both_edges():
    t = np.linspace(0, 1e-9, 101)
    v = np.where(t < 0.5e-9, t / 0.5e-9, 2 - t / 0.5e-9)  # up to 1 at 0.5 ns, back to 0 at 1 ns
    assert waveform.crossing(t, v, 0.25, "rise") == pytest.approx(0.125e-9)
    assert waveform.crossing(t, v, 0.25, "fall") == pytest.approx(0.875e-9)
    with pytest.raises(MeasureError):
        waveform.crossing(t, v, 0.25, "rise", after=0.6e-9)
    with pytest.raises(MeasureError):
        waveform.crossing(t, v, 2.0, "rise")


def test_slope_of_a_falling_ramp():
    t = np.linspace(0, 1e-9, 501)
    v = 1.9 - 4.6e9 * t
    assert waveform.slope(t, v, 0.3e-9, 20e-12) == pytest.approx(-4.6e9)
    with pytest.raises(MeasureError):
        waveform.slope(t, v, 0.3e-9, 1e-13)


def test_growth_of_either_sign():
    t = np.linspace(0, 1e-9, 1001)
    for sign in (1, -1):
        v = sign * 1e-4 * np.exp(t / 72e-12)
        tau, start, deviation = waveform.growth(t, v, 0.028, 0.225)
        assert tau == pytest.approx(72e-12, rel=1e-6)
        assert abs(v[np.searchsorted(t, start)]) >= 0.028
        assert deviation < 1e-6


def test_growth_after_a_kick():
    # A 34 mV step at the clock edge that fades before the exponential growth takes over
    t = np.linspace(0, 2e-9, 2001)
    kick = 0.034 * np.where(t > 0.1e-9, np.exp(-np.clip(t - 0.1e-9, 0, None) / 0.15e-9), 0)
    v = kick + 1e-4 * np.exp(t / 150e-12)
    tau, start, _ = waveform.growth(t, v, 0.028, 0.225)
    assert tau == pytest.approx(150e-12, rel=0.02)
    assert start > 0.5e-9


def test_growth_without_a_stretch_fails():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError):
        waveform.growth(t, np.full_like(t, 1e-3), 0.028, 0.225)
    with pytest.raises(MeasureError):
        waveform.growth(t, np.linspace(0.3, 0.2, 101), 0.028, 0.225)


def test_garbled_waveform_fails():
    with pytest.raises(MeasureError):
        waveform.slope([0, 1, 1, 2], [0, 1, 2, 3], 1, 2)
    with pytest.raises(MeasureError):
        waveform.crossing([0, 1, 2], [0, float("nan"), 2], 1, "rise")


def test_window_density_of_white_and_of_band_limited_noise():
    f = np.logspace(7, 11, 21)
    assert waveform.window_density(f, np.full(f.size, 3e-23), 200e-12) == pytest.approx(3e-23, rel=1e-6)
    # A first-order low-pass at 1/(2 pi t): the integrator sees less than the white level
    t = 200e-12
    low = 3e-23 / (1 + (f * 2 * np.pi * t) ** 2)
    assert 0.3e-23 < waveform.window_density(f, low, t) < 2.5e-23
    with pytest.raises(MeasureError):
        waveform.window_density(f, -low, t)


@pytest.fixture(scope="module")
def divider_raw(tmp_path_factory):
    """The ASCII raw file that ngspice writes for tests/cases/noise_divider.sp, made here."""
    run = tmp_path_factory.mktemp("divider")
    shutil.copy(CASES / "noise_divider.sp", run)
    subprocess.run(["ngspice", "-b", "noise_divider.sp"], cwd=run, check=True, capture_output=True)
    return (run / "noise_divider.raw").read_text()


def test_read_raw_case(divider_raw):
    vectors = waveform.read_raw(divider_raw)
    assert list(vectors["frequency"]) == [1e6, 1e7, 1e8]
    # 1 kohm over 1 kohm: each resistor gives 4kTR / 4 at the middle node at 300.15 K
    assert vectors["onoise_r1"][0] == pytest.approx(4 * K * 300.15 * 1e3 / 4, rel=1e-3)


def test_read_raw_garbled_fails(divider_raw):
    text = divider_raw
    assert "No. Points: 3" in text
    with pytest.raises(MeasureError):
        waveform.read_raw(text.replace("No. Points: 3", "No. Points: 4"))
    values = text.index("Values:")
    garbled = text[:values] + re.sub(r"e-18\n", "e-18x\n", text[values:], count=1)
    assert garbled != text
    with pytest.raises(MeasureError):
        waveform.read_raw(garbled)
    with pytest.raises(MeasureError):
        waveform.read_raw("")


def test_device_noise_keeps_totals_and_checks_the_sum(divider_raw):
    vectors = waveform.read_raw(divider_raw)
    devices = waveform.device_noise(vectors)
    assert sorted(devices) == ["r1", "r2"]
    broken = dict(vectors)
    del broken["onoise_r2"], broken["onoise_r2_thermal"], broken["onoise_r2_1overf"]
    with pytest.raises(MeasureError):
        waveform.device_noise(broken)


def test_device_noise_of_mos_and_kit_resistor_names():
    one = np.ones(2)
    vectors = {"frequency": np.array([1e7, 1e8]), "inoise_spectrum": one,
               "onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8": 2 * one,
               "onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8.id": 1.5 * one,
               "onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8.1overf": 0.5 * one,
               "onoise_r.xa.xr1.x0.rbody": one, "onoise_r.xa.xr1.x0.rbody_thermal": one,
               "onoise_rbp": one, "onoise_rbp_thermal": one, "onoise_spectrum": 4 * one}
    devices = waveform.device_noise(vectors)
    assert sorted(devices) == ["m.xa.xm1.msky130_fd_pr__nfet_01v8", "r.xa.xr1.x0.rbody", "rbp"]


def test_group_noise():
    devices = {"m.xarr.xs8.xcmp.xm1.msky": np.array([1.0]), "m.xarr.xs8.xcmp.xm13.msky": np.array([2.0]),
               "m.xarr.xs15.xcmp.xm1.msky": np.array([4.0]), "r.xarr.xlad.xr1a.x0.rbody": np.array([8.0])}
    groups = {"signal": ("xarr.xs8.xcmp.xm1.",), "tail": ("xarr.xs8.xcmp.xm13.",), "taps": ("xarr.xlad.",)}
    out = waveform.group_noise(devices, groups)
    assert (out["signal"][0], out["tail"][0], out["taps"][0], out["other"][0]) == (1.0, 2.0, 8.0, 4.0)
    with pytest.raises(MeasureError):
        waveform.group_noise(devices, groups | {"both": ("xarr.xs8.",)})
    with pytest.raises(MeasureError, match="xarr.xs8.xcmp.xm2."):
        waveform.group_noise(devices, groups | {"reference": ("xarr.xs8.xcmp.xm2.",)})


# ---- the bench's phase points ----

def synthetic_decision(form="schematic", vdd=1.8, sign=1):
    """A made-up decision of slice 8 of the made-up slice: clock edge at 0.6 ns, drain nodes peak at
    0.65 ns then fall at 4 V/ns, outputs hold at vdd until the drains are 0.8 V below them (the
    latch NMOS thresholds 0.7 and 0.9 V) and then fall at 3 V/ns, op - on grows with tau = 70 ps."""
    import noise as bench
    import slice_devices
    cell = slice_devices.find((CASES / f"slice_{form}.spice").read_text())
    t = np.arange(0, 2e-9, 1e-12)
    ck = np.clip((t - 0.55e-9) / 0.1e-9, 0, 1) * vdd
    drain = np.where(t < 0.65e-9, vdd + 0.1 * np.clip((t - 0.55e-9) / 0.1e-9, 0, 1),
                     vdd + 0.1 - 4e9 * (t - 0.65e-9))
    drain = np.maximum(drain, 0.05)
    turn_on = 0.65e-9 + (0.1 + 0.8) / 4e9           # out - drain = 0.8 V at 0.875 ns
    out = np.where(t < turn_on, vdd, vdd - 3e9 * (t - turn_on))
    out = np.maximum(out, vdd / 2)
    diff = sign * 1e-4 * np.exp((t - 0.875e-9) / 70e-12)
    diff = np.clip(diff, -vdd, vdd)
    latch_n, latch_p = bench.thresholds(cell, 8, "latch_nmos"), bench.thresholds(cell, 8, "latch_pmos")
    data = {"time": t, "v(xarr.ck)": ck,
            f"v({bench.node(cell, 8, 'dp')})": drain + diff / 200, f"v({bench.node(cell, 8, 'dn')})": drain - diff / 200,
            f"v({bench.node(cell, 8, 'op')})": out + diff / 2, f"v({bench.node(cell, 8, 'on')})": out - diff / 2,
            latch_n[0]: np.full(t.size, 0.7), latch_n[1]: np.full(t.size, 0.9),
            latch_p[0]: np.full(t.size, -0.5), latch_p[1]: np.full(t.size, -0.5)}
    return bench, cell, data


class Corner:
    vdd, vcm, vfs = 1.8, 1.2, 0.4


@pytest.mark.parametrize("form", ["schematic", "extracted"])
def test_phase_points_of_a_made_up_decision(form):
    for sign in (1, -1):
        bench, cell, plus = synthetic_decision(form, sign=sign)
        _, _, minus = synthetic_decision(form, sign=-sign)
        p = bench.phases(Corner, cell, plus, minus, 8)
        assert p["edge"] == pytest.approx(0.6e-9, abs=2e-12)
        assert p["start"] == pytest.approx(0.65e-9, abs=2e-12)
        assert p["freeze"] == pytest.approx(0.65e-9 + 0.15 / 4e9, abs=2e-12)
        assert p["slope"] == pytest.approx(4e9, rel=1e-3)
        assert p["end1"] == pytest.approx(0.875e-9, abs=2e-12)
        assert p["end2"] == pytest.approx(0.875e-9 + 0.5 / 3e9, abs=2e-12)
        assert p["tau"] == pytest.approx(70e-12, rel=1e-3)
        assert p["hold1"]["drain"] == pytest.approx(1.9 - 0.15, abs=1e-3)


def test_regeneration_fit_takes_out_a_common_kick():
    # The same 34 mV on op - on in both decisions from the clock edge on: one decision alone
    # would be fitted from the edge
    bench, cell, plus = synthetic_decision("extracted", sign=1)
    _, _, minus = synthetic_decision("extracted", sign=-1)
    t, op = plus["time"], f"v({bench.node(cell, 8, 'op')})"
    kick = 0.034 * (t > 0.6e-9)
    plus[op], minus[op] = plus[op] + kick, minus[op] + kick
    alone = waveform.growth(t, plus[op] - plus[f"v({bench.node(cell, 8, 'on')})"], 0.028, 0.225)
    assert alone[0] > 1.5 * 70e-12
    assert bench.phases(Corner, cell, plus, minus, 8)["tau"] == pytest.approx(70e-12, rel=1e-3)


def test_phase_points_fail_without_regeneration():
    bench, cell, plus = synthetic_decision("extracted")
    _, _, minus = synthetic_decision("extracted", sign=-1)
    for data in (plus, minus):
        data[f"v({bench.node(cell, 8, 'op')})"] = data[f"v({bench.node(cell, 8, 'on')})"].copy()
    with pytest.raises(MeasureError):
        bench.phases(Corner, cell, plus, minus, 8)


def test_slice_offsets():
    import noise as bench
    assert bench.offsets(15, 0.176) == ["alter vosp15 dc = 0.088", "alter vosn15 dc = -0.088"]
    assert bench.offsets(1, -0.174) == ["alter vosp1 dc = -0.087", "alter vosn1 dc = 0.087"]


def test_frozen_deck_keeps_the_bus_common_mode_of_its_calibrate_run(monkeypatch):
    import calibrate
    import noise as bench
    import rig
    import slice_devices
    monkeypatch.setattr(calibrate, "bus_wires", lambda: [])
    env = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_VCM": "1.2", "SIGNOFF_VFS": "0.4",
           "SIGNOFF_TEMP": "27", "SIGNOFF_DIR": "/tmp", "SIGNOFF_HEADER": "/tmp/h.spice", "SIGNOFF_NETLIST": "/tmp/n.spice"}
    c = rig.Corner(env)
    cell = slice_devices.find((CASES / "slice_extracted.spice").read_text())
    assert "vbp busp_s 0 dc {vcm} ac 1" in bench.frozen_body(c, cell)
    c.move_common_mode(0.05)
    body = bench.frozen_body(c, cell)
    assert "vbp busp_s 0 dc {vcm+0.05} ac 1" in body and "vbn busn_s 0 dc {vcm+0.05}" in body

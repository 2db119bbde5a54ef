import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import calibrate  # noqa: E402
import convert  # noqa: E402
import rig  # noqa: E402
from measure import DN, DP  # noqa: E402
from model import search  # noqa: E402

ENV = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_VCM": "1.2", "SIGNOFF_VFS": "0.4", "SIGNOFF_TEMP": "27",
       "SIGNOFF_SEED": "", "SIGNOFF_DIR": "/tmp", "SIGNOFF_HEADER": "/tmp/h.spice", "SIGNOFF_NETLIST": "/tmp/n.spice"}


def test_corner_reads_signoff_environment():
    c = rig.Corner(ENV)
    assert (c.name, c.vdd, c.vcm, c.vfs, c.temp) == ("tt", 1.8, 1.2, 0.4, 27.0)


def test_corner_missing_or_garbled_fails():
    with pytest.raises(SystemExit):
        rig.Corner({k: v for k, v in ENV.items() if k != "SIGNOFF_VFS"})
    with pytest.raises(SystemExit):
        rig.Corner(ENV | {"SIGNOFF_VDD": "1.8V"})
    with pytest.raises(SystemExit):
        rig.Corner({k: v for k, v in ENV.items() if k != "SIGNOFF_TEMP"})


def test_stimulus_known_values():
    c = rig.Corner(ENV)
    x, lines = convert.stimulus(c)
    assert x(0) == pytest.approx(-0.2)
    assert x(64e-9) == pytest.approx(0.0)                       # half way up the ramp
    assert x(127e-9) == pytest.approx(-0.2 + 0.4 * 127 / 128)
    t_sine = rig.FIRST_EDGE + 33 * rig.PERIOD                  # one settling cycle after the ramp
    f = 15 / (64 * rig.PERIOD)
    assert x(t_sine) == pytest.approx(0.0, abs=1e-12)
    assert x(rig.FIRST_EDGE + 32 * rig.PERIOD) == 0.0           # the settling cycle: back at zero
    assert x(t_sine + 1 / (4 * f)) == pytest.approx(0.18)       # 0.9 of the 0.2 V peak, rising first
    assert f == pytest.approx(58.59375e6)
    # the sources: a ramp in series with a sine on each side, opposite signs
    assert any(l.startswith("vrp ") and "pwl(0 -0.1 " in l for l in lines)
    assert any(l.startswith("vsn ") and "sin({vcm} -0.09 " in l for l in lines)


class FakeSim:
    def __init__(self):
        self.lines = []

    def run(self, *lines):
        self.lines += lines
        return ""


def test_set_codes_active_low_levels():
    array = rig.Array.__new__(rig.Array)
    array.c, array.sim = rig.Corner(ENV), FakeSim()
    array.set_codes([DP] * 14 + [DN], [5] + [0] * 13 + [16])
    assert "alter vtpb1_0 dc = 0" in array.sim.lines            # bit 0 of +5: on, 0 V
    assert "alter vtpb1_1 dc = 1.8" in array.sim.lines          # bit 1 of +5: off, at vdd
    assert "alter vtpb1_2 dc = 0" in array.sim.lines
    assert "alter vtnb1_0 dc = 1.8" in array.sim.lines          # the other bank all off
    assert "alter vtnb15_4 dc = 0" in array.sim.lines           # -16: bit 4 of the dn bank
    assert "alter vtpb15_4 dc = 1.8" in array.sim.lines
    with pytest.raises(ValueError):
        array.set_codes([DP] * 15, [32] + [0] * 14)
    with pytest.raises(ValueError):
        array.set_codes([0] * 15, [0] * 15)


def test_fine_range_halves_the_ladder_and_pulls_fineb_low():
    normal, fine = rig.Corner(ENV), rig.Corner(ENV)
    fine.use_fine_range()
    assert fine.vfs == pytest.approx(0.2) and normal.vfs == pytest.approx(0.4)
    assert "vrt_src vrt_s vrt_e dc {vfs/4}" in rig.supplies(normal)
    assert "vrb_src vrb_s vrb_e dc {-vfs/8}" in rig.supplies(fine)
    assert "vfineb fineb_s 0 dc {vdd}" in rig.supplies(normal)
    assert "vfineb fineb_s 0 dc 0" in rig.supplies(fine)


def test_stimulus_after_the_search():
    c = rig.Corner(ENV)
    delay = convert.CONVERT_FROM * rig.PERIOD
    x, lines = convert.stimulus(c, delay)
    assert x(delay / 2) == pytest.approx(-0.2)                 # held at the ramp's start during the search
    assert x(delay + 64e-9) == pytest.approx(0.0)
    assert x(delay + 32e-9) == pytest.approx(-0.1)
    t_sine = delay + rig.FIRST_EDGE + 33 * rig.PERIOD
    assert x(t_sine + 1 / (4 * 58.59375e6)) == pytest.approx(0.18)
    assert any(l.startswith("vrp ") and f"pwl(0 -0.1 {delay:.6g} -0.1 " in l for l in lines)
    assert any(l.startswith("vrn ") and f"pwl(0 0.1 {delay:.6g} 0.1 " in l for l in lines)


def test_conversion_waits_for_the_search_at_log2n_0():
    assert convert.SEARCH_CYCLES == search.cycles(0)
    assert convert.CONVERT_FROM == convert.START_CYCLE + 1 + search.cycles(0) + 2


def test_logic_outputs_follow_the_bridge_order():
    nodes = convert.logic_outputs()
    assert len(nodes) == 18 + 150
    assert nodes[:3] == ["cal", "fineb", "out_of_range15"] and nodes[17] == "done"
    assert nodes[18:20] == ["tpb15_4", "tpb15_3"]               # tpb[74] first
    assert nodes[18 + 74] == "tpb1_0" and nodes[18 + 75] == "tnb15_4" and nodes[-1] == "tnb1_0"


def pin_text(codes, vdd=1.8):
    lines = []
    for k, code in enumerate(codes, start=1):
        for bank, mag in (("tp", max(code, 0)), ("tn", max(-code, 0))):
            for b in rig.BITS:
                lines.append(f"{bank}b{k}_{b}_start = {0.01 if (mag >> b) & 1 else vdd - 0.01}")
    return "\n".join(lines) + "\n"


def test_read_codes_known_answer():
    codes = [5, -16, 0, 31, -1] + [3] * 10
    side, mag = convert.read_codes(pin_text(codes), 1.8, "start")
    assert list(mag[:5]) == [5, 16, 0, 31, 1]
    assert list(side[:5]) == [DP, DN, DP, DP, DN]
    assert list(side * mag) == codes


def test_read_codes_refuses_both_banks_or_a_missing_pin():
    text = pin_text([2] * 15).replace("tnb7_0_start = 1.79", "tnb7_0_start = 0.01")
    with pytest.raises(convert.measure.MeasureError):
        convert.read_codes(text, 1.8, "start")
    with pytest.raises(convert.measure.MeasureError):
        convert.read_codes(pin_text([2] * 15).replace("tpb9_3_start", "tpb9_3_begin"), 1.8, "start")


def test_the_ladder_ends_follow_cmo():
    # the reference driver: ideal controlled sources on cmo, the quarter full scale in series, 1 ohm
    lines = rig.supplies(rig.Corner(ENV))
    assert "ert vrt_e 0 cmo 0 1" in lines and "erb vrb_e 0 cmo 0 1" in lines
    assert "rrt vrt_s vrt 1" in lines and "rrb vrb_s vrb 1" in lines
    assert not any("{vcm" in line for line in lines)     # no ladder end tied to the corner's vcm


def test_calibrate_options():
    assert calibrate.parse_options([]) == (False, 0.0)
    assert calibrate.parse_options(["--fine"]) == (True, 0.0)
    assert calibrate.parse_options(["--cm-offset", "-0.05"]) == (False, -0.05)
    assert calibrate.parse_options(["--cm-offset", "+0.05", "--fine"]) == (True, 0.05)
    for wrong in (["--coarse"], ["--cm-offset"], ["--cm-offset", "50mV"], ["--cm-offset", "0.5"],
                  ["--cm-offset", "0"], ["--fine", "--fine"], ["--cm-offset", "0.05", "--cm-offset", "0.05"]):
        with pytest.raises(ValueError):
            calibrate.parse_options(wrong)


def bus_lines(c):
    return [line for line in calibrate.body(c) if line.startswith(("vbp ", "vbn ", "xarr "))]


def test_calibrate_moves_the_bus_common_mode_alone(monkeypatch):
    monkeypatch.setattr(calibrate, "bus_wires", lambda: [])
    c = rig.Corner(ENV)
    assert bus_lines(c)[:2] == ["vbp busp_s 0 dc {vcm}", "vbn busn_s 0 dc {vcm}"]
    c.move_common_mode(-0.05)
    lines = bus_lines(c)
    assert lines[:2] == ["vbp busp_s 0 dc {vcm-0.05}", "vbn busn_s 0 dc {vcm-0.05}"]
    assert " vrt vrb cmo clk cal fineb " in lines[2] and lines[2].endswith(" avdd avss humslice_array")
    assert calibrate.bus_cm(0.05) == "{vcm+0.05}"
    # the ladder is not moved by the offset: it follows cmo
    assert "vrt_src vrt_s vrt_e dc {vfs/4}" in calibrate.body(c)


# ---- loads and drives of the array's pins ----

ROUTE = "31.2f"
DECKS = ["slices3.inc", "trimcurve.sp", "trimpulse.sp"]


def test_every_q_carries_one_route_and_a_d_pin():
    lines = rig.q_loads()
    for k in range(1, rig.N + 1):
        routes = [line.split() for line in lines if line.split()[1] == f"q{k}" and line.startswith("cwq")]
        assert [words[3] for words in routes] == [ROUTE]
        assert any(line.startswith(f"xlq{k}n qb{k} q{k} ") for line in lines)


@pytest.mark.parametrize("deck", DECKS)
def test_decks_load_each_observed_q_with_the_same_route(deck):
    text = (rig.ROOT / "benches" / deck).read_text().splitlines()
    observed = {line.split()[2] for line in text if line.startswith("xlq")}
    routes = {line.split()[1]: line.split()[3] for line in text if line.startswith("cwq") and not line.startswith("cwqb")}
    assert observed and all(routes.get(q) == ROUTE for q in observed)


@pytest.mark.parametrize("deck", DECKS)
def test_decks_drive_cal_and_fineb_through_the_logic_cells(deck):
    text = (rig.ROOT / "benches" / deck).read_text()
    assert ".include logic_output.inc" in text
    assert "xcal_out cal_s cal vdd 0 logic_buf_16" in text and "xfineb_out fineb_s fineb vdd 0 logic_buf_4" in text
    assert "rcal " not in text and "rfineb " not in text


def test_command_benches_drive_cal_and_fineb_through_the_logic_cells():
    for control in (True, False):
        lines = rig.supplies(rig.Corner(ENV), control_sources=control)
        assert "xcal_out cal_s cal lvdd avss logic_buf_16" in lines
        assert "xfineb_out fineb_s fineb lvdd avss logic_buf_4" in lines
        assert not any(line.startswith(("rcal", "rfineb")) for line in lines)


def test_logic_cells_have_the_routed_cells_widths():
    """buf_16: six input and sixteen output fingers, buf_4: one and four, at 0.65 um nfet and 1 um pfet."""
    cells = {}
    for line in (rig.ROOT / "benches" / "logic_output.inc").read_text().splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            name = words[1]
        elif words and words[0].startswith("XM"):
            size = dict(w.split("=") for w in words[6:])
            cells.setdefault(name, []).append((words[5], float(size["W"]), int(size["nf"])))
    assert sorted(cells["logic_buf_16"]) == sorted([("sky130_fd_pr__nfet_01v8", 3.9, 6), ("sky130_fd_pr__pfet_01v8_hvt", 6.0, 6),
                                                    ("sky130_fd_pr__nfet_01v8", 10.4, 16), ("sky130_fd_pr__pfet_01v8_hvt", 16.0, 16)])
    assert sorted(cells["logic_buf_4"]) == sorted([("sky130_fd_pr__nfet_01v8", 0.65, 1), ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 1),
                                                   ("sky130_fd_pr__nfet_01v8", 2.6, 4), ("sky130_fd_pr__pfet_01v8_hvt", 4.0, 4)])

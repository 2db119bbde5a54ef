import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import noise as bench  # noqa: E402
import slice_devices  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCHEMATIC = (CASES / "slice_schematic.spice").read_text()
EXTRACTED = (CASES / "slice_extracted.spice").read_text()


def signature(found):
    """Each group as a set of (kind, gate, channel) with nets by role, so that fingers, device names
    and net names drop out."""
    roles = {net: role for role, net in found.nets.items()}

    def role(net):
        return roles.get(net, net if net in slice_devices.PORTS else "inner")

    return {group: {(d.kind, role(d.gate), tuple(sorted(map(role, d.channel())))) for d in devices}
            for group, devices in found.groups.items()}


def paths(found):
    return {group: [d.path for d in devices] for group, devices in found.groups.items()}


def without(text, *names):
    drop = re.compile(rf"(?im)^({'|'.join(names)}) .*\n(\+.*\n)*")
    return drop.sub("", text)


# ---- the two forms ----

def test_schematic_form():
    found = slice_devices.find(SCHEMATIC)
    assert found.nets == {"gp": "gp", "gn": "gn", "tail": "xcmp.mid", "dp": "dp", "dn": "dn", "op": "op", "on": "on",
                          "cali": "cal", "calb": "xsel.calb"}
    assert paths(found) == {"signal_pair": ["xcmp.xa", "xcmp.xc"], "reference_pair": ["xcmp.xb", "xcmp.xd"],
                            "tail": ["xcmp.xt0", "xcmp.xt1"],
                            "insel": ["xsel.xi1", "xsel.xi2"] + [f"xsel.xs{n}" for n in range(1, 9)],
                            "latch_nmos": ["xcmp.xl1", "xcmp.xl2"], "latch_pmos": ["xcmp.xl3", "xcmp.xl4"]}


def test_extracted_form():
    found = slice_devices.find(EXTRACTED)
    assert found.nets == {"gp": "gp", "gn": "gn", "tail": "a_30_8#", "dp": "dp", "dn": "dn", "op": "a_50_2#", "on": "a_50_6#",
                          "cali": "cal", "calb": "a_10_4#"}
    assert paths(found) == {"signal_pair": ["x14", "x15", "x18", "x19"], "reference_pair": ["x16", "x17", "x20", "x21"],
                            "tail": ["x12", "x13"], "insel": sorted(f"x{n}" for n in range(12)),
                            "latch_nmos": ["x25", "x26"], "latch_pmos": ["x27", "x28"]}


def test_both_forms_give_the_same_groups():
    schematic, extracted = signature(slice_devices.find(SCHEMATIC)), signature(slice_devices.find(EXTRACTED))
    assert schematic == extracted
    assert schematic["signal_pair"] == {("n", "gp", ("dp", "tail")), ("n", "gn", ("dn", "tail"))}


def test_project_slice_keeps_the_schematic_groups():
    config = tomllib.loads((ROOT / "signoff" / "humslice.toml").read_text())
    files = next(cell["schematic"] for cell in config["cell"] if cell["name"] == "slice")
    found = slice_devices.find("".join((ROOT / f).read_text() for f in files))
    assert found.nets["tail"] == "xcmp.tail"
    groups = paths(found)
    assert groups["signal_pair"] == ["xcmp.xm1", "xcmp.xm3"]
    assert groups["reference_pair"] == ["xcmp.xm2", "xcmp.xm4"]
    assert groups["tail"] == ["xcmp.xm0", "xcmp.xm13"]
    assert groups["latch_nmos"] == ["xcmp.xm5", "xcmp.xm7"]
    assert groups["latch_pmos"] == ["xcmp.xm6", "xcmp.xm8"]
    # four switches of two devices, calb's inverter and the cal pin's two-inverter buffer
    assert all(p.startswith("xsel.") for p in groups["insel"]) and len(groups["insel"]) == 14
    assert (found.nets["cali"], found.nets["calb"]) == ("xsel.cali", "xsel.calb")


# ---- ngspice names ----

def test_probe_names_in_both_forms():
    schematic, extracted = slice_devices.find(SCHEMATIC), slice_devices.find(EXTRACTED)
    assert bench.thresholds(schematic, 8, "latch_nmos") == [
        "@m.xarr.xs8.xcmp.xl1.msky130_fd_pr__nfet_01v8[vth]", "@m.xarr.xs8.xcmp.xl2.msky130_fd_pr__nfet_01v8[vth]"]
    assert bench.thresholds(extracted, 15, "latch_pmos") == [
        "@m.xarr.xs15.x27.msky130_fd_pr__pfet_01v8[vth]", "@m.xarr.xs15.x28.msky130_fd_pr__pfet_01v8[vth]"]
    assert bench.node(extracted, 15, "op") == "xarr.xs15.a_50_2#"
    assert bench.node(schematic, 8, "dn") == "xarr.xs8.dn"
    marks = bench.groups(extracted, 8)
    assert marks["tail"] == ("m.xarr.xs8.x12.msky130_fd_pr__pfet_01v8", "m.xarr.xs8.x13.msky130_fd_pr__nfet_01v8")
    assert marks["taps"] == ("xarr.xlad.",)


# ---- refused netlists ----

@pytest.mark.parametrize("names, message", [
    (("xa", "xc"), "signal pair on gp"),
    (("xb",), "reference pair on rn"),
    (("xl3", "xl4"), "latch PMOS"),
    (("xl1",), "latch NMOS on dp"),
    (("xt0",), "tail switch"),
    (("xs1", "xs2"), "gp, the net that inp is switched to"),
])
def test_missing_group_is_refused_by_name(names, message):
    with pytest.raises(MeasureError, match=re.escape(message)):
        slice_devices.find(without(SCHEMATIC, *names))


def test_missing_finger_group_in_the_extracted_form():
    with pytest.raises(MeasureError, match="reference pair on rp"):
        slice_devices.find(without(EXTRACTED, "X20", "X21"))


def test_pairs_without_a_common_source_are_refused():
    text = EXTRACTED.replace("X21 dn rp a_30_8#", "X21 dn rp a_31_8#").replace("X20 a_30_8# rp", "X20 a_31_8# rp")
    with pytest.raises(MeasureError, match="tail, the common source"):
        slice_devices.find(text)


def test_swapped_switch_gates_are_refused():
    text = SCHEMATIC.replace("XS5 gp cal rp", "XS5 gp calb rp").replace("XS6 rp calb gp", "XS6 rp cal gp")
    with pytest.raises(MeasureError, match="switches on cp"):
        slice_devices.find(text)


def test_latch_that_is_not_cross_coupled_is_refused():
    with pytest.raises(MeasureError, match="cross-coupled"):
        slice_devices.find(EXTRACTED.replace("X26 a_50_2# a_50_6# dn", "X26 a_50_9# a_50_6# dn"))


@pytest.mark.parametrize("text, message", [
    ("", "no subcircuit slice"),
    (SCHEMATIC.replace(".subckt slice inp inn", ".subckt slice in inn"), "no port inp"),
    (SCHEMATIC.replace(".ends slice", ""), "has no .ends"),
    (EXTRACTED.replace("X0 inp", "M0 inp"), "bare M element"),
    (EXTRACTED.replace("X12 vdd clk a_30_8# vdd", "X12 vdd clk a_30_8#"), "not drain, gate, source and body"),
    (SCHEMATIC.replace("xtn dn tnb0 vss trim", "xtn dn vss trim"), "gives 2 nodes to trim of 3 ports"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(MeasureError, match=re.escape(message)):
        slice_devices.find(text)


def test_statements_join_continuations_and_drop_comments():
    text = "* title\nXA d g s b sky130_fd_pr__nfet_01v8 L = 0.4 $ note\n+ W=3\n* between\n+ nf=2 ; more\n"
    assert slice_devices.statements(text) == ["xa d g s b sky130_fd_pr__nfet_01v8 l=0.4 w=3 nf=2"]


def test_included_slice_is_read(tmp_path):
    found = slice_devices.find(slice_devices.read(CASES / "cells_include.spice"))
    assert signature(found) == signature(slice_devices.find(EXTRACTED))
    (tmp_path / "cells.spice").write_text(".include missing.spice\n")
    with pytest.raises(MeasureError, match="missing.spice"):
        slice_devices.read(tmp_path / "cells.spice")

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import couplings  # noqa: E402
import merge_fingers  # noqa: E402
from netlist import NetlistError, parse  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "fingers.spice").read_text()


def devices(text):
    return {item[1]: item for item in parse(text) if item[0] == "mos"}


def test_two_equal_fingers_merge_with_their_junctions():
    merged = devices(merge_fingers.merge(CASE))
    x0 = merged["X0"]
    assert x0[2] == ["d", "a", "s", "vss"]
    assert x0[4]["w"] == pytest.approx(2.0)
    assert x0[4]["nf"] == 2
    # X1 is drawn the other way round: its as belongs to d, its ad to s
    assert x0[4]["ad"] == pytest.approx(0.29 + 0.2)
    assert x0[4]["as"] == pytest.approx(0.15 + 0.1)
    assert x0[4]["pd"] == pytest.approx(2.58 + 2.0)
    assert x0[4]["ps"] == pytest.approx(1.2 + 1.0)
    assert "X1" not in merged


def test_unequal_fingers_stay_apart():
    merged = devices(merge_fingers.merge(CASE))
    assert sorted(merged) == ["X0", "X2", "X3"]
    assert merged["X2"][4]["w"] == pytest.approx(0.42)
    assert merged["X3"][2][1] == "b"


def test_capacitors_are_kept_exactly():
    before = [item for item in parse(CASE) if item[0] == "cap"]
    after = [item for item in parse(merge_fingers.merge(CASE)) if item[0] == "cap"]
    assert [item[-1] for item in after] == [item[-1] for item in before]
    assert sum(item[3] for item in after) == pytest.approx(4.625e-15)


def test_a_garbled_line_fails():
    with pytest.raises(NetlistError):
        merge_fingers.merge(CASE.replace("C1 d vss 2.25e-15", "C1 d vss two"))
    with pytest.raises(NetlistError):
        merge_fingers.merge(CASE + "R0 a b 100\n")


def test_a_tie_of_a_feed_through_is_kept_and_other_resistors_fail():
    tie = "Rfloat0 net_n2_17_n12_48_m4 0 1e15\n"
    assert tie.strip() in merge_fingers.merge(CASE + tie)
    with pytest.raises(NetlistError):
        merge_fingers.merge(CASE + "Rfloat0 net_n2_17_n12_48_m4 0 1k\n")
    with pytest.raises(NetlistError):
        merge_fingers.merge(CASE + "Rfloat0 net_n2_17_n12_48_m4 vdd 1e15\n")


def test_merge_command_fails_on_a_missing_file(tmp_path):
    assert merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice")]) == 1


def test_couplings_known_totals_in_both_orders():
    caps = couplings.capacitors(CASE)
    assert couplings.total(caps, "a") == pytest.approx(2.25e-15)
    assert couplings.total(caps, "d") == pytest.approx(2.25e-15)
    # a capacitor written clk-a or a-clk counts the same
    assert couplings.coupling(caps, "clk", "a") == pytest.approx(0.75e-15)
    assert couplings.coupling(caps, "a", "clk") == pytest.approx(0.75e-15)
    assert couplings.coupling(caps, "clk", "b") == pytest.approx(0.125e-15)


def test_couplings_refuse_a_net_without_capacitance():
    with pytest.raises(NetlistError):
        couplings.total(couplings.capacitors(CASE), "dp")


DRAINS = (ROOT / "tests" / "cases" / "drains.spice").read_text()


def test_fixed_wiring_leaves_out_the_moving_nets():
    caps = couplings.capacitors(DRAINS)
    # vss written before and after dp counts alike; dn and the tail move with dp
    assert couplings.fixed(caps, "dp") == pytest.approx(3e-15)
    assert couplings.total(caps, "dp") == pytest.approx(3.75e-15)
    assert couplings.fixed(caps, "dn") == pytest.approx(4.25e-15)
    # the clock holds still while the latch decides
    assert couplings.fixed(caps, "op") == pytest.approx(0.75e-15)
    assert couplings.fixed(caps, "on") == pytest.approx(0.5e-15)


def test_report_names_each_node_and_pair():
    rows = dict(line.split(" = ") for line in couplings.report(DRAINS))
    assert float(rows["dp_fixed_ff"]) == pytest.approx(3.0)
    assert float(rows["dn_fixed_ff"]) == pytest.approx(4.25)
    assert float(rows["dp_dn_ff"]) == pytest.approx(0.5)
    assert float(rows["op_on_ff"]) == pytest.approx(1.0)
    # the clock's coupling written either way round
    assert float(rows["clk_gp_ff"]) == pytest.approx(0.5)
    assert float(rows["clk_rp_ff"]) == pytest.approx(1.0)
    assert float(rows["clk_rn_ff"]) == pytest.approx(0.0)
    # drains and the switch gates' line
    assert float(rows["clk_dn_ff"]) == pytest.approx(0.25)
    assert float(rows["clk_dp_ff"]) == pytest.approx(0.0)
    assert float(rows["xsel_cali_gn_ff"]) == pytest.approx(0.125)
    assert float(rows["xsel_cali_gp_ff"]) == pytest.approx(0.0)


def test_fixed_wiring_refuses_a_missing_node():
    with pytest.raises(NetlistError):
        couplings.fixed(couplings.capacitors(DRAINS), "xq")

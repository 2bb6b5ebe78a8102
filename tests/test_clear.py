import numpy as np
import pytest

from whetsync.char import measure, spice
from whetsync.study import clear
from whetsync.study.bench import StudyError

NETLIST = """* cell
.subckt whs_sync2_1 CLK D VGND VNB VPB VPWR Q
X32 VGND m1 m1_b VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.1113 ps=0.95 w=0.42 l=0.15
X4 fm1p m1_b VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.0567 pd=0.69 as=0.0693 ps=0.75 w=0.42 l=0.15
Cw1 m1 VGND 1e-16
.ends
"""
CORNER = spice.Corner("tt_25", "tt", 1.8, 25.0)


def test_a_series_placement_moves_the_source_and_adds_its_devices():
    text = clear.edited(NETLIST, clear.BY_NAME["master_nand"])
    assert "X32 nm1 m1 m1_b VNB sky130_fd_pr__nfet_01v8 ad=0.0693" in text
    assert "XC1 nm1 VPWR VGND VNB" in text and "XC2 m1_b VPWR VPWR VPB" in text
    assert text.index("XC2") < text.index(".ends")


def test_the_rail_end_moves_whichever_end_it_is():
    text = clear.edited(NETLIST, clear.BY_NAME["master_nor"])
    assert "X4 fm1p m1_b pm1 VPB" in text


def test_a_device_with_no_end_or_both_ends_on_a_rail_stops_the_edit():
    both = NETLIST.replace("X32 VGND m1 m1_b", "X32 VGND m1 VGND")
    placement = clear.Placement("rails", "master", "", (("VGND m1 VGND", "nm1"),))
    with pytest.raises(StudyError, match="2 ends on a rail"):
        clear.edited(both, placement)


def test_a_placement_beside_the_loop_moves_nothing():
    text = clear.edited(NETLIST, clear.BY_NAME["slave_beside"])
    assert "X32 VGND m1 m1_b" in text and "XC1 q1 VGND VGND VNB" in text


def test_a_device_not_in_the_netlist_stops_the_edit():
    with pytest.raises(StudyError, match="0 devices 'fs1n q1 VGND'"):
        clear.edited(NETLIST, clear.BY_NAME["slave_nand"])


def test_a_netlist_without_one_ends_line_stops_the_edit():
    with pytest.raises(StudyError, match=".ends"):
        clear.edited(NETLIST.replace(".ends", ""), clear.BY_NAME["none"])


def test_reset_b_is_tied_high_inside_the_cell():
    text = clear.held_high(".subckt whs_sync2r_1 CLK D RESET_B VGND VNB VPB VPWR Q\nX1 rst RESET_B VGND VNB n\n.ends\n", "whs_sync2r_1")
    assert ".subckt whs_sync2r_1 CLK D VGND VNB VPB VPWR Q" in text and "X1 rst VPWR VGND" in text


def test_a_netlist_without_the_reset_port_stops():
    with pytest.raises(StudyError, match="RESET_B"):
        clear.held_high(NETLIST, "whs_sync2r_1")


def levels(q1=0.0, q=0.0, m1=0.0, supply=-1e-9):
    return {"q1": q1, "q": q, "m1": m1, "supply": supply}


def test_nodes_just_inside_ten_percent_are_cleared():
    assert clear.judge_clear(CORNER, True, levels(q1=0.179, q=0.179, m1=0.179)) == []


def test_each_node_just_past_ten_percent_is_named():
    assert clear.judge_clear(CORNER, False, levels(q1=0.181)) == ["q1"]
    assert clear.judge_clear(CORNER, False, levels(q=0.181)) == ["q"]
    assert clear.judge_clear(CORNER, True, levels(m1=0.181)) == ["m1"]


def test_m1_is_judged_only_while_clk_holds_the_master():
    assert clear.judge_clear(CORNER, False, levels(m1=1.8)) == []


def test_a_supply_current_past_the_limit_is_a_fight():
    assert clear.judge_clear(CORNER, False, levels(supply=-0.99e-6)) == []
    assert clear.judge_clear(CORNER, False, levels(supply=-1.01e-6)) == ["supply 1.01 uA"]


def wave(end=clear.CLEAR_END, drop=None):
    time = np.linspace(0, end, 5)
    found = {"time": time, **{vector: np.zeros(5) for vector in clear.VECTORS.values()}}
    if drop:
        del found[drop]
    return found


def test_the_final_levels_are_the_last_points():
    found = wave()
    found["v(q)"][-1] = 0.25
    assert clear.final_levels(found)["q"] == 0.25


def test_a_missing_vector_or_a_short_run_fails():
    with pytest.raises(measure.MeasureError, match=r"v\(xcell.m1\)"):
        clear.final_levels(wave(drop="v(xcell.m1)"))
    with pytest.raises(measure.MeasureError, match="ends at"):
        clear.final_levels(wave(end=5e-9))


def test_the_table_gives_each_change_against_no_clear():
    results = {("none", "tt"): {"master": 50e-12, "slave": 60e-12}}
    for placement in clear.PLACEMENTS[1:]:
        results[placement.name, "tt"] = {"master": 55e-12, "slave": 57e-12}
    rows = clear.table(results, ["tt"], drawn=False)
    assert rows[2] == "| none | - | 50.00 | 60.00 |"
    assert rows[3] == "| master_nand | master | 55.00 (+10.0%) | 57.00 (-5.0%) |"


def test_the_rst_table_says_what_wrote_it_and_holds_every_placement():
    results = {("none", "tt"): {"master": 50e-12, "slave": 60e-12}, ("drawn", "tt"): {"master": 60e-12, "slave": 66e-12}}
    for placement in clear.PLACEMENTS[1:]:
        results[placement.name, "tt"] = {"master": 55e-12, "slave": 57e-12}
    lines = clear.rst_table(results, ["tt"], True, "python -m whetsync.study.clear loops")
    assert lines[0] == ".. Written by python -m whetsync.study.clear loops. Do not edit."
    assert "   * - drawn" in lines and "     - 66.00 (+10.0%)" in lines
    assert sum(line.startswith("   * - ") for line in lines) == len(clear.PLACEMENTS) + 2

import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from whetsync import block

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block"
CELLS = ["whs_schmittbuf_1", "whs_sync2_1", "whs_sync2r_1"]


def rtl():
    return block.rtl_instances((CASES / "block.v").read_text())


def routed(text=None):
    return block.netlist_instances(text if text is not None else (CASES / "routed.v").read_text())


def routed_text(old, new):
    text = (CASES / "routed.v").read_text()
    assert old in text
    return text.replace(old, new)


# READING THE NETLISTS
def test_the_rtl_gives_every_whs_instance_with_its_nets():
    expected = rtl()
    assert sorted(expected) == ["schmitt_0", "schmitt_1", "schmitt_2", "sync_0", "sync_1", "sync_2"]
    assert expected["sync_1"] == ("whs_sync2_1", {"CLK": "clk", "D": "cleaned[1]", "Q": "out[1]"})
    assert expected["sync_2"] == ("whs_sync2r_1", {"CLK": "clk", "D": "cleaned[2]", "RESET_B": "rst_n",
                                                   "Q": "out[2]"})


def test_the_block_rtl_has_sixteen_schmitt_buffers_and_four_cleared_synchronisers():
    expected = block.rtl_instances((ROOT / "block" / "whetsync_block.v").read_text())
    masters = [master for master, _ in expected.values()]
    assert masters.count("whs_schmittbuf_1") == 16
    assert masters.count("whs_sync2_1") == 12 and masters.count("whs_sync2r_1") == 4
    assert expected["schmitt_07"][1] == {"A": "in[7]", "X": "cleaned[7]"}
    assert [name for name, (master, _) in sorted(expected.items()) if master == "whs_sync2r_1"] == [
        "sync_12", "sync_13", "sync_14", "sync_15"]
    assert expected["sync_13"][1] == {"CLK": "clk", "D": "cleaned[13]", "RESET_B": "rst_n", "Q": "synced[13]"}


def test_the_routed_netlist_gives_escaped_nets_without_their_backslash():
    found = routed()
    assert found["sync_0"] == ("whs_sync2_1", {"CLK": "clknet_0_clk", "D": "cleaned[0]", "Q": "out[0]"})
    assert found["clkbuf_0_clk"][0] == "sky130_fd_sc_hd__clkbuf_8"


def test_an_rtl_with_no_whs_instance_fails():
    with pytest.raises(block.BlockError, match="no whs_ instance"):
        block.rtl_instances("module empty (input a); endmodule\n")


@pytest.mark.parametrize("old, new, says", [
    ("endmodule\n", "", "not one module"),
    (" whs_sync2_1 sync_1 (", " always @(posedge clk) whs_sync2_1 sync_1 (", "is no instance"),
    (".D(\\cleaned[1] ),\n", "\\cleaned[1] ,\n", "by position or unreadable"),
    (".Q(out[1]));", ".Q(out[1]);", "unreadable at ';'"),
    (".Q(out[2]));\nendmodule", ".Q(out[2]))\nendmodule", "does not end with a semicolon"),
    (" whs_schmittbuf_1 schmitt_1 (.A(in[1]),", " whs_schmittbuf_1 schmitt_0 (.A(in[1]),", "declared twice"),
    ("module case_block", "module case_block (x); endmodule\nmodule other", "not one module"),
    (" wire \\cleaned[2] ;\n", " wire \\cleaned[2] \n", "runs into an instance"),
    ("\n    .Q(out[2]));\nendmodule", "\n    .Q(out[2]));\n wire last\nendmodule", "no semicolon"),
])
def test_a_garbled_routed_netlist_fails(old, new, says):
    with pytest.raises(block.BlockError, match=says):
        routed(routed_text(old, new))


def test_a_netlist_with_no_instance_fails():
    with pytest.raises(block.BlockError, match="no instance"):
        routed("module case_block (clk);\n input clk;\nendmodule\n")


# INSTANCE CHECK
def test_the_routed_case_passes_with_its_clock_on_the_tree():
    assert block.instance_problems(rtl(), routed()) == []


def test_a_missing_instance_fails():
    text = routed_text(" whs_sync2_1 sync_1 (.CLK(clknet_0_clk),\n    .D(\\cleaned[1] ),\n    .Q(out[1]));\n", "")
    assert block.instance_problems(rtl(), routed(text)) == ["sync_1: missing; the RTL has a whs_sync2_1"]


def test_an_instance_swapped_for_a_kit_cell_fails():
    text = routed_text(" whs_sync2_1 sync_1 (.CLK(clknet_0_clk),\n    .D(\\cleaned[1] ),\n    .Q(out[1]));",
                       " sky130_fd_sc_hd__dfxtp_1 sync_1 (.CLK(clknet_0_clk),\n    .D(\\cleaned[1] ),\n"
                       "    .Q(out[1]));")
    assert block.instance_problems(rtl(), routed(text)) == [
        "sync_1: a sky130_fd_sc_hd__dfxtp_1; the RTL has a whs_sync2_1"]


def test_a_schmitt_buffer_removed_as_a_plain_buffer_fails():
    text = routed_text(" whs_schmittbuf_1 schmitt_1 (.A(in[1]),\n    .X(\\cleaned[1] ));\n", "")
    text = text.replace(".D(\\cleaned[1] )", ".D(in[1])")
    assert block.instance_problems(rtl(), routed(text)) == [
        "schmitt_1: missing; the RTL has a whs_schmittbuf_1",
        "sync_1/D: on in[1]; the RTL has cleaned[1]",
    ]


def test_an_extra_whs_instance_fails():
    text = routed_text("endmodule", " whs_sync2_1 sync_3 (.CLK(clknet_0_clk),\n    .D(in[0]),\n    .Q());\nendmodule")
    assert block.instance_problems(rtl(), routed(text)) == ["sync_3: a whs_sync2_1 that the RTL does not have"]


def test_a_kit_buffer_in_front_of_a_schmitt_buffer_fails():
    text = routed_text(" whs_schmittbuf_1 schmitt_0 (.A(in[0]),",
                       " sky130_fd_sc_hd__buf_1 input3 (.A(in[0]),\n    .X(net3));\n"
                       " whs_schmittbuf_1 schmitt_0 (.A(net3),")
    assert block.instance_problems(rtl(), routed(text)) == ["schmitt_0/A: on net3; the RTL has in[0]"]


def test_an_unconnected_pin_fails():
    text = routed_text(".Q(out[1]));", ".Q());")
    assert block.instance_problems(rtl(), routed(text)) == ["sync_1/Q: on no net; the RTL has out[1]"]


def test_an_unconnected_clock_pin_fails():
    text = routed_text(" whs_sync2_1 sync_1 (.CLK(clknet_0_clk),", " whs_sync2_1 sync_1 (.CLK(),")
    assert block.instance_problems(rtl(), routed(text)) == ["sync_1/CLK: on no net; the RTL has clk"]


# CLOCK AND RESET BEHIND KIT BUFFERS
def test_a_reset_pin_on_the_port_itself_passes():
    text = routed_text(".RESET_B(net2),", ".RESET_B(rst_n),")
    assert block.instance_problems(rtl(), routed(text)) == []


def test_a_reset_pin_on_another_net_fails():
    text = routed_text(".RESET_B(net2),", ".RESET_B(clknet_0_clk),")
    assert block.instance_problems(rtl(), routed(text)) == [
        "sync_2/RESET_B: on clknet_0_clk, which no chain of kit buffers leads back to rst_n"]


@pytest.mark.parametrize("gate", [
    " sky130_fd_sc_hd__inv_2 place2 (.A(net1),\n    .Y(net2));",
    " sky130_fd_sc_hd__and2_1 place2 (.A(net1),\n    .B(clk),\n    .X(net2));",
    " whs_schmittbuf_1 place2 (.A(net1),\n    .X(net2));",
])
def test_a_reset_through_a_cell_that_is_no_kit_buffer_fails(gate):
    text = routed_text(" sky130_fd_sc_hd__buf_4 place2 (.A(net1),\n    .X(net2));", gate)
    problems = block.instance_problems(rtl(), routed(text))
    assert "sync_2/RESET_B: on net2, which no chain of kit buffers leads back to rst_n" in problems


def test_a_loop_of_buffers_fails():
    text = routed_text("input1 (.A(rst_n),", "input1 (.A(net2),")
    assert block.instance_problems(rtl(), routed(text)) == [
        "sync_2/RESET_B: on net2, which no chain of kit buffers leads back to rst_n"]


def test_an_unconnected_reset_pin_fails():
    text = routed_text(".RESET_B(net2),", ".RESET_B(),")
    assert block.instance_problems(rtl(), routed(text)) == ["sync_2/RESET_B: on no net; the RTL has rst_n"]


def test_a_clock_pin_off_the_tree_fails():
    text = routed_text(" whs_sync2_1 sync_1 (.CLK(clknet_0_clk),", " whs_sync2_1 sync_1 (.CLK(net1),")
    assert block.instance_problems(rtl(), routed(text)) == [
        "sync_1/CLK: on net1, which no chain of kit buffers leads back to clk"]


def test_the_instance_command_writes_its_list_and_passes(tmp_path):
    out = tmp_path / "instances.txt"
    assert block.main(["instances", "--rtl", str(CASES / "block.v"), "--netlist", str(CASES / "routed.v"),
                       "--out", str(out)]) == 0
    assert out.read_text().splitlines()[-1].startswith("PASS all 6 whs_ instances")


def test_the_instance_command_fails_on_a_problem(tmp_path, capsys):
    netlist = tmp_path / "routed.v"
    netlist.write_text(routed_text(".Q(out[1]));", ".Q());"))
    out = tmp_path / "instances.txt"
    assert block.main(["instances", "--rtl", str(CASES / "block.v"), "--netlist", str(netlist),
                       "--out", str(out)]) == 1
    assert out.read_text() == "FAIL sync_1/Q: on no net; the RTL has out[1]\n"
    assert "FAIL sync_1/Q" in capsys.readouterr().out


def test_the_instance_command_fails_on_a_missing_netlist(tmp_path, capsys):
    assert block.main(["instances", "--rtl", str(CASES / "block.v"), "--netlist", str(tmp_path / "none.v"),
                       "--out", str(tmp_path / "instances.txt")]) == 1
    assert "netlist" in capsys.readouterr().err
    assert not (tmp_path / "instances.txt").exists()


# RAILS
def layout(text=None):
    return block.read_layout(text if text is not None else (CASES / "layout.txt").read_text())


def layout_text(old, new):
    text = (CASES / "layout.txt").read_text()
    assert old in text
    return text.replace(old, new)


def test_the_layout_case_has_every_instance_on_its_rails():
    assert block.rail_problems(layout()) == []


def test_a_double_cell_flipped_about_y_is_on_its_rails():
    text = layout_text("sync_0 whs_sync2_1 R0", "sync_0 whs_sync2_1 MY")
    text = text.replace("sync_1 whs_sync2_1 MX", "sync_1 whs_sync2_1 R180")
    assert block.rail_problems(layout(text)) == []


def test_a_double_cell_on_a_row_pair_that_starts_with_vpwr_fails():
    text = layout_text("inst sync_1 whs_sync2_1 MX 4600 8160 12880 13600", "inst sync_1 whs_sync2_1 MX 4600 5440 12880 10880")
    assert block.rail_problems(layout(text)) == [
        "sync_1: its VGND faces VPWR at y = 5.44 um",
        "sync_1: its VPWR faces VGND at y = 8.16 um",
        "sync_1: its VGND faces VPWR at y = 10.88 um",
    ]


def test_a_single_cell_flipped_against_its_row_fails_in_both_rows():
    text = layout_text("schmitt_0 whs_schmittbuf_1 R0", "schmitt_0 whs_schmittbuf_1 MX")
    text = text.replace("schmitt_1 whs_schmittbuf_1 MX", "schmitt_1 whs_schmittbuf_1 R0")
    assert block.rail_problems(layout(text)) == [
        "schmitt_0: its VPWR faces VGND at y = 2.72 um",
        "schmitt_0: its VGND faces VPWR at y = 5.44 um",
        "schmitt_1: its VGND faces VPWR at y = 5.44 um",
        "schmitt_1: its VPWR faces VGND at y = 8.16 um",
    ]


@pytest.mark.parametrize("old, new", [
    ("sync_0 whs_sync2_1 R0 4600 2720 12880 8160", "sync_0 whs_sync2_1 R0 4600 2721 12880 8161"),
    ("sync_0 whs_sync2_1 R0 4600 2720 12880 8160", "sync_0 whs_sync2_1 R0 10121 2720 18401 8160"),
    ("sync_0 whs_sync2_1 R0 4600 2720 12880 8160", "sync_0 whs_sync2_1 R0 1379 2720 9659 8160"),
    ("sync_0 whs_sync2_1 R0 4600 2720 12880 8160", "sync_0 whs_sync2_1 R0 4600 10880 12880 16320"),
])
def test_a_cell_just_off_its_rows_fails(old, new):
    problems = block.rail_problems(layout(layout_text(old, new)))
    assert len(problems) == 1 and problems[0].startswith("sync_0: off the rows")


def test_a_cell_at_the_far_end_of_its_rows_passes():
    text = layout_text("sync_0 whs_sync2_1 R0 4600 2720 12880 8160", "sync_0 whs_sync2_1 R0 10120 2720 18400 8160")
    assert block.rail_problems(layout(text)) == []


def test_a_turned_cell_fails():
    text = layout_text("sync_0 whs_sync2_1 R0", "sync_0 whs_sync2_1 R90")
    assert block.rail_problems(layout(text)) == ["sync_0: turned R90"]


def test_rows_that_meet_with_unlike_rails_fail():
    text = layout_text("row ROW_1 unithd MX", "row ROW_1 unithd R0")
    with pytest.raises(block.BlockError, match="VGND against VPWR"):
        block.rail_problems(layout(text))


@pytest.mark.parametrize("old, new, says", [
    ("dbu 1000\n", "", "no dbu line"),
    ("core 1380 2720 18400 13600", "core 1380 2720 18400", "line 3"),
    ("row ROW_0 unithd R0 1380 2720 18400 5440", "row ROW_0 unithd R0 1380 2720 18400 5440.5", "line 4"),
    ("inst sync_0", "instance sync_0", "line 13"),
    ("slack hold 0.37\n", "", "no hold slack"),
    ("slack setup 6.5", "slack setup", "line 16"),
    ("slack setup 6.5", "slack recovery 6.5", "line 16"),
])
def test_a_garbled_layout_listing_fails(old, new, says):
    with pytest.raises(block.BlockError, match=says):
        layout(layout_text(old, new))


def test_a_layout_listing_with_no_hd_row_fails():
    text = "".join(line + "\n" for line in (CASES / "layout.txt").read_text().splitlines()
                   if " unithd " not in line)
    with pytest.raises(block.BlockError, match="no unithd row"):
        layout(text)


# BLOCK REPORT
def metrics_folder(tmp_path, **changes):
    folder = tmp_path / "logs"
    shutil.copytree(CASES / "logs", folder)
    report = json.loads((folder / "6_report.json").read_text())
    for key, value in changes.items():
        if value is None:
            report.pop(key)
        else:
            report[key] = value
    (folder / "6_report.json").write_text(json.dumps(report))
    return folder


def test_the_report_gives_the_figures_and_the_cell_counts():
    figures = block.read_metrics(CASES / "logs")
    lines, problems = block.block_report(figures, layout(), CELLS + ["whs_sync3_1"])
    assert problems == []
    assert "| die area | 280.00 um2 (20.00 by 14.00 um) |" in lines
    assert "| utilisation of the core | 25.0% |" in lines
    assert "| worst setup slack at tt | 6.500 ns |" in lines
    assert "| worst hold slack at tt | 0.370 ns |" in lines
    assert "| total wire length | 120 um |" in lines
    assert "| nets with an antenna violation, by the flow's check after routing | 0 |" in lines
    assert "| worst RESET_B slew at a whs_sync2r_1 at tt | 0.420 ns (sync_2) |" in lines
    assert "| whs_schmittbuf_1 | 3 |" in lines and "| whs_sync2_1 | 2 |" in lines
    assert "| whs_sync2r_1 | 1 |" in lines and "| whs_sync3_1 | 0 |" in lines
    assert lines[-1] == "Each of the 6 whs_ instances lies on its rows, with VGND and VPWR on rails of the same nets."


def test_the_report_lists_a_misplaced_instance_and_fails():
    text = layout_text("sync_0 whs_sync2_1 R0", "sync_0 whs_sync2_1 R90")
    lines, problems = block.block_report(block.read_metrics(CASES / "logs"), layout(text), CELLS)
    assert problems == ["sync_0: turned R90"]
    assert lines[-1] == "- sync_0: turned R90"


@pytest.mark.parametrize("die, fails", [(280.0 + 0.009, False), (280.0 - 0.009, False),
                                        (280.0 + 0.011, True), (280.0 - 0.011, True)])
def test_a_die_area_of_the_metrics_unlike_the_database_fails(tmp_path, die, fails):
    figures = block.read_metrics(metrics_folder(tmp_path, finish__design__die__area=die))
    _, problems = block.block_report(figures, layout(), CELLS)
    assert bool(problems) == fails
    if fails:
        assert problems[0].startswith("the die is 280.00 um2 in the database")


@pytest.mark.parametrize("check, slack, fails", [
    ("setup", 6.5 + 0.0009, False), ("setup", 6.5 - 0.0009, False),
    ("setup", 6.5 + 0.0011, True), ("setup", 6.5 - 0.0011, True),
    ("hold", 0.37 + 0.0009, False), ("hold", 0.37 - 0.0011, True),
])
def test_a_slack_of_opensta_unlike_the_metrics_fails(check, slack, fails):
    text = layout_text(f"slack {check} {6.5 if check == 'setup' else 0.37}", f"slack {check} {slack}")
    _, problems = block.block_report(block.read_metrics(CASES / "logs"), layout(text), CELLS)
    assert bool(problems) == fails
    if fails:
        assert problems[0].startswith(f"the worst {check} slack is {slack:.4f} ns by OpenSTA")


def test_setup_and_hold_slack_exchanged_fail():
    text = layout_text("slack setup 6.5\nslack hold 0.37", "slack setup 0.37\nslack hold 6.5")
    _, problems = block.block_report(block.read_metrics(CASES / "logs"), layout(text), CELLS)
    assert [line.split()[2] for line in problems] == ["setup", "hold"]


def test_a_core_area_of_the_metrics_unlike_the_database_fails(tmp_path):
    figures = block.read_metrics(metrics_folder(tmp_path, finish__design__core__area=185.1776 * 2))
    _, problems = block.block_report(figures, layout(), CELLS)
    assert problems == ["the core is 185.18 um2 in the database and 370.36 um2 in the flow's metrics"]


@pytest.mark.parametrize("changes, says", [
    ({"finish__timing__hold__ws": None}, "no number under finish__timing__hold__ws"),
    ({"finish__timing__setup__ws": "6.5"}, "no number under finish__timing__setup__ws"),
    ({"finish__timing__setup__ws": True}, "no number under finish__timing__setup__ws"),
])
def test_a_missing_or_garbled_metric_fails(tmp_path, changes, says):
    with pytest.raises(block.BlockError, match=says):
        block.read_metrics(metrics_folder(tmp_path, **changes))


def test_a_metrics_file_that_is_no_json_fails(tmp_path):
    folder = metrics_folder(tmp_path)
    (folder / "5_2_route.json").write_text('{"detailedroute__route__wirelength": 120, ')
    with pytest.raises(block.BlockError, match="not JSON"):
        block.read_metrics(folder)


def test_a_missing_metrics_file_fails(tmp_path):
    folder = metrics_folder(tmp_path)
    (folder / "5_2_route.json").unlink()
    with pytest.raises(block.BlockError, match="5_2_route.json"):
        block.read_metrics(folder)


def test_the_report_command_writes_the_report(tmp_path):
    out = tmp_path / "report.md"
    assert block.main(["report", "--logs", str(CASES / "logs"), "--layout", str(CASES / "layout.txt"),
                       "--lef-dir", str(ROOT / "lef"), "--out", str(out)]) == 0
    assert out.read_text().startswith("## The 16-input block\n")


def test_the_report_command_fails_on_an_empty_layout_listing(tmp_path, capsys):
    empty = tmp_path / "layout.txt"
    empty.write_text("")
    assert block.main(["report", "--logs", str(CASES / "logs"), "--layout", str(empty),
                       "--out", str(tmp_path / "report.md")]) == 1
    assert "no dbu line" in capsys.readouterr().err


# RESET_B SLEWS
def two_cleared(first, second):
    """The layout case with a second whs_sync2r_1 and the two RESET_B slews given."""
    text = layout_text("inst sync_2 whs_sync2r_1",
                       "inst sync_3 whs_sync2r_1 R0 12880 2720 18400 8160\ninst sync_2 whs_sync2r_1")
    return layout(text.replace("slew sync_2 RESET_B 0.42", f"slew sync_2 RESET_B {first}\nslew sync_3 RESET_B {second}"))


def over_limit(name, slew):
    return (f"the RESET_B slew of {name} is {slew:.4f} ns by OpenSTA on the routed block, "
            "above the 1.5 ns of its recovery and removal")


@pytest.mark.parametrize("slew, fails", [(1.499, False), (1.5, False), (1.501, True)])
def test_a_reset_slew_just_past_1_5_ns_fails(slew, fails):
    text = layout_text("slew sync_2 RESET_B 0.42", f"slew sync_2 RESET_B {slew}")
    lines, problems = block.block_report(block.read_metrics(CASES / "logs"), layout(text), CELLS)
    assert problems == ([over_limit("sync_2", slew)] if fails else [])
    assert f"| worst RESET_B slew at a whs_sync2r_1 at tt | {slew:.3f} ns (sync_2) |" in lines


@pytest.mark.parametrize("first, second, worst", [(0.61, 0.43, "0.610 ns (sync_2)"),
                                                  (0.43, 0.61, "0.610 ns (sync_3)")])
def test_the_worst_of_unequal_reset_slews_is_given(first, second, worst):
    lines, problems = block.block_report(block.read_metrics(CASES / "logs"), two_cleared(first, second), CELLS)
    assert problems == []
    assert f"| worst RESET_B slew at a whs_sync2r_1 at tt | {worst} |" in lines


@pytest.mark.parametrize("first, second, worst", [(1.62, 1.51, "1.620 ns (sync_2)"),
                                                  (1.51, 1.62, "1.620 ns (sync_3)")])
def test_every_reset_slew_past_the_limit_is_named(first, second, worst):
    lines, problems = block.block_report(block.read_metrics(CASES / "logs"), two_cleared(first, second), CELLS)
    assert problems == [over_limit("sync_2", first), over_limit("sync_3", second)]
    assert f"| worst RESET_B slew at a whs_sync2r_1 at tt | {worst} |" in lines


@pytest.mark.parametrize("new, says", [
    ("", "no RESET_B slew of sync_2"),
    ("slew sync_2 RESET_B", "line 18"),
    ("slew sync_2 RESET_B 0.42 ns", "line 18"),
    ("slew sync_2 RESET_B 0.42ns", "line 18"),
    ("slew sync_2 RESET_B -0.42", "line 18"),
    ("slew sync_2 RESET_B 0", "line 18"),
    ("slew sync_2 RESET_B nan", "line 18"),
    ("slew sync_2 RESET_B inf", "line 18"),
    ("slew sync_2 D 0.42", "line 18"),
    ("slew sync_2 RESET_B 0.42\nslew sync_2 RESET_B 0.40", "line 19"),
    ("slew sync_2 RESET_B 0.42\nslew sync_0 RESET_B 0.40", "sync_0, which is no listed whs_sync2r_1"),
])
def test_a_missing_or_garbled_reset_slew_fails(new, says):
    with pytest.raises(block.BlockError, match=says):
        layout(layout_text("slew sync_2 RESET_B 0.42", new))


def test_a_layout_listing_with_no_whs_sync2r_1_fails():
    text = layout_text("inst sync_2 whs_sync2r_1 MX 12880 8160 18400 13600\n", "")
    with pytest.raises(block.BlockError, match="no whs_sync2r_1, so no RESET_B slew to judge"):
        layout(text.replace("slew sync_2 RESET_B 0.42\n", ""))


def test_the_report_command_fails_on_a_reset_slew_past_the_limit(tmp_path, capsys):
    listing = tmp_path / "layout.txt"
    listing.write_text(layout_text("slew sync_2 RESET_B 0.42", "slew sync_2 RESET_B 1.501"))
    out = tmp_path / "report.md"
    assert block.main(["report", "--logs", str(CASES / "logs"), "--layout", str(listing),
                       "--lef-dir", str(ROOT / "lef"), "--out", str(out)]) == 1
    assert f"block report: {over_limit('sync_2', 1.501)}" in capsys.readouterr().out
    assert "| worst RESET_B slew at a whs_sync2r_1 at tt | 1.501 ns (sync_2) |" in out.read_text()


# FLOW SCRIPT
def fake_flow(tmp_path, failing=None):
    """A flow folder whose make writes a log for each step and fails at the step named."""
    flow = tmp_path / "flow"
    flow.mkdir()
    numbers = {"synth": 1, "floorplan": 2, "place": 3, "cts": 4, "route": 5, "finish": 6}
    rules = []
    for step, number in numbers.items():
        status = "1" if step == failing else "0"
        rules.append(f"{step}:\n\tmkdir -p $(LOG_DIR) && for i in 1 2 3 4 5; do echo \"{step} line $$i\"; done"
                     f" > $(LOG_DIR)/{number}_1_{step}.log && exit {status}\n")
    (flow / "Makefile").write_text("\n".join(rules))
    return flow


def run_flow(tmp_path, flow, path=None):
    env = dict(os.environ, FLOW_HOME=str(flow) if flow else "")
    if path is not None:
        env["PATH"] = path
    return subprocess.run([str(ROOT / "block" / "flow.sh"), str(tmp_path / "out")], env=env,
                          capture_output=True, text=True)


def test_the_flow_script_times_every_step(tmp_path):
    result = run_flow(tmp_path, fake_flow(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    steps = [line.split()[1] for line in result.stdout.splitlines()]
    assert steps == ["synth", "floorplan", "place", "cts", "route", "finish"]
    assert all(line.endswith(" s") for line in result.stdout.splitlines())


def test_a_failed_step_is_named_with_the_end_of_its_log(tmp_path):
    result = run_flow(tmp_path, fake_flow(tmp_path, failing="cts"))
    assert result.returncode != 0
    lines = result.stdout.splitlines()
    assert lines[3] == f"block: step cts failed; the last lines of {tmp_path}/out/logs/4_1_cts.log:"
    assert lines[4:] == [f"    cts line {i}" for i in range(1, 6)]


def test_a_missing_flow_home_is_named_in_one_line(tmp_path):
    result = run_flow(tmp_path, None)
    assert result.returncode != 0
    assert result.stdout == "block: FLOW_HOME='' is no OpenROAD-flow-scripts flow folder\n"


def test_a_missing_openroad_is_named_in_one_line(tmp_path):
    folders = os.environ["PATH"].split(os.pathsep)
    path = os.pathsep.join(f for f in folders if not (Path(f) / "openroad").exists())
    result = run_flow(tmp_path, fake_flow(tmp_path), path=path)
    assert result.returncode != 0
    assert result.stdout == "block: openroad is not on PATH\n"

import copy
import json

import pytest
from liberty.parser import parse_liberty

from whetsync.views import liberty, verilog
import liberty_cases
from liberty_cases import constraint_group, release_group, width_group

SLEWS = [0.01, 0.04, 0.15, 0.5, 1.5]
LOADS = [0.0005, 0.002, 0.008, 0.03, 0.12]
CORNER = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 25.0}


def grid(base):
    return [[base + i * 0.1 + j * 0.01 for j in range(len(LOADS))] for i in range(len(SLEWS))]


def record(cell="case_buf", sense="positive_unate", corner=CORNER):
    return {
        "cell": cell, "corner": dict(corner), "area_um2": 3.7536,
        "leakage": [{"when": "!A", "nw": 0.02}, {"when": "A", "nw": 0.04}],
        "pins": {"A": {"direction": "input", "rise_capacitance_pf": 0.0038, "fall_capacitance_pf": 0.0036},
                 "X": {"direction": "output", "function": "A" if sense == "positive_unate" else "!A", "max_capacitance_pf": 0.12}},
        "arcs": [{"related_pin": "A", "pin": "X", "timing_sense": sense, "slews_ns": SLEWS, "loads_pf": LOADS,
                  "delay_ns": {"cell_rise": grid(0.1), "cell_fall": grid(0.2)},
                  "transition_ns": {"rise_transition": grid(0.03), "fall_transition": grid(0.04)},
                  "energy_pj": {"rise": grid(0.012), "fall": grid(0.022)}}],
    }


def store(folder, *records):
    for item in records:
        path = folder / item["corner"]["name"] / f"{item['cell']}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(item))


def test_library_names_of_the_corners():
    assert liberty.library_name(CORNER) == "whetsync__tt_025C_1v80"
    assert liberty.library_name({"process": "ss", "temp": 100, "vdd": 1.6}) == "whetsync__ss_100C_1v60"


def test_liberty_holds_the_records_figures(tmp_path):
    store(tmp_path, record())
    out = tmp_path / "whetsync__tt_025C_1v80.lib"
    assert liberty.write(tmp_path, "tt", ["case_buf"], out) == "whetsync__tt_025C_1v80"
    library = parse_liberty(out.read_text())
    cell = library.get_groups("cell")[0]
    assert float(cell["area"]) == pytest.approx(3.7536, rel=1e-6, abs=0)
    assert float(cell["cell_leakage_power"]) == pytest.approx(0.03, rel=1e-6, abs=0)
    pin = cell.get_groups("pin", "A")[0]
    assert float(pin["capacitance"]) == pytest.approx(0.0037, rel=1e-6, abs=0)
    assert float(pin["max_transition"]) == pytest.approx(1.5, rel=1e-6, abs=0)
    timing = cell.get_groups("pin", "X")[0].get_groups("timing")[0]
    values = timing.get_groups("cell_fall")[0].get_array("values")
    assert values[1, 2] == pytest.approx(0.2 + 0.1 + 0.02, rel=1e-6, abs=0)
    power = cell.get_groups("pin", "X")[0].get_groups("internal_power")[0]
    assert power.get_groups("rise_power")[0].get_array("values")[0, 0] == pytest.approx(0.012, rel=1e-6, abs=0)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no characterisation"):
        liberty.write(tmp_path, "tt", ["case_buf"], tmp_path / "out.lib")
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "case_buf.json").write_text('{"cell": "case_buf", ')
    with pytest.raises(liberty.LibertyError):
        liberty.write(tmp_path, "tt", ["case_buf"], tmp_path / "out.lib")


def test_record_of_another_corner_fails(tmp_path):
    item = record(corner={**CORNER, "name": "ss"})
    path = tmp_path / "tt" / "case_buf.json"
    path.parent.mkdir()
    path.write_text(json.dumps(item))
    with pytest.raises(liberty.LibertyError, match="holds case_buf at ss"):
        liberty.write(tmp_path, "tt", ["case_buf"], tmp_path / "out.lib")


def test_short_table_or_missing_leakage_fails(tmp_path):
    short = record()
    short["arcs"][0]["delay_ns"]["cell_rise"] = grid(0.1)[:4]
    store(tmp_path, short)
    with pytest.raises(liberty.LibertyError, match="incomplete"):
        liberty.write(tmp_path, "tt", ["case_buf"], tmp_path / "out.lib")
    empty = record()
    empty["leakage"] = []
    store(tmp_path, empty)
    with pytest.raises(liberty.LibertyError, match="incomplete"):
        liberty.write(tmp_path, "tt", ["case_buf"], tmp_path / "out.lib")


def test_cells_with_other_conditions_or_indexes_fail(tmp_path):
    hotter = record("case_inv", "negative_unate")
    hotter["corner"]["temp"] = 26.0
    store(tmp_path, record(), hotter)
    with pytest.raises(liberty.LibertyError, match="different conditions"):
        liberty.write(tmp_path, "tt", ["case_buf", "case_inv"], tmp_path / "out.lib")
    other = record("case_inv", "negative_unate")
    other["arcs"][0]["loads_pf"] = [load * 2 for load in LOADS]
    store(tmp_path, other)
    with pytest.raises(liberty.LibertyError, match="indexes"):
        liberty.write(tmp_path, "tt", ["case_buf", "case_inv"], tmp_path / "out.lib")


@pytest.mark.parametrize("slews", [SLEWS, SLEWS[::-1]])
def test_max_transition_is_the_largest_slew_in_either_order(tmp_path, slews):
    item = record()
    item["arcs"][0]["slews_ns"] = slews
    store(tmp_path, item)
    out = tmp_path / "out.lib"
    liberty.write(tmp_path, "tt", ["case_buf"], out)
    pin = parse_liberty(out.read_text()).get_groups("cell")[0].get_groups("pin", "A")[0]
    assert float(pin["max_transition"]) == pytest.approx(1.5, rel=1e-6, abs=0)


def test_writer_refuses_a_file_named_for_another_corner(tmp_path):
    store(tmp_path, record())
    out = tmp_path / "whetsync__ss_100C_1v60.lib"
    assert liberty.main(["case_buf", "--corner", "tt", "--char", str(tmp_path), "--out", str(out)]) == 1
    assert not out.exists()


MODEL = """// A case buffer.
`timescale 1ns / 1ps

module case_buf (
    input  A,
    output X
);

    assign X = A;

endmodule
"""


@pytest.fixture
def library(tmp_path):
    store(tmp_path, record(), record("case_inv", "negative_unate"))
    path = tmp_path / "whetsync__tt_025C_1v80.lib"
    liberty.write(tmp_path, "tt", ["case_buf", "case_inv"], path)
    return path


def test_specify_block_is_added_then_replaced(tmp_path, library):
    model = tmp_path / "case_buf.v"
    model.write_text(MODEL)
    first = verilog.rewrite(model, library, "case_buf")
    entry = 0.1 + verilog.SLEW_INDEX * 0.1 + verilog.LOAD_INDEX * 0.01
    assert f"(A +=> X) = ({entry:.3f}, {entry + 0.1:.3f});" in first
    assert "at 0.04 ns input slew and 0.008 pF" in first
    assert "whetsync__tt_025C_1v80" in first
    model.write_text(first.replace(f"{entry:.3f}", "9.999"))
    second = verilog.rewrite(model, library, "case_buf")
    assert second == first
    assert second.count("specify\n") == 2


def test_inverting_arc_gets_a_negative_path(tmp_path, library):
    model = tmp_path / "case_inv.v"
    model.write_text(MODEL.replace("case_buf", "case_inv"))
    assert "(A -=> X)" in verilog.rewrite(model, library, "case_inv")


def test_specify_writer_failures(tmp_path, library):
    model = tmp_path / "case_buf.v"
    with pytest.raises(verilog.VerilogError, match="no Verilog model"):
        verilog.rewrite(model, library, "case_buf")
    model.write_text(MODEL)
    with pytest.raises(verilog.VerilogError, match="0 cells named nokit_buf"):
        verilog.rewrite(model, library, "nokit_buf")
    with pytest.raises(verilog.VerilogError, match="no Liberty"):
        verilog.rewrite(model, tmp_path / "none.lib", "case_buf")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(library.read_text()[:-200])
    with pytest.raises(verilog.VerilogError):
        verilog.rewrite(model, garbled, "case_buf")
    block = "    specify\n    endspecify\n"
    model.write_text(MODEL.replace("endmodule", block + block + "endmodule"))
    with pytest.raises(verilog.VerilogError, match="2 specify blocks"):
        verilog.rewrite(model, library, "case_buf")


# SEQUENTIAL CELLS
SYNC_MODEL = """// A case synchroniser.
`timescale 1ns / 1ps

module case_sync (
    input      CLK,
    input      D,
    output reg Q
);

`ifndef FUNCTIONAL
    specify
    endspecify
`endif

endmodule
"""


def sync_library(folder, *groups, reset=None, clear=""):
    tables = liberty.table("cell_rise", "delay_5x5", SLEWS, LOADS, grid(0.3), 16)
    tables += liberty.table("cell_fall", "delay_5x5", SLEWS, LOADS, grid(0.4), 16)
    output = ('            timing () {\n                related_pin : "CLK";\n                timing_type : "rising_edge";\n'
              f'                timing_sense : "non_unate";\n{tables}            }}\n')
    return liberty_cases.sync_library(folder, *groups, output=output + clear, reset=reset)


def clear_group(related="RESET_B", rise=False):
    tables = liberty.table("cell_fall", "delay_5x5", SLEWS, LOADS, grid(0.5), 16)
    tables += liberty.table("cell_rise", "delay_5x5", SLEWS, LOADS, grid(0.6), 16) if rise else ""
    return (f'            timing () {{\n                related_pin : "{related}";\n                timing_type : "clear";\n'
            f'                timing_sense : "positive_unate";\n{tables}            }}\n')


def specify_of(text):
    lines = text.splitlines()
    start, end = lines.index("    specify"), lines.index("    endspecify")
    return lines[start - 1], [line.strip() for line in lines[start + 1:end]]


def test_sequential_cell_gets_an_edge_path_and_signed_checks(tmp_path):
    library = sync_library(tmp_path, constraint_group("setup_rising", -0.124, -0.124), constraint_group("hold_rising", 0.175, 0.175))
    model = tmp_path / "case_sync.v"
    model.write_text(SYNC_MODEL)
    written = verilog.rewrite(model, library, "case_sync")
    comment, lines = specify_of(written)
    assert lines == ["(posedge CLK => (Q : D)) = (0.420, 0.520);",
                     "$setuphold (posedge CLK, posedge D, -0.124, 0.175, notifier, awake, awake, CLK_delayed, D_delayed);",
                     "$setuphold (posedge CLK, negedge D, -0.124, 0.175, notifier, awake, awake, CLK_delayed, D_delayed);"]
    assert "whetsync__tt_025C_1v80 at 0.04 ns input slew and 0.008 pF with its scalar setup and hold" in comment
    kept = [line for line in written.splitlines(keepends=True) if line.strip() not in lines and line != comment + "\n"]
    assert "".join(kept) == SYNC_MODEL


@pytest.mark.parametrize("first, second", [(-0.124, -0.08), (-0.08, -0.124)])
def test_rise_constraints_go_to_posedge_and_fall_to_negedge(tmp_path, first, second):
    library = sync_library(tmp_path, constraint_group("setup_rising", first, second), constraint_group("hold_rising", -second, -first))
    model = tmp_path / "case_sync.v"
    model.write_text(SYNC_MODEL)
    _, lines = specify_of(verilog.rewrite(model, library, "case_sync"))
    assert f"posedge D, {first:.3f}, {-second:.3f}," in lines[1]
    assert f"negedge D, {second:.3f}, {-first:.3f}," in lines[2]


TABLE = ('            timing () {\n                related_pin : "CLK";\n                timing_type : "hold_rising";\n'
         '                rise_constraint ("constraint_2x2") { index_1("0.01, 0.5"); index_2("0.01, 0.5"); values("0.1, 0.2", "0.3, 0.4"); }\n'
         '                fall_constraint ("scalar") { values ("0.175"); }\n            }\n')


@pytest.mark.parametrize("groups, message", [
    ([constraint_group("setup_rising", -0.124, -0.124)], "has a setup of D to posedge CLK and no hold"),
    ([constraint_group("setup_rising", -0.124, -0.124), TABLE], "rise_constraint of the hold_rising of D to CLK in case_sync is a table"),
    ([constraint_group("setup_rising", -0.124, -0.124), constraint_group("hold_rising", 0.175, 0.175), constraint_group("nochange_high_high", 0.1, 0.1)],
     "timing_type 'nochange_high_high', which this writer does not know"),
])
def test_sequential_writer_failures(tmp_path, groups, message):
    library = sync_library(tmp_path, *groups)
    model = tmp_path / "case_sync.v"
    model.write_text(SYNC_MODEL)
    with pytest.raises(verilog.VerilogError, match=message):
        verilog.rewrite(model, library, "case_sync")


def test_garbled_sequential_liberty_fails(tmp_path):
    library = sync_library(tmp_path, constraint_group("setup_rising", -0.124, -0.124), constraint_group("hold_rising", 0.175, 0.175))
    library.write_text(library.read_text().replace('values ("-0.124"); }', 'values ("-0.124");', 1))
    model = tmp_path / "case_sync.v"
    model.write_text(SYNC_MODEL)
    with pytest.raises(verilog.VerilogError):
        verilog.rewrite(model, library, "case_sync")


# SEQUENTIAL CELLS WITH A CLEAR
SETUP_HOLD = (constraint_group("setup_rising", -0.124, -0.124), constraint_group("hold_rising", 0.175, 0.175))
RELEASES = [release_group("recovery_rising", -0.438), release_group("removal_rising", 0.625), width_group(0.273)]


def test_clear_gets_its_path_recovery_removal_and_width(tmp_path):
    library = sync_library(tmp_path, *SETUP_HOLD, reset=RELEASES, clear=clear_group())
    model = tmp_path / "case_sync.v"
    model.write_text(SYNC_MODEL)
    comment, lines = specify_of(verilog.rewrite(model, library, "case_sync"))
    assert lines == ["(posedge CLK => (Q : D)) = (0.420, 0.520);",
                     "(negedge RESET_B => (Q +: RESET_B)) = (0.620);",
                     "$setuphold (posedge CLK, posedge D, -0.124, 0.175, notifier, awake, awake, CLK_delayed, D_delayed);",
                     "$setuphold (posedge CLK, negedge D, -0.124, 0.175, notifier, awake, awake, CLK_delayed, D_delayed);",
                     "$recrem (posedge RESET_B, posedge CLK, -0.438, 0.625, notifier, awake, awake, RESET_B_delayed, CLK_delayed);",
                     "$width (negedge RESET_B &&& awake, 0.273, 0, notifier);"]
    assert comment.endswith("0.008 pF with its scalar setup, hold, recovery, removal and pulse width, written by whetsync/views/verilog.py")


@pytest.mark.parametrize("recovery, removal", [(-0.438, 0.625), (0.625, -0.438)])
def test_recovery_and_removal_keep_their_places_and_signs(tmp_path, recovery, removal):
    groups = [release_group("removal_rising", removal), release_group("recovery_rising", recovery)]
    library = sync_library(tmp_path, *SETUP_HOLD, reset=groups)
    model = tmp_path / "case_sync.v"
    model.write_text(SYNC_MODEL)
    _, lines = specify_of(verilog.rewrite(model, library, "case_sync"))
    assert f"$recrem (posedge RESET_B, posedge CLK, {recovery:.3f}, {removal:.3f}, notifier, awake, awake, RESET_B_delayed, CLK_delayed);" in lines


@pytest.mark.parametrize("reset, clear, message", [
    ([release_group("recovery_rising", -0.438)], "", "has a recovery of RESET_B to posedge CLK and no removal"),
    ([release_group("removal_rising", 0.625)], "", "has a removal of RESET_B to posedge CLK and no recovery"),
    ([constraint_group("recovery_rising", -0.438, -0.438), release_group("removal_rising", 0.625)], "", "has a fall_constraint"),
    ([release_group("recovery_rising", -0.438)] * 2 + [release_group("removal_rising", 0.625)], "", "two groups hold the recovery_rising"),
    ([width_group(0.273, related="CLK")], "", "min_pulse_width of RESET_B in case_sync is related to CLK"),
    ([width_group(0.273).replace("fall_constraint", "other_constraint")], "", "min_pulse_width of RESET_B in case_sync has no limit"),
    ([width_group("abc")], "", "fall_constraint of the min_pulse_width of RESET_B in case_sync is not a number"),
    (RELEASES, clear_group(rise=True), "the clear of Q by RESET_B in case_sync has a cell_rise"),
    (RELEASES, clear_group().replace("cell_fall", "cell_other"), "0 cell_fall tables"),
])
def test_clear_writer_failures(tmp_path, reset, clear, message):
    library = sync_library(tmp_path, *SETUP_HOLD, reset=reset, clear=clear)
    model = tmp_path / "case_sync.v"
    model.write_text(SYNC_MODEL)
    with pytest.raises(verilog.VerilogError, match=message):
        verilog.rewrite(model, library, "case_sync")


def test_a_recovery_gives_the_edge_path_no_second_data_source(tmp_path):
    library = sync_library(tmp_path, *SETUP_HOLD, reset=RELEASES[:2])
    model = tmp_path / "case_sync.v"
    model.write_text(SYNC_MODEL)
    _, lines = specify_of(verilog.rewrite(model, library, "case_sync"))
    assert lines[0] == "(posedge CLK => (Q : D)) = (0.420, 0.520);"

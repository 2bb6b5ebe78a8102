import copy
import json

import pytest
from liberty.parser import parse_liberty

from whetsync.views import liberty, verilog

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
    assert float(cell["area"]) == pytest.approx(3.7536)
    assert float(cell["cell_leakage_power"]) == pytest.approx(0.03)
    pin = cell.get_groups("pin", "A")[0]
    assert float(pin["capacitance"]) == pytest.approx(0.0037)
    assert float(pin["max_transition"]) == pytest.approx(1.5)
    timing = cell.get_groups("pin", "X")[0].get_groups("timing")[0]
    values = timing.get_groups("cell_fall")[0].get_array("values")
    assert values[1, 2] == pytest.approx(0.2 + 0.1 + 0.02)
    power = cell.get_groups("pin", "X")[0].get_groups("internal_power")[0]
    assert power.get_groups("rise_power")[0].get_array("values")[0, 0] == pytest.approx(0.012)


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
    assert float(pin["max_transition"]) == pytest.approx(1.5)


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

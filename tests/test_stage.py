from pathlib import Path

import pytest
from klayout import db

from whetsync import kit
from whetsync.layout import stage
from whetsync.layout.draw import CONTACT_PITCH, CellDrawing, DrawError

ROOT = Path(__file__).resolve().parents[1]


def nm(value):
    return round(value * 1000)


# LOOP COLUMNS
@pytest.mark.parametrize("fingers", [0, 2, 4])
def test_loop_refuses_an_even_finger_count(fingers):
    with pytest.raises(DrawError, match=f"odd number of fingers, not {fingers}"):
        stage.loop_columns({}, "slave", 1.0, fingers)


ORDER = {
    1: "stack data rails inverter outputs",
    3: "stack data rails data stack data rails inverter outputs inverter rails inverter outputs",
    5: "stack data rails data stack data rails data stack data rails "
       "inverter outputs inverter rails inverter outputs inverter rails inverter outputs",
}


@pytest.mark.parametrize("fingers", sorted(ORDER))
def test_loop_column_order(fingers):
    columns = {}
    end = stage.loop_columns(columns, "slave", 1.0, fingers)
    placed = sorted((x, kind) for kind, values in columns["slave"].items() for x in values)
    assert [kind for _, kind in placed] == ORDER[fingers].split()
    assert [nm(x) for x, _ in placed] == [nm(1.0 + step * CONTACT_PITCH) for step in range(1, len(placed) + 1)]
    assert end == columns["slave"]["outputs"][-1]


def test_sized_columns_end_at_the_stage_length():
    assert stage.sized_columns()["out"] == stage.SIZED_LENGTH
    assert stage.sized_columns()["out"] == stage.SIZED["slave"]["outputs"][-1]


# HVTP
def hvtp(tmp_path, spans, name="case_hvtp"):
    """hvtp of a ten-site row with both diffusion rows and the given low_vt spans, read back from its GDS."""
    cell = CellDrawing(name, 10)
    stage.rows(cell, 0.5, 4.1)
    for x0, x1 in spans:
        cell.low_vt(x0, x1)
    cell.wells_and_implants()
    path = tmp_path / f"{name}.gds"
    cell.write(path)
    layout = db.Layout()
    layout.read(str(path))
    return db.Region(layout.cell(name).begin_shapes_rec(layout.layer(*kit.HVTP))).merged()


def band(x0, x1):
    return db.Region(db.Box(nm(x0), nm(kit.HVTP_BOTTOM), nm(x1), nm(kit.ROW_HEIGHT)))


def test_low_vt_span_leaves_a_gap(tmp_path):
    found = hvtp(tmp_path, [(1.38, 2.3)])
    assert (found ^ (band(0, 1.38) + band(2.3, 4.6))).is_empty()
    assert (found & band(1.38, 2.3)).is_empty()
    assert found.count() == 2


def test_low_vt_span_in_a_mirrored_block(tmp_path):
    cell = CellDrawing("case_hvtp", 10)
    with cell.placed(4.0, mirror=True):
        cell.low_vt(1.0, 2.0)
    assert cell.low_vt_spans == [(2.0, 3.0)]


@pytest.mark.parametrize("spans", [
    [(0.92, 1.84), (2.76, 3.68)],
    [(1.0, 2.5), (2.0, 3.0)],
    [(1.0, 3.5), (2.0, 3.0)],
], ids=["apart", "overlapping", "nested"])
def test_two_spans_in_either_order(tmp_path, spans):
    forward = hvtp(tmp_path, spans, "case_forward")
    backward = hvtp(tmp_path, [tuple(reversed(span)) for span in reversed(spans)], "case_backward")
    assert (forward ^ backward).is_empty()
    gaps = db.Region()
    for x0, x1 in spans:
        gaps += band(x0, x1)
    assert (forward ^ (band(0, 4.6) - gaps)).is_empty()


# FRAME
@pytest.mark.parametrize("loop, phase, lower, upper", [
    (1, 1, 18, 18),
    (1, 2, 19, 18),
    (1, 3, 20, 18),
], ids=["one_finger", "two_clk_p_fingers", "three_clk_p_fingers"])
def test_frame_sites(loop, phase, lower, upper):
    frame = stage.Frame(loop, phase)
    assert frame.drivers == "lower"
    assert frame.half_sites == {"lower": lower, "upper": upper}
    assert frame.cell_sites == max(lower, upper)


def test_drivers_go_to_the_narrower_half_either_way():
    narrow, wide = stage.Frame(1, 1), stage.Frame(3, 1)
    assert narrow.ends["lower"] < narrow.ends["upper"] and narrow.drivers == "lower"
    assert wide.ends["lower"] > wide.ends["upper"] and wide.drivers == "upper"
    assert wide.half_sites["lower"] == stage.sites(wide.ends["lower"])
    assert wide.half_sites["upper"] == stage.sites(wide.drivers_origin + stage.PHASE_ENDS[1])


def test_sites_round_up_past_a_site():
    edge = stage.EDGE
    assert stage.sites(18 * kit.SITE_WIDTH - edge) == 18
    assert stage.sites(18 * kit.SITE_WIDTH - edge + 0.001) == 19


@pytest.mark.parametrize("loop, phase", [(2, 1), (0, 1), (1, 0), (1, 4)])
def test_frame_refuses_what_it_does_not_draw(loop, phase):
    with pytest.raises(DrawError):
        stage.Frame(loop, phase)


def test_frame_of_the_cell_netlist():
    frame = stage.frame_of(ROOT / "cells" / "whs_sync2_1" / "halves.sp", "whs_sync2_1")
    assert frame.loop_fingers == 1 and frame.drivers == "lower"


def test_frame_of_unequal_loop_fingers_stops(tmp_path):
    text = (ROOT / "cells" / "whs_sync2_1" / "halves.sp").read_text()
    extra = "MMN1mix m1_b m1 VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15\n"
    (tmp_path / "halves.sp").write_text(text.replace(".ENDS whs_sync2_1_lower", extra + ".ENDS whs_sync2_1_lower"))
    with pytest.raises(DrawError, match="one count for all four"):
        stage.frame_of(tmp_path / "halves.sp", "whs_sync2_1")


def test_frame_of_a_missing_netlist_stops(tmp_path):
    with pytest.raises(DrawError):
        stage.frame_of(tmp_path / "absent.sp", "whs_sync2_1")


@pytest.mark.parametrize("fingers", [1, 2, 3])
def test_phase_drivers_end_at_their_last_finger(fingers):
    cell = CellDrawing("case_phase", 12)
    clk_n, clk_p, pin = stage.phase_drivers(cell, 1.0, fingers)
    right = max(box[2] for box in cell.pdiff)
    assert nm(right) == nm(1.0 + stage.PHASE_ENDS[fingers] + stage.CONTACT_REACH)
    assert nm(clk_n) == nm(1.0 + stage.BLOCK["gate_b"])
    assert nm(clk_p) == nm(1.0 + (stage.PHASE["clk_p"] if fingers == 3 else stage.BLOCK["right"]))
    assert nm((pin[0] + pin[2]) / 2) == nm(1.0 + stage.BLOCK["gate_a"])



# CELLS WITH A CLEAR
def test_frame_of_a_cell_with_a_clear():
    frame = stage.frame_of(ROOT / "cells" / "whs_sync2r_1" / "halves.sp", "whs_sync2r_1")
    assert (frame.loop_fingers, frame.phase_fingers, frame.reset) == (1, 2, True)
    assert list(frame.columns) == ["rst", "clk_n", "clk_p", "q1"]
    assert frame.start == round(stage.STAGE_START + stage.COLUMN_PITCH, 3)
    assert frame.half_sites == {"lower": 20, "upper": 20}


def test_a_cell_without_a_clear_keeps_its_three_columns():
    frame = stage.Frame()
    assert list(frame.columns) == ["clk_n", "clk_p", "q1"] and frame.start == stage.STAGE_START


def test_the_clear_devices_need_the_frame_of_a_cell_with_a_clear():
    cell = CellDrawing("case_clear", 20)
    for clear in (stage.lower_clear, stage.upper_clear):
        with pytest.raises(DrawError, match="has no rst column"):
            clear(cell, stage.Frame(), 3.0)


def test_thin_line_runs_along_the_bottom_of_its_pads():
    cell = CellDrawing("case_line", 10)
    stage.thin_line(cell, 3.0, 1.0, stage.Y_N)
    shapes = [polygon.bounding_box() for polygon in cell.cell.polygons if polygon.layer == kit.MET1[0]]
    strip = [box for box in shapes if round(box[1][1] - box[0][1], 3) == kit.MET1_WIDTH]
    assert len(shapes) == 3 and len(strip) == 1
    assert round(strip[0][0][1], 3) == round(stage.Y_N - stage.BUS_HALF, 3)

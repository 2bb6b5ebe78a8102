import pytest
from klayout import db

from whetsync import kit
from whetsync.layout import stage
from whetsync.layout.draw import CONTACT_PITCH, CellDrawing, DrawError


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

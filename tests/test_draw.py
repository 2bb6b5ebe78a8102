import pytest

from whetsync.layout.draw import DIFF, LI1, CellDrawing, DrawError


def boxes(cell):
    return sorted(tuple(round(v, 4) for v in (*polygon.bounding_box()[0], *polygon.bounding_box()[1]))
                  for polygon in cell.cell.polygons)


def test_placed_block_runs_leftwards_when_mirrored():
    cell = CellDrawing("case_block", 4)
    with cell.placed(1.5, mirror=True):
        cell.li1(0.1, 0.0, 0.4, 1.0)
        assert cell.cell_x(0.1) == 1.4
    cell.li1(0.1, 0.0, 0.4, 1.0)
    assert boxes(cell) == [(0.1, 0.0, 0.4, 1.0), (1.1, 0.0, 1.4, 1.0)]


def test_nested_placement_composes():
    cell = CellDrawing("case_block", 4)
    with cell.placed(1.0):
        with cell.placed(0.5, mirror=True):
            assert cell.cell_x(0.2) == 1.3
        assert cell.cell_x(0.2) == 1.2
    assert cell.cell_x(0.2) == 0.2


def test_diffusion_is_recorded_where_drawn():
    cell = CellDrawing("case_block", 4)
    with cell.placed(1.0, mirror=True):
        cell.diff(0.1, 0.3, 0.5, 0.7, "n")
    assert cell.ndiff == [(0.5, 0.3, 0.9, 0.7)]
    assert boxes(cell) == [(0.5, 0.3, 0.9, 0.7)]


def test_empty_box_stops():
    cell = CellDrawing("case_block", 4)
    with pytest.raises(DrawError, match="empty box"):
        cell.box(LI1, 0.5, 0.0, 0.5, 1.0)
    with pytest.raises(DrawError, match="empty box"):
        with cell.placed(1.0, mirror=True):
            cell.box(DIFF, 0.2, 0.0, 0.1, 1.0)

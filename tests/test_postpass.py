import pytest
from klayout import db

from whetsync.layout.postpass import PostPassError, _extend_ends, _fix_min_area


def region(*boxes):
    result = db.Region()
    for box in boxes:
        result.insert(db.Box(*box))
    return result


CUT = region((0, 0, 170, 170))


def test_end_enclosure_added_along_y():
    metal = _extend_ends('case', 'li1', region((0, 0, 170, 170)), CUT, 80, 170)
    assert (region((0, -80, 170, 250)) - metal).is_empty()


def test_end_enclosure_already_met_is_left_alone():
    metal = region((-80, 0, 250, 170))
    assert (_extend_ends('case', 'li1', metal, CUT, 80, 170) ^ metal).is_empty()


def test_end_enclosure_one_short_is_extended():
    metal = region((-79, 0, 250, 170))
    assert not (_extend_ends('case', 'li1', metal, CUT, 80, 170) ^ metal).is_empty()


def test_end_enclosure_along_x_when_y_is_blocked():
    # Other metal 0.17 um above and below the pad leaves room only sideways.
    metal = region((0, 0, 170, 170), (0, 340, 170, 510), (0, -340, 170, -170))
    grown = _extend_ends('case', 'li1', metal, CUT, 80, 170)
    assert (region((-80, 0, 250, 170)) - grown).is_empty()


def test_end_enclosure_with_no_room_stops():
    metal = region((0, 0, 170, 170), (0, 340, 170, 510), (0, -340, 170, -170),
                   (340, 0, 510, 170), (-340, 0, -170, 170))
    with pytest.raises(PostPassError, match=r'no room to extend li1 around the cut at \(0.085, 0.085\)'):
        _extend_ends('case', 'li1', metal, CUT, 80, 170)


def test_min_area_grows_the_small_piece_only():
    small = (0, 0, 170, 170)
    large = (1000, 0, 1170, 1000)
    fixed = _fix_min_area('case', 'li1', region(small, large), 56100, 170)
    pieces = sorted(fixed.each(), key=lambda polygon: polygon.bbox().left)
    assert pieces[0].area() >= 56100
    assert pieces[0].area() < 56100 + 170 * 2
    assert pieces[1].bbox() == db.Box(*large)


def test_min_area_just_met_is_left_alone():
    piece = region((0, 0, 170, 330))
    assert (_fix_min_area('case', 'li1', piece, 56100, 170) ^ piece).is_empty()


def test_min_area_with_no_room_stops():
    boxed_in = region((0, 0, 170, 170), (0, 340, 170, 510), (0, -340, 170, -170),
                      (340, -400, 510, 600), (-340, -400, -170, 600))
    with pytest.raises(PostPassError, match='below the minimum area'):
        _fix_min_area('case', 'li1', boxed_in, 56100, 170)


def test_ring_keeps_its_hole():
    from whetsync.layout.draw import CellDrawing
    from whetsync.layout.postpass import _add

    drawing = CellDrawing('case', 3)
    _add(drawing, (67, 20), region((0, 0, 1000, 1000)) - region((300, 300, 700, 700)))
    area = sum(polygon.area() for polygon in drawing.cell.polygons)
    assert abs(area - 0.84) < 1e-9

import subprocess
import sys
from pathlib import Path

import gdstk
import pytest
from klayout import db

from whetsync import kit
from whetsync.layout import stage, stitch

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stitch"
HALVES = CASES / "halves.sp"
PIN_TOP = 2.465


def add(cell, layer, box):
    cell.add(gdstk.rectangle(box[:2], box[2:], layer=layer[0], datatype=layer[1]))


def half_gds(path, name, width=2.76, pins=None, pin_top=PIN_TOP, p_diff=(), rail_labels=False):
    """A bare half: outline, rails with one mcon a site, and crossing pins in their columns."""
    pins = {"x": 0.69, "y": 1.61} if pins is None else pins
    cell = gdstk.Cell(name)
    add(cell, kit.PR_BOUNDARY, (0, 0, width, 2.72))
    for y in (0, 2.72):
        add(cell, kit.LI1, (0, y - 0.085, width, y + 0.085))
        add(cell, kit.MET1, (0, y - 0.24, width, y + 0.24))
        x = 0.23
        while x + 0.085 <= width:
            add(cell, kit.MCON, (x - 0.085, y - 0.085, x + 0.085, y + 0.085))
            x = round(x + 0.46, 3)
    for net, x in pins.items():
        box = (x - 0.085, 1.8, x + 0.085, pin_top)
        add(cell, kit.LI1, box)
        add(cell, kit.LI1_PIN, box)
        cell.add(gdstk.Label(net, (x, 2.1), layer=kit.LI1_LABEL[0], texttype=kit.LI1_LABEL[1]))
    for x0, x1 in p_diff:
        add(cell, kit.DIFF, (x0, 2.065, x1, 2.485))
    for net, y in (("VGND", 0), ("VPWR", 2.72)):
        cell.add(gdstk.Label(net, (0.23, y), layer=kit.MET1_LABEL[0], texttype=kit.MET1_LABEL[1]))
        add(cell, kit.MET1_PIN, (0, y - 0.24, width, y + 0.24))
        if rail_labels:
            cell.add(gdstk.Label(net, (0.23, y), layer=kit.LI1_LABEL[0], texttype=kit.LI1_LABEL[1]))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return path


def pair(tmp_path, lower=None, upper=None):
    return (half_gds(tmp_path / "lower.gds", "case_pair_lower", **(lower or {})),
            half_gds(tmp_path / "upper.gds", "case_pair_upper", **(upper or {})))


def run(tmp_path, halves=HALVES, lower=None, upper=None):
    lower_gds, upper_gds = pair(tmp_path, lower, upper)
    out = tmp_path / "case_pair.gds"
    stitch.main(["case_pair", "--halves", str(halves), "--lower", str(lower_gds), "--upper", str(upper_gds),
                 "--out", str(out)])
    return out


def stopped(tmp_path, **kwargs):
    with pytest.raises(SystemExit) as stop:
        run(tmp_path, **kwargs)
    assert not (tmp_path / "case_pair.gds").exists()
    return str(stop.value.code)


def region(layout, layer):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layer)))


def labels(layout, layer):
    found = []
    shapes = layout.top_cell().begin_shapes_rec(layout.layer(*layer))
    while not shapes.at_end():
        text = shapes.shape().text
        found.append((text.string, text.x, text.y))
        shapes.next()
    return sorted(found)


# JOINING

def test_crossings_through_the_middle_rail(tmp_path):
    layout = db.Layout()
    layout.read(str(run(tmp_path)))
    assert layout.top_cell().name == "case_pair"
    assert region(layout, kit.PR_BOUNDARY).merged().bbox() == db.Box(0, 0, 2760, 5440)

    li1 = region(layout, kit.LI1).merged()
    mcon = region(layout, kit.MCON)
    for x in (690, 1610):
        wire = db.Region(db.Box(x - 85, 2465, x + 85, 2975))
        assert (wire - li1).is_empty()
        beside = db.Region(db.Box(x - 254, 2635, x - 86, 2805)) + db.Region(db.Box(x + 86, 2635, x + 254, 2805))
        assert (beside & li1).is_empty()
        assert mcon.interacting(db.Region(db.Box(x - 255, 2635, x + 255, 2805))).is_empty()
    # the rail keeps its mcons away from the columns
    assert not mcon.interacting(db.Region(db.Box(1100, 2700, 1200, 2740))).is_empty()

    assert labels(layout, kit.LI1_LABEL) == [("x", 690, 2720), ("y", 1610, 2720)]
    assert labels(layout, kit.MET1_LABEL) == [("VGND", 230, 0), ("VGND", 230, 5440), ("VPWR", 230, 2720)]
    assert region(layout, kit.LI1_PIN).is_empty()


def test_same_gds_twice(tmp_path):
    first = run(tmp_path).read_bytes()
    assert run(tmp_path).read_bytes() == first


# BAD HALVES

def test_unequal_widths_stop(tmp_path):
    message = stopped(tmp_path, upper={"width": 3.22})
    assert "unequal width" in message and "2.760" in message and "3.220" in message


def test_crossing_net_missing_from_a_half_stops(tmp_path):
    message = stopped(tmp_path, upper={"pins": {"x": 0.69}})
    assert "y has no column in case_pair_upper" in message


def test_columns_at_different_x_stop(tmp_path):
    message = stopped(tmp_path, upper={"pins": {"x": 0.69, "y": 2.07}})
    assert "columns of y do not line up" in message and "1.610" in message and "2.070" in message


def test_pin_short_of_the_rail_is_no_column(tmp_path):
    message = stopped(tmp_path, lower={"pin_top": 2.3})
    assert "has no column in case_pair_lower" in message and "next to the VPWR rail" in message


def test_p_diffusion_in_the_site_is_no_column(tmp_path):
    message = stopped(tmp_path, lower={"p_diff": [(1.44, 2.2)]})
    assert "y has no column in case_pair_lower" in message and "p diffusion" in message


def test_rail_piece_left_without_mcon_stops(tmp_path):
    columns = {"x": 0.69, "y": 1.38}
    message = stopped(tmp_path, lower={"pins": columns}, upper={"pins": columns})
    assert "has no mcon left" in message


@pytest.mark.parametrize("columns, edge", [({"x": 0.26, "y": 1.61}, (0, 5)), ({"x": 0.69, "y": 2.5}, (2755, 2760))],
                         ids=["left", "right"])
def test_rail_sliver_at_the_edge_is_taken_out(tmp_path, columns, edge):
    layout = db.Layout()
    layout.read(str(run(tmp_path, lower={"pins": columns}, upper={"pins": columns})))
    rail = db.Region(db.Box(edge[0], 2635, edge[1], 2805))
    assert (region(layout, kit.LI1) & rail).is_empty()
    assert not (region(layout, kit.LI1) & db.Region(db.Box(1100, 2635, 1200, 2805))).is_empty()


def test_middle_li1_labels_move_onto_a_kept_rail_piece(tmp_path):
    columns = {"x": 0.26, "y": 1.61}
    layout = db.Layout()
    layout.read(str(run(tmp_path, lower={"pins": columns, "rail_labels": True}, upper={"pins": columns, "rail_labels": True})))
    # the first kept piece runs from the x gap (to 0.515 um) to the y gap (from 1.355 um)
    assert labels(layout, kit.LI1_LABEL) == [("VGND", 230, 0), ("VGND", 230, 5440), ("VPWR", 935, 2720),
                                             ("x", 260, 2720), ("y", 1610, 2720)]
    li1 = region(layout, kit.LI1)
    assert not li1.interacting(db.Region(db.Box(934, 2719, 936, 2721))).is_empty()


def test_halves_with_no_crossing_net_stop(tmp_path):
    message = stopped(tmp_path, halves=CASES / "no_crossing.sp")
    assert "share no crossing net" in message


def test_missing_half_gds_stops(tmp_path):
    lower_gds, _ = pair(tmp_path)
    with pytest.raises(SystemExit) as stop:
        stitch.main(["case_pair", "--halves", str(HALVES), "--lower", str(lower_gds),
                     "--upper", str(tmp_path / "none.gds"), "--out", str(tmp_path / "out.gds")])
    assert "none.gds not found" in str(stop.value.code)


def test_garbled_half_gds_stops(tmp_path):
    lower_gds, upper_gds = pair(tmp_path)
    upper_gds.write_bytes(upper_gds.read_bytes()[:100])
    with pytest.raises(SystemExit) as stop:
        stitch.main(["case_pair", "--halves", str(HALVES), "--lower", str(lower_gds),
                     "--upper", str(upper_gds), "--out", str(tmp_path / "out.gds")])
    assert "not a readable GDS" in str(stop.value.code)
    assert not (tmp_path / "out.gds").exists()


# THE SYNCHRONISER HALVES

def draw(tmp_path, half, halves=None):
    command = [sys.executable, str(ROOT / "cells" / "whs_sync2_1" / f"draw_{half}.py"),
               "--out", str(tmp_path / f"{half}.gds")]
    if halves:
        command += ["--halves", str(halves)]
    return subprocess.run(command, capture_output=True, text=True)


def test_sync2_halves_stitch_on_their_columns(tmp_path):
    for half in ("lower", "upper"):
        result = draw(tmp_path, half)
        assert result.returncode == 0, result.stderr
    layout, columns = stitch.stitch("whs_sync2_1", ROOT / "cells" / "whs_sync2_1" / "halves.sp",
                                    tmp_path / "lower.gds", tmp_path / "upper.gds")
    assert columns == {"clk_n": round(stage.COLUMN_CLK_N * 1000), "clk_p": round(stage.COLUMN_CLK_P * 1000),
                       "q1": round(stage.COLUMN_Q1 * 1000)}
    assert layout.top_cell().bbox_per_layer(layout.layer(*kit.PR_BOUNDARY)).height() == 5440


def test_half_with_a_port_it_does_not_draw_stops(tmp_path):
    result = draw(tmp_path, "lower", CASES / "extra_port.sp")
    assert result.returncode != 0
    assert "EN" in result.stderr and "not drawn" in result.stderr
    assert not (tmp_path / "lower.gds").exists()


def test_crossing_nets_run_both_ways():
    nets = stitch.crossing_nets(ROOT / "cells" / "whs_sync2r_1" / "halves.sp", "whs_sync2r_1")
    assert nets == ["clk_n", "clk_p", "q1", "rst"]


def test_sync2r_halves_stitch_with_rst_crossing_down(tmp_path):
    for half in ("lower", "upper"):
        result = subprocess.run([sys.executable, str(ROOT / "cells" / "whs_sync2r_1" / f"draw_{half}.py"),
                                 "--out", str(tmp_path / f"{half}.gds")], capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
    layout, columns = stitch.stitch("whs_sync2r_1", ROOT / "cells" / "whs_sync2r_1" / "halves.sp",
                                    tmp_path / "lower.gds", tmp_path / "upper.gds")
    assert columns == {net: round(x * 1000) for net, x in stage.columns(reset=True).items()}
    texts = [shape.text.string for shape in layout.top_cell().shapes(layout.layer(*kit.LI1_LABEL)).each() if shape.is_text()]
    assert "RESET_B" in texts and "D" in texts and "rst" in texts

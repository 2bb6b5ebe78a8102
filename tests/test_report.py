import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from whetsync import kit
from whetsync.layout import report, stage, stitch

ROOT = Path(__file__).resolve().parents[1]


def cell_gds(gds_dir, cell, width, boundary=True, height=2.72, stage_net=None, shapes=()):
    top = gdstk.Cell(cell)
    for layer, corner, opposite in shapes:
        top.add(gdstk.rectangle(corner, opposite, layer=layer[0], datatype=layer[1]))
    if boundary:
        top.add(gdstk.rectangle((0, 0), (width, height), layer=kit.PR_BOUNDARY[0], datatype=kit.PR_BOUNDARY[1]))
    top.add(gdstk.rectangle((0, -0.24), (width, 0.24), layer=kit.MET1[0], datatype=kit.MET1[1]))
    if stage_net is not None:
        # q1 as an L of li1, and a li1 piece of another net
        top.add(gdstk.rectangle((1.0, 1.0), (1.17, 3.085), layer=kit.LI1[0], datatype=kit.LI1[1]))
        top.add(gdstk.rectangle((1.0, 2.915), (2.085, 3.085), layer=kit.LI1[0], datatype=kit.LI1[1]))
        top.add(gdstk.rectangle((3.0, 1.0), (3.17, 4.0), layer=kit.LI1[0], datatype=kit.LI1[1]))
        top.add(gdstk.Label("q1", stage_net, layer=kit.LI1_LABEL[0], texttype=kit.LI1_LABEL[1]))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top)
    gds_dir.mkdir(exist_ok=True)
    path = gds_dir / f"{cell}.gds"
    library.write_gds(str(path))
    return path


def draw_script(cells_dir, cell, text):
    folder = cells_dir / cell
    folder.mkdir(parents=True)
    script = folder / "draw.py"
    script.write_text(text)
    return script


def run_report(tmp_path, *cells):
    out = tmp_path / "report.md"
    report.main([*cells, "--out", str(out), "--gds-dir", str(tmp_path / "gds"),
                 "--cells-dir", str(tmp_path / "cells"), "--extracted-dir", str(tmp_path / "extracted")])
    return out.read_text()


def stopped(tmp_path, *cells):
    with pytest.raises(SystemExit) as stop:
        run_report(tmp_path, *cells)
    assert not (tmp_path / "report.md").exists()
    return str(stop.value.code)


# ROWS

def test_gdstk_and_lclayout_rows(tmp_path):
    cell_gds(tmp_path / "gds", "case_drawn", 3.22)
    cell_gds(tmp_path / "gds", "case_routed", 1.38)
    draw_script(tmp_path / "cells", "case_drawn", 'REASON = "the router left A in two pieces"\n')
    (tmp_path / "cells" / "case_routed").mkdir()

    for order in (("case_drawn", "case_routed"), ("case_routed", "case_drawn")):
        lines = run_report(tmp_path, *order).splitlines()
        assert "| case_drawn | gdstk | 3.22 | 2.72 | 8.76 |" in lines
        assert "| case_routed | lclayout | 1.38 | 2.72 | 3.75 |" in lines
        assert "- case_drawn: the router left A in two pieces" in lines
        assert not any(line.startswith("- case_routed") for line in lines)


# BAD INPUT

def test_missing_boundary_stops(tmp_path):
    gds = cell_gds(tmp_path / "gds", "case_routed", 1.38, boundary=False)
    assert str(gds) in stopped(tmp_path, "case_routed")


def test_missing_reason_stops(tmp_path):
    cell_gds(tmp_path / "gds", "case_drawn", 3.22)
    script = draw_script(tmp_path / "cells", "case_drawn", 'WHY = "no reason given under its name"\n')
    message = stopped(tmp_path, "case_drawn")
    assert str(script) in message and "no REASON" in message


def test_reason_not_a_string_stops(tmp_path):
    cell_gds(tmp_path / "gds", "case_drawn", 3.22)
    script = draw_script(tmp_path / "cells", "case_drawn", 'REASON = lookup("A")\n')
    assert str(script) in stopped(tmp_path, "case_drawn")


def test_garbled_script_stops(tmp_path):
    cell_gds(tmp_path / "gds", "case_drawn", 3.22)
    script = draw_script(tmp_path / "cells", "case_drawn", 'REASON = "open quote\n')
    assert str(script) in stopped(tmp_path, "case_drawn")


def test_garbled_gds_stops(tmp_path):
    whole = cell_gds(tmp_path / "gds", "case_routed", 1.38).read_bytes()
    (tmp_path / "gds" / "case_routed.gds").write_bytes(whole[: len(whole) // 2])
    message = stopped(tmp_path, "case_routed")
    assert str(tmp_path / "gds" / "case_routed.gds") in message and "not a readable GDS" in message


def test_missing_gds_stops(tmp_path):
    cell_gds(tmp_path / "gds", "case_routed", 1.38)
    message = stopped(tmp_path, "case_routed", "case_absent")
    assert str(tmp_path / "gds" / "case_absent.gds") in message


# DOUBLE-HEIGHT CELLS

def double_cell(tmp_path, label=(1.085, 2.0), capacitors=None, shapes=()):
    cell_gds(tmp_path / "gds", "case_pair", 2.76, height=5.44, stage_net=label, shapes=shapes)
    folder = tmp_path / "cells" / "case_pair"
    folder.mkdir(parents=True)
    (folder / "halves.sp").write_text("* halves\n")
    (folder / "draw_lower.py").write_text('REASON = "the router split clk_p"\n')
    if capacitors is not None:
        (tmp_path / "extracted").mkdir()
        (tmp_path / "extracted" / "case_pair.spice").write_text(capacitors)


CAPACITORS = """* case_pair, extracted
.subckt case_pair CLK D VGND VNB VPB VPWR Q
X0 q1 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 VGND q1 1.0e-16
Cw1 q1 s1 2.5e-16
Cw2 VGND s1 7.0e-16
Cw3 q10 VPWR 9.0e-16
.ends
"""


def test_double_cell_rows(tmp_path):
    double_cell(tmp_path, capacitors=CAPACITORS)
    lines = run_report(tmp_path, "case_pair").splitlines()
    assert "| case_pair | lower: gdstk, upper: lclayout | 2.76 | 5.44 | 15.01 |" in lines
    assert "- case_pair lower half: the router split clk_p" in lines
    # li1 of 0.51 um2 over the 0.17 um width; 0.1 + 0.25 fF, with q1 first and second on its lines
    assert "| case_pair | q1 | 3.00 | 0.35 |" in lines


# q1 carried on through met1: a second li1 piece of 1 um, joined to the L by a 3.23 um met1 line
# through one mcon on each piece
JOINED = (
    (kit.LI1, (4.0, 1.0), (4.17, 2.0)),
    (kit.MCON, (1.0, 1.0), (1.17, 1.17)),
    (kit.MCON, (4.0, 1.0), (4.17, 1.17)),
    (kit.MET1, (0.97, 0.97), (4.2, 1.2)),
)

# met1 over the L with no mcon there, landing on the other net's li1 through an mcon of that net
STRAY = (
    (kit.MET1, (0.9, 2.0), (3.27, 2.23)),
    (kit.MCON, (3.0, 2.03), (3.17, 2.2)),
)


def test_stage_net_follows_met1(tmp_path):
    double_cell(tmp_path, capacitors=CAPACITORS, shapes=JOINED + STRAY)
    length = report.stage_net_length(tmp_path / "gds" / "case_pair.gds", "case_pair")
    assert length == pytest.approx(3.00 + 1.00 + 3.23, abs=1e-6)
    lines = run_report(tmp_path, "case_pair").splitlines()
    assert "| cell | net | li1 and met1 length (um) | wiring capacitance (fF) |" in lines
    assert "| case_pair | q1 | 7.23 | 0.35 |" in lines


def test_stage_net_leaves_unjoined_met1_out(tmp_path):
    double_cell(tmp_path, capacitors=CAPACITORS, shapes=STRAY)
    length = report.stage_net_length(tmp_path / "gds" / "case_pair.gds", "case_pair")
    assert length == pytest.approx(3.00, abs=1e-6)


def test_stage_net_label_on_met1_alone_stops(tmp_path):
    double_cell(tmp_path, label=(3.5, 1.08), capacitors=CAPACITORS, shapes=JOINED)
    assert "on no li1" in stopped(tmp_path, "case_pair")


def test_stage_net_missing_netlist_stops(tmp_path):
    double_cell(tmp_path)
    assert "case_pair.spice not found" in stopped(tmp_path, "case_pair")


def test_stage_net_without_capacitor_stops(tmp_path):
    double_cell(tmp_path, capacitors=CAPACITORS.replace(" q1 ", " q2 "))
    assert "no capacitor on q1" in stopped(tmp_path, "case_pair")


def test_garbled_capacitor_stops(tmp_path):
    double_cell(tmp_path, capacitors=CAPACITORS.replace("2.5e-16", "2.5e-1x"))
    message = stopped(tmp_path, "case_pair")
    assert "case_pair.spice:5" in message and "not a number" in message


def test_stage_net_label_off_li1_stops(tmp_path):
    double_cell(tmp_path, label=(2.5, 2.0), capacitors=CAPACITORS)
    assert "on no li1" in stopped(tmp_path, "case_pair")


def test_stage_net_without_label_stops(tmp_path):
    double_cell(tmp_path, capacitors=CAPACITORS)
    cell_gds(tmp_path / "gds", "case_pair", 2.76, height=5.44)
    assert "no li1 label q1" in stopped(tmp_path, "case_pair")


def test_sync2_stage_net_length_against_its_drawing(tmp_path):
    """q1's length in whs_sync2_1 against a sum of the centre lines that the stage helpers draw."""
    for half in ("lower", "upper"):
        subprocess.run([sys.executable, str(ROOT / "cells" / "whs_sync2_1" / f"draw_{half}.py"),
                        "--out", str(tmp_path / f"{half}.gds")], check=True, capture_output=True)
    layout, _ = stitch.stitch("whs_sync2_1", ROOT / "cells" / "whs_sync2_1" / "halves.sp",
                              tmp_path / "lower.gds", tmp_path / "upper.gds")
    stitch.write(layout, tmp_path / "whs_sync2_1.gds")

    # Each piece is counted once, where it does not overlap the piece it meets.
    column = stage.PIN_TOP - (stage.Y_HIGH - stage.HALF)
    link = abs(stage.STAGE_START - stage.COLUMN_Q1) - 2 * stage.HALF
    node = stage.NODE_LI1[1] - stage.NODE_LI1[0]
    crossing = 2 * kit.ROW_HEIGHT - 2 * stage.PIN_TOP

    # LOWER HALF
    # The plain stage is mirrored from the first stage's end, so its output node lands on
    # STAGE_START, and q1 runs on from it along the low row to the slave loop's data gate pad.
    data_row = stage.STAGE["out"] - stage.STAGE["data_slave"] - stage.HALF + stage.PAD_HALF
    pad = 2 * kit.LI1_LICON_END
    lower = column + link + node + data_row + pad

    # UPPER HALF
    # The second stage takes q1 on its input node alone, as the transmission gate's source.
    upper = column + link + node

    by_hand = lower + upper + crossing
    measured = report.stage_net_length(tmp_path / "whs_sync2_1.gds", "whs_sync2_1")
    assert abs(measured - by_hand) < 0.05 * by_hand
    # the same measure short of the data row would fail
    assert abs(measured - data_row - by_hand) > 0.05 * by_hand

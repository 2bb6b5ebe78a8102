import gdstk
import pytest

from whetsync import kit
from whetsync.layout import report


def cell_gds(gds_dir, cell, width, boundary=True):
    top = gdstk.Cell(cell)
    if boundary:
        top.add(gdstk.rectangle((0, 0), (width, 2.72), layer=kit.PR_BOUNDARY[0], datatype=kit.PR_BOUNDARY[1]))
    top.add(gdstk.rectangle((0, -0.24), (width, 0.24), layer=kit.MET1[0], datatype=kit.MET1[1]))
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
                 "--cells-dir", str(tmp_path / "cells")])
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

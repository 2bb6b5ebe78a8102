import os
import subprocess
import sys
from pathlib import Path

from klayout import db

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cdl"


def run_generate(tmp_path, cell, cdl, *extra):
    env = dict(os.environ, PYTHONHASHSEED="0", PYTHONPATH=str(ROOT))
    return subprocess.run(
        [sys.executable, "-m", "whetsync.layout.generate", cell, "--cdl", str(cdl),
         "--placement", str(tmp_path / "placement.json"), "--out", str(tmp_path / f"{cell}.gds"), *extra],
        cwd=ROOT, env=env, capture_output=True, text=True,
    )


def shapes(path, cell, layer):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    # A region made from an iterator refers back to the layout, so a flat copy is returned.
    region = db.Region(top.begin_shapes_rec(index))
    region.flatten()
    return region.dup()


def test_inverter_through_lclayout(tmp_path):
    result = run_generate(tmp_path, "case_inv", CASES / "good.cdl", "--new-placement")
    assert result.returncode == 0, result.stderr

    gds = tmp_path / "case_inv.gds"
    outline = shapes(gds, "case_inv", (235, 4)).bbox()
    assert (outline.width(), outline.height()) == (1380, 2720)
    assert shapes(gds, "case_inv", (68, 20)).interacting(db.Region(db.Box(0, -240, 1380, 240))).count() == 1
    for mcon in shapes(gds, "case_inv", (67, 44)).each():
        box = mcon.bbox()
        assert (box.width(), box.height()) == (170, 170)
    for layer in ((64, 20), (93, 44), (94, 20), (78, 44), (95, 20), (81, 4)):
        assert not shapes(gds, "case_inv", layer).is_empty(), layer


def test_same_layout_twice(tmp_path):
    first = run_generate(tmp_path, "case_inv", CASES / "good.cdl", "--new-placement")
    assert first.returncode == 0, first.stderr
    before = (tmp_path / "case_inv.gds").read_bytes()
    again = run_generate(tmp_path, "case_inv", CASES / "good.cdl")
    assert again.returncode == 0, again.stderr
    assert (tmp_path / "case_inv.gds").read_bytes() == before


def test_missing_placement_stops(tmp_path):
    result = run_generate(tmp_path, "case_inv", CASES / "good.cdl")
    assert result.returncode != 0
    assert "placement file" in result.stderr and "missing" in result.stderr
    assert not (tmp_path / "case_inv.gds").exists()


def test_garbled_cdl_stops_with_line(tmp_path):
    result = run_generate(tmp_path, "case_buf", CASES / "missing_ends.cdl", "--new-placement")
    assert result.returncode != 0
    assert "missing_ends.cdl:" in result.stderr
    assert not (tmp_path / "case_buf.gds").exists()

import os
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from whetsync import kit
from whetsync.layout import lef

REPOSITORY = Path(__file__).resolve().parents[1]
CELL = "lef_trial"
WIDTH = 0.92
HEIGHT = 2.72

BOUNDARY = kit.PR_BOUNDARY
NWELL, NWELL_PIN, NWELL_LABEL = kit.NWELL, kit.NWELL_PIN, kit.NWELL_LABEL
PWELL_PIN, PWELL_LABEL = kit.PWELL_PIN, kit.PWELL_LABEL
LI1, LI1_PIN, LI1_LABEL = kit.LI1, kit.LI1_PIN, kit.LI1_LABEL
MCON = kit.MCON
MET1, MET1_PIN, MET1_LABEL = kit.MET1, kit.MET1_PIN, kit.MET1_LABEL


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=layer[1]))


def pin(cell, layers, text, x0, y0, x1, y1):
    drawing, pin_layer, label_layer = layers
    if drawing:
        box(cell, drawing, x0, y0, x1, y1)
    box(cell, pin_layer, x0, y0, x1, y1)
    label(cell, label_layer, text, (x0 + x1) / 2, (y0 + y1) / 2)


def trial_gds(path, boundary=True, extra_pin=None):
    cell = gdstk.Cell(CELL)
    if boundary:
        box(cell, BOUNDARY, 0, 0, WIDTH, HEIGHT)

    # wells
    pin(cell, (NWELL, NWELL_PIN, NWELL_LABEL), "VPB", -0.19, 1.305, WIDTH + 0.19, 2.91)
    pin(cell, (None, PWELL_PIN, PWELL_LABEL), "VNB", 0, 0.105, WIDTH, 0.885)

    # rails, li1 strapped to met1
    for name, centre in (("VGND", 0.0), ("VPWR", HEIGHT)):
        pin(cell, (MET1, MET1_PIN, MET1_LABEL), name, 0, centre - 0.24, WIDTH, centre + 0.24)
        box(cell, LI1, 0, centre - 0.085, WIDTH, centre + 0.085)
        box(cell, MCON, 0.145, centre - 0.085, 0.315, centre + 0.085)

    # signals
    pin(cell, (LI1, LI1_PIN, LI1_LABEL), "A", 0.105, 0.985, 0.445, 1.355)
    pin(cell, (LI1, LI1_PIN, LI1_LABEL), "X", 0.6, 0.255, 0.83, 2.465)
    if extra_pin:
        pin(cell, (LI1, LI1_PIN, LI1_LABEL), extra_pin, 0.105, 1.6, 0.445, 1.9)

    # unlabelled shapes
    box(cell, LI1, 0.105, 0.3, 0.445, 0.6)
    box(cell, MET1, 0.3, 1.5, 0.6, 1.8)

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return path


def run_driver(*arguments, env=None):
    environment = dict(os.environ if env is None else env)
    environment["PYTHONPATH"] = str(REPOSITORY)
    return subprocess.run(
        [sys.executable, "-m", "whetsync.layout.lef", *arguments],
        env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True,
    )


def section(text, start, end):
    head, found, rest = text.partition(start + "\n")
    assert found, f"{start} missing"
    body, found, _ = rest.partition(end + "\n")
    assert found, f"{end} missing"
    return body


# DRIVER FAILURES

def test_missing_gds_is_named(tmp_path):
    out_dir = tmp_path / "lef"
    out_dir.mkdir()
    gds = tmp_path / "gds" / f"{CELL}.gds"

    result = run_driver(CELL, "--gds", str(gds), "--out", str(out_dir / f"{CELL}.lef"),
                        "--inputs", "A", "--outputs", "X")

    assert result.returncode != 0
    assert str(gds) in result.stderr
    assert list(out_dir.iterdir()) == []


def test_missing_magic_is_named(tmp_path):
    gds = trial_gds(tmp_path / f"{CELL}.gds")
    out_dir = tmp_path / "lef"
    out_dir.mkdir()
    empty_bin = tmp_path / "bin"
    empty_bin.mkdir()
    environment = dict(os.environ, PATH=str(empty_bin))

    result = run_driver(CELL, "--gds", str(gds), "--out", str(out_dir / f"{CELL}.lef"),
                        "--inputs", "A", "--outputs", "X", env=environment)

    assert result.returncode != 0
    assert "magic" in result.stderr
    assert list(out_dir.iterdir()) == []


def stand_in_magic(tmp_path, script):
    """PATH whose magic is a shell script, to give the writer a run that real Magic does not."""
    folder = tmp_path / "stand_in"
    folder.mkdir()
    magic = folder / "magic"
    magic.write_text("#!/bin/sh\n" + script)
    magic.chmod(0o755)
    return dict(os.environ, PATH=os.pathsep.join([str(folder), os.environ["PATH"]]))


def test_failed_magic_leaves_nothing(tmp_path):
    gds = trial_gds(tmp_path / f"{CELL}.gds")
    out_dir = tmp_path / "lef"
    out_dir.mkdir()
    environment = stand_in_magic(tmp_path, f'printf "MACRO {CELL}\\n" > "$LEF"\necho "write_lef: stand-in stopped"\nexit 1\n')

    result = run_driver(CELL, "--gds", str(gds), "--out", str(out_dir / f"{CELL}.lef"),
                        "--inputs", "A", "--outputs", "X", env=environment)

    assert result.returncode != 0
    assert "exit 1" in result.stderr and "stand-in stopped" in result.stderr
    assert list(out_dir.iterdir()) == []


def test_lef_without_macro_fails(tmp_path):
    gds = trial_gds(tmp_path / f"{CELL}.gds")
    out_dir = tmp_path / "lef"
    out_dir.mkdir()
    lef_text = "VERSION 5.7 ;\\nMACRO nokit\\n  CLASS CORE ;\\nEND nokit\\nEND LIBRARY\\n"
    environment = stand_in_magic(tmp_path, f'printf "{lef_text}" > "$LEF"\n')

    result = run_driver(CELL, "--gds", str(gds), "--out", str(out_dir / f"{CELL}.lef"),
                        "--inputs", "A", "--outputs", "X", env=environment)

    assert result.returncode != 0
    assert f"no MACRO {CELL}" in result.stderr
    assert list(out_dir.iterdir()) == []


# MAGIC RUNS

def test_trial_cell_lef(tmp_path):
    gds = trial_gds(tmp_path / f"{CELL}.gds")
    outputs = []
    for run in ("first", "second"):
        out = tmp_path / run / "lef" / f"{CELL}.lef"
        result = run_driver(CELL, "--gds", str(gds), "--out", str(out), "--site", "unithd",
                            "--inputs", "A", "--outputs", "X")
        assert result.returncode == 0, result.stderr
        assert [path.name for path in out.parent.iterdir()] == [out.name]
        outputs.append(out.read_bytes())

    assert outputs[0] == outputs[1]
    text = outputs[0].decode()
    macro = section(text, f"MACRO {CELL}", f"END {CELL}")

    assert "  CLASS CORE ;" in macro
    assert "  SIZE 0.920 BY 2.720 ;" in macro
    assert "  SYMMETRY X Y ;" in macro
    assert "  SITE unithd ;" in macro

    pins = {
        "A": ("INPUT", "SIGNAL", "li1", "0.105 0.985 0.445 1.355"),
        "X": ("OUTPUT", "SIGNAL", "li1", "0.600 0.255 0.830 2.465"),
        "VGND": ("INOUT", "GROUND", "met1", "0.000 -0.240 0.920 0.240"),
        "VPWR": ("INOUT", "POWER", "met1", "0.000 2.480 0.920 2.960"),
        "VPB": ("INOUT", "POWER", "nwell", "-0.190 1.305 1.110 2.910"),
        "VNB": ("INOUT", "GROUND", "pwell", "0.000 0.105 0.920 0.885"),
    }
    for name, (direction, use, layer, rect) in pins.items():
        body = section(macro, f"  PIN {name}", f"  END {name}")
        layers = [line.split()[1] for line in body.splitlines() if line.split()[:1] == ["LAYER"]]
        assert f"DIRECTION {direction} ;" in body, name
        assert f"USE {use} ;" in body, name
        assert layers == [layer], name
        assert f"RECT {rect} ;" in body, name
    for name in ("VGND", "VPWR"):
        assert "SHAPE ABUTMENT ;" in section(macro, f"  PIN {name}", f"  END {name}")

    obstruction = section(macro, "  OBS", "  END")
    li1, _, met1 = obstruction.partition("LAYER met1 ;")
    assert "LAYER li1 ;" in li1
    for rect in ("0.000 -0.085 0.920 0.085", "0.000 2.635 0.920 2.805", "0.105 0.300 0.445 0.600"):
        assert f"RECT {rect} ;" in li1
    assert "RECT 0.300 1.500 0.600 1.800 ;" in met1
    assert [line.split()[1] for line in obstruction.splitlines() if "LAYER" in line] == ["li1", "met1"]


def test_unlisted_port_fails(tmp_path):
    gds = trial_gds(tmp_path / f"{CELL}.gds", extra_pin="B")
    out_dir = tmp_path / "lef"

    result = run_driver(CELL, "--gds", str(gds), "--out", str(out_dir / f"{CELL}.lef"),
                        "--inputs", "A", "--outputs", "X")

    assert result.returncode != 0
    assert "port B" in result.stderr
    assert not out_dir.exists() or list(out_dir.iterdir()) == []


def test_missing_port_fails(tmp_path):
    gds = trial_gds(tmp_path / f"{CELL}.gds")
    out_dir = tmp_path / "lef"

    result = run_driver(CELL, "--gds", str(gds), "--out", str(out_dir / f"{CELL}.lef"),
                        "--inputs", "A", "B", "--outputs", "X")

    assert result.returncode != 0
    assert "port B" in result.stderr
    assert not out_dir.exists() or list(out_dir.iterdir()) == []


def test_missing_boundary_fails(tmp_path):
    gds = trial_gds(tmp_path / f"{CELL}.gds", boundary=False)
    out_dir = tmp_path / "lef"

    result = run_driver(CELL, "--gds", str(gds), "--out", str(out_dir / f"{CELL}.lef"),
                        "--inputs", "A", "--outputs", "X")

    assert result.returncode != 0
    assert "prBoundary" in result.stderr
    assert not out_dir.exists() or list(out_dir.iterdir()) == []


def test_unknown_cell_fails(tmp_path):
    gds = trial_gds(tmp_path / f"{CELL}.gds")

    result = run_driver("nokit", "--gds", str(gds), "--out", str(tmp_path / "nokit.lef"),
                        "--inputs", "A", "--outputs", "X")

    assert result.returncode != 0
    assert "nokit not found" in result.stderr
    assert not (tmp_path / "nokit.lef").exists()

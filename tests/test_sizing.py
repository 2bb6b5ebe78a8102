import json
from argparse import Namespace
from collections import Counter
from pathlib import Path

import pytest

from whetsync.cdl import CHANNELS, read_cdl
from whetsync.char import spice
from whetsync.kit import ROW_HEIGHT, SITE_WIDTH
from whetsync.layout import stage
from whetsync.study import clock, meta, sizing
from whetsync.study.schmitt import StudyError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizing"
CDL = ROOT / "cells" / "whs_sync2_1" / "whs_sync2_1.cdl"
ONE_FINGER_CDL = CASES / "whs_sync2_1_one_finger.cdl"     # the CDL at 25182aa, before the resize
WIRING = CASES / "wiring.spice"
CAPACITORS = [line for line in WIRING.read_text().splitlines() if line.startswith("C")]

BASE = sizing.Point("base")
DRAWN = sizing.Point("chosen", {"master_inv": (3, 3), "master_data": (3, 3), "slave_inv": (3, 3),
                                "slave_data": (3, 3), "phase_p": (1, 3)}, ("master", "slave"))
UNEVEN = sizing.Point("uneven", {"master_inv": (1, 3), "master_data": (2, 1), "slave_clock": (2, 2),
                                 "phase_n": (2, 1)}, ("master",))


def devices(text):
    """(CDL name, nets, model, w, l) of each device line of a sized netlist."""
    found = []
    for line in text.splitlines():
        if line.startswith("X"):
            words = line.split()
            values = dict(word.split("=") for word in words[6:])
            found.append((words[0][1:].rsplit("_", 1)[0], tuple(words[1:5]), words[5], values["w"], values["l"]))
    return found


def unnamed(text):
    return [line.split(" ", 1)[1] if line.startswith("X") else line for line in text.splitlines()]


# NETLIST
def test_fingers_by_group_and_channel():
    counts = Counter((sizing.group_of(name), CHANNELS[model])
                     for name, _, model, _, _ in devices(sizing.netlist(UNEVEN, CDL, WIRING)))
    for group in sizing.GROUPS:
        n, p = UNEVEN.fingers.get(group, (1, 1))
        assert (counts[group, "nmos"], counts[group, "pmos"]) == (n, p), group


@pytest.mark.parametrize("point", [BASE, DRAWN, UNEVEN], ids=lambda point: point.name)
def test_loop_p_devices_follow_low_vt(point):
    for name, _, model, _, _ in devices(sizing.netlist(point, CDL, WIRING)):
        group = sizing.group_of(name)
        if group is None or CHANNELS[model] != "pmos":
            continue
        low = any(group in sizing.LOOPS[loop] for loop in point.low_vt)
        assert model == (sizing.LOW_VT if low else sizing.HIGH_VT), name


@pytest.mark.parametrize("point", [BASE, DRAWN, UNEVEN], ids=lambda point: point.name)
def test_one_finger_and_resized_cdl_give_one_netlist(point):
    old = sizing.netlist(point, ONE_FINGER_CDL, WIRING)
    new = sizing.netlist(point, CDL, WIRING)
    assert unnamed(old) == unnamed(new)
    assert old != new


def test_ungrouped_devices_as_in_the_cdl():
    found = devices(sizing.netlist(DRAWN, CDL, WIRING))
    ungrouped = [device for device in read_cdl(CDL, sizing.CELL).devices if sizing.group_of(device.name) is None]
    assert ungrouped
    for device in ungrouped:
        copies = [entry for entry in found if entry[0] == device.name]
        nets = (device.drain, device.gate, device.source, device.body)
        assert copies == [(device.name, nets, device.model, f"{device.w:g}", f"{device.l:g}")] * device.m


def test_wiring_capacitors_copied():
    lines = sizing.netlist(DRAWN, CDL, WIRING).splitlines()
    assert lines[1] == f".subckt {sizing.CELL} CLK D VGND VNB VPB VPWR Q"
    assert [line for line in lines if line.startswith("C")] == CAPACITORS
    assert lines[-len(CAPACITORS) - 1:] == CAPACITORS + [f".ends {sizing.CELL}"]


def test_missing_wiring_stops(tmp_path):
    with pytest.raises(StudyError, match="no extracted netlist"):
        sizing.netlist(DRAWN, CDL, tmp_path / "absent.spice")


def test_wiring_without_capacitor_stops(tmp_path):
    wiring = tmp_path / "wiring.spice"
    wiring.write_text("".join(line + "\n" for line in WIRING.read_text().splitlines() if not line.startswith("C")))
    with pytest.raises(StudyError, match="no wiring capacitors"):
        sizing.netlist(DRAWN, CDL, wiring)


def test_capacitor_to_a_foreign_net_stops(tmp_path):
    wiring = tmp_path / "wiring.spice"
    wiring.write_text(WIRING.read_text().replace("Cw3 q1 s1", "Cw3 q1 s9"))
    with pytest.raises(StudyError, match="Cw3 q1 s9"):
        sizing.netlist(DRAWN, CDL, wiring)


# POINTS
def test_points_read(tmp_path):
    path = tmp_path / "points.json"
    path.write_text(json.dumps([{"name": "base"}, DRAWN.describe()]))
    assert sizing.read_points(path) == [BASE, DRAWN]


@pytest.mark.parametrize("text, message", [
    ('[{"name": "base"},', "not JSON"),
    ('[{"name": "wide", "fingers": {"master_buffer": [2, 2]}}]', "unknown groups master_buffer"),
    ('[{"name": "third", "low_vt": ["output"]}]', "unknown groups output"),
    ('[{"name": "none", "fingers": {"slave_inv": [0, 2]}}]', "has no finger"),
    ('[{"name": "base"}, {"name": "base", "low_vt": ["slave"]}]', "two points share a name"),
    ('[{"fingers": {"slave_inv": [2, 2]}}]', "not an object with a name"),
], ids=["not_json", "unknown_group", "unknown_loop", "zero_fingers", "same_name", "no_name"])
def test_garbled_points_stop(tmp_path, text, message):
    path = tmp_path / "points.json"
    path.write_text(text)
    with pytest.raises(StudyError, match=message):
        sizing.read_points(path)


@pytest.mark.parametrize("text", [
    '{"name": "base"}',
    '[{"name": "half", "fingers": {"slave_inv": [2.5, 2]}}]',
    '[{"name": "three", "fingers": {"slave_inv": [1, 2, 3]}}]',
    '[{"name": "typo", "finger": {"slave_inv": [3, 3]}}]',
    '[["base"]]',
    '[{"name": null}]',
    '[{"name": "list", "fingers": [["slave_inv", 3, 3]]}]',
], ids=["object", "fraction", "three_counts", "unknown_key", "not_an_object", "null_name", "fingers_as_list"])
def test_more_garbled_points_stop(tmp_path, text):
    path = tmp_path / "points.json"
    path.write_text(text)
    with pytest.raises(StudyError):
        sizing.read_points(path)


def test_missing_points_file_stops(tmp_path):
    with pytest.raises(StudyError, match="no sizing points"):
        sizing.read_points(tmp_path / "points.json")


# AREA
def test_estimated_sites():
    assert sizing.estimated_sites(BASE) == 18
    assert sizing.estimated_sites(DRAWN) == stage.HALF_SITES
    assert sizing.estimated_area(DRAWN) == pytest.approx(stage.HALF_SITES * SITE_WIDTH * 2 * ROW_HEIGHT, abs=1e-9)


# TABLE
def test_rst_table_aligns_columns():
    lines = sizing.rst_table(["point", "tau (ps)", "area"], [["base", "61.20", "45.04"], ["svt_i33_d33_ck13", "7.5", ""]])
    assert lines == [
        "================  ========  =====",
        "point             tau (ps)  area",
        "================  ========  =====",
        "base              61.20     45.04",
        "svt_i33_d33_ck13  7.5",
        "================  ========  =====",
    ]


MEASURED = {"tau_slope_s": 60e-12, "local_slope_s": [60e-12, 61.2e-12], "bend": {"capture": 0.02, "master": 0.01, "slave": 0.03},
           "settled": True, "tau_master_s": 55e-12, "tau_slave_s": 65e-12, "critical_s": 20e-12, "clock_to_q1_s": 150e-12,
           "cap_f": 2.5e-15, "energy_idle_j": 1e-13, "energy_toggle_j": 2e-13, "loop_gate_um": 15.96, "phase_gate_um": 2.1,
           "runs": 200, "minutes": 1.5}


def write_json(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")


def sweep(tmp_path):
    """A sweep of three points at tt, one of them failed, beside the kit pair's records."""
    corner = spice.corners()["tt"]
    made = {"corner": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp}
    kit = {key: 1e-10 for key in meta.FIGURES}
    kit["slower_tau_s"] = 50e-12
    write_json(tmp_path / "study" / "dfxtp_1_tt.json", {**made, "figures": kit})
    clock_kit = {key: 4e-15 for key in clock.KEYS}
    clock_kit["energy_idle_j"] = 8e-14
    write_json(tmp_path / "study" / "clock_dfxtp_1_tt.json", {**made, "figures": clock_kit})

    broken = sizing.Point("broken", {"slave_inv": (2, 2)}, ("slave",))
    write_json(tmp_path / "points.json", [BASE.describe(), DRAWN.describe(), broken.describe()])
    for point in (BASE, DRAWN):
        write_json(tmp_path / "out" / "tt" / point.name / "point.json",
                   {"point": point.describe(), "corner": "tt", "wiring": str(WIRING), "digest": "0123abcd", "figures": MEASURED})
    write_json(tmp_path / "out" / "tt" / "broken" / "point.json",
               {"point": broken.describe(), "corner": "tt", "digest": "0123abcd", "error": "ngspice stopped"})
    (tmp_path / "choice.rst").write_text("We drew chosen, the smallest point within the pair's tau.\n")
    return Namespace(points=str(tmp_path / "points.json"), chosen="chosen", out=str(tmp_path / "out"),
                     study=str(tmp_path / "study"), cdl=str(CDL), wiring=str(WIRING), choice=str(tmp_path / "choice.rst"),
                     rst=str(tmp_path / "sizing.rst"))


def table_rows(lines, title):
    """Rows of the first table after a section title, as lists of words."""
    start = lines.index(title)
    rules = [index for index in range(start, len(lines)) if lines[index].startswith("==")][:3]
    return [line.split() for line in lines[rules[1] + 1:rules[2]]]


def test_table_of_a_sweep(tmp_path):
    arguments = sweep(tmp_path)
    sizing.table_main(arguments)
    lines = Path(arguments.rst).read_text().splitlines()

    assert table_rows(lines, "Sizings") == [
        ["base", "1/1", "1/1", "1/1", "1/1", "1/1", "1/1", "1/1", "hvt"],
        ["chosen", "3/3", "3/3", "1/1", "3/3", "3/3", "1/1", "1/3", "svt"],
        ["broken", "1/1", "1/1", "1/1", "2/2", "1/1", "1/1", "1/1", "svt"],
    ]
    figures = table_rows(lines, "Figures at tt")
    assert figures[1] == ["chosen", "60.00", "2.0", "55.00", "65.00", "130.0", "150.0", "2.500", "100.00", "125.0",
                          f"{stage.HALF_SITES * SITE_WIDTH * 2 * ROW_HEIGHT:.2f}"]
    assert figures[0][-1] == f"{18 * SITE_WIDTH * 2 * ROW_HEIGHT:.2f}"
    assert figures[2] == ["broken", "failed"]
    assert "Figures at ss" not in lines
    assert "- broken at tt: ngspice stopped" in lines
    assert lines[-1] == "We drew chosen, the smallest point within the pair's tau."
    assert "0123abcd" in lines[3]


@pytest.mark.parametrize("digest", ["4567ef01", None], ids=["another_run", "no_digest"])
def test_table_of_records_from_two_runs_stops(tmp_path, digest):
    arguments = sweep(tmp_path)
    path = tmp_path / "out" / "tt" / "base" / "point.json"
    data = json.loads(path.read_text())
    data["digest"] = digest
    write_json(path, data)
    with pytest.raises(StudyError, match="2 sets of inputs"):
        sizing.table_main(arguments)
    assert not Path(arguments.rst).exists()


@pytest.mark.parametrize("missing", [("chosen",), ("base", "chosen", "broken")], ids=["chosen", "all"])
def test_table_without_the_chosen_point_at_tt_stops(tmp_path, missing):
    arguments = sweep(tmp_path)
    for name in missing:
        (tmp_path / "out" / "tt" / name / "point.json").unlink()
    with pytest.raises(StudyError, match="no result of point chosen at tt"):
        sizing.table_main(arguments)
    assert not Path(arguments.rst).exists()


def test_table_of_an_unknown_chosen_point_stops(tmp_path):
    arguments = sweep(tmp_path)
    arguments.chosen = "drawn"
    with pytest.raises(StudyError, match="no point drawn"):
        sizing.table_main(arguments)

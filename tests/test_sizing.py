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
from whetsync.study.bench import StudyError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sizing"
CDL = ROOT / "cells" / "whs_sync2_1" / "whs_sync2_1.cdl"
ONE_FINGER_CDL = CASES / "whs_sync2_1_one_finger.cdl"     # the CDL at 25182aa, before the resize
RESOLUTION_CDL = CASES / "whs_sync2_1_resolution.cdl"     # the CDL at 6ace47b, sized for resolution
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
    resized = sizing.netlist(point, RESOLUTION_CDL, WIRING)
    assert unnamed(old) == unnamed(resized) == unnamed(sizing.netlist(point, CDL, WIRING))
    assert old != resized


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
@pytest.mark.parametrize("point, sites, why", [
    (sizing.Point("svt", {}, ("master", "slave")), 18, ""),
    (sizing.Point("svt_ck2", {"phase_p": (1, 2)}, ("master", "slave")), 19, ""),
    (sizing.Point("svt_ck3", {"phase_p": (1, 3)}, ("master", "slave")), 20, ""),
    (BASE, 18, "pfet_01v8"),
    (DRAWN, 24, "upper half"),
    (UNEVEN, 22, "one finger count"),
    (sizing.Point("even", {group: (2, 2) for group in ("master_inv", "master_data", "slave_inv", "slave_data")},
                  ("master", "slave")), 22, "diffusion break"),
], ids=["svt", "svt_ck2", "svt_ck3", "hvt", "resolution", "uneven", "even"])
def test_sites_and_drawing(point, sites, why):
    found, text = sizing.sites_of(point)
    assert found["cell"] == sites
    assert (why in text) if why else text == ""
    assert sizing.estimated_area(point) == pytest.approx(sites * SITE_WIDTH * 2 * ROW_HEIGHT, abs=1e-9)


def test_sites_follow_the_drawn_halves():
    found, _ = sizing.sites_of(sizing.Point("svt", {}, ("master", "slave")))
    assert found == {**stage.Frame(1, 1).half_sites, "cell": 18, "drivers": "lower"}


# WIRING
def test_wiring_scaled():
    lines = sizing.netlist(DRAWN, CDL, WIRING, scale=0.5).splitlines()
    scaled = [line for line in lines if line.startswith("C")]
    assert [line.split()[:3] for line in scaled] == [line.split()[:3] for line in CAPACITORS]
    assert [float(line.split()[3]) for line in scaled] == pytest.approx([float(line.split()[3]) / 2 for line in CAPACITORS])


def test_capacitor_without_a_value_stops(tmp_path):
    wiring = tmp_path / "wiring.spice"
    wiring.write_text(WIRING.read_text().replace("Cw0 CLK VGND 1.817e-17", "Cw0 CLK VGND 18f"))
    with pytest.raises(StudyError, match="no value in farads"):
        sizing.netlist(DRAWN, CDL, wiring, scale=0.5)


@pytest.mark.parametrize("size, sites", [("12.420", 27), ("8.280", 18)])
def test_wiring_width_from_the_lef(tmp_path, size, sites):
    lef = tmp_path / "cell.lef"
    lef.write_text(f"MACRO whs_sync2_1\n  SIZE {size} BY 5.440 ;\nEND whs_sync2_1\n")
    assert sizing.wiring_width(lef) == sites


@pytest.mark.parametrize("text", ["MACRO whs_sync2_1\nEND whs_sync2_1\n", "  SIZE wide BY 5.440 ;\n",
                                  "MACRO whs_sync2_1\n  SIZE 8.300 BY 5.440 ;\nEND whs_sync2_1\n"],
                         ids=["no_size", "garbled", "off_the_site"])
def test_unreadable_wiring_width_stops(tmp_path, text):
    lef = tmp_path / "cell.lef"
    lef.write_text(text)
    with pytest.raises(StudyError):
        sizing.wiring_width(lef)


def test_missing_wiring_lef_stops(tmp_path):
    with pytest.raises(StudyError, match="no LEF"):
        sizing.wiring_width(tmp_path / "absent.lef")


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
            "tau_master_s": 55e-12, "tau_slave_s": 65e-12, "critical_s": 20e-12, "clock_to_q1_s": 150e-12,
            "cap_f": 2.5e-15, "energy_idle_j": 1e-13, "energy_toggle_j": 2e-13, "vdd": 1.8,
            "monotonic": {"passed": True, "text": "kept"}, "race": {"m2_peak_pct": 7.2, "q_early": 0, "q_missing": 0},
            "sites": {"lower": 18, "upper": 18, "cell": 18, "drivers": "lower"}, "drawable": True, "why": "",
            "loop_gate_um": 15.96, "phase_gate_um": 2.1, "runs": 200, "minutes": 1.5}
SVT = sizing.Point("svt", {}, ("master", "slave"))
WIDE = sizing.Point("svt_ck2", {"phase_p": (1, 2)}, ("master", "slave"))


def write_json(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")


def sweep(tmp_path):
    """A sweep of three points at tt and ss, one of them failed at tt, beside the kit pair's records."""
    for name in ("tt", "ss"):
        corner = spice.corners()[name]
        made = {"corner": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp}
        kit = {key: 1e-10 for key in meta.FIGURES}
        kit["slower_tau_s"] = 80e-12
        write_json(tmp_path / "study" / f"dfxtp_1_{name}.json", {**made, "figures": kit})
        clock_kit = {key: 4e-15 for key in clock.KEYS}
        clock_kit["energy_idle_j"] = 8e-14
        write_json(tmp_path / "study" / f"clock_dfxtp_1_{name}.json", {**made, "figures": clock_kit})

    broken = sizing.Point("broken", {"slave_inv": (3, 3)}, ("slave",))
    write_json(tmp_path / "points.json", [SVT.describe(), WIDE.describe(), broken.describe()])
    for name in ("tt", "ss"):
        for point, sites in ((SVT, 18), (WIDE, 19)):
            figures = {**MEASURED, "sites": {**MEASURED["sites"], "cell": sites}, "race": MEASURED["race"] if name == "tt" else None}
            write_json(tmp_path / "out" / name / point.name / "point.json",
                       {"point": point.describe(), "corner": name, "wiring": str(WIRING), "digest": "0123abcd", "figures": figures})
        record = {"point": broken.describe(), "corner": name, "digest": "0123abcd"}
        if name == "tt":
            record["error"] = "ngspice stopped"
        else:
            record["figures"] = MEASURED
        write_json(tmp_path / "out" / name / "broken" / "point.json", record)
    (tmp_path / "choice.rst").write_text("We drew svt, the narrowest point within 90% of the pair's tau.\n")
    return Namespace(points=str(tmp_path / "points.json"), out=str(tmp_path / "out"),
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
        ["svt", "1/1", "1/1", "1/1", "1/1", "1/1", "1/1", "1/1", "svt", "yes"],
        ["svt_ck2", "1/1", "1/1", "1/1", "1/1", "1/1", "1/1", "1/2", "svt", "yes"],
        ["broken", "1/1", "1/1", "1/1", "3/3", "1/1", "1/1", "1/1", "svt", "no"],
    ]
    figures = table_rows(lines, "Figures at tt")
    # 100 fJ idle and 2.5 fF at 1.8 V give 108.10 fJ with the drivers' share
    assert figures[0] == ["svt", "60.00", "2.0", "55.00", "65.00", "81.2", "150.0", "2.500", "100.00", "108.10", "125.0",
                          "yes", "7.20", "18"]
    assert figures[2] == ["broken", "failed"]
    assert table_rows(lines, "Figures at ss")[0][-2:] == ["yes", "18"]
    assert "- broken at tt: ngspice stopped" in lines
    assert "The chosen point is svt." in " ".join(lines)
    verdicts = table_rows(lines, "Verdicts")
    assert verdicts[0][:2] == ["svt", "18"] and verdicts[0][-1] == "chosen"
    assert lines[-1] == "We drew svt, the narrowest point within 90% of the pair's tau."
    assert "0123abcd" in lines[3]


@pytest.mark.parametrize("digest", ["4567ef01", None], ids=["another_run", "no_digest"])
def test_table_of_records_from_two_runs_stops(tmp_path, digest):
    arguments = sweep(tmp_path)
    path = tmp_path / "out" / "tt" / "svt" / "point.json"
    data = json.loads(path.read_text())
    data["digest"] = digest
    write_json(path, data)
    with pytest.raises(StudyError, match="2 sets of inputs"):
        sizing.table_main(arguments)
    assert not Path(arguments.rst).exists()


def test_table_of_a_point_run_at_one_corner_stops(tmp_path):
    arguments = sweep(tmp_path)
    (tmp_path / "out" / "ss" / "svt" / "point.json").unlink()
    with pytest.raises(StudyError, match="svt"):
        sizing.table_main(arguments)
    assert not Path(arguments.rst).exists()


def test_table_of_a_point_never_run_stops(tmp_path):
    arguments = sweep(tmp_path)
    for name in ("tt", "ss"):
        (tmp_path / "out" / name / "svt_ck2" / "point.json").unlink()
    with pytest.raises(StudyError, match="no record of svt_ck2 at either corner"):
        sizing.table_main(arguments)

# DRAWN VARIANTS
HALVES = ROOT / "cells" / "whs_sync2_1" / "halves.sp"


@pytest.mark.parametrize("path", [CDL, HALVES], ids=["cdl", "halves"])
def test_variant_of_the_drawn_point_is_the_committed_netlist(path):
    assert sizing.variant_text(SVT, path.read_text(), path) == path.read_text()


def test_variant_fingers_and_models(tmp_path):
    point = sizing.Point("wide", {"phase_p": (1, 3), "master_inv": (3, 2)}, ("slave",))
    path = tmp_path / "wide.cdl"
    path.write_text(sizing.variant_text(point, CDL.read_text(), CDL))
    found = read_cdl(path, sizing.CELL).devices
    names = Counter(device.name for device in found)
    assert all(count == 1 for count in names.values())
    counts = Counter((sizing.group_of(device.name), CHANNELS[device.model]) for device in found)
    assert counts["phase_p", "pmos"] == 3 and counts["phase_p", "nmos"] == 1
    assert counts["master_inv", "nmos"] == 3 and counts["master_inv", "pmos"] == 2
    assert {device.name for device in found if sizing.group_of(device.name) == "phase_p"} == {"MMNck2", "MMPck2a", "MMPck2b", "MMPck2c"}
    models = {device.name: device.model for device in found}
    assert models["MMP1mia"] == sizing.HIGH_VT and models["MMP1si"] == sizing.LOW_VT
    assert len(found) == len(read_cdl(CDL, sizing.CELL).devices) + 2 + 2 + 1


def test_variant_of_a_device_without_model_stops():
    text = CDL.read_text().replace("MMN1mi m1_b m1 VGND VNB sky130_fd_pr__nfet_01v8", "MMN1mi m1_b m1 VGND VNB")
    with pytest.raises(StudyError, match="MMN1mi has no model"):
        sizing.variant_text(SVT, text, CDL)


def test_drawn_variant_is_extracted(tmp_path):
    netlist = sizing.drawn(WIDE, tmp_path)
    devices = [line for line in netlist.read_text().splitlines() if line.startswith("X")]
    assert len(devices) == len(read_cdl(CDL, sizing.CELL).devices) + 1
    assert (tmp_path / "cells" / "whs_sync2_1" / "halves.sp").read_text().count("MMPck2") == 2

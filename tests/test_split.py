import shutil
from pathlib import Path

import pytest

from whetsync.char import clockload, spice
from whetsync.study import meta, split
from whetsync.study.bench import StudyError
from serial_pool import FakePool

ROOT = Path(__file__).resolve().parents[1]
SYNC_CDL = ROOT / "cells" / "whs_sync2_1" / "whs_sync2_1.cdl"
FJ = 1e-15
VDD = 1.8
PAIR = meta.SUBJECTS["sky130_fd_sc_hd__dfxtp_1"]
SYNC = meta.SUBJECTS["whs_sync2_1"]

# A CLOCKED CHAIN
# Two inverters from CLK, each into its own capacitor, and a buffer from D to Q. Node a holds 30 fF
# to VGND and 10 fF to VPWR, so its group pays 40 fF a cycle and the capacitor to VPWR nets zero.
CHAIN = """* a clocked chain
.subckt chain CLK D VGND VNB VPB VPWR Q
X1 a CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 VPWR CLK a VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
C1 a VGND 30e-15
C2 a VPWR 10e-15
X3 b a VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X4 b a VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15
C3 b VGND 60e-15
X5 dn D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X6 dn D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
X7 Q dn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X8 Q dn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ends chain
"""
CHAIN_SUBJECT = meta.Subject("chain", "chain", 1, ("a", "b"), ("dn", "Q"), {"a": 1, "b": 0})
CHAIN_GROUPS = {"first": {"a"}, "second": {"b"}, "output": {"dn", "Q"}}


def chain_plan(cell, driven, subject):
    return {key: set(nets) for key, nets in CHAIN_GROUPS.items()}


def write(path, text):
    path.write_text(text)
    return path


def kit_flop(path):
    """The kit's own netlist of dfxtp_1, its # dropped as the extraction writes the nets."""
    library = spice.pdk_root() / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not library.is_file():
        pytest.fail(f"no kit netlist at {library}")
    lines, inside = [], False
    for line in library.read_text().splitlines():
        inside = inside or line.startswith(".subckt sky130_fd_sc_hd__dfxtp_1 ")
        if inside:
            lines.append(line.replace("#", ""))
            if line.startswith(".ends"):
                break
    return write(path, "\n".join(lines) + "\n")


def groups_of(members):
    return {key: sorted(device.channel() + (device.gate,) for device in devices) for key, devices in members.items()}


# THE METHOD ON A HAND CASE
def test_each_group_of_a_clocked_chain_pays_its_own_capacitance(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    corner = spice.corners()["tt"]
    netlist = write(tmp_path / "chain.spice", CHAIN)
    found = split.split_subject(CHAIN_SUBJECT, chain_plan, corner, netlist, spice.header(corner), tmp_path / "run")

    # Each part is C VDD^2 and a share of its devices and of the next gate, under 12% here.
    first, second = found.parts["first"][0], found.parts["second"][0]
    assert 40 * FJ * VDD ** 2 < first < 1.12 * 40 * FJ * VDD ** 2
    assert 60 * FJ * VDD ** 2 < second < 1.12 * 60 * FJ * VDD ** 2
    assert abs(found.parts["output"][0]) < 0.01 * FJ
    assert abs(found.rest) < 0.001 * found.bench
    assert split.check_sum([first, second, found.parts["output"][0]], found.bench) == pytest.approx(0, abs=1e-3)
    moved = (tmp_path / "run" / "split.spice").read_text()
    assert "X2 supply_first CLK a VPB" in moved and "X4 b a supply_second VPB" in moved
    assert "C2 a VPWR 10e-15" in moved


def test_the_bench_deck_gives_each_copy_its_own_supply_sources(tmp_path):
    netlist = write(tmp_path / "cells.spice", ".subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q supply_clock\n.ends\n")
    text, _ = clockload.deck(PAIR, netlist, "* head\n", VDD, runs=split.RUNS, supplies=["supply_clock"], prefix="split_")
    assert "vsupply_clock_1 supply_clock_1 0 {vdd}" in text and "vsupply_clock_2 supply_clock_2 0 {vdd}" in text
    assert "x2 CLK q1 0 0 VPWR VPWR Q supply_clock_2 sky130_fd_sc_hd__dfxtp_1" in text
    writes = [line for line in text.splitlines() if line.startswith("write")]
    assert [line.split()[1] for line in writes] == ["split_low.raw", "split_high.raw"]
    assert all(line.endswith("i(vsupply_clock_1) i(vsupply_clock_2)") for line in writes)


# THE SUM
@pytest.mark.parametrize("share, passes", [(0.0, True), (0.03, True), (-0.03, True), (0.03001, False), (-0.03001, False)])
def test_a_sum_3_percent_off_passes_and_one_just_past_fails(share, passes):
    bench = 79 * FJ
    parts = [0.25 * bench * (1 + share), 0.5 * bench * (1 + share), 0.25 * bench * (1 + share)]
    if passes:
        assert split.check_sum(parts, bench) == pytest.approx(share, abs=1e-12)
    else:
        with pytest.raises(StudyError, match="beyond 3%"):
            split.check_sum(parts, bench)


@pytest.mark.parametrize("parts, bench", [([1 * FJ, float("nan")], 2 * FJ), ([1 * FJ], 0.0), ([1 * FJ], None)])
def test_a_sum_of_figures_that_are_not_numbers_fails(parts, bench):
    with pytest.raises(StudyError, match="not all numbers"):
        split.check_sum(parts, bench)


def found_split(subject, bench, shares):
    parts = {key: [bench * share / subject.copies] * subject.copies for key, share in shares.items()}
    return split.Split(subject.name, subject.cell, subject.copies, bench, parts, 0.001 * bench, {key: 2 for key in shares})


def test_the_tool_prints_every_part_and_fails_on_a_sum_beyond_3_percent_with_no_report(tmp_path, monkeypatch, capsys):
    shares = {"sync2_1": {"drivers": 0.92, "stage1": 0.05, "stage2": 0.02, "output": 0.0},
              "dfxtp_1": {"clock": 0.97, "master": 0.01, "slave": 0.01, "output": 0.0}}

    def job(arguments):
        subject = meta.SUBJECTS[arguments[0]]
        return found_split(subject, 80 * FJ, shares[subject.name]), None

    netlists = [str(write(tmp_path / name, "* netlist\n")) for name in ("cell.spice", "pair.spice")]
    arguments = ["whs_sync2_1", "--netlist", netlists[0], "--reference-netlist", netlists[1], "--runs", str(tmp_path / "runs")]
    monkeypatch.setattr(split.multiprocessing, "Pool", FakePool)
    monkeypatch.setattr(split, "job", job)
    assert split.main(arguments + ["--out", str(tmp_path / "pass.md")]) == 0
    out = capsys.readouterr().out
    assert "sync2_1 phase drivers: 73.600 fJ, 92.00%" in out and "dfxtp_1 clock inverters: 38.800 fJ, 97.00%" in out
    assert "sync2_1 sum of the groups: 79.200 fJ against the bench's 80.000 fJ" in out
    report = (tmp_path / "pass.md").read_text()
    assert "| stage 1 | 2 | 4.00 | 5.0% |" in report and "| master latch | 2 | 0.40 | 0.40 | 0.40 | 1.0% |" in report

    shares["sync2_1"]["drivers"] = 0.895
    assert split.main(arguments + ["--out", str(tmp_path / "pass.md")]) == 1
    captured = capsys.readouterr()
    assert "sync2_1 phase drivers: 71.600 fJ, 89.50%" in captured.out
    assert "sync2_1: the groups add up to 77.200 fJ, -3.50% from the bench's 80.000 fJ, beyond 3%" in captured.err
    assert not (tmp_path / "pass.md").exists()


# FAILURES
def test_a_device_in_no_group_or_in_two_fails(tmp_path):
    stray = CHAIN.replace(".ends chain", "X9 c b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends chain")
    cell = split.read_cell(write(tmp_path / "stray.spice", stray), "chain")
    with pytest.raises(StudyError, match="X9 drives c, which is in no group"):
        split.classify(cell, split.driven_nets(cell), chain_plan(cell, None, None))
    cell = split.read_cell(write(tmp_path / "chain.spice", CHAIN), "chain")
    with pytest.raises(StudyError, match="drives b, which is in second and output"):
        split.classify(cell, split.driven_nets(cell), {**CHAIN_GROUPS, "output": {"b", "dn", "Q"}})
    with pytest.raises(StudyError, match="no device falls in spare"):
        split.classify(cell, split.driven_nets(cell), {**CHAIN_GROUPS, "spare": {"e"}})


def test_a_device_whose_driven_end_is_unclear_fails(tmp_path):
    loose = CHAIN.replace(".ends chain", "X9 a CLK b VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends chain")
    with pytest.raises(StudyError, match="X9 between a and b"):
        split.driven_nets(split.read_cell(write(tmp_path / "loose.spice", loose), "chain"))


@pytest.mark.parametrize("text, message", [
    (CHAIN.replace("X3 b a VGND VNB", "X3 b a VGND"), "not a transistor with four terminals"),
    (CHAIN.replace("C3 b VGND 60e-15", "R3 b VGND 1k"), "neither a transistor nor a capacitor: R3"),
    (CHAIN.replace("sky130_fd_pr__nfet_01v8 w=0.84", "sky130_fd_pr__res_generic_po w=0.84"), "not a transistor"),
    (CHAIN.replace(".ends chain\n", ""), "no .ends"),
    (CHAIN.replace(".subckt chain", ".subckt other"), "no subckt chain"),
    ("", "no subckt chain"),
])
def test_a_garbled_netlist_fails(tmp_path, text, message):
    with pytest.raises(StudyError, match=message):
        split.read_cell(write(tmp_path / "garbled.spice", text), "chain")


def test_a_missing_netlist_fails(tmp_path, capsys):
    with pytest.raises(StudyError, match="no extracted netlist"):
        split.read_cell(tmp_path / "none.spice", "chain")
    pair = write(tmp_path / "pair.spice", "* netlist\n")
    assert split.main(["whs_sync2_1", "--netlist", str(tmp_path / "none.spice"), "--reference-netlist", str(pair),
                       "--out", str(tmp_path / "split.md")]) == 1
    assert "whs_sync2_1: no extracted netlist" in capsys.readouterr().err
    assert not (tmp_path / "split.md").exists()


def test_a_cell_without_a_kit_reference_or_a_corner_fails(tmp_path, capsys):
    netlist = str(write(tmp_path / "n.spice", "* netlist\n"))
    assert split.main(["whs_schmittbuf_1", "--netlist", netlist, "--reference-netlist", netlist]) == 1
    assert "not a synchroniser" in capsys.readouterr().err
    assert split.main(["whs_sync2_1", "--netlist", netlist, "--reference-netlist", netlist, "--corner", "nokit"]) == 1
    assert "nokit: no such corner" in capsys.readouterr().err


# CLASSIFICATION
def test_the_synchroniser_s_groups_follow_the_nets_in_either_order(tmp_path):
    cell = split.read_cell(SYNC_CDL, "whs_sync2_1")
    members = split.classify(cell, split.driven_nets(cell), split.sync_groups(cell, None, SYNC))
    found = groups_of(members)
    assert all({"clk_n", "clk_p"} & set(channel[:2]) for channel in found["drivers"])
    assert [channel for channel in found["stage1"] if "D" in channel[:2]] and not [c for c in found["stage2"] if "D" in c[:2]]
    assert [channel for channel in found["stage2"] if set(channel[:2]) == {"q1", "m2"}]
    assert all("Q" in channel[:2] for channel in found["output"])
    assert len({len(devices) for devices in members.values()}) > 1

    reversed_cell = split.Cell(cell.path, cell.lines, cell.header, cell.ports, cell.devices[::-1])
    again = split.classify(reversed_cell, split.driven_nets(reversed_cell), split.sync_groups(reversed_cell, None, SYNC))
    assert groups_of(again) == found


def test_the_kit_flop_s_groups_come_from_its_topology_in_either_order(tmp_path):
    path = kit_flop(tmp_path / "dfxtp_1.spice")
    cell = split.read_cell(path, PAIR.cell)
    driven = split.driven_nets(cell)
    groups = split.flop_groups(cell, driven, PAIR)
    assert groups == {"clock": {"a_27_47", "a_193_47"}, "master": {"a_381_47", "a_466_413", "a_561_413", "a_592_47", "a_634_159"},
                      "slave": {"a_891_413", "a_975_413", "a_1017_47", "a_1059_315"}, "output": {"Q"}}
    members = split.classify(cell, driven, groups)
    assert {key: len(devices) for key, devices in members.items()} == {"clock": 4, "master": 10, "slave": 8, "output": 2}

    reversed_cell = split.Cell(cell.path, cell.lines, cell.header, cell.ports, cell.devices[::-1])
    driven = split.driven_nets(reversed_cell)
    assert split.flop_groups(reversed_cell, driven, PAIR) == groups
    assert groups_of(split.classify(reversed_cell, driven, groups)) == groups_of(members)


def test_a_flop_whose_clock_or_stages_cannot_be_told_apart_fails(tmp_path):
    path = kit_flop(tmp_path / "dfxtp_1.spice")
    text = path.read_text()
    extra = "X30 e CLK VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n.ends"
    cell = split.read_cell(write(tmp_path / "two.spice", text.replace(".ends", extra)), PAIR.cell)
    with pytest.raises(StudyError, match="gated by CLK drive 2 nets"):
        split.flop_groups(cell, split.driven_nets(cell), PAIR)
    extra = "X30 a_592_47 a_27_47 a_891_413 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u\n.ends"
    cell = split.read_cell(write(tmp_path / "both.spice", text.replace(".ends", extra)), PAIR.cell)
    with pytest.raises(StudyError, match="a_592_47 feeds master and slave, where one group is needed"):
        split.flop_groups(cell, split.driven_nets(cell), PAIR)

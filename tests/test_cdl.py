import os
import subprocess
import sys
from pathlib import Path

import pytest

from whetsync.cdl import CdlError, read_cdl, to_spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "cdl"
SCHMITT = ROOT / "cells" / "whs_schmittbuf_1" / "whs_schmittbuf_1.cdl"


def expect_error(name, cell, line, words):
    path = CASES / name
    with pytest.raises(CdlError) as caught:
        read_cdl(path, cell)
    message = str(caught.value)
    assert message.startswith(f"{path}:{line}: "), message
    assert name in message
    for word in words:
        assert word in message, message
    return message


# GOOD FILE

def test_good_file():
    cdl = read_cdl(CASES / "good.cdl", "case_nand")
    assert cdl.ports == ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert cdl.inputs == ("A", "B")
    assert cdl.outputs == ("Y",)
    assert [device.name for device in cdl.devices] == ["MMN1", "MMN2", "MMP1", "MMP2"]

    first = cdl.devices[0]
    assert (first.drain, first.gate, first.source, first.body) == ("Y", "A", "mid", "VNB")
    assert first.model == "sky130_fd_pr__nfet_01v8"
    assert (first.w, first.l, first.m) == (0.65, 0.15, 1)
    assert first.line == 10

    assert cdl.devices[1].w == 0.65  # spaced "w = 0.65"
    assert cdl.devices[1].m == 2
    assert cdl.devices[3].model == "sky130_fd_pr__pfet_01v8"
    assert cdl.devices[3].w == 0.42


def test_continuation_carries_sizes():
    cdl = read_cdl(CASES / "good.cdl", "case_nand")
    assert cdl.devices[0].l == 0.15  # l only on the first continuation line
    assert cdl.devices[3].line == 16


def test_other_subckt_in_same_file():
    cdl = read_cdl(CASES / "good.cdl", "case_inv")
    assert cdl.inputs == ("A",)
    assert len(cdl.devices) == 2


def test_inputs_given_by_caller():
    assert read_cdl(CASES / "good.cdl", "case_nand", inputs=["A", "B"]).inputs == ("A", "B")
    with pytest.raises(CdlError, match=r"good\.cdl:7: .*inputs are A B, expected B A"):
        read_cdl(CASES / "good.cdl", "case_nand", inputs=["B", "A"])


# BAD FILES

def test_missing_ends():
    expect_error("missing_ends.cdl", "case_buf", 6, ["case_buf", ".ENDS"])


def test_missing_ends_breaks_every_cell_of_the_file():
    expect_error("missing_ends.cdl", "case_inv", 6, ["case_buf", ".ENDS"])


def test_unknown_model():
    expect_error("unknown_model.cdl", "case_inv", 4, ["MMN1", "nokit_fd_pr__nfet_01v8"])


def test_port_order():
    expect_error("port_order.cdl", "case_inv", 6, ["hd order", "VGND VNB VPB VPWR"])


def test_missing_w():
    expect_error("missing_w.cdl", "case_inv", 3, ["MMP1", "no w"])


def test_bad_value_on_continuation_line():
    expect_error("continuation.cdl", "case_inv", 6, ["w=0,42"])


def test_too_few_nodes():
    expect_error("few_nodes.cdl", "case_inv", 3, ["MMP1", "drain gate source body"])


def test_missing_subckt():
    expect_error("good.cdl", "case_absent", 18, ["case_absent"])


@pytest.mark.parametrize("ports, words", [
    ("VGND VNB VPB VPWR Y", ["no input"]),
    ("A VGND VNB VPB VPWR", ["no output"]),
    ("A VGND VNB VPWR Y", ["lacks supply port VPB"]),
])
def test_port_groups(tmp_path, ports, words):
    path = tmp_path / "ports.cdl"
    path.write_text(f"* ports\n.SUBCKT case_inv {ports}\n"
                    "MMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                    "MMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n.ENDS\n")
    with pytest.raises(CdlError) as caught:
        read_cdl(path, "case_inv")
    assert str(caught.value).startswith(f"{path}:2: ")
    for word in words:
        assert word in str(caught.value)


def test_missing_ends_before_next_subckt(tmp_path):
    path = tmp_path / "open.cdl"
    path.write_text(".SUBCKT case_inv A VGND VNB VPB VPWR Y\n"
                    "MMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                    ".SUBCKT case_buf A VGND VNB VPB VPWR X\n.ENDS\n")
    with pytest.raises(CdlError, match=r"open\.cdl:1: subckt case_inv has no \.ENDS"):
        read_cdl(path, "case_buf")


def test_width_in_metres(tmp_path):
    path = tmp_path / "metres.cdl"
    path.write_text(".SUBCKT case_inv A VGND VNB VPB VPWR Y\n"
                    "MMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=4.2e-07 l=0.15\n"
                    "MMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n.ENDS\n")
    with pytest.raises(CdlError, match=r"metres\.cdl:2: w=4\.2e-07"):
        read_cdl(path, "case_inv")


def test_unreadable_file(tmp_path):
    with pytest.raises(CdlError, match="absent.cdl"):
        read_cdl(tmp_path / "absent.cdl", "case_inv")


# SPICE FOR LCLAYOUT

def test_to_spice(tmp_path):
    out = tmp_path / "case_nand.sp"
    to_spice(read_cdl(CASES / "good.cdl", "case_nand"), out)
    lines = out.read_text().splitlines()
    assert lines[0].startswith("*")
    assert lines[1:] == [
        ".subckt case_nand A B VGND VNB VPB VPWR Y",
        "MMN1 Y A mid VNB nmos W=0.65u L=0.15u",
        "MMN2_1 mid B VGND VNB nmos W=0.65u L=0.15u",
        "MMN2_2 mid B VGND VNB nmos W=0.65u L=0.15u",
        "MMP1 Y A VPWR VPB pmos W=1u L=0.15u",
        "MMP2 Y B VPWR VPB pmos W=0.42u L=0.15u",
        ".ends case_nand",
    ]


def test_to_spice_read_by_lclayout(tmp_path):
    from lccommon import net_util

    out = tmp_path / "whs_schmittbuf_1.sp"
    cdl = read_cdl(SCHMITT, "whs_schmittbuf_1")
    to_spice(cdl, out)
    transistors, pins = net_util.load_transistor_netlist(str(out), "whs_schmittbuf_1")
    assert pins == set(cdl.ports)
    assert len(transistors) == len(cdl.devices)
    by_name = {transistor.name: transistor for transistor in transistors}
    for device in cdl.devices:
        transistor = by_name[device.name[1:].upper()]  # KLayout drops the element letter
        assert transistor.channel_type.name == ("NMOS" if "nfet" in device.model else "PMOS")
        assert transistor.channel_width == pytest.approx(device.w * 1e-6, rel=1e-6, abs=0)
        assert transistor.channel_length == pytest.approx(device.l * 1e-6, rel=1e-6, abs=0)
        # KLayout's reader turns net names to upper case
        assert (transistor.drain_net, transistor.gate_net, transistor.source_net) == \
            (device.drain.upper(), device.gate.upper(), device.source.upper())
    assert [pin for pin in pins if net_util.is_ground_net(pin)] == ["VGND"]
    assert [pin for pin in pins if net_util.is_supply_net(pin)] == ["VPWR"]


# COMMAND LINE

def run_cli(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "whetsync.cdl", *map(str, arguments)],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


def test_cli_error_exits_2():
    result = run_cli(CASES / "missing_w.cdl", "case_inv")
    assert result.returncode == 2
    assert result.stderr.strip() == f"{CASES / 'missing_w.cdl'}:3: device MMP1 has no w"


def test_cli_writes_spice(tmp_path):
    out = tmp_path / "case_inv.sp"
    result = run_cli(CASES / "good.cdl", "case_inv", "--spice", out)
    assert result.returncode == 0, result.stderr
    assert "MMN1 Y A VGND VNB nmos W=0.42u L=0.15u" in out.read_text().splitlines()


def test_cli_unwritable_output(tmp_path):
    result = run_cli(CASES / "good.cdl", "case_inv", "--spice", tmp_path / "absent" / "case_inv.sp")
    assert result.returncode == 2
    assert "cannot write" in result.stderr


# SCHMITT BUFFER

def test_schmittbuf_cdl():
    cdl = read_cdl(SCHMITT, "whs_schmittbuf_1", inputs=["A"], outputs=["X"])
    assert cdl.ports == ("A", "VGND", "VNB", "VPB", "VPWR", "X")
    devices = {device.name: device for device in cdl.devices}
    assert len(devices) == 8

    for device in cdl.devices:
        assert device.l == 0.15 and device.m == 1
        if device.model == "sky130_fd_pr__nfet_01v8":
            assert device.body == "VNB" and 0.42 <= device.w <= 0.65
        else:
            assert device.model == "sky130_fd_pr__pfet_01v8_hvt"
            assert device.body == "VPB" and 0.42 <= device.w <= 1.0

    # trigger stacks, feedback pair and output inverter
    terminals = {name: (device.drain, device.gate, device.source) for name, device in devices.items()}
    assert terminals["MMN1"] == ("nmid", "A", "VGND")
    assert terminals["MMN2"] == ("xb", "A", "nmid")
    assert terminals["MMNfb"] == ("VPWR", "xb", "nmid")
    assert terminals["MMP1"] == ("pmid", "A", "VPWR")
    assert terminals["MMP2"] == ("xb", "A", "pmid")
    assert terminals["MMPfb"] == ("VGND", "xb", "pmid")
    assert terminals["MMNout"] == ("X", "xb", "VGND")
    assert terminals["MMPout"] == ("X", "xb", "VPWR")

import json
from pathlib import Path

import pytest

from whetsync.char import cells, combinational, crosscheck, spice

CASES = Path(__file__).parent / "cases" / "char"


def test_capacitance_estimate_of_a_known_pair():
    nfet = crosscheck.GATE["sky130_fd_pr__nfet_01v8"]
    pfet = crosscheck.GATE["sky130_fd_pr__pfet_01v8_hvt"]
    # 1 um of nfet and 2 um of pfet at 0.15 um, and 0.3 fF of wiring on A
    expected = (crosscheck.EPSILON_OX / nfet["toxe"] * 1e-6 * 0.15e-6 + 2 * nfet["cgso"] * 1e-6
                + crosscheck.EPSILON_OX / pfet["toxe"] * 2e-6 * 0.15e-6 + 2 * pfet["cgso"] * 2e-6 + 0.3e-15)
    found = crosscheck.estimate_capacitance(CASES / "two_gates.cdl", "two_gates", "A", CASES / "two_gates.spice")
    assert found == pytest.approx(expected, rel=1e-6, abs=0)
    # nfet 1.249 + 0.490 fF, pfet 2.449 + 0.237 fF, wiring 0.3 fF
    assert found == pytest.approx(4.725e-15, rel=2e-3, abs=0)


def test_wiring_sums_capacitors_on_either_node():
    assert crosscheck.wiring(CASES / "two_gates.spice", "Y") == pytest.approx(4e-16, rel=1e-6, abs=0)
    assert crosscheck.wiring(CASES / "two_gates.spice", "VPB") == pytest.approx(2e-16, rel=1e-6, abs=0)


def test_garbled_or_missing_netlist_fails(tmp_path):
    with pytest.raises(crosscheck.CrossCheckError, match="needs two nodes"):
        crosscheck.wiring(CASES / "garbled_cap.spice", "A")
    with pytest.raises(crosscheck.CrossCheckError, match="no extracted netlist"):
        crosscheck.wiring(tmp_path / "none.spice", "A")
    bad = tmp_path / "bad.spice"
    bad.write_text("Cw0 A VGND 1e-16f\n")
    with pytest.raises(crosscheck.CrossCheckError, match="capacitor value"):
        crosscheck.wiring(bad, "A")


def test_pin_with_no_gate_or_unknown_model_fails(tmp_path):
    with pytest.raises(crosscheck.CrossCheckError, match="no gate on pin"):
        crosscheck.estimate_capacitance(CASES / "two_gates.cdl", "two_gates", "VPWR", CASES / "two_gates.spice")
    other = tmp_path / "lvt.cdl"
    other.write_text((CASES / "two_gates.cdl").read_text().replace("pfet_01v8_hvt", "pfet_01v8"))
    with pytest.raises(crosscheck.CrossCheckError, match="no gate data"):
        crosscheck.estimate_capacitance(other, "two_gates", "A", CASES / "two_gates.spice")


@pytest.mark.parametrize("tolerance, ratio, passes", [
    (crosscheck.CAPACITANCE_TOLERANCE, 1.249, True), (crosscheck.CAPACITANCE_TOLERANCE, 1.251, False),
    (crosscheck.CAPACITANCE_TOLERANCE, 0.751, True), (crosscheck.CAPACITANCE_TOLERANCE, 0.749, False),
    (crosscheck.ENERGY_TOLERANCE, 1.049, True), (crosscheck.ENERGY_TOLERANCE, 1.051, False),
    (crosscheck.ENERGY_TOLERANCE, 0.951, True), (crosscheck.ENERGY_TOLERANCE, 0.949, False),
])
def test_agreement_just_inside_and_past_each_side(tolerance, ratio, passes):
    if passes:
        crosscheck.agreement(ratio * 4e-15, 4e-15, tolerance, "case")
    else:
        with pytest.raises(crosscheck.CrossCheckError):
            crosscheck.agreement(ratio * 4e-15, 4e-15, tolerance, "case")


def test_factor_of_two_is_caught_either_way():
    for measured in (2 * 4e-15, 0.5 * 4e-15):
        with pytest.raises(crosscheck.CrossCheckError):
            crosscheck.agreement(measured, 4e-15, crosscheck.CAPACITANCE_TOLERANCE, "case")
    with pytest.raises(crosscheck.CrossCheckError, match="positive"):
        crosscheck.agreement(0.0, 4e-15, crosscheck.CAPACITANCE_TOLERANCE, "case")


def test_characterised_capacitance_is_the_mean_of_both_edges(tmp_path):
    path = tmp_path / "case.json"
    path.write_text(json.dumps({"pins": {"A": {"rise_capacitance_pf": 0.004, "fall_capacitance_pf": 0.002}}}))
    assert crosscheck.characterised_capacitance(path, "A") == pytest.approx(3e-15, rel=1e-6, abs=0)
    with pytest.raises(crosscheck.CrossCheckError, match="no capacitance"):
        crosscheck.characterised_capacitance(path, "B")
    with pytest.raises(crosscheck.CrossCheckError, match="no characterisation record"):
        crosscheck.characterised_capacitance(tmp_path / "none.json", "A")


def test_cell_area_and_ports():
    assert cells.area(CASES / "cell.lef", "two_gates") == pytest.approx(1.38 * 2.72, rel=1e-6, abs=0)
    with pytest.raises(cells.CellError, match="no SIZE"):
        cells.area(CASES / "cell.lef", "no_size")
    with pytest.raises(cells.CellError, match="no MACRO"):
        cells.area(CASES / "cell.lef", "nokit_buf")
    assert cells.instance(CASES / "two_gates.spice", "two_gates") == "xcell A 0 0 VPWR VPWR Y two_gates"
    with pytest.raises(cells.CellError, match="no subckt"):
        cells.ports(CASES / "two_gates.spice", "nokit_buf")


@pytest.mark.parametrize("slew", combinational.SLEWS_NS)
@pytest.mark.parametrize("load", [combinational.LOADS_PF[0], combinational.LOADS_PF[-1]])
def test_transient_ends_past_its_windows_on_the_step_grid(slew, load):
    slew, load = slew * 1e-9, load * 1e-12
    rise, fall, stop = combinational.schedule(slew, load)
    ramp = combinational.ramp_time(slew)
    assert rise + ramp < fall and fall + ramp < stop
    step, end = combinational.time_steps(stop, ramp)
    assert end * 1e-15 >= stop + combinational.TAIL
    assert end % step == 0
    assert combinational.ramp_time(0.6e-9) == pytest.approx(1e-9, rel=1e-6, abs=0)


# CLOCK PIN OF A SYNCHRONISER
SYNC_CDL = Path(__file__).resolve().parents[1] / "cells" / "whs_sync2_1" / "whs_sync2_1.cdl"
TT = spice.Corner("tt", "tt", 1.8, 25.0)


def sync_wiring(tmp_path):
    path = tmp_path / "whs_sync2_1.spice"
    path.write_text(".subckt whs_sync2_1 CLK D VGND VNB VPB VPWR Q\nCw0 CLK VGND 1e-16\nCw1 CLK clk_n 3e-16\n.ends whs_sync2_1\n")
    return path


def test_clock_pin_estimate_of_the_synchroniser(tmp_path):
    # CLK drives one inverter, 0.42 um of nfet and of pfet at 0.15 um: nfet 0.524 + 0.206 fF,
    # pfet 0.514 + 0.050 fF, and 0.4 fF of wiring
    found = crosscheck.estimate_capacitance(SYNC_CDL, "whs_sync2_1", "CLK", sync_wiring(tmp_path))
    assert found == pytest.approx(1.694e-15, rel=1e-3, abs=0)


@pytest.mark.parametrize("ratio, passes", [(1.249, True), (1.251, False), (0.751, True), (0.749, False), (2.0, False), (0.5, False)])
def test_clock_pin_by_the_clock_bench_against_the_estimate(tmp_path, monkeypatch, ratio, passes):
    netlist = sync_wiring(tmp_path)
    estimate = crosscheck.estimate_capacitance(SYNC_CDL, "whs_sync2_1", "CLK", netlist)
    calls = []

    def measured(subject, corner, path, head, folder):
        calls.append((subject.cell, corner.name, Path(path).name, head.splitlines()[-1]))
        return ratio * estimate

    monkeypatch.setattr(crosscheck.clock, "pin_capacitance", measured)
    if passes:
        line = crosscheck.clock_agreement("whs_sync2_1", TT, SYNC_CDL, netlist, tmp_path / "run")
        assert line.startswith("whs_sync2_1 pin CLK at tt:") and f"{ratio - 1:+.1%}" in line
    else:
        with pytest.raises(crosscheck.CrossCheckError, match="beyond 25%"):
            crosscheck.clock_agreement("whs_sync2_1", TT, SYNC_CDL, netlist, tmp_path / "run")
    assert calls == [("whs_sync2_1", "tt", "whs_sync2_1.spice", f".include {netlist.resolve()}")]


@pytest.mark.parametrize("cell", ["whs_schmittbuf_1", "sky130_fd_sc_hd__dfxtp_1"])
def test_clock_pin_of_a_cell_with_no_clock_bench_fails(tmp_path, cell):
    with pytest.raises(crosscheck.CrossCheckError, match="no clock bench"):
        crosscheck.clock_agreement(cell, TT, SYNC_CDL, sync_wiring(tmp_path), tmp_path / "run")

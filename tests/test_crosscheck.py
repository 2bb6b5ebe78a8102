import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from whetsync.char import cells, clockload, combinational, crosscheck, spice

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

    monkeypatch.setattr(crosscheck.clockload, "pin_capacitance", measured)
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


def test_the_resting_levels_are_those_of_the_metastability_bench():
    from whetsync.study import meta
    for cell, levels in crosscheck.RESTING.items():
        if cell in meta.SUBJECTS:
            assert meta.SUBJECTS[cell].rest == levels
    assert "whs_sync2_1" in meta.SUBJECTS


def test_char_imports_nothing_from_study():
    package = Path(crosscheck.__file__).parent
    for path in package.glob("*.py"):
        text = path.read_text()
        assert "whetsync.study" not in text and "from whetsync import study" not in text, path.name


# DRIVERS' ENERGY ON AN IDEAL CAPACITOR
def slopes(points, times):
    """Slope of a pwl at each time, taken on the segment that ends at or after it, and none past its ends."""
    xs, ys = np.array([x for x, _ in points]), np.array([y for _, y in points])
    index = np.clip(np.searchsorted(xs, times, side="left") - 1, 0, len(xs) - 2)
    width = xs[index + 1] - xs[index]
    inside = (times > xs[0]) & (times <= xs[-1]) & (width > 0)
    return np.where(inside, (ys[index + 1] - ys[index]) / np.where(width > 0, width, 1), 0.0)


def capacitor_run(capacitance, data_capacitance=None):
    """Synthetic runs of the clock bench's stimulus into ideal capacitors on CLK and on D."""
    data_capacitance = capacitance if data_capacitance is None else data_capacitance
    start, end = clockload.measured_window()
    clock_points = clockload.clock_points(1.8)
    waves = {}
    for run in clockload.RUNS:
        data_points = clockload.data_points(run, 1.8)
        corners = [x for x, _ in clock_points + data_points if x <= end + clockload.TAIL]
        times = np.unique(np.concatenate([np.arange(0, end + clockload.TAIL, 10e-12), corners, np.add(corners, 1e-16)]))
        clock = np.interp(times, *zip(*clock_points))
        data = np.interp(times, *zip(*data_points))
        waves[run] = {"time": times, "v(clk)": clock, "v(d)": data,
                      "i(vclock)": -capacitance * slopes(clock_points, times), "i(vdata)": -data_capacitance * slopes(data_points, times)}
    return waves


def test_an_ideal_capacitor_gives_c_vdd2_for_clk_and_half_for_d():
    found = clockload.drivers(capacitor_run(10e-15), 1.8)
    assert found["low"] == pytest.approx(32.4e-15, rel=1e-3, abs=0)
    assert found["data"] == pytest.approx(16.2e-15, rel=1e-3, abs=0)
    assert len(crosscheck.drivers_agreement(found, 1.8)) == 4


@pytest.mark.parametrize("capacitance, passes", [(10.19e-15, True), (10.21e-15, False), (9.81e-15, True), (9.79e-15, False)])
def test_driver_energy_just_inside_and_past_2_percent(capacitance, passes):
    for waves in (capacitor_run(capacitance, 10e-15), capacitor_run(10e-15, capacitance)):
        found = clockload.drivers(waves, 1.8)
        if passes:
            crosscheck.drivers_agreement(found, 1.8)
        else:
            with pytest.raises(crosscheck.CrossCheckError, match="beyond 2%"):
                crosscheck.drivers_agreement(found, 1.8)


def test_driver_energy_over_whole_cycles_or_both_edges_is_caught():
    found = clockload.drivers(capacitor_run(10e-15), 1.8)
    for wrong in ({**found, "low": 0.0}, {**found, "data": 2 * found["data"]}):
        with pytest.raises(crosscheck.CrossCheckError):
            crosscheck.drivers_agreement(wrong, 1.8)
    del found["data"]
    with pytest.raises(crosscheck.CrossCheckError, match="no drivers' energy of D"):
        crosscheck.drivers_agreement(found, 1.8)


def test_the_clock_bench_deck_on_an_ideal_capacitor(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    found = crosscheck.driver_energies(TT, tmp_path)
    lines = crosscheck.drivers_agreement(found, 1.8)
    assert "32.400 fJ" in lines[0] and "16.200 fJ" in lines[-1]
    assert found["toggle"] == pytest.approx(32.4e-15, rel=2e-3, abs=0)
    assert found["data"] == pytest.approx(16.2e-15, rel=2e-3, abs=0)

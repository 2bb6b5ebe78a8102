import json
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from whetsync.char import cells, clockload, measure, spice
from whetsync.study import clock, meta
from whetsync.study.bench import StudyError
from serial_pool import FakePool

ROOT = Path(__file__).resolve().parents[1]
STANDIN = ROOT / "tests" / "cases" / "schmitt" / "standin_header.spice"
VDD = 1.8
TT = spice.Corner("tt", "tt", 1.8, 25.0)
FF, FJ = 1e-15, 1e-15
EPSILON = 1e-16                     # s, width of a step in a synthetic current
SYNC = meta.SUBJECTS["whs_sync2_1"]
PAIR = meta.SUBJECTS["sky130_fd_sc_hd__dfxtp_1"]


def approx(expected, rel=1e-6):
    """pytest.approx with no absolute tolerance, whose default of 1e-12 would pass any femtofarad."""
    return pytest.approx(expected, rel=rel, abs=0)


# SYNTHETIC RUNS
def left_slopes(points, times):
    """Slope of a pwl at each time, taken on the segment that ends at or after it."""
    xs = np.array([x for x, _ in points])
    ys = np.array([y for _, y in points])
    index = np.clip(np.searchsorted(xs, times, side="left") - 1, 0, len(xs) - 2)
    width = xs[index + 1] - xs[index]
    inside = (times > xs[0]) & (times <= xs[-1]) & (width > 0)
    return np.where(inside, (ys[index + 1] - ys[index]) / np.where(width > 0, width, 1), 0.0)


def output_edges(toggles):
    """Q's pwl: an edge 0.3 ns after the foot of each listed clock edge, starting low."""
    rises = clockload.clock_edges()[0]
    points, level = [(0.0, 0.0)], 0.0
    for index in toggles:
        start = rises[index] + 0.3e-9
        points += [(start, level), (start + 0.1e-9, VDD - level)]
        level = VDD - level
    return points


CYCLES = clock.LENGTH.settle + clock.LENGTH.measured
TOGGLES = list(range(2, CYCLES))    # Q follows D two edges late, from low


def synthetic(rise_cap=1.5 * FF, fall_cap=2.5 * FF, supply=1e-6, load=0.0, q_points=None, d_points=None, data_cap=0.0):
    """A run on a fine grid: the clock source charges rise_cap on each measured rising ramp and
    fall_cap on each falling one, and four times as much in the settling cycles, and the data
    source charges data_cap on each edge of D. VPWR delivers a constant current in the measured
    cycles, a hundred times as much outside them, and charges load to VDD on each rising edge of Q."""
    start, end = clockload.measured_window()
    clock_points = clockload.clock_points(VDD)
    q_points = q_points if q_points is not None else [(0.0, 0.0), (1.0, 0.0)]
    d_points = d_points if d_points is not None else [(0.0, 0.0), (1.0, 0.0)]
    corners = [x for x, _ in clock_points + q_points + d_points if x <= end + clockload.TAIL]
    times = np.unique(np.concatenate([np.arange(0, end + clockload.TAIL, 10e-12), corners, np.add(corners, EPSILON),
                                      [start - 5e-12, end + 5e-12, end + clockload.TAIL]]))
    slopes = left_slopes(clock_points, times)
    settling = np.where(times <= start, 4, 1)
    capacitance = np.where(slopes > 0, rise_cap, fall_cap) * settling
    q_slopes = left_slopes(q_points, times)
    inside = (times >= start - 5e-12) & (times <= end + 5e-12)
    current = -supply * np.where(inside, 1, 100) - load * np.clip(q_slopes, 0, None)
    return {"time": times, "v(clk)": np.interp(times, *zip(*clock_points)), "i(vclock)": -capacitance * slopes,
            "v(q)": np.interp(times, *zip(*q_points)), "i(vsupply)": current,
            "v(d)": np.interp(times, *zip(*d_points)), "i(vdata)": -data_cap * settling * left_slopes(d_points, times)}


def high_output():
    return [(0.0, 0.0), (clockload.clock_edges()[0][1] + 0.3e-9, 0.0), (clockload.clock_edges()[0][1] + 0.4e-9, VDD), (1.0, VDD)]


# STIMULUS
def test_the_clock_runs_at_100_mhz_with_50_percent_duty():
    points = clockload.clock_points(VDD)
    times = np.array([x for x, _ in points])
    found = measure.crossings(times, np.array([y for _, y in points]), VDD / 2)
    rising = [at for at, sense in found if sense > 0]
    falling = [at for at, sense in found if sense < 0]
    assert len(rising) == len(falling) == clock.LENGTH.settle + clock.LENGTH.measured
    assert np.diff(rising) == approx(clockload.PERIOD, rel=1e-9)
    assert np.subtract(falling, rising) == approx(clockload.PERIOD / 2, rel=1e-9)
    assert (points[2][0] - points[1][0]) * 0.6 == approx(0.15e-9)
    assert clockload.measured_window() == approx((rising[clock.LENGTH.settle] - 0.125e-9, rising[-1] - 0.125e-9 + clockload.PERIOD))


def test_d_moves_once_a_cycle_a_quarter_period_after_the_clock():
    points = clockload.data_points("toggle", VDD)
    found = measure.crossings(np.array([x for x, _ in points]), np.array([y for _, y in points]), VDD / 2)
    clock_points = clockload.clock_points(VDD)
    rising = [at for at, sense in measure.crossings(*map(np.array, zip(*clock_points)), VDD / 2) if sense > 0]
    assert [sense for _, sense in found] == ([1, -1] * CYCLES)[:CYCLES]
    assert np.subtract([at for at, _ in found], rising) == approx(clockload.PERIOD / 4, rel=1e-9)
    assert clockload.data_points("low", VDD) == [(0.0, 0.0), (1.0, 0.0)]
    assert clockload.data_points("high", VDD) == [(0.0, VDD), (1.0, VDD)]


def test_the_pair_is_chained_d_to_q_on_one_clock(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q\n.ends\n")
    text, end = clockload.deck(PAIR, netlist, "* head\n", VDD)
    assert "x1 CLK D 0 0 VPWR VPWR q1 sky130_fd_sc_hd__dfxtp_1" in text
    assert "x2 CLK q1 0 0 VPWR VPWR Q sky130_fd_sc_hd__dfxtp_1" in text
    assert "v(x2.a_1059_315)=1.8" in text and "v(x1.a_466_413)=1.8" in text
    assert [line.split()[1] for line in text.splitlines() if line.startswith("write")] == ["low.raw", "high.raw", "toggle.raw"]
    assert text.count("tran 30000f") == 3 and end >= clockload.measured_window()[1] + clockload.TAIL


# FIGURES
def test_capacitance_is_the_charge_of_each_edge_over_the_swing():
    rise, fall = clockload.clock_capacitance(synthetic(rise_cap=1.5 * FF, fall_cap=2.5 * FF), VDD)
    assert rise == approx(1.5 * FF, rel=1e-6)
    assert fall == approx(2.5 * FF, rel=1e-6)


def test_energy_is_the_supply_charge_of_the_measured_cycles_times_vdd():
    # 1 uA for 10 ns at 1.8 V is 18 fJ a cycle, and 2 fF charged to 1.8 V every second cycle 3.24 fJ
    wave = synthetic(supply=1e-6, load=2 * FF, q_points=output_edges(TOGGLES))
    assert clockload.cycle_energy(wave, VDD) == approx(18 * FJ + 3.24 * FJ, rel=1e-6)
    assert clockload.cycle_energy(synthetic(supply=1e-6), VDD) == approx(18 * FJ, rel=1e-6)


def test_idle_energy_is_the_mean_of_d_low_and_d_high_in_either_order():
    low, high = synthetic(supply=1e-6), synthetic(supply=3e-6, q_points=high_output())
    toggle = synthetic(q_points=output_edges(TOGGLES))
    found = clockload.evaluate({"low": low, "high": high, "toggle": toggle}, VDD)
    assert found["energy_idle_j"] == approx(36 * FJ, rel=1e-6)
    assert (found["energy_low_j"], found["energy_high_j"]) == approx((18 * FJ, 54 * FJ), rel=1e-6)
    low, high = synthetic(supply=3e-6), synthetic(supply=1e-6, q_points=high_output())
    found = clockload.evaluate({"low": low, "high": high, "toggle": toggle}, VDD)
    assert found["energy_idle_j"] == approx(36 * FJ, rel=1e-6)
    assert clockload.idle_energy(60 * FJ, 70 * FJ) == clockload.idle_energy(70 * FJ, 60 * FJ) == approx(65 * FJ)
    assert found["cap_f"] == approx(2 * FF, rel=1e-6)


def test_q_that_moves_in_an_idle_run_fails():
    with pytest.raises(measure.MeasureError, match="D held low"):
        clockload.check_idle(synthetic(q_points=output_edges([CYCLES - 3, CYCLES - 2])), VDD, 0)
    with pytest.raises(measure.MeasureError, match="D held high"):
        clockload.check_idle(synthetic(), VDD, 1)
    clockload.check_idle(synthetic(q_points=high_output()), VDD, 1)
    clockload.check_idle(synthetic(), VDD, 0)


def glitch(points, at):
    """Q pulled low for 0.2 ns at a time when it is high."""
    return sorted(points + [(at, VDD), (at + 0.1e-9, 0.0), (at + 0.2e-9, 0.0), (at + 0.3e-9, VDD)])


@pytest.mark.parametrize("points", [output_edges([]), output_edges([2]), output_edges(TOGGLES[:-1]),
                                    output_edges(TOGGLES[:-4] + TOGGLES[-2:]),
                                    glitch(output_edges(TOGGLES), clockload.clock_edges()[0][-1] + 5e-9)],
                         ids=["still", "one_edge", "last_edge_short", "two_edges_missing", "glitch"])
def test_q_that_does_not_toggle_with_d_fails(points):
    with pytest.raises(measure.MeasureError, match="one of each"):
        clockload.check_toggle(synthetic(q_points=points), VDD)


def test_q_that_toggles_once_a_cycle_passes():
    clockload.check_toggle(synthetic(q_points=output_edges(TOGGLES)), VDD)


def test_a_missing_vector_fails():
    wave = synthetic()
    del wave["i(vsupply)"]
    with pytest.raises(spice.SpiceError, match="no vector i\\(vsupply\\)"):
        clockload.cycle_energy(wave, VDD)
    wave = synthetic()
    del wave["i(vclock)"]
    with pytest.raises(spice.SpiceError, match="no vector i\\(vclock\\)"):
        clockload.clock_capacitance(wave, VDD)


def write_raw(path, vectors):
    names = list(vectors)
    text = (f"Title: stand-in\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: {len(names)}\n"
            f"No. Points: {len(vectors['time'])}\nVariables:\n" + "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names)))
    path.write_bytes(text.encode() + b"Binary:\n" + np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes())


@pytest.mark.parametrize("written, message", [(("low", "high"), "no raw file"), (("low", "high", "toggle"), "no vector v\\(q\\)")])
def test_a_missing_raw_file_or_vector_fails_the_measurement(tmp_path, monkeypatch, written, message):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt whs_sync2_1 CLK D VGND VNB VPB VPWR Q\n.ends\n")
    wave = synthetic()
    del wave["v(q)"]

    def ngspice(command, cwd, **options):
        for run in written:
            write_raw(Path(cwd) / f"{run}.raw", wave)
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(spice.subprocess, "run", ngspice)
    with pytest.raises(spice.SpiceError, match=message):
        clockload.measure_subject(SYNC, TT, netlist, "* head\n", tmp_path / "run")


@pytest.mark.parametrize("value, shown", [(100.0004, "100.001"), (100.0000001, "100.001"), (99.9996, "100.000"),
                                          (100.0, "100.000"), (81.8223, "81.823")])
def test_a_percentage_is_never_printed_below_its_value(value, shown):
    assert clock.printed("cap_vs_ref_pct", value) == f"cap_vs_ref_pct = {shown}"


def test_figures_against_the_reference():
    cell = {"cap_f": 1.6 * FF, "energy_idle_j": 67 * FJ, "energy_toggle_j": 130 * FJ, "energy_low_j": 68 * FJ, "energy_high_j": 66 * FJ,
            "drivers_idle_j": 5 * FJ, "drivers_toggle_j": 10 * FJ}
    reference = {"cap_f": 4 * FF, "energy_idle_j": 67 * FJ * (1 - 4e-6), "energy_toggle_j": 160 * FJ, "energy_low_j": 82 * FJ, "energy_high_j": 82 * FJ,
                 "drivers_idle_j": 13 * FJ, "drivers_toggle_j": 15 * FJ}
    figures = clock.figures_of(cell, reference)
    assert figures["cap_ff"] == approx(1.6) and figures["ref_cap_ff"] == approx(4)
    assert figures["cap_vs_ref_pct"] == approx(40)
    assert figures["energy_toggle_vs_ref_pct"] == approx(81.25)
    assert clock.printed("energy_idle_vs_ref_pct", figures["energy_idle_vs_ref_pct"]) == "energy_idle_vs_ref_pct = 100.001"
    # 67 + 5 against 67 + 13 fJ, and 130 + 10 against 160 + 15 fJ
    assert (figures["drivers_idle_fj"], figures["ref_drivers_toggle_fj"]) == approx((5, 15))
    assert (figures["energy_idle_with_drivers_fj"], figures["ref_energy_idle_with_drivers_fj"]) == approx((72, 80 - 67 * 4e-6))
    assert figures["energy_idle_with_drivers_vs_ref_pct"] == approx(100 * 72 / (80 - 67 * 4e-6))
    assert figures["energy_toggle_with_drivers_vs_ref_pct"] == approx(80)
    assert figures["energy_toggle_vs_ref_pct"] == approx(81.25)


# DRIVERS
def toggling_d():
    return clockload.data_points("toggle", VDD)


def test_a_window_runs_from_each_rising_foot_in_the_measured_cycles_to_the_next_falling_foot():
    points = [(0.0, 0.0), (1.0, 0.0), (2.0, 1.0), (4.0, 1.0), (5.0, 0.0), (7.0, 0.0), (8.0, 1.0), (9.0, 1.0), (9.5, 0.5), (10.0, 1.0),
              (12.0, 1.0), (13.0, 0.0)]
    assert clockload.rising_windows(points, 0.5, 20.0) == [(1.0, 4.0), (7.0, 9.0), (9.5, 12.0)]
    # a rise before the start is left out, and a window past the stop is cut there
    assert clockload.rising_windows(points, 3.0, 11.0) == [(7.0, 9.0), (9.5, 11.0)]
    assert clockload.rising_windows([(0.0, 1.0), (1.0, 1.0)], 0.0, 1.0) == []


def test_the_clock_driver_pays_its_rising_edges_alone():
    # 1.5 fF charged on each rise, 2.5 fF returned on each fall: VDD times 1.5 fF times VDD a cycle
    wave = synthetic(rise_cap=1.5 * FF, fall_cap=2.5 * FF)
    assert clockload.driver_energy(wave, VDD, clockload.clock_points(VDD), "vclock") == approx(1.5 * FF * VDD ** 2, rel=1e-6)
    wave = synthetic(rise_cap=2.5 * FF, fall_cap=1.5 * FF)
    assert clockload.driver_energy(wave, VDD, clockload.clock_points(VDD), "vclock") == approx(2.5 * FF * VDD ** 2, rel=1e-6)


def test_the_data_driver_pays_one_edge_in_two_cycles():
    # measured cycles 3 to 10, in which D rises at 4, 6, 8 and 10, four edges in eight cycles
    wave = synthetic(d_points=toggling_d(), data_cap=3 * FF)
    rises = clockload.rising_windows(toggling_d(), *clockload.measured_window())
    assert len(rises) == clockload.LENGTH.measured // 2
    assert clockload.driver_energy(wave, VDD, toggling_d(), "vdata") == approx(3 * FF * VDD ** 2 / 2, rel=1e-6)


def test_the_drivers_share_of_each_run():
    low, high = synthetic(rise_cap=1.0 * FF, fall_cap=1.0 * FF), synthetic(rise_cap=2.0 * FF, q_points=high_output())
    toggle = synthetic(rise_cap=1.2 * FF, q_points=output_edges(TOGGLES), d_points=toggling_d(), data_cap=4 * FF)
    found = clockload.evaluate({"low": low, "high": high, "toggle": toggle}, VDD)
    assert found["clock_drive_idle_j"] == found["drivers_idle_j"] == approx(1.5 * FF * VDD ** 2, rel=1e-6)
    assert found["clock_drive_toggle_j"] == approx(1.2 * FF * VDD ** 2, rel=1e-6)
    assert found["data_drive_toggle_j"] == approx(2 * FF * VDD ** 2, rel=1e-6)
    assert found["drivers_toggle_j"] == approx(3.2 * FF * VDD ** 2, rel=1e-6)


def test_a_source_with_no_rising_edge_in_the_measured_cycles_fails():
    with pytest.raises(measure.MeasureError, match="no rising edge"):
        clockload.driver_energy(synthetic(), VDD, clockload.data_points("high", VDD), "vdata")


def test_a_run_without_the_data_current_fails():
    wave = synthetic()
    del wave["i(vdata)"]
    with pytest.raises(spice.SpiceError, match="no vector i\\(vdata\\)"):
        clockload.drivers({"toggle": wave}, VDD)


def test_the_bench_prints_the_drivers_share(capsys):
    found = {**measured(), "drivers_idle_j": 5.25 * FJ, "drivers_toggle_j": 9.75 * FJ, "clock_drive_toggle_j": 5.5 * FJ,
             "data_drive_toggle_j": 4.25 * FJ}
    line = clock.describe(SYNC, TT, found)[-1]
    assert line == "sync2_1 at tt: drivers 5.25 fJ a cycle with D idle (CLK alone), 9.75 fJ with D toggling (CLK 5.50, D 4.25)"


# PORTS
def test_reset_b_is_held_at_vpwr_in_the_cell_and_in_the_pair(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt whs_sync2r_1 CLK D RESET_B VGND VNB VPB VPWR Q\n.ends\n"
                       ".subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q\n.ends\n")
    cell = clockload.Chain("whs_sync2r_1", 1, {"m1": 0})
    pair = clockload.Chain("sky130_fd_sc_hd__dfrtp_1", 2, {"a_1": 1})
    assert "xcell CLK D VPWR 0 0 VPWR VPWR Q whs_sync2r_1" in clockload.deck(cell, netlist, "* head\n", VDD)[0]
    text = clockload.deck(pair, netlist, "* head\n", VDD)[0]
    assert "x1 CLK D VPWR 0 0 VPWR VPWR q1 sky130_fd_sc_hd__dfrtp_1" in text
    assert "x2 CLK q1 VPWR 0 0 VPWR VPWR Q sky130_fd_sc_hd__dfrtp_1" in text
    assert ".nodeset v(x1.a_1)=1.8 v(x2.a_1)=1.8" in text


def test_a_port_the_bench_does_not_know_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt nokit_flop CLK D SCE VGND VNB VPB VPWR Q\n.ends\n")
    with pytest.raises(cells.CellError, match="port SCE"):
        clockload.deck(clockload.Chain("nokit_flop", 1, {}), netlist, "* head\n", VDD)


# A REAL RUN
def standin_netlist(path, cell="whs_sync2_1"):
    """A cell from its CDL on the level 1 stand-in devices."""
    lines = []
    for line in (ROOT / "cells" / cell / f"{cell}.cdl").read_text().replace("\n+", " ").splitlines():
        words = line.split()
        if words and words[0].upper().startswith("M"):
            line = " ".join(["X" + words[0][1:], *words[1:6], *(word for word in words[6:] if word.split("=")[0] in ("w", "l"))])
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_the_runs_of_a_stand_in_cell_pass_their_checks(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    netlist = standin_netlist(tmp_path / "cell.spice")
    head = f"* stand-in\n.include {STANDIN}\n.include {netlist}\n"
    found = clockload.measure_subject(SYNC, TT, netlist, head, tmp_path / "run")
    assert 1 * FF < found["cap_f"] < 3 * FF
    assert found["cap_rise_f"] == approx(found["cap_fall_f"], rel=0.02)
    assert 0 < max(found["energy_low_j"], found["energy_high_j"]) < found["energy_toggle_j"]
    assert min(found["energy_low_j"], found["energy_high_j"]) > 0
    assert clockload.pin_capacitance(SYNC, TT, netlist, head, tmp_path / "pin") == approx(found["cap_f"], rel=1e-9)
    # the clock's rising charge is the pin's rising capacitance times the swing
    assert found["clock_drive_idle_j"] == approx(found["cap_rise_f"] * VDD ** 2, rel=0.02)
    assert found["data_drive_toggle_j"] > 0 and found["drivers_toggle_j"] > found["drivers_idle_j"]


def test_the_stand_in_cell_with_reset_runs_with_reset_b_held_high(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    netlist = standin_netlist(tmp_path / "cell.spice", "whs_sync2r_1")
    head = f"* stand-in\n.include {STANDIN}\n.include {netlist}\n"
    found = clockload.measure_subject(clockload.Chain("whs_sync2r_1", 1, SYNC.rest), TT, netlist, head, tmp_path / "run")
    assert 1 * FF < found["cap_f"] < 3 * FF
    assert 0 < found["energy_idle_j"] < found["energy_toggle_j"]
    assert 0 < found["drivers_idle_j"] < found["drivers_toggle_j"]
    assert "xcell CLK D VPWR 0 0 VPWR VPWR Q whs_sync2r_1" in (tmp_path / "run" / "deck.sp").read_text()


# REFERENCE
KIT = {"cap_f": 4.1 * FF, "cap_rise_f": 4.1 * FF, "cap_fall_f": 4.1 * FF, "energy_low_j": 82 * FJ, "energy_high_j": 84 * FJ,
       "energy_idle_j": 83 * FJ, "energy_toggle_j": 166 * FJ, "clock_drive_idle_j": 13.3 * FJ, "clock_drive_toggle_j": 13.4 * FJ,
       "data_drive_toggle_j": 2.1 * FJ, "drivers_idle_j": 13.3 * FJ, "drivers_toggle_j": 15.5 * FJ}


def write_reference(path, **changes):
    data = {"corner": "tt", "process": "tt", "vdd": 1.8, "temp": 25.0, "figures": {**KIT, "runs": 3, "minutes": 0.2}}
    data["figures"].update({key: value for key, value in changes.items() if key in KIT})
    data.update({key: value for key, value in changes.items() if key not in KIT})
    path.write_text(json.dumps(data))
    return path


def test_a_reference_made_at_the_corner_is_read(tmp_path):
    figures, data = clock.read_reference(write_reference(tmp_path / "r.json"), TT)
    assert figures == approx(KIT)


@pytest.mark.parametrize("change", [{"corner": "ss"}, {"process": "ss"}, {"vdd": 1.6}, {"temp": 100.0}])
def test_a_reference_made_elsewhere_fails(tmp_path, change):
    with pytest.raises(StudyError, match="not at tt"):
        clock.read_reference(write_reference(tmp_path / "r.json", **change), TT)


def test_a_missing_or_garbled_reference_fails(tmp_path):
    with pytest.raises(StudyError, match="no kit reference"):
        clock.read_reference(tmp_path / "none.json", TT)
    path = write_reference(tmp_path / "r.json")
    path.write_text(path.read_text()[:-20])
    with pytest.raises(StudyError, match="not a kit reference"):
        clock.read_reference(path, TT)
    path = write_reference(tmp_path / "r.json")
    data = json.loads(path.read_text())
    del data["figures"]["energy_toggle_j"]
    path.write_text(json.dumps(data))
    with pytest.raises(StudyError, match="not a kit reference"):
        clock.read_reference(path, TT)
    for value in (0.0, -1e-15, "nan"):
        with pytest.raises(StudyError, match="cap_f is"):
            clock.read_reference(write_reference(tmp_path / "r.json", cap_f=value), TT)


# THE BENCH
def signoff_environment(monkeypatch, folder, corner="tt"):
    (folder / "h").write_text("* header\n")
    (folder / "n").write_text("* netlist\n")
    for name, value in {"SIGNOFF_HEADER": str(folder / "h"), "SIGNOFF_NETLIST": str(folder / "n"), "SIGNOFF_DIR": str(folder),
                        "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": corner, "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "25"}.items():
        monkeypatch.setenv(name, value)


def measured(*arguments):
    return {"cap_f": 1.6 * FF, "cap_rise_f": 1.5 * FF, "cap_fall_f": 1.7 * FF, "energy_low_j": 68 * FJ, "energy_high_j": 66 * FJ,
            "energy_idle_j": 67 * FJ, "energy_toggle_j": 130 * FJ, "clock_drive_idle_j": 5.2 * FJ, "clock_drive_toggle_j": 5.3 * FJ,
            "data_drive_toggle_j": 4.6 * FJ, "drivers_idle_j": 5.2 * FJ, "drivers_toggle_j": 9.9 * FJ, "runs": 3, "minutes": 0.3}


def test_the_bench_prints_its_figures_and_writes_its_record(tmp_path, monkeypatch, capsys):
    write_reference(tmp_path / "clock_dfxtp_1_tt.json")
    monkeypatch.setattr(clock, "measure_subject", measured)
    signoff_environment(monkeypatch, tmp_path)
    assert clock.main(["bench", "whs_sync2_1", "--out", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["cap_ff"]) == approx(1.6) and float(printed["ref_cap_ff"]) == approx(4.1)
    assert float(printed["cap_vs_ref_pct"]) == pytest.approx(100 * 1.6 / 4.1, abs=1e-3)
    assert float(printed["energy_idle_vs_ref_pct"]) == pytest.approx(100 * 67 / 83, abs=1e-3)
    assert float(printed["energy_toggle_vs_ref_pct"]) == pytest.approx(100 * 130 / 166, abs=1e-3)
    assert set(printed) >= {"energy_idle_fj", "energy_toggle_fj", "ref_energy_idle_fj", "ref_energy_toggle_fj", "minutes"}
    assert float(printed["energy_idle_with_drivers_fj"]) == approx(67 + 5.2) and float(printed["ref_drivers_toggle_fj"]) == approx(15.5)
    assert float(printed["energy_toggle_with_drivers_vs_ref_pct"]) == pytest.approx(100 * (130 + 9.9) / (166 + 15.5), abs=1e-3)
    written = json.loads((tmp_path / "record.json").read_text())
    assert (written["bench"], written["corner"], len(written["digest"])) == ("clock_sync2_1", "tt", 64)
    assert written["figures"]["energy_toggle_fj"] == approx(130)
    assert "minutes" not in written["figures"] and written["reference"]["cap_f"] == approx(4.1 * FF)

    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    assert clock.main(["bench", "whs_sync2_1", "--out", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "no kit reference" in captured.err and " = " not in captured.out


def test_a_failed_check_of_q_fails_the_bench(tmp_path, monkeypatch, capsys):
    write_reference(tmp_path / "clock_dfxtp_1_tt.json")
    monkeypatch.setattr(clockload, "simulate", lambda *arguments, **options: {run: synthetic() for run in clockload.RUNS})
    signoff_environment(monkeypatch, tmp_path)
    assert clock.main(["bench", "whs_sync2_1", "--out", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "D held high" in captured.err and " = " not in captured.out
    assert not (tmp_path / "record.json").exists()


def test_the_bench_without_signoff_s_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert clock.main(["bench", "whs_sync2_1"]) == 1
    assert "no header" in capsys.readouterr().err


def test_a_reference_of_a_cell_that_has_none_fails(capsys):
    assert clock.main(["reference", "whs_sync2_1", "--netlist", "x.spice"]) == 1
    assert "not a kit reference" in capsys.readouterr().err


def test_a_reference_is_written_for_every_corner_and_read_back(tmp_path, monkeypatch):
    netlist = tmp_path / "dfxtp_1.spice"
    netlist.write_text("* netlist\n")
    seen = []

    def measured_at(subject, corner, netlist, head, folder):
        seen.append((subject.name, corner.name, Path(folder).name))
        return {**KIT, "energy_toggle_j": 166 * FJ * corner.vdd / 1.8, "runs": 3, "minutes": 0.2}

    monkeypatch.setattr(clock, "measure_subject", measured_at)
    assert clock.main(["reference", "sky130_fd_sc_hd__dfxtp_1", "--netlist", str(netlist), "--out", str(tmp_path)]) == 0
    for corner in spice.corners().values():
        figures, data = clock.read_reference(tmp_path / f"clock_dfxtp_1_{corner.name}.json", corner)
        assert figures["energy_toggle_j"] == approx(166 * FJ * corner.vdd / 1.8)
        assert data["cell"] == "sky130_fd_sc_hd__dfxtp_1"
    with pytest.raises(StudyError, match="not at tt"):
        clock.read_reference(tmp_path / "clock_dfxtp_1_ss.json", TT)


def test_a_reference_whose_measurement_fails_fails(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "dfxtp_1.spice"
    netlist.write_text("* netlist\n")

    def failed(*arguments):
        raise measure.MeasureError("with D toggling, Q has 0 rising and 0 falling edges")

    monkeypatch.setattr(clock, "measure_subject", failed)
    assert clock.main(["reference", "sky130_fd_sc_hd__dfxtp_1", "--netlist", str(netlist), "--out", str(tmp_path)]) == 1
    assert "Q has 0 rising" in capsys.readouterr().err
    assert not list(tmp_path.glob("clock_dfxtp_1_*.json"))


# LENGTHS
def lengths_found(short_changes=None, long_changes=None):
    long = {key: value for key, value in KIT.items()}
    short = dict(long)
    short.update(short_changes or {})
    long.update(long_changes or {})
    return {("sync2_1", "tt"): [long, short]}


def test_the_shorter_length_is_the_default_and_is_measured_beside_the_longer():
    assert clock.LENGTH == clock.SHORT == clockload.Length(3, 8)
    assert clock.LONG == clockload.Length(5, 20)
    assert clock.conditions()["settle_cycles"] == 3 and clock.conditions()["measured_cycles"] == 8
    assert len(clockload.clock_edges(clock.LONG)[0]) == 25 and len(clockload.clock_edges()[0]) == 11


@pytest.mark.parametrize("share, within", [(0.0099, True), (0.0101, False), (-0.0101, False)])
def test_a_figure_just_past_one_percent_is_beyond_the_agreement(share, within):
    rows, worst = clock.differences(lengths_found({"energy_toggle_j": KIT["energy_toggle_j"] * (1 + share)}))
    assert worst[2] == "energy_toggle_j"
    assert worst[-1] == approx(abs(share), rel=1e-9)
    assert (worst[-1] <= clock.AGREEMENT) == within
    assert len(rows) == len(clock.KEYS)


@pytest.mark.parametrize("first, second", [("energy_low_j", "cap_f"), ("cap_f", "energy_low_j")])
def test_the_largest_difference_is_found_in_either_order(first, second):
    found = lengths_found({first: KIT[first] * 1.004, second: KIT[second] * 1.002})
    found[("dfxtp_1", "ss")] = [dict(KIT), {**KIT, second: KIT[second] * 0.997}]
    _, worst = clock.differences(found)
    assert (worst[0], worst[2]) == ("sync2_1", first) and worst[-1] == approx(0.004, rel=1e-9)
    found[("dfxtp_1", "ss")] = [dict(KIT), {**KIT, second: KIT[second] * 0.995}]
    _, worst = clock.differences(found)
    assert (worst[0], worst[1], worst[2]) == ("dfxtp_1", "ss", second) and worst[-1] == approx(0.005, rel=1e-9)


@pytest.mark.parametrize("value", [None, float("nan"), 0.0, -1e-15, "80 fJ"])
@pytest.mark.parametrize("which", [0, 1])
def test_a_missing_or_garbled_figure_of_either_length_fails(value, which):
    found = lengths_found()
    if value is None:
        del found[("sync2_1", "tt")][which]["energy_idle_j"]
    else:
        found[("sync2_1", "tt")][which]["energy_idle_j"] = value
    with pytest.raises(StudyError, match="energy_idle_j"):
        clock.differences(found)


def test_no_figures_fail():
    with pytest.raises(StudyError, match="no figures"):
        clock.differences({})


def lengths_arguments(tmp_path, cell="whs_sync2_1", netlist=True):
    netlists = []
    for name in ("cell", "pair"):
        path = tmp_path / f"{name}.spice"
        if netlist:
            path.write_text("* netlist\n")
        netlists.append(str(path))
    return type("Arguments", (), {"cell": cell, "netlist": netlists[0], "reference_netlist": netlists[1], "out": str(tmp_path / "runs")})


def test_lengths_need_a_synchroniser_and_both_netlists(tmp_path):
    with pytest.raises(StudyError, match="not a synchroniser"):
        clock.lengths_main(lengths_arguments(tmp_path, cell="whs_schmittbuf_1"))
    (tmp_path / "none").mkdir()
    with pytest.raises(StudyError, match="no extracted netlist"):
        clock.lengths_main(lengths_arguments(tmp_path / "none", netlist=False))


def test_lengths_fail_when_one_run_fails(tmp_path, monkeypatch):
    def broken(job):
        cell, corner, _, _, length = job
        if length == clock.SHORT and corner.name == "ss":
            return None, f"{cell} at ss: ngspice exited 1"
        return dict(KIT), None

    monkeypatch.setattr(clock.multiprocessing, "Pool", FakePool)
    monkeypatch.setattr(clock, "length_job", broken)
    with pytest.raises(StudyError, match="at ss: ngspice exited 1"):
        clock.lengths_main(lengths_arguments(tmp_path))


def test_lengths_print_every_figure_and_the_largest_difference(tmp_path, monkeypatch, capsys):
    def moved(job):
        _, corner, _, _, length = job
        share = 1.003 if (length == clock.SHORT and corner.name == "ss") else 1.0
        return {**KIT, "energy_high_j": KIT["energy_high_j"] * share}, None

    monkeypatch.setattr(clock.multiprocessing, "Pool", FakePool)
    monkeypatch.setattr(clock, "length_job", moved)
    clock.lengths_main(lengths_arguments(tmp_path))
    out = capsys.readouterr().out
    assert out.count("| sync2_1 |") == out.count("| dfxtp_1 |") == 2 * len(clock.KEYS)
    assert out.strip().endswith("largest difference: 0.300% (sync2_1 at ss, energy_high_j), within 1%")

import json
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from whetsync.char import measure, spice
from whetsync.study import clock, meta
from whetsync.study.schmitt import StudyError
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
    rises = clock.clock_edges()[0]
    points, level = [(0.0, 0.0)], 0.0
    for index in toggles:
        start = rises[index] + 0.3e-9
        points += [(start, level), (start + 0.1e-9, VDD - level)]
        level = VDD - level
    return points


CYCLES = clock.LENGTH.settle + clock.LENGTH.measured
TOGGLES = list(range(2, CYCLES))    # Q follows D two edges late, from low


def synthetic(rise_cap=1.5 * FF, fall_cap=2.5 * FF, supply=1e-6, load=0.0, q_points=None):
    """A run on a fine grid: the clock source charges rise_cap on each measured rising ramp and
    fall_cap on each falling one, and four times as much in the settling cycles. VPWR delivers a
    constant current in the measured cycles, a hundred times as much outside them, and charges
    load to VDD on each rising edge of Q."""
    start, end = clock.measured_window()
    clock_points = clock.clock_points(VDD)
    q_points = q_points if q_points is not None else [(0.0, 0.0), (1.0, 0.0)]
    corners = [x for x, _ in clock_points + q_points if x <= end + clock.TAIL]
    times = np.unique(np.concatenate([np.arange(0, end + clock.TAIL, 10e-12), corners, np.add(corners, EPSILON),
                                      [start - 5e-12, end + 5e-12, end + clock.TAIL]]))
    slopes = left_slopes(clock_points, times)
    capacitance = np.where(slopes > 0, rise_cap, fall_cap) * np.where(times <= start, 4, 1)
    q_slopes = left_slopes(q_points, times)
    inside = (times >= start - 5e-12) & (times <= end + 5e-12)
    current = -supply * np.where(inside, 1, 100) - load * np.clip(q_slopes, 0, None)
    return {"time": times, "v(clk)": np.interp(times, *zip(*clock_points)), "i(vclock)": -capacitance * slopes,
            "v(q)": np.interp(times, *zip(*q_points)), "i(vsupply)": current}


def high_output():
    return [(0.0, 0.0), (clock.clock_edges()[0][1] + 0.3e-9, 0.0), (clock.clock_edges()[0][1] + 0.4e-9, VDD), (1.0, VDD)]


# STIMULUS
def test_the_clock_runs_at_100_mhz_with_50_percent_duty():
    points = clock.clock_points(VDD)
    times = np.array([x for x, _ in points])
    found = measure.crossings(times, np.array([y for _, y in points]), VDD / 2)
    rising = [at for at, sense in found if sense > 0]
    falling = [at for at, sense in found if sense < 0]
    assert len(rising) == len(falling) == clock.LENGTH.settle + clock.LENGTH.measured
    assert np.diff(rising) == approx(clock.PERIOD, rel=1e-9)
    assert np.subtract(falling, rising) == approx(clock.PERIOD / 2, rel=1e-9)
    assert (points[2][0] - points[1][0]) * 0.6 == approx(0.15e-9)
    assert clock.measured_window() == approx((rising[clock.LENGTH.settle] - 0.125e-9, rising[-1] - 0.125e-9 + clock.PERIOD))


def test_d_moves_once_a_cycle_a_quarter_period_after_the_clock():
    points = clock.data_points("toggle", VDD)
    found = measure.crossings(np.array([x for x, _ in points]), np.array([y for _, y in points]), VDD / 2)
    clock_points = clock.clock_points(VDD)
    rising = [at for at, sense in measure.crossings(*map(np.array, zip(*clock_points)), VDD / 2) if sense > 0]
    assert [sense for _, sense in found] == ([1, -1] * CYCLES)[:CYCLES]
    assert np.subtract([at for at, _ in found], rising) == approx(clock.PERIOD / 4, rel=1e-9)
    assert clock.data_points("low", VDD) == [(0.0, 0.0), (1.0, 0.0)]
    assert clock.data_points("high", VDD) == [(0.0, VDD), (1.0, VDD)]


def test_the_pair_is_chained_d_to_q_on_one_clock(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q\n.ends\n")
    text, end = clock.deck(PAIR, netlist, "* head\n", VDD)
    assert "x1 CLK D 0 0 VPWR VPWR q1 sky130_fd_sc_hd__dfxtp_1" in text
    assert "x2 CLK q1 0 0 VPWR VPWR Q sky130_fd_sc_hd__dfxtp_1" in text
    assert "v(x2.a_1059_315)=1.8" in text and "v(x1.a_466_413)=1.8" in text
    assert [line.split()[1] for line in text.splitlines() if line.startswith("write")] == ["low.raw", "high.raw", "toggle.raw"]
    assert text.count("tran 30000f") == 3 and end >= clock.measured_window()[1] + clock.TAIL


# FIGURES
def test_capacitance_is_the_charge_of_each_edge_over_the_swing():
    rise, fall = clock.clock_capacitance(synthetic(rise_cap=1.5 * FF, fall_cap=2.5 * FF), VDD)
    assert rise == approx(1.5 * FF, rel=1e-6)
    assert fall == approx(2.5 * FF, rel=1e-6)


def test_energy_is_the_supply_charge_of_the_measured_cycles_times_vdd():
    # 1 uA for 10 ns at 1.8 V is 18 fJ a cycle, and 2 fF charged to 1.8 V every second cycle 3.24 fJ
    wave = synthetic(supply=1e-6, load=2 * FF, q_points=output_edges(TOGGLES))
    assert clock.cycle_energy(wave, VDD) == approx(18 * FJ + 3.24 * FJ, rel=1e-6)
    assert clock.cycle_energy(synthetic(supply=1e-6), VDD) == approx(18 * FJ, rel=1e-6)


def test_idle_energy_is_the_mean_of_d_low_and_d_high_in_either_order():
    low, high = synthetic(supply=1e-6), synthetic(supply=3e-6, q_points=high_output())
    toggle = synthetic(q_points=output_edges(TOGGLES))
    found = clock.evaluate({"low": low, "high": high, "toggle": toggle}, VDD)
    assert found["energy_idle_j"] == approx(36 * FJ, rel=1e-6)
    assert (found["energy_low_j"], found["energy_high_j"]) == approx((18 * FJ, 54 * FJ), rel=1e-6)
    low, high = synthetic(supply=3e-6), synthetic(supply=1e-6, q_points=high_output())
    found = clock.evaluate({"low": low, "high": high, "toggle": toggle}, VDD)
    assert found["energy_idle_j"] == approx(36 * FJ, rel=1e-6)
    assert clock.idle_energy(60 * FJ, 70 * FJ) == clock.idle_energy(70 * FJ, 60 * FJ) == approx(65 * FJ)
    assert found["cap_f"] == approx(2 * FF, rel=1e-6)


def test_q_that_moves_in_an_idle_run_fails():
    with pytest.raises(measure.MeasureError, match="D held low"):
        clock.check_idle(synthetic(q_points=output_edges([CYCLES - 3, CYCLES - 2])), VDD, 0)
    with pytest.raises(measure.MeasureError, match="D held high"):
        clock.check_idle(synthetic(), VDD, 1)
    clock.check_idle(synthetic(q_points=high_output()), VDD, 1)
    clock.check_idle(synthetic(), VDD, 0)


def glitch(points, at):
    """Q pulled low for 0.2 ns at a time when it is high."""
    return sorted(points + [(at, VDD), (at + 0.1e-9, 0.0), (at + 0.2e-9, 0.0), (at + 0.3e-9, VDD)])


@pytest.mark.parametrize("points", [output_edges([]), output_edges([2]), output_edges(TOGGLES[:-1]),
                                    output_edges(TOGGLES[:-4] + TOGGLES[-2:]),
                                    glitch(output_edges(TOGGLES), clock.clock_edges()[0][-1] + 5e-9)],
                         ids=["still", "one_edge", "last_edge_short", "two_edges_missing", "glitch"])
def test_q_that_does_not_toggle_with_d_fails(points):
    with pytest.raises(measure.MeasureError, match="one of each"):
        clock.check_toggle(synthetic(q_points=points), VDD)


def test_q_that_toggles_once_a_cycle_passes():
    clock.check_toggle(synthetic(q_points=output_edges(TOGGLES)), VDD)


def test_a_missing_vector_fails():
    wave = synthetic()
    del wave["i(vsupply)"]
    with pytest.raises(spice.SpiceError, match="no vector i\\(vsupply\\)"):
        clock.cycle_energy(wave, VDD)
    wave = synthetic()
    del wave["i(vclock)"]
    with pytest.raises(spice.SpiceError, match="no vector i\\(vclock\\)"):
        clock.clock_capacitance(wave, VDD)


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
        clock.measure_subject(SYNC, TT, netlist, "* head\n", tmp_path / "run")


@pytest.mark.parametrize("value, shown", [(100.0004, "100.001"), (100.0000001, "100.001"), (99.9996, "100.000"),
                                          (100.0, "100.000"), (81.8223, "81.823")])
def test_a_percentage_is_never_printed_below_its_value(value, shown):
    assert clock.printed("cap_vs_ref_pct", value) == f"cap_vs_ref_pct = {shown}"


def test_figures_against_the_reference():
    cell = {"cap_f": 1.6 * FF, "energy_idle_j": 67 * FJ, "energy_toggle_j": 130 * FJ, "energy_low_j": 68 * FJ, "energy_high_j": 66 * FJ}
    reference = {"cap_f": 4 * FF, "energy_idle_j": 67 * FJ * (1 - 4e-6), "energy_toggle_j": 160 * FJ, "energy_low_j": 82 * FJ, "energy_high_j": 82 * FJ}
    figures = clock.figures_of(cell, reference)
    assert figures["cap_ff"] == approx(1.6) and figures["ref_cap_ff"] == approx(4)
    assert figures["cap_vs_ref_pct"] == approx(40)
    assert figures["energy_toggle_vs_ref_pct"] == approx(81.25)
    assert clock.printed("energy_idle_vs_ref_pct", figures["energy_idle_vs_ref_pct"]) == "energy_idle_vs_ref_pct = 100.001"


# A REAL RUN
def standin_netlist(path):
    """whs_sync2_1 from its CDL on the level 1 stand-in devices."""
    lines = []
    for line in (ROOT / "cells" / "whs_sync2_1" / "whs_sync2_1.cdl").read_text().replace("\n+", " ").splitlines():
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
    found = clock.measure_subject(SYNC, TT, netlist, head, tmp_path / "run")
    assert 1 * FF < found["cap_f"] < 3 * FF
    assert found["cap_rise_f"] == approx(found["cap_fall_f"], rel=0.02)
    assert 0 < max(found["energy_low_j"], found["energy_high_j"]) < found["energy_toggle_j"]
    assert min(found["energy_low_j"], found["energy_high_j"]) > 0
    assert clock.pin_capacitance(SYNC, TT, netlist, head, tmp_path / "pin") == approx(found["cap_f"], rel=1e-9)


# REFERENCE
KIT = {"cap_f": 4.1 * FF, "cap_rise_f": 4.1 * FF, "cap_fall_f": 4.1 * FF, "energy_low_j": 82 * FJ, "energy_high_j": 84 * FJ,
       "energy_idle_j": 83 * FJ, "energy_toggle_j": 166 * FJ}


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
            "energy_idle_j": 67 * FJ, "energy_toggle_j": 130 * FJ, "runs": 3, "minutes": 0.3}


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
    monkeypatch.setattr(clock, "simulate", lambda *arguments, **options: {run: synthetic() for run in clock.RUNS})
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
    assert clock.LENGTH == clock.SHORT == clock.Length(3, 8)
    assert clock.LONG == clock.Length(5, 20)
    assert clock.conditions()["settle_cycles"] == 3 and clock.conditions()["measured_cycles"] == 8
    assert len(clock.clock_edges(clock.LONG)[0]) == 25 and len(clock.clock_edges()[0]) == 11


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

import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from whetsync.char import measure, spice
from whetsync.study import schmitt, slowedge

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "schmitt"
HEADER = CASES / "standin_header.spice"
NETLIST = CASES / "cells.spice"
VDD = 1.8
BUFFER = ["--cell", "whs_schmittbuf_1", "--input", "A", "--output", "X", "--sense", "1"]
INVERTER = ["--cell", "schmittinv_standin", "--input", "A", "--output", "Y", "--sense", "-1"]


@pytest.fixture(autouse=True)
def no_signoff(monkeypatch):
    for variable in (*schmitt.ENVIRONMENT.values(), "SIGNOFF_CORNER"):
        monkeypatch.delenv(variable, raising=False)


def by_hand(folder, vdd=VDD, header=HEADER, netlist=NETLIST):
    return ["--header", str(header), "--netlist", str(netlist), "--dir", str(folder), "--vdd", str(vdd)]


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unparsed line {line!r}"
        found[name] = float(value)
    return found


def run_main(module, argv, capsys):
    status = module.main(argv)
    out, err = capsys.readouterr()
    return status, out, err


# SYNTHETIC SWEEPS
def sweep(edge, threshold, vdd=VDD, steps=schmitt.SWEEP_STEPS, sense=1):
    vin = np.linspace(0.0, vdd, steps + 1)
    if edge < 0:
        vin = vin[::-1]
    switched = vin > threshold if edge > 0 else vin < threshold
    high = switched if sense * edge > 0 else ~switched
    return vin, np.where(high, vdd, 0.0)


def test_sweep_threshold_up():
    vin, vout = sweep(1, 1.15)
    found = schmitt.sweep_threshold(vin, vout, VDD, 1, 1)
    assert abs(found - 1.15) <= VDD / schmitt.SWEEP_STEPS


def test_sweep_threshold_down():
    vin, vout = sweep(-1, 0.6)
    found = schmitt.sweep_threshold(vin, vout, VDD, -1, 1)
    assert abs(found - 0.6) <= VDD / schmitt.SWEEP_STEPS


def test_sweep_threshold_inverter():
    vin, vout = sweep(1, 1.15, sense=-1)
    assert vout[0] == VDD and vout[-1] == 0.0
    assert abs(schmitt.sweep_threshold(vin, vout, VDD, 1, -1) - 1.15) <= VDD / schmitt.SWEEP_STEPS
    vin, vout = sweep(-1, 0.6, sense=-1)
    assert abs(schmitt.sweep_threshold(vin, vout, VDD, -1, -1) - 0.6) <= VDD / schmitt.SWEEP_STEPS


def test_sweep_threshold_wrong_sense():
    vin, vout = sweep(1, 1.15, sense=-1)
    with pytest.raises(measure.MeasureError):
        schmitt.sweep_threshold(vin, vout, VDD, 1, 1)


def test_sweep_step_at_resolution():
    vdd = 1800 * schmitt.RESOLUTION
    vin, vout = sweep(1, 1.15, vdd=vdd, steps=1800)
    assert abs(schmitt.sweep_threshold(vin, vout, vdd, 1, 1) - 1.15) <= schmitt.RESOLUTION


def test_sweep_step_past_resolution():
    vdd = 1800 * schmitt.RESOLUTION * 1.001
    vin, vout = sweep(1, 1.15, vdd=vdd, steps=1800)
    with pytest.raises(measure.MeasureError, match="steps"):
        schmitt.sweep_threshold(vin, vout, vdd, 1, 1)


@pytest.mark.parametrize("short, fails", [(0.49, False), (0.51, True)])
def test_sweep_end_off_rail(short, fails):
    vin, vout = sweep(1, 1.15)
    step = vin[1] - vin[0]
    vin[-1] = VDD - short * step
    if fails:
        with pytest.raises(measure.MeasureError, match="ends"):
            schmitt.sweep_threshold(vin, vout, VDD, 1, 1)
    else:
        schmitt.sweep_threshold(vin, vout, VDD, 1, 1)


@pytest.mark.parametrize("late, fails", [(0.49, False), (0.51, True)])
def test_sweep_start_off_rail(late, fails):
    vin, vout = sweep(-1, 0.6)
    step = vin[0] - vin[1]
    vin[0] = VDD - late * step
    if fails:
        with pytest.raises(measure.MeasureError, match="starts"):
            schmitt.sweep_threshold(vin, vout, VDD, -1, 1)
    else:
        schmitt.sweep_threshold(vin, vout, VDD, -1, 1)


@pytest.mark.parametrize("share, fails", [(0.099, False), (0.101, True)])
def test_sweep_output_not_settled_at_end(share, fails):
    vin, vout = sweep(1, 1.15)
    vout[-10:] = VDD * (1 - share)
    if fails:
        with pytest.raises(measure.MeasureError, match="end of the sweep"):
            schmitt.sweep_threshold(vin, vout, VDD, 1, 1)
    else:
        schmitt.sweep_threshold(vin, vout, VDD, 1, 1)


@pytest.mark.parametrize("share, fails", [(0.099, False), (0.101, True)])
def test_sweep_output_not_settled_at_start(share, fails):
    vin, vout = sweep(-1, 0.6)
    vout[:10] = VDD * (1 - share)
    if fails:
        with pytest.raises(measure.MeasureError, match="start of the sweep"):
            schmitt.sweep_threshold(vin, vout, VDD, -1, 1)
    else:
        schmitt.sweep_threshold(vin, vout, VDD, -1, 1)


def test_sweep_two_crossings():
    vin, vout = sweep(1, 1.15)
    vout[(vin > 0.8) & (vin < 0.81)] = VDD
    with pytest.raises(measure.MeasureError, match="3 times"):
        schmitt.sweep_threshold(vin, vout, VDD, 1, 1)


def test_sweep_never_switches():
    vin, _ = sweep(1, 1.15)
    with pytest.raises(measure.MeasureError):
        schmitt.sweep_threshold(vin, np.zeros_like(vin), VDD, 1, 1)


def test_sweep_steps_back():
    vin, vout = sweep(1, 1.15)
    vin[100], vin[101] = vin[101], vin[100]
    with pytest.raises(measure.MeasureError, match="one way"):
        schmitt.sweep_threshold(vin, vout, VDD, 1, 1)


@pytest.mark.parametrize("garble", ["nan_output", "nan_input", "short_output", "one_point", "empty"])
def test_sweep_garbled(garble):
    vin, vout = sweep(1, 1.15)
    if garble == "nan_output":
        vout[2000] = np.nan
    elif garble == "nan_input":
        vin[2000] = np.nan
    elif garble == "short_output":
        vout = vout[:-1]
    elif garble == "one_point":
        vin, vout = vin[:1], vout[:1]
    else:
        vin, vout = vin[:0], vout[:0]
    with pytest.raises(measure.MeasureError):
        schmitt.sweep_threshold(vin, vout, VDD, 1, 1)


# THRESHOLD FIGURES
def test_threshold_figures():
    found = schmitt.threshold_figures(1.15, 0.6, VDD)
    assert found == pytest.approx({"vt_rise_above_mid_mv": 250.0, "vt_fall_below_mid_mv": 300.0}, rel=1e-6, abs=0)


def test_threshold_figures_without_hysteresis():
    found = schmitt.threshold_figures(0.9, 0.9 + 0.999 * schmitt.RESOLUTION, VDD)
    assert found["vt_rise_above_mid_mv"] == pytest.approx(0.0, rel=1e-6, abs=0)
    assert found["vt_fall_below_mid_mv"] == pytest.approx(-0.999, rel=1e-6, abs=0)


def test_threshold_figures_fall_above_rise():
    with pytest.raises(measure.MeasureError, match="above the rising"):
        schmitt.threshold_figures(0.9, 0.9 + 1.001 * schmitt.RESOLUTION, VDD)


def test_threshold_figures_not_numbers():
    with pytest.raises(measure.MeasureError):
        schmitt.threshold_figures(float("nan"), 0.6, VDD)


# SYNTHETIC RAMPS
RAMP_START, RAMP_STOP, RAMP_END = 1e-6, 9e-6, 10e-6


def ramp(edge, threshold, sense=1, vdd=VDD, points=8001):
    t = np.linspace(0.0, RAMP_END, points)
    rising = np.interp(t, [0.0, RAMP_START, RAMP_STOP, RAMP_END], [0.0, 0.0, vdd, vdd])
    vin = rising if edge > 0 else vdd - rising
    switched = vin > threshold if edge > 0 else vin < threshold
    high = switched if sense * edge > 0 else ~switched
    return t, vin, np.where(high, vdd, 0.0)


def input_step(t, vin):
    return float(np.max(np.abs(np.diff(vin))))


@pytest.mark.parametrize("edge, threshold", [(1, 1.165), (-1, 0.59)])
@pytest.mark.parametrize("sense", [1, -1])
def test_ramp_threshold(edge, threshold, sense):
    t, vin, vout = ramp(edge, threshold, sense)
    found = slowedge.ramp_threshold(t, vin, vout, VDD, 0.0, RAMP_END, edge, sense)
    assert abs(found - threshold) <= input_step(t, vin)


def test_ramp_threshold_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    vin = np.array([0.0, 0.0, 1.0, 1.8, 1.8])
    vout = np.array([0.0, 0.0, 0.0, 1.8, 1.8])
    assert slowedge.ramp_threshold(t, vin, vout, VDD, 0.0, 4.0, 1, 1) == pytest.approx(1.4, rel=1e-6, abs=0)


def test_ramp_threshold_wrong_direction():
    t, vin, vout = ramp(1, 1.165, sense=-1)
    with pytest.raises(measure.MeasureError):
        slowedge.ramp_threshold(t, vin, vout, VDD, 0.0, RAMP_END, 1, 1)


def test_ramp_threshold_two_crossings():
    t, vin, vout = ramp(1, 1.165)
    vout[(vin > 0.7) & (vin < 0.71)] = VDD
    with pytest.raises(measure.MeasureError, match="3 times"):
        slowedge.ramp_threshold(t, vin, vout, VDD, 0.0, RAMP_END, 1, 1)


def test_ramp_threshold_runt_that_turns_back():
    t, vin, vout = ramp(1, 1.165)
    vout[vin > 1.6] = 0.0
    with pytest.raises(measure.MeasureError):
        slowedge.ramp_threshold(t, vin, vout, VDD, 0.0, RAMP_END, 1, 1)


@pytest.mark.parametrize("share, fails", [(0.099, False), (0.101, True)])
def test_ramp_output_not_settled(share, fails):
    t, vin, vout = ramp(1, 1.165)
    vout[-10:] = VDD * (1 - share)
    if fails:
        with pytest.raises(measure.MeasureError, match="output at the end"):
            slowedge.ramp_threshold(t, vin, vout, VDD, 0.0, RAMP_END, 1, 1)
    else:
        slowedge.ramp_threshold(t, vin, vout, VDD, 0.0, RAMP_END, 1, 1)


@pytest.mark.parametrize("share, fails", [(0.099, False), (0.101, True)])
def test_ramp_input_not_at_rail(share, fails):
    t, vin, vout = ramp(1, 1.165)
    vin[t < RAMP_START] = VDD * share
    if fails:
        with pytest.raises(measure.MeasureError, match="input at the start"):
            slowedge.ramp_threshold(t, vin, vout, VDD, 0.0, RAMP_END, 1, 1)
    else:
        slowedge.ramp_threshold(t, vin, vout, VDD, 0.0, RAMP_END, 1, 1)


@pytest.mark.parametrize("start, stop", [(-1e-9, RAMP_END), (0.0, RAMP_END + 1e-9), (5e-6, 5e-6)])
def test_ramp_window_outside(start, stop):
    t, vin, vout = ramp(1, 1.165)
    with pytest.raises(measure.MeasureError, match="window"):
        slowedge.ramp_threshold(t, vin, vout, VDD, start, stop, 1, 1)


@pytest.mark.parametrize("garble", ["nan_output", "nan_time", "short_input", "one_point"])
def test_ramp_garbled(garble):
    t, vin, vout = ramp(1, 1.165)
    if garble == "nan_output":
        vout[4000] = np.nan
    elif garble == "nan_time":
        t[4000] = np.nan
    elif garble == "short_input":
        vin = vin[:-1]
    else:
        t, vin, vout = t[:1], vin[:1], vout[:1]
    with pytest.raises(measure.MeasureError):
        slowedge.ramp_threshold(t, vin, vout, VDD, 0.0, RAMP_END, 1, 1)


# SYNTHETIC RIPPLED OUTPUTS
TURN = 5.0


def rippled_output(sense=1, between=VDD):
    t = np.arange(0.0, 10.5, 0.5)
    low, high = (0.0, between) if sense > 0 else (VDD, VDD - between)
    vout = np.where((t > 2.0) & (t < 8.0), high, low)
    return t, vout


def test_extra_edges_clean():
    t, vout = rippled_output()
    assert slowedge.extra_edges(t, vout, VDD, TURN, 1) == 0


def test_extra_edges_inverter():
    t, vout = rippled_output(sense=-1)
    assert slowedge.extra_edges(t, vout, VDD, TURN, -1) == 0


@pytest.mark.parametrize("where, count", [([1.0], 2), ([4.0], 2), ([9.0], 2), ([1.0, 9.0], 4)])
def test_extra_edges_chatter(where, count):
    t, vout = rippled_output()
    for time in where:
        vout[t == time] = VDD - vout[t == time]
    assert slowedge.extra_edges(t, vout, VDD, TURN, 1) == count


@pytest.mark.parametrize("share, fails", [(0.099, False), (0.101, True)])
def test_extra_edges_not_settled_between(share, fails):
    t, vout = rippled_output(between=VDD * (1 - share))
    if fails:
        with pytest.raises(measure.MeasureError, match="between the ramps"):
            slowedge.extra_edges(t, vout, VDD, TURN, 1)
    else:
        assert slowedge.extra_edges(t, vout, VDD, TURN, 1) == 0


@pytest.mark.parametrize("index, what", [(0, "at the start"), (-1, "at the end")])
def test_extra_edges_not_settled_at_rail(index, what):
    t, vout = rippled_output()
    vout[index] = 0.101 * VDD
    with pytest.raises(measure.MeasureError, match=what):
        slowedge.extra_edges(t, vout, VDD, TURN, 1)
    vout[index] = 0.099 * VDD
    assert slowedge.extra_edges(t, vout, VDD, TURN, 1) == 0


def test_extra_edges_never_switches():
    t, _ = rippled_output()
    with pytest.raises(measure.MeasureError):
        slowedge.extra_edges(t, np.zeros_like(t), VDD, TURN, 1)


def test_extra_edges_wrong_sense():
    t, vout = rippled_output()
    with pytest.raises(measure.MeasureError):
        slowedge.extra_edges(t, vout, VDD, TURN, -1)


@pytest.mark.parametrize("turn", [0.0, 10.0, 11.0])
def test_extra_edges_turn_outside(turn):
    t, vout = rippled_output()
    with pytest.raises(measure.MeasureError, match="turn"):
        slowedge.extra_edges(t, vout, VDD, turn, 1)


@pytest.mark.parametrize("garble", ["nan_output", "short_output", "one_point"])
def test_extra_edges_garbled(garble):
    t, vout = rippled_output()
    if garble == "nan_output":
        vout[3] = np.nan
    elif garble == "short_output":
        vout = vout[:-1]
    else:
        t, vout = t[:1], vout[:1]
    with pytest.raises(measure.MeasureError):
        slowedge.extra_edges(t, vout, VDD, TURN, 1)


# LARGEST DIFFERENCE
def test_largest_difference_rise_larger():
    assert slowedge.largest_difference((1.15, 0.6), (1.165, 0.592)) == pytest.approx(0.015, rel=1e-6, abs=0)


def test_largest_difference_fall_larger():
    assert slowedge.largest_difference((1.15, 0.6), (1.158, 0.585)) == pytest.approx(0.015, rel=1e-6, abs=0)


def test_largest_difference_ramp_below_dc():
    assert slowedge.largest_difference((1.15, 0.6), (1.13, 0.601)) == pytest.approx(0.02, rel=1e-6, abs=0)


@pytest.mark.parametrize("dc, ramp", [((1.15,), (1.165, 0.592)), ((1.15, 0.6), (1.165,)), ((), ())])
def test_largest_difference_missing(dc, ramp):
    with pytest.raises(measure.MeasureError):
        slowedge.largest_difference(dc, ramp)


@pytest.mark.parametrize("dc, ramp", [((1.15, float("nan")), (1.165, 0.592)), ((1.15, 0.6), (float("inf"), 0.592))])
def test_largest_difference_not_numbers(dc, ramp):
    with pytest.raises(measure.MeasureError):
        slowedge.largest_difference(dc, ramp)


# SCHEDULE
def test_schedule():
    (rise, top, fall, bottom), turn, stop, end_fs = slowedge.schedule()
    assert top - rise == pytest.approx(slowedge.RAMP, rel=1e-6, abs=0)
    assert bottom - fall == pytest.approx(slowedge.RAMP, rel=1e-6, abs=0)
    assert top < turn < fall < bottom < stop < end_fs * 1e-15
    assert end_fs % slowedge.STEP_FS == 0
    assert end_fs * 1e-15 - stop >= slowedge.STEP_FS * 1e-15
    assert schmitt.SWEEP_STEPS * schmitt.RESOLUTION >= VDD


# BENCHES ON STAND-IN MODELS
@pytest.fixture(scope="module")
def buffer_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("schmitt")
    result = subprocess.run([sys.executable, "-m", "whetsync.study.schmitt", *BUFFER, *by_hand(folder)],
                            cwd=ROOT, capture_output=True, text=True,
                            env={key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")})
    return folder, result


def test_schmitt_bench(buffer_run):
    folder, result = buffer_run
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert set(found) == {"vt_rise_above_mid_mv", "vt_fall_below_mid_mv"}
    # hysteresis on both sides means each sweep kept its branch past VDD/2
    assert found["vt_rise_above_mid_mv"] > 100
    assert found["vt_fall_below_mid_mv"] > 100
    for name in ("deck.sp", "ngspice.out", "up.raw", "down.raw"):
        assert (folder / name).is_file()
    assert "num_threads=1" in (folder / ".spiceinit").read_text()
    deck = (folder / "deck.sp").read_text()
    assert deck.count("\ndc vin ") == 2
    assert "tran" not in deck


def test_schmitt_bench_from_environment(buffer_run, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_HEADER", str(HEADER))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(NETLIST))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    status, out, err = run_main(schmitt, BUFFER, capsys)
    assert status == 0, err
    assert figures(out) == figures(buffer_run[1].stdout)
    assert (tmp_path / "deck.sp").read_text().startswith("* Schmitt thresholds of whs_schmittbuf_1 at tt\n")
    record = json.loads((tmp_path / "record.json").read_text())
    assert (record["bench"], record["corner"], record["vdd"]) == ("schmitt_schmittbuf_1", "tt", VDD)
    assert record["figures"] == pytest.approx(figures(out), abs=0.01)
    assert record["thresholds_v"]["rise"] - VDD / 2 == pytest.approx(figures(out)["vt_rise_above_mid_mv"] / 1e3, abs=1e-5)
    up, down = record["curves"]["up"], record["curves"]["down"]
    assert 100 <= len(up) <= 102 and (up[0][0], up[-1][0]) == pytest.approx((0, VDD), rel=1e-6, abs=0)
    assert (down[0][0], down[-1][0]) == pytest.approx((VDD, 0), rel=1e-6, abs=0)


def test_schmitt_bench_inverter(buffer_run, tmp_path, capsys):
    status, out, err = run_main(schmitt, [*INVERTER, *by_hand(tmp_path)], capsys)
    assert status == 0, err
    inverter, buffer = figures(out), figures(buffer_run[1].stdout)
    # the same Schmitt stage, so the same input thresholds
    for name, value in buffer.items():
        assert inverter[name] == pytest.approx(value, abs=schmitt.RESOLUTION * 1e3)


def test_schmitt_bench_wrong_sense(tmp_path, capsys):
    argv = [*BUFFER[:-1], "-1", *by_hand(tmp_path)]
    status, out, err = run_main(schmitt, argv, capsys)
    assert status != 0
    assert out == ""
    assert len(err.splitlines()) == 1


def test_slowedge_bench(tmp_path, capsys):
    status, out, err = run_main(slowedge, [*BUFFER, *by_hand(tmp_path)], capsys)
    assert status == 0, err
    found = figures(out)
    assert set(found) == {"dc_vs_ramp_mv", "extra_edges"}
    assert 0 <= found["dc_vs_ramp_mv"] < 20
    assert found["extra_edges"] == 0
    record = json.loads((tmp_path / "record.json").read_text())
    assert record["bench"] == "slowedge_schmittbuf_1" and record["figures"]["extra_edges"] == 0
    wave = spice.read_raw(tmp_path / slowedge.TRANSIENT)
    swing = wave["v(a_rippled)"] - wave["v(a)"]
    assert swing.max() - swing.min() == pytest.approx(slowedge.RIPPLE, rel=0.01, abs=0)


def test_slowedge_bench_inverter(tmp_path, capsys):
    status, out, err = run_main(slowedge, [*INVERTER, *by_hand(tmp_path)], capsys)
    assert status == 0, err
    assert figures(out)["extra_edges"] == 0


# FAILED RUNS
@pytest.mark.parametrize("module", [schmitt, slowedge])
@pytest.mark.parametrize("missing", ["header", "netlist", "dir", "vdd"])
def test_missing_environment(module, missing, tmp_path, capsys):
    argv = by_hand(tmp_path)
    index = argv.index(f"--{missing}")
    del argv[index:index + 2]
    status, out, err = run_main(module, [*BUFFER, *argv], capsys)
    assert status != 0
    assert out == ""
    assert len(err.splitlines()) == 1
    assert schmitt.ENVIRONMENT[missing] in err


@pytest.mark.parametrize("module", [schmitt, slowedge])
def test_missing_netlist(module, tmp_path, capsys):
    status, out, err = run_main(module, [*BUFFER, *by_hand(tmp_path, netlist=tmp_path / "cells.spice")], capsys)
    assert status != 0
    assert out == ""
    assert len(err.splitlines()) == 1


@pytest.mark.parametrize("argv", [
    ["--cell", "nokit_schmitt", "--input", "A", "--output", "X", "--sense", "1"],
    ["--cell", "whs_schmittbuf_1", "--input", "D", "--output", "X", "--sense", "1"],
])
def test_unknown_cell_or_port(argv, tmp_path, capsys):
    status, out, err = run_main(schmitt, [*argv, *by_hand(tmp_path)], capsys)
    assert status != 0
    assert out == ""
    assert len(err.splitlines()) == 1


@pytest.mark.parametrize("vdd", ["", "1.8V", "-1.8", "nan"])
def test_bad_supply(vdd, tmp_path, capsys):
    status, out, err = run_main(schmitt, [*BUFFER, *by_hand(tmp_path, vdd=vdd)], capsys)
    assert status != 0
    assert out == ""
    assert len(err.splitlines()) == 1


@pytest.mark.parametrize("module", [schmitt, slowedge])
def test_failed_ngspice_run(module, tmp_path, capsys):
    # the p-channel stand-in is left out, so ngspice can't build the cell
    text = HEADER.read_text()
    header = tmp_path / "header.spice"
    header.write_text(text[:text.index(".subckt sky130_fd_pr__pfet_01v8_hvt")])
    status, out, err = run_main(module, [*BUFFER, *by_hand(tmp_path / "run", header=header)], capsys)
    assert status != 0
    assert out == ""
    assert len(err.splitlines()) == 1


def test_wrong_model_header(tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text(".lib /opt/pdk/nokit/libs.tech/combined/nokit.lib.spice tt\n")
    status, out, err = run_main(schmitt, [*BUFFER, *by_hand(tmp_path / "run", header=header)], capsys)
    assert status != 0
    assert out == ""
    assert len(err.splitlines()) == 1


# CUT AND GARBLED RAW FILES
def bench(folder):
    return schmitt.Bench("whs_schmittbuf_1", "A", "X", 1, HEADER, NETLIST, folder, VDD, "tt")


def test_intact_raw_files(buffer_run):
    folder, _ = buffer_run
    waves = {name: spice.read_raw(folder / name) for name in schmitt.SWEEPS}
    rise, fall = schmitt.dc_thresholds(waves, bench(folder))
    assert rise > VDD / 2 > fall


@pytest.mark.parametrize("keep", [0.25, 0.5, 0.99])
def test_cut_raw_file(buffer_run, tmp_path, keep):
    folder, _ = buffer_run
    blob = (folder / "up.raw").read_bytes()
    cut = tmp_path / "up.raw"
    cut.write_bytes(blob[:int(len(blob) * keep)])
    with pytest.raises(spice.SpiceError):
        spice.read_raw(cut)


def test_cut_raw_header(buffer_run, tmp_path):
    folder, _ = buffer_run
    blob = (folder / "up.raw").read_bytes()
    cut = tmp_path / "up.raw"
    cut.write_bytes(blob[:blob.index(b"Binary:")])
    with pytest.raises(spice.SpiceError):
        spice.read_raw(cut)


def test_raw_file_missing(tmp_path):
    with pytest.raises(spice.SpiceError):
        schmitt.dc_thresholds({name: spice.read_raw(tmp_path / name) for name in schmitt.SWEEPS}, bench(tmp_path))


def test_raw_file_without_output(buffer_run):
    folder, _ = buffer_run
    waves = {name: spice.read_raw(folder / name) for name in schmitt.SWEEPS}
    del waves["down.raw"]["v(x)"]
    with pytest.raises(spice.SpiceError, match="no vector"):
        schmitt.dc_thresholds(waves, bench(folder))


def test_raw_files_swapped(buffer_run):
    folder, _ = buffer_run
    waves = {name: spice.read_raw(folder / name) for name in schmitt.SWEEPS}
    waves["up.raw"], waves["down.raw"] = waves["down.raw"], waves["up.raw"]
    with pytest.raises(measure.MeasureError):
        schmitt.dc_thresholds(waves, bench(folder))

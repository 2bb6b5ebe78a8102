import json
import re
import shutil
import subprocess
import time
import tomllib
from pathlib import Path

import numpy as np
import pytest

from test_clock import standin_netlist, write_raw
from whetsync.char import measure, spice
from whetsync.char.combinational import ramp_time
from whetsync.study import meta, race
from whetsync.study.clock import printed
from whetsync.study.bench import StudyError

ROOT = Path(__file__).resolve().parents[1]
STANDIN = ROOT / "tests" / "cases" / "schmitt" / "standin_header.spice"
WORST = tomllib.loads((ROOT / "tests" / "cases" / "race" / "worst.toml").read_text())
ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "whetsync.toml").read_text())["spec"]}
SYNC = meta.SUBJECTS["whs_sync2_1"]
GRID = 5e-12                        # s, time step of a synthetic run
BUMP = 50e-12                       # s, half the width of a synthetic bump


def approx(expected, rel=1e-6):
    return pytest.approx(expected, rel=rel, abs=0)


# SYNTHETIC RUNS
def bump(at, height):
    return [(at - BUMP, 0.0), (at, height), (at + BUMP, 0.0)]


def synthetic(condition, m2_bumps=(), q_bumps=(), q1_moves=0.3e-9, q_moves=0.3e-9):
    """A run of the schedule on a fine grid. m2, q1 and Q hold the old rail, m2 but for the given
    bumps (time, share of VDD towards the new level) and Q but for its own. q1 takes the new level
    q1_moves into the capturing edge, m2 takes it 0.3 ns after stage 2 opens again, and Q takes it
    q_moves after the 50% point of the next edge, or never where q_moves is None."""
    vdd, sense = condition.vdd, condition.sense
    old = condition.old * vdd
    new = vdd - old
    marks = [at + offset for at, _ in (*m2_bumps, *q_bumps) for offset in (-BUMP, 0.0, BUMP)]
    times = np.unique(np.concatenate([np.arange(0.0, race.END + race.TAIL, GRID), marks, [race.END + race.TAIL]]))

    def edge(at):
        return [(0.0, old), (at, old), (at + 0.1e-9, new)] if at is not None else [(0.0, old), (1.0, old)]

    def level(points, bumps):
        values = np.interp(times, *zip(*points))
        for at, share in bumps:
            values = values + sense * np.interp(times, *zip(*bump(at, share * vdd)))
        return values

    return {"time": times, "v(clk)": np.interp(times, *zip(*race.clock_points(condition.slew, vdd))),
            "v(xcell.q1)": level(edge(race.CAPTURE + q1_moves), ()),
            "v(xcell.m2)": level(edge(race.REOPEN + 0.3e-9), m2_bumps),
            "v(q)": level(edge(None if q_moves is None else race.NEXT + ramp_time(condition.slew) / 2 + q_moves), q_bumps)}


def worst_point(process, sense):
    """The condition and time of the worst m2 peak of a process in the real runs, at either sense."""
    case = WORST[process]
    return race.Condition(process, float(case["temp"]), case["slew_ps"] * 1e-12, sense), race.CAPTURE + case["at_ps"] * 1e-12


def printed_value(name, value):
    return float(printed(name, value).split(" = ")[1])


# SCHEDULE
@pytest.mark.parametrize("slew", race.CLOCK_SLEWS)
def test_the_clock_falls_rises_falls_and_rises_on_the_schedule(slew):
    points = race.clock_points(slew, 1.8)
    times, values = map(np.array, zip(*points))
    ramp = ramp_time(slew)
    found = measure.crossings(times, values, 0.9)
    assert [sense for _, sense in found] == [-1, 1, -1, 1]
    assert [at for at, _ in found] == approx([race.FALL + ramp / 2, race.CAPTURE + ramp / 2, race.REOPEN + ramp / 2, race.NEXT + ramp / 2])
    assert race.NEXT - race.CAPTURE == approx(race.PERIOD) and race.REOPEN - race.CAPTURE == approx(race.PERIOD / 2)
    rising = [at for at, sense in measure.crossings(times, values, 0.2 * 1.8) if sense > 0][0]
    assert [at for at, sense in measure.crossings(times, values, 0.8 * 1.8) if sense > 0][0] - rising == approx(slew)


@pytest.mark.parametrize("sense", [1, -1])
def test_d_moves_a_whole_period_before_the_capturing_edge(sense):
    condition = race.Condition("fs", 125.0, 400e-12, sense)
    times, values = map(np.array, zip(*race.data_points(condition)))
    found = measure.crossings(times, values, 0.9)
    assert [edge for _, edge in found] == [sense]
    assert found[0][0] == approx(race.CAPTURE + ramp_time(400e-12) / 2 - race.PERIOD)
    assert values[0] == (0.0 if sense > 0 else 1.8) and values[-1] == 1.8 - values[0]


def test_every_process_temperature_slew_and_sense_is_run_once():
    assert len(race.CONDITIONS) == len({condition.folder() for condition in race.CONDITIONS}) == 36
    assert {(condition.process, condition.vdd) for condition in race.CONDITIONS} == {("ff", 1.95), ("fs", 1.8), ("sf", 1.8)}
    assert {condition.temp for condition in race.CONDITIONS} == {-40.0, 125.0}
    assert race.Condition("ff", -40.0, 50e-12, -1).folder() == "ff_-40C_50ps_falling"


@pytest.mark.parametrize("sense, level", [(1, 0.0), (-1, 1.8)])
def test_the_deck_starts_both_stages_at_the_old_level(tmp_path, sense, level):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt whs_sync2_1 CLK D VGND VNB VPB VPWR Q\n.ends\n")
    text, end = race.deck(SYNC, race.Condition("sf", 125.0, 1.5e-9, sense), netlist, "* head\n")
    start = dict(word.split("=") for word in next(line for line in text.splitlines() if line.startswith(".ic")).split()[1:])
    assert start["v(xcell.m2)"] == start["v(xcell.q1)"] == start["v(xcell.s2_b)"] == repr(level)
    assert start["v(xcell.s2)"] == start["v(xcell.m2_b)"] == repr(1.8 - level)
    assert len(start) == 8
    assert "xcell CLK D 0 0 VPWR VPWR Q whs_sync2_1" in text and "vsupply VPWR 0 1.8" in text
    assert "write race.raw v(clk) v(d) v(q) v(xcell.q1) v(xcell.m2)" in text
    assert end >= race.END + race.TAIL


# FIGURES OF A RUN
@pytest.mark.parametrize("sense", [1, -1], ids=["rising", "falling"])
@pytest.mark.parametrize("process", sorted(race.SUPPLIES))
@pytest.mark.parametrize("share, passes", [(race.HELD * (1 + 1e-4), False), (race.HELD * (1 - 1e-4), True), (None, True)],
                         ids=["past", "under", "as_run"])
def test_m2_just_past_the_limit_at_the_process_worst_point_fails(process, sense, share, passes):
    condition, at = worst_point(process, sense)
    share = WORST[process]["peak_pct"] / 100 if share is None else share
    outcome = race.judge(synthetic(condition, m2_bumps=[(at, share)]), condition, SYNC)
    assert outcome.m2_peak == approx(share) and outcome.m2_at == approx(at, rel=1e-9)
    assert (outcome.margin >= 0) == passes
    figures, worst = race.figures_of([outcome])
    assert worst is outcome
    assert (printed_value("m2_peak_pct", figures["m2_peak_pct"]) <= ROWS["race_sync2_1_m2"]["max"]) == passes
    assert figures["q_early"] == figures["q_missing"] == 0


def test_the_rows_hold_the_bench_s_figures_to_its_own_limit():
    assert ROWS["race_sync2_1_m2"]["max"] == approx(100 * race.HELD)
    assert ROWS["race_sync2_1_q"]["max"] == ROWS["race_sync2_1_q_missing"]["max"] == 0
    assert {ROWS[name]["figure"] for name in ("race_sync2_1_m2", "race_sync2_1_q", "race_sync2_1_q_missing")} == \
        {"race_sync2_1.m2_peak_pct", "race_sync2_1.q_early", "race_sync2_1.q_missing"}


@pytest.mark.parametrize("sense", [1, -1])
def test_m2_pushed_past_its_old_rail_or_moving_once_stage_2_opens_is_not_counted(sense):
    condition = race.Condition("ff", -40.0, 50e-12, sense)
    outcome = race.judge(synthetic(condition, m2_bumps=[(race.CAPTURE + 0.1e-9, -0.15), (race.CAPTURE + 0.6e-9, 0.02)]), condition, SYNC)
    assert outcome.m2_peak == approx(0.02) and outcome.m2_at == approx(race.CAPTURE + 0.6e-9, rel=1e-9)
    assert race.judge(synthetic(condition), condition, SYNC).m2_peak == 0.0


@pytest.mark.parametrize("sense", [1, -1])
def test_m2_after_q1_leaves_its_old_level_is_the_race_alone(sense):
    condition = race.Condition("sf", -40.0, 50e-12, sense)
    wave = synthetic(condition, m2_bumps=[(race.CAPTURE + 0.1e-9, 0.08), (race.CAPTURE + 0.5e-9, 0.03)], q1_moves=0.3e-9)
    outcome = race.judge(wave, condition, SYNC)
    assert outcome.m2_peak == approx(0.08)
    assert outcome.m2_after_q1 == approx(0.03)
    assert race.CAPTURE + 0.3e-9 < outcome.q1_leaves < race.CAPTURE + 0.4e-9
    assert "after q1 leaves its old level" in race.describe(outcome)
    unmoved = race.judge(synthetic(condition, q1_moves=5e-9), condition, SYNC)
    assert unmoved.q1_leaves is None and unmoved.m2_after_q1 is None
    assert "q1 never leaves its old level" in race.describe(unmoved)


@pytest.mark.parametrize("first", ["smaller", "larger"])
def test_the_worst_run_is_found_whichever_comes_first(first):
    small, large = race.Condition("ff", 125.0, 400e-12, 1), race.Condition("sf", -40.0, 50e-12, -1)
    outcomes = [race.judge(synthetic(small, m2_bumps=[(race.CAPTURE + 0.4e-9, 0.03)]), small, SYNC),
                race.judge(synthetic(large, m2_bumps=[(race.CAPTURE + 0.1e-9, 0.07)]), large, SYNC)]
    if first == "larger":
        outcomes.reverse()
    figures, worst = race.figures_of(outcomes)
    assert figures["m2_peak_pct"] == approx(7.0) and worst.condition == large
    assert worst.margin == approx(0.03, rel=1e-6)
    assert figures["runs"] == 2


def test_no_run_fails():
    with pytest.raises(StudyError, match="no run"):
        race.figures_of([])


@pytest.mark.parametrize("sense", [1, -1])
@pytest.mark.parametrize("share, early", [(race.HELD * (1 + 1e-4), True), (race.HELD * (1 - 1e-4), False)], ids=["past", "under"])
def test_q_leaving_its_old_level_just_past_the_limit_is_early(sense, share, early):
    condition = race.Condition("fs", -40.0, 1.5e-9, sense)
    at = race.NEXT - 1e-9
    outcome = race.judge(synthetic(condition, q_bumps=[(at, share)]), condition, SYNC)
    assert outcome.q_peak == approx(share) and outcome.early == early and not outcome.missing
    figures, _ = race.figures_of([outcome])
    assert (figures["q_early"] > ROWS["race_sync2_1_q"]["max"]) == early
    assert ("(EARLY)" in race.describe(outcome)) == early


@pytest.mark.parametrize("sense", [1, -1])
def test_q_that_moves_on_the_next_edge_is_not_early(sense):
    condition = race.Condition("fs", -40.0, 1.5e-9, sense)
    outcome = race.judge(synthetic(condition, q_moves=0.05e-9), condition, SYNC)
    assert not outcome.early and not outcome.missing
    outcome = race.judge(synthetic(condition, q_moves=-0.2e-9), condition, SYNC)
    assert outcome.early


@pytest.mark.parametrize("sense", [1, -1])
def test_q_that_never_takes_the_new_level_is_missing(sense):
    condition = race.Condition("ff", 125.0, 50e-12, sense)
    outcome = race.judge(synthetic(condition, q_moves=None), condition, SYNC)
    assert outcome.missing and not outcome.early
    figures, _ = race.figures_of([outcome])
    assert figures["q_missing"] == 1 > ROWS["race_sync2_1_q_missing"]["max"]
    assert "never takes the new level" in race.describe(outcome)
    late = race.judge(synthetic(condition, q_moves=race.END - race.NEXT - ramp_time(50e-12) / 2 - 0.02e-9), condition, SYNC)
    assert late.missing


@pytest.mark.parametrize("name", ["time", "v(clk)", "v(xcell.m2)", "v(xcell.q1)", "v(q)"])
def test_a_missing_vector_fails(name):
    condition = race.Condition("ff", 125.0, 50e-12, 1)
    wave = synthetic(condition)
    del wave[name]
    with pytest.raises(spice.SpiceError, match=f"no vector {re.escape(name)}"):
        race.judge(wave, condition, SYNC)


def test_a_run_off_the_schedule_fails():
    condition = race.Condition("ff", 125.0, 50e-12, 1)
    wave = synthetic(condition)
    wave["v(clk)"] = np.full_like(wave["time"], 1.95)
    with pytest.raises(measure.MeasureError, match="crosses 50% 0 times"):
        race.judge(wave, condition, SYNC)
    wave = synthetic(condition)
    short = wave["time"] < race.END - 1e-9
    with pytest.raises(measure.MeasureError, match="outside the waveform"):
        race.judge({name: values[short] for name, values in wave.items()}, condition, SYNC)


@pytest.mark.parametrize("share, shown", [(0.0999999, "10.000%"), (0.1000001, "10.001%"), (0.0123456, "1.235%"), (-0.0001, "-0.010%")])
def test_a_share_is_never_printed_below_its_value(share, shown):
    assert race.percent(share) == shown


# THE BENCH
def signoff_environment(monkeypatch, folder):
    netlist = folder / "cells.spice"
    netlist.write_text(".subckt whs_sync2_1 CLK D VGND VNB VPB VPWR Q\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setattr(spice, "header", lambda corner: f"* models of {corner.name}\n")


def peak_of(condition):
    """A different m2 peak for each run, the largest at sf, -40 C, 50 ps, D falling."""
    if condition == race.Condition("sf", -40.0, 50e-12, -1):
        return 0.0934567
    return 0.0012345 * (race.CONDITIONS.index(condition) + 1)


def fake_ngspice(written):
    """subprocess.run in place of ngspice: writes what written gives for the run's folder."""

    def ngspice(command, cwd, **options):
        condition = {condition.folder(): condition for condition in race.CONDITIONS}[Path(cwd).name]
        content = written(condition, options["stdout"])
        if isinstance(content, dict):
            write_raw(Path(cwd) / race.RAW, content)
        elif content is not None:
            (Path(cwd) / race.RAW).write_bytes(content)
        return subprocess.CompletedProcess(command, 0)

    return ngspice


def good_run(condition, log):
    return synthetic(condition, m2_bumps=[(race.CAPTURE + 0.2e-9, peak_of(condition))])


def test_the_bench_prints_its_figures_and_writes_its_record(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(spice.subprocess, "run", fake_ngspice(good_run))
    assert race.main(["--cell", "whs_sync2_1"]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert figures["m2_peak_pct"] == "9.346"
    assert (figures["q_early"], figures["q_missing"], figures["runs"]) == ("0", "0", "36")
    lines = out.splitlines()
    assert sum(line.startswith(("ff at", "fs at", "sf at")) for line in lines) == 36
    assert "least margin: 0.654% of VDD, sf at -40 C, CLK slew 50 ps, D falling" in lines
    assert "worst at ff: m2 1.482% of VDD, ff at 125 C, CLK slew 1500 ps, D falling" in lines
    assert "sf at -40 C, CLK slew 50 ps, D falling: m2 9.346% of VDD towards the new level 200 ps into the capturing edge" in out
    written = json.loads((tmp_path / "record.json").read_text())
    assert (written["bench"], written["corner"], len(written["digest"])) == ("race_sync2_1", "ff fs sf", 64)
    assert written["figures"]["m2_peak_pct"] == approx(9.34567) and len(written["runs"]) == 36
    assert written["worst"]["process"] == "sf" and written["worst"]["sense"] == "falling"
    assert "* models of sf_-40C" in (tmp_path / "models.spice").read_text()
    assert "* models of ff_125C" in (tmp_path / "ff_125C_50ps_rising" / "deck.sp").read_text()


def missing_raw(condition, log):
    return None if condition == race.CONDITIONS[5] else good_run(condition, log)


def garbled_raw(condition, log):
    return b"garbage" if condition == race.CONDITIONS[5] else good_run(condition, log)


def cut_raw(condition, log):
    if condition != race.CONDITIONS[5]:
        return good_run(condition, log)
    path = Path(log.name).with_name("whole.raw")
    write_raw(path, good_run(condition, log))
    return path.read_bytes()[:-100]


def failed_analysis(condition, log):
    if condition == race.CONDITIONS[5]:
        log.write("Error: the transient analysis failed\n")
    return good_run(condition, log)


def no_m2(condition, log):
    wave = good_run(condition, log)
    del wave["v(xcell.m2)"]
    return wave


@pytest.mark.parametrize("written, message", [(missing_raw, "no raw file"), (garbled_raw, "no binary section"),
                                              (cut_raw, "bytes of data"), (failed_analysis, "ngspice: Error: the transient"),
                                              (no_m2, "36 of 36 runs failed.*no vector v\\(xcell.m2\\)")],
                         ids=["missing", "garbled", "cut", "ngspice_error", "no_vector"])
def test_a_run_that_did_not_give_its_raw_file_fails_the_bench(tmp_path, monkeypatch, capsys, written, message):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(spice.subprocess, "run", fake_ngspice(written))
    assert race.main(["--cell", "whs_sync2_1"]) == 1
    captured = capsys.readouterr()
    assert "race: " in captured.err and " = " not in captured.out
    assert re.search(message, captured.err)
    assert not (tmp_path / "record.json").exists()


def test_ngspice_that_exits_non_zero_fails_the_bench(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(spice.subprocess, "run", lambda command, cwd, **options: subprocess.CompletedProcess(command, 1))
    assert race.main(["--cell", "whs_sync2_1"]) == 1
    assert "ngspice exited 1" in capsys.readouterr().err


def test_the_bench_without_signoff_s_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert race.main(["--cell", "whs_sync2_1"]) == 1
    assert "no --netlist and no SIGNOFF_NETLIST" in capsys.readouterr().err


def test_a_cell_with_no_second_stage_or_no_subckt_fails(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path)
    assert race.main(["--cell", "whs_schmittbuf_1"]) == 1
    assert "not a two-stage synchroniser" in capsys.readouterr().err
    (tmp_path / "cells.spice").write_text("* nothing\n")
    assert race.main(["--cell", "whs_sync2_1"]) == 1
    assert "no subckt whs_sync2_1" in capsys.readouterr().err


# A REAL RUN
def test_a_run_of_a_stand_in_cell_keeps_m2_and_q_at_the_old_level(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    netlist = standin_netlist(tmp_path / "cell.spice")
    condition = race.Condition("ff", -40.0, 50e-12, -1)
    started = time.monotonic()
    outcome, error = race.run_job((SYNC, condition, netlist, f"* stand-in\n.include {STANDIN}\n", tmp_path / "run"))
    assert error is None and time.monotonic() - started < 20
    assert 0 <= outcome.m2_peak < race.HELD and not outcome.early and not outcome.missing
    assert race.CAPTURE < outcome.q1_leaves < race.REOPEN
    assert outcome.q_end == pytest.approx(0.0, abs=0.01 * condition.vdd)

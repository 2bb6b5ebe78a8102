import json
import math
from pathlib import Path

import numpy as np
import pytest

from whetsync.char import measure, spice
from whetsync.study import meta
from whetsync.study.bench import StudyError
from liberty_cases import constraint_group, sync_library
from serial_pool import FakePool

CASES = Path(__file__).parent / "cases" / "meta"

PS = 1e-12
TAU = 80 * PS
SECONDS_A_YEAR = 365.25 * 86400


# STAND-IN SIMULATOR
# Clock-to-q1 is intercept - TAU ln(delta) past a critical offset, bent at large offsets the way a
# loop that leaves its balance point with large-signal gain bends: the local slope is TAU below
# KNEE and half of it far above. Each tolerance has its own critical offset.
KNEE = 1e-13
INTERCEPT = TAU * math.log(25 * PS)          # T0 of 50 ps


def curve_time(delta, tau=TAU, knee=KNEE):
    return INTERCEPT - tau * math.log(delta) + 0.5 * tau * math.log(1 + delta / knee)


class StandIn:
    def __init__(self, criticals, tau=TAU, knee=KNEE):
        self.criticals = criticals
        self.tau, self.knee = tau, knee
        self.runs = []

    def __call__(self, value, tolerance):
        self.runs.append((value, tolerance.name))
        delta = value - self.criticals[tolerance.name]
        if delta <= 0:
            return meta.Outcome(-1)
        return meta.Outcome(1, curve_time(delta, self.tau, self.knee))


CRITICAL = -136.28 * PS
BRACKET = (-141.5 * PS, -127.3 * PS)


def exact_criticals(shift=0.0, rerun_shift=0.0):
    return {meta.ORDINARY.name: CRITICAL, meta.TIGHT.name: CRITICAL + shift, meta.RERUN.name: CRITICAL + shift + rerun_shift}


def points_with_local_taus(taus, top=10 * PS):
    """Points three a decade whose decades, from the deepest up, have the given local taus."""
    offsets = sorted(top * 10 ** (-index / 3) for index in range(3 * len(taus) + 1))
    times = [2e-9]
    for index in range(1, len(offsets)):
        decade = (index - 1) // 3
        times.append(times[-1] - taus[decade] * math.log(offsets[index] / offsets[index - 1]))
    return [meta.Point(offset, time) for offset, time in zip(offsets, times)]


# FIT

def test_fit_returns_the_slope_of_a_synthetic_curve_within_one_percent():
    found = meta.measure_curve(StandIn(exact_criticals()), *BRACKET, meta.CAPTURE_PLAN)
    assert found["tau"] == pytest.approx(TAU, rel=0.01, abs=0)
    assert found["fitted"][0].offset == pytest.approx(1e-18, rel=1e-6, abs=0)
    assert found["critical"] == pytest.approx(CRITICAL, abs=1e-19)


def test_the_fit_gives_t0_by_hand():
    points = [meta.Point(delta, INTERCEPT - TAU * math.log(delta)) for delta in meta.CAPTURE_PLAN.offsets()[-7:]]
    found = meta.fit(points)
    assert found["tau"] == pytest.approx(TAU, rel=1e-9, abs=0)
    # window at time t: 2 exp((intercept - t) / tau) = T0 e^(-t / tau), so T0 = 2 * 25 ps
    assert meta.aperture_t0(found["tau"], found["intercept"]) == pytest.approx(50 * PS, rel=1e-6, abs=0)


def test_a_point_below_the_numerical_floor_is_left_out():
    # The rerun's critical offset lies 2e-18 s above the tight one, so the smallest points move by
    # far more than 1% (or resolve to the other side) and must leave the fit.
    simulator = StandIn(exact_criticals(rerun_shift=2e-18))
    found = meta.measure_curve(simulator, *BRACKET, meta.CAPTURE_PLAN)
    fitted = [point.offset for point in found["fitted"]]
    assert min(fitted) > 1e-17
    assert found["moved"][0][2] is None                  # 1e-18 s resolves to the other side
    assert all(change >= meta.RERUN_MOVE for *_, change in found["moved"][:-1])
    assert found["moved"][-1][3] < meta.RERUN_MOVE
    assert found["tau"] == pytest.approx(TAU, rel=0.01, abs=0)


def test_points_that_resolve_to_the_other_side_at_tight_tolerances_are_left_out():
    class Floor(StandIn):
        def __call__(self, value, tolerance):
            outcome = super().__call__(value, tolerance)
            delta = value - self.criticals[tolerance.name]
            if tolerance.name == meta.TIGHT.name and 0 < delta < 3e-18 and len(self.runs) > 40:
                return meta.Outcome(-1)                  # the fit's points, after the bisection
            return outcome

    found = meta.measure_curve(Floor(exact_criticals()), *BRACKET, meta.CAPTURE_PLAN)
    assert found["lost"] == pytest.approx([2.154e-18, 1e-18], rel=1e-3, abs=0)
    assert found["fitted"][0].offset == pytest.approx(4.64e-18, rel=1e-3, abs=0)


def test_a_slope_still_rising_in_its_deepest_decades_fails():
    points = points_with_local_taus([78 * PS, 73 * PS, 65 * PS, 55 * PS, 43 * PS])
    with pytest.raises(measure.MeasureError, match="has not settled"):
        meta.fit(points)


def test_a_curve_still_bending_at_its_deepest_offsets_fails_the_curve():
    # the knee lies so deep that the last two decades still differ by more than 5%
    with pytest.raises(measure.MeasureError, match="has not settled"):
        meta.measure_curve(StandIn(exact_criticals(), knee=1e-17), *BRACKET, meta.CAPTURE_PLAN)


@pytest.mark.parametrize("upper", [0.9501, 1.0499])
def test_last_two_decades_just_under_five_percent_apart_pass(upper):
    found = meta.fit(points_with_local_taus([TAU, upper * TAU, 0.8 * TAU]))
    assert found["local"][:2] == pytest.approx([TAU, upper * TAU], rel=1e-9, abs=0)


@pytest.mark.parametrize("upper", [0.9499, 1.0501])
def test_last_two_decades_just_over_five_percent_apart_fail(upper):
    with pytest.raises(measure.MeasureError, match="has not settled"):
        meta.fit(points_with_local_taus([TAU, upper * TAU, 0.8 * TAU]))


def test_the_fit_takes_the_deepest_two_decades_in_either_order_of_points():
    points = points_with_local_taus([TAU, TAU, 0.5 * TAU])
    assert meta.fit(points)["tau"] == pytest.approx(TAU, rel=1e-9, abs=0)
    assert meta.fit(list(reversed(points)))["tau"] == pytest.approx(TAU, rel=1e-9, abs=0)


def test_a_fit_point_that_is_not_a_number_fails():
    points = points_with_local_taus([TAU, TAU])
    points[2] = meta.Point(points[2].offset, math.nan)
    with pytest.raises(measure.MeasureError, match="not a number"):
        meta.fit(points)


def test_points_that_do_not_span_whole_decades_fail():
    points = points_with_local_taus([TAU, TAU])
    points[3] = meta.Point(points[3].offset * 1.5, points[3].time)
    with pytest.raises(measure.MeasureError, match="one decade"):
        meta.fit(points)


def test_fewer_than_two_decades_fail():
    with pytest.raises(measure.MeasureError, match="2 are needed"):
        meta.fit(points_with_local_taus([TAU]))


def test_reruns_that_all_move_fail():
    points = points_with_local_taus([TAU] * 4)
    with pytest.raises(measure.MeasureError, match="all move"):
        meta.stable_points(points, lambda offset: 2e-9 * 1.5)


def test_the_rerun_limit_is_one_percent_on_each_side():
    points = points_with_local_taus([TAU] * 3)
    times = {point.offset: point.time for point in points}
    smallest = min(times)
    for factor, kept in ((1.0099, True), (0.9901, True), (1.0101, False), (0.9899, False)):
        chosen, moved = meta.stable_points(points, lambda offset: times[offset] * (factor if offset == smallest else 1))
        assert (chosen[0].offset == smallest) is kept
        assert len(moved) == (1 if kept else 2)


# BISECTION

@pytest.mark.parametrize("shift", [300e-15, -300e-15, 130e-15, -130e-15])
def test_the_tight_bracket_is_widened_when_the_tolerances_move_the_critical_offset(shift):
    # review S2: the tight critical offset lies outside the bracket that the ordinary bisection
    # leaves (under 100 fs wide), above or below it
    simulator = StandIn(exact_criticals(shift=shift))
    low, high, runs = meta.critical(simulator, *BRACKET, meta.CAPTURE_PLAN)
    assert low < CRITICAL + shift <= high
    assert high - low <= meta.CAPTURE_PLAN.floor()
    assert runs == len(simulator.runs) <= meta.BISECTION_RUNS
    ordinary = [value for value, name in simulator.runs if name == meta.ORDINARY.name]
    assert not min(ordinary[-2:]) <= CRITICAL + shift <= max(ordinary[-2:])


def test_a_bracket_whose_ends_resolve_to_the_same_rail_at_tight_tolerances_fails():
    simulator = StandIn(exact_criticals(shift=1e-9))
    with pytest.raises(StudyError, match="never resolve to opposite rails"):
        meta.critical(simulator, *BRACKET, meta.CAPTURE_PLAN)


def test_a_bracket_that_resolves_the_wrong_way_round_fails():
    simulator = StandIn(exact_criticals())
    flipped = lambda value, tolerance: meta.Outcome(-simulator(value, tolerance).side)
    with pytest.raises(StudyError, match="wrong way round"):
        meta.critical(flipped, *BRACKET, meta.CAPTURE_PLAN)


def test_the_bracket_may_be_given_in_either_order():
    for bracket in (BRACKET, tuple(reversed(BRACKET))):
        low, high, _ = meta.critical(StandIn(exact_criticals()), *bracket, meta.CAPTURE_PLAN)
        assert low < CRITICAL <= high


def test_the_bisection_stops_at_its_run_limit():
    tiny = meta.Plan("s", 1e-40, 1, 1e-12)
    with pytest.raises(StudyError, match="more than"):
        meta.critical(StandIn(exact_criticals()), *BRACKET, tiny)


# MTBF

def test_the_two_phase_exponent_of_review_s1():
    # master tau 40 ps in the high phase, slave tau 80 ps in the low one, 100 MHz at 50% duty
    assert meta.mtbf_exponent(10e-9, 0.5, 0.0, 40 * PS, 80 * PS) == pytest.approx(5000 / 40 + 5000 / 80, rel=1e-6, abs=0)
    assert meta.mtbf_exponent(10e-9, 0.5, 0.0, 40 * PS, 80 * PS) == pytest.approx(187.5, rel=1e-6, abs=0)
    assert meta.mtbf_exponent(10e-9, 0.5, 0.0, 40 * PS, 40 * PS) == pytest.approx(250, rel=1e-6, abs=0)


def test_the_next_stage_setup_comes_off_the_low_phase():
    assert meta.mtbf_exponent(10e-9, 0.5, 100 * PS, 40 * PS, 80 * PS) == pytest.approx(5000 / 40 + 4900 / 80, rel=1e-6, abs=0)
    with pytest.raises(measure.MeasureError, match="longer than the low phase"):
        meta.mtbf_exponent(10e-9, 0.5, 5001 * PS, 40 * PS, 80 * PS)


def test_mtbf_equals_a_hand_calculation_from_the_lecture_formula():
    # MTBF = Tc e^E / (N T0): Tc 10 ns, N 10 MHz, T0 20 ps, E 50
    by_hand = 10e-9 * 5.184705528587072e21 / (10e6 * 20e-12) / SECONDS_A_YEAR
    assert 10 ** meta.mtbf_log10_years(10e-9, 10e6, 20 * PS, 50.0) == pytest.approx(by_hand, rel=1e-9, abs=0)
    assert meta.years_text(math.log10(by_hand)) == f"{by_hand / 1e9:.3f}e+9"


def test_summary_holds_the_slower_loop_in_either_order():
    def found(tau, slave):
        curve = {"tau": tau, "intercept": INTERCEPT, "critical": CRITICAL}
        return {"capture": curve, "master": {"tau": tau}, "slave": {"tau": slave}, "runs": 1, "minutes": 0.1}

    assert meta.summary(found(40 * PS, 80 * PS), 0.0)["slower_tau_s"] == 80 * PS
    assert meta.summary(found(80 * PS, 40 * PS), 0.0)["slower_tau_s"] == 80 * PS
    assert meta.summary(found(40 * PS, 80 * PS), 0.0)["mtbf_exponent"] == pytest.approx(187.5, rel=1e-6, abs=0)


def test_the_figures_set_the_cell_beside_the_reference():
    cell = {"slower_tau_s": 90 * PS, "tau_s": 80 * PS, "tau_pair_s": 86 * PS, "tau_slave_s": 90 * PS, "t0_s": 1e-9, "mtbf_exponent": 100}
    reference = {"slower_tau_s": 72 * PS, "tau_s": 72 * PS, "tau_pair_s": 71 * PS, "tau_slave_s": 68 * PS, "t0_s": 1e-9, "mtbf_exponent": 120}
    figures = meta.figures_of(cell, reference)
    assert figures["tau_vs_ref_pct"] == pytest.approx(125, rel=1e-6, abs=0)
    assert figures["tau_agreement_pct"] == pytest.approx(100 * 6 / 86, rel=1e-6, abs=0)
    swapped = meta.figures_of({**cell, "tau_s": 86 * PS, "tau_pair_s": 80 * PS}, reference)
    assert swapped["tau_agreement_pct"] == pytest.approx(100 * 6 / 80, rel=1e-6, abs=0)


# RUNS

def capture_wave(q1_end, master_end, vdd=1.8, end=3e-9, clock_edges=1):
    t = np.linspace(0, end, 3001)
    clock = np.where(t > 0.4e-9, vdd, 0.0)
    if clock_edges == 2:
        clock = np.where((t > 0.4e-9) & (t < 1e-9) | (t > 2e-9), vdd, 0.0)
    q1 = np.where(t > 1.2e-9, q1_end, 0.0)
    master = np.where(t > 0.6e-9, master_end, 0.0)
    return {"time": t, "v(clk)": clock, "v(xcell.q1)": q1, "v(xcell.m1)": master}


def test_a_captured_run_gives_its_clock_to_q1():
    outcome = meta.classify_capture(capture_wave(1.8, 1.8), "xcell.q1", "xcell.m1", 0, 1.8, 0.9e-9)
    assert outcome.side == 1
    assert outcome.time == pytest.approx(0.8e-9, abs=2e-12)


def test_a_run_whose_master_goes_back_is_a_miss():
    assert meta.classify_capture(capture_wave(0.0, 0.0), "xcell.q1", "xcell.m1", 0, 1.8, 0.9e-9).side == -1


def test_an_undecided_run_fails():
    with pytest.raises(measure.MeasureError, match="undecided"):
        meta.classify_capture(capture_wave(0.9, 0.9), "xcell.q1", "xcell.m1", 0, 1.8, 0.9e-9)
    with pytest.raises(measure.MeasureError, match="undecided"):
        meta.classify_capture(capture_wave(0.0, 0.0, end=0.8e-9), "xcell.q1", "xcell.m1", 0, 1.8, 0.9e-9)


def test_a_run_with_two_clock_edges_or_a_missing_vector_fails():
    with pytest.raises(measure.MeasureError, match="2 times"):
        meta.classify_capture(capture_wave(1.8, 1.8, clock_edges=2), "xcell.q1", "xcell.m1", 0, 1.8, 0.9e-9)
    wave = capture_wave(1.8, 1.8)
    del wave["v(xcell.m1)"]
    with pytest.raises(spice.SpiceError, match="no vector"):
        meta.classify_capture(wave, "xcell.q1", "xcell.m1", 0, 1.8, 0.9e-9)


def loop_wave(start, end, vdd=1.8):
    t = np.linspace(0, 2e-9, 2001)
    first = start + (end - start) * np.clip(t / 1.5e-9, 0, 1)
    return {"time": t, "v(xcell.m1)": first, "v(xcell.m1_b)": vdd - first}


def test_a_loop_is_timed_to_ten_percent_from_the_rail_it_reaches():
    high = meta.classify_loop(loop_wave(0.9, 1.8), ["xcell.m1", "xcell.m1_b"], 1.8)
    low = meta.classify_loop(loop_wave(0.9, 0.0), ["xcell.m1", "xcell.m1_b"], 1.8)
    assert (high.side, low.side) == (1, -1)
    assert high.time == pytest.approx(1.5e-9 * (1.62 - 0.9) / 0.9, rel=1e-3, abs=0)
    assert low.time == pytest.approx(1.5e-9 * (0.9 - 0.18) / 0.9, rel=1e-3, abs=0)
    assert high.start == pytest.approx(0.0, rel=1e-6, abs=0)


def test_an_undecided_loop_or_one_that_starts_at_a_rail_fails():
    with pytest.raises(measure.MeasureError, match="undecided"):
        meta.classify_loop(loop_wave(0.9, 1.0), ["xcell.m1", "xcell.m1_b"], 1.8)
    with pytest.raises(measure.MeasureError, match="already past"):
        meta.classify_loop(loop_wave(1.7, 1.8), ["xcell.m1", "xcell.m1_b"], 1.8)


def test_a_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "capture.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nFlags: real\nVariables:\n\t0\ttime\ttime\nBinary:\n\x00\x01")
    with pytest.raises(spice.SpiceError):
        spice.read_raw(path)


# BRACKETS

def write_record(path, searched, swept):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"constraints": {"searches": {"setup_rise": {"points": searched}},
                                                "sweep": {"rise": {"setup": {"points": swept}}}}}))
    return path


def test_the_bracket_is_the_greatest_miss_below_the_least_capture_in_any_order(tmp_path):
    points = [[-100 * PS, 5e-10], [-141.5 * PS, None], [-127.3 * PS, 5.3e-10], [-150 * PS, None], [-50 * PS, 5e-10]]
    for order in (points, list(reversed(points))):
        path = write_record(tmp_path / "tt" / "cell.json", order[:2], order[2:])
        assert meta.char_bracket(path) == pytest.approx((-141.5 * PS, -127.3 * PS), rel=1e-6, abs=0)


def test_a_record_with_no_miss_gives_a_100_ps_bracket(tmp_path):
    path = write_record(tmp_path / "tt" / "cell.json", [[20 * PS, 5e-10]], [[30 * PS, 4e-10]])
    assert meta.char_bracket(path) == pytest.approx((-80 * PS, 20 * PS), rel=1e-6, abs=0)


def test_a_corner_without_a_record_takes_100_ps_about_the_typical_one(tmp_path):
    write_record(tmp_path / "tt" / "cell.json", [[20 * PS, None]], [[30 * PS, 4e-10]])
    bracket, source = meta.starting_bracket(tmp_path, "ss", "cell")
    assert bracket == pytest.approx((-25 * PS, 75 * PS), rel=1e-6, abs=0)
    assert "tt" in source
    with pytest.raises(StudyError, match="no characterisation record"):
        meta.starting_bracket(tmp_path, "ss", "other")


def test_a_garbled_record_fails(tmp_path):
    path = tmp_path / "tt" / "cell.json"
    path.parent.mkdir()
    path.write_text('{"constraints": {"sweep": ')
    with pytest.raises(StudyError, match="no setup points"):
        meta.char_bracket(path)
    write_record(path, [[20 * PS, None]], [])
    with pytest.raises(StudyError, match="captures"):
        meta.char_bracket(path)


# REFERENCE

TT = spice.Corner("tt", "tt", 1.8, 25.0)


def write_reference(path, **changes):
    data = {"corner": "tt", "process": "tt", "vdd": 1.8, "temp": 25.0,
            "figures": {key: 70 * PS if key.endswith("_s") else 3.0 for key in meta.FIGURES},
            "curves": {"capture": {"points": [[1e-12, 1e-9], [1e-13, 1.1e-9]]}}}
    data["figures"].update({key: value for key, value in changes.items() if key in meta.FIGURES})
    data.update({key: value for key, value in changes.items() if key not in meta.FIGURES})
    path.write_text(json.dumps(data))
    return path


def test_a_reference_made_at_the_corner_is_read(tmp_path):
    assert meta.read_reference(write_reference(tmp_path / "r.json"), TT)[0]["tau_s"] == pytest.approx(70 * PS, rel=1e-6, abs=0)


@pytest.mark.parametrize("change", [{"corner": "ss"}, {"process": "ss"}, {"vdd": 1.6}, {"temp": 100.0}])
def test_a_reference_made_elsewhere_fails(tmp_path, change):
    with pytest.raises(StudyError, match="not at tt"):
        meta.read_reference(write_reference(tmp_path / "r.json", **change), TT)


def test_a_missing_or_garbled_reference_fails(tmp_path):
    with pytest.raises(StudyError, match="no kit reference"):
        meta.read_reference(tmp_path / "none.json", TT)
    with pytest.raises(StudyError, match="not a kit reference"):
        meta.read_reference(write_reference(tmp_path / "r.json", curves={}), TT)
    path = write_reference(tmp_path / "r.json")
    path.write_text(path.read_text()[:-20])
    with pytest.raises(StudyError, match="not a kit reference"):
        meta.read_reference(path, TT)
    with pytest.raises(StudyError, match="tau_s is"):
        meta.read_reference(write_reference(tmp_path / "r.json", tau_s=-1.0), TT)


# THE BENCH

def signoff_environment(monkeypatch, folder):
    (folder / "h").write_text("* header\n")
    (folder / "n").write_text("* netlist\n")
    for name, value in {"SIGNOFF_HEADER": str(folder / "h"), "SIGNOFF_NETLIST": str(folder / "n"), "SIGNOFF_DIR": str(folder),
                        "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "25"}.items():
        monkeypatch.setenv(name, value)


def bench_curve(tau, critical):
    points = [meta.Point(1e-12 * 10 ** (-index / 3), 1e-9 + tau * index / 3 * math.log(10)) for index in range(7)]
    return {"tau": tau, "intercept": INTERCEPT, "critical": critical, "bracket": [critical, critical], "points": points,
            "lost": [], "moved": [], "fitted": points, "runs": 50}


def test_the_bench_prints_its_figures(tmp_path, monkeypatch, capsys):
    reference = write_reference(tmp_path / "dfxtp_1_tt.json", slower_tau_s=70 * PS, tau_s=70 * PS)
    liberty = tmp_path / "lib"
    liberty.mkdir()
    sync_library(liberty, constraint_group("setup_rising", -0.124, 0.026), constraint_group("hold_rising", 0.171, 0.038), cell="whs_sync2_1")
    write_record(tmp_path / "char" / "tt" / "whs_sync2_1.json", [[-141.5 * PS, None]], [[-127.3 * PS, 5.3e-10]])
    used = {}

    def measured(subject, corner, netlist, head, folder, bracket, source, widen=True, limit=None):
        used.update(bracket=bracket, widen=widen, limit=limit)
        return {"capture": bench_curve(80 * PS, CRITICAL), "master": bench_curve(86 * PS, 0.9), "slave": bench_curve(90 * PS, 0.8),
                "runs": 150, "minutes": 1.8}, ["lines"]

    monkeypatch.setattr(meta, "measure_subject", measured)
    signoff_environment(monkeypatch, tmp_path)
    arguments = ["--out", str(tmp_path), "--liberty", str(liberty), "--char", str(tmp_path / "char")]
    assert meta.main(["bench", "whs_sync2_1", *arguments]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert used == {"bracket": pytest.approx(BRACKET, rel=1e-9, abs=0), "widen": True, "limit": None}
    assert not any(name.startswith("reset_") for name in printed)
    assert float(printed["tau_ps"]) == pytest.approx(90, rel=1e-6, abs=0)
    assert float(printed["tau_vs_ref_pct"]) == pytest.approx(100 * 90 / 70, abs=1e-3)
    assert float(printed["tau_agreement_pct"]) == pytest.approx(100 * 6 / 86, abs=1e-3)
    # setup of the next stage: the greater of the two data edges, 26 ps
    assert float(printed["mtbf_exponent"]) == pytest.approx(5000 / 80 + (5000 - 26) / 90, abs=1e-3)
    assert set(printed) >= {"ref_tau_ps", "tau_pair_ps", "tau_slave_ps", "t0_ps", "mtbf_years"}
    written = json.loads((tmp_path / "record.json").read_text())
    assert (written["bench"], written["corner"]) == ("meta_sync2_1", "tt")
    assert written["figures"]["tau_ps"] == pytest.approx(90, rel=1e-6, abs=0)
    assert len(written["capture"]["points"]) == 7 and len(written["digest"]) == 64

    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    assert meta.main(["bench", "whs_sync2_1", *arguments]) == 1
    assert "no kit reference" in capsys.readouterr().err


@pytest.mark.parametrize("error", [measure.MeasureError("the local slopes of the deepest two decades differ by 6.4%"),
                                   StudyError("at tight tolerances the bracket ends never resolve to opposite rails"),
                                   spice.SpiceError("ngspice exited (-9) in a batch")])
def test_a_failed_measurement_fails_the_bench(tmp_path, monkeypatch, capsys, error):
    write_reference(tmp_path / "dfxtp_1_tt.json")
    liberty = tmp_path / "lib"
    liberty.mkdir()
    sync_library(liberty, constraint_group("setup_rising", -0.124, 0.026), constraint_group("hold_rising", 0.171, 0.038), cell="whs_sync2_1")
    write_record(tmp_path / "char" / "tt" / "whs_sync2_1.json", [[-141.5 * PS, None]], [[-127.3 * PS, 5.3e-10]])

    def measured(*arguments, **keywords):
        raise error

    monkeypatch.setattr(meta, "measure_subject", measured)
    signoff_environment(monkeypatch, tmp_path)
    assert meta.main(["bench", "whs_sync2_1", "--out", str(tmp_path), "--liberty", str(liberty), "--char", str(tmp_path / "char")]) == 1
    captured = capsys.readouterr()
    assert str(error).split()[0] in captured.err
    assert " = " not in captured.out


def test_the_bench_without_signoff_s_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert meta.main(["bench", "whs_sync2_1"]) == 1
    assert "no header" in capsys.readouterr().err


def test_a_reference_of_a_cell_that_has_none_fails(capsys):
    assert meta.main(["reference", "whs_sync2_1", "--netlist", "x.spice"]) == 1
    assert "not a kit reference" in capsys.readouterr().err


def fake_measurement(subject, corner, netlist, head, folder, bracket, source, widen=True, limit=None):
    curve = {"tau": 70 * PS, "intercept": INTERCEPT, "critical": 22 * PS, "bracket": [21 * PS, 23 * PS],
             "points": [], "lost": [], "moved": [], "fitted": [], "runs": 55}
    loops = {"tau": 72 * PS, "critical": 0.79, "bracket": [0.78, 0.8], "points": [], "lost": [], "moved": [], "fitted": [], "runs": 45}
    return {"capture": curve, "master": loops, "slave": {**loops, "tau": 68 * PS}, "runs": 145, "minutes": 1.5}, ["lines"]


@pytest.mark.parametrize("rise, fall", [(38 * PS, 84 * PS), (84 * PS, 38 * PS)])
def test_a_reference_is_written_for_every_corner_and_read_back(tmp_path, monkeypatch, rise, fall):
    netlist = tmp_path / "dfxtp_1.spice"
    netlist.write_text("* netlist\n")
    monkeypatch.setattr(meta.multiprocessing, "Pool", FakePool)
    monkeypatch.setattr(meta, "measure_subject", fake_measurement)
    monkeypatch.setattr(meta, "every_decade", lambda curve: [])
    monkeypatch.setattr(meta, "kit_constraints", lambda path, cell: {("setup", 1): rise, ("setup", -1): fall, ("hold", 1): -16 * PS, ("hold", -1): -28 * PS})
    assert meta.main(["reference", "sky130_fd_sc_hd__dfxtp_1", "--netlist", str(netlist), "--out", str(tmp_path)]) == 0
    for corner in spice.corners().values():
        figures = meta.read_reference(tmp_path / f"dfxtp_1_{corner.name}.json", corner)[0]
        assert figures["slower_tau_s"] == pytest.approx(70 * PS, rel=1e-6, abs=0)
        # the greater setup of the two data edges comes off the low phase
        assert figures["mtbf_exponent"] == pytest.approx(5000 / 70 + (5000 - 84) / 68, rel=1e-6, abs=0)
    with pytest.raises(StudyError, match="not at tt"):
        meta.read_reference(tmp_path / "dfxtp_1_ss.json", TT)


def kit_reference(tmp_path, monkeypatch, liberty="nokit_dfrtp_1.lib"):
    """The dfrtp_1 reference's arguments, with the kit's Liberty and model header stood in for."""
    netlist = tmp_path / "dfrtp_1.spice"
    netlist.write_text("* netlist\n")
    monkeypatch.setattr(meta.multiprocessing, "Pool", FakePool)
    monkeypatch.setattr(meta.kitpair, "kit_liberty", lambda corner: CASES / liberty)
    monkeypatch.setattr(meta.spice, "header", lambda corner: "* header\n")
    return ["reference", "sky130_fd_sc_hd__dfrtp_1", "--netlist", str(netlist), "--out", str(tmp_path)]


def test_a_reference_whose_measurement_fails_fails(tmp_path, monkeypatch, capsys):
    arguments = kit_reference(tmp_path, monkeypatch)

    def failed(*arguments, **keywords):
        raise spice.SpiceError("ngspice exited (-9) in a batch")

    monkeypatch.setattr(meta, "measure_subject", failed)
    assert meta.main(arguments) == 1
    assert "ngspice exited" in capsys.readouterr().err
    assert not list(tmp_path.glob("dfrtp_1_*.json"))


# KIT WINDOW OF D
# The case's tables are planes in the CLK and D slews: setup 40 + 100 CLK + 50 D ps (D rising) and
# 90 + ... (falling), hold -20 + 100 CLK - 50 D ps and -30 + ..., so at 0.15 and 0.04 ns they give
# setup 57 and 107 ps and hold -7 and -17 ps.

def test_the_kit_window_of_d_is_read_from_the_named_cell():
    limits = meta.kit_constraints(CASES / "nokit_dfrtp_1.lib", "sky130_fd_sc_hd__dfrtp_1")
    assert limits == pytest.approx({("setup", 1): 57 * PS, ("setup", -1): 107 * PS, ("hold", 1): -7 * PS, ("hold", -1): -17 * PS},
                                   rel=1e-9, abs=0)
    # from minus the hold of D rising to its setup, 5 ps wider on each side
    assert meta.kit_bracket(limits) == pytest.approx((2 * PS, 62 * PS), rel=1e-9, abs=0)


def test_a_kit_liberty_without_a_group_or_the_cell_stops(tmp_path):
    with pytest.raises(StudyError, match="has no hold of D rising, hold of D falling"):
        meta.kit_constraints(CASES / "nokit_dfrtp_1_no_hold.lib", "sky130_fd_sc_hd__dfrtp_1")
    with pytest.raises(StudyError, match="no cell nokit_dfrtp_1"):
        meta.kit_constraints(CASES / "nokit_dfrtp_1.lib", "nokit_dfrtp_1")
    with pytest.raises(StudyError, match="no Liberty"):
        meta.kit_constraints(tmp_path / "none.lib", "sky130_fd_sc_hd__dfrtp_1")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text((CASES / "nokit_dfrtp_1.lib").read_text().replace("values (", "values ((", 1))
    with pytest.raises(StudyError, match="garbled.lib"):
        meta.kit_constraints(garbled, "sky130_fd_sc_hd__dfrtp_12")


@pytest.mark.parametrize("critical, verdict", [(-1e-9, "capture"), (1e-9, "miss")])
def test_bracket_ends_that_resolve_alike_are_not_widened(critical, verdict):
    simulator = StandIn({name: critical for name in (meta.ORDINARY.name, meta.TIGHT.name, meta.RERUN.name)})
    with pytest.raises(StudyError, match=f"both ends of the bracket .* {verdict}"):
        meta.critical(simulator, *BRACKET, meta.CAPTURE_PLAN, widen=False)
    assert sorted(value for value, _ in simulator.runs) == pytest.approx(sorted(BRACKET), rel=1e-12, abs=0)


def test_a_reference_starts_from_the_kit_window_unwidened(tmp_path, monkeypatch):
    arguments = kit_reference(tmp_path, monkeypatch)
    used = []

    def measured(subject, corner, netlist, head, folder, bracket, source, widen=True, limit=None):
        used.append((subject.name, bracket, source, widen, limit))
        return fake_measurement(subject, corner, netlist, head, folder, bracket, source)

    monkeypatch.setattr(meta, "measure_subject", measured)
    monkeypatch.setattr(meta, "every_decade", lambda curve: [])
    assert meta.main(arguments) == 0
    assert len(used) == len(spice.corners())
    for name, bracket, source, widen, limit in used:
        assert name == "dfrtp_1" and not widen and limit is None
        assert bracket == pytest.approx((2 * PS, 62 * PS), rel=1e-9, abs=0)
        assert "nokit_dfrtp_1.lib" in source
    figures = meta.read_reference(tmp_path / "dfrtp_1_tt.json", TT)[0]
    assert figures["mtbf_exponent"] == pytest.approx(5000 / 70 + (5000 - 107) / 68, rel=1e-6, abs=0)


class KitStandIn:
    """A simulator whose capture critical offset lies below the kit's window, so both ends capture."""
    made = []

    def __init__(self, subject, corner, netlist, head, folder, reset=False):
        self.corner, self.runs = corner, 0
        self.capture = StandIn({name: -1e-9 for name in (meta.ORDINARY.name, meta.TIGHT.name, meta.RERUN.name)})
        KitStandIn.made.append(self)

    def loop(self, kind, value, tolerance):
        raise AssertionError("the loops must not run")

    def close(self):
        pass


def test_a_reference_whose_kit_window_resolves_alike_stops(tmp_path, monkeypatch, capsys):
    arguments = kit_reference(tmp_path, monkeypatch)
    KitStandIn.made.clear()
    monkeypatch.setattr(meta, "Simulator", KitStandIn)
    assert meta.main(arguments) == 1
    error = capsys.readouterr().err
    assert error.count("both ends of the bracket") == len(spice.corners())
    assert "capture" in error and "nokit_dfrtp_1.lib" in error
    assert [len(simulator.capture.runs) for simulator in KitStandIn.made] == [2] * len(spice.corners())
    assert not list(tmp_path.glob("dfrtp_1_*.json"))


def test_a_reference_whose_kit_liberty_lacks_a_group_stops_before_simulating(tmp_path, monkeypatch, capsys):
    arguments = kit_reference(tmp_path, monkeypatch, liberty="nokit_dfrtp_1_no_hold.lib")
    KitStandIn.made.clear()
    monkeypatch.setattr(meta, "Simulator", KitStandIn)
    assert meta.main(arguments) == 1
    assert "has no hold of D rising" in capsys.readouterr().err
    assert not KitStandIn.made


# THE DFRTP_1 PAIR AND THE RESET CIRCUIT

def subckt(folder, cell, ports):
    path = folder / f"{cell}.spice"
    path.write_text(f".subckt {cell} {ports}\n.ends {cell}\n")
    return path


def instances(deck):
    return [line.split() for line in deck.splitlines() if line.startswith("x")]


@pytest.mark.parametrize("kind", ["capture", "master", "slave"])
def test_the_dfrtp_1_pair_holds_reset_b_at_vpwr(tmp_path, kind):
    subject = meta.SUBJECTS["sky130_fd_sc_hd__dfrtp_1"]
    netlist = subckt(tmp_path, subject.cell, "CLK D RESET_B VGND VNB VPB VPWR Q")
    deck = meta.circuit(subject, netlist, "* head\n", kind, 1.8)
    assert instances(deck) == [["x1", "CLK", "D", "VPWR", "0", "0", "VPWR", "VPWR", "q1", subject.cell],
                               ["x2", "CLK", "q1", "VPWR", "0", "0", "VPWR", "VPWR", "Q", subject.cell]]
    assert "vclear" not in deck


def test_the_reset_circuit_drives_reset_b_alone(tmp_path):
    subject = meta.SUBJECTS["whs_sync2r_1"]
    netlist = subckt(tmp_path, subject.cell, "CLK D RESET_B VGND VNB VPB VPWR Q")
    assert instances(meta.circuit(subject, netlist, "* head\n", "capture", 1.8))[0][3] == "VPWR"
    deck = meta.circuit(subject, netlist, "* head\n", "reset", 1.8)
    assert instances(deck)[0][3] == "RESET_B"
    source = next(line for line in deck.splitlines() if line.startswith("vclear RESET_B 0 pwl("))
    times = [float(word) for word in source.split("pwl(")[1].rstrip(")").split()[0::2]]
    fall, release, end = meta.reset_points()
    assert times[1:4:2] == pytest.approx([fall, release], rel=1e-12, abs=0)
    # RESET_B's 50% point follows the clock's by RESET_AFTER, both edges alike
    assert fall - meta.CLOCK_START == pytest.approx(meta.RESET_AFTER, rel=1e-12, abs=0)
    assert end > release


def test_a_reset_circuit_without_its_pin_or_for_the_pair_fails(tmp_path):
    subject = meta.SUBJECTS["whs_sync2r_1"]
    with pytest.raises(StudyError, match="has no port RESET_B"):
        meta.circuit(subject, subckt(tmp_path, subject.cell, "CLK D VGND VNB VPB VPWR Q"), "* head\n", "capture", 1.8)
    pair = meta.SUBJECTS["sky130_fd_sc_hd__dfrtp_1"]
    with pytest.raises(StudyError, match="one cell with a clear pin"):
        meta.circuit(pair, subckt(tmp_path, pair.cell, "CLK D RESET_B VGND VNB VPB VPWR Q"), "* head\n", "reset", 1.8)


def test_the_cell_and_its_pair_share_the_loops_of_whs_sync2_1():
    cell, plain = meta.SUBJECTS["whs_sync2r_1"], meta.SUBJECTS["whs_sync2_1"]
    assert (cell.master, cell.slave, cell.rest) == (plain.master, plain.slave, plain.rest)
    assert meta.REFERENCE["whs_sync2r_1"] == "sky130_fd_sc_hd__dfrtp_1"
    assert plain.held() == {} and cell.held() == {"RESET_B": "VPWR"}


# CLEAR DELAY FROM LIBERTY

def clear_group(values='"0.30"', related="RESET_B", kind="clear", table="scalar"):
    index = ""
    if table != "scalar":
        index = ('index_1("0.01, 0.04, 0.15, 0.5, 1.5"); index_2("0.0005, 0.002, 0.008, 0.03, 0.12"); ')
    return (f'            timing () {{\n                related_pin : "{related}";\n                timing_type : "{kind}";\n'
            f'                cell_fall ("{table}") {{ {index}values({values}); }}\n            }}\n')


def table_values(delay):
    """A 5 by 5 table of delay(slew, load) in ns over our indexes."""
    slews, loads = [0.01, 0.04, 0.15, 0.5, 1.5], [0.0005, 0.002, 0.008, 0.03, 0.12]
    return ", ".join('"' + ", ".join(f"{delay(slew, load):.6f}" for load in loads) + '"' for slew in slews)


def clear_library(folder, *groups):
    return sync_library(folder, constraint_group("setup_rising", -0.124, 0.026), constraint_group("hold_rising", 0.171, 0.038),
                        cell="whs_sync2r_1", output="".join(groups))


def test_the_clear_delay_is_read_at_the_bench_slew_and_load(tmp_path):
    path = clear_library(tmp_path, clear_group(table_values(lambda slew, load: 0.2 + 0.5 * slew + 10 * load), table="delay_5x5"))
    assert meta.clear_delay(path, "whs_sync2r_1", "RESET_B", "Q", 0.15, 0.002) == pytest.approx(0.295e-9, rel=1e-9, abs=0)
    assert meta.clear_delay(path, "whs_sync2r_1", "RESET_B", "Q", 0.3, 0.005) == pytest.approx(0.40e-9, rel=1e-9, abs=0)
    with pytest.raises(StudyError, match="outside the index"):
        meta.clear_delay(path, "whs_sync2r_1", "RESET_B", "Q", 2.0, 0.002)
    assert meta.clear_delay(clear_library(tmp_path, clear_group()), "whs_sync2r_1", "RESET_B", "Q", 0.15, 0.002) == pytest.approx(0.3e-9, rel=1e-9, abs=0)


@pytest.mark.parametrize("groups, message", [
    ((), "0 clear arcs"),
    ((clear_group(related="CLK"),), "0 clear arcs"),
    ((clear_group(kind="preset"),), "0 clear arcs"),
    ((clear_group(), clear_group()), "2 clear arcs"),
    ((clear_group(values='"-0.1"'),), "clear delay of whs_sync2r_1 is"),
])
def test_a_missing_or_doubtful_clear_arc_fails(tmp_path, groups, message):
    with pytest.raises(StudyError, match=message):
        meta.clear_delay(clear_library(tmp_path, *groups), "whs_sync2r_1", "RESET_B", "Q", 0.15, 0.002)


# RESET DURING METASTABILITY
# RESET_B falls through 50% at 0.925 ns and comes back at 4.925 ns. q1 and the master sit at the
# balance point until q1 ramps down to cross 10% of VDD the given time after RESET_B's fall.
VDD = 1.8
LIMIT = 330 * PS
FALL = 0.925e-9
RELEASE = 4.925e-9
PROBES = ("xcell.q1", "q")


def ramp_down(t, cleared, start=0.9):
    """From start to ground, crossing 10% of VDD cleared after RESET_B's fall."""
    low = measure.SETTLED * VDD
    return np.interp(t, [0, FALL, FALL + cleared * start / (start - low)], [start, start, 0.0])


def reset_wave(q1_cleared=100 * PS, q_cleared=0.0, master=0.9, end=5.6e-9):
    t = np.linspace(0, end, round(end / 1e-12) + 1)
    clear = np.interp(t, [0, 0.8e-9, 1.05e-9, 4.8e-9, 5.05e-9], [VDD, VDD, 0, 0, VDD])
    q = np.zeros_like(t) if q_cleared == 0 else ramp_down(t, q_cleared, VDD)
    return {"time": t, "v(reset_b)": clear, "v(xcell.q1)": ramp_down(t, q1_cleared), "v(q)": q, "v(xcell.m1)": np.full_like(t, master)}


def judge(wave, limit=LIMIT):
    return meta.judge_reset(wave, "RESET_B", PROBES, "xcell.m1", VDD, limit)


@pytest.mark.parametrize("cleared, passes", [(LIMIT - 1 * PS, True), (LIMIT + 1 * PS, False)])
def test_q1_cleared_just_inside_or_just_past_the_limit(cleared, passes):
    verdict = judge(reset_wave(q1_cleared=cleared))
    assert verdict["fall_s"] == pytest.approx(FALL, abs=1e-15) and verdict["release_s"] == pytest.approx(RELEASE, abs=1e-15)
    assert verdict["cleared_s"]["xcell.q1"] == pytest.approx(cleared, abs=0.01 * PS)
    assert verdict["margin_s"] == pytest.approx(LIMIT - cleared, abs=0.01 * PS)
    assert (verdict["margin_s"] >= 0) is passes
    assert verdict["high_at_release"] == []


@pytest.mark.parametrize("q1, q", [(100 * PS, LIMIT + 1 * PS), (LIMIT + 1 * PS, 100 * PS)])
def test_the_later_of_q1_and_q_sets_the_margin_in_either_order(q1, q):
    verdict = judge(reset_wave(q1_cleared=q1, q_cleared=q))
    assert verdict["margin_s"] == pytest.approx(-1 * PS, abs=0.01 * PS)


def test_q_low_from_the_start_clears_at_once():
    assert judge(reset_wave())["cleared_s"]["q"] == 0.0


def test_q1_that_clears_and_comes_back_fails():
    wave = reset_wave()
    t = wave["time"]
    back = (t > 2e-9) & (t < 2.2e-9)
    glitch = dict(wave, **{"v(xcell.q1)": np.where(back, 0.5, wave["v(xcell.q1)"])})
    verdict = judge(glitch)
    assert verdict["cleared_s"]["xcell.q1"] == pytest.approx(2.2e-9 - FALL, abs=1 * PS)
    assert verdict["margin_s"] < 0 and verdict["high_at_release"] == []
    stays = dict(wave, **{"v(xcell.q1)": np.where(t > 2e-9, VDD, wave["v(xcell.q1)"])})
    verdict = judge(stays)
    assert verdict["high_at_release"] == ["xcell.q1"]
    assert verdict["margin_s"] == pytest.approx(LIMIT - (RELEASE - FALL), abs=0.01 * PS)


def test_a_return_after_the_release_is_not_judged():
    wave = reset_wave()
    late = dict(wave, **{"v(xcell.q1)": np.where(wave["time"] > 5.1e-9, VDD, wave["v(xcell.q1)"])})
    assert judge(late)["margin_s"] == pytest.approx(LIMIT - 100 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("name", ["v(xcell.q1)", "v(q)", "v(reset_b)", "v(xcell.m1)"])
def test_a_missing_waveform_fails(name):
    wave = reset_wave()
    del wave[name]
    with pytest.raises(spice.SpiceError, match="no vector"):
        judge(wave)


def test_a_run_without_a_release_or_with_a_resolved_master_fails():
    with pytest.raises(measure.MeasureError, match="one fall and one release"):
        judge(reset_wave(end=4.9e-9))
    for level in (0.17, 1.63):
        with pytest.raises(measure.MeasureError, match="has resolved"):
            judge(reset_wave(master=level))
    with pytest.raises(measure.MeasureError, match="not longer than the limit"):
        judge(reset_wave(), limit=RELEASE - FALL)
    wave = reset_wave()
    wave["v(xcell.q1)"][100] = math.nan
    with pytest.raises(measure.MeasureError, match="not a number"):
        judge(wave)


def test_the_bench_of_a_cell_with_reset_prints_its_margin(tmp_path, monkeypatch, capsys):
    write_reference(tmp_path / "dfrtp_1_tt.json", slower_tau_s=70 * PS, tau_s=70 * PS)
    liberty = tmp_path / "lib"
    liberty.mkdir()
    clear_library(liberty, clear_group())
    write_record(tmp_path / "char" / "tt" / "whs_sync2r_1.json", [[-141.5 * PS, None]], [[-127.3 * PS, 5.3e-10]])
    used = {}

    def measured(subject, corner, netlist, head, folder, bracket, source, widen=True, limit=None):
        used.update(limit=limit)
        verdict = judge(reset_wave(q1_cleared=45 * PS), limit)
        return {"capture": bench_curve(80 * PS, CRITICAL), "master": bench_curve(86 * PS, 0.9), "slave": bench_curve(90 * PS, 0.8),
                "reset": verdict, "runs": 151, "minutes": 1.8}, meta.describe_reset(verdict, subject)

    monkeypatch.setattr(meta, "measure_subject", measured)
    signoff_environment(monkeypatch, tmp_path)
    arguments = ["bench", "whs_sync2r_1", "--out", str(tmp_path), "--liberty", str(liberty), "--char", str(tmp_path / "char")]
    assert meta.main(arguments) == 0
    assert used["limit"] == pytest.approx(330 * PS, rel=1e-9, abs=0)
    out = capsys.readouterr().out
    printed = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(printed["reset_margin_ps"]) == pytest.approx(285, abs=0.01)
    assert float(printed["reset_q1_ps"]) == pytest.approx(45, abs=0.01)
    assert float(printed["reset_q_ps"]) == 0
    assert float(printed["reset_limit_ps"]) == pytest.approx(330, abs=0.001)
    assert "q1 low 45.0 ps" in out and "Q low 0.0 ps" in out
    written = json.loads((tmp_path / "record.json").read_text())
    assert written["bench"] == "meta_sync2r_1"
    assert written["figures"]["reset_margin_ps"] == pytest.approx(285, abs=0.01)


def test_the_bench_of_a_cell_with_reset_fails_without_its_clear_arc(tmp_path, monkeypatch, capsys):
    write_reference(tmp_path / "dfrtp_1_tt.json")
    liberty = tmp_path / "lib"
    liberty.mkdir()
    clear_library(liberty)
    write_record(tmp_path / "char" / "tt" / "whs_sync2r_1.json", [[-141.5 * PS, None]], [[-127.3 * PS, 5.3e-10]])

    def measured(*arguments, **keywords):
        raise AssertionError("nothing may be simulated")

    monkeypatch.setattr(meta, "measure_subject", measured)
    signoff_environment(monkeypatch, tmp_path)
    assert meta.main(["bench", "whs_sync2r_1", "--out", str(tmp_path), "--liberty", str(liberty), "--char", str(tmp_path / "char")]) == 1
    captured = capsys.readouterr()
    assert "0 clear arcs from RESET_B to Q" in captured.err
    assert " = " not in captured.out


class ResetStandIn:
    """A simulator whose curves are stand-ins and whose reset case records what it was given."""

    def __init__(self):
        self.corner, self.runs, self.given = TT, 0, None
        self.capture = StandIn(exact_criticals())
        self.loops = StandIn({name: 0.9 for name in (meta.ORDINARY.name, meta.TIGHT.name, meta.RERUN.name)})

    def loop(self, kind, value, tolerance):
        return self.loops(value, tolerance)

    def reset(self, offset, limit):
        self.given = (offset, limit)
        return {"margin_s": limit}


def test_the_reset_case_runs_at_the_critical_offset_only_when_asked_for():
    simulator = ResetStandIn()
    found = meta.study(simulator, BRACKET, limit=LIMIT)
    assert simulator.given == (found["capture"]["critical"], LIMIT)
    assert found["capture"]["critical"] == pytest.approx(CRITICAL, abs=1e-19)
    assert found["reset"] == {"margin_s": LIMIT}
    simulator = ResetStandIn()
    assert "reset" not in meta.study(simulator, BRACKET) and simulator.given is None

import json
import math

import numpy as np
import pytest

from whetsync.char import measure, spice
from whetsync.study import meta
from whetsync.study.schmitt import StudyError
from liberty_cases import constraint_group, sync_library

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

def test_the_bench_prints_its_figures(tmp_path, monkeypatch, capsys):
    reference = write_reference(tmp_path / "dfxtp_1_tt.json", slower_tau_s=70 * PS, tau_s=70 * PS)
    liberty = tmp_path / "lib"
    liberty.mkdir()
    sync_library(liberty, constraint_group("setup_rising", -0.124, 0.026), constraint_group("hold_rising", 0.171, 0.038), cell="whs_sync2_1")

    def curve(tau, critical):
        points = [meta.Point(1e-12 * 10 ** (-index / 3), 1e-9 + tau * index / 3 * math.log(10)) for index in range(7)]
        return {"tau": tau, "intercept": INTERCEPT, "critical": critical, "bracket": [critical, critical], "points": points,
                "lost": [], "moved": [], "fitted": points, "runs": 50}

    def measured(subject, corner, netlist, head, folder, char):
        return {"capture": curve(80 * PS, CRITICAL), "master": curve(86 * PS, 0.9), "slave": curve(90 * PS, 0.8),
                "runs": 150, "minutes": 1.8}, ["lines"]

    monkeypatch.setattr(meta, "measure_subject", measured)
    (tmp_path / "h").write_text("* header\n")
    (tmp_path / "n").write_text("* netlist\n")
    for name, value in {"SIGNOFF_HEADER": str(tmp_path / "h"), "SIGNOFF_NETLIST": str(tmp_path / "n"), "SIGNOFF_DIR": str(tmp_path),
                        "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "25"}.items():
        monkeypatch.setenv(name, value)
    assert meta.main(["bench", "whs_sync2_1", "--out", str(tmp_path), "--liberty", str(liberty)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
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
    assert meta.main(["bench", "whs_sync2_1", "--out", str(tmp_path), "--liberty", str(liberty)]) == 1
    assert "no kit reference" in capsys.readouterr().err


@pytest.mark.parametrize("error", [measure.MeasureError("the local slopes of the deepest two decades differ by 6.4%"),
                                   StudyError("at tight tolerances the bracket ends never resolve to opposite rails"),
                                   spice.SpiceError("ngspice exited (-9) in a batch")])
def test_a_failed_measurement_fails_the_bench(tmp_path, monkeypatch, capsys, error):
    write_reference(tmp_path / "dfxtp_1_tt.json")
    liberty = tmp_path / "lib"
    liberty.mkdir()
    sync_library(liberty, constraint_group("setup_rising", -0.124, 0.026), constraint_group("hold_rising", 0.171, 0.038), cell="whs_sync2_1")

    def measured(*arguments):
        raise error

    monkeypatch.setattr(meta, "measure_subject", measured)
    for name, value in {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8",
                        "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "25"}.items():
        monkeypatch.setenv(name, value)
    assert meta.main(["bench", "whs_sync2_1", "--out", str(tmp_path), "--liberty", str(liberty)]) == 1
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


def fake_measurement(subject, corner, netlist, head, folder, char):
    curve = {"tau": 70 * PS, "intercept": INTERCEPT, "critical": 22 * PS, "bracket": [21 * PS, 23 * PS],
             "points": [], "lost": [], "moved": [], "fitted": [], "runs": 55}
    loops = {"tau": 72 * PS, "critical": 0.79, "bracket": [0.78, 0.8], "points": [], "lost": [], "moved": [], "fitted": [], "runs": 45}
    return {"capture": curve, "master": loops, "slave": {**loops, "tau": 68 * PS}, "runs": 145, "minutes": 1.5}, ["lines"]


def test_a_reference_is_written_for_every_corner_and_read_back(tmp_path, monkeypatch):
    netlist = tmp_path / "dfxtp_1.spice"
    netlist.write_text("* netlist\n")
    monkeypatch.setattr(meta, "measure_subject", fake_measurement)
    monkeypatch.setattr(meta, "every_decade", lambda curve: [])
    monkeypatch.setattr(meta.kitpair, "kit_constraints",
                        lambda path, clock, data: {("setup_rising", "rise_constraint"): 0.038, ("setup_rising", "fall_constraint"): 0.084})
    assert meta.main(["reference", "sky130_fd_sc_hd__dfxtp_1", "--netlist", str(netlist), "--out", str(tmp_path)]) == 0
    for corner in spice.corners().values():
        figures = meta.read_reference(tmp_path / f"dfxtp_1_{corner.name}.json", corner)[0]
        assert figures["slower_tau_s"] == pytest.approx(70 * PS, rel=1e-6, abs=0)
        assert figures["mtbf_exponent"] == pytest.approx(5000 / 70 + (5000 - 84) / 68, rel=1e-6, abs=0)
    with pytest.raises(StudyError, match="not at tt"):
        meta.read_reference(tmp_path / "dfxtp_1_ss.json", TT)


def test_a_reference_whose_measurement_fails_fails(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / "dfxtp_1.spice"
    netlist.write_text("* netlist\n")

    def failed(*arguments):
        raise spice.SpiceError("ngspice exited (-9) in a batch")

    monkeypatch.setattr(meta, "measure_subject", failed)
    assert meta.main(["reference", "sky130_fd_sc_hd__dfxtp_1", "--netlist", str(netlist), "--out", str(tmp_path)]) == 1
    assert "ngspice exited" in capsys.readouterr().err
    assert not list(tmp_path.glob("dfxtp_1_*.json"))

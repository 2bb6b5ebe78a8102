import json
import math
import os
import shutil
import signal

import numpy as np
import pytest
from test_clock import STANDIN, standin_netlist

from whetsync.char import combinational, constraint, crosscheck, measure, sequential, spice
from whetsync.char.constraint import Point

VDD = 1.8
PS = 1e-12
LEAST = 300 * PS                    # clock-to-q1 far from the critical offset
TAU = 8 * PS                        # rise of clock-to-q1 towards the critical offset


def ramp(t, start, duration, rising=True):
    share = np.clip((t - start) / duration, 0, 1)
    return VDD * (share if rising else 1 - share)


def knee(side, point, dip=0.0):
    """Clock-to-q1 that is exactly 5% above LEAST at point and fails three TAU past it. A dip
    lowers the curve by that share 40 ps on the working side of point."""
    sign = constraint.SIDES[side]

    def delay(offset):
        distance = sign * (offset - point)
        if distance < -3 * TAU:
            return None
        value = LEAST * (1 + constraint.PUSHOUT * math.exp(-distance / TAU))
        return value * (1 - dip * math.exp(-((distance - 40 * PS) / (30 * PS)) ** 2))

    return delay


def curve(side, distances, delays):
    """Points at sign times each distance (ps), the distances listed from the far side towards the critical one."""
    sign = constraint.SIDES[side]
    return [Point(sign * distance * PS, None if delay is None else delay * PS) for distance, delay in zip(distances, delays)]


# CAPTURE
T = np.linspace(0, 4e-9, 4001)
CLOCK = ramp(T, 1e-9, 0.1e-9)


@pytest.mark.parametrize("edge", [1, -1])
def test_capture_of_a_clean_edge(edge):
    node = ramp(T, 1.2e-9, 0.1e-9, rising=edge > 0)
    assert constraint.capture(T, CLOCK, node, VDD, 0.5e-9, 3.5e-9, edge) == pytest.approx(0.2e-9, abs=1e-14)


def test_runt_before_the_real_edge_does_not_shorten_the_delay():
    runt = 0.7 * VDD * np.exp(-(((T - 1.15e-9) / 0.05e-9) ** 2))
    node = np.maximum(ramp(T, 1.6e-9, 0.1e-9), runt)
    assert measure.crossings(T, node, VDD / 2)[0][0] < 1.2e-9
    assert constraint.capture(T, CLOCK, node, VDD, 0.5e-9, 3.5e-9, 1) == pytest.approx(0.6e-9, abs=1e-14)


def test_runt_that_falls_back_is_a_failed_capture():
    runt = 0.7 * VDD * np.exp(-(((T - 1.15e-9) / 0.05e-9) ** 2))
    assert constraint.capture(T, CLOCK, runt, VDD, 0.5e-9, 3.5e-9, 1) is None


def test_node_short_of_its_new_rail_is_a_failed_capture():
    node = 0.85 * VDD * np.clip((T - 1.2e-9) / 0.1e-9, 0, 1)
    assert constraint.capture(T, CLOCK, node, VDD, 0.5e-9, 3.5e-9, 1) is None


@pytest.mark.parametrize("level", [VDD, 0.5 * VDD, 0.105 * VDD])
def test_node_away_from_the_opposite_rail_at_the_edge_fails(level):
    node = np.maximum(ramp(T, 1.2e-9, 0.1e-9), level)
    with pytest.raises(measure.MeasureError, match="first stage's output at the capturing edge"):
        constraint.capture(T, CLOCK, node, VDD, 0.5e-9, 3.5e-9, 1)


def test_nan_in_either_waveform_fails():
    node = ramp(T, 1.2e-9, 0.1e-9)
    for index in (0, 1):
        waves = [CLOCK.copy(), node.copy()]
        waves[index][2000] = np.nan
        with pytest.raises(measure.MeasureError, match="not a number"):
            constraint.capture(T, *waves, VDD, 0.5e-9, 3.5e-9, 1)


def test_clock_must_rise_once_in_the_cycle():
    clock = CLOCK - ramp(T, 2e-9, 0.1e-9) + ramp(T, 3e-9, 0.1e-9)
    with pytest.raises(measure.MeasureError, match="2 times"):
        constraint.capture(T, clock, ramp(T, 1.2e-9, 0.1e-9), VDD, 0.5e-9, 3.5e-9, 1)


# SWEEP FIGURES

def test_points_are_ordered_towards_the_critical_offset():
    points = [Point(offset * PS, 1.0) for offset in (10, -30, 50, 0)]
    assert [point.offset / PS for point in constraint.toward_critical(points, "setup")] == pytest.approx([50, 10, 0, -30], rel=1e-6, abs=0)
    assert [point.offset / PS for point in constraint.toward_critical(points, "hold")] == pytest.approx([-30, 0, 10, 50], rel=1e-6, abs=0)


@pytest.mark.parametrize("side", ["setup", "hold"])
@pytest.mark.parametrize("point", [-40 * PS, 30 * PS])
def test_sweep_finds_the_5_percent_point_of_either_sign(side, point):
    sign = constraint.SIDES[side]
    delay = knee(side, point)
    distances = [800, 300, 100, 40, 15, 4.5, 1.5, 0.5, -0.5, -1.5, -4.5, -10, -20, -30, -40]
    points = [Point(point + sign * distance * PS, delay(point + sign * distance * PS)) for distance in distances]
    assert points[-1].delay is None and points[-4].delay is not None
    figures = constraint.sweep_figures(points[::-1], side)
    assert figures["constraint_s"] == pytest.approx(sign * point, abs=0.05 * PS)
    assert figures["least_delay_s"] == pytest.approx(LEAST, rel=1e-6, abs=0)
    assert figures["least_offset_s"] == pytest.approx(point + sign * 800 * PS, rel=1e-6, abs=0)
    assert figures["critical_bracket_s"] == pytest.approx([point - sign * 20 * PS, point - sign * 30 * PS], rel=1e-6, abs=0)
    assert ("least_data_to_output_s" in figures) == (side == "setup")


@pytest.mark.parametrize("side", ["setup", "hold"])
def test_point_just_past_5_percent_sets_the_constraint(side):
    points = curve(side, [100, 50, 20, 10], [300, 303, 309, 300 * 1.0501])
    figures = constraint.sweep_figures(points, side)
    # 5% of 300 ps is crossed 0.02 / 0.0201 of the way from 20 ps to 10 ps
    assert figures["constraint_s"] == pytest.approx((20 - 10 * 0.02 / 0.0201) * PS, rel=1e-6, abs=0)


@pytest.mark.parametrize("side", ["setup", "hold"])
def test_point_just_short_of_5_percent_never_reaches_it(side):
    points = curve(side, [100, 50, 20, 10, 5], [300, 303, 309, 300 * 1.0499, None])
    with pytest.raises(measure.MeasureError, match="never reaches 5%"):
        constraint.sweep_figures(points, side)


@pytest.mark.parametrize("side", ["setup", "hold"])
@pytest.mark.parametrize("fall, passes", [(0.11, False), (0.09, True)])
def test_fall_after_the_least_point_is_limited(side, fall, passes):
    points = curve(side, [100, 50, 20, 15, 10, 5], [300, 300.5, 301, 301 - fall, 310, 330])
    if passes:
        constraint.sweep_figures(points, side)
    else:
        with pytest.raises(measure.MeasureError, match="falls by"):
            constraint.sweep_figures(points, side)


@pytest.mark.parametrize("side", ["setup", "hold"])
def test_hump_before_the_least_point_is_allowed(side):
    points = curve(side, [300, 200, 100, 50, 20, 10], [300.3, 302, 297, 297.5, 305, 320])
    figures = constraint.sweep_figures(points, side)
    assert figures["least_delay_s"] == pytest.approx(297 * PS, rel=1e-6, abs=0)
    assert figures["least_offset_s"] == pytest.approx(constraint.SIDES[side] * 100 * PS, rel=1e-6, abs=0)


@pytest.mark.parametrize("side", ["setup", "hold"])
@pytest.mark.parametrize("hump, passes", [(313.9, True), (314.0, False)])
def test_hump_that_passes_5_percent_before_the_least_point_fails(side, hump, passes):
    # least 299 ps gives a target of 313.95 ps
    points = curve(side, [300, 200, 100, 50, 20, 10], [300, hump, 299, 300, 305, 330])
    if passes:
        constraint.sweep_figures(points, side)
    else:
        with pytest.raises(measure.MeasureError, match="far side of its least point"):
            constraint.sweep_figures(points, side)


@pytest.mark.parametrize("quickest", [20, 10])
@pytest.mark.parametrize("reverse", [False, True])
def test_least_data_to_q1_is_the_quickest_point_in_either_order(quickest, reverse):
    # D-to-q1 is 321 ps at 20 ps and 320 ps at 10 ps, or the other way round
    delays = [300, 301, 310, 334] if quickest == 10 else [300, 300, 311, 336]
    points = curve("setup", [40, 20, 10, 5], delays)
    figures = constraint.sweep_figures(points[::-1] if reverse else points, "setup")
    assert figures["least_data_to_output_offset_s"] == pytest.approx(quickest * PS, rel=1e-6, abs=0)
    assert figures["least_data_to_output_s"] == pytest.approx(320 * PS, rel=1e-6, abs=0)


@pytest.mark.parametrize("distances, delays, message", [
    ([100, 50, 20, 10], [300, 301, None, 320], "past a failed capture"),
    ([100, 50, 50, 10], [300, 301, 302, 320], "one offset twice"),
    ([100, 50, 20], [300, None, None], "captures at 1 offsets"),
    ([100, 50, 20, 10], [300, math.nan, 302, 320], "not a number"),
])
def test_broken_sweeps_fail(distances, delays, message):
    with pytest.raises(measure.MeasureError, match=message):
        constraint.sweep_figures(curve("setup", distances, delays), "setup")


# LEAST DELAY

@pytest.mark.parametrize("side", ["setup", "hold"])
@pytest.mark.parametrize("reverse", [False, True])
def test_least_point_at_either_end_is_taken_as_it_is(side, reverse):
    far = curve(side, [100, 50, 20], [299, 300, 310])
    near = curve(side, [100, 50, 20], [310, 300, 299])
    for points in (far, near):
        points = points[::-1] if reverse else points
        assert constraint.least_delay(points, side) == pytest.approx(299 * PS, rel=1e-6, abs=0)


def test_least_delay_is_never_above_the_least_point():
    for middle, far, near in [(300, 300, 300), (300, 301, 330), (300, 330, 300.01), (300, 300.001, 300.002)]:
        points = curve("setup", [40, 20, 10], [far, middle, near])
        assert constraint.least_delay(points, "setup") <= middle * PS


def test_least_delay_skips_failures_and_needs_a_capture():
    points = curve("setup", [40, 20, 10], [300, 299, None])
    assert constraint.least_delay(points, "setup") == pytest.approx(299 * PS, rel=1e-6, abs=0)
    with pytest.raises(constraint.SearchError, match="no capture"):
        constraint.least_delay(curve("setup", [40, 20], [None, None]), "setup")


# SEARCH

def counted(delay):
    calls = []

    def evaluate(offset):
        calls.append(offset)
        return delay(offset)

    return evaluate, calls


def exact_offset(delay, side, point):
    """5% point of an analytic curve against its least value, by a dense scan and halving."""
    sign = constraint.SIDES[side]
    grid = point + sign * np.linspace(-3 * TAU, 800 * PS, 100001)
    target = (1 + constraint.PUSHOUT) * min(value for value in map(delay, grid) if value is not None)
    good, bad = point + sign * 10 * PS, point - sign * 10 * PS
    for _ in range(80):
        middle = (good + bad) / 2
        good, bad = (middle, bad) if delay(middle) < target else (good, middle)
    return good


@pytest.mark.parametrize("side", ["setup", "hold"])
@pytest.mark.parametrize("point", [-40 * PS, 30 * PS])
@pytest.mark.parametrize("start", [0.0, -200 * PS, 200 * PS])
def test_search_finds_the_5_percent_point_of_either_sign(side, point, start):
    sign = constraint.SIDES[side]
    evaluate, calls = counted(knee(side, point))
    found = constraint.search(evaluate, side, sign * sequential.FAR, start, sequential.SEARCH_STEP)
    assert abs(found["offset_s"] - point) < 0.5 * PS
    assert found["constraint_s"] == pytest.approx(sign * found["offset_s"], rel=1e-6, abs=0)
    assert found["far_delay_s"] == pytest.approx(LEAST, rel=1e-6, abs=0)
    assert found["runs"] == len(calls) < constraint.SEARCH_RUNS


@pytest.mark.parametrize("side", ["setup", "hold"])
@pytest.mark.parametrize("point", [-40 * PS, 30 * PS])
def test_search_finds_a_further_pushout_from_the_same_least(side, point):
    """The knee's curve is 10% above LEAST where 0.05 exp(-d / TAU) is 0.10, TAU ln 2 past the 5% point."""
    sign = constraint.SIDES[side]
    evaluate, calls = counted(knee(side, point))
    found = constraint.search(evaluate, side, sign * sequential.FAR, 0.0, sequential.SEARCH_STEP, more=(0.10,))
    further = found["more_s"]["0.1"]
    assert abs(sign * further - (point - sign * TAU * math.log(2))) < 0.5 * PS
    assert abs(found["offset_s"] - point) < 0.5 * PS
    assert found["runs"] == len(calls) <= constraint.SEARCH_RUNS + constraint.MORE_RUNS
    plain = constraint.search(knee(side, point), side, sign * sequential.FAR, 0.0, sequential.SEARCH_STEP)
    assert plain["constraint_s"] == found["constraint_s"] and "more_s" not in plain


@pytest.mark.parametrize("side, point, start", [
    ("setup", -40 * PS, 0.0), ("setup", 30 * PS, 0.0), ("hold", -40 * PS, 0.0), ("hold", 30 * PS, 0.0),
    ("setup", -40 * PS, 200 * PS), ("setup", 30 * PS, 200 * PS), ("hold", 30 * PS, -200 * PS),
    ("hold", -40 * PS, -200 * PS),
])
def test_search_takes_the_dip_before_the_knee_as_the_least(side, point, start):
    delay = knee(side, point, dip=0.01)
    evaluate, calls = counted(delay)
    found = constraint.search(evaluate, side, constraint.SIDES[side] * sequential.FAR, start, sequential.SEARCH_STEP)
    exact = exact_offset(delay, side, point)
    assert abs(exact - point) > 1 * PS
    assert abs(found["offset_s"] - exact) < 0.5 * PS
    assert found["least_delay_s"] < found["far_delay_s"]
    assert found["runs"] == len(calls) < constraint.SEARCH_RUNS


def test_search_scans_the_working_side_in_one_call():
    delay = knee("setup", -40 * PS)
    scans = []

    def scan(offsets):
        scans.append(offsets)
        return [delay(offset) for offset in offsets]

    found = constraint.search(delay, "setup", sequential.FAR, 0.0, sequential.SEARCH_STEP, scan)
    assert len(scans) == 1
    assert [offset - found["offset_s"] for offset in scans[0]] == pytest.approx(list(constraint.LEAST_SCAN), abs=1 * PS)


def test_search_fails_where_the_far_offset_fails():
    with pytest.raises(constraint.SearchError, match="far offset"):
        constraint.search(lambda offset: None, "hold", -sequential.FAR, 0.0, sequential.SEARCH_STEP)


def test_search_that_never_brackets_fails():
    with pytest.raises(constraint.SearchError, match=f"{constraint.SEARCH_RUNS} runs"):
        constraint.search(lambda offset: LEAST, "setup", sequential.FAR, 0.0, sequential.SEARCH_STEP)


def test_failing_search_runs_no_more_than_its_limit():
    evaluate, calls = counted(lambda offset: LEAST)
    with pytest.raises(constraint.SearchError):
        constraint.search(evaluate, "setup", sequential.FAR, 0.0, sequential.SEARCH_STEP)
    assert len(calls) <= constraint.SEARCH_RUNS


# SWEEP OFFSETS

def searched(side, root, failed):
    sign = constraint.SIDES[side]
    points = [[root + sign * 100 * PS, LEAST], [root, 1.05 * LEAST]]
    return {"offset_s": root, "points": points + [[root - sign * distance * PS, None] for distance in failed]}


@pytest.mark.parametrize("side", ["setup", "hold"])
@pytest.mark.parametrize("failed", [[30, 8, 60], [60, 30, 8], [8, 30, 60]])
def test_sweep_tail_runs_to_the_nearest_failed_capture(side, failed):
    sign = constraint.SIDES[side]
    root = -40 * PS
    offsets = sequential.sweep_offsets(side, searched(side, root, failed))
    near = root - sign * sequential.SWEEP_SPAN
    step = (8 * PS - sequential.SWEEP_SPAN) / (sequential.SWEEP_TAIL + 1)
    tail = [near - sign * index * step for index in range(1, sequential.SWEEP_TAIL + 1)]
    assert offsets[-sequential.SWEEP_TAIL:] == pytest.approx(tail, rel=1e-6, abs=0)


@pytest.mark.parametrize("side", ["setup", "hold"])
def test_sweep_offsets_run_from_far_to_critical(side):
    sign = constraint.SIDES[side]
    root = 30 * PS
    offsets = sequential.sweep_offsets(side, searched(side, root, []))
    assert len(offsets) == len(sequential.SWEEP_FAR) + sequential.SWEEP_NEAR + 1 + sequential.SWEEP_TAIL
    assert offsets[0] == pytest.approx(root + sign * sequential.SWEEP_FAR[0], rel=1e-6, abs=0)
    assert offsets[len(sequential.SWEEP_FAR) + sequential.SWEEP_NEAR // 2] == pytest.approx(root, rel=1e-6, abs=0)
    assert offsets[len(sequential.SWEEP_FAR) + sequential.SWEEP_NEAR // 2 + 1] == pytest.approx(root - sign * sequential.SWEEP_PAST, rel=1e-6, abs=0)
    assert offsets[-1] == pytest.approx(root - sign * sequential.SWEEP_SPAN * (1 + 4 * sequential.SWEEP_TAIL / (sequential.SWEEP_TAIL + 1)), rel=1e-6, abs=0)
    steps = np.diff([sign * offset for offset in offsets])
    assert np.all(steps < 0)


def test_failed_capture_inside_the_near_span_does_not_end_the_tail():
    offsets = sequential.sweep_offsets("setup", searched("setup", 0.0, [2, 12]))
    assert offsets[-1] < -sequential.SWEEP_SPAN
    assert offsets[-1] > -12 * PS


# CAPTURE TIMING

@pytest.mark.parametrize("clock_slew", combinational.SLEWS_NS)
@pytest.mark.parametrize("data_slew", combinational.SLEWS_NS)
def test_offset_limits_keep_the_data_edge_inside_the_capturing_cycle(clock_slew, data_slew):
    clock_slew, data_slew = clock_slew * 1e-9, data_slew * 1e-9
    low, high = sequential.offset_limits(clock_slew, data_slew)
    start, middle, end = sequential.capture_schedule(clock_slew)
    data_ramp = combinational.ramp_time(data_slew)
    loaded = sequential.EDGE_START + sequential.LOADING_HIGH + data_ramp
    assert middle - high - data_ramp / 2 > loaded
    assert middle - low + data_ramp / 2 <= end


def test_far_offset_lies_inside_the_limits_of_the_constraint_entry():
    low, high = sequential.offset_limits(sequential.CONSTRAINT_CLOCK_SLEW_NS * 1e-9, sequential.CONSTRAINT_DATA_SLEW_NS * 1e-9)
    assert low < -sequential.FAR and sequential.FAR < high


# DELAY TABLES

@pytest.mark.parametrize("name, rise, fall, idle, first", [
    ("whs_sync2_1", 3, 5, 6, (2, 4)),
    ("sky130_fd_sc_hd__dfxtp_1", 2, 3, 4, (2, 3)),
])
def test_output_and_first_stage_edges(name, rise, fall, idle, first):
    cell = sequential.SEQUENTIAL[name]
    assert sequential.output_edges(cell) == (rise, fall, idle)
    assert sequential.first_stage_edges(cell) == first


@pytest.mark.parametrize("name", sorted(sequential.SEQUENTIAL))
@pytest.mark.parametrize("slew", [combinational.SLEWS_NS[0], combinational.SLEWS_NS[-1]])
@pytest.mark.parametrize("load", [combinational.LOADS_PF[0], combinational.LOADS_PF[-1]])
def test_delay_schedule_gives_the_slow_edges_equal_long_cycles(name, slew, load):
    cell = sequential.SEQUENTIAL[name]
    slew, load = slew * 1e-9, load * 1e-12
    ramp = combinational.ramp_time(slew)
    rises, falls, end = sequential.delay_schedule(cell, slew, load)
    slow = sequential.output_edges(cell)
    assert len(rises) == len(falls) == slow[-1] + 1
    following = rises[1:] + [end]
    for rise, fall, after in zip(rises, falls, following):
        assert rise + ramp < fall and fall + ramp < after
    cycles = {round((following[edge] - rises[edge]) * 1e15) for edge in slow}
    assert len(cycles) == 1
    settle = combinational.SETTLE_BASE + sequential.SETTLE_PER_FARAD * load
    assert all(falls[edge] - rises[edge] - ramp > settle for edge in slow)


@pytest.mark.parametrize("name", sorted(sequential.SEQUENTIAL))
def test_data_edges_fall_in_the_low_phase_before_their_capture(name):
    cell = sequential.SEQUENTIAL[name]
    slew, load = combinational.SLEWS_NS[-1] * 1e-9, combinational.LOADS_PF[-1] * 1e-12
    ramp, data_ramp = combinational.ramp_time(slew), combinational.ramp_time(sequential.DATA_SLEW_NS * 1e-9)
    rises, falls, _ = sequential.delay_schedule(cell, slew, load)
    _, _, edges = sequential.delay_run(cell, "case.raw", slew, load, VDD)
    for edge, moved in zip(sequential.first_stage_edges(cell), edges):
        assert falls[edge - 1] + ramp < moved and moved + data_ramp < rises[edge]


# LEAKAGE STATES

@pytest.mark.parametrize("clock", [0, 1])
@pytest.mark.parametrize("data", [0, 1])
@pytest.mark.parametrize("output", [0, 1])
def test_sync2_nets_of_each_state(clock, data, output):
    nets = sequential.sync2_nets(clock, data, output)
    assert nets["q1"] == nets["m1"] == data
    assert nets["s2_b"] == output
    assert nets["m2"] == (output if clock else data)
    for net in ("m1", "m2", "s2"):
        assert nets[net] + nets[f"{net}_b"] == 1
    assert nets["s1"] == 1 - data


# SEARCH AGAINST SWEEP

def agreement_record(path, setup=(-40 * PS, -40 * PS), hold=(50 * PS, 50 * PS), edge="rise"):
    pairs = {"rise": {"setup": (-40 * PS, -40 * PS), "hold": (50 * PS, 50 * PS)},
             "fall": {"setup": (30 * PS, 30 * PS), "hold": (35 * PS, 35 * PS)}}
    pairs[edge] = {"setup": setup, "hold": hold}
    record = {"cell": "whs_sync2_1", "corner": {"name": "tt"}, "constraints": {
        "searches": {f"{side}_{name}": {"constraint_s": pairs[name][side][0]} for name in pairs for side in pairs[name]},
        "sweep": {name: {side: {"constraint_s": pairs[name][side][1]} for side in pairs[name]} for name in pairs},
    }}
    path.write_text(json.dumps(record))
    return path


def test_agreeing_constraints_give_one_line_each(tmp_path):
    lines = crosscheck.constraint_agreement(agreement_record(tmp_path / "case.json", hold=(50 * PS, 49 * PS)))
    assert len(lines) == 4
    assert lines[0].startswith("whs_sync2_1 setup of D rising at tt: -40.00 ps")
    assert "+1.00 ps" in lines[1]
    assert lines[3].startswith("whs_sync2_1 hold of D falling at tt: 35.00 ps")


@pytest.mark.parametrize("edge, word", [("rise", "rising"), ("fall", "falling")])
@pytest.mark.parametrize("name", ["setup", "hold"])
@pytest.mark.parametrize("difference, passes", [(2.01, False), (-2.01, False), (1.99, True), (-1.99, True)])
def test_search_and_sweep_agree_within_2_ps(tmp_path, name, difference, passes, edge, word):
    pair = (-124 * PS + difference * PS, -124 * PS)
    path = agreement_record(tmp_path / "case.json", edge=edge, **{name: pair})
    if passes:
        crosscheck.constraint_agreement(path)
    else:
        with pytest.raises(crosscheck.CrossCheckError, match=f"{name} of D {word} .* beyond 2 ps"):
            crosscheck.constraint_agreement(path)


def test_missing_or_incomplete_record_fails(tmp_path):
    with pytest.raises(crosscheck.CrossCheckError, match="no characterisation record"):
        crosscheck.constraint_agreement(tmp_path / "none.json")
    path = agreement_record(tmp_path / "case.json")
    record = json.loads(path.read_text())
    del record["constraints"]["sweep"]
    path.write_text(json.dumps(record))
    with pytest.raises(crosscheck.CrossCheckError, match="no searched and swept constraints"):
        crosscheck.constraint_agreement(path)
    path.write_text('{"constraints": ')
    with pytest.raises(crosscheck.CrossCheckError, match="no searched and swept constraints"):
        crosscheck.constraint_agreement(path)
    agreement_record(path, setup=("-40", -40 * PS))
    with pytest.raises(crosscheck.CrossCheckError, match="not a number"):
        crosscheck.constraint_agreement(path)


def test_nan_constraint_fails(tmp_path):
    path = agreement_record(tmp_path / "case.json", setup=(math.nan, -40 * PS))
    with pytest.raises(crosscheck.CrossCheckError):
        crosscheck.constraint_agreement(path)


# CAPTURES FROM NGSPICE OUTPUT

def fake_session(waves, batches=None):
    """A session class that gives waves(name) for each raw file a batch is asked for."""
    class Fake:
        def __init__(self, deck, folder):
            self.deck, self.folder = deck, folder

        def transients(self, commands, ends):
            if batches is not None:
                batches.append(commands)
            return {name: waves(name) for name in ends}

        def close(self):
            return 0

        def __exit__(self, kind, value, trace):
            return False
    return Fake


def capture_wave(end_level, length=None):
    start, middle, stop = sequential.capture_schedule(sequential.CONSTRAINT_CLOCK_SLEW_NS * 1e-9)
    time = np.linspace(0, stop + 1e-12, 4001)
    clock = np.interp(time, [0, middle - 0.1e-9, middle + 0.1e-9, stop + 1e-12], [0, 0, 1.8, 1.8])
    node = np.interp(time, [0, middle + 0.4e-9, middle + 0.6e-9, stop + 1e-12], [0, 0, end_level, end_level])
    wave = {"time": time, "v(clk)": clock, "v(xcell.q1)": node, "v(d)": clock}
    if length:
        wave = {key: value[:length] for key, value in wave.items()}
    return wave


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "whs_sync2_1.spice"
    path.write_text(".subckt whs_sync2_1 CLK D VGND VNB VPB VPWR Q\n.ends\n")
    return path


def session_of(netlist, tmp_path, waves, batches=None):
    cell = sequential.SEQUENTIAL["whs_sync2_1"]
    corner = spice.Corner("tt", "tt", 1.8, 25.0)
    return sequential.CaptureSession(cell, corner, netlist, tmp_path, head="* head\n", session=fake_session(waves, batches))


def test_captures_read_each_run(tmp_path, netlist):
    batches = []
    session = session_of(netlist, tmp_path, lambda name: capture_wave(1.8 if name.endswith("0.raw") else 0.0), batches)
    delays = session.captures([100 * PS, -100 * PS], "setup", 1)
    assert delays[0] == pytest.approx(0.5e-9, abs=2 * PS)
    assert delays[1] is None
    assert session.runs == 2
    assert batches[0].startswith("alterparam loading=0\nalterparam before=0\nalterparam after=1\n")
    assert batches[0].count("reset\n") == 2


def test_each_side_and_edge_sets_its_data_levels(tmp_path, netlist):
    batches = []
    session = session_of(netlist, tmp_path, lambda name: capture_wave(0.0), batches)
    session.captures([100 * PS], "hold", -1)
    assert batches[0].startswith("alterparam loading=0\nalterparam before=1\nalterparam after=0\n")
    assert "{loading*vdd}" in session.session.deck and "{after*vdd}" in session.session.deck


def test_captures_fail_on_a_missing_vector_or_a_short_run(tmp_path, netlist):
    def without_q1(name):
        wave = capture_wave(1.8)
        del wave["v(xcell.q1)"]
        return wave

    with pytest.raises(spice.SpiceError, match="no vector v\\(xcell.q1\\)"):
        session_of(netlist, tmp_path, without_q1).captures([100 * PS], "setup", 1)
    with pytest.raises(measure.MeasureError, match="outside the waveform"):
        session_of(netlist, tmp_path, lambda name: capture_wave(1.8, length=1000)).captures([100 * PS], "setup", 1)


def test_captures_refuse_an_offset_outside_the_cycle(tmp_path, netlist):
    with pytest.raises(measure.MeasureError, match="lies outside"):
        session_of(netlist, tmp_path, lambda name: capture_wave(1.8)).captures([5e-9], "setup", 1)


# ONE SESSION A JOB, ON STAND-IN DEVICES
def standin_session(tmp_path, folder="run"):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    netlist = standin_netlist(tmp_path / "cell.spice")
    head = f"* stand-in\n.include {STANDIN}\n.include {netlist}\n"
    cell = sequential.SEQUENTIAL["whs_sync2_1"]
    return sequential.CaptureSession(cell, spice.Corner("tt", "tt", 1.8, 25.0), netlist, tmp_path / folder, head=head)


def model_loads(folder):
    """Decks that ngspice has read in the session's log: it prints this note once for each."""
    return (folder / "ngspice.out").read_text().count("No compatibility mode selected")


def test_a_search_reads_the_models_once(tmp_path):
    with standin_session(tmp_path) as session:
        found = constraint.search(lambda offset: session.captures([offset], "setup", 1)[0], "setup", sequential.FAR, 0.0,
                                  sequential.SEARCH_STEP, lambda offsets: session.captures(offsets, "setup", 1))
    assert found["runs"] >= 10 and session.runs == found["runs"]
    assert model_loads(tmp_path / "run") == 1


def test_a_failed_batch_leaves_no_stale_vectors_for_the_next_point(tmp_path):
    with standin_session(tmp_path) as session:
        first = session.captures([100 * PS], "setup", 1)[0]
        end = sequential.capture_schedule(session.clock_slew)[2]
        step, stop = sequential.whole_steps(end, sequential.MAX_STEP)
        failing = (f"alterparam offset={-300 * PS!r}\nreset\ntran {step}f {stop}f 0 {step}f\n"
                   "write capture_0.raw v(clk) v(xcell.q1)\nprint v(nowhere)")
        with pytest.raises(spice.SpiceError, match="nowhere"):
            session.session.transients(failing, {"capture_0.raw": stop * 1e-15})
        assert not (tmp_path / "run" / "capture_0.raw").exists()
        shown, _ = session.session.batch("display")
        assert "Constant values" in shown and "time " not in shown
        again = session.captures([100 * PS], "setup", 1)[0]
    assert first is not None and again == first


def test_a_killed_ngspice_fails_the_job(tmp_path, monkeypatch):
    netlist = standin_netlist(tmp_path / "cell.spice")
    monkeypatch.setattr(sequential, "deck_head", lambda *arguments: f"* stand-in\n.include {STANDIN}\n.include {netlist}\n")
    captures = sequential.CaptureSession.captures
    calls = []

    def killed_on_the_third(self, offsets, side, edge):
        calls.append(side)
        if len(calls) == 3:
            os.kill(self.session.process.pid, signal.SIGKILL)
        return captures(self, offsets, side, edge)

    monkeypatch.setattr(sequential.CaptureSession, "captures", killed_on_the_third)
    with pytest.raises(spice.SpiceError, match="exited"):
        sequential.constraint_job("whs_sync2_1", spice.Corner("tt", "tt", 1.8, 25.0), netlist, tmp_path / "job")
    assert len(calls) == 3


# PEAK OF q1

def test_peak_is_the_highest_level_of_the_cycle_as_a_share_of_vdd():
    runt = 0.3 * VDD * np.exp(-(((T - 1.4e-9) / 0.1e-9) ** 2))
    assert constraint.peak(T, CLOCK, runt, VDD, 0.5e-9, 3.5e-9) == pytest.approx(0.3, abs=1e-3)


@pytest.mark.parametrize("level", [0.105 * VDD, 0.5 * VDD])
def test_peak_of_a_node_that_is_not_low_at_the_edge_fails(level):
    with pytest.raises(measure.MeasureError, match="first stage's output at the capturing edge"):
        constraint.peak(T, CLOCK, np.full_like(T, level), VDD, 0.5e-9, 3.5e-9)


def test_peak_of_a_garbled_run_fails():
    node = np.zeros_like(T)
    node[2000] = np.nan
    with pytest.raises(measure.MeasureError, match="not a number"):
        constraint.peak(T, CLOCK, node, VDD, 0.5e-9, 3.5e-9)
    with pytest.raises(measure.MeasureError, match="outside the waveform"):
        constraint.peak(T[:1000], CLOCK[:1000], node[:1000], VDD, 0.5e-9, 3.5e-9)
    clock = CLOCK - ramp(T, 2e-9, 0.1e-9) + ramp(T, 3e-9, 0.1e-9)
    with pytest.raises(measure.MeasureError, match="2 times"):
        constraint.peak(T, clock, np.zeros_like(T), VDD, 0.5e-9, 3.5e-9)


# REMOVAL

def removal_curve(point, plateau=0.085):
    """q1's peak against the release: the plateau far after the edge, rising through 10% at point
    and taking D's level 40 ps before it."""
    def peak(offset):
        distance = offset - point
        if distance > 40 * PS:
            return 1.01
        return plateau + (constraint.PEAK_LIMIT - plateau) * math.exp(distance / (8 * PS))

    return peak


def peaks(offsets, values):
    return [constraint.Peak(offset * PS, value) for offset, value in zip(offsets, values)]


@pytest.mark.parametrize("reverse", [False, True])
def test_removal_bracket_of_peaks_just_under_and_just_over_the_limit(reverse):
    points = peaks([-900, -620, -619, -500], [0.085, 0.0999, 0.1001, 1.01])
    good, bad = constraint.removal_bracket(points[::-1] if reverse else points)
    assert good.offset == pytest.approx(-620 * PS, rel=1e-9, abs=0) and good.peak == 0.0999
    assert bad.offset == pytest.approx(-619 * PS, rel=1e-9, abs=0) and bad.peak == 0.1001


@pytest.mark.parametrize("reverse", [False, True])
def test_removal_bracket_takes_the_nearest_points_to_each_other(reverse):
    points = peaks([-900, -700, -640, -600, -500], [0.085, 0.09, 0.1001, 0.0999, 1.01])
    good, bad = constraint.removal_bracket(points[::-1] if reverse else points)
    assert good.peak == 0.0999 and bad.peak == 1.01


def test_removal_bracket_without_a_point_past_the_limit_is_open():
    good, bad = constraint.removal_bracket(peaks([-900, -700], [0.085, 0.0999]))
    assert good.peak == 0.0999 and bad is None
    assert constraint.removal_bracket(peaks([-900], [0.1001])) == (None, None)


@pytest.mark.parametrize("point", [-625 * PS, -930 * PS, 30 * PS])
@pytest.mark.parametrize("plateau", [0.085, 0.0985])
def test_removal_search_finds_the_release_at_which_q1_peaks_at_10_percent(point, plateau):
    curve = removal_curve(point, plateau)
    calls = []

    def evaluate(offset):
        calls.append(offset)
        return curve(offset)

    found = constraint.removal_search(evaluate, -2e-9, 0.0, sequential.SEARCH_STEP)
    assert found["peak"] <= constraint.PEAK_LIMIT
    assert point - constraint.CONVERGED <= found["offset_s"] <= point
    assert found["constraint_s"] == pytest.approx(-found["offset_s"], rel=1e-9, abs=0)
    assert found["runs"] == len(calls) <= constraint.REMOVAL_RUNS


def test_removal_search_stops_on_a_peak_just_under_the_limit():
    values = {-2000: 0.085, 0: 1.01, -1000: 0.09995}
    found = constraint.removal_search(lambda offset: values[round(offset / PS)], -2e-9, 0.0, sequential.SEARCH_STEP)
    assert found["offset_s"] == pytest.approx(-1e-9, rel=1e-9, abs=0) and found["runs"] == 3


def test_removal_search_goes_on_past_a_peak_just_over_the_limit():
    curve = removal_curve(-625 * PS)
    values = {-2000: 0.085, 0: 1.01, -1000: 0.1001}
    found = constraint.removal_search(lambda offset: values.get(round(offset / PS), None) or curve(offset), -2e-9, 0.0,
                                      sequential.SEARCH_STEP)
    assert found["offset_s"] < -1e-9


def test_removal_search_from_a_start_that_stays_low_steps_towards_the_critical_offset():
    found = constraint.removal_search(removal_curve(200 * PS), -2e-9, 0.0, sequential.SEARCH_STEP)
    assert 200 * PS - constraint.CONVERGED <= found["offset_s"] <= 200 * PS


@pytest.mark.parametrize("value", [None, math.nan, math.inf, -0.5])
def test_removal_search_fails_on_a_run_with_no_peak(value):
    curve = removal_curve(-625 * PS)

    def evaluate(offset):
        return value if offset == 0.0 else curve(offset)

    with pytest.raises(constraint.SearchError, match="no peak at the offset 0.00 ps"):
        constraint.removal_search(evaluate, -2e-9, 0.0, sequential.SEARCH_STEP)


@pytest.mark.parametrize("far, fails", [(0.1001, True), (0.0999, False)])
def test_removal_search_needs_q1_low_at_the_far_release(far, fails):
    curve = removal_curve(-625 * PS)

    def evaluate(offset):
        return far if offset == -2e-9 else curve(offset)

    if fails:
        with pytest.raises(constraint.SearchError, match="at the far offset"):
            constraint.removal_search(evaluate, -2e-9, 0.0, sequential.SEARCH_STEP)
    else:
        constraint.removal_search(evaluate, -2e-9, 0.0, sequential.SEARCH_STEP)


def test_removal_search_runs_no_more_than_its_limit(monkeypatch):
    monkeypatch.setattr(constraint, "REMOVAL_RUNS", 5)
    evaluate, calls = counted(removal_curve(-625 * PS))
    with pytest.raises(constraint.SearchError, match="more than 5 runs"):
        constraint.removal_search(evaluate, -2e-9, 0.0, sequential.SEARCH_STEP)
    assert len(calls) == 5


# MONOTONIC RULE ON A SEARCH

@pytest.mark.parametrize("fall, passes", [(0.11, False), (0.09, True)])
@pytest.mark.parametrize("reverse", [False, True])
def test_search_points_must_rise_from_their_least_towards_the_critical_offset(fall, passes, reverse):
    points = curve("recovery", [2000, 100, 50, 20, 10, 5], [300, 300.5, 301, 301 - fall, 310, None])
    points = points[::-1] if reverse else points
    if passes:
        constraint.check_rise(points, "recovery")
    else:
        with pytest.raises(measure.MeasureError, match="falls by"):
            constraint.check_rise(points, "recovery")


def test_search_points_past_a_failed_capture_are_left_out_of_the_rule():
    constraint.check_rise(curve("recovery", [2000, 50, 10, 5], [300, 301, None, 200]), "recovery")
    with pytest.raises(measure.MeasureError, match="captures at no offset"):
        constraint.check_rise(curve("recovery", [2000, 50], [None, 300]), "recovery")


# PULSE WIDTH

@pytest.mark.parametrize("least", [0.0004e-9, 0.2731e-9, 0.9996e-9])
def test_least_width_is_the_shortest_clearing_width_within_the_resolution(least):
    calls = []

    def clears(width):
        calls.append(width)
        return width >= least

    found = constraint.least_width(clears, 0.0, 1e-9, 8)
    assert least <= found < least + 1e-9 / 2 ** 8
    assert len(calls) == 2 + 8


@pytest.mark.parametrize("longest, shortest, message", [(False, False, "does not clear"), (True, True, "already clears")])
def test_least_width_needs_a_bracket(longest, shortest, message):
    with pytest.raises(constraint.SearchError, match=message):
        constraint.least_width(lambda width: longest if width > 0 else shortest, 0.0, 1e-9, 8)


@pytest.mark.parametrize("levels, cleared", [((0.17, 0.0), True), ((0.0, 0.19), False), ((1.8, 0.0), False), ((0.0, 1.8), False)])
def test_a_pulse_clears_when_q1_and_q_end_low(levels, cleared):
    cell = sequential.SEQUENTIAL["whs_sync2r_1"]
    wave = {"v(xcell.q1)": np.array([1.8, levels[0]]), "v(q)": np.array([1.8, levels[1]])}
    assert sequential.cleared(wave, cell, 1.8) == cleared


@pytest.mark.parametrize("level", [math.nan, -0.2, 2.0])
def test_a_pulse_run_that_ends_off_the_rails_fails(level):
    cell = sequential.SEQUENTIAL["whs_sync2r_1"]
    wave = {"v(xcell.q1)": np.array([1.8, level]), "v(q)": np.array([1.8, 0.0])}
    with pytest.raises(measure.MeasureError, match="end at"):
        sequential.cleared(wave, cell, 1.8)


# RELEASE AND CLEAR TIMING

def crossing_times(points, vdd=1.8):
    times, shares = zip(*points)
    return [time for time, _ in measure.crossings(np.array(times), np.array(shares) * vdd, vdd / 2)]


@pytest.mark.parametrize("width", [0.0, 30 * PS, 83 * PS, 273 * PS])
@pytest.mark.parametrize("clock_high", [False, True])
def test_pulse_width_runs_from_50_percent_to_50_percent(width, clock_high):
    clock, reset, end = sequential.pulse_schedule(width, clock_high)
    falling, rising = crossing_times(reset + [(end, 1)])[:2] if width else (None, None)
    if width:
        assert rising - falling == pytest.approx(width, rel=1e-9, abs=1e-18)
    assert min(share for _, share in reset) >= 0
    times = [time for time, _ in clock]
    assert times == sorted(times) and clock[-1][1] == int(clock_high)
    assert reset[-1][0] < end


def test_clear_windows_hold_one_falling_edge_each_in_their_clock_phase():
    for slew in combinational.SLEWS_NS:
        for load in combinational.LOADS_PF:
            clock, reset, windows, end = sequential.clear_schedule(slew * 1e-9, load * 1e-12)
            for points in (clock, reset):
                times = [time for time, _ in points]
                assert times == sorted(times) and len(set(times)) == len(times)
            edges = crossing_times(reset)
            clock_times, clock_shares = zip(*clock)
            for name, level in (("clock_low", 0), ("clock_high", 1)):
                start, stop = windows[name]
                assert len([time for time in edges if start < time < stop]) == 1
                assert np.interp([start, stop], clock_times, clock_shares).tolist() == [level, level]
            assert windows["quiet"][1] == windows["fall"][0] and windows["rise"][1] == end
            assert not [time for time in edges if windows["quiet"][0] <= time <= windows["quiet"][1]]


def test_far_releases_lie_inside_the_release_limits():
    low, high = sequential.release_limits(sequential.CONSTRAINT_CLOCK_SLEW_NS * 1e-9, sequential.RESET_SLEW_NS * 1e-9)
    assert low < -sequential.RELEASE_FAR and sequential.RELEASE_FAR < high


# LEAKAGE STATES WITH A CLEAR

def test_leakage_states_of_a_cell_with_a_clear():
    states = sequential.leakage_states(sequential.SEQUENTIAL["whs_sync2r_1"])
    assert len(states) == 12
    for pins, nets in states:
        assert nets["rst"] == 1 - pins["RESET_B"]
        if not pins["RESET_B"]:
            assert pins["Q"] == nets["q1"] == nets["s2_b"] == nets["m2"] == 0
            assert nets["m1"] == (0 if pins["CLK"] else pins["D"])
        for net in ("m1", "m2", "s2"):
            assert nets[net] + nets[f"{net}_b"] == 1
    assert len(sequential.leakage_states(sequential.SEQUENTIAL["whs_sync2_1"])) == 8


# RELEASES ON STAND-IN DEVICES

def test_a_far_release_captures_and_a_late_one_keeps_q1_low(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    netlist = standin_netlist(tmp_path / "cell.spice", "whs_sync2r_1")
    head = f"* stand-in\n.include {STANDIN}\n.include {netlist}\n"
    cell = sequential.SEQUENTIAL["whs_sync2r_1"]
    with sequential.ReleaseSession(cell, spice.Corner("tt", "tt", 1.8, 25.0), netlist, tmp_path / "run", head=head) as session:
        delay = session.captures([sequential.RELEASE_FAR])[0]
        early, late = session.peaks([sequential.RELEASE_FAR, -sequential.RELEASE_FAR])
    assert delay is not None and 0 < delay < 1e-9
    # on the level 1 devices q1 rises to about 12% of VDD while the clear holds it, on the kit's models to 9%
    assert early > 0.9 and late < 0.15
    assert session.runs == 3 and model_loads(tmp_path / "run") == 1


def test_a_release_session_refuses_a_cell_without_a_clear(tmp_path):
    with pytest.raises(measure.MeasureError, match="has no reset pin"):
        sequential.ReleaseSession(sequential.SEQUENTIAL["whs_sync2_1"], spice.Corner("tt", "tt", 1.8, 25.0), tmp_path / "cell.spice", tmp_path)


def test_releases_outside_the_run_are_refused(tmp_path):
    cell = sequential.SEQUENTIAL["whs_sync2r_1"]
    netlist = tmp_path / "whs_sync2r_1.spice"
    netlist.write_text(".subckt whs_sync2r_1 CLK D RESET_B VGND VNB VPB VPWR Q\n.ends\n")
    session = sequential.ReleaseSession(cell, spice.Corner("tt", "tt", 1.8, 25.0), netlist, tmp_path, head="* head\n",
                                        session=fake_session(lambda name: {}))
    with pytest.raises(measure.MeasureError, match="lies outside"):
        session.peaks([-3e-9])
    assert "vreset RESET_B 0 pwl(" in session.session.deck and f"vdata D 0 {{vdd}}" in session.session.deck


def test_reset_is_tied_high_in_the_capture_and_delay_decks(tmp_path):
    netlist = tmp_path / "whs_sync2r_1.spice"
    netlist.write_text(".subckt whs_sync2r_1 CLK D RESET_B VGND VNB VPB VPWR Q\n.ends\n")
    cell = sequential.SEQUENTIAL["whs_sync2r_1"]
    session = sequential.CaptureSession(cell, spice.Corner("tt", "tt", 1.8, 25.0), netlist, tmp_path, head="* head\n",
                                        session=fake_session(lambda name: {}))
    assert "xcell CLK D VPWR 0 0 VPWR VPWR Q whs_sync2r_1" in session.session.deck
    assert "RESET_B" not in session.session.deck


def test_a_cell_without_a_clear_keeps_its_instance(tmp_path, netlist):
    assert sequential.held_instance(sequential.SEQUENTIAL["whs_sync2_1"], netlist) == "xcell CLK D 0 0 VPWR VPWR Q whs_sync2_1"

import math
from dataclasses import dataclass

from whetsync.char import measure

PUSHOUT = 0.05                      # clock-to-q1 above its least value that defines setup and hold
MONOTONIC = 0.1e-12                 # s that clock-to-q1 may fall on its way to the critical offset
CONVERGED = 0.5e-12                 # s, bracket width at which a search stops
ROUGH = 4e-12                       # s, the same before the least delay is known
SETTLED_EXCESS = 0.02e-12           # s of clock-to-q1 from the target at which a search stops
# The sized whs_sync2_1's hold of D falling at ss took 25 runs, as its clock-to-q1 rises by 30 ps
# over the last 6 ps before the critical offset and the chord creeps in from one side.
SEARCH_RUNS = 32                    # runs a search may take before it fails
MORE_RUNS = 12                      # further runs for each further pushout that a search is asked for
LEAST_SCAN = (6e-12, 12e-12, 24e-12, 48e-12, 96e-12, 192e-12)   # s on the working side of the first result

# SIDES
# The data-to-clock offset is the time from the data edge to the capturing clock edge, both at 50%,
# so it is positive where data moves before the clock. On the setup side the new level must be
# captured, and the critical offset lies below the working offsets. On the hold side the old
# level must be kept, and the critical offset lies above them. Hold is minus the offset.
SIDES = {"setup": 1, "hold": -1, "recovery": 1, "removal": -1}

# REMOVAL
# A release of RESET_B after the critical offset leaves q1 low through the capturing cycle, so
# removal has no clock-to-q1 curve. It is found on q1's peak over that cycle instead.
PEAK_LIMIT = 0.1                    # share of VDD that q1 may rise to at the removal
PEAK_SETTLED = 0.0001              # share of VDD under the limit at which a removal search stops
REMOVAL_RUNS = 20                   # runs a removal search may take before it fails


@dataclass
class Point:
    offset: float                   # s, data to clock
    delay: float | None             # s, clock to the first stage's output, None for a failed capture


def capture(t, clock, node, vdd, start, stop, edge):
    """Clock-to-node delay of one capturing edge, or None where the node ends the cycle at the
    wrong level. The node must start the cycle at the opposite rail, and the delay runs to its last
    50% crossing, so a runt that crosses and falls back does not count."""
    times, values = measure.window(t, node, start, stop)
    measure.check_settled(values[0], vdd, -edge, "the first stage's output at the capturing edge")
    clock_times, clock_values = measure.window(t, clock, start, stop)
    rising = [time for time, sense in measure.crossings(clock_times, clock_values, measure.DELAY_LEVEL * vdd) if sense > 0]
    if len(rising) != 1:
        raise measure.MeasureError(f"the clock rises through 50% {len(rising)} times in the cycle, where one edge is needed")
    rail = vdd if edge > 0 else 0.0
    if abs(values[-1] - rail) > measure.SETTLED * vdd:
        return None
    end = measure.last_crossing(times, values, measure.DELAY_LEVEL * vdd, edge)
    if end is None or end <= rising[0]:
        raise measure.MeasureError(f"the first stage's output crosses 50% {measure.sense_name(edge)} before the clock edge")
    return float(end - rising[0])


def peak(t, clock, node, vdd, start, stop):
    """Highest level of the node over one capturing cycle, as a share of VDD. The node must start
    the cycle low."""
    times, values = measure.window(t, node, start, stop)
    measure.check_settled(values[0], vdd, -1, "the first stage's output at the capturing edge")
    clock_times, clock_values = measure.window(t, clock, start, stop)
    rising = [time for time, sense in measure.crossings(clock_times, clock_values, measure.DELAY_LEVEL * vdd) if sense > 0]
    if len(rising) != 1:
        raise measure.MeasureError(f"the clock rises through 50% {len(rising)} times in the cycle, where one edge is needed")
    return float(values.max() / vdd)


def toward_critical(points, side):
    """Points ordered from the far offset towards the critical one."""
    return sorted(points, key=lambda point: -SIDES[side] * point.offset)


def sweep_figures(points, side):
    """Constraint of one side from a swept curve: the offset at which clock-to-q1 has risen by
    PUSHOUT above its least value, interpolated between neighbouring points."""
    ordered = toward_critical(points, side)
    if len({point.offset for point in ordered}) != len(ordered):
        raise measure.MeasureError("the sweep holds one offset twice")
    captured = [point for point in ordered if point.delay is not None]
    if len(captured) < 2:
        raise measure.MeasureError(f"the {side} sweep captures at {len(captured)} offsets, two or more are needed")
    if any(not math.isfinite(point.delay) for point in captured):
        raise measure.MeasureError(f"the {side} sweep holds a delay that is not a number")
    first_failure = next((index for index, point in enumerate(ordered) if point.delay is None), len(ordered))
    if any(point.delay is not None for point in ordered[first_failure:]):
        late = next(point for point in ordered[first_failure:] if point.delay is not None)
        raise measure.MeasureError(f"the {side} sweep captures at {late.offset * 1e12:.2f} ps, past a failed capture at {ordered[first_failure].offset * 1e12:.2f} ps")
    least_index = rising_part(captured, side)
    least = captured[least_index].delay
    target = (1 + PUSHOUT) * least
    early = [point for point in captured[:least_index] if point.delay >= target]
    if early:
        raise measure.MeasureError(f"clock-to-q1 passes {PUSHOUT:.0%} above its least value at {early[0].offset * 1e12:.2f} ps, "
                                   f"on the far side of its least point on the {side} side")
    for before, after in zip(captured[least_index:], captured[least_index + 1:]):
        if after.delay >= target:
            share = (target - before.delay) / (after.delay - before.delay)
            offset = before.offset + share * (after.offset - before.offset)
            break
    else:
        raise measure.MeasureError(f"the {side} sweep never reaches {PUSHOUT:.0%} above its least clock-to-q1 before the critical offset")
    figures = {
        "constraint_s": SIDES[side] * offset,
        "least_delay_s": least,
        "least_offset_s": captured[least_index].offset,
        "critical_bracket_s": [captured[-1].offset, ordered[first_failure].offset] if first_failure < len(ordered) else None,
    }
    if side == "setup":
        quickest = min(captured, key=lambda point: point.offset + point.delay)
        figures["least_data_to_output_s"] = quickest.offset + quickest.delay
        figures["least_data_to_output_offset_s"] = quickest.offset
    return figures


def rising_part(captured, side):
    """Index of the least clock-to-q1 of captures ordered towards the critical offset, from which
    the curve must rise. Before it the cell may dip (see the README)."""
    least_index = min(range(len(captured)), key=lambda index: captured[index].delay)
    least = captured[least_index].delay
    if least <= 0:
        raise measure.MeasureError(f"the {side} sweep holds a clock-to-q1 of {least * 1e12:.2f} ps")
    for before, after in zip(captured[least_index:], captured[least_index + 1:]):
        if after.delay < before.delay - MONOTONIC:
            raise measure.MeasureError(
                f"clock-to-q1 falls by {(before.delay - after.delay) * 1e12:.3f} ps between offsets "
                f"{before.offset * 1e12:.2f} and {after.offset * 1e12:.2f} ps on the {side} side")
    return least_index


def check_rise(points, side):
    """The monotonic rule on a search's own points, up to its first failed capture."""
    ordered = toward_critical(points, side)
    captured = []
    for point in ordered:
        if point.delay is None:
            break
        captured.append(point)
    if not captured:
        raise measure.MeasureError(f"the {side} search captures at no offset")
    rising_part(captured, side)


class SearchError(Exception):
    pass


def least_delay(points, side):
    """Least clock-to-q1 that the working side's captures show."""
    captured = [point.delay for point in points if point.delay is not None]
    if not captured:
        raise SearchError(f"no capture on the {side} side")
    return min(captured)


def search(evaluate, side, far, start, step, scan=None, more=()):
    """Offset at which clock-to-q1 has risen by PUSHOUT above its least value, by false-position
    searches that fall back to halving the bracket.

    evaluate(offset) gives the delay or None, and scan(offsets) gives a list of them from one run
    of the simulator. The search starts at start, and moves by step (tripled each time) towards
    the critical offset or away from it until it brackets the target. It first takes the delay at
    the far offset as the least, and stops at a rough bracket. Then it scans the working side next
    to the offset found, and searches on against the least delay of all its points. Each
    pushout of more is then found from the same points against the same least delay, with
    MORE_RUNS further runs allowed for each."""
    sign = SIDES[side]
    points = []
    limit = SEARCH_RUNS

    def afford(count):
        if len(points) + count > limit:
            raise SearchError(f"the {side} search needs more than {limit} runs")

    def run(offset):
        afford(1)
        point = Point(offset, evaluate(offset))
        points.append(point)
        return point

    reference = run(far)
    if reference.delay is None:
        raise SearchError(f"the cell fails to capture at the far offset {far * 1e12:.1f} ps on the {side} side")
    least = reference.delay
    offset = converge(points, run, side, (1 + PUSHOUT) * least, start, step, ROUGH)

    # LEAST DELAY
    # A cell can dip below its far delay before the knee (whs_sync2_1 does, by up to 2%), and
    # the constraint is taken against the curve's least value.
    offsets = [offset + sign * distance for distance in LEAST_SCAN]
    afford(len(offsets))
    delays = scan(offsets) if scan else [evaluate(item) for item in offsets]
    points.extend(Point(item, delay) for item, delay in zip(offsets, delays))
    least = min(least, least_delay(points, side))
    offset = converge(points, run, side, (1 + PUSHOUT) * least, None, step, CONVERGED)
    further = {}
    for pushout in more:
        limit += MORE_RUNS
        further[f"{pushout:g}"] = sign * converge(points, run, side, (1 + pushout) * least, None, step, CONVERGED)
    found = {"constraint_s": sign * offset, "offset_s": offset, "far_delay_s": reference.delay, "least_delay_s": least,
             "runs": len(points), "points": [[point.offset, point.delay] for point in points]}
    if more:
        found["more_s"] = further
    return found


def converge(points, run, side, target, start, step, width):
    """Offset at which clock-to-q1 reaches target, to within width, from the points so far and new runs."""
    sign = SIDES[side]

    def excess(point):
        return math.inf if point.delay is None else point.delay - target

    def bracket():
        # good lies on the far side of the target, bad at or past it, each nearest the other
        good = [point for point in points if excess(point) < 0]
        good = max(good, key=lambda point: -sign * point.offset) if good else None
        if good is None:
            return None, None
        bad = [point for point in points if excess(point) >= 0 and sign * point.offset < sign * good.offset]
        return good, (max(bad, key=lambda point: sign * point.offset) if bad else None)

    # BRACKET
    # From a start past the target, step back towards the far offset (the first point, which
    # captures below the target). From one short of it, step on towards the critical offset.
    distance = abs(step)
    if start is not None and excess(run(start)) >= 0:
        probe = start
        while True:
            probe += sign * distance
            distance *= 3
            if sign * probe >= sign * points[0].offset or excess(run(probe)) < 0:
                break
    good, bad = bracket()
    while bad is None:
        run(good.offset - sign * distance)
        good, bad = bracket()
        distance *= 3

    # FALSE POSITION
    # The chord between the bracket's ends, or its middle while the bad end is a failed capture.
    # Two steps that land on one side mean the chord is creeping in from that side, so the next
    # step halves the bracket instead.
    sides = []
    while abs(bad.offset - good.offset) > width:
        probe = (good.offset + bad.offset) / 2
        if bad.delay is not None and sides[-2:] not in ([True, True], [False, False]):
            probe = good.offset - excess(good) * (bad.offset - good.offset) / (bad.delay - good.delay)
        point = run(probe)
        if abs(excess(point)) <= SETTLED_EXCESS:
            return point.offset
        sides.append(excess(point) < 0)
        good, bad = bracket()

    if bad.delay is None:
        return good.offset
    share = (target - good.delay) / (bad.delay - good.delay)
    return good.offset + share * (bad.offset - good.offset)


# REMOVAL SEARCH

@dataclass
class Peak:
    offset: float                   # s, release to clock
    peak: float                     # q1's highest level over the capturing cycle, a share of VDD


def removal_bracket(points):
    """The point nearest the critical offset at which q1 stays within PEAK_LIMIT, and the point
    nearest it on the critical side at which q1 passes the limit (None while there is none)."""
    sign = SIDES["removal"]
    good = [point for point in points if point.peak <= PEAK_LIMIT]
    if not good:
        return None, None
    good = max(good, key=lambda point: -sign * point.offset)
    bad = [point for point in points if point.peak > PEAK_LIMIT and sign * point.offset < sign * good.offset]
    return good, (max(bad, key=lambda point: sign * point.offset) if bad else None)


def removal_search(evaluate, far, start, step):
    """Offset of the removal: the earliest release after the critical offset at which q1 stays
    within PEAK_LIMIT of ground through the capturing cycle, by secant steps on q1's peak.

    evaluate(offset) gives the peak as a share of VDD. far is a late release, at which q1 must
    stay low. A start that passes the limit brackets it with far, and from one that does not the
    search moves by step (tripled each time) towards the critical offset until it does. It returns
    the bracket's end that stays low, so the removal is a run that met the limit."""
    sign = SIDES["removal"]
    points = []

    def run(offset):
        if len(points) >= REMOVAL_RUNS:
            raise SearchError(f"the removal search needs more than {REMOVAL_RUNS} runs")
        value = evaluate(offset)
        if value is None or not math.isfinite(value) or value < -measure.SETTLED:
            raise SearchError(f"q1 gives no peak at the offset {offset * 1e12:.2f} ps")
        points.append(Peak(offset, value))
        return points[-1]

    def found(point):
        return {"constraint_s": sign * point.offset, "offset_s": point.offset, "peak": point.peak,
                "runs": len(points), "points": [[item.offset, item.peak] for item in points]}

    reference = run(far)
    if reference.peak > PEAK_LIMIT:
        raise SearchError(f"q1 rises to {reference.peak:.1%} of VDD at the far offset {far * 1e12:.1f} ps, "
                          f"more than {PEAK_LIMIT:.0%}")

    # BRACKET
    # A start that passes the limit closes the bracket with the far offset. From one that stays
    # low, step on towards the critical offset.
    run(start)
    good, bad = removal_bracket(points)
    distance = abs(step)
    while bad is None:
        run(good.offset - sign * distance)
        good, bad = removal_bracket(points)
        distance *= 3

    # SECANT
    # The chord between the bracket's ends, or its middle while the bad end is a run in which q1
    # took D's level, because the peak jumps to the rail there. Near the limit the peak flattens
    # towards its level with the release far away, so the chord creeps in from the low side.
    # Each step that lands on the same side as the one before halves the weight of the other end
    # (the Illinois rule).
    weights, last = {True: 1.0, False: 1.0}, None
    while abs(bad.offset - good.offset) > CONVERGED:
        probe = (good.offset + bad.offset) / 2
        if bad.peak < 1 - measure.SETTLED:
            low, high = (PEAK_LIMIT - good.peak) * weights[True], (bad.peak - PEAK_LIMIT) * weights[False]
            probe = good.offset + low / (low + high) * (bad.offset - good.offset)
        point = run(probe)
        if 0 <= PEAK_LIMIT - point.peak <= PEAK_SETTLED:
            return found(point)
        side = point.peak <= PEAK_LIMIT
        if side == last:
            weights[not side] /= 2
        else:
            weights = {True: 1.0, False: 1.0}
        last = side
        good, bad = removal_bracket(points)
    return found(good)


def least_width(clears, shortest, longest, steps):
    """Least pulse width that clears the cell, by halving a bracket steps times.
    clears(width) tells whether a pulse of that width cleared it. longest must clear and shortest
    must not. The result is the shortest width that was seen to clear."""
    if not clears(longest):
        raise SearchError(f"a pulse of {longest * 1e12:.1f} ps does not clear the cell")
    if clears(shortest):
        raise SearchError(f"a pulse of {shortest * 1e12:.1f} ps already clears the cell")
    low, high = shortest, longest
    for _ in range(steps):
        middle = (low + high) / 2
        low, high = (low, middle) if clears(middle) else (middle, high)
    return high

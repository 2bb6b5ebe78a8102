import argparse
import json
import math
import multiprocessing
import os
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from whetsync.char import cells, kitpair, measure, sequential, spice
from whetsync.char.combinational import ramp_time
from whetsync.study import runrecord
from whetsync.study.constraints import CHECKS, EDGES, corner_liberty, liberty_cell, read_constraints, signoff_corner
from whetsync.study.bench import StudyError, fail

# STIMULUS
# The edges and load of the constraint search, so that its critical offset holds here. D rises as
# a tanh with the same 20% to 80% time, because a pwl corner is a breakpoint that moves with the
# offset. CLK stays high to the end of a run, 10 ns, as a run near the critical offset at ss was
# still undecided 5 ns after the edge.
CLOCK_SLEW = sequential.CONSTRAINT_CLOCK_SLEW_NS * 1e-9
DATA_SLEW = sequential.CONSTRAINT_DATA_SLEW_NS * 1e-9
LOAD = sequential.CONSTRAINT_LOAD_PF * 1e-12
CLOCK_START = 0.3e-9                # s, start of the capturing clock ramp
RUN_END = 10e-9                     # s, end of every run
PERIOD = 10e-9                      # s, 100 MHz
DUTY = 0.5
DATA_RATE = 10e6                    # data transitions a second

DECIDED = 0.05                      # share of VDD from a rail at which a run stops as decided
MISS_GATE = 0.3e-9                  # s after the later of the clock and data edges, before a miss may stop a run
LOOP_START = (0.2, 0.8)             # shares of VDD that bracket a loop's balance point
LOOP_RAIL = measure.SETTLED         # a loop's run is timed to 10% of VDD from its rail
SECONDS_A_YEAR = 365.25 * 86400

# RESET DURING METASTABILITY
# RESET_B has the clock's slew and falls long before a run at the critical offset resolves. Low is
# within 10% of VDD of ground, as in the logic check, so the margin is a little pessimistic against
# the Liberty's clear delay, which is taken at 50%.
RESET_AFTER = 0.5e-9                # s from the clock's 50% point to RESET_B's
RESET_LOW = 4e-9                    # s that RESET_B is held low
RESET_TAIL = 0.5e-9                 # s of run after the release
CLEAR_MARGIN = 0.1                  # share of the Liberty clear delay allowed on top of it


# TOLERANCES
# The tight runs take a trtol so large that the step is never cut for truncation error, because
# with ngspice's own step control the time points moved with the offset and runs from about
# 1e-17 s past the critical offset down resolved to either side in no order. The rerun tightens
# reltol, vntol and chgtol only, because a shorter step moves the critical offset by itself
# (0.31 fs from 1 ps to 0.1 ps at tt). At reltol 1e-8 ngspice needs itl1 1000 to find an
# operating point. abstol stays at ngspice's 1 pA.
@dataclass(frozen=True)
class Tolerance:
    name: str
    reltol: float
    vntol: float                    # V
    chgtol: float                   # C
    step: float                     # s, largest time step
    trtol: float
    itl1: int

    def option(self):
        return (f"option reltol={self.reltol!r} vntol={self.vntol!r} chgtol={self.chgtol!r} trtol={self.trtol!r} "
                f"itl1={self.itl1}")

    def tighter(self, factor=10):
        return replace(self, name=f"{self.name}/{factor:g}", reltol=self.reltol / factor, vntol=self.vntol / factor,
                       chgtol=self.chgtol / factor)


ORDINARY = Tolerance("ordinary", 1e-3, 1e-6, 1e-14, 3e-12, 7, 100)
TIGHT = Tolerance("tight", 1e-7, 1e-11, 1e-19, 1e-12, 1e6, 1000)
RERUN = TIGHT.tighter(10)


# SEARCH AND FIT
@dataclass(frozen=True)
class Plan:
    unit: str                       # of the swept quantity: "s" of data-to-clock offset, "V" of a loop's start
    top: float                      # largest offset of the fit
    decades: int                    # decades of offsets below it
    switch: float                   # bracket width at which the bisection turns tight

    def offsets(self):
        return [self.top * 10 ** (-index / 3) for index in range(3 * self.decades + 1)]

    def floor(self):
        return min(self.offsets()) / 10


CAPTURE_PLAN = Plan("s", 10e-12, 7, 100e-15)
LOOP_PLAN = Plan("V", 1e-3, 4, 10e-6)
PER_DECADE = 3
FIT_DECADES = 2
BEND = 0.05                         # largest difference of the local slopes of the fit's two decades
RERUN_MOVE = 0.01                   # largest share that a point's time may move in its tighter rerun
RERUN_RUNS = 9                      # reruns from the smallest offset up before the fit fails
WIDEN_RUNS = 6                      # widenings of a bracket whose ends resolve alike
BISECTION_RUNS = 60


@dataclass(frozen=True)
class Outcome:
    """One run: side +1 where it resolves to the side of the fit (captured, or the loop's first
    net high), -1 otherwise; time is clock-to-q1 of a captured run or a loop's time to 10% from
    its rail, None for a run that misses."""
    side: int
    time: float | None = None
    start: float | None = None      # a loop's starting difference of its two nets, V


def bracket_ends(run, low, high, tolerance, counter, widenings=WIDEN_RUNS):
    """Run both ends of a bracket, and widen it by its own width on the side that resolves like
    the other end, until the low end resolves to -1 and the high end to +1."""
    sides = {}
    for attempt in range(widenings + 1):
        for value in (low, high):
            if value not in sides:
                sides[value] = counter(run(value, tolerance)).side
        if sides[low] < 0 < sides[high]:
            return low, high
        if sides[low] > 0 > sides[high]:
            raise StudyError(f"at {tolerance.name} tolerances the bracket {low:.6g} to {high:.6g} resolves the wrong way round")
        if widenings == 0:
            raise StudyError(f"at {tolerance.name} tolerances both ends of the bracket {low:.6g} to {high:.6g} "
                             f"{'capture' if sides[low] > 0 else 'miss'}, where they must resolve to opposite rails")
        width = high - low
        if sides[low] > 0:
            low -= width
        else:
            high += width
    raise StudyError(f"at {tolerance.name} tolerances the bracket ends never resolve to opposite rails "
                     f"after {WIDEN_RUNS} widenings (last {low:.6g} to {high:.6g})")


def bisect(run, low, high, tolerance, width, counter):
    while high - low > width:
        middle = (low + high) / 2
        if counter(run(middle, tolerance)).side > 0:
            high = middle
        else:
            low = middle
    return low, high


def critical(run, low, high, plan, widen=True):
    """Critical value by bisection, at ordinary tolerances down to plan.switch, then with both ends
    run again at tight tolerances and bisected below plan.floor(). Returns the bracket and runs.
    Without widen, the starting bracket is not widened: its ends must resolve to opposite rails."""
    runs = 0

    def counter(outcome):
        nonlocal runs
        runs += 1
        if runs > BISECTION_RUNS:
            raise StudyError(f"the bisection takes more than {BISECTION_RUNS} runs")
        return outcome

    low, high = min(low, high), max(low, high)
    low, high = bracket_ends(run, low, high, ORDINARY, counter, WIDEN_RUNS if widen else 0)
    low, high = bisect(run, low, high, ORDINARY, plan.switch, counter)
    low, high = bracket_ends(run, low, high, TIGHT, counter)
    low, high = bisect(run, low, high, TIGHT, plan.floor(), counter)
    return low, high, runs


@dataclass(frozen=True)
class Point:
    offset: float
    time: float
    start: float | None = None      # a loop's starting difference of its two nets, V


def slope(points):
    """Least-squares slope and intercept of time against the natural log of the offset."""
    if len(points) < 2:
        raise measure.MeasureError(f"a slope needs two or more points, not {len(points)}")
    x = np.log([point.offset for point in points])
    y = np.array([point.time for point in points])
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise measure.MeasureError("a fit point is not a number")
    if np.ptp(x) == 0:
        raise measure.MeasureError("the fit's points share one offset")
    gradient, intercept = np.polyfit(x, y, 1)
    return float(gradient), float(intercept)


def decades(points):
    """Points of each decade, from the smallest offset up; each decade holds its two ends and the
    points between them, so neighbouring decades share a point."""
    ordered = sorted(points, key=lambda point: point.offset)
    groups = []
    for start in range(0, len(ordered) - PER_DECADE, PER_DECADE):
        group = ordered[start:start + PER_DECADE + 1]
        ratio = group[-1].offset / group[0].offset
        if not math.isclose(ratio, 10, rel_tol=1e-6):
            raise measure.MeasureError(f"the points from {group[0].offset:.4g} to {group[-1].offset:.4g} do not span one decade")
        groups.append(group)
    return groups


def fit(points, bend=BEND):
    """tau, the intercept and each decade's local tau (smallest offset first) from the deepest two
    decades. Fails where their local slopes differ by more than bend of the deeper one's."""
    groups = decades(points)
    if len(groups) < FIT_DECADES:
        raise measure.MeasureError(f"{len(groups)} whole decades of points, {FIT_DECADES} are needed for the fit")
    local = [-slope(group)[0] for group in groups]
    for value in local:
        if value <= 0:
            raise measure.MeasureError(f"a decade's time falls as the offset shrinks (local slope {value:.4g})")
    deeper, upper = local[0], local[1]
    if abs(deeper - upper) > bend * deeper:
        raise measure.MeasureError(
            f"the local slopes of the deepest two decades differ by {abs(deeper - upper) / deeper:.1%} "
            f"({deeper * 1e12:.2f} and {upper * 1e12:.2f} ps), more than {bend:.0%}: the curve has not settled")
    chosen = sorted({id(point): point for group in groups[:FIT_DECADES] for point in group}.values(), key=lambda point: point.offset)
    gradient, intercept = slope(chosen)
    return {"tau": -gradient, "intercept": intercept, "local": local, "fitted": chosen}


def stable_points(points, rerun):
    """Points that enter the fit: from the smallest offset up, each is run again ten times tighter
    until one moves less than RERUN_MOVE; those below it are left out. rerun(offset) gives the
    tighter time, or None where the rerun resolves to the other side."""
    ordered = sorted(points, key=lambda point: point.offset)
    moved = []
    for index, point in enumerate(ordered[:RERUN_RUNS]):
        again = rerun(point.offset)
        if again is not None and not math.isfinite(again):
            raise measure.MeasureError(f"the tighter rerun at {point.offset:.4g} gives a time that is not a number")
        change = math.inf if again is None else abs(again - point.time) / point.time
        moved.append((point.offset, point.time, again, change))
        if change < RERUN_MOVE:
            return ordered[index:], moved
    raise measure.MeasureError(f"the {len(moved)} smallest offsets all move by {RERUN_MOVE:.0%} or more when run "
                               f"ten times tighter: {', '.join(f'{change:.2%}' for *_, change in moved)}")


def measure_curve(run, low, high, plan, bend=BEND, widen=True):
    """Critical value, the points of the fit, the tighter reruns and the fit of one curve. The
    points run from the largest offset down; where one resolves to the other side, it and the
    points below it lie under the solver's floor and are left out."""
    low, high, runs = critical(run, low, high, plan, widen)
    centre = (low + high) / 2
    points, lost = [], []
    for offset in sorted(plan.offsets(), reverse=True):
        if lost:
            lost.append(offset)
            continue
        outcome = run(centre + offset, TIGHT)
        runs += 1
        if outcome.side < 0:
            lost.append(offset)
            continue
        if outcome.time is None:
            raise measure.MeasureError(f"the run {offset:.4g} {plan.unit} past the critical value resolves with no time")
        points.append(Point(offset, outcome.time, outcome.start))
    reruns = 0

    def rerun(offset):
        nonlocal reruns
        reruns += 1
        outcome = run(centre + offset, RERUN)
        return outcome.time if outcome.side > 0 else None

    kept, moved = stable_points(points, rerun)
    figures = fit(kept, bend)
    return {"critical": centre, "bracket": [low, high], "points": points, "lost": lost, "moved": moved,
            "runs": runs + reruns, **figures}


# MTBF
def mtbf_exponent(period, duty, setup, tau_master, tau_slave):
    """Exponent of the MTBF: the high phase resolves in the master loop, and the low phase, less
    the setup of the next stage, in the slave loop."""
    high = period * duty
    low = period - high - setup
    if min(tau_master, tau_slave) <= 0:
        raise measure.MeasureError("a tau is not positive")
    if low < 0:
        raise measure.MeasureError(f"the setup of the next stage ({setup * 1e12:.1f} ps) is longer than the low phase")
    return high / tau_master + low / tau_slave


def mtbf_log10_years(period, data_rate, t0, exponent):
    """log10 of MTBF = Tc e^E / (N T0), in years; the lecture's formula with E for both phases."""
    if t0 <= 0 or data_rate <= 0 or period <= 0:
        raise measure.MeasureError("the MTBF needs a positive period, data rate and T0")
    return (math.log(period / (data_rate * t0)) + exponent) / math.log(10) - math.log10(SECONDS_A_YEAR)


def aperture_t0(tau, intercept):
    """T0 from the fit time = intercept - tau ln(offset / 1 s): a run fails to resolve by time t
    when its offset lies within exp((intercept - t) / tau) of the critical one, on either side, so
    the window is T0 e^(-t / tau) with T0 = 2 exp(intercept / tau)."""
    return 2 * math.exp(intercept / tau)


def years_text(log10_years):
    exponent = math.floor(log10_years)
    return f"{10 ** (log10_years - exponent):.3f}e{exponent:+d}"


# SUBJECTS
@dataclass(frozen=True)
class Subject:
    name: str                       # the bench's short name: sync2_1, dfxtp_1
    cell: str
    copies: int                     # 1 for a synchroniser, 2 for the kit pair chained D to Q
    master: tuple                   # nets of the first stage's master loop, the timed one first
    slave: tuple                    # nets of its slave loop, the timed one first
    rest: dict                      # level (0 or 1) of every loop net with D, q1 and Q low
    clear: str | None = None        # active-low clear pin, held at VPWR outside the reset case

    def held(self):
        """Node of every port that the benches hold at a supply."""
        return {self.clear: "VPWR"} if self.clear else {}

    def stage(self):
        return "xcell" if self.copies == 1 else "x1"

    def probe(self):
        return f"{self.stage()}.q1" if self.copies == 1 else "q1"

    def net(self, net, copy=1):
        return f"{self.stage() if copy == 1 else f'x{copy}'}.{net}"


# The nets are those of the cell's CDL, and of the kit's own netlist of dfxtp_1 and dfrtp_1 (its
# # dropped, as the extraction writes them). In dfxtp_1, a_466_413 and a_634_159 are M0 and M1 of
# the master loop, a_891_413 and a_1059_315 S0 and S1 of the slave loop. In dfrtp_1, a_543_47 and
# a_761_289 are M0 and M1, closed through the clocked NAND with RESET_B, and a_1108_47 and
# a_1283_21 are s0 and net82 of the slave loop.
SYNC2_REST = {"m1": 0, "m1_b": 1, "s1": 1, "q1": 0, "m2": 0, "m2_b": 1, "s2": 1, "s2_b": 0}
SUBJECTS = {
    "whs_sync2_1": Subject("sync2_1", "whs_sync2_1", 1, ("m1", "m1_b"), ("s1", "q1"), SYNC2_REST),
    "whs_sync2r_1": Subject("sync2r_1", "whs_sync2r_1", 1, ("m1", "m1_b"), ("s1", "q1"), SYNC2_REST, clear="RESET_B"),
    "sky130_fd_sc_hd__dfxtp_1": Subject("dfxtp_1", "sky130_fd_sc_hd__dfxtp_1", 2, ("a_466_413", "a_634_159"), ("a_891_413", "a_1059_315"),
                                        {"a_466_413": 1, "a_634_159": 0, "a_891_413": 0, "a_1059_315": 1}),
    "sky130_fd_sc_hd__dfrtp_1": Subject("dfrtp_1", "sky130_fd_sc_hd__dfrtp_1", 2, ("a_543_47", "a_761_289"), ("a_1108_47", "a_1283_21"),
                                        {"a_543_47": 1, "a_761_289": 0, "a_1108_47": 0, "a_1283_21": 1}, clear="RESET_B"),
}
REFERENCE = {"whs_sync2_1": "sky130_fd_sc_hd__dfxtp_1", "whs_sync2r_1": "sky130_fd_sc_hd__dfrtp_1"}
TITLES = {"capture": "whetsync meta capture", "master": "whetsync meta master loop", "slave": "whetsync meta slave loop",
          "reset": "whetsync meta reset"}


def rest_nets(subject, leave=()):
    """Every loop net of every stage at its level with D, q1 and Q low, but those in leave."""
    found = {}
    for copy in range(1, subject.copies + 1):
        for net, level in subject.rest.items():
            if not (copy == 1 and net in leave):
                found[subject.net(net, copy)] = level
    return found


def reset_points():
    """Times of RESET_B's fall, release and the end of the reset case's run."""
    fall = CLOCK_START + RESET_AFTER
    release = fall + RESET_LOW
    return fall, release, release + ramp_time(CLOCK_SLEW) + RESET_TAIL


def circuit(subject, netlist, head, kind, vdd):
    """One of the session's circuits: the capture, the capture with RESET_B pulsed low, or a loop
    with CLK held and one net set by .ic."""
    ports = cells.ports(netlist, subject.cell)
    if subject.clear and subject.clear not in ports:
        raise StudyError(f"{netlist}: {subject.cell} has no port {subject.clear}")
    clock_ramp = ramp_time(CLOCK_SLEW)
    if kind in ("capture", "reset"):
        middle = CLOCK_START + clock_ramp / 2
        clock = f"pwl(0 0 {CLOCK_START!r} 0 {CLOCK_START + clock_ramp!r} {{vdd}})"
        data = f"v={{vdd}}/2*(1+tanh((time-({middle!r}-offset))/{DATA_SLEW / (2 * math.atanh(0.6))!r}))"
        parameter, held, fixed = "offset=0", {}, rest_nets(subject)
    else:
        loop = subject.master if kind == "master" else subject.slave
        clock = "{vdd}" if kind == "master" else "0"
        data = "v=0"
        parameter, held, fixed = "start=0", {subject.net(loop[0]): "{start}"}, rest_nets(subject, leave=loop)
    lines = [f"* {TITLES[kind]}, {subject.cell}", head.rstrip("\n"), f".param {parameter}", "vsupply VPWR 0 {vdd}",
             f"vclock CLK 0 {clock}", f"bdata D 0 {data}"]
    tied = {} if kind == "reset" else subject.held()
    if kind == "reset":
        if not subject.clear or subject.copies != 1:
            raise StudyError(f"{subject.cell}: the reset case needs one cell with a clear pin")
        fall, release, _ = reset_points()
        lines.append(f"vclear {subject.clear} 0 pwl(0 {{vdd}} {fall!r} {{vdd}} {fall + clock_ramp!r} 0 {release!r} 0 "
                     f"{release + clock_ramp!r} {{vdd}})")
    for copy in range(1, subject.copies + 1):
        nodes = {"D": "D" if copy == 1 else f"q{copy - 1}", "Q": "Q" if copy == subject.copies else f"q{copy}", **tied}
        name = "xcell" if subject.copies == 1 else f"x{copy}"
        lines.append(f"{name} {' '.join(nodes.get(port, cells.SUPPLY_NODES.get(port, port)) for port in ports)} {subject.cell}")
    lines.append(f"cload Q 0 {LOAD!r}")
    if held:
        lines.append(".ic " + " ".join(f"v({net})={value}" for net, value in held.items()))
    lines.append(".nodeset " + " ".join(f"v({net})={level * vdd!r}" for net, level in fixed.items()))
    return "\n".join(lines) + "\n.end\n"


class Simulator:
    """The subject's circuits in one ngspice session, the reset case's only where asked for."""

    def __init__(self, subject, corner, netlist, head, folder, session=spice.Session, reset=False):
        self.subject, self.corner, self.folder = subject, corner, Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        more = ("master", "slave", "reset") if reset else ("master", "slave")
        decks = {kind: circuit(subject, netlist, head, kind, corner.vdd) for kind in ("capture", *more)}
        for kind in more:
            (self.folder / f"{kind}.sp").write_text(decks[kind])
        self.session = session(decks["capture"], self.folder)
        for kind in more:
            self.session.batch(f"source {kind}.sp")
        self.runs = 0

    def close(self):
        return self.session.close()

    def select(self, kind):
        text, _ = self.session.batch("setcirc")
        for line in text.splitlines():
            words = line.replace("Current", "").split()
            if len(words) >= 2 and words[0].isdigit() and TITLES[kind] in line:
                self.session.batch(f"setcirc {words[0]}")
                return
        raise spice.SpiceError(f"{self.folder}: no circuit '{TITLES[kind]}' in the session")

    def transient(self, kind, parameter, value, tolerance, stops, vectors, end=RUN_END):
        self.select(kind)
        self.runs += 1
        name = f"{kind}.raw"
        step, stop = sequential.whole_steps(end, tolerance.step)
        commands = [f"alterparam {parameter}={float(value)!r}", "reset", tolerance.option(),
                    *(f"stop {condition}" for condition in stops),
                    f"tran {step}f {stop}f 0 {step}f", f"write {name} {' '.join(vectors)}", "delete all", "destroy all"]
        return self.session.transients("\n".join(commands), {name: stop * 1e-15})[name]

    def capture(self, offset, tolerance):
        subject, vdd = self.subject, self.corner.vdd
        probe, master = subject.probe(), subject.net(subject.master[0])
        old = subject.rest[subject.master[0]]
        middle = CLOCK_START + ramp_time(CLOCK_SLEW) / 2
        gate = max(middle, middle - offset) + MISS_GATE
        back = f"v({master}) < {DECIDED * vdd!r}" if old == 0 else f"v({master}) > {(1 - DECIDED) * vdd!r}"
        wave = self.transient("capture", "offset", offset, tolerance,
                              [f"when v({probe}) > {(1 - DECIDED) * vdd!r}", f"when time > {gate!r} when {back}"],
                              ["v(clk)", f"v({probe})", f"v({master})"])
        return classify_capture(wave, probe, master, old, vdd, gate)

    def loop(self, kind, start, tolerance):
        subject, vdd = self.subject, self.corner.vdd
        nets = [subject.net(net) for net in (subject.master if kind == "master" else subject.slave)]
        wave = self.transient(kind, "start", start, tolerance,
                              [f"when v({nets[0]}) > {(1 - LOOP_RAIL) * vdd!r}", f"when v({nets[0]}) < {LOOP_RAIL * vdd!r}"],
                              [f"v({net})" for net in nets])
        return classify_loop(wave, nets, vdd)

    def reset(self, offset, limit):
        """The reset case at the critical offset, judged against limit."""
        subject, vdd = self.subject, self.corner.vdd
        probe, master = subject.probe(), subject.net(subject.master[0])
        wave = self.transient("reset", "offset", offset, TIGHT, [],
                              [f"v({subject.clear})", f"v({probe})", "v(q)", f"v({master})"], end=reset_points()[2])
        return judge_reset(wave, subject.clear, (probe, "q"), master, vdd, limit)


def vector(wave, name):
    key = name.lower()
    if key not in wave:
        raise spice.SpiceError(f"the run wrote no vector {name}")
    return wave[key]


def classify_capture(wave, probe, master, old, vdd, gate):
    """A captured run with its clock-to-q1, or a miss. A run that has neither q1 at its new rail nor
    the master back at its old one by its end is undecided, and fails."""
    t = vector(wave, "time")
    clock, node, loop = vector(wave, "v(clk)"), vector(wave, f"v({probe})"), vector(wave, f"v({master})")
    measure.waveform(t, node)
    rising = [at for at, sense in measure.crossings(t, clock, measure.DELAY_LEVEL * vdd) if sense > 0]
    if len(rising) != 1:
        raise measure.MeasureError(f"the clock rises through 50% {len(rising)} times in the run, where one edge is needed")
    measure.check_settled(node[0], vdd, -1, "q1 at the start of the run")
    if node[-1] >= (1 - measure.SETTLED) * vdd:
        end = measure.last_crossing(t, node, measure.DELAY_LEVEL * vdd, 1)
        if end is None or end <= rising[0]:
            raise measure.MeasureError("q1 rises through 50% before the clock edge")
        return Outcome(1, float(end - rising[0]))
    rail = old * vdd
    if t[-1] >= gate and abs(loop[-1] - rail) <= measure.SETTLED * vdd:
        return Outcome(-1)
    raise measure.MeasureError(f"the run ends at {t[-1] * 1e9:.3f} ns undecided: q1 at {node[-1]:.4g} V and the master at {loop[-1]:.4g} V")


def classify_loop(wave, nets, vdd):
    """The rail that a loop's timed net reaches and its time to 10% of VDD from it."""
    t = vector(wave, "time")
    first, second = vector(wave, f"v({nets[0]})"), vector(wave, f"v({nets[1]})")
    measure.waveform(t, first)
    start = float(first[0] - second[0])
    for side, level in ((1, (1 - LOOP_RAIL) * vdd), (-1, LOOP_RAIL * vdd)):
        if side * (first[-1] - level) >= 0:
            if side * (first[0] - level) >= 0:
                raise measure.MeasureError(f"the loop starts at {first[0]:.4g} V, already past {level:.4g} V")
            found = [at for at, sense in measure.crossings(t, first, level) if sense == side]
            return Outcome(side, float(found[0]), start)
    raise measure.MeasureError(f"the loop ends at {t[-1] * 1e9:.3f} ns undecided, its net at {first[-1]:.4g} V")


def judge_reset(wave, clear, nets, master, vdd, limit):
    """Time from the clear pin's fall to each net's last entry into the low band before the
    release, and the margin of the latest against limit. A net that is not low at the release is
    taken to clear at the release, which lies past any limit."""
    t = vector(wave, "time")
    pin = vector(wave, f"v({clear})")
    edges = measure.crossings(t, pin, measure.DELAY_LEVEL * vdd)
    if [sense for _, sense in edges] != [-1, 1]:
        raise measure.MeasureError(f"{clear} crosses 50% {len(edges)} times in the run, where one fall and one release are needed")
    (fall, _), (release, _) = edges
    if limit >= release - fall:
        raise measure.MeasureError(f"{clear} is held low {(release - fall) * 1e12:.1f} ps, not longer than the limit of {limit * 1e12:.1f} ps")
    stage = vector(wave, f"v({master})")
    level = float(np.interp(fall, t, stage))
    if not measure.SETTLED * vdd < level < (1 - measure.SETTLED) * vdd:
        raise measure.MeasureError(f"the first stage has resolved when {clear} falls: {master} is at {level:.4g} V")

    low = measure.SETTLED * vdd
    cleared, high = {}, []
    for net in nets:
        times, values = measure.window(t, vector(wave, f"v({net})"), fall, release)
        above = np.nonzero(values > low)[0]
        if values[-1] > low:
            cleared[net] = release - fall
            high.append(net)
        elif not above.size:
            cleared[net] = 0.0
        else:
            index = above[-1]
            share = (values[index] - low) / (values[index] - values[index + 1])
            cleared[net] = float(times[index] + share * (times[index + 1] - times[index]) - fall)
    return {"fall_s": fall, "release_s": release, "master_v": level, "master_release_v": float(np.interp(release, t, stage)),
            "cleared_s": cleared, "limit_s": limit, "margin_s": limit - max(cleared.values()), "high_at_release": high}


# BRACKETS FROM THE CHARACTERISER
def char_bracket(path):
    """The greatest offset that misses below the least that captures, among the setup-side points of
    D rising in a characterisation record, or a 100 ps bracket below the least capture."""
    path = Path(path)
    if not path.is_file():
        return None
    try:
        constraints = json.loads(path.read_text())["constraints"]
        points = constraints["searches"]["setup_rise"]["points"] + constraints["sweep"]["rise"]["setup"]["points"]
        captured = [float(offset) for offset, delay in points if delay is not None]
        missed = [float(offset) for offset, delay in points if delay is None]
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise StudyError(f"{path}: no setup points of D rising ({type(error).__name__}: {error})") from None
    if not captured:
        raise StudyError(f"{path}: no setup point of D rising captures")
    least = min(captured)
    below = [offset for offset in missed if offset < least]
    return (max(below) if below else least - 100e-12), least


def starting_bracket(char, corner, cell):
    """The characteriser's bracket at this corner, or else its tt bracket widened to 100 ps."""
    found = char_bracket(Path(char) / corner / f"{cell}.json")
    if found:
        return found, f"the characteriser's points at {corner}"
    found = char_bracket(Path(char) / "tt" / f"{cell}.json")
    if found is None:
        raise StudyError(f"{char}: no characterisation record of {cell} at {corner} or tt")
    centre = sum(found) / 2
    return (centre - 50e-12, centre + 50e-12), "100 ps about the characteriser's points at tt"


# BRACKETS FROM THE KIT'S LIBERTY
KIT_PAD = 5e-12                     # s added to each end of a kit cell's window of D


def kit_constraints(path, cell):
    """Setup and hold of D against CLK in a kit cell's Liberty, interpolated at the constraint
    search's slews, in s, by side and data edge."""
    try:
        group = parse_liberty(kitpair.cell_text(path, cell)).get_groups("cell")[0]
    except kitpair.KitPairError as error:
        raise StudyError(str(error)) from None
    except Exception as error:
        raise StudyError(f"{path}: {cell} can't be read ({type(error).__name__}: {error})") from None
    found = {}
    for pin in group.get_groups("pin"):
        if str(pin.args[0]).strip('"') != "D":
            continue
        for timing in pin.get_groups("timing"):
            kind = str(timing["timing_type"]).strip('"')
            if kind not in CHECKS or str(timing["related_pin"]).strip('"') != "CLK":
                continue
            for name, edge in EDGES.items():
                tables = timing.get_groups(name)
                key = (CHECKS[kind], edge)
                if not tables:
                    continue
                if len(tables) > 1 or key in found:
                    raise StudyError(f"{path}: {cell} D holds two {kind} {name}")
                try:
                    table = tables[0]
                    found[key] = 1e-9 * kitpair.interpolate(table.get_array("index_1")[0], table.get_array("index_2")[0],
                                                            table.get_array("values"), sequential.CONSTRAINT_CLOCK_SLEW_NS,
                                                            sequential.CONSTRAINT_DATA_SLEW_NS)
                except (kitpair.KitPairError, TypeError, ValueError, IndexError, AttributeError) as error:
                    raise StudyError(f"{path}: {cell} {kind} {name}: {error}") from None
    missing = [f"{side} of D {measure.sense_name(edge)}" for side in CHECKS.values() for edge in EDGES.values() if (side, edge) not in found]
    if missing:
        raise StudyError(f"{path}: {cell} has no {', '.join(missing)}")
    return found


def kit_bracket(limits):
    """Offsets of D rising from minus its hold to its setup, each end padded by KIT_PAD."""
    return -limits["hold", 1] - KIT_PAD, limits["setup", 1] + KIT_PAD


def clear_delay(path, cell, pin, output, slew, load):
    """The delay of output from the clear pin's fall in a Liberty file, at slew (ns) and load (pF),
    in s. The table is indexed by slew and then load, as our tables are."""
    arcs = [timing for group in liberty_cell(path, cell).get_groups("pin") if str(group.args[0]).strip('"') == output
            for timing in group.get_groups("timing")
            if str(timing["timing_type"]).strip('"') == "clear" and str(timing["related_pin"]).strip('"') == pin]
    if len(arcs) != 1:
        raise StudyError(f"{path}: {cell} has {len(arcs)} clear arcs from {pin} to {output}, where one is needed")
    tables = arcs[0].get_groups("cell_fall")
    if len(tables) != 1:
        raise StudyError(f"{path}: the clear arc of {cell} holds {len(tables)} cell_fall tables")
    try:
        values = tables[0].get_array("values")
        if values.size == 1:
            delay = float(values.flat[0])
        else:
            delay = kitpair.interpolate(tables[0].get_array("index_1")[0], tables[0].get_array("index_2")[0], values, slew, load)
    except (kitpair.KitPairError, TypeError, ValueError, IndexError, AttributeError) as error:
        raise StudyError(f"{path}: the clear arc of {cell}: {error}") from None
    if not math.isfinite(delay) or delay <= 0:
        raise StudyError(f"{path}: the clear delay of {cell} is {delay}")
    return delay * 1e-9


# ONE SUBJECT AT ONE CORNER
def study(simulator, bracket, widen=True, limit=None):
    """The three curves from bracket and, where limit is given, the reset case judged against it."""
    started = time.monotonic()
    found = {"capture": measure_curve(simulator.capture, *bracket, CAPTURE_PLAN, widen=widen)}
    for kind in ("master", "slave"):
        low, high = (share * simulator.corner.vdd for share in LOOP_START)
        found[kind] = measure_curve(lambda value, tolerance, kind=kind: simulator.loop(kind, value, tolerance), low, high, LOOP_PLAN)
    if limit is not None:
        found["reset"] = simulator.reset(found["capture"]["critical"], limit)
    found["runs"] = simulator.runs
    found["minutes"] = (time.monotonic() - started) / 60
    return found


def summary(found, setup):
    """Figures of one subject: tau from the slope and of both loops, the slower of the slope's tau
    and the slave loop's, T0 and MTBF."""
    tau, tau_pair, tau_slave = found["capture"]["tau"], found["master"]["tau"], found["slave"]["tau"]
    t0 = aperture_t0(tau, found["capture"]["intercept"])
    exponent = mtbf_exponent(PERIOD, DUTY, setup, tau, tau_slave)
    return {"tau_s": tau, "tau_pair_s": tau_pair, "tau_slave_s": tau_slave, "slower_tau_s": max(tau, tau_slave),
            "t0_s": t0, "setup_s": setup, "mtbf_exponent": exponent,
            "mtbf_log10_years": mtbf_log10_years(PERIOD, DATA_RATE, t0, exponent),
            "critical_s": found["capture"]["critical"], "runs": found["runs"], "minutes": found["minutes"]}


def every_decade(curve):
    """Local tau of every whole decade of the points that resolved, smallest offsets first."""
    return [(group[0].offset, group[-1].offset, -slope(group)[0]) for group in decades(curve["points"])]


def describe(found, subject, corner):
    """Lines that show each curve: its critical value, each decade's local tau, the points under
    the floor, the tighter reruns and the fit."""
    lines = []
    for kind, unit, name in (("capture", "s", "clock-to-q1 against the data offset"),
                             ("master", "V", "isolated master loop, CLK high"),
                             ("slave", "V", "isolated slave loop, CLK low")):
        curve = found[kind]
        lines.append(f"{subject.name} at {corner}, {name}: critical value {curve['critical']:.10g} {unit}, {curve['runs']} runs")
        for low, high, local in every_decade(curve):
            lines.append(f"  decade {high:.3g} to {low:.3g} {unit}: local tau {local * 1e12:.2f} ps")
        if curve["lost"]:
            lines.append(f"  resolved to the other side at tight tolerances, left out: {', '.join(f'{value:.3g}' for value in curve['lost'])} {unit}")
        for offset, first, again, change in curve["moved"]:
            shown = "the other side" if again is None else f"{again * 1e12:.2f} ps ({change:.2%})"
            lines.append(f"  rerun ten times tighter at {offset:.3g} {unit}: {first * 1e12:.2f} ps, then {shown}")
        fitted = curve["fitted"]
        if kind != "capture" and fitted[0].start is not None:
            first, second = subject.master if kind == "master" else subject.slave
            lines.append(f"  v({first}) - v({second}) at the start {fitted[0].offset:.3g} V past the balance: {fitted[0].start * 1e3:.4f} mV")
        lines.append(f"  fit from {fitted[0].offset:.3g} to {fitted[-1].offset:.3g} {unit}, {len(fitted)} points: "
                     f"tau {curve['tau'] * 1e12:.2f} ps")
    return lines


def record(subject, corner, netlist, figures, found, lines):
    def points(values):
        return [[point.offset, point.time] for point in values]

    return {"subject": subject.name, "cell": subject.cell, "netlist": str(netlist),
            "corner": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
            "figures": figures, "lines": lines,
            "curves": {kind: {"critical": found[kind]["critical"], "bracket": found[kind]["bracket"], "points": points(found[kind]["points"]),
                              "lost": found[kind]["lost"], "reruns": found[kind]["moved"], "fitted": points(found[kind]["fitted"]),
                              "decades": every_decade(found[kind]), "runs": found[kind]["runs"]}
                       for kind in ("capture", "master", "slave")}}


FIGURES = ("tau_s", "tau_pair_s", "tau_slave_s", "slower_tau_s", "t0_s", "mtbf_exponent", "mtbf_log10_years", "runs", "minutes")


def read_reference(path, corner, keys=FIGURES, curve=True):
    """A kit reference's figures, made at this corner's process, VDD and temperature, and the whole
    record, which must hold the points of its clock-to-q1 curve where curve is set."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no kit reference; make writes it")
    try:
        data = json.loads(path.read_text())
        made = (data["corner"], data["process"], float(data["vdd"]), float(data["temp"]))
        figures = {key: float(data["figures"][key]) for key in keys}
        if curve:
            for offset, delay in data["curves"]["capture"]["points"]:
                float(offset), float(delay)
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise StudyError(f"{path}: not a kit reference ({type(error).__name__}: {error})") from None
    wanted = (corner.name, corner.process, float(corner.vdd), float(corner.temp))
    if made[:2] != wanted[:2] or not math.isclose(made[2], wanted[2], abs_tol=1e-9) or not math.isclose(made[3], wanted[3], abs_tol=1e-9):
        raise StudyError(f"{path}: made at {made[0]} ({made[1]}, {made[2]:g} V, {made[3]:g} C), "
                         f"not at {wanted[0]} ({wanted[1]}, {wanted[2]:g} V, {wanted[3]:g} C)")
    for key, value in figures.items():
        if not math.isfinite(value) or (key.endswith("_s") and value <= 0):
            raise StudyError(f"{path}: {key} is {value}")
    return figures, data


def figures_of(cell, reference):
    """The bench's printed figures, in ps and %."""
    return {
        "tau_ps": cell["slower_tau_s"] * 1e12,
        "ref_tau_ps": reference["slower_tau_s"] * 1e12,
        "tau_vs_ref_pct": 100 * cell["slower_tau_s"] / reference["slower_tau_s"],
        "tau_slope_ps": cell["tau_s"] * 1e12,
        "tau_pair_ps": cell["tau_pair_s"] * 1e12,
        "tau_slave_ps": cell["tau_slave_s"] * 1e12,
        "tau_agreement_pct": 100 * abs(cell["tau_s"] - cell["tau_pair_s"]) / cell["tau_pair_s"],
        "t0_ps": cell["t0_s"] * 1e12,
        "mtbf_exponent": cell["mtbf_exponent"],
        "ref_tau_slope_ps": reference["tau_s"] * 1e12,
        "ref_tau_pair_ps": reference["tau_pair_s"] * 1e12,
        "ref_tau_slave_ps": reference["tau_slave_s"] * 1e12,
        "ref_t0_ps": reference["t0_s"] * 1e12,
        "ref_mtbf_exponent": reference["mtbf_exponent"],
    }


def reset_figures(verdict, subject):
    """The reset case's printed figures, in ps."""
    cleared = verdict["cleared_s"]
    return {"reset_q1_ps": cleared[subject.probe()] * 1e12, "reset_q_ps": cleared["q"] * 1e12,
            "reset_limit_ps": verdict["limit_s"] * 1e12, "reset_margin_ps": verdict["margin_s"] * 1e12}


def describe_reset(verdict, subject):
    shown = []
    for net, name in ((subject.probe(), "q1"), ("q", "Q")):
        time = verdict["cleared_s"][net]
        shown.append(f"{name} not low at the release" if net in verdict["high_at_release"] else f"{name} low {time * 1e12:.1f} ps after it")
    return [f"{subject.name}, {subject.clear} falling {RESET_AFTER * 1e12:.0f} ps after CLK at the critical offset, "
            f"{subject.master[0]} then at {verdict['master_v']:.4f} V: {' and '.join(shown)}, against "
            f"{verdict['limit_s'] * 1e12:.1f} ps (the Liberty's clear delay plus {CLEAR_MARGIN:.0%}); "
            f"{subject.master[0]} at {verdict['master_release_v']:.4f} V at the release"]


def measure_subject(subject, corner, netlist, head, folder, bracket, source, widen=True, limit=None):
    """The curves of one subject from bracket, found from source, and the reset case where limit
    is given, with the lines that show them."""
    simulator = Simulator(subject, corner, netlist, head, folder, reset=limit is not None)
    try:
        found = study(simulator, bracket, widen, limit)
    except StudyError as error:
        raise StudyError(f"{error} (bracket from {source})") from None
    finally:
        simulator.close()
    lines = [f"{subject.name} at {corner.name}: bracket {bracket[0] * 1e12:.3f} to {bracket[1] * 1e12:.3f} ps from {source}"]
    lines += describe(found, subject, corner.name)
    if limit is not None:
        lines += describe_reset(found["reset"], subject)
    return found, lines


def reference_job(job):
    """One kit reference at one corner, for the pool: its record's path, or the error's text. The
    bracket is the kit's own window of D, and is not widened."""
    cell, corner, netlist, out, _ = job
    subject = SUBJECTS[cell]
    try:
        liberty = kitpair.kit_liberty(corner)
        limits = kit_constraints(liberty, subject.cell)
        head = f"* metastability of {cell} at {corner.name}\n{spice.header(corner)}.include {netlist}\n"
        found, lines = measure_subject(subject, corner, netlist, head, Path(out) / f"{subject.name}_{corner.name}",
                                       kit_bracket(limits), f"the kit's Liberty, {liberty.name}", widen=False)
        figures = summary(found, max(limits["setup", 1], limits["setup", -1]))
    except (StudyError, cells.CellError, spice.SpiceError, measure.MeasureError, kitpair.KitPairError, OSError) as error:
        return None, f"{subject.name} at {corner.name}: {' '.join(str(error).split())}"
    path = Path(out) / f"{subject.name}_{corner.name}.json"
    path.write_text(json.dumps(record(subject, corner, netlist, figures, found, lines), indent=1) + "\n")
    return path, "\n".join(lines + [f"{subject.name} at {corner.name}: {figures['runs']} runs in {figures['minutes']:.2f} minutes"])


def reference_main(arguments, job=reference_job):
    """Every corner of a kit reference, one worker a corner up to the machine's cores. Each job
    gets the cell, the corner, the netlist, the output folder and the characterisation folder."""
    if arguments.cell not in SUBJECTS or arguments.cell in REFERENCE:
        raise StudyError(f"{arguments.cell}: not a kit reference")
    if not arguments.netlist:
        raise StudyError("a kit reference needs --netlist")
    netlist = Path(arguments.netlist).resolve()
    if not netlist.is_file():
        raise StudyError(f"{netlist}: no extracted netlist")
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    jobs = [(arguments.cell, corner, netlist, out, getattr(arguments, "char", None)) for corner in spice.corners().values()]
    with multiprocessing.Pool(min(len(jobs), os.cpu_count() or 1)) as pool:
        results = pool.map(job, jobs)
    failed = [text for path, text in results if path is None]
    for path, text in results:
        print(text)
    if failed:
        raise StudyError("; ".join(failed))


def bench_main(arguments):
    """The bench of a cell at signoff's corner, beside the kit reference of that corner."""
    subject = SUBJECTS.get(arguments.cell)
    if subject is None or arguments.cell not in REFERENCE:
        raise StudyError(f"{arguments.cell}: not a synchroniser with a kit reference")
    values, corner = signoff_corner()
    reference, reference_data = read_reference(Path(arguments.out) / f"{SUBJECTS[REFERENCE[arguments.cell]].name}_{corner.name}.json", corner)
    liberty = corner_liberty(arguments.liberty, corner)
    limits = read_constraints(liberty, subject.cell, "D", "CLK")
    setup = max(value for (side, _), value in limits.items() if side == "setup")
    limit = None
    if subject.clear:
        limit = (1 + CLEAR_MARGIN) * clear_delay(liberty, subject.cell, subject.clear, "Q", CLOCK_SLEW * 1e9, LOAD * 1e12)
    bracket, source = starting_bracket(arguments.char, corner.name, subject.cell)
    netlist = Path(values["netlist"]).resolve()
    head = (f"* metastability of {subject.cell} at {corner.name}\n.include {Path(values['header']).resolve()}\n"
            f".param vdd={corner.vdd!r}\n.include {netlist}\n")
    folder = Path(values["dir"]).resolve()
    found, lines = measure_subject(subject, corner, netlist, head, folder, bracket, source, limit=limit)
    cell = summary(found, setup)
    figures = figures_of(cell, reference)
    if limit is not None:
        figures.update(reset_figures(found["reset"], subject))
    print("\n".join(lines))
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    print(f"mtbf_years = {years_text(cell['mtbf_log10_years'])}")
    print(f"ref_mtbf_years = {years_text(reference['mtbf_log10_years'])}")
    print(f"runs = {cell['runs']}")
    print(f"minutes = {cell['minutes']:.2f}")

    # The datasheet's figures and curves. The minutes are left out, as they differ from run to run.
    kept = {key: value for key, value in cell.items() if key != "minutes"}
    curves = record(subject, corner, netlist, kept, found, lines)["curves"]
    runrecord.write(folder, f"meta_{subject.name}", corner, netlist, values["header"],
                    {**figures, "setup_ps": setup * 1e12, "mtbf_log10_years": cell["mtbf_log10_years"],
                     "ref_mtbf_log10_years": reference["mtbf_log10_years"]},
                    cell=kept, reference={key: value for key, value in reference.items() if key != "minutes"},
                    capture=curves["capture"], reference_capture=reference_data["curves"]["capture"],
                    conditions={"period_s": PERIOD, "duty": DUTY, "data_rate_hz": DATA_RATE})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m whetsync.study.meta",
                                     description="Metastability of a synchroniser beside its kit reference (bench), or of the kit reference (reference).")
    parser.add_argument("mode", choices=("bench", "reference"))
    parser.add_argument("cell")
    parser.add_argument("--out", default="build/study", help="folder of the kit references")
    parser.add_argument("--netlist", help="extracted netlist of a kit reference; a bench takes $SIGNOFF_NETLIST")
    parser.add_argument("--char", default="build/char", help="characterisation records, for the starting brackets")
    parser.add_argument("--liberty", default="lib", help="folder of the corners' Liberty files, for a bench's next-stage setup and clear delay")
    arguments = parser.parse_args(argv)
    try:
        if arguments.mode == "reference":
            reference_main(arguments)
        else:
            bench_main(arguments)
    except (ValueError, StudyError, cells.CellError, spice.SpiceError, measure.MeasureError, kitpair.KitPairError, OSError) as error:
        return fail("meta", error)
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import math
import multiprocessing
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from whetsync.char import cells, measure, sequential, spice
from whetsync.char.combinational import ramp_time
from whetsync.study import meta, runrecord
from whetsync.char.clockload import pwl
from whetsync.study.clock import printed
from whetsync.study.bench import ENVIRONMENT, StudyError, fail

# CORNERS
# q1 comes closest to the closing of stage 2's input gate where the phases and the first stage
# are fastest, so the bench runs the fast and skewed sections of the kit's model library itself
# and not the corner that signoff hands it.
SUPPLIES = {"ff": 1.95, "fs": 1.80, "sf": 1.80}     # V, the kit's ff Liberty supply at ff, nominal at fs and sf
TEMPS = (-40.0, 125.0)              # C
CLOCK_SLEWS = (50e-12, 400e-12, 1.5e-9)             # s, 20% to 80%
SENSES = (1, -1)                    # D rising from a low start, D falling from a high one

# STIMULUS
# CLK starts high with both stages holding the old level. D moves a whole period before the
# capturing edge's 50% point, while the first stage's master is still closed, so m1 has long
# settled when the edge comes and q1 moves at its least clock-to-q1. The run ends at the foot of
# the falling ramp after the next rising edge, with Q at its new level.
PERIOD = 10e-9                      # s, 100 MHz
DUTY = 0.5
CAPTURE = 11e-9                     # s, foot of the capturing clock ramp
FALL = CAPTURE - (1 - DUTY) * PERIOD
REOPEN = CAPTURE + DUTY * PERIOD    # foot of the falling ramp that opens stage 2 again
NEXT = CAPTURE + PERIOD
END = NEXT + DUTY * PERIOD
DATA_SLEW = sequential.CONSTRAINT_DATA_SLEW_NS * 1e-9
LOAD = sequential.CONSTRAINT_LOAD_PF * 1e-12
HELD = measure.SETTLED              # share of VDD that m2 and Q may move from the old rail
TAIL = 20e-12                       # past the last window, so no window ends on the last time point

# TIME STEP
# Against 1 ps, 2.5 ps moved no run's m2 peak by more than 0.006% of VDD and 10 ps by up to
# 0.07%. A reltol of 1e-4 in place of ngspice's 1e-3 moved none by more than 0.003%.
MAX_STEP = 2.5e-12
RAW = "race.raw"
TITLE = "whetsync internal race"
FAILURES = (StudyError, cells.CellError, spice.SpiceError, measure.MeasureError, OSError)


@dataclass(frozen=True)
class Condition:
    process: str
    temp: float                     # C
    slew: float                     # s, 20% to 80% of CLK
    sense: int                      # +1 for D rising, -1 for D falling

    @property
    def vdd(self):
        return SUPPLIES[self.process]

    @property
    def old(self):
        """The level, 0 or 1, that both stages hold at the start."""
        return 0 if self.sense > 0 else 1

    def corner(self):
        return spice.Corner(f"{self.process}_{self.temp:g}C", self.process, self.vdd, self.temp)

    def folder(self):
        return f"{self.process}_{self.temp:g}C_{self.slew * 1e12:g}ps_{measure.sense_name(self.sense)}"

    def text(self):
        return f"{self.process} at {self.temp:g} C, CLK slew {self.slew * 1e12:g} ps, D {measure.sense_name(self.sense)}"


CONDITIONS = [Condition(process, temp, slew, sense) for process in SUPPLIES for temp in TEMPS
              for slew in CLOCK_SLEWS for sense in SENSES]


def clock_points(slew, vdd):
    ramp = ramp_time(slew)
    return [(0.0, vdd), (FALL, vdd), (FALL + ramp, 0.0), (CAPTURE, 0.0), (CAPTURE + ramp, vdd),
            (REOPEN, vdd), (REOPEN + ramp, 0.0), (NEXT, 0.0), (NEXT + ramp, vdd)]


def data_points(condition):
    old = condition.old * condition.vdd
    middle = CAPTURE + ramp_time(condition.slew) / 2 - PERIOD
    half = ramp_time(DATA_SLEW) / 2
    return [(0.0, old), (middle - half, old), (middle + half, condition.vdd - old)]


def start_levels(subject, condition):
    """Every loop net of the cell at the old level."""
    return {net: level if condition.old == 0 else 1 - level for net, level in meta.rest_nets(subject).items()}


# DECK
def instance(netlist, subject):
    """The cell, with a clear pin held high."""
    nodes = {**cells.SUPPLY_NODES, **subject.held()}
    return f"xcell {' '.join(nodes.get(port, port) for port in cells.ports(netlist, subject.cell))} {subject.cell}"


def deck(subject, condition, netlist, header):
    """One run in its own deck, from both stages at the old level to Q at the new one."""
    vdd = condition.vdd
    step, stop = sequential.whole_steps(END + TAIL, MAX_STEP)
    lines = [f"* {TITLE}, {subject.cell}, {condition.text()}", header.rstrip("\n"), f".include {netlist}",
             f"vsupply VPWR 0 {vdd!r}", f"vclock CLK 0 pwl({pwl(clock_points(condition.slew, vdd))})",
             f"vdata D 0 pwl({pwl(data_points(condition))})", instance(netlist, subject), f"cload Q 0 {LOAD!r}",
             ".ic " + " ".join(f"v({net})={level * vdd!r}" for net, level in start_levels(subject, condition).items()),
             ".control", f"tran {step}f {stop}f 0 {step}f",
             f"write {RAW} v(clk) v(d) v(q) v({subject.net('q1')}) v({subject.net('m2')})", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop * 1e-15


# FIGURES
# m2 is judged towards the new level alone. The capturing edge pulls m2 down whatever level it
# holds, in the signoff run on the cell with every device at 0.42 um by up to 10.9% of VDD below
# ground (sf, -40 C, 50 ps), and a move past the old rail takes nothing from the margin.
@dataclass(frozen=True)
class Outcome:
    condition: Condition
    m2_peak: float                  # share of VDD that m2 moved towards the new level
    m2_at: float                    # s
    q_peak: float                   # share of VDD that Q moved from the old rail before the next edge
    q_at: float                     # s
    q_end: float                    # V, at the end of the run
    q1_leaves: float | None = None  # s, q1 past HELD of VDD towards the new level
    m2_after_q1: float | None = None                    # share of VDD, m2's peak from then on

    @property
    def early(self):
        return self.q_peak > HELD

    @property
    def missing(self):
        new = (1 - self.condition.old) * self.condition.vdd
        return abs(self.q_end - new) > measure.SETTLED * self.condition.vdd

    @property
    def margin(self):
        return HELD - self.m2_peak


def vector(wave, name):
    if name not in wave:
        raise spice.SpiceError(f"the run wrote no vector {name}")
    return wave[name]


def check_clock(t, clock, vdd):
    """The clock of the schedule: two falling and two rising edges, in turn from a high start."""
    senses = [sense for _, sense in measure.crossings(t, clock, measure.DELAY_LEVEL * vdd)]
    if senses != [-1, 1, -1, 1]:
        found = " ".join(measure.sense_name(sense) for sense in senses) or "none"
        raise measure.MeasureError(f"the clock crosses 50% {len(senses)} times ({found}), where falling, rising, falling, rising is needed")


def judge(wave, condition, subject):
    """m2's greatest move towards the new level from the foot of the capturing edge to the foot of
    the falling ramp after it, Q's greatest move from the old rail up to the next edge's 50% point,
    and Q at the end of the run. m2's peak is also taken from the moment q1 leaves its old level,
    which parts the race from the clock's own kick."""
    vdd, sense = condition.vdd, condition.sense
    old = condition.old * vdd
    t = vector(wave, "time")
    check_clock(t, vector(wave, "v(clk)"), vdd)
    times, values = measure.window(t, vector(wave, f"v({subject.net('m2')})"), CAPTURE, REOPEN)
    toward = sense * (values - old) / vdd
    peak = int(np.argmax(toward))

    _, first = measure.window(t, vector(wave, f"v({subject.net('q1')})"), CAPTURE, REOPEN)
    moved = np.nonzero(sense * (first - old) / vdd > HELD)[0]
    leaves = after = None
    if moved.size:
        leaves = float(times[moved[0]])
        after = float(np.max(toward[moved[0]:]))

    output = vector(wave, "v(q)")
    q_times, q_values = measure.window(t, output, CAPTURE, NEXT + ramp_time(condition.slew) / 2)
    away = np.abs(q_values - old) / vdd
    worst = int(np.argmax(away))
    _, tail = measure.window(t, output, NEXT, END)
    return Outcome(condition, float(toward[peak]), float(times[peak]), float(away[worst]), float(q_times[worst]),
                   float(tail[-1]), leaves, after)


def rounded_up(share):
    """A share of VDD in %, rounded up to 0.001% as the printed figures are."""
    return math.ceil(share * 1e5) / 1e3


def percent(share):
    return f"{rounded_up(share):.3f}%"


def describe(outcome):
    if outcome.q1_leaves is None:
        after = "q1 never leaves its old level"
    else:
        after = f"{percent(outcome.m2_after_q1)} after q1 leaves its old level {(outcome.q1_leaves - CAPTURE) * 1e12:.0f} ps into it"
    q = "never takes the new level" if outcome.missing else f"ends at {outcome.q_end:.3f} V"
    return (f"{outcome.condition.text()}: m2 {percent(outcome.m2_peak)} of VDD towards the new level "
            f"{(outcome.m2_at - CAPTURE) * 1e12:.0f} ps into the capturing edge, {after}; "
            f"Q {percent(outcome.q_peak)} from its old level before the next edge{' (EARLY)' if outcome.early else ''}, {q}")


def figures_of(outcomes):
    """The printed figures over every run, and the run with the least margin."""
    if not outcomes:
        raise StudyError("no run to judge")
    worst = max(outcomes, key=lambda outcome: outcome.m2_peak)
    return {"m2_peak_pct": 100 * worst.m2_peak, "q_early": sum(outcome.early for outcome in outcomes),
            "q_missing": sum(outcome.missing for outcome in outcomes), "runs": len(outcomes)}, worst


def record_of(outcome):
    return {"process": outcome.condition.process, "vdd": outcome.condition.vdd, "temp": outcome.condition.temp,
            "clock_slew_s": outcome.condition.slew, "sense": measure.sense_name(outcome.condition.sense),
            "m2_peak_pct": 100 * outcome.m2_peak, "m2_at_s": outcome.m2_at, "margin_pct": 100 * outcome.margin,
            "q_peak_pct": 100 * outcome.q_peak,
            "q_at_s": outcome.q_at, "q_end_v": outcome.q_end, "q1_leaves_s": outcome.q1_leaves,
            "m2_after_q1_pct": None if outcome.m2_after_q1 is None else 100 * outcome.m2_after_q1}


# RUNS
def run_job(job):
    """One run, for the pool: its outcome, or the error's text."""
    subject, condition, netlist, header, folder = job
    try:
        text, end = deck(subject, condition, netlist, header)
        wave = spice.run(text, folder, [RAW], {RAW: end})[RAW]
        return judge(wave, condition, subject), None
    except FAILURES as error:
        return None, f"{condition.text()}: {' '.join(str(error).split())}"


def run_all(subject, netlist, folder, conditions):
    """Every run, one ngspice process with one thread in its own folder, in a pool of up to one
    worker a core. Each process and temperature has its model header, written beside the runs."""
    headers = {}
    for condition in conditions:
        key = (condition.process, condition.temp)
        if key not in headers:
            corner = condition.corner()
            headers[key] = f"* {corner.name}\n{spice.header(corner)}"
    folder.mkdir(parents=True, exist_ok=True)
    models = folder / "models.spice"
    models.write_text("".join(headers.values()))
    jobs = [(subject, condition, netlist, headers[condition.process, condition.temp], folder / condition.folder())
            for condition in conditions]
    with multiprocessing.Pool(min(len(jobs), os.cpu_count() or 1)) as pool:
        results = pool.map(run_job, jobs)
    failed = [text for outcome, text in results if outcome is None]
    if failed:
        raise StudyError(f"{len(failed)} of {len(jobs)} runs failed: {'; '.join(failed)}")
    if len(results) != len(conditions):
        raise StudyError(f"{len(results)} of {len(conditions)} runs came back")
    return [outcome for outcome, _ in results], models


# BENCH
def conditions():
    return {"supplies_v": SUPPLIES, "temps_c": list(TEMPS), "clock_slews_s": list(CLOCK_SLEWS), "period_s": PERIOD,
            "duty": DUTY, "capture_s": CAPTURE, "data_slew_s": DATA_SLEW, "load_f": LOAD, "max_step_s": MAX_STEP}


def given(arguments, key):
    value = getattr(arguments, key, None) or os.environ.get(ENVIRONMENT[key])
    if not value:
        raise StudyError(f"no --{key} and no {ENVIRONMENT[key]} in the environment")
    return Path(value).resolve()


def bench(arguments):
    subject = meta.SUBJECTS.get(arguments.cell)
    if subject is None or subject.copies != 1 or not {"q1", "m2"} <= subject.rest.keys():
        raise StudyError(f"{arguments.cell}: not a two-stage synchroniser")
    netlist, folder = given(arguments, "netlist"), given(arguments, "dir")
    cells.ports(netlist, subject.cell)
    started = time.monotonic()
    outcomes, models = run_all(subject, netlist, folder, CONDITIONS)
    figures, worst = figures_of(outcomes)
    minutes = (time.monotonic() - started) / 60

    for outcome in outcomes:
        print(describe(outcome))
    for process in SUPPLIES:
        at = max((outcome for outcome in outcomes if outcome.condition.process == process), key=lambda outcome: outcome.m2_peak, default=None)
        if at:
            print(f"worst at {process}: m2 {percent(at.m2_peak)} of VDD, {at.condition.text()}")
    print(f"least margin: {100 * HELD - rounded_up(worst.m2_peak):.3f}% of VDD, {worst.condition.text()}")
    for name, value in figures.items():
        print(printed(name, value) if name.endswith("_pct") else f"{name} = {value}")
    print(f"minutes = {minutes:.2f}")

    # The record names the bench's own corners, as no corner of signoff's bears on it.
    corner = spice.Corner(" ".join(SUPPLIES), " ".join(SUPPLIES), None, None)
    runrecord.write(folder, f"race_{subject.name}", corner, netlist, models, figures,
                    worst=record_of(worst), runs=[record_of(outcome) for outcome in outcomes], conditions=conditions())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m whetsync.study.race",
                                     description="Race of q1 against the closing of stage 2's input gate of a synchroniser, at ff, fs and sf.")
    parser.add_argument("--cell", required=True)
    for key in ("netlist", "dir"):
        parser.add_argument(f"--{key}", help=f"default: ${ENVIRONMENT[key]}")
    arguments = parser.parse_args(argv)
    try:
        bench(arguments)
    except (ValueError, *FAILURES) as error:
        return fail("race", error)
    return 0


if __name__ == "__main__":
    sys.exit(main())

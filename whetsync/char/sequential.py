import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from whetsync.char import constraint, measure, spice
from whetsync.char.cells import instance
from whetsync.char.combinational import CAPACITANCE_SLEW_NS, LOADS_PF, SETTLE_BASE, SETTLE_PER_FARAD, SLEWS_NS, ramp_time

# The block's slews, at which the synchronisers' scalar setup and hold are found. Their D pins
# take asynchronous data, so STA never uses a constraint's dependence on slew.
CONSTRAINT_CLOCK_SLEW_NS = 0.15
CONSTRAINT_DATA_SLEW_NS = 0.04
CONSTRAINT_LOAD_PF = LOADS_PF[1]
DATA_SLEW_NS = CAPACITANCE_SLEW_NS  # data edges of the delay tables, which also give D's capacitance

# TIMING OF ONE CAPTURE
# A loading cycle puts the first stage at the level opposite to the one that the capturing edge
# must give it. The capturing cycle then runs at 250 MHz, and q1 must be at its new level by its end.
# The loading phases are 2 ns each, because q1 of whs_sync2_1 with one-finger loops was still 0.16 V
# short of its rail 1 ns into the low phase at ss, where it shares its charge with stage 2's master.
EDGE_START = 0.1e-9
LOADING_HIGH = 2e-9
LOADING_LOW = 2e-9
PERIOD = 4e-9
FAR = 0.8e-9                        # offset at which clock-to-q1 is taken as unaffected
MAX_STEP = 3e-12                    # within 0.02 ps of clock-to-q1 at 1 ps, in a trial at tt

# TIMING OF A RELEASE
# RESET_B is low from the start, so the cell starts cleared and needs no loading cycle, and it
# rises at the offset before the one capturing edge, with D high. Recovery and removal are taken
# at the hd pins' max_transition, where both are largest (review U5). The release's ramp is 2.5 ns
# long, so the far offsets lie 2 ns from the edge, where clock-to-q1 and q1's peak had settled
# to within 0.3 ps and 2 mV in a trial on the stand-in at both corners.
RESET_SLEW_NS = 1.5
RELEASE_LEAD = 4e-9                 # from the start to the capturing clock ramp
RELEASE_FAR = 2e-9

# TIMING OF THE DELAY TABLES
SHORT_SETTLE = 1.5e-9
DATA_LEAD = 0.5e-9                  # D moves this long before the clock rises again
SETTLE_PER_RAMP = 1                 # the output's edge starts about half a ramp after the clock's
DELAY_MAX_STEP = 10e-12
TAIL = 20e-12                       # past the last window, so no window ends on the last time point

# TIMING OF THE CLEAR TABLE
# Each run loads Q high with two rising edges and clears it with CLK low, loads it again and
# clears it with CLK high, and the table takes the slower clear. A last RESET_B pulse, with q1 and
# Q already low, gives the pin's capacitance and energy.
CLEAR_CLOCK_SLEW_NS = DATA_SLEW_NS
CLEAR_MAX_STEP = 10e-12
# Each clear and pulse run is an ngspice process of its own, and one that stops with a timestep
# too small runs again at a fifth of the step. At tt, ngspice 45 stopped on the corner that ends
# a 1.5 ns release of RESET_B with CLK high and nothing else moving, at a 10 ps step and not at
# 5 ps. In one session it also kept PWL corners of the run before through reset.
RETRY_SHARE = 0.2

# PULSE WIDTH
# RESET_B pulses on the edges that signoff's arcs check drives a scalar pulse width with, about
# 50 ps, from a cell that holds q1 and Q high. The width runs from the falling edge's 50% time to
# the rising one's, and the cell is cleared when q1 and Q end within 10% of VDD of ground.
PULSE_SLEW_NS = 0.05
PULSE_LONGEST = 1e-9
PULSE_STEPS = 8                     # halvings, to within 4 ps

# SWEEP OF THE DATASHEET ENTRY
# Each curve has far points on the working side of the searched constraint, close ones around it,
# and a few on to the nearest failed capture that the search saw.
SWEEP_FAR = (800e-12, 192e-12, 96e-12, 48e-12, 24e-12)   # the search's scan distances, so both see a dip
SWEEP_NEAR = 5
SWEEP_SPAN = 3e-12                  # each side of the searched constraint
SWEEP_TAIL = 2
# A point just past the searched constraint, because where clock-to-q1 climbs steeply into the knee
# the constraint itself can land a hair under the target with the next near point already failed.
SWEEP_PAST = 0.25e-12
SEARCH_STEP = 20e-12

# D before the loading edge, D before the capturing edge, and the level it moves to at the offset
STIMULI = {
    ("setup", 1): (0, 0, 1),
    ("setup", -1): (1, 1, 0),
    ("hold", 1): (1, 0, 1),
    ("hold", -1): (0, 1, 0),
}


@dataclass(frozen=True)
class Sequential:
    name: str
    clock: str
    data: str
    output: str
    first_stage: str                # the first stage's output: an inner net, or the output pin of a flop
    stages: int                     # rising edges from D to the output
    jobs: tuple
    corners: tuple | None = None    # None for every corner of the specification
    more: tuple = ()                # pushouts at which each search also finds the offset, beside 5%
    reset: str | None = None        # the clear pin, active low, held high but in its own runs


# CELLS
# dfxtp_1 is characterised for its constraints alone at tt, beside whs_sync2_1. Its searches also
# stop at the 10% pushout of its Liberty's violation_delay_degrade_pct, which kitpair compares
# with the kit's own tables.
KIT_PUSHOUT = 0.10
SEQUENTIAL = {
    "whs_sync2_1": Sequential("whs_sync2_1", "CLK", "D", "Q", "q1", 2, ("delay", "pin", "constraint")),
    "whs_sync2r_1": Sequential("whs_sync2r_1", "CLK", "D", "Q", "q1", 2,
                               ("delay", "pin", "constraint", "clear", "pulse", "recovery", "removal"), reset="RESET_B"),
    "sky130_fd_sc_hd__dfxtp_1": Sequential("sky130_fd_sc_hd__dfxtp_1", "CLK", "D", "Q", "Q", 1, ("constraint",), ("tt",), (KIT_PUSHOUT,)),
}


def probe(cell):
    return cell.first_stage if cell.first_stage == cell.output else f"xcell.{cell.first_stage}"


def deck_head(cell, corner, extracted, title):
    return f"* {title} of {cell.name} at {corner.name}\n{spice.header(corner)}.include {Path(extracted).resolve()}\n"


def held_instance(cell, extracted):
    """The instance with RESET_B tied to VPWR. Driven by a DC source of its own instead, the delay
    tables stopped at both corners with a timestep too small on that source's branch, in their
    last entry (1.5 ns and 120 fF), which ran through alone."""
    return instance(extracted, cell.name, held={cell.reset: "VPWR"} if cell.reset else None)


# CONSTRAINTS

def capture_schedule(clock_slew):
    """Start of the capturing clock ramp, its 50% time, and the end of the capturing cycle."""
    ramp = ramp_time(clock_slew)
    start = EDGE_START + LOADING_HIGH + LOADING_LOW
    return start, start + ramp / 2, start + PERIOD


def capture_deck(cell, head, extracted, clock_slew, data_slew, load):
    """The capture circuit. The offset and the data levels (D through the loading cycle, before
    the offset and after it, each a share of VDD) are parameters, so one session runs every side
    and edge."""
    ramp, data_ramp = ramp_time(clock_slew), ramp_time(data_slew)
    start, middle, end = capture_schedule(clock_slew)
    clock = (f"0 0 {EDGE_START!r} 0 {EDGE_START + ramp!r} {{vdd}} {EDGE_START + LOADING_HIGH!r} {{vdd}} "
             f"{EDGE_START + LOADING_HIGH + ramp!r} 0 {start!r} 0 {start + ramp!r} {{vdd}} "
             f"{start + PERIOD / 2!r} {{vdd}} {start + PERIOD / 2 + ramp!r} 0")
    moved = EDGE_START + LOADING_HIGH
    data = (f"0 {{loading*vdd}} {moved!r} {{loading*vdd}} {moved + data_ramp!r} {{before*vdd}} "
            f"{{{middle!r}-offset-{data_ramp / 2!r}}} {{before*vdd}} {{{middle!r}-offset+{data_ramp / 2!r}}} {{after*vdd}}")
    return f"""{head}.param offset=0 loading=0 before=0 after=1
vsupply VPWR 0 {{vdd}}
vclock {cell.clock} 0 pwl({clock})
vdata {cell.data} 0 pwl({data})
{held_instance(cell, extracted)}
cload {cell.output} 0 {load!r}
"""


def whole_steps(end, step):
    """Time step and end of a transient in whole femtoseconds, the end on the step grid."""
    step = max(1, round(step * 1e15))
    return step, -(-round(end * 1e15) // step) * step


def capture_run(cell, name, offset, end):
    step, stop = whole_steps(end, MAX_STEP)
    return f"""alterparam offset={float(offset)!r}
reset
tran {step}f {stop}f 0 {step}f
write {name} v({cell.clock}) v({cell.data}) v({probe(cell)})
destroy all
"""


def offset_limits(clock_slew, data_slew):
    """Offsets that keep the data edge after the loading cycle and inside the capturing one."""
    start, middle, end = capture_schedule(clock_slew)
    data_ramp = ramp_time(data_slew)
    earliest = EDGE_START + LOADING_HIGH + 2 * data_ramp
    return middle - (end - data_ramp), middle - earliest - data_ramp / 2


LEVELS = ("loading", "before", "after")


class RunSession:
    """Runs of one cell at one corner in one ngspice session, self.session, with the checks that
    the capture and release runs share."""

    def within(self, offsets, low, high):
        for offset in offsets:
            if not low <= offset <= high:
                raise measure.MeasureError(f"offset {offset * 1e12:.1f} ps lies outside {low * 1e12:.1f} to {high * 1e12:.1f} ps")

    def traces(self, wave, name, node):
        """Time, the clock and node of one run's wave, or a SpiceError naming the missing vectors."""
        names = ("time", f"v({self.cell.clock.lower()})", f"v({node.lower()})")
        missing = [vector for vector in names if vector not in wave]
        if missing:
            raise spice.SpiceError(f"{self.folder / name}: no vector {' '.join(missing)}")
        return [wave[vector] for vector in names]

    def close(self):
        return self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        return self.session.__exit__(kind, value, trace)


class CaptureSession(RunSession):
    """Capture runs of one cell at one corner, slews and load in one ngspice session, so that the
    models and the netlist load once. Each batch sets the data levels and the offsets by alterparam.
    head holds the models and the netlist, by default the characteriser's."""

    def __init__(self, cell, corner, extracted, folder, clock_slew=CONSTRAINT_CLOCK_SLEW_NS * 1e-9,
                 data_slew=CONSTRAINT_DATA_SLEW_NS * 1e-9, load=CONSTRAINT_LOAD_PF * 1e-12, head=None, session=spice.Session):
        self.cell, self.corner, self.folder = cell, corner, Path(folder)
        self.clock_slew, self.data_slew = clock_slew, data_slew
        head = head or deck_head(cell, corner, extracted, "capture")
        self.session = session(capture_deck(cell, head, extracted, clock_slew, data_slew, load) + ".end\n", self.folder)
        self.runs = 0

    def captures(self, offsets, side, edge):
        """Clock-to-q1 at each offset, None for a failed capture."""
        cell = self.cell
        self.within(offsets, *offset_limits(self.clock_slew, self.data_slew))
        start, middle, end = capture_schedule(self.clock_slew)
        node = probe(cell)
        names = [f"capture_{index}.raw" for index in range(len(offsets))]
        control = "".join(f"alterparam {name}={level}\n" for name, level in zip(LEVELS, STIMULI[side, edge]))
        control += "".join(capture_run(cell, name, offset, end) for name, offset in zip(names, offsets))
        stop = whole_steps(end, MAX_STEP)[1] * 1e-15
        waves = self.session.transients(control, {name: stop for name in names})
        self.runs += len(offsets)
        # the first stage moves to the captured level: the new one on the setup side, the old on the hold side
        moves = edge if side == "setup" else -edge
        delays = []
        for offset, name in zip(offsets, names):
            time, clock, stage = self.traces(waves[name], name, node)
            try:
                delays.append(constraint.capture(time, clock, stage, self.corner.vdd, start, end, moves))
            except measure.MeasureError as error:
                raise measure.MeasureError(f"{self.folder}: offset {offset * 1e12:.2f} ps: {error}") from None
        return delays



def constraint_job(cell, corner, extracted, folder):
    """Setup and hold of each data edge by false-position searches, and the full sweep of both
    data edges on both sides at the same entry. Setup is searched from the clock edge, and hold
    from the setup of the same data edge, its neighbour across the critical offset."""
    cell = SEQUENTIAL[cell]
    folder = Path(folder)
    with CaptureSession(cell, corner, extracted, folder) as session:
        setups, holds, sweep = constraint_runs(cell, session, folder)
    constraints = {
        "first_stage": cell.first_stage,
        "clock_slew_ns": CONSTRAINT_CLOCK_SLEW_NS, "data_slew_ns": CONSTRAINT_DATA_SLEW_NS, "load_pf": CONSTRAINT_LOAD_PF,
        "pushout": constraint.PUSHOUT,
        "setup_rising": {"rise_ns": ns(setups[1]), "fall_ns": ns(setups[-1])},
        "hold_rising": {"rise_ns": ns(holds[1]), "fall_ns": ns(holds[-1])},
        "searches": {"setup_rise": setups[1], "hold_rise": holds[1], "setup_fall": setups[-1], "hold_fall": holds[-1]},
        "sweep": sweep,
    }
    if cell.more:
        constraints["more"] = {f"{pushout:g}": {
            "setup_rising": {"rise_ns": ns(setups[1], pushout), "fall_ns": ns(setups[-1], pushout)},
            "hold_rising": {"rise_ns": ns(holds[1], pushout), "fall_ns": ns(holds[-1], pushout)}} for pushout in cell.more}
    return {"runs": session.runs, "constraints": constraints}


# RECOVERY AND REMOVAL

def release_schedule(clock_slew):
    """Start of the capturing clock ramp, its 50% time, and the end of the capturing cycle."""
    ramp = ramp_time(clock_slew)
    start = EDGE_START + RELEASE_LEAD
    return start, start + ramp / 2, start + PERIOD


def release_deck(cell, head, extracted, clock_slew, reset_slew, load):
    ramp, reset_ramp = ramp_time(clock_slew), ramp_time(reset_slew)
    start, middle, end = release_schedule(clock_slew)
    clock = f"0 0 {start!r} 0 {start + ramp!r} {{vdd}} {start + PERIOD / 2!r} {{vdd}} {start + PERIOD / 2 + ramp!r} 0"
    reset = f"0 0 {{{middle!r}-offset-{reset_ramp / 2!r}}} 0 {{{middle!r}-offset+{reset_ramp / 2!r}}} {{vdd}}"
    return f"""{head}.param offset=0
vsupply VPWR 0 {{vdd}}
vclock {cell.clock} 0 pwl({clock})
vdata {cell.data} 0 {{vdd}}
vreset {cell.reset} 0 pwl({reset})
{instance(extracted, cell.name)}
cload {cell.output} 0 {load!r}
"""


def release_limits(clock_slew, reset_slew):
    """Offsets that keep the release's ramp inside the run and the capturing cycle."""
    start, middle, end = release_schedule(clock_slew)
    reset_ramp = ramp_time(reset_slew)
    return middle - end + reset_ramp / 2, middle - EDGE_START - reset_ramp / 2


class ReleaseSession(RunSession):
    """Release runs of one cell at one corner in one ngspice session, clock-to-q1 for recovery and
    q1's peak for removal. head holds the models and the netlist, by default the characteriser's."""

    def __init__(self, cell, corner, extracted, folder, clock_slew=CONSTRAINT_CLOCK_SLEW_NS * 1e-9,
                 reset_slew=RESET_SLEW_NS * 1e-9, load=CONSTRAINT_LOAD_PF * 1e-12, head=None, session=spice.Session):
        if not cell.reset:
            raise measure.MeasureError(f"{cell.name} has no reset pin")
        self.cell, self.corner, self.folder = cell, corner, Path(folder)
        self.clock_slew, self.reset_slew = clock_slew, reset_slew
        head = head or deck_head(cell, corner, extracted, "release")
        self.session = session(release_deck(cell, head, extracted, clock_slew, reset_slew, load) + ".end\n", self.folder)
        self.runs = 0

    def _measured(self, offsets, judge):
        cell = self.cell
        self.within(offsets, *release_limits(self.clock_slew, self.reset_slew))
        start, middle, end = release_schedule(self.clock_slew)
        node = probe(cell)
        names = [f"release_{index}.raw" for index in range(len(offsets))]
        step, stop = whole_steps(end, MAX_STEP)
        control = "".join(f"""alterparam offset={float(offset)!r}
reset
tran {step}f {stop}f 0 {step}f
write {name} v({cell.clock}) v({cell.reset}) v({node})
destroy all
""" for name, offset in zip(names, offsets))
        waves = self.session.transients(control, {name: stop * 1e-15 for name in names})
        self.runs += len(offsets)
        found = []
        for offset, name in zip(offsets, names):
            time, clock, stage = self.traces(waves[name], name, node)
            try:
                found.append(judge(time, clock, stage, self.corner.vdd, start, end))
            except measure.MeasureError as error:
                raise measure.MeasureError(f"{self.folder}: offset {offset * 1e12:.2f} ps: {error}") from None
        return found

    def captures(self, offsets):
        """Clock-to-q1 at each offset, None where q1 does not take D's high level."""
        return self._measured(offsets, lambda *wave: constraint.capture(*wave, 1))

    def peaks(self, offsets):
        """q1's highest level over the capturing cycle at each offset, a share of VDD."""
        return self._measured(offsets, constraint.peak)



def release_figures(cell):
    return {"first_stage": cell.first_stage, "clock_slew_ns": CONSTRAINT_CLOCK_SLEW_NS, "reset_slew_ns": RESET_SLEW_NS,
            "load_pf": CONSTRAINT_LOAD_PF}


def recovery_job(cell, corner, extracted, folder):
    """Recovery of RESET_B rising against CLK rising: the offset at which clock-to-q1, with D high,
    has risen 5% above its least value, searched from the clock edge as setup is."""
    cell = SEQUENTIAL[cell]
    with ReleaseSession(cell, corner, extracted, folder) as session:
        try:
            found = constraint.search(lambda offset: session.captures([offset])[0], "recovery", RELEASE_FAR, 0.0,
                                      SEARCH_STEP, session.captures)
            constraint.check_rise([constraint.Point(*point) for point in found["points"]], "recovery")
        except (constraint.SearchError, measure.MeasureError) as error:
            raise measure.MeasureError(f"{folder}: recovery of {cell.reset}: {error}") from None
    return {"runs": session.runs, "recovery": {**release_figures(cell), "pushout": constraint.PUSHOUT,
                                               "recovery_rising": {"rise_ns": ns(found)}, "search": found}}


def removal_job(cell, corner, extracted, folder):
    """Removal of RESET_B rising against CLK rising: the earliest release after the critical offset
    at which q1 stays within 10% of VDD of ground through the capturing cycle."""
    cell = SEQUENTIAL[cell]
    with ReleaseSession(cell, corner, extracted, folder) as session:
        try:
            found = constraint.removal_search(lambda offset: session.peaks([offset])[0], -RELEASE_FAR, 0.0, SEARCH_STEP)
        except constraint.SearchError as error:
            raise measure.MeasureError(f"{folder}: removal of {cell.reset}: {error}") from None
    return {"runs": session.runs, "removal": {**release_figures(cell), "peak_limit": constraint.PEAK_LIMIT,
                                              "removal_rising": {"rise_ns": ns(found)}, "search": found}}


def ns(found, pushout=None):
    """A searched constraint in ns, at 5% pushout or at one of the search's further pushouts."""
    return (found["constraint_s"] if pushout is None else found["more_s"][f"{pushout:g}"]) * 1e9


def constraint_runs(cell, session, folder):
    """The searches of setup and hold of each data edge, by data edge, and the full sweep."""

    def searched(side, edge, start):
        def scan(offsets):
            return session.captures(offsets, side, edge)

        far = constraint.SIDES[side] * FAR
        try:
            return constraint.search(lambda offset: scan([offset])[0], side, far, start, SEARCH_STEP, scan, cell.more)
        except constraint.SearchError as error:
            raise measure.MeasureError(f"{folder}: {side} of D {measure.sense_name(edge)}: {error}") from None

    setups, holds = {}, {}
    for edge in (1, -1):
        setups[edge] = searched("setup", edge, 0.0)
        holds[edge] = searched("hold", edge, setups[edge]["offset_s"])

    # FULL SWEEP
    # Both data edges on both sides at the one entry, the second simulation of each constraint.
    low, high = offset_limits(CONSTRAINT_CLOCK_SLEW_NS * 1e-9, CONSTRAINT_DATA_SLEW_NS * 1e-9)
    sweep = {"rise": {}, "fall": {}}
    for edge in (1, -1):
        for side, found in (("setup", setups[edge]), ("hold", holds[edge])):
            offsets = [min(max(offset, low), high) for offset in sweep_offsets(side, found)]
            name = measure.sense_name(edge)
            delays = session.captures(offsets, side, edge)
            points = [constraint.Point(offset, delay) for offset, delay in zip(offsets, delays)]
            try:
                figures = constraint.sweep_figures(points, side)
            except measure.MeasureError as error:
                raise measure.MeasureError(f"{folder}: sweep of D {name}, {side} side: {error}") from None
            sweep["rise" if edge > 0 else "fall"][side] = {
                "points": [[point.offset, point.delay] for point in constraint.toward_critical(points, side)], **figures}
    return setups, holds, sweep


def sweep_offsets(side, found):
    sign = constraint.SIDES[side]
    root = found["offset_s"]
    near = [root + sign * SWEEP_SPAN * (1 - 2 * index / (SWEEP_NEAR - 1)) for index in range(SWEEP_NEAR)]
    failed = [offset for offset, delay in found["points"] if delay is None and sign * (offset - near[-1]) < 0]
    stop = max(failed, key=lambda offset: sign * offset) if failed else near[-1] - sign * 4 * SWEEP_SPAN
    tail = [near[-1] + (stop - near[-1]) * index / (SWEEP_TAIL + 1) for index in range(1, SWEEP_TAIL + 1)]
    middle = SWEEP_NEAR // 2 + 1
    near = near[:middle] + [root - sign * SWEEP_PAST] + near[middle:]
    return [root + sign * distance for distance in SWEEP_FAR] + near + tail


# DELAY TABLES

def output_edges(cell):
    """Rising clock edges, counted from 0, at which the output rises, at which it falls, and one
    after them with nothing moving. D stays high for as many edges as the cell has stages, so the
    output rises with D still high and falls with D low, the slower side state of each edge."""
    rise = cell.stages + 1
    fall = rise + cell.stages
    return rise, fall, fall + 1


def first_stage_edges(cell):
    """Edges at which the first stage rises and falls."""
    rise = output_edges(cell)[0] - cell.stages + 1
    return rise, rise + cell.stages


def delay_schedule(cell, slew, load):
    """Rising clock ramps, falling ones and the end of the transient. The cycles of the output's
    edges and the idle one are long enough for the output to settle, and equally long."""
    ramp = ramp_time(slew)
    short = 2 * (ramp + SHORT_SETTLE)
    high = ramp + SETTLE_BASE + SETTLE_PER_RAMP * ramp + SETTLE_PER_FARAD * load
    long = high + ramp + SHORT_SETTLE
    rises, falls = [], []
    time = EDGE_START
    slow = output_edges(cell)
    for edge in range(slow[-1] + 1):
        rises.append(time)
        falls.append(time + (high if edge in slow else short / 2))
        time += long if edge in slow else short
    return rises, falls, time


def delay_deck(cell, corner, extracted, title):
    return f"""{deck_head(cell, corner, extracted, title)}.param load=1e-15
vsupply VPWR 0 {{vdd}}
vclock {cell.clock} 0 pwl(0 0 1 0)
vdata {cell.data} 0 pwl(0 0 1 0)
{held_instance(cell, extracted)}
cload {cell.output} 0 {{load}}
"""


def delay_run(cell, name, slew, load, vdd):
    """Control lines of one table entry, and the end of its transient and its data edges. D moves
    late in the low phase before the edge that takes it, once most of the clock's own current has
    died away."""
    ramp, data_ramp = ramp_time(slew), ramp_time(DATA_SLEW_NS * 1e-9)
    rises, falls, end = delay_schedule(cell, slew, load)
    clock = "0 0"
    for rise, fall in zip(rises, falls):
        clock += f" {rise!r} 0 {rise + ramp!r} {vdd!r} {fall!r} {vdd!r} {fall + ramp!r} 0"
    first_rise, first_fall = first_stage_edges(cell)
    up = falls[first_rise - 1] + ramp + SHORT_SETTLE - DATA_LEAD
    down = falls[first_fall - 1] + ramp + SHORT_SETTLE - DATA_LEAD
    data = f"0 0 {up!r} 0 {up + data_ramp!r} {vdd!r} {down!r} {vdd!r} {down + data_ramp!r} 0"
    step, stop = whole_steps(end + TAIL, DELAY_MAX_STEP)
    # reset puts the sources back as the netlist gives them, so the new edges come after it
    return f"""alterparam load={load!r}
reset
alter @vclock[pwl] = [ {clock} ]
alter @vdata[pwl] = [ {data} ]
tran {step}f {stop}f 0 {step}f
write {name} v({cell.clock}) v({cell.data}) v({cell.output}) v({probe(cell)}) i(vsupply) i(vclock) i(vdata)
destroy all
""", stop * 1e-15, (up, down)


def delay_job(cell, corner, extracted, folder):
    """Clock-to-output delay, transition and energy tables, the clock's energy with nothing else
    moving, and the capacitance and energy of both pins, from 25 transients."""
    cell = SEQUENTIAL[cell]
    points = [(i, j, slew * 1e-9, load * 1e-12) for i, slew in enumerate(SLEWS_NS) for j, load in enumerate(LOADS_PF)]
    names = {(i, j): f"delay_{i}_{j}.raw" for i, j, _, _ in points}
    control, ends, data_edges = "", {}, {}
    for i, j, slew, load in points:
        lines, end, data_edges[i, j] = delay_run(cell, names[i, j], slew, load, corner.vdd)
        control += lines
        ends[names[i, j]] = end
    deck = delay_deck(cell, corner, extracted, "delay tables") + f".control\n{control}.endc\n.end\n"
    waves = spice.run(deck, folder, names.values(), ends)

    vdd = corner.vdd
    size = (len(SLEWS_NS), len(LOADS_PF))
    keys = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "output_rise", "output_fall",
            "first_rise", "first_fall", "clock_rise", "clock_fall")
    tables = {key: [[None] * size[1] for _ in range(size[0])] for key in keys}
    up_edge, down_edge, idle_edge = output_edges(cell)
    first_up, first_down = first_stage_edges(cell)
    pins = {}
    for i, j, slew, load in points:
        wave = waves[names[i, j]]
        t, clock, output, supply = wave["time"], wave[f"v({cell.clock.lower()})"], wave[f"v({cell.output.lower()})"], wave["i(vsupply)"]
        rises, falls, end = delay_schedule(cell, slew, load)
        cycles = rises[1:] + [end]

        def cycle_energy(edge):
            return measure.supply_energy(t, supply, vdd, rises[edge], cycles[edge])

        try:
            for index, sense in ((up_edge, 1), (down_edge, -1)):
                side = "rise" if sense > 0 else "fall"
                tables[f"cell_{side}"][i][j] = measure.delay(t, clock, output, vdd, rises[index], falls[index], 1, sense) * 1e9
                tables[f"{side}_transition"][i][j] = measure.transition(t, output, vdd, rises[index], falls[index], sense) * 1e9
            measure.check_settled(float(output[-1]), vdd, -1, "the output at the end")

            # ENERGY
            # Each figure is a cycle's energy less that of the idle cycle, and less C VDD2 where
            # the output charges its load. The output's own figures hold the first stage's edge
            # a cycle earlier too, because every edge of the output has one.
            idle = [measure.supply_energy(t, supply, vdd, rises[idle_edge], falls[idle_edge]),
                    measure.supply_energy(t, supply, vdd, falls[idle_edge], cycles[idle_edge])]
            tables["clock_rise"][i][j], tables["clock_fall"][i][j] = idle[0] * 1e12, idle[1] * 1e12
            tables["output_rise"][i][j] = (cycle_energy(up_edge) - sum(idle) - load * vdd ** 2) * 1e12
            tables["output_fall"][i][j] = (cycle_energy(down_edge) - sum(idle)) * 1e12
            tables["first_rise"][i][j] = (cycle_energy(first_up) - sum(idle)) * 1e12
            tables["first_fall"][i][j] = (cycle_energy(first_down) - sum(idle)) * 1e12
            if (slew / 1e-9, load / 1e-12) == (CAPACITANCE_SLEW_NS, LOADS_PF[0]):
                pins = pin_figures(cell, wave, vdd, rises, falls, idle_edge, cycles, data_edges[i, j])
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{folder}: slew {slew:.3g} s, load {load:.3g} F: {error}") from None

    output_energy = {side: [[tables[f"output_{side}"][i][j] + tables[f"first_{side}"][i][j] for j in range(size[1])]
                            for i in range(size[0])] for side in ("rise", "fall")}
    clock_energy = {side: [sum(tables[f"clock_{side}"][i]) / size[1] for i in range(size[0])] for side in ("rise", "fall")}
    pins[cell.clock]["energy_pj"] = {"slews_ns": list(SLEWS_NS), **clock_energy}
    pins[cell.output] = {"direction": "output", "max_capacitance_pf": LOADS_PF[-1]}
    return {"runs": len(points), "pins": pins, "arcs": [{
        "related_pin": cell.clock, "pin": cell.output, "timing_type": "rising_edge", "timing_sense": "non_unate",
        "slews_ns": list(SLEWS_NS), "loads_pf": list(LOADS_PF),
        "delay_ns": {key: tables[key] for key in ("cell_rise", "cell_fall")},
        "transition_ns": {key: tables[key] for key in ("rise_transition", "fall_transition")},
        "energy_pj": output_energy,
        "output_stage_energy_pj": {"rise": tables["output_rise"], "fall": tables["output_fall"]},
        "first_stage_energy_pj": {"rise": tables["first_rise"], "fall": tables["first_fall"]},
    }]}


# CLEAR TABLE AND PULSE WIDTH

def loading(time, ramp, high, edges=2):
    """Clock points (time, share of VDD) of the edges that load D's high level into Q, and the
    time after them."""
    points = []
    for _ in range(edges):
        points += [(time, 0), (time + ramp, 1), (time + ramp + high, 1), (time + 2 * ramp + high, 0)]
        time += 2 * ramp + high + SHORT_SETTLE
    return points, time


def low_pulse(start, ramp, length):
    """RESET_B points of a pulse whose falling ramp starts at start and whose rising one starts
    length later."""
    return [(start, 1), (start + ramp, 0), (start + length, 0), (start + length + ramp, 1)]


def clear_schedule(slew, load):
    """Clock points, RESET_B points and windows of one clear run: the clear with CLK low, the clear
    with CLK high, the quiet stretch before the last pulse and that pulse's two edges."""
    ramp, clock_ramp = ramp_time(slew), ramp_time(CLEAR_CLOCK_SLEW_NS * 1e-9)
    high = clock_ramp + SETTLE_BASE + SETTLE_PER_FARAD * load
    settle = ramp + SETTLE_BASE + SETTLE_PER_RAMP * ramp + SETTLE_PER_FARAD * load
    quiet = ramp + SHORT_SETTLE
    clock, time = loading(EDGE_START, clock_ramp, high)
    reset = [(0, 1)]
    windows = {"clock_low": (time, time + settle)}
    reset += low_pulse(time, ramp, settle)
    more, time = loading(time + settle + quiet, clock_ramp, high)
    clock += more + [(time, 0), (time + clock_ramp, 1)]
    time += clock_ramp + high
    windows["clock_high"] = (time, time + settle)
    reset += low_pulse(time, ramp, settle)
    time += settle + quiet
    clock += [(time, 1), (time + clock_ramp, 0)]
    time += clock_ramp + quiet
    windows["quiet"] = (time, time + quiet)
    time += quiet
    windows["fall"], windows["rise"] = (time, time + quiet), (time + quiet, time + 2 * quiet)
    reset += low_pulse(time, ramp, quiet)
    return [(0, 0)] + clock, reset, windows, time + 2 * quiet


def clear_deck(cell, corner, extracted):
    return f"""{deck_head(cell, corner, extracted, "clear")}.param load=1e-15
vsupply VPWR 0 {{vdd}}
vclock {cell.clock} 0 pwl(0 0 1 0)
vdata {cell.data} 0 {{vdd}}
vreset {cell.reset} 0 pwl(0 {{vdd}} 1 {{vdd}})
{instance(extracted, cell.name)}
cload {cell.output} 0 {{load}}
"""


def pwl_points(points, vdd):
    return " ".join(f"{time!r} {share * vdd!r}" for time, share in points)


def own_run(deck, lines, name, folder, step):
    """The wave of one run in its own ngspice process, from lines(step), which gives the control
    lines and the end of the transient, and whether it ran again at the shorter step."""
    for attempt in (step, step * RETRY_SHARE):
        control, end = lines(attempt)
        try:
            return spice.run(f"{deck}.control\n{control}.endc\n.end\n", folder, [name], {name: end})[name], attempt != step
        except spice.SpiceError:
            log = Path(folder) / "ngspice.out"
            if attempt != step or not log.is_file() or not spice.TOO_SMALL.search(log.read_text(errors="replace")):
                raise


def clear_run(cell, name, slew, load, vdd, step=CLEAR_MAX_STEP):
    clock, reset, windows, end = clear_schedule(slew, load)
    step, stop = whole_steps(end + TAIL, step)
    return f"""alterparam load={load!r}
reset
alter @vclock[pwl] = [ {pwl_points(clock, vdd)} ]
alter @vreset[pwl] = [ {pwl_points(reset, vdd)} ]
tran {step}f {stop}f 0 {step}f
write {name} v({cell.clock}) v({cell.reset}) v({cell.output}) v({probe(cell)}) i(vsupply) i(vreset)
destroy all
""", stop * 1e-15


def pulse_schedule(width, clock_high):
    """Clock points, RESET_B points and the end of a pulse-width run."""
    clock_ramp, ramp = ramp_time(CLEAR_CLOCK_SLEW_NS * 1e-9), ramp_time(PULSE_SLEW_NS * 1e-9)
    high = clock_ramp + SETTLE_BASE + SETTLE_PER_FARAD * CONSTRAINT_LOAD_PF * 1e-12
    clock, time = loading(EDGE_START, clock_ramp, high)
    if clock_high:
        clock += [(time, 0), (time + clock_ramp, 1)]
        time += clock_ramp + SHORT_SETTLE
    reset = [(0, 1)] + low_pulse(time, ramp, width)
    if width < ramp:
        # the edges overlap, so the pulse is a triangle that never reaches ground
        reset = [(0, 1), (time, 1), (time + ramp / 2 + width / 2, 0.5 - width / ramp / 2), (time + ramp + width, 1)]
    return [(0, 0)] + clock, reset, time + ramp + width + SETTLE_BASE


def pulse_run(cell, name, width, clock_high, vdd, step=MAX_STEP):
    clock, reset, end = pulse_schedule(width, clock_high)
    step, stop = whole_steps(end, step)
    return f"""alterparam load={CONSTRAINT_LOAD_PF * 1e-12!r}
reset
alter @vclock[pwl] = [ {pwl_points(clock, vdd)} ]
alter @vreset[pwl] = [ {pwl_points(reset, vdd)} ]
tran {step}f {stop}f 0 {step}f
write {name} v({cell.output}) v({probe(cell)})
destroy all
""", stop * 1e-15


def cleared(wave, cell, vdd):
    """Whether q1 and Q end low. Either may end high or on its way, but never past the rail."""
    levels = [float(wave[f"v({node.lower()})"][-1]) for node in (probe(cell), cell.output)]
    if any(not math.isfinite(level) or level < -measure.SETTLED * vdd or level > (1 + measure.SETTLED) * vdd for level in levels):
        raise measure.MeasureError(f"q1 and {cell.output} end at {levels[0]:.4g} V and {levels[1]:.4g} V")
    return all(level <= measure.SETTLED * vdd for level in levels)


def pulse_job(cell, corner, extracted, folder):
    """The least RESET_B low pulse that clears the cell with CLK low and with CLK high, each by
    halving a bracket from nothing to PULSE_LONGEST a fixed number of times. The larger is the
    pin's limit."""
    cell = SEQUENTIAL[cell]
    widths, runs, again = {}, 0, 0
    deck = clear_deck(cell, corner, extracted)
    for clock_high in (False, True):
        state = "clock_high" if clock_high else "clock_low"

        def clears(width):
            nonlocal runs, again
            wave, rerun = own_run(deck, lambda step: pulse_run(cell, "pulse.raw", width, clock_high, corner.vdd, step), "pulse.raw",
                                  Path(folder) / f"{state}_{runs}", MAX_STEP)
            runs, again = runs + 1, again + rerun
            return cleared(wave, cell, corner.vdd)

        try:
            widths[state] = constraint.least_width(clears, 0.0, PULSE_LONGEST, PULSE_STEPS)
        except (constraint.SearchError, measure.MeasureError) as error:
            raise measure.MeasureError(f"{folder}: pulse width of {cell.reset} with {state.replace('_', ' ')}: {error}") from None
    return {"runs": runs, "pins": {cell.reset: {
        "min_pulse_width_low_ns": max(widths.values()) * 1e9, "pulse_width_ns": {state: width * 1e9 for state, width in widths.items()},
        "pulse_slew_ns": PULSE_SLEW_NS, "pulse_runs_again": again}}}


def clear_job(cell, corner, extracted, folder):
    """The clear arc from RESET_B falling to Q falling, 5 slews by 5 loads, and the capacitance and
    energy of RESET_B."""
    cell = SEQUENTIAL[cell]
    vdd = corner.vdd
    points = [(i, j, slew * 1e-9, load * 1e-12) for i, slew in enumerate(SLEWS_NS) for j, load in enumerate(LOADS_PF)]
    size = (len(SLEWS_NS), len(LOADS_PF))
    tables = {key: [[None] * size[1] for _ in range(size[0])] for key in ("cell_fall", "fall_transition", "state")}
    deck = clear_deck(cell, corner, extracted)
    pin, again = {}, 0
    for i, j, slew, load in points:
        name = f"clear_{i}_{j}.raw"
        wave, rerun = own_run(deck, lambda step: clear_run(cell, name, slew, load, vdd, step), name, Path(folder) / f"clear_{i}_{j}", CLEAR_MAX_STEP)
        again += rerun
        t, reset, output = wave["time"], wave[f"v({cell.reset.lower()})"], wave[f"v({cell.output.lower()})"]
        _, _, windows, _ = clear_schedule(slew, load)
        try:
            found = {}
            for state in ("clock_low", "clock_high"):
                start, stop = windows[state]
                measure.check_settled(float(np.interp(start, t, output)), vdd, 1, f"{cell.output} before the clear with {state.replace('_', ' ')}")
                found[state] = (measure.delay(t, reset, output, vdd, start, stop, -1, -1),
                                measure.transition(t, output, vdd, start, stop, -1))
            slower = max(found, key=lambda state: found[state][0])
            tables["cell_fall"][i][j], tables["fall_transition"][i][j] = (value * 1e9 for value in found[slower])
            tables["state"][i][j] = slower
            if (slew / 1e-9, load / 1e-12) == (CAPACITANCE_SLEW_NS, LOADS_PF[0]):
                pin = reset_pin_figures(cell, wave, vdd, windows)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{folder}: slew {slew:.3g} s, load {load:.3g} F: {error}") from None
    return {"runs": len(points), "pins": {cell.reset: pin}, "arcs": [{
        "related_pin": cell.reset, "pin": cell.output, "timing_type": "clear", "timing_sense": "positive_unate",
        "slews_ns": list(SLEWS_NS), "loads_pf": list(LOADS_PF),
        "delay_ns": {"cell_fall": tables["cell_fall"]}, "transition_ns": {"fall_transition": tables["fall_transition"]},
        "slower_state": tables["state"], "runs_again": again,
    }]}


def reset_pin_figures(cell, wave, vdd, windows):
    """Capacitance and energy of RESET_B from its last pulse, each edge's energy less that of the
    quiet stretch before it."""
    t, reset, supply, current = wave["time"], wave[f"v({cell.reset.lower()})"], wave["i(vsupply)"], wave["i(vreset)"]
    for node in (probe(cell), cell.output):
        measure.check_settled(float(np.interp(windows["fall"][0], t, wave[f"v({node.lower()})"])), vdd, -1, f"{node} before the quiet pulse")
    baseline = measure.supply_energy(t, supply, vdd, *windows["quiet"])
    return {
        "direction": "input",
        "rise_capacitance_pf": measure.charge_over_swing(t, current, reset, vdd, *windows["rise"]) * 1e12,
        "fall_capacitance_pf": measure.charge_over_swing(t, current, reset, vdd, *windows["fall"]) * 1e12,
        "capacitance_at": {"slew_ns": CAPACITANCE_SLEW_NS, "clock": "low"},
        "energy_pj": {"rise": (measure.supply_energy(t, supply, vdd, *windows["rise"]) - baseline) * 1e12,
                      "fall": (measure.supply_energy(t, supply, vdd, *windows["fall"]) - baseline) * 1e12},
    }


def pin_figures(cell, wave, vdd, rises, falls, idle_edge, cycles, data_edges):
    """Clock capacitance on the idle edge, data capacitance and energy on the data edges, which
    come while the clock is low and the first stage's master follows D. At the slow corner the
    clock's own current still flows when D moves, so D's energy is taken less that of the same
    stretch of the first low phase, where D stays."""
    t = wave["time"]
    clock, data, supply = wave[f"v({cell.clock.lower()})"], wave[f"v({cell.data.lower()})"], wave["i(vsupply)"]
    clock_current, data_current = wave["i(vclock)"], wave["i(vdata)"]
    up, down = data_edges
    baseline_start = rises[1] - DATA_LEAD
    baseline = measure.supply_energy(t, supply, vdd, baseline_start, rises[1])
    next_rise = {edge: min(rise for rise in rises if rise > edge) for edge in data_edges}
    for edge in data_edges:
        if abs(next_rise[edge] - edge - DATA_LEAD) > 1e-15:
            raise measure.MeasureError(f"D moves {(next_rise[edge] - edge) * 1e9:.3f} ns before the clock, not {DATA_LEAD * 1e9:g} ns")
    return {
        cell.clock: {
            "direction": "input", "clock": True,
            "rise_capacitance_pf": measure.charge_over_swing(t, clock_current, clock, vdd, rises[idle_edge], falls[idle_edge]) * 1e12,
            "fall_capacitance_pf": measure.charge_over_swing(t, clock_current, clock, vdd, falls[idle_edge], cycles[idle_edge]) * 1e12,
            "capacitance_at": {"slew_ns": CAPACITANCE_SLEW_NS, "load_pf": LOADS_PF[0]},
        },
        cell.data: {
            "direction": "input",
            "rise_capacitance_pf": measure.charge_over_swing(t, data_current, data, vdd, up, next_rise[up]) * 1e12,
            "fall_capacitance_pf": measure.charge_over_swing(t, data_current, data, vdd, down, next_rise[down]) * 1e12,
            "capacitance_at": {"slew_ns": DATA_SLEW_NS, "clock": "low"},
            "energy_pj": {"rise": (measure.supply_energy(t, supply, vdd, up, next_rise[up]) - baseline) * 1e12,
                          "fall": (measure.supply_energy(t, supply, vdd, down, next_rise[down]) - baseline) * 1e12},
        },
    }


# LEAKAGE
# The inner nets of whs_sync2_1 for each state of CLK, D and Q, with the first stage holding D.
# With CLK low the second stage's master follows q1, and with CLK high it holds Q.

def sync2_nets(clock, data, output):
    nets = {"m1": data, "m1_b": 1 - data, "s1": 1 - data, "q1": data, "s2": 1 - output, "s2_b": output}
    held = output if clock else data
    nets.update({"m2": held, "m2_b": 1 - held})
    return nets


def sync2r_nets(clock, data, output, reset):
    """The same with the clear. While RESET_B is low, q1 and Q are low, and the first stage's
    master is cleared with CLK high and follows D with CLK low."""
    if reset:
        return {**sync2_nets(clock, data, output), "rst": 0}
    master = 0 if clock else data
    return {"m1": master, "m1_b": 1 - master, "s1": 1, "q1": 0, "m2": 0, "m2_b": 1, "s2": 1, "s2_b": 0, "rst": 1}


def leakage_states(cell):
    """Levels of the pins and the inner nets in each leakage state. Q is low while RESET_B is."""
    states = []
    for clock in (0, 1):
        for data in (0, 1):
            if cell.reset:
                for reset, output in ((1, 0), (1, 1), (0, 0)):
                    pins = {cell.clock: clock, cell.data: data, cell.reset: reset, cell.output: output}
                    states.append((pins, STATE_NETS[cell.name](clock, data, output, reset)))
                continue
            for output in (0, 1):
                states.append(({cell.clock: clock, cell.data: data, cell.output: output}, STATE_NETS[cell.name](clock, data, output)))
    return states


STATE_NETS = {"whs_sync2_1": sync2_nets, "whs_sync2r_1": sync2r_nets}


def pin_job(cell, corner, extracted, folder):
    """Leakage in each state of the pins, from operating points with the inner nets set to it."""
    cell = SEQUENTIAL[cell]
    states = leakage_states(cell)
    names = [f"leakage_{index}.raw" for index in range(len(states))]
    inputs = [pin for pin in (cell.clock, cell.data, cell.reset) if pin]
    nets = list(states[0][1])
    nodeset = " ".join(f"v(xcell.{net})={{{net}_level*vdd}}" for net in nets)
    parameters = " ".join(f"{name}_level=0" for name in [pin.lower() for pin in inputs] + nets)
    sources = "".join(f"v{pin.lower()} {pin} 0 dc {{{pin.lower()}_level*vdd}}\n" for pin in inputs)
    control = ""
    for (pins, levels), name in zip(states, names):
        control += "".join(f"alterparam {pin.lower()}_level={pins[pin]}\n" for pin in inputs)
        control += "".join(f"alterparam {net}_level={level}\n" for net, level in levels.items())
        control += f"reset\nop\nwrite {name} i(vsupply) v({cell.output}) v({probe(cell)})\ndestroy all\n"
    deck = f"""{deck_head(cell, corner, extracted, "leakage")}.param {parameters}
vsupply VPWR 0 {{vdd}}
{sources}{instance(extracted, cell.name)}
.nodeset {nodeset}
.control
{control}.endc
.end
"""
    waves = spice.run(deck, folder, names)
    leakage = []
    for (pins, levels), name in zip(states, names):
        wave = waves[name]
        try:
            measure.check_settled(float(wave[f"v({cell.output.lower()})"][0]), corner.vdd, 1 if pins[cell.output] else -1, f"{cell.output} in its leakage state")
            measure.check_settled(float(wave[f"v({probe(cell).lower()})"][0]), corner.vdd, 1 if levels[cell.first_stage] else -1,
                                  f"{cell.first_stage} in its leakage state")
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{folder}: {error}") from None
        when = "&".join(("" if level else "!") + pin for pin, level in pins.items())
        leakage.append({"when": when, "nw": -corner.vdd * float(wave["i(vsupply)"][0]) * 1e9})
    return {"runs": len(states), "leakage": leakage}


JOBS = {"delay": delay_job, "pin": pin_job, "constraint": constraint_job, "clear": clear_job, "pulse": pulse_job,
        "recovery": recovery_job, "removal": removal_job}

import time
from dataclasses import dataclass

import numpy as np

from whetsync.char import cells, measure, sequential, spice
from whetsync.char.combinational import ramp_time

# STIMULUS
# Every cycle starts at the foot of a rising clock ramp, where the cell is quiet, so the energy
# windows never cut an edge. D moves a quarter period after each rising edge, far from both.
PERIOD = 10e-9                      # s, 100 MHz
DUTY = 0.5
CLOCK_SLEW = sequential.CONSTRAINT_CLOCK_SLEW_NS * 1e-9
DATA_SLEW = sequential.CONSTRAINT_DATA_SLEW_NS * 1e-9
LOAD = sequential.CONSTRAINT_LOAD_PF * 1e-12
CLOCK_START = 0.5e-9                # s, foot of the first rising ramp
DATA_DELAY = PERIOD / 4             # from a clock edge's 50% point to a data edge's
TAIL = 20e-12                       # past the last window, so no window ends on the last time point

# TIME STEP
# Halving 30 ps moved no figure of either subject by more than 0.3% at tt, and halving 35 ps moved
# the pair's toggling energy by 0.7%. At 20 ps ngspice stopped both subjects with a timestep too
# small on a clock edge, so a new step must be tried on both subjects at both corners.
MAX_STEP = 30e-12
RUNS = ("low", "high", "toggle")
TITLE = "whetsync clock load and energy"

# PORTS
# Asynchronous controls are held inactive at VPWR in the cell and in its kit reference alike.
HELD_HIGH = ("RESET_B", "SET_B")


@dataclass(frozen=True)
class Chain:
    cell: str
    copies: int                     # chained D to Q, the last driving Q
    rest: dict                      # level (0 or 1) of each net of one copy for the .nodeset, by its name in the cell


# LENGTH
# Cycles to settle from the operating point, and cycles measured after them.
@dataclass(frozen=True)
class Length:
    settle: int
    measured: int


LONG = Length(5, 20)
SHORT = Length(3, 8)
LENGTH = SHORT


def clock_edges(length=LENGTH):
    """Feet of the rising and of the falling clock ramps, and the end of the last measured cycle."""
    cycles = length.settle + length.measured
    rises = [CLOCK_START + index * PERIOD for index in range(cycles + 1)]
    falls = [rise + DUTY * PERIOD for rise in rises]
    return rises[:cycles], falls[:cycles], rises[cycles]


def measured_window(length=LENGTH):
    rises, _, end = clock_edges(length)
    return rises[length.settle], end


def clock_points(vdd, length=LENGTH):
    ramp = ramp_time(CLOCK_SLEW)
    points = [(0.0, 0.0)]
    for rise, fall in zip(*clock_edges(length)[:2]):
        points += [(rise, 0.0), (rise + ramp, vdd), (fall, vdd), (fall + ramp, 0.0)]
    return points


def data_points(run, vdd, length=LENGTH):
    """D held low or high, or moving once a cycle from low."""
    if run != "toggle":
        level = vdd if run == "high" else 0.0
        return [(0.0, level), (1.0, level)]
    clock_ramp, data_ramp = ramp_time(CLOCK_SLEW), ramp_time(DATA_SLEW)
    points, level = [(0.0, 0.0)], 0.0
    for rise in clock_edges(length)[0]:
        start = rise + clock_ramp / 2 + DATA_DELAY - data_ramp / 2
        points += [(start, level), (start + data_ramp, vdd - level)]
        level = vdd - level
    return points


def pwl(points):
    return " ".join(f"{at!r} {value!r}" for at, value in points)


# DECK
def instance_name(subject, copy):
    return "xcell" if subject.copies == 1 else f"x{copy}"


def rest_nodes(subject):
    """Every rest net of every copy, by its hierarchical name, with its level."""
    return {f"{instance_name(subject, copy)}.{net}": level
            for copy in range(1, subject.copies + 1) for net, level in subject.rest.items()}


def supply_nodes(subject, supplies):
    """Node of each further supply port of each copy, by (port, copy): the port's name, with the
    copy's number after it where there are two copies."""
    return {(port, copy): port.lower() if subject.copies == 1 else f"{port.lower()}_{copy}"
            for copy in range(1, subject.copies + 1) for port in supplies}


def port_node(subject, port, copy, extra):
    """The deck's node on one port of one copy. A port that the bench does not know fails, so a
    new control pin is never left floating."""
    if port == "CLK":
        return "CLK"
    if port == "D":
        return "D" if copy == 1 else f"q{copy - 1}"
    if port == "Q":
        return "Q" if copy == subject.copies else f"q{copy}"
    if (port, copy) in extra:
        return extra[port, copy]
    if port in cells.SUPPLY_NODES:
        return cells.SUPPLY_NODES[port]
    if port in HELD_HIGH:
        return "VPWR"
    raise cells.CellError(f"{subject.cell}: port {port} is not CLK, D, Q, a supply or one of {', '.join(HELD_HIGH)}")


def deck(subject, netlist, head, vdd, step=MAX_STEP, runs=RUNS, length=LENGTH, supplies=(), prefix=""):
    """The subject and its load, with one transient a run, each into its own raw file. Every port
    in supplies is a further supply port of the subject, whose node of each copy has its own
    source at VDD."""
    ports = cells.ports(netlist, subject.cell)
    extra = supply_nodes(subject, supplies)
    lines = [f"* {TITLE}, {subject.cell}", head.rstrip("\n"), "vsupply VPWR 0 {vdd}",
             *(f"v{node} {node} 0 {{vdd}}" for node in extra.values()),
             f"vclock CLK 0 pwl({pwl(clock_points(vdd, length))})", "vdata D 0 pwl(0 0 1 0)"]
    for copy in range(1, subject.copies + 1):
        nodes = " ".join(port_node(subject, port, copy, extra) for port in ports)
        lines.append(f"{instance_name(subject, copy)} {nodes} {subject.cell}")
    lines.append(f"cload Q 0 {LOAD!r}")
    rest = rest_nodes(subject)
    if rest:
        lines.append(".nodeset " + " ".join(f"v({net})={level * vdd!r}" for net, level in rest.items()))
    step, stop = sequential.whole_steps(measured_window(length)[1] + TAIL, step)
    currents = "".join(f" i(v{node})" for node in extra.values())
    lines.append(".control")
    # reset puts vdata back as the netlist gives it, so each run's D comes after it
    for run in runs:
        lines += ["reset", f"alter @vdata[pwl] = [ {pwl(data_points(run, vdd, length))} ]", f"tran {step}f {stop}f 0 {step}f",
                  f"write {prefix}{run}.raw v(clk) v(d) v(q) i(vsupply) i(vclock) i(vdata){currents}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", stop * 1e-15


def simulate(subject, corner, netlist, head, folder, step=MAX_STEP, runs=RUNS, length=LENGTH):
    text, end = deck(subject, netlist, head, corner.vdd, step, runs, length)
    names = [f"{run}.raw" for run in runs]
    waves = spice.run(text, folder, names, {name: end for name in names})
    return {run: waves[f"{run}.raw"] for run in runs}


# FIGURES
def vector(wave, name):
    if name not in wave:
        raise spice.SpiceError(f"the run wrote no vector {name}")
    return wave[name]


def clock_capacitance(wave, vdd, length=LENGTH):
    """Charge from the clock source over each measured rising and falling edge, over the swing,
    each averaged over the measured cycles."""
    t, clock, current = vector(wave, "time"), vector(wave, "v(clk)"), vector(wave, "i(vclock)")
    rises, falls, end = clock_edges(length)
    starts = rises[length.settle:]
    rise = [measure.charge_over_swing(t, current, clock, vdd, start, fall) for start, fall in zip(starts, falls[length.settle:])]
    fall = [measure.charge_over_swing(t, current, clock, vdd, fall, stop) for fall, stop in zip(falls[length.settle:], starts[1:] + [end])]
    return float(np.mean(rise)), float(np.mean(fall))


def cycle_energy(wave, vdd, length=LENGTH, source="vsupply"):
    """Energy from VPWR, or from another supply source, over the measured cycles, a cycle."""
    start, stop = measured_window(length)
    return measure.supply_energy(vector(wave, "time"), vector(wave, f"i({source})"), vdd, start, stop) / length.measured


def idle_energy(low, high):
    return (low + high) / 2


def rising_windows(points, start, stop):
    """Each rising ramp of a pwl whose foot lies in [start, stop), from its foot to the foot of the
    next falling ramp or to stop."""
    windows, rising = [], None
    for (at, value), (after, next_value) in zip(points, points[1:]):
        if next_value > value and rising is None and start <= at < stop:
            rising = at
        elif next_value < value and rising is not None:
            windows.append((rising, min(at, stop)))
            rising = None
    if rising is not None:
        windows.append((rising, stop))
    return windows


def driver_energy(wave, vdd, points, source, length=LENGTH):
    """VDD times the charge that an input's source delivers on its rising edges in the measured
    cycles, a cycle. The charge of a whole cycle comes back on the falling edge, so only the
    rising edges are taken, as a driver on VPWR pays for them."""
    start, stop = measured_window(length)
    t, current = vector(wave, "time"), vector(wave, f"i({source})")
    windows = rising_windows(points, start, stop)
    if not windows:
        raise measure.MeasureError(f"the source {source} has no rising edge in the measured cycles")
    return sum(measure.supply_energy(t, current, vdd, foot, end) for foot, end in windows) / length.measured


def drivers(waves, vdd, length=LENGTH):
    """The drivers' energy a cycle: CLK's in each run, and D's in the toggling run."""
    clock = clock_points(vdd, length)
    found = {run: driver_energy(waves[run], vdd, clock, "vclock", length) for run in waves}
    if "toggle" in waves:
        found["data"] = driver_energy(waves["toggle"], vdd, data_points("toggle", vdd, length), "vdata", length)
    return found


def check_idle(wave, vdd, level, length=LENGTH):
    """Q at its rail, within 10% of VDD, through every measured cycle."""
    times, values = measure.window(vector(wave, "time"), vector(wave, "v(q)"), *measured_window(length))
    rail = level * vdd
    worst = int(np.argmax(np.abs(values - rail)))
    if abs(values[worst] - rail) > measure.SETTLED * vdd:
        raise measure.MeasureError(f"with D held {'high' if level else 'low'}, Q is at {values[worst]:.4g} V at "
                                   f"{times[worst] * 1e9:.3f} ns, more than {measure.SETTLED:.0%} of VDD from {rail:g} V")


def check_toggle(wave, vdd, length=LENGTH):
    """Q rises and falls through 50% once in each pair of measured cycles."""
    t, output = vector(wave, "time"), vector(wave, "v(q)")
    rises, _, end = clock_edges(length)
    starts = rises[length.settle::2]
    for start, stop in zip(starts, starts[1:] + [end]):
        times, values = measure.window(t, output, start, stop)
        senses = sorted(sense for _, sense in measure.crossings(times, values, measure.DELAY_LEVEL * vdd))
        if senses != [-1, 1]:
            found = f"{senses.count(1)} rising and {senses.count(-1)} falling"
            raise measure.MeasureError(f"with D toggling, Q has {found} edges from {start * 1e9:.1f} to {stop * 1e9:.1f} ns, "
                                       f"where one of each is needed")


def evaluate(waves, vdd, length=LENGTH):
    """Figures of the three runs, in F and J, after the checks of Q."""
    check_idle(waves["low"], vdd, 0, length)
    check_idle(waves["high"], vdd, 1, length)
    check_toggle(waves["toggle"], vdd, length)
    rise, fall = clock_capacitance(waves["low"], vdd, length)
    low, high = cycle_energy(waves["low"], vdd, length), cycle_energy(waves["high"], vdd, length)
    driven = drivers(waves, vdd, length)
    clock_idle = idle_energy(driven["low"], driven["high"])
    return {"cap_f": (rise + fall) / 2, "cap_rise_f": rise, "cap_fall_f": fall, "energy_low_j": low, "energy_high_j": high,
            "energy_idle_j": idle_energy(low, high), "energy_toggle_j": cycle_energy(waves["toggle"], vdd, length),
            "clock_drive_idle_j": clock_idle, "clock_drive_toggle_j": driven["toggle"], "data_drive_toggle_j": driven["data"],
            "drivers_idle_j": clock_idle, "drivers_toggle_j": driven["toggle"] + driven["data"]}


def pin_capacitance(subject, corner, netlist, head, folder, length=LENGTH):
    """The clock pin capacitance of the bench, from its run with D held low alone."""
    wave = simulate(subject, corner, netlist, head, folder, runs=("low",), length=length)["low"]
    check_idle(wave, corner.vdd, 0, length)
    return sum(clock_capacitance(wave, corner.vdd, length)) / 2


def measure_subject(subject, corner, netlist, head, folder, length=LENGTH):
    started = time.monotonic()
    found = evaluate(simulate(subject, corner, netlist, head, folder, length=length), corner.vdd, length)
    return {**found, "runs": len(RUNS), "minutes": (time.monotonic() - started) / 60}

import argparse
import json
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
from whetsync.study.constraints import signoff_corner
from whetsync.study.schmitt import StudyError, fail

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


# LENGTH
# Cycles to settle from the operating point, and cycles measured after them.
@dataclass(frozen=True)
class Length:
    settle: int
    measured: int


LONG = Length(5, 20)
SHORT = Length(3, 8)
LENGTH = SHORT
AGREEMENT = 0.01                    # largest share by which a shorter length may move a figure to be taken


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
def supply_nodes(subject, supplies):
    """Node of each further supply port of each copy, by (port, copy): the port's name, with the
    copy's number after it where there are two copies."""
    return {(port, copy): port.lower() if subject.copies == 1 else f"{port.lower()}_{copy}"
            for copy in range(1, subject.copies + 1) for port in supplies}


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
        nodes = {"D": "D" if copy == 1 else f"q{copy - 1}", "Q": "Q" if copy == subject.copies else f"q{copy}",
                 **{port: extra[port, copy] for port in supplies}}
        name = "xcell" if subject.copies == 1 else f"x{copy}"
        lines.append(f"{name} {' '.join(nodes.get(port, cells.SUPPLY_NODES.get(port, port)) for port in ports)} {subject.cell}")
    lines.append(f"cload Q 0 {LOAD!r}")
    lines.append(".nodeset " + " ".join(f"v({net})={level * vdd!r}" for net, level in meta.rest_nets(subject).items()))
    step, stop = sequential.whole_steps(measured_window(length)[1] + TAIL, step)
    currents = "".join(f" i(v{node})" for node in extra.values())
    lines.append(".control")
    # reset puts vdata back as the netlist gives it, so each run's D comes after it
    for run in runs:
        lines += ["reset", f"alter @vdata[pwl] = [ {pwl(data_points(run, vdd, length))} ]", f"tran {step}f {stop}f 0 {step}f",
                  f"write {prefix}{run}.raw v(clk) v(d) v(q) i(vsupply) i(vclock){currents}", "destroy all"]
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
    return {"cap_f": (rise + fall) / 2, "cap_rise_f": rise, "cap_fall_f": fall, "energy_low_j": low, "energy_high_j": high,
            "energy_idle_j": idle_energy(low, high), "energy_toggle_j": cycle_energy(waves["toggle"], vdd, length)}


def pin_capacitance(subject, corner, netlist, head, folder, length=LENGTH):
    """The clock pin capacitance of the bench, from its run with D held low alone."""
    wave = simulate(subject, corner, netlist, head, folder, runs=("low",), length=length)["low"]
    check_idle(wave, corner.vdd, 0, length)
    return sum(clock_capacitance(wave, corner.vdd, length)) / 2


def measure_subject(subject, corner, netlist, head, folder, length=LENGTH):
    started = time.monotonic()
    found = evaluate(simulate(subject, corner, netlist, head, folder, length=length), corner.vdd, length)
    return {**found, "runs": len(RUNS), "minutes": (time.monotonic() - started) / 60}


def describe(subject, corner, found, length=LENGTH):
    return [f"{subject.name} at {corner.name}: clock pin {found['cap_rise_f'] * 1e15:.3f} fF rising, {found['cap_fall_f'] * 1e15:.3f} fF falling",
            f"{subject.name} at {corner.name}: {found['energy_low_j'] * 1e15:.2f} fJ a cycle with D low, {found['energy_high_j'] * 1e15:.2f} fJ "
            f"with D high, {found['energy_toggle_j'] * 1e15:.2f} fJ with D toggling, over {length.measured} cycles after {length.settle}"]


# REFERENCE
KEYS = ("cap_f", "cap_rise_f", "cap_fall_f", "energy_low_j", "energy_high_j", "energy_idle_j", "energy_toggle_j")


def reference_path(folder, cell, corner):
    return Path(folder) / f"clock_{meta.SUBJECTS[cell].name}_{corner.name}.json"


def read_reference(path, corner):
    """The kit reference's figures at this corner, each a positive number."""
    figures, data = meta.read_reference(path, corner, keys=KEYS, curve=False)
    for key, value in figures.items():
        if not value > 0:
            raise StudyError(f"{path}: {key} is {value}")
    return figures, data


def reference_job(job):
    """One kit reference at one corner, for the pool: its record's path, or the error's text."""
    cell, corner, netlist, out, _ = job
    subject = meta.SUBJECTS[cell]
    try:
        head = f"* clock load and energy of {cell} at {corner.name}\n{spice.header(corner)}.include {netlist}\n"
        found = measure_subject(subject, corner, netlist, head, Path(out) / f"clock_{subject.name}_{corner.name}")
    except (StudyError, cells.CellError, spice.SpiceError, measure.MeasureError, OSError) as error:
        return None, f"{subject.name} at {corner.name}: {' '.join(str(error).split())}"
    lines = describe(subject, corner, found)
    data = {"subject": subject.name, "cell": subject.cell, "netlist": str(netlist),
            "corner": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
            "figures": found, "lines": lines, "conditions": conditions()}
    path = reference_path(out, cell, corner)
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path, "\n".join(lines + [f"{subject.name} at {corner.name}: {found['runs']} runs in {found['minutes']:.2f} minutes"])


# BENCH
def conditions():
    return {"period_s": PERIOD, "duty": DUTY, "clock_slew_s": CLOCK_SLEW, "data_slew_s": DATA_SLEW, "load_f": LOAD,
            "settle_cycles": LENGTH.settle, "measured_cycles": LENGTH.measured, "max_step_s": MAX_STEP}


def figures_of(cell, reference):
    """The bench's figures, in fF, fJ and %."""
    figures = {}
    for name, key in (("cap_ff", "cap_f"), ("energy_idle_fj", "energy_idle_j"), ("energy_toggle_fj", "energy_toggle_j"),
                      ("energy_low_fj", "energy_low_j"), ("energy_high_fj", "energy_high_j")):
        figures[name] = cell[key] * 1e15
        figures[f"ref_{name}"] = reference[key] * 1e15
        if key in ("cap_f", "energy_idle_j", "energy_toggle_j"):
            figures[f"{name.rsplit('_', 1)[0]}_vs_ref_pct"] = 100 * cell[key] / reference[key]
    return figures


def printed(name, value):
    """A figure as the bench prints it. A percentage is rounded up, because every one has a
    maximum and one just past it must not print as the maximum itself."""
    if name.endswith("_pct"):
        value = math.ceil(value * 1000) / 1000
    return f"{name} = {value:.3f}"


def bench_main(arguments):
    """The bench of a cell at signoff's corner, beside the kit reference of that corner."""
    subject = meta.SUBJECTS.get(arguments.cell)
    if subject is None or arguments.cell not in meta.REFERENCE:
        raise StudyError(f"{arguments.cell}: not a synchroniser with a kit reference")
    values, corner = signoff_corner()
    reference, _ = read_reference(reference_path(arguments.out, meta.REFERENCE[arguments.cell], corner), corner)
    netlist = Path(values["netlist"]).resolve()
    head = (f"* clock load and energy of {subject.cell} at {corner.name}\n.include {Path(values['header']).resolve()}\n"
            f".param vdd={corner.vdd!r}\n.include {netlist}\n")
    folder = Path(values["dir"]).resolve()
    found = measure_subject(subject, corner, netlist, head, folder)
    figures = figures_of(found, reference)
    print("\n".join(describe(subject, corner, found)))
    for name, value in figures.items():
        print(printed(name, value))
    print(f"runs = {found['runs']}")
    print(f"minutes = {found['minutes']:.2f}")

    # The datasheet's figures. The minutes are left out, as they differ from run to run.
    runrecord.write(folder, f"clock_{subject.name}", corner, netlist, values["header"], figures,
                    cell={key: found[key] for key in KEYS}, reference=reference, conditions=conditions())


# LENGTHS
# The bench at LONG and SHORT on a cell and on its kit reference at every corner. SHORT may become
# LENGTH only where no figure moves by more than AGREEMENT.
def length_job(job):
    """One subject at one corner and length, for the pool: its figures, or the error's text."""
    cell, corner, netlist, out, length = job
    subject = meta.SUBJECTS[cell]
    try:
        head = f"* clock load and energy of {cell} at {corner.name}\n{spice.header(corner)}.include {netlist}\n"
        folder = Path(out) / f"{subject.name}_{corner.name}_{length.settle}_{length.measured}"
        return measure_subject(subject, corner, netlist, head, folder, length), None
    except (StudyError, cells.CellError, spice.SpiceError, measure.MeasureError, OSError) as error:
        return None, f"{subject.name} at {corner.name}, {length.measured} cycles after {length.settle}: {' '.join(str(error).split())}"


def differences(found):
    """Rows of subject, corner, figure, its value at LONG and at SHORT and the share by which
    SHORT moves it, from found[subject, corner] = (long figures, short figures), and the row of
    the largest share."""
    rows = []
    for (subject, corner), pair in found.items():
        for key in KEYS:
            values = []
            for figures in pair:
                value = figures.get(key) if isinstance(figures, dict) else None
                if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                    raise StudyError(f"{subject} at {corner}: {key} is {value!r}, where a positive number is needed")
                values.append(float(value))
            rows.append((subject, corner, key, values[0], values[1], abs(values[1] - values[0]) / values[0]))
    if not rows:
        raise StudyError("no figures to compare")
    return rows, max(rows, key=lambda row: row[-1])


def lengths_main(arguments):
    reference = meta.REFERENCE.get(arguments.cell)
    if reference is None:
        raise StudyError(f"{arguments.cell}: not a synchroniser with a kit reference")
    netlists = {arguments.cell: arguments.netlist, reference: arguments.reference_netlist}
    for cell, netlist in netlists.items():
        if not netlist or not Path(netlist).is_file():
            raise StudyError(f"{cell}: no extracted netlist {netlist}")
    jobs = [(cell, corner, Path(netlist).resolve(), arguments.out, length)
            for cell, netlist in netlists.items() for corner in spice.corners().values() for length in (LONG, SHORT)]
    with multiprocessing.Pool(min(len(jobs), len(os.sched_getaffinity(0)))) as pool:
        results = pool.map(length_job, jobs)
    failed = [error for _, error in results if error]
    if failed:
        raise StudyError("; ".join(failed))
    found = {}
    for (cell, corner, *_), (figures, _) in zip(jobs, results):
        found.setdefault((meta.SUBJECTS[cell].name, corner.name), []).append(figures)
    rows, worst = differences(found)
    print(f"| subject | corner | figure | {LONG.measured} after {LONG.settle} | {SHORT.measured} after {SHORT.settle} | difference |")
    print("|---|---|---|---|---|---|")
    for subject, corner, key, long, short, share in rows:
        scale = 1e15
        print(f"| {subject} | {corner} | {key.removesuffix('_f').removesuffix('_j')} ({'fF' if key.endswith('_f') else 'fJ'}) | "
              f"{long * scale:.3f} | {short * scale:.3f} | {share:.3%} |")
    verdict = "within" if worst[-1] <= AGREEMENT else "beyond"
    print(f"largest difference: {worst[-1]:.3%} ({worst[0]} at {worst[1]}, {worst[2]}), {verdict} {AGREEMENT:.0%}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m whetsync.study.clock",
                                     description="Clock pin capacitance and energy a cycle of a synchroniser beside its kit reference (bench), of the kit reference (reference), or of both at two bench lengths (lengths).")
    parser.add_argument("mode", choices=("bench", "reference", "lengths"))
    parser.add_argument("cell")
    parser.add_argument("--out", default="build/study", help="folder of the kit references, or of the runs of lengths")
    parser.add_argument("--netlist", help="extracted netlist of a kit reference or, for lengths, of the cell; a bench takes $SIGNOFF_NETLIST")
    parser.add_argument("--reference-netlist", help="for lengths, the extracted netlist of the cell's kit reference")
    arguments = parser.parse_args(argv)
    try:
        if arguments.mode == "reference":
            meta.reference_main(arguments, reference_job)
        elif arguments.mode == "lengths":
            lengths_main(arguments)
        else:
            bench_main(arguments)
    except (ValueError, StudyError, cells.CellError, spice.SpiceError, measure.MeasureError, OSError) as error:
        return fail("clock", error)
    return 0


if __name__ == "__main__":
    sys.exit(main())

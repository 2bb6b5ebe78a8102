import argparse
import json
import math
import multiprocessing
import os
import sys
from pathlib import Path

from whetsync.char import cells, clockload, measure, spice
from whetsync.char.clockload import LENGTH, LONG, SHORT, measure_subject
from whetsync.study import meta, runrecord
from whetsync.study.constraints import signoff_corner
from whetsync.study.bench import StudyError, fail

AGREEMENT = 0.01                    # largest share by which a shorter length may move a figure to be taken


def describe(subject, corner, found, length=LENGTH):
    drivers = (f"{subject.name} at {corner.name}: drivers {found['drivers_idle_j'] * 1e15:.2f} fJ a cycle with D idle (CLK alone), "
               f"{found['drivers_toggle_j'] * 1e15:.2f} fJ with D toggling (CLK {found['clock_drive_toggle_j'] * 1e15:.2f}, "
               f"D {found['data_drive_toggle_j'] * 1e15:.2f})")
    return [f"{subject.name} at {corner.name}: clock pin {found['cap_rise_f'] * 1e15:.3f} fF rising, {found['cap_fall_f'] * 1e15:.3f} fF falling",
            f"{subject.name} at {corner.name}: {found['energy_low_j'] * 1e15:.2f} fJ a cycle with D low, {found['energy_high_j'] * 1e15:.2f} fJ "
            f"with D high, {found['energy_toggle_j'] * 1e15:.2f} fJ with D toggling, over {length.measured} cycles after {length.settle}",
            drivers]


# REFERENCE
KEYS = ("cap_f", "cap_rise_f", "cap_fall_f", "energy_low_j", "energy_high_j", "energy_idle_j", "energy_toggle_j",
        "clock_drive_idle_j", "clock_drive_toggle_j", "data_drive_toggle_j", "drivers_idle_j", "drivers_toggle_j")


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
    return {"period_s": clockload.PERIOD, "duty": clockload.DUTY, "clock_slew_s": clockload.CLOCK_SLEW,
            "data_slew_s": clockload.DATA_SLEW, "load_f": clockload.LOAD, "settle_cycles": LENGTH.settle,
            "measured_cycles": LENGTH.measured, "max_step_s": clockload.MAX_STEP}


def with_drivers(found):
    """Energies a cycle with the drivers' share added, in J."""
    return {"energy_idle_with_drivers_j": found["energy_idle_j"] + found["drivers_idle_j"],
            "energy_toggle_with_drivers_j": found["energy_toggle_j"] + found["drivers_toggle_j"]}


def figures_of(cell, reference):
    """The bench's figures, in fF, fJ and %."""
    cell, reference = {**cell, **with_drivers(cell)}, {**reference, **with_drivers(reference)}
    compared = ("cap_f", "energy_idle_j", "energy_toggle_j", "energy_idle_with_drivers_j", "energy_toggle_with_drivers_j")
    figures = {}
    for name, key in (("cap_ff", "cap_f"), ("energy_idle_fj", "energy_idle_j"), ("energy_toggle_fj", "energy_toggle_j"),
                      ("energy_low_fj", "energy_low_j"), ("energy_high_fj", "energy_high_j"),
                      ("drivers_idle_fj", "drivers_idle_j"), ("drivers_toggle_fj", "drivers_toggle_j"),
                      ("energy_idle_with_drivers_fj", "energy_idle_with_drivers_j"),
                      ("energy_toggle_with_drivers_fj", "energy_toggle_with_drivers_j")):
        figures[name] = cell[key] * 1e15
        figures[f"ref_{name}"] = reference[key] * 1e15
        if key in compared:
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

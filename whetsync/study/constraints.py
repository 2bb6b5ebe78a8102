import argparse
import math
import os
import sys
from pathlib import Path

from whetsync.char import cells, constraint, measure, sequential, spice
from whetsync.study.bench import ENVIRONMENT, StudyError, fail, report
from whetsync.views import verilog
from whetsync.views.liberty import library_name

SHORT = 0.3                         # share of a constraint by which the data edge is moved towards failure
# The characteriser leaves the recovery and the removal on the edge of their rules, and signoff's
# header is not the characteriser's, so the runs at them are allowed a hair past it: clock-to-q1
# 0.5 ps past the pushout, and q1's peak 0.1% of VDD past the limit.
RECOVERY_SLACK = 0.5e-12
REMOVAL_SLACK = 0.001
CHECKS = {"setup_rising": "setup", "hold_rising": "hold"}
RELEASES = {"recovery_rising": "recovery", "removal_rising": "removal"}
EDGES = {"rise_constraint": 1, "fall_constraint": -1}
FAILURES = (StudyError, cells.CellError, spice.SpiceError, measure.MeasureError, OSError)


def liberty_cell(path, cell):
    """The one group of a cell in a Liberty file."""
    path = Path(path)
    try:
        library = verilog.read_library(path)
    except verilog.VerilogError as error:
        raise StudyError(str(error)) from None
    groups = [group for group in library.get_groups("cell") if group.args and str(group.args[0]).strip('"') == cell]
    if len(groups) != 1:
        raise StudyError(f"{path}: {len(groups)} cells named {cell}")
    return groups[0]


def one_number(timing, name, what, path):
    """The one value of a scalar constraint table, or a StudyError."""
    tables = timing.get_groups(name)
    try:
        values = tables[0].get_array("values") if len(tables) == 1 else None
        number = float(values.flat[0]) if values is not None and values.size == 1 else math.nan
    except (ValueError, TypeError):
        number = math.nan
    if not math.isfinite(number):
        raise StudyError(f"{path}: the {what} is not one number")
    return number


def read_constraints(path, cell, data, clock):
    """Setup and hold of data against clock from a Liberty file, by side and data edge, in s."""
    path = Path(path)
    found = {}
    for pin in liberty_cell(path, cell).get_groups("pin"):
        if str(pin.args[0]).strip('"') != data:
            continue
        for timing in pin.get_groups("timing"):
            kind = str(timing["timing_type"]).strip('"')
            if kind not in CHECKS or str(timing["related_pin"]).strip('"') != clock:
                continue
            for name, edge in EDGES.items():
                number = one_number(timing, name, f"{kind} {name} of {cell} {data}", path)
                key = (CHECKS[kind], edge)
                if key in found:
                    raise StudyError(f"{path}: {cell} {data} holds two {kind} {name}")
                found[key] = number * 1e-9
    missing = [f"{side} of {data} {measure.sense_name(edge)}" for side in CHECKS.values() for edge in EDGES.values() if (side, edge) not in found]
    if missing:
        raise StudyError(f"{path}: {cell} has no {', '.join(missing)}")
    return found


def read_releases(path, cell, reset, clock):
    """Recovery and removal of the release of reset against clock from a Liberty file, in s."""
    path = Path(path)
    found = {}
    for pin in liberty_cell(path, cell).get_groups("pin"):
        if str(pin.args[0]).strip('"') != reset:
            continue
        for timing in pin.get_groups("timing"):
            kind = str(timing["timing_type"]).strip('"')
            if kind not in RELEASES or str(timing["related_pin"]).strip('"') != clock:
                continue
            if RELEASES[kind] in found:
                raise StudyError(f"{path}: {cell} {reset} holds two {kind}")
            found[RELEASES[kind]] = one_number(timing, "rise_constraint", f"{kind} rise_constraint of {cell} {reset}", path) * 1e-9
    missing = [side for side in RELEASES.values() if side not in found]
    if missing:
        raise StudyError(f"{path}: {cell} has no {' or '.join(missing)} of {reset}")
    return found


def signoff_corner(arguments=None):
    """The files and the corner that signoff hands a bench command, each of the first also given
    by an option of the same name where arguments has one."""
    values = {key: getattr(arguments, key, None) or os.environ.get(variable) for key, variable in ENVIRONMENT.items()}
    for name in ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_TEMP"):
        values[name] = os.environ.get(name)
    missing = [key for key, value in values.items() if not value]
    if missing:
        raise StudyError(f"no {' '.join(missing)} given")
    return values, spice.Corner(values["SIGNOFF_CORNER"], values["SIGNOFF_PROCESS"], float(values["vdd"]), float(values["SIGNOFF_TEMP"]))


def corner_liberty(folder, corner):
    return Path(folder) / f"{library_name({'process': corner.process, 'temp': corner.temp, 'vdd': corner.vdd})}.lib"


def short_of(value):
    """The constraint moved by SHORT of its size towards failure, whatever its sign."""
    return value - SHORT * abs(value)


def judge(side, edge, far, at_limit, short):
    """Verdicts of one constraint: the cell captures at it, and is disturbed SHORT of it (a failed
    capture, or clock-to-q1 more than the pushout above its value at the far offset)."""
    if far is None:
        raise measure.MeasureError(f"the cell fails to capture at the far offset on the {side} side of D {measure.sense_name(edge)}")
    works = at_limit is not None
    disturbed = short is None or short > (1 + constraint.PUSHOUT) * far
    return works, disturbed


def offsets_of(side, value, far=sequential.FAR):
    sign = constraint.SIDES[side]
    return [sign * far, sign * value, sign * short_of(value)]


def judge_recovery(far, at_limit, short):
    """Verdicts of the recovery: q1 takes D's high level at it with no more than the pushout
    above its far clock-to-q1, and SHORT of it q1 misses or is pushed out more."""
    if far is None:
        raise measure.MeasureError("q1 does not take D's high level at the far release")
    target = (1 + constraint.PUSHOUT) * far
    return at_limit is not None and at_limit <= target + RECOVERY_SLACK, short is None or short > target


def judge_removal(far, at_limit, short):
    """Verdicts of the removal: q1 stays within the peak limit of ground at it, and SHORT of it
    q1 rises past the limit."""
    if far > constraint.PEAK_LIMIT:
        raise measure.MeasureError(f"q1 rises to {far:.1%} of VDD at the far release, more than {constraint.PEAK_LIMIT:.0%}")
    return at_limit <= constraint.PEAK_LIMIT + REMOVAL_SLACK, short > constraint.PEAK_LIMIT


def release_runs(cell, corner, netlist, folder, head, limits):
    """q1 at the far release, at the recovery and removal of the Liberty and SHORT of each."""
    figures = {}
    with sequential.ReleaseSession(cell, corner, netlist, folder, head=head) as session:
        delays = session.captures(offsets_of("recovery", limits["recovery"], sequential.RELEASE_FAR))
        works, disturbed = judge_recovery(*delays)
        shown = ", ".join("missed" if delay is None else f"{delay * 1e12:.1f} ps" for delay in delays)
        print(f"recovery of {cell.reset}: {limits['recovery'] * 1e12:.2f} ps in Liberty; clock-to-q1 far, at it and {SHORT:.0%} short: "
              f"{shown}; {'captures' if works else 'FAILS'} at it, {'disturbed' if disturbed else 'NOT DISTURBED'} short of it")
        figures["recovery_failed_at_limit"], figures["recovery_undisturbed_short"] = int(not works), int(not disturbed)
        if delays[1] is not None:
            figures["recovery_pushout_pct"] = 100 * (delays[1] / delays[0] - 1)

        peaks = session.peaks(offsets_of("removal", limits["removal"], sequential.RELEASE_FAR))
        works, disturbed = judge_removal(*peaks)
        shown = ", ".join(f"{peak:.1%}" for peak in peaks)
        print(f"removal of {cell.reset}: {limits['removal'] * 1e12:.2f} ps in Liberty; q1's peak in VDD far, at it and {SHORT:.0%} short: "
              f"{shown}; {'stays low' if works else 'RISES'} at it, {'disturbed' if disturbed else 'NOT DISTURBED'} short of it")
        figures["removal_failed_at_limit"], figures["removal_undisturbed_short"] = int(not works), int(not disturbed)
        figures["removal_peak_pct"] = 100 * peaks[1]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m whetsync.study.constraints",
                                     description="Simulate q1 at each setup, hold, recovery and removal of a cell's Liberty, and 30% short of it.")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--liberty", default="lib", help="folder of the corners' Liberty files")
    for key, variable in ENVIRONMENT.items():
        parser.add_argument(f"--{key}", help=f"default: ${variable}")
    arguments = parser.parse_args(argv)
    try:
        cell = sequential.SEQUENTIAL.get(arguments.cell)
        if cell is None:
            raise StudyError(f"{arguments.cell}: not a sequential cell")
        values, corner = signoff_corner(arguments)
        header, netlist, folder = (Path(values[key]).resolve() for key in ("header", "netlist", "dir"))
        limits = read_constraints(corner_liberty(arguments.liberty, corner), cell.name, cell.data, cell.clock)
        head = f"* constraints of {cell.name} at {corner.name}\n.include {header}\n.param vdd={corner.vdd!r}\n.include {netlist}\n"

        releases = read_releases(corner_liberty(arguments.liberty, corner), cell.name, cell.reset, cell.clock) if cell.reset else None

        failed, undisturbed = 0, 0
        with sequential.CaptureSession(cell, corner, netlist, folder, head=head) as session:
            for (side, edge), value in sorted(limits.items()):
                delays = session.captures(offsets_of(side, value), side, edge)
                works, disturbed = judge(side, edge, *delays)
                failed += not works
                undisturbed += not disturbed
                shown = ", ".join("failed" if delay is None else f"{delay * 1e12:.1f} ps" for delay in delays)
                print(f"{side} of D {measure.sense_name(edge)}: {value * 1e12:.2f} ps in Liberty; clock-to-q1 far, at it and "
                      f"{SHORT:.0%} short: {shown}; {'captures' if works else 'FAILS'} at it, {'disturbed' if disturbed else 'NOT DISTURBED'} short of it")
        figures = {"failed_at_limit": failed, "undisturbed_short": undisturbed}
        if releases:
            figures.update(release_runs(cell, corner, netlist, folder / "release", head, releases))
    except (ValueError, *FAILURES) as error:
        return fail("constraints", error)
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())

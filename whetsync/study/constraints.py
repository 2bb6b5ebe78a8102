import argparse
import math
import os
import sys
from pathlib import Path

from whetsync.char import cells, constraint, measure, sequential, spice
from whetsync.study.schmitt import ENVIRONMENT, StudyError, fail, report
from whetsync.views import verilog
from whetsync.views.liberty import library_name

SHORT = 0.3                         # share of a constraint by which the data edge is moved towards failure
CHECKS = {"setup_rising": "setup", "hold_rising": "hold"}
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
                tables = timing.get_groups(name)
                try:
                    values = tables[0].get_array("values") if len(tables) == 1 else None
                    number = float(values.flat[0]) if values is not None and values.size == 1 else math.nan
                except (ValueError, TypeError):
                    number = math.nan
                if not math.isfinite(number):
                    raise StudyError(f"{path}: the {kind} {name} of {cell} {data} is not one number")
                key = (CHECKS[kind], edge)
                if key in found:
                    raise StudyError(f"{path}: {cell} {data} holds two {kind} {name}")
                found[key] = number * 1e-9
    missing = [f"{side} of {data} {measure.sense_name(edge)}" for side in CHECKS.values() for edge in EDGES.values() if (side, edge) not in found]
    if missing:
        raise StudyError(f"{path}: {cell} has no {', '.join(missing)}")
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


def offsets_of(side, value):
    sign = constraint.SIDES[side]
    return [sign * sequential.FAR, sign * value, sign * short_of(value)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m whetsync.study.constraints",
                                     description="Simulate q1 at each setup and hold of a cell's Liberty, and 30% short of it.")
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
    except (ValueError, *FAILURES) as error:
        return fail("constraints", error)
    report({"failed_at_limit": failed, "undisturbed_short": undisturbed})
    return 0


if __name__ == "__main__":
    sys.exit(main())

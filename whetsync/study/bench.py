import sys

from whetsync.char import cells, measure, spice

# The variables through which signoff hands a bench its corner.
ENVIRONMENT = {"header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST", "dir": "SIGNOFF_DIR", "vdd": "SIGNOFF_VDD"}


class StudyError(Exception):
    pass


FAILURES = (StudyError, cells.CellError, spice.SpiceError, measure.MeasureError, OSError)


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")


def fail(prog, error):
    print(f"{prog}: {' '.join(str(error).split())}", file=sys.stderr)
    return 1

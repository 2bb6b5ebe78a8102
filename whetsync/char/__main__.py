import argparse
import json
import os
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from whetsync.char import cells, combinational, measure, sequential, spice

KIT_PREFIX = "sky130_fd_sc_hd__"
SEARCHES = ("constraint", "clear", "pulse", "recovery", "removal")
KIT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"


def kinds(cell):
    if cell in sequential.SEQUENTIAL:
        return sequential.SEQUENTIAL[cell].jobs
    return tuple(combinational.JOBS)


def job(cell, corner, kind, extracted, folder):
    started = time.monotonic()
    jobs = sequential.JOBS if cell in sequential.SEQUENTIAL else combinational.JOBS
    result = jobs[kind](cell, corner, extracted, folder)
    result["seconds"] = round(time.monotonic() - started, 1)
    return result


def merge(record, part):
    """A job's results into the cell's record. A pin's figures and the arcs come from several jobs."""
    for key, value in part.items():
        if key in ("runs", "seconds"):
            continue
        if key == "pins":
            for pin, figures in value.items():
                record.setdefault(key, {}).setdefault(pin, {}).update(figures)
        elif key == "arcs":
            record.setdefault(key, []).extend(value)
        else:
            record[key] = value


def corners_of(cell, chosen):
    if cell in sequential.SEQUENTIAL and sequential.SEQUENTIAL[cell].corners:
        return [name for name in chosen if name in sequential.SEQUENTIAL[cell].corners]
    return chosen


def lef_of(cell, folder):
    """Our cells' LEF is built, the kit's comes with the PDK."""
    if cell.startswith(KIT_PREFIX):
        return spice.pdk_root() / KIT_LEF
    return Path(folder) / f"{cell}.lef"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m whetsync.char", description="Characterise cells with ngspice on their extracted netlists.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corners", nargs="*", help="default: every corner of the specification")
    parser.add_argument("--limits", default=spice.LIMITS)
    parser.add_argument("--extracted", default="build/extracted", help="folder of CELL.spice from signoff extract")
    parser.add_argument("--lef", default="build/lef", help="folder of CELL.lef")
    parser.add_argument("--out", default="build/char")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)), help="default: the cores this process may use, as nproc")
    arguments = parser.parse_args(argv)

    try:
        known = spice.corners(arguments.limits)
        chosen = arguments.corners or list(known)
        unknown = [name for name in chosen if name not in known]
        if unknown:
            raise spice.SpiceError(f"no corner {' '.join(unknown)} in {arguments.limits}")
        for cell in arguments.cells:
            if cell not in cells.COMBINATIONAL and cell not in sequential.SEQUENTIAL:
                raise cells.CellError(f"{cell}: no characterisation is defined for it")
        areas = {cell: cells.area(lef_of(cell, arguments.lef), cell) for cell in arguments.cells}
    except (spice.SpiceError, cells.CellError) as error:
        print(f"char: {error}", file=sys.stderr)
        return 2

    out = Path(arguments.out)
    wanted = [(name, cell) for name in chosen for cell in arguments.cells if name in corners_of(cell, chosen)]
    for name, cell in wanted:
        # nothing is carried over from an earlier run
        shutil.rmtree(out / name / cell, ignore_errors=True)
        (out / name / f"{cell}.json").unlink(missing_ok=True)

    # The searches take longest, so they go to the pool first.
    order = sorted(((name, cell, kind) for name, cell in wanted for kind in kinds(cell)), key=lambda key: key[2] not in SEARCHES)
    jobs = {}
    started = time.monotonic()
    with ProcessPoolExecutor(max_workers=max(1, arguments.workers)) as pool:
        for name, cell, kind in order:
            extracted = Path(arguments.extracted) / f"{cell}.spice"
            jobs[name, cell, kind] = pool.submit(job, cell, known[name], kind, extracted, out / name / cell / kind)

        failed = False
        results = {}
        for key, future in jobs.items():
            try:
                results[key] = future.result()
            except (spice.SpiceError, measure.MeasureError, cells.CellError) as error:
                print(f"char: {' '.join(key)}: {error}", file=sys.stderr)
                failed = True
    if failed:
        return 1

    for name, cell in wanted:
        corner = known[name]
        parts = [results[name, cell, kind] for kind in kinds(cell)]
        record = {
            "cell": cell,
            "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
            "netlist": str(Path(arguments.extracted) / f"{cell}.spice"),
            "area_um2": areas[cell],
            "runs": sum(part["runs"] for part in parts),
            "seconds": round(sum(part["seconds"] for part in parts), 1),
        }
        if cell in sequential.SEQUENTIAL:
            roles = sequential.SEQUENTIAL[cell]
            record["sequential"] = {"clock": roles.clock, "data": roles.data, "output": roles.output, "stages": roles.stages}
            if roles.reset:
                record["sequential"]["reset"] = roles.reset
        for part in parts:
            merge(record, part)
        path = out / name / f"{cell}.json"
        path.write_text(json.dumps(record, indent=1) + "\n")
        print(f"char: {path}, {record['runs']} runs, {record['seconds']} s of ngspice")
    print(f"char: {len(jobs)} jobs in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

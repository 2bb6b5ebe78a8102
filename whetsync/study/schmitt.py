import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from whetsync.char import cells, measure, spice
from whetsync.study import runrecord
from whetsync.study.bench import ENVIRONMENT, FAILURES, StudyError, fail, report

# DC SWEEPS
# A fixed count of steps from rail to rail gives 0.45 mV at 1.8 V and 0.4 mV at 1.6 V, inside the
# 1 mV that a threshold is read to. Each point starts from the previous solution, so a sweep
# stays on its hysteresis branch until that branch ends. ngspice can log gmin stepping on the
# point just past a fold. That is expected, because the branch it came from no longer exists.
SWEEP_STEPS = 4000
RESOLUTION = 1e-3                   # V, largest step a threshold may be read from
ROUNDING = 1e-12                    # V, over RESOLUTION, as ngspice sums the swept value
SWEEPS = {"up.raw": 1, "down.raw": -1}
CURVE_POINTS = 100                  # of each sweep kept for the datasheet's plot

@dataclass(frozen=True)
class Bench:
    cell: str
    input: str
    output: str
    sense: int                      # +1 for a buffer, -1 for an inverter
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    corner: str


# FIGURES
def sweep_threshold(vin, vout, vdd, input_edge, sense):
    """Input voltage at which the output crosses VDD/2 in one DC sweep from one rail to the other."""
    vin = np.asarray(vin, dtype=float)
    if vin.ndim != 1 or vin.size < 2 or not np.all(np.isfinite(vin)):
        raise measure.MeasureError("a sweep needs two or more input points, each a number")
    step = float(np.max(np.abs(np.diff(vin))))
    if step > RESOLUTION + ROUNDING:
        raise measure.MeasureError(f"the sweep steps {step * 1e3:.4g} mV, more than {RESOLUTION * 1e3:g} mV")
    start, end = (0.0, vdd) if input_edge > 0 else (vdd, 0.0)
    for value, rail, where in ((vin[0], start, "starts"), (vin[-1], end, "ends")):
        if abs(value - rail) > step / 2:
            raise measure.MeasureError(f"the sweep {where} at {value:.6g} V, not on the {rail:g} V rail")
    return measure.threshold(vin, vout, vdd, sense * input_edge)


def threshold_figures(rise, fall, vdd):
    """Rising threshold above VDD/2 and falling threshold below it, in mV."""
    if not (math.isfinite(rise) and math.isfinite(fall)):
        raise measure.MeasureError(f"the thresholds {rise} and {fall} V are not both numbers")
    # A falling threshold above the rising one can only come from a sweep that left its branch.
    if fall > rise + RESOLUTION:
        raise measure.MeasureError(f"the falling threshold {fall:.4g} V lies above the rising one {rise:.4g} V")
    return {
        "vt_rise_above_mid_mv": (rise - vdd / 2) * 1e3,
        "vt_fall_below_mid_mv": (vdd / 2 - fall) * 1e3,
    }


# DECK
def deck_head(bench, title, source="dc 0"):
    return f"""* {title} of {bench.cell} at {bench.corner}
.include {bench.header}
.include {bench.netlist}
vsupply VPWR 0 {bench.vdd:.6g}
vin {bench.input} 0 {source}
{cells.instance(bench.netlist, bench.cell)}
"""


def sweep_control(bench):
    step = bench.vdd / SWEEP_STEPS
    lines = []
    for name, edge in SWEEPS.items():
        start, stop = (0.0, bench.vdd) if edge > 0 else (bench.vdd, 0.0)
        lines.append(f"dc vin {start:.6g} {stop:.6g} {edge * step:.6g}")
        lines.append(f"write {name} v({bench.input}) v({bench.output})")
    return "\n".join(lines) + "\n"


def vector(wave, name, path):
    try:
        return wave[name.lower()]
    except KeyError:
        raise spice.SpiceError(f"{path}: no vector {name}") from None


def dc_thresholds(waves, bench):
    """Rising and falling input thresholds from the two sweeps."""
    found = {}
    for name, edge in SWEEPS.items():
        path = bench.folder / name
        vin = vector(waves[name], f"v({bench.input})", path)
        vout = vector(waves[name], f"v({bench.output})", path)
        try:
            found[edge] = sweep_threshold(vin, vout, bench.vdd, edge, bench.sense)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{path}: {error}") from None
    return found[1], found[-1]


# COMMAND LINE
def parser(prog, description):
    result = argparse.ArgumentParser(prog=prog, description=description)
    result.add_argument("--cell", required=True)
    result.add_argument("--input", required=True, help="the Schmitt input port")
    result.add_argument("--output", required=True)
    result.add_argument("--sense", type=int, choices=(1, -1), required=True, help="1 for a buffer, -1 for an inverter")
    for key, variable in ENVIRONMENT.items():
        result.add_argument(f"--{key}", help=f"default: ${variable}")
    return result


def setup(arguments):
    values = {}
    for key, variable in ENVIRONMENT.items():
        values[key] = getattr(arguments, key) or os.environ.get(variable)
        if not values[key]:
            raise StudyError(f"no --{key} and no {variable} in the environment")
    try:
        vdd = float(values["vdd"])
    except ValueError:
        raise StudyError(f"supply {values['vdd']!r} is not a number") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise StudyError(f"supply {vdd:g} V is not a positive voltage")
    header = Path(values["header"]).resolve()
    if not header.is_file():
        raise StudyError(f"{header}: no model header")
    netlist = Path(values["netlist"]).resolve()
    ports = cells.ports(netlist, arguments.cell)
    for port in (arguments.input, arguments.output):
        if port not in ports:
            raise StudyError(f"{netlist}: {arguments.cell} has no port {port}")
    corner = os.environ.get("SIGNOFF_CORNER") or f"{vdd:g} V"
    return Bench(arguments.cell, arguments.input, arguments.output, arguments.sense,
                 header, netlist, Path(values["dir"]).resolve(), vdd, corner)


def short_name(cell):
    return cell.removeprefix("whs_")


def write_record(bench, name, figures, **extra):
    """The run's record for the datasheet. The corner's process and temperature come from signoff,
    and stay empty when the bench runs without it."""
    temp = os.environ.get("SIGNOFF_TEMP")
    corner = spice.Corner(bench.corner, os.environ.get("SIGNOFF_PROCESS"), bench.vdd, float(temp) if temp else None)
    return runrecord.write(bench.folder, f"{name}_{short_name(bench.cell)}", corner, bench.netlist, bench.header, figures, **extra)


def transfer_curves(waves, bench):
    """Each DC sweep cut down to about CURVE_POINTS points, for the plot."""
    curves = {}
    for name, edge in SWEEPS.items():
        vin = np.asarray(vector(waves[name], f"v({bench.input})", bench.folder / name), dtype=float)
        vout = np.asarray(vector(waves[name], f"v({bench.output})", bench.folder / name), dtype=float)
        step = max(1, vin.size // CURVE_POINTS)
        kept = sorted(set(range(0, vin.size, step)) | {vin.size - 1})
        curves["up" if edge > 0 else "down"] = [[round(float(vin[index]), 6), round(float(vout[index]), 6)] for index in kept]
    return curves


def main(argv=None):
    arguments = parser("python -m whetsync.study.schmitt", "Schmitt thresholds of a cell from a DC sweep up and one down.").parse_args(argv)
    try:
        bench = setup(arguments)
        deck = deck_head(bench, "Schmitt thresholds") + f".control\n{sweep_control(bench)}.endc\n.end\n"
        waves = spice.run(deck, bench.folder, SWEEPS)
        rise, fall = dc_thresholds(waves, bench)
        figures = threshold_figures(rise, fall, bench.vdd)
        write_record(bench, "schmitt", figures, thresholds_v={"rise": rise, "fall": fall}, curves=transfer_curves(waves, bench))
    except FAILURES as error:
        return fail("schmitt", error)
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())

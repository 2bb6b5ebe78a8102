import math
import sys

import numpy as np

from whetsync.char import cells, measure, spice
from whetsync.study import schmitt
from whetsync.study.bench import FAILURES, fail, report

# RAMPS
RAMP = 10e-6
SETTLE = 0.5e-6                     # at a rail before, between and after the ramps
RIPPLE = 0.1                        # V peak to peak
RIPPLE_FREQUENCY = 20e6
STEP_FS = 500_000                   # largest time step, 100 points a ripple period
EXPECTED_EDGES = 2                  # one up, one down
TRANSIENT = "ramp.raw"


# FIGURES
def ramp_threshold(t, vin, vout, vdd, start, stop, input_edge, sense):
    """Input voltage at the moment the output crosses VDD/2 on one slow ramp of the input."""
    for values in (t, vin, vout):
        if not np.all(np.isfinite(np.asarray(values, dtype=float))):
            raise measure.MeasureError("the ramp holds a value that is not a number")
    times, inputs = measure.window(t, vin, start, stop)
    _, outputs = measure.window(t, vout, start, stop)
    output_edge = sense * input_edge
    measure.check_settled(inputs[0], vdd, -input_edge, "the input at the start of the ramp")
    measure.check_settled(inputs[-1], vdd, input_edge, "the input at the end of the ramp")
    measure.check_settled(outputs[0], vdd, -output_edge, "the output at the start of the ramp")
    measure.check_settled(outputs[-1], vdd, output_edge, "the output at the end of the ramp")
    found = measure.crossings(times, outputs, vdd / 2)
    if len(found) != 1 or found[0][1] != output_edge:
        senses = " ".join(measure.sense_name(edge) for _, edge in found) or "none"
        raise measure.MeasureError(f"the output crosses VDD/2 {len(found)} times on the ramp ({senses}), where one {measure.sense_name(output_edge)} edge is needed")
    return float(np.interp(found[0][0], times, inputs))


def extra_edges(t, vout, vdd, turn, sense):
    """Output crossings of VDD/2 beyond one on the ramp up and one on the ramp down, which turn separates."""
    t = np.asarray(t, dtype=float)
    vout = np.asarray(vout, dtype=float)
    found = measure.crossings(t, vout, vdd / 2)
    if not t[0] < turn < t[-1]:
        raise measure.MeasureError(f"the turn at {turn:.4g} s lies outside the waveform ({t[0]:.4g} to {t[-1]:.4g} s)")
    measure.check_settled(vout[0], vdd, -sense, "the output at the start")
    measure.check_settled(float(np.interp(turn, t, vout)), vdd, sense, "the output between the ramps")
    measure.check_settled(vout[-1], vdd, -sense, "the output at the end")
    return len(found) - EXPECTED_EDGES


def largest_difference(dc, ramp):
    """Largest absolute difference between DC and ramp thresholds, each given as (rising, falling)."""
    if len(dc) != 2 or len(ramp) != 2:
        raise measure.MeasureError("a rising and a falling threshold are needed from both the sweeps and the ramps")
    differences = [abs(float(sweep) - float(slow)) for sweep, slow in zip(dc, ramp)]
    if not all(math.isfinite(value) for value in differences):
        raise measure.MeasureError(f"the thresholds {list(dc)} and {list(ramp)} V are not all numbers")
    return max(differences)


# SCHEDULE
def schedule():
    """Corners of the ramps, the turn between them, the end of the last window, and the end of
    the transient in whole fs, a step or more past that window."""
    rise = SETTLE
    top = rise + RAMP
    fall = top + SETTLE
    bottom = fall + RAMP
    stop = bottom + SETTLE
    end_fs = (math.ceil(round(stop * 1e15) / STEP_FS) + 1) * STEP_FS
    return (rise, top, fall, bottom), (top + fall) / 2, stop, end_fs


def ramp_source(vdd):
    (rise, top, fall, bottom), _, _, _ = schedule()
    return f"dc 0 pwl(0 0 {rise:.6g} 0 {top:.6g} {vdd:.6g} {fall:.6g} {vdd:.6g} {bottom:.6g} 0)"


def rippled_instance(bench):
    """A second copy of the cell, every signal port on its own _rippled node."""
    nodes = [cells.SUPPLY_NODES.get(port, f"{port}_rippled") for port in cells.ports(bench.netlist, bench.cell)]
    return f"xrippled {' '.join(nodes)} {bench.cell}"


def deck(bench):
    *_, end_fs = schedule()
    rippled = f"{bench.input}_rippled"
    # The rippled copy sits at 0 V in the DC sweeps, because both its sources are then 0 V.
    return schmitt.deck_head(bench, "slow and rippled edges", ramp_source(bench.vdd)) + f"""vramp ramp 0 {ramp_source(bench.vdd)}
vripple {rippled} ramp dc 0 sin(0 {RIPPLE / 2:.6g} {RIPPLE_FREQUENCY:.6g})
{rippled_instance(bench)}
.control
{schmitt.sweep_control(bench)}tran {STEP_FS}f {end_fs}f 0 {STEP_FS}f
write {TRANSIENT} v({bench.input}) v({bench.output}) v({rippled}) v({bench.output}_rippled)
.endc
.end
"""


def ramp_figures(wave, bench):
    path = bench.folder / TRANSIENT
    t = schmitt.vector(wave, "time", path)
    vin = schmitt.vector(wave, f"v({bench.input})", path)
    vout = schmitt.vector(wave, f"v({bench.output})", path)
    rippled = schmitt.vector(wave, f"v({bench.output}_rippled)", path)
    _, turn, stop, _ = schedule()
    try:
        rise = ramp_threshold(t, vin, vout, bench.vdd, 0.0, turn, 1, bench.sense)
        fall = ramp_threshold(t, vin, vout, bench.vdd, turn, stop, -1, bench.sense)
        extra = extra_edges(t, rippled, bench.vdd, turn, bench.sense)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    return (rise, fall), extra


def main(argv=None):
    arguments = schmitt.parser("python -m whetsync.study.slowedge", "Schmitt thresholds of a cell on slow ramps against DC, and its edges on a rippled ramp.").parse_args(argv)
    try:
        bench = schmitt.setup(arguments)
        *_, end_fs = schedule()
        waves = spice.run(deck(bench), bench.folder, [*schmitt.SWEEPS, TRANSIENT], {TRANSIENT: end_fs * 1e-15})
        dc = schmitt.dc_thresholds(waves, bench)
        ramp, extra = ramp_figures(waves[TRANSIENT], bench)
        figures = {"dc_vs_ramp_mv": largest_difference(dc, ramp) * 1e3, "extra_edges": extra}
        schmitt.write_record(bench, "slowedge", figures, thresholds_v={"dc": list(dc), "ramp": list(ramp)})
    except FAILURES as error:
        return fail("slowedge", error)
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())

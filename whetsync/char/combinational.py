import math
from pathlib import Path

from whetsync.char import measure, spice
from whetsync.char.cells import COMBINATIONAL, instance

# TABLE INDEXES
SLEWS_NS = (0.01, 0.04, 0.15, 0.5, 1.5)
LOADS_PF = (0.0005, 0.002, 0.008, 0.03, 0.12)
CAPACITANCE_SLEW_NS = SLEWS_NS[1]   # pin capacitance is taken at this input slew and the least load

# TIMING OF ONE TRANSIENT
EDGE_START = 0.1e-9
SETTLE_BASE = 2e-9
SETTLE_PER_RAMP = 3
SETTLE_PER_FARAD = 5e4              # 6 ns more at 0.12 pF
MAX_STEP = 2e-12
STEPS_PER_RAMP = 50
TAIL = 20e-12                       # past the last window, so no window ends on the last time point


def ramp_time(slew):
    """Full 0 to 100% time of a straight ramp whose 20% to 80% time is slew."""
    return slew / (measure.SLEW_HIGH - measure.SLEW_LOW)


def time_steps(stop, ramp):
    """Largest time step and end of the transient, in whole femtoseconds."""
    step = max(1, round(min(MAX_STEP, ramp / STEPS_PER_RAMP) * 1e15))
    return step, math.ceil((stop + TAIL) * 1e15 / step) * step


def schedule(slew, load):
    """Start of the input's rising and falling edges, and the end of the transient, in s."""
    ramp = ramp_time(slew)
    settle = SETTLE_BASE + SETTLE_PER_RAMP * ramp + SETTLE_PER_FARAD * load
    rise = EDGE_START
    fall = rise + ramp + settle
    return rise, fall, fall + ramp + settle


def netlist(arc, corner, extracted, title):
    return f"""* {title} of {arc.name} at {corner.name}
{spice.header(corner)}.include {Path(extracted).resolve()}
.param ramp=1e-11 load=1e-15 rise=1e-10 fall=1e-9 level=0
vsupply VPWR 0 {{vdd}}
vin {arc.input} 0 dc {{level}} pwl(0 0 {{rise}} 0 {{rise+ramp}} {{vdd}} {{fall}} {{vdd}} {{fall+ramp}} 0)
{instance(extracted, arc.name)}
cload {arc.output} 0 {{load}}
"""


def transient_end(ramp, stop):
    return time_steps(stop, ramp)[1] * 1e-15


def transient(name, arc, slew, load):
    return transient_at(name, arc, ramp_time(slew), load, *schedule(slew, load))


def transient_at(name, arc, ramp, load, rise, fall, stop):
    step, end = time_steps(stop, ramp)
    return f"""alterparam ramp={ramp!r}
alterparam load={load!r}
alterparam rise={rise!r}
alterparam fall={fall!r}
reset
tran {step}f {end}f 0 {step}f
write {name} v({arc.input}) v({arc.output}) i(vsupply) i(vin)
destroy all
"""


def operating_point(name, level):
    return f"""alterparam level={level:.6g}
reset
op
write {name} i(vsupply)
destroy all
"""


def edges(arc):
    """Output sense for the input's rising and falling edge."""
    return arc.sense, -arc.sense


def delay_job(cell, corner, extracted, folder):
    """Delay, transition and internal energy tables from 25 transients, each with both input edges."""
    arc = COMBINATIONAL[cell]
    points = [(i, j, slew * 1e-9, load * 1e-12) for i, slew in enumerate(SLEWS_NS) for j, load in enumerate(LOADS_PF)]
    names = {(i, j): f"delay_{i}_{j}.raw" for i, j, _, _ in points}
    control = "".join(transient(names[i, j], arc, slew, load) for i, j, slew, load in points)
    deck = netlist(arc, corner, extracted, "delay tables") + f".control\n{control}.endc\n.end\n"
    ends = {names[i, j]: transient_end(ramp_time(slew), schedule(slew, load)[2]) for i, j, slew, load in points}
    waves = spice.run(deck, folder, names.values(), ends)

    vdd = corner.vdd
    size = (len(SLEWS_NS), len(LOADS_PF))
    tables = {key: [[None] * size[1] for _ in range(size[0])] for key in
              ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy")}
    up, down = edges(arc)
    for i, j, slew, load in points:
        wave = waves[names[i, j]]
        t, vin, vout = wave["time"], wave[f"v({arc.input.lower()})"], wave[f"v({arc.output.lower()})"]
        supply = wave["i(vsupply)"]
        rise, fall, stop = schedule(slew, load)
        for start, end, input_edge, output_edge in ((rise, fall, 1, up), (fall, stop, -1, down)):
            try:
                delay = measure.delay(t, vin, vout, vdd, start, end, input_edge, output_edge)
                slope = measure.transition(t, vout, vdd, start, end, output_edge)
            except measure.MeasureError as error:
                raise measure.MeasureError(f"{folder}: slew {slew:.3g} s, load {load:.3g} F, input {measure.sense_name(input_edge)}: {error}") from None
            energy = measure.supply_energy(t, supply, vdd, start, end)
            if output_edge > 0:
                energy -= load * vdd ** 2
            side = "rise" if output_edge > 0 else "fall"
            tables[f"cell_{side}"][i][j] = delay * 1e9
            tables[f"{side}_transition"][i][j] = slope * 1e9
            tables[f"{side}_energy"][i][j] = energy * 1e12
    return {"runs": len(points), "arcs": [{
        "related_pin": arc.input, "pin": arc.output,
        "timing_sense": "positive_unate" if arc.sense > 0 else "negative_unate",
        "slews_ns": list(SLEWS_NS), "loads_pf": list(LOADS_PF),
        "delay_ns": {key: tables[key] for key in ("cell_rise", "cell_fall")},
        "transition_ns": {key: tables[key] for key in ("rise_transition", "fall_transition")},
        "energy_pj": {"rise": tables["rise_energy"], "fall": tables["fall_energy"]},
    }]}


def pin_job(cell, corner, extracted, folder):
    """Input capacitance as charge over swing, and leakage in each input state."""
    arc = COMBINATIONAL[cell]
    slew, load = CAPACITANCE_SLEW_NS * 1e-9, LOADS_PF[0] * 1e-12
    control = transient("capacitance.raw", arc, slew, load)
    states = {f"!{arc.input}": 0.0, arc.input: corner.vdd}
    names = {when: f"leakage_{index}.raw" for index, when in enumerate(states)}
    control += "".join(operating_point(names[when], level) for when, level in states.items())
    deck = netlist(arc, corner, extracted, "pin capacitance and leakage") + f".control\n{control}.endc\n.end\n"
    waves = spice.run(deck, folder, ["capacitance.raw", *names.values()], {"capacitance.raw": transient_end(ramp_time(slew), schedule(slew, load)[2])})

    vdd = corner.vdd
    wave = waves["capacitance.raw"]
    t, vin, current = wave["time"], wave[f"v({arc.input.lower()})"], wave["i(vin)"]
    rise, fall, stop = schedule(slew, load)
    try:
        rise_capacitance = measure.charge_over_swing(t, current, vin, vdd, rise, fall)
        fall_capacitance = measure.charge_over_swing(t, current, vin, vdd, fall, stop)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{folder}: {error}") from None
    leakage = []
    for when, name in names.items():
        power = -vdd * float(waves[name]["i(vsupply)"][0])
        leakage.append({"when": when, "nw": power * 1e9})
    return {"runs": 1 + len(states), "pins": {arc.input: {
        "direction": "input",
        "rise_capacitance_pf": rise_capacitance * 1e12,
        "fall_capacitance_pf": fall_capacitance * 1e12,
        "capacitance_at": {"slew_ns": CAPACITANCE_SLEW_NS, "load_pf": LOADS_PF[0]},
    }, arc.output: {"direction": "output", "function": arc.function, "max_capacitance_pf": LOADS_PF[-1]}},
        "leakage": leakage}


JOBS = {"delay": delay_job, "pin": pin_job}

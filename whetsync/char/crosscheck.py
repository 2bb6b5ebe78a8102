import argparse
import json
import math
import sys
from pathlib import Path

from whetsync import extracted
from whetsync.cdl import CdlError, read_cdl
from whetsync.char import clockload, combinational, measure, spice
from whetsync.char.cells import COMBINATIONAL, CellError

EPSILON_OX = 3.9 * 8.854e-12        # F/m

# Oxide thickness and gate overlap capacitance of each device, from the model cards in the
# kit's libs.tech/combined/continuous/models_fet.spice (the same in every bin).
GATE = {
    "sky130_fd_pr__nfet_01v8": {"toxe": 4.148e-9, "cgso": 2.449068e-10, "cgdo": 2.449068e-10},
    "sky130_fd_pr__pfet_01v8_hvt": {"toxe": 4.23e-9, "cgso": 5.93202e-11, "cgdo": 5.93202e-11},
}
CAPACITANCE_TOLERANCE = 0.25        # gate-area estimate against charge over swing
ENERGY_TOLERANCE = 0.05             # C VDD2 plus the unloaded inverter against the loaded one
CONSTRAINT_AGREEMENT = 2e-12        # s, search against the full sweep at the same entry
SWEPT = ("setup_rise", "hold_rise", "setup_fall", "hold_fall")
EDGE_NAMES = {"rise": "rising", "fall": "falling"}

# ENERGY CHECK
ENERGY_CELL = "sky130_fd_sc_hd__inv_1"
ENERGY_LOAD = 100e-15
ENERGY_PERIOD = 10e-9               # 100 MHz, one rising and one falling input edge
ENERGY_SLEW = 20e-12

# DRIVERS CHECK
# The clock bench's deck and driver code on an ideal capacitor on CLK and on D, which must give
# C VDD2 a cycle for CLK and half of it for D, whose edges come one cycle in two.
DRIVERS_CELL = "whetsync_drivers_load"
DRIVERS_LOAD = 10e-15
DRIVERS_TOLERANCE = 0.02

# CLOCKED CELLS
# Level of each loop net at rest with D, q1 and Q low, which the clock bench's .nodeset takes. These
# repeat the metastability bench's subjects, and a test holds the two tables equal.
RESTING = {
    "whs_sync2_1": {"m1": 0, "m1_b": 1, "s1": 1, "q1": 0, "m2": 0, "m2_b": 1, "s2": 1, "s2_b": 0},
    "whs_sync2r_1": {"m1": 0, "m1_b": 1, "s1": 1, "q1": 0, "m2": 0, "m2_b": 1, "s2": 1, "s2_b": 0},
}


class CrossCheckError(Exception):
    pass


def wiring(netlist, net):
    """Sum of the extracted capacitors on one net, in F."""
    try:
        return extracted.wiring_capacitance(netlist, net)
    except extracted.ExtractedError as error:
        raise CrossCheckError(str(error)) from None


def estimate_capacitance(cdl, cell, pin, netlist):
    """Gate area times Cox and both overlaps of every device that the pin drives, plus wiring."""
    try:
        subckt = read_cdl(cdl, cell)
    except CdlError as error:
        raise CrossCheckError(str(error)) from None
    gates = [device for device in subckt.devices if device.gate == pin]
    if not gates:
        raise CrossCheckError(f"{cdl}: no gate on pin {pin}")
    total = 0.0
    for device in gates:
        if device.model not in GATE:
            raise CrossCheckError(f"{cdl}: no gate data for {device.model}")
        data = GATE[device.model]
        width, length = device.w * 1e-6 * device.m, device.l * 1e-6
        total += EPSILON_OX / data["toxe"] * width * length + (data["cgso"] + data["cgdo"]) * width
    return total + wiring(netlist, pin)


def agreement(measured, expected, tolerance, what):
    if not (measured > 0 and expected > 0):
        raise CrossCheckError(f"{what}: figures must be positive ({measured:.4g} against {expected:.4g})")
    error = measured / expected - 1
    if abs(error) > tolerance:
        raise CrossCheckError(f"{what}: {measured:.4g} against {expected:.4g}, {error:+.1%}, beyond {tolerance:.0%}")
    return error


def characterised_capacitance(record_path, pin):
    path = Path(record_path)
    if not path.is_file():
        raise CrossCheckError(f"{path}: no characterisation record")
    try:
        record = json.loads(path.read_text())
        data = record["pins"][pin]
        return (data["rise_capacitance_pf"] + data["fall_capacitance_pf"]) / 2 * 1e-12
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise CrossCheckError(f"{path}: no capacitance of pin {pin} ({error})") from None


def constraint_agreement(record_path):
    """Constraints that the searches found against those of the full sweep."""
    path = Path(record_path)
    if not path.is_file():
        raise CrossCheckError(f"{path}: no characterisation record")
    try:
        record = json.loads(path.read_text())
        constraints = record["constraints"]
        pairs = {name: (constraints["searches"][name]["constraint_s"], constraints["sweep"][name.split("_")[1]][name.split("_")[0]]["constraint_s"])
                 for name in SWEPT}
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError) as error:
        raise CrossCheckError(f"{path}: no searched and swept constraints ({type(error).__name__}: {error})") from None
    lines = []
    for name, (searched, swept) in pairs.items():
        if not all(type(value) in (int, float) and math.isfinite(value) for value in (searched, swept)):
            raise CrossCheckError(f"{path}: {name} is not a number in both methods")
        side, edge = name.split("_")
        what = f"{record.get('cell')} {side} of D {EDGE_NAMES[edge]} at {record.get('corner', {}).get('name')}"
        if abs(searched - swept) > CONSTRAINT_AGREEMENT:
            raise CrossCheckError(f"{what}: {searched * 1e12:.2f} ps by the search, {swept * 1e12:.2f} ps by the sweep, "
                                  f"beyond {CONSTRAINT_AGREEMENT * 1e12:g} ps")
        lines.append(f"{what}: {searched * 1e12:.2f} ps by the search, {swept * 1e12:.2f} ps by the full sweep "
                     f"({(searched - swept) * 1e12:+.2f} ps, limit {CONSTRAINT_AGREEMENT * 1e12:g} ps)")
    return lines


def clock_agreement(cell, corner, cdl, netlist, folder):
    """Clock pin capacitance by the clock bench's own code against the gate-area estimate."""
    if cell not in RESTING:
        raise CrossCheckError(f"{cell}: no clock bench")
    netlist = Path(netlist).resolve()
    estimate = estimate_capacitance(cdl, cell, "CLK", netlist)
    head = f"* clock pin of {cell} at {corner.name}\n{spice.header(corner)}.include {netlist}\n"
    measured = clockload.pin_capacitance(clockload.Chain(cell, 1, RESTING[cell]), corner, netlist, head, folder)
    error = agreement(measured, estimate, CAPACITANCE_TOLERANCE, f"{cell} pin CLK capacitance")
    return (f"{cell} pin CLK at {corner.name}: {measured * 1e15:.3f} fF by the clock bench's charge over swing, "
            f"{estimate * 1e15:.3f} fF estimated from gate area, overlap and wiring ({error:+.1%}, limit {CAPACITANCE_TOLERANCE:.0%})")


def cycle_energy(corner, netlist, folder):
    """Energy from the supply over one 100 MHz input cycle of the kit's inverter, unloaded and at
    100 fF, by the characteriser's own netlist and integration."""
    arc = COMBINATIONAL[ENERGY_CELL]
    ramp = combinational.ramp_time(ENERGY_SLEW)
    rise = combinational.EDGE_START
    fall = rise + ENERGY_PERIOD / 2
    stop = rise + ENERGY_PERIOD
    end = combinational.transient_end(ramp, stop)
    names = {load: f"energy_{round(load * 1e15)}f.raw" for load in (0.0, ENERGY_LOAD)}
    control = "".join(combinational.transient_at(name, arc, ramp, load, rise, fall, stop) for load, name in names.items())
    deck = combinational.netlist(arc, corner, netlist, "energy check") + f".control\n{control}.endc\n.end\n"
    waves = spice.run(deck, folder, names.values(), {name: end for name in names.values()})
    energies = {}
    for load, name in names.items():
        wave = waves[name]
        for output_edge, start, finish in ((arc.sense, rise, fall), (-arc.sense, fall, stop)):
            measure.transition(wave["time"], wave[f"v({arc.output.lower()})"], corner.vdd, start, finish, output_edge)
        energies[load] = measure.supply_energy(wave["time"], wave["i(vsupply)"], corner.vdd, rise, stop)
    return energies[0.0], energies[ENERGY_LOAD]


def driver_energies(corner, folder):
    """Drivers' energy a cycle of an ideal capacitor on CLK and on D, by the clock bench's own deck
    and driver code: CLK's in each run, by run, and D's in the toggling run as data."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = (folder / f"{DRIVERS_CELL}.spice").resolve()
    netlist.write_text(f".subckt {DRIVERS_CELL} CLK D VGND VNB VPB VPWR Q\ncclock CLK VGND {DRIVERS_LOAD!r}\n"
                       f"cdata D VGND {DRIVERS_LOAD!r}\nrout Q VGND 1e6\n.ends {DRIVERS_CELL}\n")
    head = f"* drivers' energy on ideal capacitors at {corner.name}\n.param vdd={corner.vdd!r}\n.include {netlist}\n"
    waves = clockload.simulate(clockload.Chain(DRIVERS_CELL, 1, {}), corner, netlist, head, folder)
    return clockload.drivers(waves, corner.vdd)


def drivers_agreement(found, vdd):
    """Each driver's energy against C VDD2 a cycle for CLK and half of it for D."""
    full = DRIVERS_LOAD * vdd ** 2
    lines = []
    for key, what, expected in (("low", "CLK with D low", full), ("high", "CLK with D high", full),
                                ("toggle", "CLK with D toggling", full), ("data", "D toggling", full / 2)):
        if key not in found:
            raise CrossCheckError(f"no drivers' energy of {what}")
        error = agreement(found[key], expected, DRIVERS_TOLERANCE, f"drivers' energy of {what} on {DRIVERS_LOAD * 1e15:g} fF")
        lines.append(f"drivers' energy of {what} on an ideal {DRIVERS_LOAD * 1e15:g} fF at {vdd:g} V: {found[key] * 1e15:.3f} fJ a cycle "
                     f"against {expected * 1e15:.3f} fJ ({error:+.2%}, limit {DRIVERS_TOLERANCE:.0%})")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m whetsync.char.crosscheck",
                                     description="Check the characteriser's pin capacitance and energy, and the clock bench's clock pin and drivers' energy, by a second method.")
    parser.add_argument("cell", help="cell whose input capacitance is checked against an estimate from gate area")
    parser.add_argument("--sequential", nargs="*", default=[], help="cells whose searched constraints are checked against their sweep")
    parser.add_argument("--clock", nargs="*", default=[], help="synchronisers whose clock pin capacitance by the clock bench is checked against an estimate from gate area")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--char", default="build/char")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    lines = []
    try:
        corner = spice.corners()[arguments.corner]
        arc = COMBINATIONAL[arguments.cell]
        estimate = estimate_capacitance(f"cells/{arc.name}/{arc.name}.cdl", arc.name, arc.input, Path(arguments.extracted) / f"{arc.name}.spice")
        measured = characterised_capacitance(Path(arguments.char) / corner.name / f"{arc.name}.json", arc.input)
        error = agreement(measured, estimate, CAPACITANCE_TOLERANCE, f"{arc.name} pin {arc.input} capacitance")
        lines.append(f"{arc.name} pin {arc.input} at {corner.name}: {measured * 1e15:.3f} fF by charge over swing, "
                     f"{estimate * 1e15:.3f} fF estimated from gate area, overlap and wiring ({error:+.1%}, limit {CAPACITANCE_TOLERANCE:.0%})")

        unloaded, loaded = cycle_energy(corner, Path(arguments.extracted) / f"{ENERGY_CELL}.spice", Path(arguments.out).parent / "crosscheck" / ENERGY_CELL)
        expected = ENERGY_LOAD * corner.vdd ** 2 + unloaded
        error = agreement(loaded, expected, ENERGY_TOLERANCE, f"{ENERGY_CELL} energy per cycle")
        lines.append(f"{ENERGY_CELL} at {corner.name}, 100 MHz: {loaded * 1e15:.2f} fJ a cycle into {ENERGY_LOAD * 1e15:g} fF, "
                     f"{expected * 1e15:.2f} fJ from C VDD2 ({ENERGY_LOAD * corner.vdd ** 2 * 1e15:.2f} fJ) and the unloaded "
                     f"inverter ({unloaded * 1e15:.2f} fJ) ({error:+.1%}, limit {ENERGY_TOLERANCE:.0%})")
        found = driver_energies(corner, Path(arguments.out).parent / "crosscheck" / DRIVERS_CELL)
        lines += drivers_agreement(found, corner.vdd)
        for cell in arguments.sequential:
            for name in spice.corners():
                lines += constraint_agreement(Path(arguments.char) / name / f"{cell}.json")
        for cell in arguments.clock:
            lines.append(clock_agreement(cell, corner, f"cells/{cell}/{cell}.cdl", Path(arguments.extracted) / f"{cell}.spice",
                                         Path(arguments.out).parent / "crosscheck" / f"clock_{cell}"))
    except (KeyError, CrossCheckError, CellError, spice.SpiceError, measure.MeasureError) as error:
        print(f"crosscheck: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text("\n".join(lines) + "\n")
    print("\n".join(f"crosscheck: {line}" for line in lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

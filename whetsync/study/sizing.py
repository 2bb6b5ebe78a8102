import argparse
import hashlib
import json
import multiprocessing
import os
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from whetsync.cdl import CHANNELS, CdlError, read_cdl
from whetsync.kit import ROW_HEIGHT, SITE_WIDTH
from whetsync.char import cells, measure, sequential, spice
from whetsync.layout import stage, stitch
from whetsync.study import choice, clock, meta, race, runrecord
from whetsync.study.bench import StudyError, fail

ROOT = Path(__file__).resolve().parents[2]
CELL = "whs_sync2_1"
CORNERS = ("tt", "ss")
LOW_VT = "sky130_fd_pr__pfet_01v8"
HIGH_VT = "sky130_fd_pr__pfet_01v8_hvt"
FINGER = 0.42                       # um

# DEVICE GROUPS
# The first stage's loops and the phase drivers, by the CDL's device names. A group's n and p
# devices take their own finger counts.
GROUPS = {
    "phase_n": ("MMNck1", "MMPck1"),                    # CLK to clk_n
    "phase_p": ("MMNck2", "MMPck2"),                    # clk_n to clk_p
    "master_inv": ("MMN1mi", "MMP1mi"),                 # m1 to m1_b
    "master_data": ("MMN1md", "MMP1md"),                # m1_b back to m1, data gates
    "master_clock": ("MMN1mc", "MMP1mc"),               # m1_b back to m1, clock gates
    "slave_inv": ("MMN1si", "MMP1si"),                  # s1 to q1
    "slave_data": ("MMN1sd", "MMP1sd"),                 # q1 back to s1, data gates
    "slave_clock": ("MMN1sc", "MMP1sc"),                # q1 back to s1, clock gates
}
LOOPS = {"master": ("master_inv", "master_data", "master_clock"), "slave": ("slave_inv", "slave_data", "slave_clock")}

# Junctions of one finger, as a 0.42 um device with a shared diffusion on one side
FINGER_AREA = 0.1113                # um2
FINGER_PERIMETER = 0.95             # um

# Offsets past the critical one at which clock-to-q1 is taken, the least of them reported
SETTLED_OFFSETS = (25e-12, 50e-12, 100e-12, 200e-12)
BRACKET = 100e-12                   # s, about the characteriser's critical offset of the drawn cell


@dataclass(frozen=True)
class Point:
    name: str
    fingers: dict = field(default_factory=dict)     # group: (n fingers, p fingers)
    low_vt: tuple = ()                              # loops whose p-devices are pfet_01v8

    def describe(self):
        return {"name": self.name, "fingers": {group: list(count) for group, count in sorted(self.fingers.items())},
                "low_vt": list(self.low_vt)}


KEYS = {"name", "fingers", "low_vt"}


def read_point(data):
    if not isinstance(data, dict) or not isinstance(data.get("name"), str) or not data["name"]:
        raise StudyError(f"a sizing point is not an object with a name: {data!r}")
    unread = set(data) - KEYS
    fingers = data.get("fingers", {})
    low_vt = data.get("low_vt", [])
    if unread or not isinstance(fingers, dict) or not isinstance(low_vt, list):
        raise StudyError(f"point {data['name']}: not readable (keys {' '.join(sorted(data))})")
    for group, count in fingers.items():
        if not (isinstance(count, list) and len(count) == 2 and all(type(item) is int for item in count)):
            raise StudyError(f"point {data['name']}: {group} is not two whole finger counts ({count!r})")
    point = Point(data["name"], {group: tuple(count) for group, count in fingers.items()}, tuple(low_vt))
    unknown = [group for group in point.fingers if group not in GROUPS] + [loop for loop in point.low_vt if loop not in LOOPS]
    if unknown:
        raise StudyError(f"point {point.name}: unknown groups {' '.join(unknown)}")
    if any(count < 1 for pair in point.fingers.values() for count in pair):
        raise StudyError(f"point {point.name}: a group has no finger")
    return point


def read_points(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no sizing points")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise StudyError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, list):
        raise StudyError(f"{path}: not a list of points")
    points = [read_point(entry) for entry in data]
    names = [point.name for point in points]
    if len(set(names)) != len(names):
        raise StudyError(f"{path}: two points share a name")
    return points


# NETLIST
def group_of(name):
    """The group of a device, whose fingers in the CDL are named by a letter after the group's name."""
    for group, names in GROUPS.items():
        if name in names or (name[:-1] in names and name[-1] in "abcdef"):
            return group
    return None


def scaled(line, scale):
    """A capacitor line with its value multiplied by scale."""
    name, first, second, value = line.split()
    try:
        farads = float(value)
    except ValueError:
        raise StudyError(f"capacitor line {line!r} has no value in farads") from None
    return f"{name} {first} {second} {farads * scale:.6g}"


def netlist(point, cdl, wiring, scale=1.0):
    """The cell's CDL with each sized device written as its fingers, and the wiring capacitors of
    an extracted netlist of the cell, times scale, added as the estimate of the sized cell's wiring."""
    try:
        subckt = read_cdl(cdl, CELL)
    except CdlError as error:
        raise StudyError(str(error)) from None
    wiring = Path(wiring)
    if not wiring.is_file():
        raise StudyError(f"{wiring}: no extracted netlist for the wiring estimate")
    capacitors = [line for line in wiring.read_text().splitlines() if line[:1].upper() == "C"]
    if not capacitors:
        raise StudyError(f"{wiring}: no wiring capacitors")
    known = set(subckt.ports) | {net for device in subckt.devices for net in (device.drain, device.gate, device.source)}
    for line in capacitors:
        words = line.split()
        if len(words) != 4 or not set(words[1:3]) <= known:
            raise StudyError(f"{wiring}: capacitor line {line!r} is not between the cell's nets")

    lines = [f"* {CELL} sized as {point.name}, wiring from {wiring.name}", f".subckt {CELL} {' '.join(subckt.ports)}"]
    seen = set()
    for device in subckt.devices:
        group = group_of(device.name)
        channel = CHANNELS[device.model]
        count = device.m
        model = device.model
        if group is not None:
            # one device of each group and channel stands for the CDL's fingers
            if (group, channel) in seen:
                continue
            seen.add((group, channel))
            count = point.fingers.get(group, (1, 1))[0 if channel == "nmos" else 1]
            if channel == "pmos":
                model = LOW_VT if any(group in LOOPS[loop] for loop in point.low_vt) else HIGH_VT
        if abs(device.w - FINGER) > 1e-9:
            raise StudyError(f"{cdl}: {device.name} is {device.w:g} um wide, where every device of the template is one finger")
        for copy in range(count):
            lines.append(f"X{device.name}_{copy} {device.drain} {device.gate} {device.source} {device.body} {model} "
                         f"w={device.w:g} l={device.l:g} ad={FINGER_AREA} as={FINGER_AREA} pd={FINGER_PERIMETER} ps={FINGER_PERIMETER}")
    lines += capacitors if scale == 1.0 else [scaled(line, scale) for line in capacitors]
    lines.append(f".ends {CELL}")
    return "\n".join(lines) + "\n"


def gate_width(point, groups):
    """Gate width of the groups' devices in um, counting fingers."""
    total = 0.0
    for group in groups:
        n, p = point.fingers.get(group, (1, 1))
        for name in GROUPS[group]:
            total += FINGER * (n if name.startswith("MMN") else p)
    return total


# FRAME
def frame_of(point):
    """The drawn frame of a point, and why the stage generator can't draw it where it can't."""
    counts = {point.fingers.get(group, (1, 1)) for loop in LOOPS.values() for group in loop if not group.endswith("_clock")}
    clocks = {point.fingers.get(group, (1, 1)) for group in ("master_clock", "slave_clock", "phase_n")}
    phase_n, phase_p = point.fingers.get("phase_p", (1, 1))
    loop = max(max(pair) for pair in counts)
    widest = stage.Frame(loop + 1 - loop % 2, min(phase_p, max(stage.PHASE_ENDS)))
    why = []
    if len(counts) != 1 or len(set(next(iter(counts)))) != 1:
        why.append("the loops' inverter and data devices do not share one finger count, n and p alike")
    elif loop % 2 == 0:
        why.append("an even finger count leaves a diffusion break")
    if clocks != {(1, 1)} or phase_n != 1:
        why.append("the loops' clock devices and the clk_n driver are drawn with one finger")
    if phase_p not in stage.PHASE_ENDS:
        why.append(f"the clk_p driver is drawn with 1 to {max(stage.PHASE_ENDS)} p fingers")
    if set(point.low_vt) != set(LOOPS):
        why.append("both loops are drawn with pfet_01v8")
    if not why and widest.drivers != "lower":
        why.append("the phase drivers would go to the upper half, where they are not drawn")
    return widest, "; ".join(why)


def sites_of(point):
    frame, why = frame_of(point)
    return {**frame.half_sites, "cell": frame.cell_sites, "drivers": frame.drivers}, why


# DRAWN VARIANT
# The characteriser's monotonic rule and the race bench turn on fractions of a picosecond and of a
# percent, which the schematic estimate does not hold, so a point that the generator can draw is
# drawn, stitched and extracted for them, in a project of its own under the point's folder.
LETTERS = "abcdefgh"


def variant_text(point, text, path):
    """A CDL text with each sized device written as its fingers, named by a letter after the
    group's device name where there are several, and with the point's loop p-devices."""
    lines = text.splitlines()
    out, seen, index = [], set(), 0
    while index < len(lines):
        block = [lines[index]]
        index += 1
        while index < len(lines) and lines[index].startswith("+"):
            block.append(lines[index])
            index += 1
        words = block[0].split()
        group = group_of(words[0]) if words and words[0][:1] == "M" else None
        if group is None:
            out += block
            continue
        if len(words) < 6 or words[5] not in CHANNELS:
            raise StudyError(f"{path}: device {words[0]} has no model that the sweep knows")
        channel = CHANNELS[words[5]]
        if (group, channel) in seen:
            continue
        seen.add((group, channel))
        base = words[0] if words[0] in GROUPS[group] else words[0][:-1]
        count = point.fingers.get(group, (1, 1))[0 if channel == "nmos" else 1]
        model = words[5]
        if channel == "pmos":
            model = LOW_VT if any(group in LOOPS[loop] for loop in point.low_vt) else HIGH_VT
        if count > len(LETTERS):
            raise StudyError(f"point {point.name}: {count} fingers of {base}, more than the sweep names")
        for finger in range(count):
            name = base + (LETTERS[finger] if count > 1 else "")
            out.append(" ".join([name, *words[1:5], model, *words[6:]]))
            out += block[1:]
    return "\n".join(out) + "\n"


def run_tool(command, cwd, what):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    if result.returncode != 0:
        tail = " ".join((result.stderr or result.stdout).split()[-40:])
        raise StudyError(f"{what} failed with exit code {result.returncode}: {tail}")
    return result


def drawn(point, folder):
    """The point drawn by the cell's own half scripts, stitched and extracted by signoff, in a
    project of its own under folder. Returns the extracted netlist."""
    folder = Path(folder).resolve()
    cells_folder = folder / "cells" / CELL
    cells_folder.mkdir(parents=True, exist_ok=True)
    for name in (f"{CELL}.cdl", "halves.sp"):
        source = ROOT / "cells" / CELL / name
        (cells_folder / name).write_text(variant_text(point, source.read_text(), source))
    (folder / "signoff").mkdir(exist_ok=True)
    for name in ("whetsync.toml", "whetsync.limits.toml"):
        shutil.copyfile(ROOT / "signoff" / name, folder / "signoff" / name)

    halves = {}
    for half in ("lower", "upper"):
        halves[half] = folder / "build" / "halves" / f"{CELL}_{half}.gds"
        run_tool([sys.executable, str(ROOT / "cells" / CELL / f"draw_{half}.py"), "--halves", str(cells_folder / "halves.sp"),
                  "--out", str(halves[half])], folder, f"drawing the {half} half of {point.name}")
    try:
        layout, _ = stitch.stitch(CELL, cells_folder / "halves.sp", halves["lower"], halves["upper"])
    except (CdlError, stitch.StitchError) as error:
        raise StudyError(f"stitching {point.name}: {error}") from None
    stitch.write(layout, folder / "build" / "gds" / f"{CELL}.gds")
    run_tool(["signoff", "extract", "signoff/whetsync.toml", CELL, "--out", "build/extract"], folder, f"extracting {point.name}")
    netlist = folder / "build" / "extracted" / f"{CELL}.spice"
    if not netlist.is_file():
        raise StudyError(f"extracting {point.name}: signoff wrote no {netlist}")
    return netlist


# ONE POINT
def monotonic(path, corner, folder):
    """The characteriser's constraint job on the point's netlist, which fails where clock-to-q1 does
    not rise monotonically towards the critical offset."""
    try:
        sequential.constraint_job(CELL, corner, path, folder)
    except (measure.MeasureError, spice.SpiceError) as error:
        return {"passed": False, "text": " ".join(str(error).split())}
    return {"passed": True, "text": "every search and the full sweep kept to the characteriser's rules"}


def raced(path, folder):
    """The race bench's runs on the point's netlist, one after another in this worker."""
    subject = meta.SUBJECTS[CELL]
    outcomes = []
    for condition in race.CONDITIONS:
        corner = condition.corner()
        header = f"* {corner.name}\n{spice.header(corner)}"
        outcome, error = race.run_job((subject, condition, path.resolve(), header, folder / condition.folder()))
        if outcome is None:
            raise StudyError(f"race: {error}")
        outcomes.append(outcome)
    figures, _ = race.figures_of(outcomes)
    return figures


def measure_point(job):
    """Tau from the slope and of both loops, the least clock-to-q1, clock charge and energy, the
    characteriser's monotonic rule and, at tt, the race bench of one point at one corner, into its
    own folder. Returns the point's record or the error's text."""
    point, cdl, wiring, wiring_sites, out, centre, corner_name, digest = job
    folder = Path(out) / corner_name / point.name
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    sites, why = sites_of(point)
    try:
        corner = spice.corners()[corner_name]
        path = folder / f"{CELL}.spice"
        path.write_text(netlist(point, cdl, wiring, sites["cell"] / wiring_sites))
        subject = meta.SUBJECTS[CELL]
        head = f"* sizing {point.name}\n{spice.header(corner)}.include {path.resolve()}\n"
        simulator = meta.Simulator(subject, corner, path, head, folder / "meta")
        # The settled runs come before the loops', because ngspice loses the capture circuit's
        # deck for alterparam once the session has moved to another circuit.
        try:
            capture = meta.measure_curve(simulator.capture, centre - BRACKET / 2, centre + BRACKET / 2, meta.CAPTURE_PLAN)
            critical = capture["critical"]
            settled = [simulator.capture(critical + offset, meta.ORDINARY) for offset in SETTLED_OFFSETS]
            found = {"capture": capture}
            for kind in ("master", "slave"):
                low, high = (share * corner.vdd for share in meta.LOOP_START)
                found[kind] = meta.measure_curve(lambda value, tolerance, kind=kind: simulator.loop(kind, value, tolerance),
                                                 low, high, meta.LOOP_PLAN)
        finally:
            simulator.close()
        if any(outcome.side < 0 or outcome.time is None for outcome in settled):
            raise StudyError("a run well past the critical offset does not capture")
        energy = clock.measure_subject(subject, corner, path, head, folder / "clock")
        if why:
            checked = {"passed": False, "text": f"not run, because the point is not drawn: {why}"}
            racing = None
        else:
            extracted = drawn(point, folder / "drawn")
            checked = monotonic(extracted, corner, folder / "constraint")
            racing = raced(extracted, folder / "race") if corner_name == "tt" else None
    except (StudyError, cells.CellError, spice.SpiceError, measure.MeasureError, OSError) as error:
        text = " ".join(str(error).split())
        (folder / "point.json").write_text(json.dumps({"point": point.describe(), "corner": corner_name, "digest": digest,
                                                       "error": text}, indent=1) + "\n")
        return None, f"{point.name} at {corner_name}: {text}"
    bends = {kind: abs(curve["local"][0] - curve["local"][1]) / curve["local"][0] for kind, curve in found.items()}
    figures = {"tau_slope_s": found["capture"]["tau"], "local_slope_s": found["capture"]["local"],
               "bend": bends, "tau_master_s": found["master"]["tau"], "tau_slave_s": found["slave"]["tau"],
               "critical_s": critical, "clock_to_q1_s": min(outcome.time for outcome in settled),
               "cap_f": energy["cap_f"], "energy_idle_j": energy["energy_idle_j"], "energy_toggle_j": energy["energy_toggle_j"],
               "vdd": corner.vdd, "monotonic": checked, "race": racing, "sites": sites, "drawable": not why, "why": why,
               "wiring_scale": sites["cell"] / wiring_sites,
               "loop_gate_um": gate_width(point, [group for loop in LOOPS.values() for group in loop]),
               "phase_gate_um": gate_width(point, ("phase_n", "phase_p")),
               "runs": simulator.runs + energy["runs"], "minutes": (time.monotonic() - started) / 60}
    data = {"point": point.describe(), "corner": corner.name, "wiring": str(wiring), "digest": digest, "figures": figures}
    (folder / "point.json").write_text(json.dumps(data, indent=1) + "\n")
    race_text = "" if racing is None else f", race m2 {racing['m2_peak_pct']:.3f}%"
    return data, f"{point.name} at {corner_name}: slope {figures['tau_slope_s'] * 1e12:.2f} ps (bend {bends['capture']:.1%}), " \
                 f"master {figures['tau_master_s'] * 1e12:.2f} ps, slave {figures['tau_slave_s'] * 1e12:.2f} ps, " \
                 f"clock-to-q1 {figures['clock_to_q1_s'] * 1e12:.1f} ps, CLK {figures['cap_f'] * 1e15:.3f} fF, " \
                 f"idle {figures['energy_idle_j'] * 1e15:.2f} fJ, {sites['cell']} sites, monotonic {checked['passed']}{race_text}, " \
                 f"{figures['minutes']:.2f} minutes"


def wiring_width(lef):
    """Sites of the drawn double-height cell whose extraction gives the wiring, from its LEF."""
    try:
        area = cells.area(lef, CELL)
    except cells.CellError as error:
        raise StudyError(f"the LEF of the cell whose wiring is borrowed: {error}") from None
    count = round(area / (SITE_WIDTH * 2 * ROW_HEIGHT))
    if count < 1 or abs(count * SITE_WIDTH * 2 * ROW_HEIGHT - area) > 1e-6:
        raise StudyError(f"{lef}: {area} um2 is not a whole number of {SITE_WIDTH} by {2 * ROW_HEIGHT} um sites")
    return count


def run_main(arguments):
    points = read_points(arguments.points)
    if arguments.only:
        points = [point for point in points if point.name in arguments.only]
    centres = {corner: sum(meta.starting_bracket(arguments.char, corner, CELL)[0]) / 2 for corner in arguments.corners}
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    digest = sweep_digest(arguments)
    sites = wiring_width(arguments.wiring_lef)
    jobs = [(point, arguments.cdl, arguments.wiring, sites, out, centres[corner], corner, digest)
            for corner in arguments.corners for point in points]
    with multiprocessing.Pool(min(len(jobs), arguments.workers or os.cpu_count() or 1)) as pool:
        results = pool.map(measure_point, jobs)
    for _, text in results:
        print(text)
    failed = [text for data, text in results if data is None]
    if failed:
        raise StudyError(f"{len(failed)} of {len(results)} points failed, each recorded with its error")


# AREA
def estimated_area(point):
    """Area of the point in the stage generator's frame, or of the narrowest frame that holds it
    where the generator can't draw it."""
    return sites_of(point)[0]["cell"] * SITE_WIDTH * 2 * ROW_HEIGHT


# TABLE
def read_results(out, corner, points):
    found = {}
    for point in points:
        path = Path(out) / corner / point.name / "point.json"
        if path.is_file():
            try:
                found[point.name] = json.loads(path.read_text())
            except json.JSONDecodeError as error:
                raise StudyError(f"{path}: not JSON ({error})") from None
    return found


def fingers_text(point, group):
    n, p = point.fingers.get(group, (1, 1))
    return f"{n}/{p}"


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def figure_rows(points, results, reference, clock_reference):
    rows = []
    for point in points:
        data = results.get(point.name)
        if data is None:
            continue
        if "error" in data:
            rows.append([point.name, "failed"] + [""] * 12)
            continue
        figures = data["figures"]
        slower = max(figures["tau_slope_s"], figures["tau_slave_s"])
        drivers = figures["energy_idle_j"] + figures["cap_f"] * figures["vdd"] ** 2
        rows.append([point.name, f"{figures['tau_slope_s'] * 1e12:.2f}", f"{100 * figures['bend']['capture']:.1f}",
                     f"{figures['tau_master_s'] * 1e12:.2f}", f"{figures['tau_slave_s'] * 1e12:.2f}",
                     f"{100 * slower / reference['slower_tau_s']:.1f}", f"{figures['clock_to_q1_s'] * 1e12:.1f}",
                     f"{figures['cap_f'] * 1e15:.3f}", f"{figures['energy_idle_j'] * 1e15:.2f}", f"{drivers * 1e15:.2f}",
                     f"{100 * figures['energy_idle_j'] / clock_reference['energy_idle_j']:.1f}",
                     "yes" if figures["monotonic"]["passed"] else "no",
                     "" if not figures.get("race") else f"{figures['race']['m2_peak_pct']:.2f}",
                     str(figures["sites"]["cell"])])
    return rows


def table_main(arguments):
    points = read_points(arguments.points)
    corners = spice.corners()
    sections, records, references = [], {}, {}
    for corner_name in CORNERS:
        results = read_results(arguments.out, corner_name, points)
        reference, _ = meta.read_reference(Path(arguments.study) / f"dfxtp_1_{corner_name}.json", corners[corner_name], curve=False)
        clock_reference, _ = clock.read_reference(Path(arguments.study) / f"clock_dfxtp_1_{corner_name}.json", corners[corner_name])
        sections.append((corner_name, results, reference, clock_reference))
        records[corner_name] = results
        references[corner_name] = reference["slower_tau_s"]
    unrun = [point.name for point in points if not any(point.name in found for found in records.values())]
    if unrun:
        raise StudyError(f"{arguments.out}: no record of {' '.join(unrun)} at either corner")
    errors = [f"{name} at {corner_name}: {data['error']}" for corner_name, results, _, _ in sections
              for name, data in results.items() if "error" in data]
    digests = {data.get("digest") for _, results, _, _ in sections for data in results.values()}
    if len(digests) != 1 or None in digests:
        raise StudyError(f"{arguments.out}: the records were made from {len(digests)} sets of inputs, one is needed")
    chosen, verdicts = choice.choose(records, references)

    sizes = [[point.name, fingers_text(point, "master_inv"), fingers_text(point, "master_data"), fingers_text(point, "master_clock"),
              fingers_text(point, "slave_inv"), fingers_text(point, "slave_data"), fingers_text(point, "slave_clock"),
              fingers_text(point, "phase_p"), "svt" if point.low_vt else "hvt", "yes" if not sites_of(point)[1] else "no"] for point in points]
    lines = [HEADING, "=" * len(HEADING), "", INTRODUCTION.format(count=len(points), digest=digests.pop()), "",
             "Sizings", "-------", "", SIZES_NOTE, ""]
    lines += rst_table(["point", "master inv", "master data", "master clock", "slave inv", "slave data", "slave clock",
                        "clk_p driver", "loop p", "drawn"], sizes)
    for corner_name, results, reference, clock_reference in sections:
        title = f"Figures at {corner_name}"
        lines += ["", title, "-" * len(title), "",
                  FIGURES_NOTE.format(tau=reference["slower_tau_s"] * 1e12, energy=clock_reference["energy_idle_j"] * 1e15), ""]
        lines += rst_table(["point", "tau slope (ps)", "bend (%)", "master (ps)", "slave (ps)", "slower vs pair (%)",
                            "least clock-to-q1 (ps)", "CLK (fF)", "idle (fJ)", "with drivers (fJ)", "idle vs pair (%)",
                            "monotonic", "race m2 (%)", "sites"],
                           figure_rows(points, results, reference, clock_reference))
    if errors:
        lines += ["", "Points that did not finish:", ""] + [f"- {text}" for text in errors]
    lines += ["", "Verdicts", "--------", "", VERDICTS_NOTE.format(chosen=chosen), ""]
    lines += choice.verdict_lines(chosen, verdicts)
    lines += ["", "Choice", "------", "", Path(arguments.choice).read_text().strip()]
    Path(arguments.rst).write_text("\n".join(lines) + "\n")


def sweep_digest(arguments):
    hashed = hashlib.sha256()
    for path in (arguments.points, arguments.cdl, arguments.wiring, arguments.wiring_lef, *runrecord.code_files().values()):
        hashed.update(Path(path).read_bytes())
    return hashed.hexdigest()[:16]


HEADING = "Sizing of whs_sync2_1"
INTRODUCTION = (
    "Generated by ``python -m whetsync.study.sizing table`` from the sweep points in ``doc/sizing_sync2.json`` "
    "and the reasons in ``doc/sizing_sync2_choice.rst``. Do not edit it, because it is written again from "
    "the sweep's records. The sweep of {count} points was run with ``python -m whetsync.study.sizing run`` "
    "at tt and ss. Every record names the digest of the run's inputs (the points, the CDL, the extracted "
    "netlist whose wiring it borrows with its LEF, and the sweep and bench code), {digest}.")
SIZES_NOTE = (
    "Each point writes the first stage's loop devices and the clk_p driver of the CDL as n/p fingers of "
    "0.42 um. The clocked feedback of each loop is split into its data devices and its clock devices. "
    "Every other device keeps one finger, and the loops' p-devices are pfet_01v8 (svt) or pfet_01v8_hvt (hvt). "
    "A point is drawn where the stage generator can draw it: one finger count, odd, for the inverter and "
    "data devices of both loops, n and p alike, one finger for the clock devices and the clk_n driver, and "
    "one to three p fingers on the clk_p driver.")
FIGURES_NOTE = (
    "Each point is simulated as a schematic netlist with the wiring capacitors of a drawn cell's "
    "extraction, scaled by the point's width over that cell's width, by the metastability bench's own code "
    "and rules (tau from the slope over the deepest two decades, which fails when their local slopes differ "
    "by more than 5%, and tau of the isolated master and slave loops) and by the clock bench's own code "
    "(CLK capacitance and energy a cycle with D idle). The least clock-to-q1 is the least of four captures "
    "25 ps to 200 ps before the critical offset. The drivers' share adds C VDD2 of the CLK pin a cycle. "
    "Monotonic is the characteriser's constraint job on the point's netlist, and the race is the race "
    "bench's 36 runs at ff, fs and sf, run once, for drawn points only. Two dfxtp_1 give {tau:.2f} ps for "
    "the slower loop and {energy:.2f} fJ idle at this corner. Sites are those of the generator's frame, or "
    "of the narrowest frame that holds a point it can't draw.")
VERDICTS_NOTE = (
    "The choice is made by ``whetsync.study.choice`` from the records at both corners. A point is admitted "
    "when it finished at both corners with every bend at most 5%, the slope's tau within 25% of the "
    "isolated master loop's, its slower loop at most 90% of the pair's, clock-to-q1 monotonic under the "
    "characteriser's rule, the race bench passed and the generator can draw it. Of the admitted points the "
    "narrowest wins, then the clk_p driver of fewest fingers, then the least idle energy with the drivers' "
    "share at tt. The chosen point is {chosen}.")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m whetsync.study.sizing",
                                     description="Sweep the sizing of whs_sync2_1's first stage at tt and ss on a schematic netlist with scaled wiring (run), and choose the design point and write the sizing record (table).")
    parser.add_argument("mode", choices=("run", "table"))
    parser.add_argument("points", help="JSON list of sizing points")
    parser.add_argument("--cdl", default=f"cells/{CELL}/{CELL}.cdl", help="the cell's netlist, whose devices stand for the groups")
    parser.add_argument("--wiring", default=f"build/extracted/{CELL}.spice", help="extracted netlist whose capacitors estimate the wiring")
    parser.add_argument("--char", default="build/char", help="characterisation records, for the starting bracket")
    parser.add_argument("--study", default="build/study", help="the kit pair's records")
    parser.add_argument("--out", default="build/sizing")
    parser.add_argument("--only", nargs="*", help="names of the points to run")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"], choices=tuple(spice.corners()))
    parser.add_argument("--wiring-lef", default=f"build/lef/{CELL}.lef", help="LEF of the cell whose wiring is borrowed, for its width")
    parser.add_argument("--workers", type=int)
    parser.add_argument("--choice", default="doc/sizing_sync2_choice.rst", help="the reasons for the choice")
    parser.add_argument("--rst", default="doc/sizing_sync2.rst")
    arguments = parser.parse_args(argv)
    try:
        if arguments.mode == "run":
            run_main(arguments)
        else:
            table_main(arguments)
    except (ValueError, StudyError, cells.CellError, spice.SpiceError, measure.MeasureError, OSError) as error:
        return fail("sizing", error)
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import multiprocessing
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from whetsync.char import measure, spice
from whetsync.study import meta
from whetsync.study.bench import StudyError, fail

N = "sky130_fd_pr__nfet_01v8"
P = "sky130_fd_pr__pfet_01v8"
P_HVT = "sky130_fd_pr__pfet_01v8_hvt"
# Junctions of one 0.42 um finger, on a contacted node and on a node shared inside a stack
NODE = "ad=0.1113 pd=0.95 as=0.0693 ps=0.75 w=0.42 l=0.15"
STACK = "ad=0.0567 pd=0.69 as=0.0567 ps=0.69 w=0.42 l=0.15"
HIGH, LOW = "VPWR", "VGND"          # gate of a device that is off: RESET_B high, rst low


# PLACEMENTS
# Each is a set of edits to the extracted whs_sync2_1: a device whose source moves onto a new node,
# and devices added there with their junctions but no wiring of their own. The clear devices are
# off, as in normal operation.
@dataclass(frozen=True)
class Placement:
    name: str
    loop: str
    where: str
    moved: tuple = ()               # (device's first words, the node that its rail end moves to)
    added: tuple = ()               # device lines


PLACEMENTS = (
    Placement("none", "", "no clear"),
    Placement("master_nand", "master", "m1_b = NAND(m1, RESET_B): n-device in series at the rail end of the master's inverter, p-device on m1_b",
              (("VGND m1 m1_b", "nm1"),), (f"XC1 nm1 {HIGH} VGND VNB {N} {STACK}", f"XC2 m1_b {HIGH} VPWR VPB {P} {NODE}")),
    Placement("master_nor", "master", "m1 fed back through a clocked NOR(m1_b, rst): p-device in series at the rail end of the feedback, n-device from its stack node",
              (("fm1p m1_b VPWR", "pm1"),), (f"XC1 pm1 {LOW} VPWR VPB {P} {STACK}", f"XC2 fm1n {LOW} VGND VNB {N} {NODE}")),
    Placement("master_beside", "master", "beside the loop: m1 to ground through a clk_p device and an rst device",
              (), (f"XC1 m1 clk_p cm1 VNB {N} {NODE}", f"XC2 cm1 {LOW} VGND VNB {N} {STACK}")),
    Placement("master_beside_rst_first", "master", "as master_beside, with the rst device next to m1",
              (), (f"XC1 m1 {LOW} cm1 VNB {N} {NODE}", f"XC2 cm1 clk_p VGND VNB {N} {STACK}")),
    Placement("slave_nand", "slave", "s1 fed back through a clocked NAND(q1, RESET_B): n-device in series at the rail end of the feedback, p-device on s1",
              (("fs1n q1 VGND", "ns1"),), (f"XC1 ns1 {HIGH} VGND VNB {N} {STACK}", f"XC2 s1 {HIGH} VPWR VPB {P} {NODE}")),
    Placement("slave_nor", "slave", "q1 = NOR(s1, rst): p-device in series at the rail end of the slave's inverter, n-device on q1",
              (("VPWR s1 q1", "pq1"),), (f"XC1 pq1 {LOW} VPWR VPB {P} {STACK}", f"XC2 q1 {LOW} VGND VNB {N} {NODE}")),
    Placement("slave_pull_up", "slave", "beside the loop: s1 to VPWR through a RESET_B p-device",
              (), (f"XC1 s1 {HIGH} VPWR VPB {P} {NODE}",)),
    Placement("slave_beside", "slave", "beside the loop: q1 to ground through an rst device",
              (), (f"XC1 q1 {LOW} VGND VNB {N} {NODE}",)),
)
BY_NAME = {placement.name: placement for placement in PLACEMENTS}


def edited(text, placement):
    """The extracted netlist with one placement's edits, or an error naming the device not found."""
    lines = text.splitlines()
    for words, node in placement.moved:
        found = [index for index, line in enumerate(lines) if re.match(rf"^X\S+ {re.escape(words)} ", line)]
        if len(found) != 1:
            raise StudyError(f"{placement.name}: {len(found)} devices '{words}' in the netlist, where one is moved")
        name, first, gate, second, rest = lines[found[0]].split(" ", 4)
        ends = [first, second]
        rails = [index for index, end in enumerate(ends) if end in (HIGH, LOW)]
        if len(rails) != 1:
            raise StudyError(f"{placement.name}: the device '{words}' has {len(rails)} ends on a rail, where one moves")
        ends[rails[0]] = node
        lines[found[0]] = f"{name} {ends[0]} {gate} {ends[1]} {rest}"
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise StudyError(f"{placement.name}: the netlist has {len(ends)} .ends lines, where one is needed")
    lines[ends[0]:ends[0]] = list(placement.added)
    return "\n".join(lines) + "\n"


# LOOPS
def loop_taus(job):
    """Tau of the isolated master and slave loops of one netlist at one corner."""
    name, subject, corner, text, folder = job
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cell.spice"
    netlist.write_text(text)
    head = f"* loops of {name} at {corner.name}\n{spice.header(corner)}.include {netlist}\n"
    simulator = meta.Simulator(subject, corner, netlist, head, folder)
    try:
        found = {}
        for kind in ("master", "slave"):
            low, high = (share * corner.vdd for share in meta.LOOP_START)
            curve = meta.measure_curve(lambda value, tolerance, kind=kind: simulator.loop(kind, value, tolerance), low, high, meta.LOOP_PLAN)
            found[kind] = curve["tau"]
    except (spice.SpiceError, measure.MeasureError) as error:
        return name, corner.name, f"{error}"
    finally:
        simulator.close()
    return name, corner.name, found


def held_high(text, cell):
    """A netlist of a cell with RESET_B tied to VPWR inside it, so the benches see whs_sync2_1's ports."""
    header = f".subckt {cell} CLK D RESET_B VGND VNB VPB VPWR Q"
    if header not in text:
        raise StudyError(f"the netlist holds no '{header}'")
    text = text.replace(header, f".subckt {cell} CLK D VGND VNB VPB VPWR Q")
    return re.sub(r"(?<=\s)RESET_B(?=\s)", "VPWR", text)


def subject_of(cell):
    base = meta.SUBJECTS["whs_sync2_1"]
    return meta.Subject("sync2_1", cell, 1, base.master, base.slave, base.rest)


def run_loops(arguments):
    base = Path(arguments.base).read_text()
    corners = [spice.corners()[name] for name in arguments.corners]
    jobs = []
    for placement in PLACEMENTS:
        text = edited(base, placement)
        for corner in corners:
            jobs.append((placement.name, subject_of("whs_sync2_1"), corner, text, Path(arguments.out) / f"{placement.name}_{corner.name}"))
    if arguments.drawn:
        text = held_high(Path(arguments.drawn).read_text(), "whs_sync2r_1")
        for corner in corners:
            jobs.append(("drawn", subject_of("whs_sync2r_1"), corner, text, Path(arguments.out) / f"drawn_{corner.name}"))
    with multiprocessing.Pool(arguments.workers or os.cpu_count() or 1) as pool:
        results = pool.map(loop_taus, jobs)
    failed = [f"{name} at {corner}: {found}" for name, corner, found in results if isinstance(found, str)]
    if failed:
        raise StudyError("; ".join(failed))
    return {(name, corner): found for name, corner, found in results}


def table_cells(results, corners, drawn):
    """Each placement's name, the loop it clears, and the loops' tau with its change from the
    netlist without a clear."""
    names = [placement.name for placement in PLACEMENTS] + (["drawn"] if drawn else [])
    found = []
    for name in names:
        cells = []
        for corner in corners:
            none = results["none", corner]
            for kind in ("master", "slave"):
                value = results[name, corner][kind]
                change = 100 * (value / none[kind] - 1)
                cells.append(f"{value * 1e12:.2f}" + ("" if name == "none" else f" ({change:+.1f}%)"))
        loop = BY_NAME[name].loop if name in BY_NAME else "both"
        found.append([name, loop or "-", *cells])
    return found


def headings(corners):
    return ["placement", "loop it clears"] + [f"{kind} at {corner} (ps)" for corner in corners for kind in ("master", "slave")]


def table(results, corners, drawn):
    """The table as Markdown rows."""
    rows = ["| " + " | ".join(headings(corners)) + " |", "|---|---|" + "---|---|" * len(corners)]
    return rows + ["| " + " | ".join(cells) + " |" for cells in table_cells(results, corners, drawn)]


def rst_table(results, corners, drawn, command):
    """The table as a reStructuredText list-table, with the line that says what wrote it."""
    lines = [f".. Written by {command}. Do not edit.", "", ".. list-table::", "   :header-rows: 1", ""]
    for cells in [headings(corners)] + table_cells(results, corners, drawn):
        lines += [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]
    return lines


# CLEAR AT CORNERS
# The drawn cell holding both stages at 1 (or the master at 1 with q1 cleared), CLK held low or
# high, and RESET_B falling over 1.5 ns. Every clear device that wins by its strength against the
# devices holding its node has to turn the loop over at every process and temperature.
PROCESSES = {"tt": 1.80, "ss": 1.60, "ff": 1.95, "fs": 1.80, "sf": 1.80}
TEMPERATURES = (-40, 25, 125)
HELD = {1: {"m1": 1, "m1_b": 0, "s1": 0, "q1": 1, "m2": 1, "m2_b": 0, "s2": 0, "s2_b": 1},
        0: {"m1": 1, "m1_b": 0, "s1": 1, "q1": 0, "m2": 0, "m2_b": 1, "s2": 1, "s2_b": 0}}
CLEAR_END = 8e-9                    # s, end of the run, 6 ns after RESET_B has fallen
SETTLED_SHARE = 0.1                 # of VDD from ground, for q1, Q and m1 (with CLK high) at the end
LEAK_LIMIT = 1e-6                   # A from VPWR at the end, well above leakage and far below a fight


def clear_deck(netlist, corner, clock_high, state):
    vdd = corner.vdd
    ic = " ".join(f"v(xcell.{net})={level * vdd!r}" for net, level in HELD[state].items())
    return f"""* clear of whs_sync2r_1, {corner.name} {corner.temp:g} C, CLK {'high' if clock_high else 'low'}, state {state}
{spice.header(corner)}.include {netlist}
vsupply VPWR 0 {vdd!r}
vclock CLK 0 {vdd if clock_high else 0!r}
vdata D 0 {vdd!r}
vreset RESET_B 0 pwl(0 {vdd!r} 0.5n {vdd!r} 2n 0)
xcell CLK D RESET_B 0 0 VPWR VPWR Q whs_sync2r_1
cload Q 0 2f
.ic {ic}
.control
tran 1p {CLEAR_END!r}
write clear.raw v(xcell.q1) v(q) v(xcell.m1) i(vsupply)
.endc
.end
"""


def clear_job(job):
    netlist, corner, clock_high, state, folder = job
    try:
        wave = spice.run(clear_deck(netlist, corner, clock_high, state), folder, ["clear.raw"])["clear.raw"]
        return job[1:4], final_levels(wave)
    except (spice.SpiceError, measure.MeasureError) as error:
        return job[1:4], f"{error}"


VECTORS = {"q1": "v(xcell.q1)", "q": "v(q)", "m1": "v(xcell.m1)", "supply": "i(vsupply)"}


def final_levels(wave):
    """Each probed vector's value at the end of the run."""
    missing = [vector for vector in VECTORS.values() if vector not in wave]
    if missing or "time" not in wave:
        raise measure.MeasureError(f"the run wrote no {' or '.join(missing or ['time'])}")
    if abs(wave["time"][-1] - CLEAR_END) > 1e-12:
        raise measure.MeasureError(f"the run ends at {wave['time'][-1] * 1e9:.3f} ns, not {CLEAR_END * 1e9:g} ns")
    return {key: float(wave[vector][-1]) for key, vector in VECTORS.items()}


def judge_clear(corner, clock_high, found):
    """The nodes that did not clear: q1 and Q, and m1 where CLK holds the master, must end within
    10% of VDD of ground, with no more than LEAK_LIMIT from VPWR."""
    limit = SETTLED_SHARE * corner.vdd
    wrong = [net for net in ("q1", "q") + (("m1",) if clock_high else ()) if found[net] > limit]
    if abs(found["supply"]) > LEAK_LIMIT:
        wrong.append(f"supply {abs(found['supply']) * 1e6:.3g} uA")
    return wrong


def run_clears(arguments):
    netlist = Path(arguments.drawn).resolve()
    if not netlist.is_file():
        raise StudyError(f"{netlist}: no extracted netlist")
    jobs = []
    for process, vdd in PROCESSES.items():
        for temp in TEMPERATURES:
            corner = spice.Corner(f"{process}_{temp}", process, vdd, float(temp))
            for clock_high in (False, True):
                for state in (1, 0):
                    jobs.append((netlist, corner, clock_high, state,
                                 Path(arguments.out) / f"clear_{process}_{temp}_{int(clock_high)}_{state}"))
    with multiprocessing.Pool(arguments.workers or os.cpu_count() or 1) as pool:
        results = pool.map(clear_job, jobs)
    errors = [f"{key[0].name}: {found}" for key, found in results if isinstance(found, str)]
    if errors:
        raise StudyError("; ".join(errors))
    return [(corner, clock_high, state, found, judge_clear(corner, clock_high, found)) for (corner, clock_high, state), found in results]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m whetsync.study.clear",
                                     description="Tau of whs_sync2_1's first-stage loops with each placement of a clear device, and the drawn whs_sync2r_1's clear at 15 corners.")
    parser.add_argument("mode", choices=("loops", "corners"))
    parser.add_argument("--base", default="build/extracted/whs_sync2_1.spice")
    parser.add_argument("--drawn", default="build/extracted/whs_sync2r_1.spice")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    parser.add_argument("--out", default="build/clear")
    parser.add_argument("--workers", type=int)
    parser.add_argument("--rst", help="also write the loops' table here as a list-table")
    arguments = parser.parse_args(argv)
    try:
        if arguments.mode == "loops":
            results = run_loops(arguments)
            print("\n".join(table(results, arguments.corners, bool(arguments.drawn))))
            if arguments.rst:
                command = "python -m whetsync.study.clear loops " + " ".join(f"--{key} {getattr(arguments, key)}" for key in ("base", "drawn"))
                Path(arguments.rst).write_text("\n".join(rst_table(results, arguments.corners, bool(arguments.drawn), command)) + "\n")
        else:
            failed = 0
            for corner, clock_high, state, found, wrong in run_clears(arguments):
                failed += bool(wrong)
                print(f"{corner.name:8} CLK {'high' if clock_high else 'low '} state {state}: q1 {found['q1']:.3g} V, "
                      f"Q {found['q']:.3g} V, m1 {found['m1']:.3g} V, supply {abs(found['supply']) * 1e9:.3g} nA"
                      + (f"  NOT CLEARED: {', '.join(wrong)}" if wrong else ""))
            print(f"runs not cleared = {failed}")
            if failed:
                return 1
    except (StudyError, spice.SpiceError, measure.MeasureError, OSError) as error:
        return fail("clear", error)
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import math
import multiprocessing
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from whetsync.char import cells, clockload, measure, spice
from whetsync.study import meta
from whetsync.study.bench import StudyError, fail

AGREEMENT = 0.03                    # largest share by which the groups' sum may miss the bench's idle figure
RAILS = ("VPWR", "VGND")
RUNS = ("low", "high")
TITLE = "whetsync idle energy split"

# GROUPS
# whs_sync2_1's groups by the nets of its CDL that their devices drive. The first stage ends at q1,
# and the transfer gate from q1 to m2 is the second stage's.
SYNC_GROUPS = {
    "drivers": {"clk_n", "clk_p"},
    "stage1": {"m1", "m1_b", "fm1n", "fm1p", "s1", "q1", "fs1n", "fs1p"},
    "stage2": {"m2", "m2_b", "fm2n", "fm2p", "s2", "s2_b", "fs2n", "fs2p"},
    "output": {"Q"},
}
TITLES = {"drivers": "phase drivers", "stage1": "stage 1", "stage2": "stage 2", "output": "output driver",
          "clock": "clock inverters", "master": "master latch", "slave": "slave latch"}


# NETLIST
@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    line: int                       # index of its line in Cell.lines

    def channel(self):
        return (self.drain, self.source)


@dataclass(frozen=True)
class Cell:
    path: Path
    lines: list                     # the netlist's lines, each continuation joined to its line
    header: int                     # index of the .subckt line
    ports: list
    devices: list


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_cell(netlist, cell):
    """The cell's subckt in a netlist written by signoff extract: its ports and transistors. Every
    other line in it must be a capacitor, a comment or blank."""
    path = Path(netlist)
    if not path.is_file():
        raise StudyError(f"{path}: no extracted netlist")
    lines = joined_lines(path.read_text(errors="replace"))
    header = next((index for index, line in enumerate(lines)
                   if len(line.split()) >= 2 and line.split()[0].lower() == ".subckt" and line.split()[1] == cell), None)
    if header is None:
        raise StudyError(f"{path}: no subckt {cell}")
    devices = []
    for index in range(header + 1, len(lines)):
        words = lines[index].split()
        if not words or words[0].startswith("*"):
            continue
        kind = words[0][0].upper()
        if words[0].lower() == ".ends":
            break
        if kind in "XM":
            devices.append(transistor(path, words, index))
        elif kind != "C" or len(words) < 4:
            raise StudyError(f"{path}: {cell} holds a line that is neither a transistor nor a capacitor: {lines[index].strip()}")
    else:
        raise StudyError(f"{path}: subckt {cell} has no .ends")
    if not devices:
        raise StudyError(f"{path}: subckt {cell} holds no transistor")
    return Cell(path, lines, header, lines[header].split()[2:], devices)


def transistor(path, words, index):
    if len(words) < 6 or any("=" in word for word in words[1:6]) or any("=" not in word for word in words[6:]):
        raise StudyError(f"{path}: {words[0]} is not a transistor with four terminals and a model: {' '.join(words)}")
    model = words[5].lower()
    if "pfet" not in model and "nfet" not in model:
        raise StudyError(f"{path}: {words[0]} is a {words[5]}, not a transistor")
    return Device(words[0], *words[1:5], words[5], index)


# CLASSIFICATION
def driven_nets(cell):
    """The net each device drives, by name: the end of its channel away from a rail, or for a
    device with no rail on its channel the end that no port and no device with a rail drives."""
    driven = {}
    for device in cell.devices:
        rails = [end for end in device.channel() if end in RAILS]
        if len(rails) == 2:
            raise StudyError(f"{device.name} has a rail at both ends of its channel")
        if rails:
            driven[device.name] = next(end for end in device.channel() if end not in RAILS)
    held = set(cell.ports) | set(driven.values())
    for device in cell.devices:
        if device.name not in driven:
            free = [end for end in device.channel() if end not in held]
            if len(free) != 1:
                raise StudyError(f"{device.name} between {device.drain} and {device.source}: it is not clear which end it drives")
            driven[device.name] = free[0]
    return driven


def sync_groups(cell, driven, subject):
    return {key: set(nets) for key, nets in SYNC_GROUPS.items()}


def flop_groups(cell, driven, subject):
    """The clock inverters are the devices gated by CLK and the inverter that they drive, and the
    stages start from the subject's loop nets. A net that only feeds a stage, such as a stack node
    or the input inverter's output, joins the stage of the devices that it feeds."""
    def one_net(nets, what):
        if len(nets) != 1:
            raise StudyError(f"{what} drive {len(nets)} nets ({', '.join(sorted(nets)) or 'none'}), where one is needed")
        return set(nets)

    first = one_net({driven[device.name] for device in cell.devices if device.gate == "CLK"}, "the devices gated by CLK")
    second = one_net({driven[device.name] for device in cell.devices if device.gate in first and set(device.channel()) & set(RAILS)},
                     f"the devices gated by {next(iter(first))} with a rail on their channel")
    groups = {"clock": first | second, "master": set(subject.master), "slave": set(subject.slave), "output": {"Q"}}
    missing = sorted(net for nets in groups.values() for net in nets if net not in driven.values())
    if missing:
        raise StudyError(f"no device drives {', '.join(missing)}")

    # A net is placed once every net that it feeds is, so the order of the devices never matters.
    placed = set().union(*groups.values())
    pending = set(driven.values()) - placed
    while pending:
        ready = {}
        for net in sorted(pending):
            fed = {driven[device.name] for device in cell.devices if net in device.channel() and driven[device.name] != net}
            if not fed <= placed:
                continue
            stages = [key for key, nets in groups.items() if fed & nets]
            if len(stages) != 1:
                raise StudyError(f"{net} feeds {' and '.join(stages) if stages else 'no group'}, where one group is needed")
            ready[net] = stages[0]
        if not ready:
            raise StudyError(f"{', '.join(sorted(pending))} feed no group")
        for net, key in ready.items():
            groups[key].add(net)
        placed |= set(ready)
        pending -= set(ready)
    return groups


PLANS = {"whs_sync2_1": sync_groups, "sky130_fd_sc_hd__dfxtp_1": flop_groups}


def classify(cell, driven, groups):
    """The devices of each group, by the net that each drives."""
    members = {key: [] for key in groups}
    for device in cell.devices:
        net = driven[device.name]
        keys = [key for key, nets in groups.items() if net in nets]
        if not keys:
            raise StudyError(f"{device.name} drives {net}, which is in no group")
        if len(keys) > 1:
            raise StudyError(f"{device.name} drives {net}, which is in {' and '.join(keys)}")
        members[keys[0]].append(device)
    empty = [key for key, devices in members.items() if not devices]
    if empty:
        raise StudyError(f"no device falls in {', '.join(empty)}")
    return members


def supply_port(key):
    return f"supply_{key}"


def split_netlist(cell, members):
    """The netlist with the subckt's own supply port of each group, and with VPWR at either end of
    a group's channel moved onto that port. Bodies and capacitors stay on VPWR and VPB."""
    lines = list(cell.lines)
    lines[cell.header] += "".join(f" {supply_port(key)}" for key in members)
    for key, devices in members.items():
        for device in devices:
            words = lines[device.line].split()
            for place in (1, 3):
                if words[place] == "VPWR":
                    words[place] = supply_port(key)
            lines[device.line] = " ".join(words)
    return "\n".join(lines) + "\n"


# SPLIT
@dataclass(frozen=True)
class Split:
    subject: str
    cell: str
    copies: int
    bench: float                    # J a cycle, the bench's idle figure of the unsplit netlist
    parts: dict                     # J a cycle of each group, a list by copy
    rest: float                     # J a cycle left on VPWR in the split netlist
    devices: dict                   # devices of each group in one copy

    def one(self, key):
        return sum(self.parts[key]) / self.copies


def split_subject(subject, plan, corner, netlist, head, folder, length=clockload.LENGTH):
    """The clock bench's idle energy a cycle, split by group of devices. In a copy of the extracted
    netlist, every device of a group with VPWR at an end of its channel is moved onto the group's
    own supply port, which the bench's deck feeds from its own source at VDD, and each source's
    charge is integrated as the bench integrates VPWR's. The unsplit netlist runs first in the same
    ngspice process for the bench's own figure. What stays on VPWR in the copy (bodies on VPB and
    capacitance to VPWR and VPB) nets to its leakage over whole cycles and is not attributed."""
    cell = read_cell(netlist, subject.cell)
    driven = driven_nets(cell)
    members = classify(cell, driven, plan(cell, driven, subject))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    split_path = (folder / "split.spice").resolve()
    split_path.write_text(split_netlist(cell, members))

    netlist = Path(netlist).resolve()
    ports = [supply_port(key) for key in members]
    whole, end = clockload.deck(subject, netlist, f"{head}.include {netlist}\n", corner.vdd, runs=RUNS, length=length, prefix="whole_")
    split, _ = clockload.deck(subject, split_path, f"{head}.include {split_path}\n", corner.vdd, runs=RUNS, length=length,
                          supplies=ports, prefix="split_")
    (folder / "whole.sp").write_text(whole)
    (folder / "split.sp").write_text(split)
    names = [f"{deck}_{run}.raw" for deck in ("whole", "split") for run in RUNS]
    driver = f"* {TITLE}, {subject.cell}\n.control\nsource whole.sp\nsource split.sp\n.endc\n.end\n"
    waves = spice.run(driver, folder, names, {name: end for name in names})

    for deck in ("whole", "split"):
        for level, run in enumerate(RUNS):
            clockload.check_idle(waves[f"{deck}_{run}.raw"], corner.vdd, level, length)

    def idle(deck, source="vsupply"):
        return clockload.idle_energy(*(clockload.cycle_energy(waves[f"{deck}_{run}.raw"], corner.vdd, length, source) for run in RUNS))

    nodes = clockload.supply_nodes(subject, ports)
    parts = {key: [idle("split", f"v{nodes[supply_port(key), copy]}") for copy in range(1, subject.copies + 1)] for key in members}
    return Split(subject.name, subject.cell, subject.copies, idle("whole"), parts, idle("split"),
                 {key: len(devices) for key, devices in members.items()})


def check_sum(parts, bench, agreement=AGREEMENT):
    """The share by which the groups' sum misses the bench's figure, after a failure where it
    misses by more than agreement."""
    values = [*parts, bench]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values) or not bench > 0:
        raise StudyError(f"the figures {values!r} are not all numbers, with a positive bench figure")
    total = sum(parts)
    share = (total - bench) / bench
    # A sum exactly at the agreement passes, so the limit takes a part in a billion of slack for
    # the rounding of the subtraction.
    if abs(total - bench) > agreement * bench * (1 + 1e-9):
        raise StudyError(f"the groups add up to {total * 1e15:.3f} fJ, {share:+.2%} from the bench's {bench * 1e15:.3f} fJ, "
                         f"beyond {agreement:.0%}")
    return share


# REPORT
def title(key):
    return TITLES.get(key, key)


def unsigned_zero(text):
    return text.lstrip("-") if float(text.rstrip("%")) == 0 else text


def femtojoules(value, digits=2):
    """A figure in fJ, with no sign on one that rounds to zero."""
    return unsigned_zero(f"{value * 1e15:.{digits}f}")


def share(value, bench, digits=1):
    return unsigned_zero(f"{value / bench:.{digits}%}")


def rows(found):
    """Rows of group, devices, fJ of each copy, fJ of one copy and its share of one copy's bench figure."""
    bench = found.bench / found.copies
    table = [(title(key), str(found.devices[key]), [femtojoules(value) for value in values], femtojoules(found.one(key)),
              share(found.one(key), bench)) for key, values in found.parts.items()]
    total = sum(found.one(key) for key in found.parts)
    copies = [femtojoules(sum(values[copy] for values in found.parts.values())) for copy in range(found.copies)]
    blank = [""] * found.copies
    rest = found.rest / found.copies
    table += [("sum of the groups", str(sum(found.devices.values())), copies, femtojoules(total), share(total, bench)),
              ("not attributed", "", blank, femtojoules(rest), share(rest, bench)),
              ("bench, unsplit netlist", "", blank, femtojoules(bench), "100.0%")]
    return table


def table(found):
    """The rows in Markdown, with a column a copy where there are two."""
    several = found.copies > 1
    copies = [f"x{copy} (fJ)" for copy in range(1, found.copies + 1)] if several else []
    heading = ["group", "devices", *copies, "one, mean (fJ)" if several else "fJ a cycle", "share of the bench"]
    lines = ["| " + " | ".join(heading) + " |", "|" + "---|" * len(heading)]
    for name, devices, values, one, share in rows(found):
        lines.append("| " + " | ".join([name, devices, *(values if several else []), one, share]) + " |")
    return lines


def report(found, corner, length=clockload.LENGTH):
    lines = [f"# Idle energy by group at {corner.name}", "",
             "We split the clock bench's idle energy a cycle from VPWR by the supply of each group of devices. The "
             f"bench runs at {1e-6 / clockload.PERIOD:.0f} MHz with {clockload.LOAD * 1e15:g} fF on Q, and the idle figure is the "
             f"mean of D held low and D held high over {length.measured} cycles after {length.settle}.", "",
             "- A device belongs to the group of the net it drives. That is the end of its channel away from a rail, or "
             "for a transfer device the end that no port and no device with a rail drives.",
             "- In a copy of the extracted netlist, every device of a group with VPWR at an end of its channel is moved "
             "onto the group's own supply, a source at VDD. The bench integrates each source's charge as it does VPWR's.",
             "- The unsplit netlist runs first in the same ngspice process, and its idle figure is the bench figure below.",
             "- What stays on VPWR in the copy is not attributed. That is the p-device bodies on VPB and the capacitance "
             "to VPWR and VPB, whose charge returns over whole cycles, so only their leakage is left.",
             "- A node's capacitance, coupling to another group's nets included, is paid by the group whose p-device "
             "charges it.",
             "- A part can be negative. Charge that reaches a node held at VDD by another path, through an open transfer "
             "gate or by coupling from a clock net, returns through the group's on p-devices into its supply.", ""]
    for item in found:
        lines += [f"## {item.cell if item.copies == 1 else f'One {item.cell}'}", "", *table(item), ""]
        bench = item.bench / item.copies
        miss = (sum(item.one(key) for key in item.parts) - bench) / bench
        if item.copies > 1:
            lines.append(f"The bench holds {item.copies} copies chained D to Q, and x{item.copies} drives Q. One copy is "
                         f"their mean, beside half the pair's figure of {femtojoules(item.bench)} fJ.")
        lines += [f"The groups' sum is {abs(miss):.2%} {'above' if miss > 0 else 'below'} the bench figure, "
                  f"{'within' if abs(miss) <= AGREEMENT else 'beyond'} {AGREEMENT:.0%}.", ""]
    return "\n".join(lines)


def printed(found):
    """Each part in fJ and as a share of the bench figure, and the sum against it."""
    bench = found.bench / found.copies
    lines = [f"{found.subject} {title(key)}: {femtojoules(found.one(key), 3)} fJ, {share(found.one(key), bench, 2)}" for key in found.parts]
    rest = found.rest / found.copies
    lines.append(f"{found.subject} not attributed: {femtojoules(rest, 3)} fJ, {share(rest, bench, 2)}")
    total = sum(found.one(key) for key in found.parts)
    pair = f" (half the pair's {femtojoules(found.bench, 3)} fJ)" if found.copies > 1 else ""
    lines.append(f"{found.subject} sum of the groups: {femtojoules(total, 3)} fJ against the bench's {femtojoules(bench, 3)} fJ{pair}, "
                 f"{share(total, bench, 2)}")
    return lines


# MAIN
def job(arguments):
    """One subject, for the pool: its split, or the error's text."""
    cell, corner, netlist, runs = arguments
    subject = meta.SUBJECTS[cell]
    try:
        head = f"* idle energy split of {cell} at {corner.name}\n{spice.header(corner)}"
        return split_subject(subject, PLANS[cell], corner, netlist, head, Path(runs) / subject.name), None
    except (StudyError, cells.CellError, spice.SpiceError, measure.MeasureError, OSError) as error:
        return None, f"{subject.name}: {' '.join(str(error).split())}"


def split_main(arguments):
    reference = meta.REFERENCE.get(arguments.cell)
    if reference is None:
        raise StudyError(f"{arguments.cell}: not a synchroniser with a kit reference")
    corner = spice.corners().get(arguments.corner)
    if corner is None:
        raise StudyError(f"{arguments.corner}: no such corner")
    netlists = {arguments.cell: arguments.netlist, reference: arguments.reference_netlist}
    for cell, netlist in netlists.items():
        if not netlist or not Path(netlist).is_file():
            raise StudyError(f"{cell}: no extracted netlist {netlist}")
    out = Path(arguments.out or f"build/study/split_{corner.name}.md")
    out.unlink(missing_ok=True)
    jobs = [(cell, corner, Path(netlist).resolve(), Path(arguments.runs).resolve()) for cell, netlist in netlists.items()]
    with multiprocessing.Pool(min(len(jobs), len(os.sched_getaffinity(0)))) as pool:
        results = pool.map(job, jobs)
    failed = [error for _, error in results if error]
    if failed:
        raise StudyError("; ".join(failed))

    found = [item for item, _ in results]
    for item in found:
        print("\n".join(printed(item)))
    misses = []
    for item in found:
        try:
            check_sum([value for values in item.parts.values() for value in values], item.bench)
        except StudyError as error:
            misses.append(f"{item.subject}: {error}")
    if misses:
        raise StudyError("; ".join(misses))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(report(found, corner))
    print(f"split: both subjects within {AGREEMENT:.0%}, report {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m whetsync.study.split",
                                     description="Idle energy a cycle of a synchroniser and of one kit reference, split by group of devices.")
    parser.add_argument("cell")
    parser.add_argument("--netlist", required=True, help="extracted netlist of the cell")
    parser.add_argument("--reference-netlist", required=True, help="extracted netlist of the cell's kit reference")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--runs", default="build/study/split", help="folder of the run folders, one a subject")
    parser.add_argument("--out", help="the Markdown report, by default build/study/split_CORNER.md")
    arguments = parser.parse_args(argv)
    try:
        split_main(arguments)
    except (ValueError, StudyError, cells.CellError, spice.SpiceError, measure.MeasureError, OSError) as error:
        return fail("split", error)
    return 0


if __name__ == "__main__":
    sys.exit(main())

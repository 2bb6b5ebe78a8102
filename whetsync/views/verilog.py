import argparse
import re
import sys
from pathlib import Path

from liberty.parser import parse_liberty

# The table entry that the specify block quotes, as indexes into index_1 (input slew) and
# index_2 (load) of the library's tables.
SLEW_INDEX = 1
LOAD_INDEX = 2
SENSES = {"positive_unate": "+=>", "negative_unate": "-=>", "non_unate": "=>"}
EDGES = {"rising_edge": "posedge"}
CHECKS = {"setup_rising": ("setup", "posedge"), "hold_rising": ("hold", "posedge")}
# Declared by the model for its timing checks, as are the delayed copies of the pins (CLK_delayed, D_delayed)
NOTIFIER = "notifier"
AWAKE = "awake"
BLOCK = re.compile(r"^([ \t]*)(// Delays .*\n[ \t]*)?specify\b.*?^[ \t]*endspecify[ \t]*\n", re.MULTILINE | re.DOTALL)


class VerilogError(Exception):
    pass


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise VerilogError(f"{path}: no Liberty")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        raise VerilogError(f"{path}: {error}") from None


def entry(group, name, path):
    """The stated entry of one table, with its slew and load."""
    tables = group.get_groups(name)
    if len(tables) != 1:
        raise VerilogError(f"{path}: {len(tables)} {name} tables in one timing group")
    values = tables[0].get_array("values")
    slews = tables[0].get_array("index_1")[0]
    loads = tables[0].get_array("index_2")[0]
    if values.shape[0] <= SLEW_INDEX or values.shape[1] <= LOAD_INDEX:
        raise VerilogError(f"{path}: {name} has no entry {SLEW_INDEX}, {LOAD_INDEX}")
    return float(values[SLEW_INDEX, LOAD_INDEX]), float(slews[SLEW_INDEX]), float(loads[LOAD_INDEX])


def attribute(group, key):
    value = group[key]
    return None if value is None else str(value).strip('"')


def scalar(timing, name, arc, path):
    tables = timing.get_groups(name)
    if len(tables) != 1:
        raise VerilogError(f"{path}: {len(tables)} {name} groups in the {arc}")
    values = tables[0].get_array("values")
    template = str(tables[0].args[0]).strip('"') if tables[0].args else None
    if template != "scalar" or values.size != 1:
        raise VerilogError(f"{path}: the {name} of the {arc} is a table ({template}), and only scalar constraints can be written")
    return float(values.flat[0])


def check_lines(limits, cell, path):
    lines = []
    for (data, clock, edge), found in sorted(limits.items()):
        for kind in ("setup", "hold"):
            if kind not in found:
                other = next(iter(found))
                raise VerilogError(f"{path}: {cell} has a {other} of {data} to {edge} {clock} and no {kind}")
        for data_edge, way in (("posedge", 0), ("negedge", 1)):
            setup, hold = found["setup"][way], found["hold"][way]
            lines.append(f"$setuphold ({edge} {clock}, {data_edge} {data}, {setup:.3f}, {hold:.3f}, {NOTIFIER}, {AWAKE}, {AWAKE}, "
                         f"{clock}_delayed, {data}_delayed);")
    return lines


def specify_lines(library, cell, path):
    groups = [group for group in library.get_groups("cell") if group.args and str(group.args[0]).strip('"') == cell]
    if len(groups) != 1:
        raise VerilogError(f"{path}: {len(groups)} cells named {cell}")
    lines, edges, limits = [], [], {}
    conditions = set()
    for pin in groups[0].get_groups("pin"):
        name = str(pin.args[0]).strip('"')
        for timing in pin.get_groups("timing"):
            kind = attribute(timing, "timing_type") or "combinational"
            related = attribute(timing, "related_pin")
            if kind in CHECKS:
                check, edge = CHECKS[kind]
                arc = f"{kind} of {name} to {related} in {cell}"
                found = limits.setdefault((name, related, edge), {})
                if check in found:
                    raise VerilogError(f"{path}: two groups hold the {arc}")
                found[check] = (scalar(timing, "rise_constraint", arc, path), scalar(timing, "fall_constraint", arc, path))
                continue
            if kind not in EDGES and kind != "combinational":
                raise VerilogError(f"{path}: {cell} has a timing_type {kind!r}, which this writer does not know")
            rise, slew, load = entry(timing, "cell_rise", path)
            fall, *where = entry(timing, "cell_fall", path)
            conditions.add((slew, load))
            conditions.add(tuple(where))
            if kind in EDGES:
                edges.append((EDGES[kind], related, name, rise, fall))
                continue
            sense = attribute(timing, "timing_sense")
            if sense not in SENSES:
                raise VerilogError(f"{path}: {cell} has a timing sense {sense!r}")
            lines.append(f"({related} {SENSES[sense]} {name}) = ({rise:.3f}, {fall:.3f});")

    # The data source of an edge path is the pin checked against its clock.
    for edge, clock, output, rise, fall in edges:
        sources = sorted({data for data, reference, _ in limits if reference == clock})
        if len(sources) != 1:
            raise VerilogError(f"{path}: {cell} has {len(sources)} pins with a setup or hold to {clock}, "
                               f"and the path to {output} needs one as its data source")
        lines.append(f"({edge} {clock} => ({output} : {sources[0]})) = ({rise:.3f}, {fall:.3f});")
    if not lines:
        raise VerilogError(f"{path}: {cell} has no timing arc")
    if len(conditions) != 1:
        raise VerilogError(f"{path}: the tables of {cell} do not share their indexes")
    return lines + check_lines(limits, cell, path), conditions.pop(), bool(limits)


def block(lines, condition, checked, liberty, indent):
    slew, load = condition
    limits = " with its scalar setup and hold" if checked else ""
    text = f"{indent}// Delays from {Path(liberty).stem} at {slew:g} ns input slew and {load:g} pF{limits}, written by whetsync/views/verilog.py\n"
    text += f"{indent}specify\n"
    text += "".join(f"{indent}    {line}\n" for line in lines)
    return text + f"{indent}endspecify\n"


def rewrite(verilog, liberty, cell):
    verilog = Path(verilog)
    if not verilog.is_file():
        raise VerilogError(f"{verilog}: no Verilog model")
    lines, condition, checked = specify_lines(read_library(liberty), cell, liberty)
    text = verilog.read_text()
    found = BLOCK.findall(text)
    if len(found) > 1:
        raise VerilogError(f"{verilog}: {len(found)} specify blocks")
    if found:
        indent = found[0][0]
        return BLOCK.sub(lambda match: block(lines, condition, checked, liberty, indent), text)
    ends = list(re.finditer(r"^endmodule\b", text, re.MULTILINE))
    if len(ends) != 1:
        raise VerilogError(f"{verilog}: {len(ends)} endmodule lines")
    at = ends[0].start()
    return text[:at] + block(lines, condition, checked, liberty, "    ") + "\n" + text[at:]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m whetsync.views.verilog", description="Write the specify block of a cell's Verilog model from a Liberty file.")
    parser.add_argument("cell")
    parser.add_argument("--liberty", required=True)
    parser.add_argument("--verilog", required=True, help="model to rewrite in place")
    parser.add_argument("--out", help="write here instead of in place")
    arguments = parser.parse_args(argv)
    try:
        text = rewrite(arguments.verilog, arguments.liberty, arguments.cell)
    except VerilogError as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out or arguments.verilog)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"verilog: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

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
CLEARS = {"clear": "negedge"}
# Each pair of limits is one timing check, which keeps both signed.
CHECKS = {"setup_rising": ("setuphold", "setup", "posedge"), "hold_rising": ("setuphold", "hold", "posedge"),
          "recovery_rising": ("recrem", "recovery", "posedge"), "removal_rising": ("recrem", "removal", "posedge")}
PAIRS = {"setuphold": ("setup", "hold"), "recrem": ("recovery", "removal")}
WIDTHS = {"rise_constraint": "posedge", "fall_constraint": "negedge"}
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
    return float(values[SLEW_INDEX, LOAD_INDEX]), (float(slews[SLEW_INDEX]), float(loads[LOAD_INDEX]))


def attribute(group, key):
    value = group[key]
    return None if value is None else str(value).strip('"')


def scalar(timing, name, arc, path):
    tables = timing.get_groups(name)
    if len(tables) != 1:
        raise VerilogError(f"{path}: {len(tables)} {name} groups in the {arc}")
    try:
        values = tables[0].get_array("values")
    except (ValueError, TypeError):
        raise VerilogError(f"{path}: the {name} of the {arc} is not a number") from None
    template = str(tables[0].args[0]).strip('"') if tables[0].args else None
    if template != "scalar" or values.size != 1:
        raise VerilogError(f"{path}: the {name} of the {arc} is a table ({template}), and only scalar constraints can be written")
    return float(values.flat[0])


def check_lines(limits, cell, path):
    lines = []
    for (task, data, clock, edge), found in sorted(limits.items(), key=lambda item: (list(PAIRS).index(item[0][0]), item[0])):
        for kind in PAIRS[task]:
            if kind not in found:
                other = next(iter(found))
                raise VerilogError(f"{path}: {cell} has a {other} of {data} to {edge} {clock} and no {kind}")
        first, second = (found[kind] for kind in PAIRS[task])
        if task == "recrem":
            # the release of the clear is the reference event, and the clock edge the data event
            lines.append(f"$recrem (posedge {data}, {edge} {clock}, {first[0]:.3f}, {second[0]:.3f}, {NOTIFIER}, {AWAKE}, {AWAKE}, "
                         f"{data}_delayed, {clock}_delayed);")
            continue
        for data_edge, way in (("posedge", 0), ("negedge", 1)):
            lines.append(f"$setuphold ({edge} {clock}, {data_edge} {data}, {first[way]:.3f}, {second[way]:.3f}, {NOTIFIER}, {AWAKE}, {AWAKE}, "
                         f"{clock}_delayed, {data}_delayed);")
    return lines


def limit_pair(timing, kind, arc, path):
    """The rise and fall limits of a check. A recovery or removal has the release's alone."""
    if CHECKS[kind][0] == "recrem":
        if timing.get_groups("fall_constraint"):
            raise VerilogError(f"{path}: the {arc} has a fall_constraint, and a release only rises")
        return scalar(timing, "rise_constraint", arc, path), None
    return scalar(timing, "rise_constraint", arc, path), scalar(timing, "fall_constraint", arc, path)


def width_lines(timing, name, related, cell, path):
    if related != name:
        raise VerilogError(f"{path}: the min_pulse_width of {name} in {cell} is related to {related}")
    lines = []
    for table, edge in WIDTHS.items():
        if timing.get_groups(table):
            width = scalar(timing, table, f"min_pulse_width of {name} in {cell}", path)
            lines.append(f"$width ({edge} {name} &&& {AWAKE}, {width:.3f}, 0, {NOTIFIER});")
    if not lines:
        raise VerilogError(f"{path}: the min_pulse_width of {name} in {cell} has no limit")
    return lines


def specify_lines(library, cell, path):
    groups = [group for group in library.get_groups("cell") if group.args and str(group.args[0]).strip('"') == cell]
    if len(groups) != 1:
        raise VerilogError(f"{path}: {len(groups)} cells named {cell}")
    lines, edges, limits, widths = [], [], {}, []
    conditions = set()
    for pin in groups[0].get_groups("pin"):
        name = str(pin.args[0]).strip('"')
        for timing in pin.get_groups("timing"):
            kind = attribute(timing, "timing_type") or "combinational"
            related = attribute(timing, "related_pin")
            if kind in CHECKS:
                task, check, edge = CHECKS[kind]
                arc = f"{kind} of {name} to {related} in {cell}"
                found = limits.setdefault((task, name, related, edge), {})
                if check in found:
                    raise VerilogError(f"{path}: two groups hold the {arc}")
                found[check] = limit_pair(timing, kind, arc, path)
                continue
            if kind == "min_pulse_width":
                widths += width_lines(timing, name, related, cell, path)
                continue
            if kind not in EDGES and kind not in CLEARS and kind != "combinational":
                raise VerilogError(f"{path}: {cell} has a timing_type {kind!r}, which this writer does not know")
            fall, where = entry(timing, "cell_fall", path)
            conditions.add(where)
            if kind in CLEARS:
                if timing.get_groups("cell_rise"):
                    raise VerilogError(f"{path}: the clear of {name} by {related} in {cell} has a cell_rise")
                lines.append(f"({CLEARS[kind]} {related} => ({name} +: {related})) = ({fall:.3f});")
                continue
            rise, where = entry(timing, "cell_rise", path)
            conditions.add(where)
            if kind in EDGES:
                edges.append((EDGES[kind], related, name, rise, fall))
                continue
            sense = attribute(timing, "timing_sense")
            if sense not in SENSES:
                raise VerilogError(f"{path}: {cell} has a timing sense {sense!r}")
            lines.append(f"({related} {SENSES[sense]} {name}) = ({rise:.3f}, {fall:.3f});")

    # The data source of an edge path is the pin with a setup and hold to its clock.
    paths = []
    for edge, clock, output, rise, fall in edges:
        sources = sorted({data for task, data, reference, _ in limits if task == "setuphold" and reference == clock})
        if len(sources) != 1:
            raise VerilogError(f"{path}: {cell} has {len(sources)} pins with a setup or hold to {clock}, "
                               f"and the path to {output} needs one as its data source")
        paths.append(f"({edge} {clock} => ({output} : {sources[0]})) = ({rise:.3f}, {fall:.3f});")
    lines = paths + lines
    if not lines:
        raise VerilogError(f"{path}: {cell} has no timing arc")
    if len(conditions) != 1:
        raise VerilogError(f"{path}: the tables of {cell} do not share their indexes")
    kinds = {task for task, *_ in limits} | ({"width"} if widths else set())
    return lines + check_lines(limits, cell, path) + widths, conditions.pop(), kinds


CHECK_NAMES = {"setuphold": ("setup", "hold"), "recrem": ("recovery", "removal"), "width": ("pulse width",)}


def block(lines, condition, checked, liberty, indent):
    slew, load = condition
    names = [name for kind in CHECK_NAMES if kind in checked for name in CHECK_NAMES[kind]]
    limits = f" with its scalar {', '.join(names[:-1])}{' and ' if len(names) > 1 else ''}{names[-1]}" if names else ""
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

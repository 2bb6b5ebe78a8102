import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from whetsync.char import spice
from whetsync.char.sequential import CONSTRAINT_CLOCK_SLEW_NS, CONSTRAINT_DATA_SLEW_NS

KIT_CELL = "sky130_fd_sc_hd__dfxtp_1"
KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{process}_{temp}C_{volts}.lib"
NAMES = {("setup_rising", "rise_constraint"): "setup, D rising", ("setup_rising", "fall_constraint"): "setup, D falling",
         ("hold_rising", "rise_constraint"): "hold, D rising", ("hold_rising", "fall_constraint"): "hold, D falling"}
RECORD_KEYS = {("setup_rising", "rise_constraint"): ("setup_rising", "rise_ns"), ("setup_rising", "fall_constraint"): ("setup_rising", "fall_ns"),
               ("hold_rising", "rise_constraint"): ("hold_rising", "rise_ns"), ("hold_rising", "fall_constraint"): ("hold_rising", "fall_ns")}


class KitPairError(Exception):
    pass


def kit_liberty(corner):
    volts = f"{corner.vdd:.2f}".replace(".", "v")
    temp = round(corner.temp)
    return spice.pdk_root() / KIT_LIBERTY.format(process=corner.process, temp=f"n{-temp:02d}" if temp < 0 else f"{temp:03d}", volts=volts)


def cell_text(path, cell):
    """One cell group of a Liberty file, cut out so that the kit's large files need not be parsed whole."""
    path = Path(path)
    if not path.is_file():
        raise KitPairError(f"{path}: no Liberty")
    text = path.read_text()
    start = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text, re.MULTILINE)
    if start is None:
        raise KitPairError(f"{path}: no cell {cell}")
    depth = 0
    for index in range(start.end() - 1, len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return f"library (cut) {{\n{text[start.start():index + 1]}\n}}\n"
    raise KitPairError(f"{path}: cell {cell} is not closed")


def interpolate(index_1, index_2, values, first, second):
    """Bilinear value of a 2-D table inside its index ranges."""
    index_1, index_2, values = np.asarray(index_1, float), np.asarray(index_2, float), np.asarray(values, float)
    if values.shape != (index_1.size, index_2.size):
        raise KitPairError(f"a table of {values.shape} against indexes of {index_1.size} and {index_2.size}")
    for value, index in ((first, index_1), (second, index_2)):
        if not index[0] <= value <= index[-1]:
            raise KitPairError(f"{value} lies outside the index {index[0]} to {index[-1]}")
    rows = np.array([np.interp(second, index_2, line) for line in values])
    return float(np.interp(first, index_1, rows))


def data_timings(path):
    """The timing groups of dfxtp_1's pin D in a kit Liberty, with their timing_type."""
    try:
        cell = parse_liberty(cell_text(path, KIT_CELL)).get_groups("cell")[0]
        return [(str(timing["timing_type"]).strip('"'), timing) for pin in cell.get_groups("pin")
                if str(pin.args[0]).strip('"') == "D" for timing in pin.get_groups("timing")]
    except KitPairError:
        raise
    except Exception as error:
        raise KitPairError(f"{path}: {error}") from None


def kit_constraints(path, clock_slew, data_slew):
    """dfxtp_1's setup and hold from its Liberty at the given clock and data slews, in ns."""
    found = {}
    for kind, timing in data_timings(path):
        for name in ("rise_constraint", "fall_constraint"):
            if (kind, name) not in NAMES:
                continue
            tables = timing.get_groups(name)
            if not tables:
                continue
            if len(tables) > 1 or (kind, name) in found:
                raise KitPairError(f"{path}: {KIT_CELL} has more than one {kind} {name}")
            table = tables[0]
            found[kind, name] = interpolate(table.get_array("index_1")[0], table.get_array("index_2")[0],
                                            table.get_array("values"), clock_slew, data_slew)
    missing = [NAMES[key] for key in NAMES if key not in found]
    if missing:
        raise KitPairError(f"{path}: {KIT_CELL} has no {', '.join(missing)}")
    return found


def kit_degrade(path):
    """The pushout of dfxtp_1's setup and hold in its Liberty (violation_delay_degrade_pct), as a
    share. Every such group of pin D must give one, and the same one."""
    shares = set()
    for kind, timing in data_timings(path):
        if kind not in ("setup_rising", "hold_rising"):
            continue
        value = timing["violation_delay_degrade_pct"]
        if value is None:
            raise KitPairError(f"{path}: {KIT_CELL} {kind} has no violation_delay_degrade_pct")
        try:
            shares.add(float(str(value).strip('"')) / 100)
        except ValueError:
            raise KitPairError(f"{path}: {KIT_CELL} {kind} has violation_delay_degrade_pct {value!r}") from None
    if len(shares) != 1:
        raise KitPairError(f"{path}: {KIT_CELL} gives {len(shares)} values of violation_delay_degrade_pct for setup and hold, where one is needed")
    return shares.pop()


def constraint_values(constraints):
    """Setup and hold of a record's constraints group in ns, by the kit's table names."""
    return {key: float(constraints[kind][edge]) for key, (kind, edge) in RECORD_KEYS.items()}


def read_record(path, reading, what):
    """reading(record) of a characterisation record, failing on a missing file or group."""
    path = Path(path)
    if not path.is_file():
        raise KitPairError(f"{path}: no characterisation record")
    try:
        return reading(json.loads(path.read_text()))
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise KitPairError(f"{path}: no {what} ({type(error).__name__}: {error})") from None


def record_at_pushout(path, pushout):
    """Our searched constraints of a record at a further pushout, in ns, by the kit's table names."""
    return read_record(path, lambda record: constraint_values(record["constraints"]["more"][f"{pushout:g}"]),
                       f"constraints at {pushout:.0%} pushout")


def record_constraints(path):
    def reading(record):
        constraints = record["constraints"]
        values = constraint_values(constraints)
        setup = constraints["sweep"]["rise"]["setup"]
        values["least"] = (setup["least_data_to_output_offset_s"] * 1e9, setup["least_data_to_output_s"] * 1e9)
        values["runs"] = record["runs"]
        return values

    return read_record(path, reading, "constraints")


def rows(columns):
    """Markdown rows of setup, hold and aperture for each data edge, one column a source."""
    lines = ["| figure, ps | " + " | ".join(columns) + " |", "|---" * (len(columns) + 1) + "|"]
    for key, name in NAMES.items():
        lines.append(f"| {name} | " + " | ".join(f"{values[key] * 1e3:.1f}" for values in columns.values()) + " |")
    for edge, name in (("rise_constraint", "aperture, D rising"), ("fall_constraint", "aperture, D falling")):
        cells = [f"{(values[('setup_rising', edge)] + values[('hold_rising', edge)]) * 1e3:.1f}" for values in columns.values()]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    cells = [f"{values['least'][0] * 1e3:.1f}" if "least" in values else "" for values in columns.values()]
    lines.append("| offset of least D-to-q1, D rising | " + " | ".join(cells) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m whetsync.char.kitpair",
                                     description="Set a synchroniser's constraints beside dfxtp_1's, simulated and from the kit's Liberty.")
    parser.add_argument("cell")
    parser.add_argument("--char", default="build/char")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        corners = spice.corners()
        columns = {}
        for name, corner in corners.items():
            columns[f"{arguments.cell} {name}"] = record_constraints(Path(arguments.char) / name / f"{arguments.cell}.json")
        kit_record = Path(arguments.char) / "tt" / f"{KIT_CELL}.json"
        columns["dfxtp_1 tt, simulated"] = record_constraints(kit_record)
        degrade = kit_degrade(kit_liberty(corners["tt"]))
        columns[f"dfxtp_1 tt, simulated at {degrade:.0%}"] = record_at_pushout(kit_record, degrade)
        for name, corner in corners.items():
            columns[f"dfxtp_1 {name}, kit Liberty"] = kit_constraints(kit_liberty(corner), CONSTRAINT_CLOCK_SLEW_NS, CONSTRAINT_DATA_SLEW_NS)
    except (KitPairError, spice.SpiceError) as error:
        print(f"kitpair: {error}", file=sys.stderr)
        return 1
    text = [f"Setup, hold and aperture at CLK {CONSTRAINT_CLOCK_SLEW_NS:g} ns and D {CONSTRAINT_DATA_SLEW_NS:g} ns. Ours are taken on the "
            "first stage at 5% pushout of clock-to-q1 above its least value, and for dfxtp_1 also at the pushout of its "
            f"Liberty's violation_delay_degrade_pct ({degrade:.0%}) by the same searches. The kit's Liberty is interpolated in its own tables.", ""]
    text += rows(columns)
    Path(arguments.out).write_text("\n".join(text) + "\n")
    print("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())

import re
from dataclasses import dataclass
from pathlib import Path

SUPPLY_NODES = {"VGND": "0", "VNB": "0", "VPWR": "VPWR", "VPB": "VPWR"}


class CellError(Exception):
    pass


@dataclass(frozen=True)
class Combinational:
    name: str
    input: str
    output: str
    function: str
    sense: int                      # +1 positive unate, -1 negative unate


# CELLS
# The Liberty function and sense of each combinational cell. The kit's inverter is here only for
# the energy cross-check.
COMBINATIONAL = {
    "whs_schmittbuf_1": Combinational("whs_schmittbuf_1", "A", "X", "A", 1),
    "sky130_fd_sc_hd__inv_1": Combinational("sky130_fd_sc_hd__inv_1", "A", "Y", "!A", -1),
}


def ports(netlist, cell):
    """Port order of the cell's subckt in a netlist written by signoff extract."""
    path = Path(netlist)
    if not path.is_file():
        raise CellError(f"{path}: no extracted netlist")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CellError(f"{path}: no subckt {cell}")


def instance(netlist, cell, name="xcell", held=None):
    """The instance line, with the ports of held on the nodes it gives."""
    nodes = {**SUPPLY_NODES, **(held or {})}
    nodes = [nodes.get(port, port) for port in ports(netlist, cell)]
    return f"{name} {' '.join(nodes)} {cell}"


def area(lef, cell):
    """Area in um2 from the SIZE of the cell's MACRO."""
    path = Path(lef)
    if not path.is_file():
        raise CellError(f"{path}: no LEF")
    text = path.read_text()
    macro = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text, re.MULTILINE | re.DOTALL)
    if macro is None:
        raise CellError(f"{path}: no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", macro.group(1), re.MULTILINE)
    if size is None:
        raise CellError(f"{path}: MACRO {cell} has no SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 6)

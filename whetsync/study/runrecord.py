import hashlib
import json
import sys
from pathlib import Path

RECORD = "record.json"
PACKAGE = Path(__file__).resolve().parents[1]


def code_files():
    """Every module of the package that this process has loaded, by its path in the project."""
    found = {}
    for name, module in list(sys.modules.items()):
        path = getattr(module, "__file__", None)
        if name.split(".")[0] == PACKAGE.name and path:
            path = Path(path).resolve()
            found[path.relative_to(PACKAGE.parent).as_posix()] = path
    return dict(sorted(found.items()))


def digest(netlist, header, corner):
    """Digest of a bench run's inputs: the extracted netlist, the model section, the code that ran
    and the corner's name."""
    hashed = hashlib.sha256()
    for label, path in (("netlist", netlist), ("header", header), *code_files().items()):
        hashed.update(f"{label}\0".encode())
        hashed.update(Path(path).read_bytes())
        hashed.update(b"\0")
    hashed.update(corner.name.encode())
    return hashed.hexdigest()


def write(folder, bench, corner, netlist, header, figures, **extra):
    """The record of one bench run, beside its other files, for the datasheets."""
    record = {"bench": bench, "corner": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
              "digest": digest(netlist, header, corner), "figures": figures, **extra}
    path = Path(folder) / RECORD
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path

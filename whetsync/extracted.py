from pathlib import Path


class ExtractedError(Exception):
    pass


def wiring_capacitance(path, net):
    """Sum in F of the capacitors on the net in a netlist that signoff extract wrote."""
    path = Path(path)
    if not path.is_file():
        raise ExtractedError(f"{path} not found: no extracted netlist")
    total = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) != 4:
            raise ExtractedError(f"{path}:{number}: a capacitor line needs two nodes and a value (C NAME A B VALUE)")
        try:
            farads = float(words[3])
        except ValueError:
            raise ExtractedError(f"{path}:{number}: capacitor value {words[3]} is not a number") from None
        if net in words[1:3]:
            total = (total or 0.0) + farads
    if total is None:
        raise ExtractedError(f"{path} has no capacitor on {net}")
    return total

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

CHANNELS = {
    "sky130_fd_pr__nfet_01v8": "nmos",
    "sky130_fd_pr__pfet_01v8_hvt": "pmos",
    "sky130_fd_pr__pfet_01v8": "pmos",
}
MODELS = tuple(CHANNELS)
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")

# Widths and lengths below this are taken for metres written where um is expected.
SMALLEST_UM = 0.01


class CdlError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: float  # um
    l: float  # um
    m: int
    line: int


@dataclass(frozen=True)
class Subckt:
    path: str
    name: str
    ports: tuple
    inputs: tuple
    outputs: tuple
    devices: tuple
    line: int


@dataclass(frozen=True)
class _Token:
    text: str
    line: int


@dataclass
class _Statement:
    tokens: list

    @property
    def line(self):
        return self.tokens[0].line


def _fail(path, line, message):
    raise CdlError(f"{path}:{line}: {message}")


# LOGICAL LINES

def _statements(path, text):
    statements = []
    for number, raw in enumerate(text.splitlines(), start=1):
        body = raw.split("$", 1)[0].strip()
        if not body or body.startswith("*"):
            continue
        if body.startswith("+"):
            if not statements:
                _fail(path, number, "continuation line with no statement before it")
            statements[-1].tokens.extend(_Token(word, number) for word in body[1:].split())
            continue
        statements.append(_Statement([_Token(word, number) for word in body.split()]))
    for statement in statements:
        statement.tokens = _join_assignments(statement.tokens)
    return statements


def _join_assignments(tokens):
    # "w = 0.42", "w= 0.42" and "w =0.42" all become one token "w=0.42"
    joined = []
    index = 0
    while index < len(tokens):
        token = tokens[index]
        text = token.text
        while index + 1 < len(tokens) and (text.endswith("=") or tokens[index + 1].text.startswith("=")):
            index += 1
            text += tokens[index].text
        joined.append(_Token(text, token.line))
        index += 1
    return joined


# DEVICES

def _number(path, token, key):
    text = token.text.split("=", 1)[1]
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(u|um)?", text, re.IGNORECASE)
    if not match:
        _fail(path, token.line, f"cannot read {key}={text} as a length in um")
    value = float(match.group(1))
    if value < SMALLEST_UM:
        _fail(path, token.line, f"{key}={text} is below {SMALLEST_UM} um, so it looks like metres (CDL gives um)")
    return value


def _device(path, statement):
    tokens = statement.tokens
    name = tokens[0].text
    positional = []
    for token in tokens[1:]:
        if "=" in token.text:
            break
        positional.append(token)
    if len(positional) < 5:
        _fail(path, statement.line, f"device {name} has {len(positional)} names before its parameters, "
                                    f"expected drain gate source body and a model")
    if len(positional) > 5:
        _fail(path, positional[5].line, f"device {name} has more than 4 nodes before its parameters")

    model = positional[4]
    if model.text.lower() not in MODELS:
        _fail(path, model.line, f"device {name} uses unknown model {model.text} (allowed: {', '.join(MODELS)})")

    parameters = {}
    for token in tokens[6:]:
        if "=" not in token.text:
            _fail(path, token.line, f"device {name} has a stray word {token.text} among its parameters")
        key = token.text.split("=", 1)[0].lower()
        if key in parameters:
            _fail(path, token.line, f"device {name} gives {key} twice")
        parameters[key] = token

    sizes = {}
    for key in ("w", "l"):
        if key not in parameters:
            _fail(path, statement.line, f"device {name} has no {key}")
        sizes[key] = _number(path, parameters[key], key)

    multipliers = {}
    for key in ("m", "mult"):
        multipliers[key] = 1
        if key in parameters:
            text = parameters[key].text.split("=", 1)[1]
            if not text.isdigit() or int(text) < 1:
                _fail(path, parameters[key].line, f"device {name} has {key}={text}, not a positive whole number")
            multipliers[key] = int(text)
    if multipliers["mult"] != 1:
        _fail(path, parameters["mult"].line, f"device {name} has mult={multipliers['mult']}, but only m may multiply")

    drain, gate, source, body = (token.text for token in positional[:4])
    return Device(name, drain, gate, source, body, model.text.lower(), sizes["w"], sizes["l"], multipliers["m"],
                  statement.line)


# PORT ORDER

def _split_ports(path, line, name, ports, inputs, outputs):
    if len(set(ports)) != len(ports):
        _fail(path, line, f"subckt {name} lists a port twice")
    missing = [supply for supply in SUPPLIES if supply not in ports]
    if missing:
        _fail(path, line, f"subckt {name} lacks supply port {' '.join(missing)}")
    start = ports.index(SUPPLIES[0])
    if tuple(ports[start:start + len(SUPPLIES)]) != SUPPLIES:
        _fail(path, line, f"subckt {name} ports are not in hd order: {' '.join(SUPPLIES)} must follow each other "
                          f"in that order, found {' '.join(ports)}")
    found_inputs = tuple(ports[:start])
    found_outputs = tuple(ports[start + len(SUPPLIES):])
    if not found_inputs:
        _fail(path, line, f"subckt {name} ports are not in hd order: no input before {SUPPLIES[0]}")
    if not found_outputs:
        _fail(path, line, f"subckt {name} ports are not in hd order: no output after {SUPPLIES[-1]}")
    if inputs is not None and found_inputs != tuple(inputs):
        _fail(path, line, f"subckt {name} inputs are {' '.join(found_inputs)}, expected {' '.join(inputs)}")
    if outputs is not None and found_outputs != tuple(outputs):
        _fail(path, line, f"subckt {name} outputs are {' '.join(found_outputs)}, expected {' '.join(outputs)}")
    return found_inputs, found_outputs


# SUBCKT

def read_cdl(path, cell, inputs=None, outputs=None):
    path = str(path)
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CdlError(f"{path}: cannot read: {error.strerror}") from error

    found = None
    opened = None
    devices = []
    for statement in _statements(path, text):
        keyword = statement.tokens[0].text.lower()

        if keyword == ".subckt":
            if opened is not None:
                _fail(path, opened.line, f"subckt {opened.tokens[1].text} has no .ENDS before the next .SUBCKT")
            if len(statement.tokens) < 2:
                _fail(path, statement.line, ".SUBCKT without a name")
            opened = statement
            devices = []
            continue

        if keyword == ".ends":
            if opened is None:
                _fail(path, statement.line, ".ENDS without a .SUBCKT")
            name = opened.tokens[1].text
            if len(statement.tokens) > 1 and statement.tokens[1].text.lower() != name.lower():
                _fail(path, statement.line, f".ENDS {statement.tokens[1].text} closes subckt {name}")
            if name == cell:
                if found is not None:
                    _fail(path, opened.line, f"subckt {cell} is defined a second time (first at line {found.line})")
                found = _finish(path, opened, devices, inputs, outputs)
            opened = None
            continue

        if opened is None or opened.tokens[1].text != cell:
            continue
        if keyword.startswith("."):
            _fail(path, statement.line, f"{statement.tokens[0].text} is not allowed inside subckt {cell}")
        if not keyword.startswith("m"):
            _fail(path, statement.line, f"{statement.tokens[0].text} is not a transistor, and the netlist must be flat")
        devices.append(_device(path, statement))

    if opened is not None:
        _fail(path, opened.line, f"subckt {opened.tokens[1].text} has no .ENDS")
    if found is None:
        _fail(path, max(1, len(text.splitlines())), f"no subckt named {cell} in the file")
    return found


def _finish(path, opened, devices, inputs, outputs):
    name = opened.tokens[1].text
    ports = tuple(token.text for token in opened.tokens[2:])
    found_inputs, found_outputs = _split_ports(path, opened.line, name, list(ports), inputs, outputs)

    if not devices:
        _fail(path, opened.line, f"subckt {name} has no devices")
    names = {}
    for device in devices:
        if device.name.lower() in names:
            _fail(path, device.line, f"device {device.name} is defined a second time "
                                     f"(first at line {names[device.name.lower()]})")
        names[device.name.lower()] = device.line

    used = {net for device in devices for net in (device.drain, device.gate, device.source, device.body)}
    for port in ports:
        if port not in used:
            _fail(path, opened.line, f"port {port} of subckt {name} connects to no device")

    return Subckt(path, name, ports, found_inputs, found_outputs, tuple(devices), opened.line)


# SPICE FOR LCLAYOUT

def to_spice(cdl, out_path):
    # lclayout takes the channel type from the first letter of the model name, and its own LVS matches
    # the device classes by name against the NMOS and PMOS that it extracts, so the kit models become
    # nmos and pmos here. W and L carry units because KLayout reads a bare number as metres.
    lines = [f"* {cdl.name} for lclayout, from {Path(cdl.path).name}",
             f".subckt {cdl.name} {' '.join(cdl.ports)}"]
    for device in cdl.devices:
        # KLayout would fold m into one wide device, so each copy is written out for placement
        for copy in range(1, device.m + 1):
            name = device.name if device.m == 1 else f"{device.name}_{copy}"
            lines.append(f"{name} {device.drain} {device.gate} {device.source} {device.body} "
                         f"{CHANNELS[device.model]} W={device.w:g}u L={device.l:g}u")
    lines.append(f".ends {cdl.name}")
    try:
        Path(out_path).write_text("\n".join(lines) + "\n")
    except OSError as error:
        raise CdlError(f"{out_path}: cannot write: {error.strerror}") from error


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m whetsync.cdl", description="Read a cell's CDL netlist.")
    parser.add_argument("cdl", help="flat CDL file")
    parser.add_argument("cell", help="subckt name")
    parser.add_argument("--spice", metavar="OUT", help="write the SPICE netlist for lclayout here")
    arguments = parser.parse_args(argv)
    try:
        cdl = read_cdl(arguments.cdl, arguments.cell)
        if arguments.spice:
            to_spice(cdl, arguments.spice)
    except CdlError as error:
        print(error, file=sys.stderr)
        return 2
    print(f"{cdl.name}: {len(cdl.devices)} devices, inputs {' '.join(cdl.inputs)}, outputs {' '.join(cdl.outputs)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

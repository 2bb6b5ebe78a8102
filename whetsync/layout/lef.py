import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from whetsync.cdl import CdlError, read_cdl

SCRIPT = Path(__file__).with_name("write_lef.tcl")
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
SITES = {"unithd": (0.46, 2.72)}  # width, height in um
RAIL_HALF_WIDTH = 0.24


class LefError(Exception):
    pass


# LEF CHECKS

def parse_macro(text, cell):
    """Return SIZE, SITE and the pins of one LEF macro."""
    match = re.search(rf"^MACRO {re.escape(cell)}\n(.*?)^END {re.escape(cell)}$", text, re.M | re.S)
    if not match:
        raise LefError(f"LEF has no complete MACRO {cell}")
    body = match.group(1)

    size = re.search(r"^\s*SIZE ([\d.]+) BY ([\d.]+) ;", body, re.M)
    site = re.search(r"^\s*SITE (\S+) ;", body, re.M)
    if not (size and site):
        raise LefError(f"MACRO {cell} lacks SIZE or SITE")

    pins = {}
    for name, pin_body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", body, re.M | re.S):
        shapes = []
        layer = None
        for line in pin_body.splitlines():
            words = line.split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"]:
                shapes.append((layer, tuple(float(word) for word in words[1:5])))
        direction = re.search(r"DIRECTION (\S+) ;", pin_body)
        pins[name] = {
            "direction": direction.group(1) if direction else None,
            "shapes": shapes,
        }

    return {
        "size": (float(size.group(1)), float(size.group(2))),
        "site": site.group(1),
        "pins": pins,
    }


def close(a, b):
    return abs(a - b) < 1e-6


def check_macro(text, cell, site, inputs, outputs):
    macro = parse_macro(text, cell)
    width, height = macro["size"]

    if macro["site"] != site:
        raise LefError(f"MACRO {cell} has SITE {macro['site']}, expected {site}")
    if site in SITES:
        site_width, site_height = SITES[site]
        sites = width / site_width
        if not close(height, site_height) or not close(sites, round(sites)) or round(sites) < 1:
            raise LefError(f"MACRO {cell} SIZE {width} BY {height} does not fit site {site}")

    expected = set(inputs) | set(outputs) | set(SUPPLIES)
    if set(macro["pins"]) != expected:
        raise LefError(f"MACRO {cell} pins {sorted(macro['pins'])} differ from {sorted(expected)}")

    # directions
    directions = dict.fromkeys(SUPPLIES, "INOUT")
    directions.update(dict.fromkeys(inputs, "INPUT"))
    directions.update(dict.fromkeys(outputs, "OUTPUT"))
    for name, direction in directions.items():
        if macro["pins"][name]["direction"] != direction:
            raise LefError(f"pin {name} of {cell} is not DIRECTION {direction}")

    # signal pins on li1
    for name in list(inputs) + list(outputs):
        layers = {layer for layer, _ in macro["pins"][name]["shapes"]}
        if layers != {"li1"}:
            raise LefError(f"pin {name} of {cell} is on {sorted(layers)}, expected li1")

    # met1 rails
    for name, centre in (("VGND", 0.0), ("VPWR", height)):
        rail = ("met1", (0.0, centre - RAIL_HALF_WIDTH, width, centre + RAIL_HALF_WIDTH))
        shapes = macro["pins"][name]["shapes"]
        if {layer for layer, _ in shapes} != {"met1"} or not any(
            layer == rail[0] and all(close(a, b) for a, b in zip(rect, rail[1]))
            for layer, rect in shapes
        ):
            raise LefError(f"pin {name} of {cell} is not a {2 * RAIL_HALF_WIDTH:.2f} um met1 rail at y = {centre:.3f}")

    # body pins
    for name, layer in (("VPB", "nwell"), ("VNB", "pwell")):
        layers = {shape_layer for shape_layer, _ in macro["pins"][name]["shapes"]}
        if layers != {layer}:
            raise LefError(f"pin {name} of {cell} is on {sorted(layers)}, expected {layer}")

    return macro


# MAGIC RUN

def magic_rc():
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    rc = pdk_root / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rc.is_file():
        raise LefError(f"no Magic startup file {rc} (check PDK_ROOT)")
    return rc, pdk_root


def run_magic(cell, gds, site, inputs, outputs, workdir):
    magic = shutil.which("magic")
    if magic is None:
        raise LefError("magic not found on PATH")
    rc, pdk_root = magic_rc()

    lef = Path(workdir) / f"{cell}.lef"
    env = dict(os.environ)
    env.update(
        PDK_ROOT=str(pdk_root),
        CELL=cell,
        GDS=str(Path(gds).resolve()),
        LEF=str(lef),
        SITE=site,
        INPUTS=" ".join(inputs),
        OUTPUTS=" ".join(outputs),
    )
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(rc), str(SCRIPT)]

    # Magic falls back to reading commands from standard input when its
    # script stops early, so stdin is closed to end the run instead.
    result = subprocess.run(
        command, cwd=workdir, env=env, stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )
    if result.returncode != 0 or not lef.is_file():
        reasons = [line for line in result.stdout.splitlines() if line.startswith("write_lef:")]
        detail = "\n".join(reasons) or "\n".join(result.stdout.splitlines()[-20:])
        raise LefError(f"magic failed on {gds} (exit {result.returncode}):\n{detail}")
    return lef.read_text()


def write_lef(cell, gds, out, site="unithd", inputs=(), outputs=()):
    gds = Path(gds)
    out = Path(out)
    if not gds.is_file():
        raise LefError(f"GDS {gds} not found")
    overlap = set(inputs) & set(outputs) | (set(inputs) | set(outputs)) & set(SUPPLIES)
    if overlap:
        raise LefError(f"ports {' '.join(sorted(overlap))} are listed twice")

    with tempfile.TemporaryDirectory(prefix="whetsync-lef-") as workdir:
        text = run_magic(cell, gds, site, inputs, outputs, workdir)
    check_macro(text, cell, site, inputs, outputs)

    # publish
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(f".{out.name}.{os.getpid()}.tmp")
    try:
        with open(partial, "x") as handle:
            handle.write(text)
        os.replace(partial, out)
    except BaseException:
        partial.unlink(missing_ok=True)
        raise
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m whetsync.layout.lef", description="Write a cell LEF from its GDS with Magic."
    )
    parser.add_argument("cell")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--site", default="unithd")
    parser.add_argument("--inputs", nargs="*", default=[])
    parser.add_argument("--outputs", nargs="*", default=[])
    parser.add_argument("--cdl", help="take inputs and outputs from the .SUBCKT line")
    args = parser.parse_args(argv)

    try:
        inputs, outputs = args.inputs, args.outputs
        if args.cdl:
            if inputs or outputs:
                parser.error("--cdl cannot be combined with --inputs or --outputs")
            subckt = read_cdl(args.cdl, args.cell)
            inputs, outputs = subckt.inputs, subckt.outputs
        out = write_lef(args.cell, args.gds, args.out, args.site, inputs, outputs)
    except (LefError, CdlError) as error:
        print(f"lef: {args.cell}: {error}", file=sys.stderr)
        return 1
    print(f"lef: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

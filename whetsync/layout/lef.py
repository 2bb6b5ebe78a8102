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


class LefError(Exception):
    pass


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
    if not re.search(rf"^MACRO {re.escape(cell)}$.*^END {re.escape(cell)}$", text, re.M | re.S):
        raise LefError(f"magic wrote no MACRO {cell} from {gds}")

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

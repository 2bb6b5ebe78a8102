import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
LIMITS = "signoff/whetsync.limits.toml"

# ngspice reports a failed analysis, a deck line that it ignores and an unknown command in its log
# and still exits 0.
FAILURE = re.compile(r"^\s*(error\b|.*timestep too small|.*simulation\(s\) aborted|.*singular matrix"
                     r"|.*iterations without convergence|.*is not a valid .* line|.*no such command available"
                     r"|.*vector .* is not available)", re.IGNORECASE)
TOO_SMALL = re.compile(r"timestep too small; time = ([-+0-9.eE]+)", re.IGNORECASE)
ABORTED = re.compile(r"simulation\(s\) aborted", re.IGNORECASE)

# ngspice 45 can stop a transient with a timestep too small on its very last point, when the
# time it has summed lies a few hundred zeptoseconds short of the end. Such a stop is let
# through only where the reported time is the end of a transient whose raw file reaches it.
END_MATCH = 1e-4                    # relative, as the log prints the time to 5 digits
END_REACHED = 1e-18                 # s


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(limits=LIMITS):
    data = tomllib.loads(Path(limits).read_text())
    return {
        entry["name"]: Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        for entry in data["corner"]
    }


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def header(corner):
    models = pdk_root() / MODELS
    if not models.is_file():
        raise SpiceError(f"no model library at {models}")
    return library_section(models, corner.process) + f".temp {corner.temp:g}\n.param vdd={corner.vdd:g}\n"


def library_section(path, section):
    """The lines of one .lib section with absolute include paths. ngspice took about 9 s to find
    the section through .lib, and about 1 s to read the same lines given directly."""
    lines = Path(path).read_text().splitlines()
    try:
        start = lines.index(f".lib {section}")
        end = lines.index(f".endl {section}", start)
    except ValueError:
        raise SpiceError(f"{path}: no section {section}") from None
    text = ""
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".include" and len(words) == 2:
            line = f".include {Path(path).parent / words[1]}"
        text += line + "\n"
    return text


def run(deck, folder, outputs, ends=None):
    """Run one deck in its own folder with one thread, and read the raw files it must write.
    ends gives the end time of each transient's raw file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.raw"):
        stale.unlink()
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "ngspice.out", "w") as log:
        status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=env).returncode
    if status != 0:
        raise SpiceError(f"{folder}: ngspice exited {status}")
    ends = ends or {}
    late_stops = check_log((folder / "ngspice.out").read_text(errors="replace"), ends.values(), folder)
    waves = {name: read_raw(folder / name) for name in outputs}
    check_late_stops(late_stops, ends, waves, folder)
    return waves


def check_late_stops(late_stops, ends, waves, folder):
    for stop in late_stops:
        reached = [name for name, end in ends.items()
                   if abs(end - stop) <= END_MATCH * end and name in waves and waves[name]["time"][-1] >= end - END_REACHED]
        if not reached:
            raise SpiceError(f"{folder}: ngspice stopped a transient at {stop:g} s, short of its end")


def check_log(text, ends, folder):
    """Times of the late stops that the log holds, after every other failure has been raised."""
    late_stops = []
    excused = False
    for line in text.splitlines():
        small = TOO_SMALL.search(line)
        if small:
            stop = float(small.group(1))
            if any(abs(end - stop) <= END_MATCH * end for end in ends):
                late_stops.append(stop)
                excused = True
                continue
        if excused and ABORTED.search(line):
            excused = False
            continue
        if FAILURE.match(line):
            raise SpiceError(f"{folder}: ngspice: {line.strip()}")
    return late_stops


def read_raw(path):
    """Vectors of an ngspice binary raw file, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no raw file")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise SpiceError(f"{path}: no binary section")
    fields = {}
    names = []
    lines = blob[:marker].decode("ascii", errors="replace").splitlines()
    in_variables = False
    for line in lines:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise SpiceError(f"{path}: garbled variable line {line!r}")
            names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        elif value:
            fields[key] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SpiceError(f"{path}: no variable or point count") from None
    if fields.get("Flags") != "real":
        raise SpiceError(f"{path}: flags {fields.get('Flags')!r}, only real data is read")
    if count != len(names) or points < 1:
        raise SpiceError(f"{path}: {len(names)} variables listed, {count} declared, {points} points")
    data = blob[marker + len(b"Binary:\n"):]
    if len(data) != 8 * count * points:
        raise SpiceError(f"{path}: {len(data)} bytes of data, {8 * count * points} declared")
    values = np.frombuffer(data, dtype="<f8").reshape(points, count)
    return {name: values[:, index].copy() for index, name in enumerate(names)}


# SESSIONS
# A search decides each run from the one before, so it drives one ngspice process through a pipe
# and reads the models once. Each batch of commands ends with an echo of a marker, and the output
# up to the marker is that batch's log.
MARKER = "@@whetsync-batch-done"
SESSION_INIT = "set num_threads=1\nset nomoremode\nset noaskquit\n"


class Session:
    """One ngspice process in pipe mode, with one thread, in its own run folder."""

    def __init__(self, deck, folder, program="ngspice"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "deck.sp").write_text(deck)
        (self.folder / ".spiceinit").write_text(SESSION_INIT)
        self.log = open(self.folder / "ngspice.out", "w")
        env = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            self.process = subprocess.Popen([program, "-p", "deck.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1, env=env)
        except OSError as error:
            self.log.close()
            raise SpiceError(f"{self.folder}: {program} does not start: {error}") from None
        self.batch("")

    def batch(self, commands, ends=()):
        """Run commands and return their log. A failure line fails the batch, except a stop on the
        last point of a transient that ends at one of ends (see check_log)."""
        if self.process.poll() is not None:
            raise SpiceError(f"{self.folder}: ngspice has exited ({self.process.returncode})")
        try:
            self.process.stdin.write(f"{commands}\necho {MARKER}\n")
            self.process.stdin.flush()
        except OSError:
            raise SpiceError(f"{self.folder}: ngspice takes no more commands ({self.process.poll()})") from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                raise SpiceError(f"{self.folder}: ngspice exited ({self.process.wait()}) in a batch")
            if line.strip() == MARKER:
                break
            lines.append(line)
        text = "".join(lines)
        self.log.write(text)
        self.log.flush()
        late_stops = check_log(text, ends, self.folder)
        return text, late_stops

    def transients(self, commands, ends):
        """Run a batch that writes one raw file for each name of ends, a transient ending at its
        value, and read them. The files are removed before the batch, so none of an earlier batch
        is read in place of one that this batch did not write. A failed batch also leaves no
        plot in ngspice and no raw file in the folder."""
        paths = [self.folder / name for name in ends]
        for path in paths:
            path.unlink(missing_ok=True)
        try:
            _, late_stops = self.batch(commands, ends=ends.values())
            waves = {name: read_raw(path) for name, path in zip(ends, paths)}
            check_late_stops(late_stops, ends, waves, self.folder)
            return waves
        except SpiceError:
            for path in paths:
                path.unlink(missing_ok=True)
            if self.process.poll() is None:
                try:
                    self.batch("destroy all")
                except SpiceError:
                    pass
            raise

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except OSError:
                pass
        status = self.process.wait()
        self.log.close()
        return status

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        if kind is not None and self.process.poll() is None:
            self.process.kill()
        self.close()
        return False

import math
from dataclasses import dataclass, field

from whetsync.study.meta import BEND
from whetsync.study.bench import StudyError

CORNERS = ("tt", "ss")
CURVES = ("capture", "master", "slave")
TAU_SHARE = 0.90                    # of the pair's slower tau at each corner
AGREEMENT = 0.25                    # of the slope's tau against the master loop's
RACE_M2_PCT = 10                    # % of VDD


@dataclass
class Verdict:
    name: str
    phase_p: tuple                  # clk_p driver's (n, p) fingers
    sites: int | None = None        # cell width at tt
    idle: dict = field(default_factory=dict)        # corner: idle energy with the drivers' share, J
    reasons: list = field(default_factory=list)     # empty when admitted

    @property
    def admitted(self):
        return not self.reasons


# RECORD FIELDS
def lookup(data, path, where):
    for key in path.split("."):
        if not isinstance(data, dict) or key not in data:
            raise StudyError(f"{where}: no {path}")
        data = data[key]
    return data


def number(data, path, where, positive=False):
    value = lookup(data, path, where)
    if type(value) not in (int, float) or not math.isfinite(value) or (positive and value <= 0):
        kind = "a positive number" if positive else "a finite number"
        raise StudyError(f"{where}: {path} is {value!r}, not {kind}")
    return value


def count(data, path, where, least=0):
    value = lookup(data, path, where)
    if type(value) is not int or value < least:
        raise StudyError(f"{where}: {path} is {value!r}, not a whole number of at least {least}")
    return value


def flag(data, path, where):
    value = lookup(data, path, where)
    if type(value) is not bool:
        raise StudyError(f"{where}: {path} is {value!r}, not true or false")
    return value


def figures_of(record, name, corner):
    """The record's figures, or None for a point that did not finish, whose error is returned instead."""
    where = f"point {name} at {corner}"
    if not isinstance(record, dict):
        raise StudyError(f"{where}: the record is not an object")
    if lookup(record, "corner", where) != corner:
        raise StudyError(f"{where}: corner is {record['corner']!r}, filed under {corner}")
    if lookup(record, "point.name", where) != name:
        raise StudyError(f"{where}: point.name is {record['point']['name']!r}, filed under {name}")
    if "error" in record:
        if not isinstance(record["error"], str):
            raise StudyError(f"{where}: error is {record['error']!r}, not text")
        return None, record["error"]
    figures = lookup(record, "figures", where)
    if not isinstance(figures, dict):
        raise StudyError(f"{where}: figures is not an object")
    return figures, None


def phase_fingers(record, name):
    where = f"point {name} at tt"
    fingers = lookup(record, "point.fingers", where)
    if not isinstance(fingers, dict):
        raise StudyError(f"{where}: point.fingers is not an object")
    pair = fingers.get("phase_p", [1, 1])
    if not (isinstance(pair, list) and len(pair) == 2 and all(type(item) is int and item >= 1 for item in pair)):
        raise StudyError(f"{where}: point.fingers.phase_p is {pair!r}, not two finger counts")
    return tuple(pair)


# RULES
def judge_corner(verdict, figures, corner, reference):
    where = f"point {verdict.name} at {corner}"
    reasons = verdict.reasons

    for curve in CURVES:
        bend = number(figures, f"bend.{curve}", where)
        if bend > BEND:
            reasons.append(f"{curve} curve bends {100 * bend:.1f}% at {corner}, more than {100 * BEND:g}%")

    slope = number(figures, "tau_slope_s", where, positive=True)
    master = number(figures, "tau_master_s", where, positive=True)
    slave = number(figures, "tau_slave_s", where, positive=True)
    agreement = abs(slope - master) / master
    if agreement > AGREEMENT:
        reasons.append(f"slope's tau {100 * agreement:.1f}% off the master loop's at {corner}, more than {100 * AGREEMENT:g}%")
    slower = max(slope, slave)
    if slower > TAU_SHARE * reference[corner]:
        reasons.append(f"slower loop {100 * slower / reference[corner]:.1f}% of the pair's at {corner}, "
                       f"more than {100 * TAU_SHARE:g}%")

    if not flag(figures, "monotonic.passed", where):
        text = lookup(figures, "monotonic.text", where)
        if not isinstance(text, str):
            raise StudyError(f"{where}: monotonic.text is {text!r}, not text")
        reasons.append(f"characteriser not run at {corner}" if text.startswith("not run") else f"not monotonic at {corner}")

    # The clock source delivers C*VDD^2 a cycle into the phase drivers, so it counts with VPWR's share.
    energy = number(figures, "energy_idle_j", where)
    cap = number(figures, "cap_f", where)
    vdd = number(figures, "vdd", where, positive=True)
    verdict.idle[corner] = energy + cap * vdd ** 2


def judge_tt(verdict, figures):
    where = f"point {verdict.name} at tt"
    reasons = verdict.reasons

    # The sweep runs the race bench on drawn points alone, and a bench that did not run passes nothing.
    if lookup(figures, "race", where) is None:
        reasons.append("race bench not run")
    else:
        peak = number(figures, "race.m2_peak_pct", where)
        early = count(figures, "race.q_early", where)
        missing = count(figures, "race.q_missing", where)
        if peak > RACE_M2_PCT:
            reasons.append(f"m2 moves {peak:.1f}% of VDD in the race bench, more than {RACE_M2_PCT:g}%")
        if early:
            reasons.append(f"q rises early in {early} race runs")
        if missing:
            reasons.append(f"q is missing in {missing} race runs")

    verdict.sites = count(figures, "sites.cell", where, least=1)
    if not flag(figures, "drawable", where):
        why = lookup(figures, "why", where)
        if not isinstance(why, str):
            raise StudyError(f"{where}: why is {why!r}, not text")
        reasons.append(f"cannot be drawn ({why})")


# CHOICE
def read_reference(reference):
    taus = {}
    for corner in CORNERS:
        if not isinstance(reference, dict) or corner not in reference:
            raise StudyError(f"reference at {corner}: no slower tau")
        taus[corner] = number(reference, corner, f"reference at {corner}", positive=True)
    return taus


def rank(verdict):
    return (verdict.sites, verdict.phase_p[1], verdict.phase_p[0], verdict.idle["tt"], verdict.idle["ss"], verdict.name)


def choose(records, reference):
    """Judge every point of the sweep, records given as {corner: {point name: record}}, against
    the pair's slower tau, {corner: seconds}. Returns the chosen point's name and the verdicts by
    name, admitted points first in the order of the choice."""
    reference = read_reference(reference)
    filed = {}
    for corner in CORNERS:
        found = records.get(corner, {}) if isinstance(records, dict) else None
        if not isinstance(found, dict):
            raise StudyError(f"records at {corner}: not an object of points")
        filed[corner] = found

    verdicts = []
    for name in sorted(set(filed["tt"]) | set(filed["ss"])):
        for corner, other in (("tt", "ss"), ("ss", "tt")):
            if name not in filed[corner]:
                raise StudyError(f"point {name} at {corner}: no record, where {other} has one")
        tt, ss = filed["tt"][name], filed["ss"][name]
        read = {corner: figures_of(filed[corner][name], name, corner) for corner in CORNERS}
        if tt["point"] != ss["point"]:
            raise StudyError(f"point {name} at tt and ss: the records' point descriptions differ")

        verdict = Verdict(name, phase_fingers(tt, name))
        for corner in CORNERS:
            figures, error = read[corner]
            if figures is None:
                verdict.reasons.append(f"did not finish at {corner} ({error})")
                continue
            judge_corner(verdict, figures, corner, reference)
            if corner == "tt":
                judge_tt(verdict, figures)
        verdicts.append(verdict)

    admitted = sorted((verdict for verdict in verdicts if verdict.admitted), key=rank)
    if not admitted:
        refused = ", ".join(f"{verdict.name} ({'; '.join(verdict.reasons)})" for verdict in verdicts) or "none"
        raise StudyError(f"no point is admitted at tt and ss, of the points {refused}")
    ordered = admitted + [verdict for verdict in verdicts if not verdict.admitted]
    return admitted[0].name, {verdict.name: verdict for verdict in ordered}


# TABLE
HEADER = ["point", "sites", "clk_p fingers", "idle with drivers at tt (fJ)", "verdict"]


def verdict_lines(chosen, verdicts):
    """reStructuredText lines of a simple table of the verdicts, in their given order."""
    if chosen not in verdicts:
        raise StudyError(f"point {chosen}: no verdict")
    rows = []
    for verdict in verdicts.values():
        if verdict.name == chosen:
            text = "chosen"
        elif verdict.admitted:
            text = "admitted"
        else:
            text = "; ".join(verdict.reasons)
        sites = "" if verdict.sites is None else str(verdict.sites)
        idle = f"{verdict.idle['tt'] * 1e15:.2f}" if "tt" in verdict.idle else ""
        rows.append([verdict.name, sites, f"{verdict.phase_p[0]}/{verdict.phase_p[1]}", idle, text])

    widths = [max(len(cell) for cell in column) for column in zip(HEADER, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(HEADER, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]

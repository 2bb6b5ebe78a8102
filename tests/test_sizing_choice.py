import copy
import math

import pytest

from whetsync.study import choice
from whetsync.study.bench import StudyError

REFERENCE = {"tt": 7.08e-11, "ss": 1.8686e-10}
TAUS = {"tt": (5.0e-11, 5.2e-11, 5.3e-11), "ss": (1.30e-10, 1.35e-10, 1.40e-10)}    # slope, master, slave
DELETE = object()


def record(name, corner, changes=None):
    """A record that passes every rule, with changes by dotted path from the record's top."""
    slope, master, slave = TAUS[corner]
    data = {
        "point": {"name": name, "fingers": {"phase_p": [1, 2], "master_inv": [3, 3], "slave_inv": [3, 3]},
                  "low_vt": ["master", "slave"]},
        "corner": corner, "digest": "0123abcd",
        "figures": {
            "tau_slope_s": slope, "local_slope_s": [slope * 1.002, slope * 0.996],
            "bend": {"capture": 0.006, "master": 0.01, "slave": 0.012},
            "tau_master_s": master, "tau_slave_s": slave, "critical_s": -8e-11, "clock_to_q1_s": 4.0e-10,
            "cap_f": 1.6e-15, "energy_idle_j": 7.0e-14, "energy_toggle_j": 1.5e-13, "vdd": 1.8 if corner == "tt" else 1.6,
            "monotonic": {"passed": True, "text": "monotonic"},
            "race": {"m2_peak_pct": 7.2, "q_early": 0, "q_missing": 0} if corner == "tt" else None,
            "sites": {"lower": 17, "upper": 18, "cell": 18, "drivers": "lower"},
            "drawable": True, "why": "",
            "runs": 400, "minutes": 3.1}}
    for path, value in (changes or {}).items():
        *parents, key = path.split(".")
        target = data
        for part in parents:
            target = target[part]
        if value is DELETE:
            del target[key]
        else:
            target[key] = value
    return data


def sweep(*records):
    filed = {"tt": {}, "ss": {}}
    for data in records:
        filed[data["corner"]][data["point"]["name"]] = data
    return filed


def point(name, tt=None, ss=None, both=None):
    """Records of one point at both corners, with changes at tt, at ss and at both."""
    return (record(name, "tt", {**(both or {}), **(tt or {})}), record(name, "ss", {**(both or {}), **(ss or {})}))


def verdict(tt=None, ss=None, both=None):
    """The verdict of one point beside a passing one, so that the choice never fails for want of a point."""
    _, verdicts = choice.choose(sweep(*point("probe", tt, ss, both), *point("spare")), REFERENCE)
    return verdicts["probe"]


def refused(found, *fragments):
    assert len(found.reasons) == 1, found.reasons
    for fragment in fragments:
        assert fragment in found.reasons[0]


def on(corner, changes):
    return {corner: changes}


# TAU AGAINST THE PAIR
@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("share", [0.899, 0.90])
def test_slower_loop_inside_the_limit(corner, share):
    assert verdict(**on(corner, {"figures.tau_slave_s": share * REFERENCE[corner]})).admitted


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_slower_loop_past_the_limit(corner):
    found = verdict(**on(corner, {"figures.tau_slave_s": 0.901 * REFERENCE[corner]}))
    refused(found, f"slower loop 90.1% of the pair's at {corner}, more than 90%")


def test_slower_loop_takes_the_slope_when_it_is_slower():
    found = verdict(tt={"figures.tau_slope_s": 0.91 * REFERENCE["tt"], "figures.tau_master_s": 0.91 * REFERENCE["tt"]})
    refused(found, "slower loop 91.0%", "at tt")


# BEND AND AGREEMENT
@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("curve", choice.CURVES)
def test_bend_past_the_limit(curve, corner):
    refused(verdict(**on(corner, {f"figures.bend.{curve}": 0.051})), f"{curve} curve bends 5.1% at {corner}, more than 5%")


def test_bend_at_the_limit_passes():
    assert verdict(both={f"figures.bend.{curve}": 0.05 for curve in choice.CURVES}).admitted


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_agreement_past_the_limit(corner):
    master = TAUS[corner][1]
    found = verdict(**on(corner, {"figures.tau_slope_s": (1 - 0.251) * master}))
    refused(found, f"25.1% off the master loop's at {corner}, more than 25%")


# MONOTONIC, RACE AND DRAWING
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_not_monotonic(corner):
    refused(verdict(**on(corner, {"figures.monotonic.passed": False})), f"not monotonic at {corner}")


@pytest.mark.parametrize("changes, fragment", [
    ({"figures.race.m2_peak_pct": 10.1}, "m2 moves 10.1% of VDD in the race bench, more than 10%"),
    ({"figures.race.q_early": 1}, "q rises early in 1 race runs"),
    ({"figures.race.q_missing": 2}, "q is missing in 2 race runs"),
], ids=["m2", "early", "missing"])
def test_race_fails(changes, fragment):
    refused(verdict(tt=changes), fragment)


def test_race_at_the_limit_passes():
    assert verdict(tt={"figures.race.m2_peak_pct": 10}).admitted


def test_race_of_the_ss_record_is_not_read():
    assert verdict(ss={"figures.race": DELETE}).admitted
    assert verdict(ss={"figures.race": {"m2_peak_pct": 50, "q_early": 3, "q_missing": 3}}).admitted


def test_race_not_run_is_refused():
    refused(verdict(tt={"figures.race": None}), "race bench not run")


def test_monotonic_rule_not_run_is_refused():
    found = verdict(ss={"figures.monotonic.passed": False, "figures.monotonic.text": "not run, because the point is not drawn"})
    refused(found, "characteriser not run at ss")
    assert not any("not monotonic" in reason for reason in found.reasons)


def test_undrawable_point():
    found = verdict(both={"figures.drawable": False, "figures.why": "four fingers do not fit the well"})
    refused(found, "cannot be drawn (four fingers do not fit the well)")


def test_every_reason_is_given():
    found = verdict(tt={"figures.monotonic.passed": False, "figures.bend.master": 0.06},
                    ss={"figures.tau_slave_s": REFERENCE["ss"]})
    assert len(found.reasons) == 3
    assert not found.admitted


# UNFINISHED POINTS
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_error_record_is_refused(corner):
    probe = list(point("probe"))
    index = 0 if corner == "tt" else 1
    probe[index] = {"point": probe[index]["point"], "corner": corner, "digest": "0123abcd", "error": "no operating point"}
    chosen, verdicts = choice.choose(sweep(*probe, *point("spare")), REFERENCE)
    assert chosen == "spare"
    refused(verdicts["probe"], f"did not finish at {corner} (no operating point)")


# CHOICE ORDER
def choose_both_ways(first, second):
    """The choice with the two points' records given in both orders, which must agree."""
    forward = choice.choose(sweep(*first, *second), REFERENCE)[0]
    backward = choice.choose(sweep(*second, *first), REFERENCE)[0]
    assert forward == backward
    return forward


def test_narrowest_wins():
    # The narrow point loses on every later key.
    narrow = point("zeta", both={"figures.sites.cell": 17, "point.fingers.phase_p": [3, 3], "figures.energy_idle_j": 9e-14})
    wide = point("alpha", both={"figures.sites.cell": 18, "point.fingers.phase_p": [1, 1], "figures.energy_idle_j": 5e-14})
    assert choose_both_ways(narrow, wide) == "zeta"
    assert choose_both_ways(wide, narrow) == "zeta"


def test_narrowest_wins_either_name():
    narrow = point("alpha", both={"figures.sites.cell": 17})
    wide = point("zeta", both={"figures.sites.cell": 18})
    assert choose_both_ways(narrow, wide) == "alpha"


def test_fewest_clk_p_fingers_win_at_equal_width():
    fewer = point("zeta", both={"point.fingers.phase_p": [3, 1], "figures.energy_idle_j": 9e-14})
    more = point("alpha", both={"point.fingers.phase_p": [1, 2], "figures.energy_idle_j": 5e-14})
    assert choose_both_ways(fewer, more) == "zeta"
    assert choose_both_ways(more, fewer) == "zeta"


def test_fewest_n_fingers_break_a_tie_of_p_fingers():
    fewer = point("zeta", both={"point.fingers.phase_p": [1, 2], "figures.energy_idle_j": 9e-14})
    more = point("alpha", both={"point.fingers.phase_p": [2, 2], "figures.energy_idle_j": 5e-14})
    assert choose_both_ways(more, fewer) == "zeta"


def test_missing_phase_p_is_one_finger():
    plain = point("zeta", both={"point.fingers.phase_p": DELETE})
    sized = point("alpha", both={"point.fingers.phase_p": [1, 2]})
    assert choose_both_ways(sized, plain) == "zeta"


def test_least_idle_energy_wins_at_equal_width_and_fingers():
    low = point("zeta", both={"figures.energy_idle_j": 6.9e-14})
    high = point("alpha", both={"figures.energy_idle_j": 7.0e-14})
    assert choose_both_ways(low, high) == "zeta"
    assert choose_both_ways(high, low) == "zeta"


def test_drivers_share_decides_at_equal_vpwr_energy():
    small = point("zeta", both={"figures.cap_f": 1.5e-15})
    large = point("alpha", both={"figures.cap_f": 1.6e-15})
    assert choose_both_ways(small, large) == "zeta"
    assert choose_both_ways(large, small) == "zeta"


def test_drivers_share_can_outweigh_vpwr_energy():
    # 0.2 fF at 1.8 V is 0.648 fJ, more than the 0.5 fJ of VPWR energy.
    quiet = point("zeta", both={"figures.cap_f": 1.4e-15, "figures.energy_idle_j": 7.05e-14})
    loaded = point("alpha", both={"figures.cap_f": 1.6e-15, "figures.energy_idle_j": 7.0e-14})
    assert choose_both_ways(quiet, loaded) == "zeta"


def test_tt_energy_comes_before_ss():
    low_tt = point("zeta", tt={"figures.energy_idle_j": 6.9e-14}, ss={"figures.energy_idle_j": 9e-14})
    low_ss = point("alpha", ss={"figures.energy_idle_j": 5e-14})
    assert choose_both_ways(low_tt, low_ss) == "zeta"


def test_ss_energy_breaks_a_tie_at_tt():
    low_ss = point("zeta", ss={"figures.energy_idle_j": 6.9e-14})
    high_ss = point("alpha")
    assert choose_both_ways(low_ss, high_ss) == "zeta"


def test_name_breaks_a_full_tie():
    assert choose_both_ways(point("beta"), point("alpha")) == "alpha"


def test_refused_point_is_never_chosen():
    narrow = point("alpha", both={"figures.sites.cell": 10}, ss={"figures.monotonic.passed": False})
    chosen, verdicts = choice.choose(sweep(*narrow, *point("beta")), REFERENCE)
    assert chosen == "beta"
    assert list(verdicts) == ["beta", "alpha"]


# FAILURES
def raises(records, *fragments, reference=REFERENCE):
    with pytest.raises(StudyError) as caught:
        choice.choose(records, reference)
    for fragment in fragments:
        assert fragment in str(caught.value)


@pytest.mark.parametrize("corner, other", [("tt", "ss"), ("ss", "tt")])
def test_point_at_one_corner_only(corner, other):
    lone = record("probe", other)
    raises(sweep(lone, *point("spare")), "point probe", f"at {corner}", "no record")


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("changes, key", [
    ({"figures.tau_master_s": DELETE}, "tau_master_s"),
    ({"figures.bend.slave": DELETE}, "bend.slave"),
    ({"figures.bend": 0.01}, "bend.capture"),
    ({"figures.tau_slave_s": math.nan}, "tau_slave_s"),
    ({"figures.tau_slope_s": math.inf}, "tau_slope_s"),
    ({"figures.tau_master_s": 0.0}, "tau_master_s"),
    ({"figures.cap_f": "1.6e-15"}, "cap_f"),
    ({"figures.energy_idle_j": True}, "energy_idle_j"),
    ({"figures.vdd": None}, "vdd"),
    ({"figures.monotonic.passed": "yes"}, "monotonic.passed"),
    ({"figures.monotonic": True}, "monotonic.passed"),
    ({"figures": DELETE}, "figures"),
    ({"figures": [1, 2]}, "figures"),
    ({"error": 3}, "error"),
], ids=["missing", "missing nested", "not an object", "nan", "inf", "zero tau", "text", "bool", "null", "flag",
        "flag not an object", "no figures", "figures a list", "error not text"])
def test_garbled_record(changes, key, corner):
    raises(sweep(*point("probe", **on(corner, changes)), *point("spare")), "point probe", f"at {corner}", key)


@pytest.mark.parametrize("changes, key", [
    ({"figures.race": DELETE}, "no race"),
    ({"figures.race": {"q_early": 0, "q_missing": 0}}, "race.m2_peak_pct"),
    ({"figures.race.q_early": 0.0}, "race.q_early"),
    ({"figures.race.q_missing": -1}, "race.q_missing"),
    ({"figures.sites.cell": 18.0}, "sites.cell"),
    ({"figures.sites": DELETE}, "sites.cell"),
    ({"figures.drawable": 1}, "drawable"),
    ({"figures.drawable": False, "figures.why": DELETE}, "why"),
    ({"point.fingers.phase_p": [1]}, "point.fingers.phase_p"),
    ({"point.fingers.phase_p": [0, 1]}, "point.fingers.phase_p"),
    ({"point.fingers": DELETE}, "point.fingers"),
], ids=["no race", "no peak", "float count", "negative count", "float sites", "no sites", "drawable not bool",
        "no why", "one count", "no finger", "no fingers"])
def test_garbled_tt_record(changes, key):
    where = "at tt" if not key.startswith("point.fingers") else "point probe"
    tt_changes = changes
    ss_changes = {path: value for path, value in changes.items() if path.startswith("point.")}
    raises(sweep(*point("probe", tt_changes, ss_changes), *point("spare")), "point probe", where, key)


def test_corner_differs_from_its_folder():
    filed = sweep(*point("spare"))
    filed["tt"]["probe"] = record("probe", "ss")
    filed["ss"]["probe"] = record("probe", "ss")
    raises(filed, "point probe at tt", "corner is 'ss'")


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_record_without_corner(corner):
    filed = sweep(*point("spare"), *point("probe"))
    del filed[corner]["probe"]["corner"]
    raises(filed, f"point probe at {corner}", "no corner")


def test_name_differs_from_its_folder():
    filed = sweep(*point("spare"))
    filed["tt"]["probe"] = record("other", "tt")
    filed["ss"]["probe"] = record("probe", "ss")
    raises(filed, "point probe at tt", "point.name")


def test_record_not_an_object():
    filed = sweep(*point("spare"), *point("probe"))
    filed["ss"]["probe"] = "point.json"
    raises(filed, "point probe at ss", "not an object")


@pytest.mark.parametrize("changes", [{"point.fingers.master_inv": [2, 3]}, {"point.low_vt": ["master"]}],
                         ids=["fingers", "low_vt"])
def test_descriptions_differ(changes):
    raises(sweep(*point("probe", ss=changes), *point("spare")), "point probe at tt and ss", "point descriptions differ")


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_missing_reference_corner(corner):
    reference = {key: value for key, value in REFERENCE.items() if key != corner}
    raises(sweep(*point("spare")), f"reference at {corner}", reference=reference)


@pytest.mark.parametrize("value", [math.nan, -7e-11, "7e-11"])
def test_unreadable_reference(value):
    raises(sweep(*point("spare")), "reference at ss", reference={**REFERENCE, "ss": value})


def test_no_admitted_point():
    records = sweep(*point("alpha", tt={"figures.monotonic.passed": False}),
                    *point("beta", ss={"figures.bend.capture": 0.2}))
    raises(records, "no point is admitted", "alpha (not monotonic at tt)", "beta (capture curve bends 20.0% at ss")


def test_no_point_at_all():
    raises({"tt": {}, "ss": {}}, "no point is admitted")


def test_only_unfinished_points():
    tt, ss = point("alpha")
    ss = {"point": ss["point"], "corner": "ss", "digest": "0123abcd", "error": "timestep too small"}
    raises(sweep(tt, ss), "no point is admitted", "did not finish at ss (timestep too small)")


def test_input_is_not_changed():
    records = sweep(*point("alpha"), *point("beta", tt={"figures.monotonic.passed": False}))
    kept = copy.deepcopy(records)
    choice.choose(records, REFERENCE)
    assert records == kept


# TABLE
def test_verdict_table():
    failed = record("gamma", "tt")
    failed = {"point": failed["point"], "corner": "tt", "digest": "0123abcd", "error": "no operating point"}
    records = sweep(*point("alpha", both={"figures.sites.cell": 19}), *point("beta"),
                    *point("delta", tt={"figures.race.q_early": 1}, ss={"figures.monotonic.passed": False}),
                    failed, record("gamma", "ss"))
    chosen, verdicts = choice.choose(records, REFERENCE)
    lines = choice.verdict_lines(chosen, verdicts)

    assert chosen == "beta"
    rule = lines[0]
    assert set(rule) == {"=", " "} and lines[2] == rule and lines[-1] == rule
    assert lines[1].split("  ")[0] == "point"
    rows = {line.split()[0]: line for line in lines[3:-1]}
    assert list(rows) == ["beta", "alpha", "delta", "gamma"]

    # 7.0 fJ idle and 1.6 fF at 1.8 V make 75.18 fJ
    assert rows["beta"].split() == ["beta", "18", "1/2", "75.18", "chosen"]
    assert rows["alpha"].split() == ["alpha", "19", "1/2", "75.18", "admitted"]
    assert rows["delta"].endswith("q rises early in 1 race runs; not monotonic at ss")
    assert rows["gamma"].split()[:2] == ["gamma", "1/2"]
    assert "did not finish at tt (no operating point)" in rows["gamma"]

    # every cell starts where its column's rule starts
    starts = [index for index, character in enumerate(rule) if character == "=" and (index == 0 or rule[index - 1] == " ")]
    for line in lines[1:-1]:
        if line != rule:
            assert all(index == 0 or line[index - 1] == " " for index in starts if index < len(line.rstrip()))


def test_verdict_table_needs_the_chosen_point():
    _, verdicts = choice.choose(sweep(*point("alpha")), REFERENCE)
    with pytest.raises(StudyError, match="point beta"):
        choice.verdict_lines("beta", verdicts)

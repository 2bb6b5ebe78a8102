import pytest

from whetsync.char import constraint, measure, sequential
from whetsync.study import constraints
from whetsync.study.bench import StudyError
from liberty_cases import constraint_group, release_group, sync_library, width_group

PS = 1e-12
FAR_DELAY = 300 * PS


BOTH = (constraint_group("setup_rising", -0.0124, 0.031), constraint_group("hold_rising", 0.0175, -0.008))
TABLE = ('            timing () {\n                related_pin : "CLK";\n                timing_type : "hold_rising";\n'
         '                rise_constraint ("constraint_2x2") { index_1("0.01, 0.5"); index_2("0.01, 0.5"); values("0.1, 0.2", "0.3, 0.4"); }\n'
         '                fall_constraint ("scalar") { values ("0.175"); }\n            }\n')


# LIBERTY

def test_constraints_are_read_by_side_and_edge_in_seconds(tmp_path):
    found = constraints.read_constraints(sync_library(tmp_path, *BOTH), "case_sync", "D", "CLK")
    assert found == {("setup", 1): pytest.approx(-12.4 * PS, rel=1e-6, abs=0), ("setup", -1): pytest.approx(31 * PS, rel=1e-6, abs=0),
                     ("hold", 1): pytest.approx(17.5 * PS, rel=1e-6, abs=0), ("hold", -1): pytest.approx(-8 * PS, rel=1e-6, abs=0)}


def test_checks_against_another_clock_are_left_out(tmp_path):
    other = constraint_group("setup_rising", 0.5, 0.5).replace('"CLK"', '"CLK2"')
    found = constraints.read_constraints(sync_library(tmp_path, other, *BOTH), "case_sync", "D", "CLK")
    assert found[("setup", 1)] == pytest.approx(-12.4 * PS, rel=1e-6, abs=0)


def test_missing_or_garbled_liberty_fails(tmp_path):
    with pytest.raises(StudyError, match="no Liberty"):
        constraints.read_constraints(tmp_path / "none.lib", "case_sync", "D", "CLK")
    path = sync_library(tmp_path, *BOTH)
    path.write_text(path.read_text()[:-40])
    with pytest.raises(StudyError, match=str(path)):
        constraints.read_constraints(path, "case_sync", "D", "CLK")


def test_cell_that_is_not_there_fails(tmp_path):
    with pytest.raises(StudyError, match="0 cells named nokit_sync"):
        constraints.read_constraints(sync_library(tmp_path, *BOTH), "nokit_sync", "D", "CLK")


@pytest.mark.parametrize("groups, message", [
    ([constraint_group("setup_rising", -0.0124, 0.031)], "has no hold of D rising, hold of D falling"),
    ([constraint_group("hold_rising", 0.0175, -0.008)], "has no setup of D rising, setup of D falling"),
    ([], "has no setup of D rising, setup of D falling, hold of D rising, hold of D falling"),
    ([BOTH[0], TABLE], "the hold_rising rise_constraint of case_sync D is not one number"),
    ([BOTH[0], constraint_group("hold_rising", "nan", -0.008)], "is not one number"),
    ([BOTH[0], BOTH[0], BOTH[1]], "holds two setup_rising"),
    ([BOTH[0], BOTH[1].replace("                fall_constraint", "                other_constraint")], "fall_constraint .* is not one number"),
])
def test_incomplete_checks_fail(tmp_path, groups, message):
    with pytest.raises(StudyError, match=message):
        constraints.read_constraints(sync_library(tmp_path, *groups), "case_sync", "D", "CLK")


def test_constraint_value_that_is_not_a_number_fails(tmp_path):
    with pytest.raises(StudyError):
        constraints.read_constraints(sync_library(tmp_path, BOTH[0], constraint_group("hold_rising", "abc", -0.008)), "case_sync", "D", "CLK")


# OFFSETS

@pytest.mark.parametrize("value, short", [(-100 * PS, -130 * PS), (100 * PS, 70 * PS), (-0.5 * PS, -0.65 * PS)])
def test_short_of_moves_towards_failure_whatever_the_sign(value, short):
    assert constraints.short_of(value) == pytest.approx(short, rel=1e-6, abs=0)
    assert constraints.short_of(value) < value


@pytest.mark.parametrize("side", ["setup", "hold"])
@pytest.mark.parametrize("value", [-40 * PS, 30 * PS])
def test_short_offset_lies_nearer_the_critical_offset(side, value):
    sign = constraint.SIDES[side]
    far, limit, short = constraints.offsets_of(side, value)
    assert far == pytest.approx(sign * sequential.FAR, rel=1e-6, abs=0)
    assert sign * limit == pytest.approx(value, rel=1e-6, abs=0)
    # the critical offset lies below the working ones on the setup side and above them on the hold side
    assert sign * short < sign * limit < sign * far


# VERDICTS

@pytest.mark.parametrize("side", ["setup", "hold"])
@pytest.mark.parametrize("short, disturbed", [(1.0501, True), (1.0499, False), (None, True)])
def test_capture_at_the_limit_and_disturbance_short_of_it(side, short, disturbed):
    short = None if short is None else short * FAR_DELAY
    assert constraints.judge(side, 1, FAR_DELAY, 1.04 * FAR_DELAY, short) == (True, disturbed)


@pytest.mark.parametrize("short", [None, 1.2 * FAR_DELAY])
def test_failed_capture_at_the_limit_does_not_work(short):
    works, disturbed = constraints.judge("hold", -1, FAR_DELAY, None, short)
    assert not works and disturbed


def test_failed_capture_at_the_far_offset_fails():
    with pytest.raises(measure.MeasureError, match="far offset on the setup side of D falling"):
        constraints.judge("setup", -1, None, FAR_DELAY, FAR_DELAY)


# RECOVERY AND REMOVAL

RELEASES = [release_group("recovery_rising", -0.438), release_group("removal_rising", 0.625), width_group(0.273)]


def test_releases_are_read_in_seconds(tmp_path):
    found = constraints.read_releases(sync_library(tmp_path, *BOTH, reset=RELEASES), "case_sync", "RESET_B", "CLK")
    assert found == {"recovery": pytest.approx(-438 * PS, rel=1e-6, abs=0), "removal": pytest.approx(625 * PS, rel=1e-6, abs=0)}


def test_releases_against_another_clock_are_left_out(tmp_path):
    other = release_group("recovery_rising", 0.5, related="CLK2")
    found = constraints.read_releases(sync_library(tmp_path, *BOTH, reset=[other, *RELEASES]), "case_sync", "RESET_B", "CLK")
    assert found["recovery"] == pytest.approx(-438 * PS, rel=1e-6, abs=0)


@pytest.mark.parametrize("reset, message", [
    (None, "has no recovery or removal of RESET_B"),
    (RELEASES[1:], "has no recovery of RESET_B"),
    ([RELEASES[0]], "has no removal of RESET_B"),
    ([RELEASES[0], *RELEASES], "holds two recovery_rising"),
    ([release_group("recovery_rising", "nan"), RELEASES[1]], "recovery_rising rise_constraint of case_sync RESET_B is not one number"),
    ([release_group("recovery_rising", "abc"), RELEASES[1]], "is not one number"),
    ([RELEASES[0], RELEASES[1].replace("rise_constraint", "fall_constraint")], "removal_rising rise_constraint .* is not one number"),
])
def test_incomplete_releases_fail(tmp_path, reset, message):
    with pytest.raises(StudyError, match=message):
        constraints.read_releases(sync_library(tmp_path, *BOTH, reset=reset), "case_sync", "RESET_B", "CLK")


@pytest.mark.parametrize("side", ["recovery", "removal"])
@pytest.mark.parametrize("value", [-438 * PS, 625 * PS])
def test_release_offsets_run_from_far_to_short(side, value):
    sign = constraint.SIDES[side]
    far, limit, short = constraints.offsets_of(side, value, sequential.RELEASE_FAR)
    assert far == pytest.approx(sign * sequential.RELEASE_FAR, rel=1e-6, abs=0)
    assert sign * short < sign * limit < sign * far


@pytest.mark.parametrize("at_limit, works", [(0.49 * PS, True), (0.51 * PS, False), (None, False)])
@pytest.mark.parametrize("short, disturbed", [(0.01 * PS, True), (-0.01 * PS, False), (None, True)])
def test_recovery_captures_within_the_pushout_and_is_disturbed_short_of_it(at_limit, works, short, disturbed):
    target = (1 + constraint.PUSHOUT) * FAR_DELAY
    at_limit = None if at_limit is None else target + at_limit
    short = None if short is None else target + short
    assert constraints.judge_recovery(FAR_DELAY, at_limit, short) == (works, disturbed)


def test_recovery_that_misses_at_the_far_release_fails():
    with pytest.raises(measure.MeasureError, match="far release"):
        constraints.judge_recovery(None, FAR_DELAY, FAR_DELAY)


@pytest.mark.parametrize("at_limit, works", [(0.0999, True), (0.1009, True), (0.1011, False)])
@pytest.mark.parametrize("short, disturbed", [(0.1001, True), (0.0999, False), (1.01, True)])
def test_removal_keeps_q1_low_and_short_of_it_q1_rises(at_limit, works, short, disturbed):
    assert constraints.judge_removal(0.085, at_limit, short) == (works, disturbed)


@pytest.mark.parametrize("far, fails", [(0.1001, True), (0.0999, False)])
def test_removal_needs_q1_low_at_the_far_release(far, fails):
    if fails:
        with pytest.raises(measure.MeasureError, match="10.0% of VDD at the far release"):
            constraints.judge_removal(far, 0.05, 0.5)
    else:
        constraints.judge_removal(far, 0.05, 0.5)

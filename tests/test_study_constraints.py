import pytest

from whetsync.char import constraint, measure, sequential
from whetsync.study import constraints
from whetsync.study.schmitt import StudyError
from liberty_cases import constraint_group, sync_library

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

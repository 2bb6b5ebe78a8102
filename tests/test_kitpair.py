import json

import numpy as np
import pytest

from whetsync.char import kitpair, spice
from whetsync.char.sequential import CONSTRAINT_CLOCK_SLEW_NS, CONSTRAINT_DATA_SLEW_NS

KIT_TT = kitpair.kit_liberty(spice.Corner("tt", "tt", 1.8, 25.0))
needs_kit = pytest.mark.skipif(not KIT_TT.is_file(), reason=f"no kit Liberty at {KIT_TT}")

INDEX = "0.01, 0.5, 1.5"


def check(kind, rise, fall, degrade=None):
    groups = ""
    for name, values in (("rise_constraint", rise), ("fall_constraint", fall)):
        if values is not None:
            rows = ", ".join(f'"{line}"' for line in values)
            groups += f'                {name} ("vio_3_3_1") {{ index_1("{INDEX}"); index_2("{INDEX}"); values({rows}); }}\n'
    if degrade is not None:
        groups += f"                violation_delay_degrade_pct : {degrade};\n"
    return f'            timing () {{\n                related_pin : "CLK";\n                timing_type : "{kind}";\n{groups}            }}\n'


FLAT = ["0.1, 0.1, 0.1"] * 3
BOTH = (check("setup_rising", FLAT, FLAT), check("hold_rising", FLAT, FLAT))


def kit(folder, *groups, before=""):
    path = folder / "nokit.lib"
    path.write_text(f"""library ("nokit") {{
{before}    cell ("sky130_fd_sc_hd__dfxtp_1") {{
        pin ("D") {{
            direction : "input";
{"".join(groups)}        }}
    }}
}}
""")
    return path


# CELL CUT

def test_cut_holds_the_named_cell_alone(tmp_path):
    neighbour = '    cell ("sky130_fd_sc_hd__dfxtp_12") {\n        area : 1.0;\n    }\n'
    path = kit(tmp_path, *BOTH, before=neighbour)
    text = kitpair.cell_text(path, kitpair.KIT_CELL)
    assert "dfxtp_12" not in text
    assert text.count("timing ()") == 2
    assert text.count("{") == text.count("}")


def test_cut_of_a_missing_file_or_cell_fails(tmp_path):
    with pytest.raises(kitpair.KitPairError, match="no Liberty"):
        kitpair.cell_text(tmp_path / "none.lib", kitpair.KIT_CELL)
    with pytest.raises(kitpair.KitPairError, match="no cell nokit_dfxtp_1"):
        kitpair.cell_text(kit(tmp_path, *BOTH), "nokit_dfxtp_1")


def test_unclosed_cell_fails(tmp_path):
    path = kit(tmp_path, *BOTH)
    path.write_text(path.read_text().rstrip().removesuffix("}").rstrip().removesuffix("}"))
    with pytest.raises(kitpair.KitPairError, match="is not closed"):
        kitpair.cell_text(path, kitpair.KIT_CELL)


# INTERPOLATION

def plane(x, y):
    return 0.2 + 0.3 * x - 0.1 * y + 0.05 * x * y


def test_bilinear_value_is_exact_on_a_bilinear_table():
    first, second = [0.01, 0.5, 1.5], [0.02, 0.4, 1.2]
    values = [[plane(x, y) for y in second] for x in first]
    for x, y in [(0.15, 0.04), (0.01, 0.02), (1.5, 1.2), (0.7, 0.3), (0.5, 0.4)]:
        assert kitpair.interpolate(first, second, values, x, y) == pytest.approx(plane(x, y), rel=1e-6, abs=0)


@pytest.mark.parametrize("first, second", [(0.009, 0.1), (1.51, 0.1), (0.1, 0.009), (0.1, 1.51)])
def test_value_outside_either_index_fails(first, second):
    values = np.zeros((3, 3))
    with pytest.raises(kitpair.KitPairError, match="outside the index"):
        kitpair.interpolate([0.01, 0.5, 1.5], [0.01, 0.5, 1.5], values, first, second)


def test_table_of_another_shape_fails():
    with pytest.raises(kitpair.KitPairError, match="a table of"):
        kitpair.interpolate([0.01, 0.5, 1.5], [0.01, 0.5], np.zeros((2, 3)), 0.1, 0.1)


# KIT CONSTRAINTS

@needs_kit
def test_kit_setup_of_dfxtp_1_at_the_block_slews():
    found = kitpair.kit_constraints(KIT_TT, CONSTRAINT_CLOCK_SLEW_NS, CONSTRAINT_DATA_SLEW_NS)
    assert set(found) == set(kitpair.NAMES)
    # interpolated linearly in the 3 by 3 table, CLK slew on index_1 and D slew on index_2
    assert found["setup_rising", "rise_constraint"] == pytest.approx(0.0379, abs=5e-5)


def test_constraints_from_a_small_kit(tmp_path):
    rising = ["0.01, 0.11, 0.21", "0.02, 0.12, 0.22", "0.03, 0.13, 0.23"]
    path = kit(tmp_path, check("setup_rising", rising, FLAT), BOTH[1])
    found = kitpair.kit_constraints(path, 0.5, 0.5)
    assert found["setup_rising", "rise_constraint"] == pytest.approx(0.12, rel=1e-6, abs=0)
    assert found["hold_rising", "fall_constraint"] == pytest.approx(0.1, rel=1e-6, abs=0)


def test_kit_without_hold_fails(tmp_path):
    with pytest.raises(kitpair.KitPairError, match="has no hold, D rising, hold, D falling"):
        kitpair.kit_constraints(kit(tmp_path, BOTH[0]), 0.15, 0.04)


def test_garbled_kit_fails(tmp_path):
    path = kit(tmp_path, *BOTH)
    path.write_text(path.read_text().replace("values(", "values((", 1))
    with pytest.raises(kitpair.KitPairError, match=str(path)):
        kitpair.kit_constraints(path, 0.15, 0.04)


def test_check_without_one_edge_fails(tmp_path):
    with pytest.raises(kitpair.KitPairError, match="has no setup, D falling"):
        kitpair.kit_constraints(kit(tmp_path, check("setup_rising", FLAT, None), BOTH[1]), 0.15, 0.04)


def test_kit_file_of_a_cold_corner():
    path = kitpair.kit_liberty(spice.Corner("ff", "ff", 1.95, -40.0))
    assert path.name == "sky130_fd_sc_hd__ff_n40C_1v95.lib"


# KIT PUSHOUT

@needs_kit
def test_the_kit_pushout_of_dfxtp_1_is_ten_percent():
    assert kitpair.kit_degrade(KIT_TT) == pytest.approx(0.10, rel=1e-9, abs=0)


def test_the_pushout_of_a_small_kit(tmp_path):
    path = kit(tmp_path, check("setup_rising", FLAT, FLAT, "12.5"), check("hold_rising", FLAT, FLAT, "12.5"))
    assert kitpair.kit_degrade(path) == pytest.approx(0.125, rel=1e-9, abs=0)


@pytest.mark.parametrize("setup, hold, message", [
    ("10.0", "12.0", "2 values"), ("12.0", "10.0", "2 values"), ("10.0", None, "hold_rising has no violation"),
    (None, "10.0", "setup_rising has no violation"),
])
def test_a_kit_pushout_that_is_missing_or_differs_fails(tmp_path, setup, hold, message):
    path = kit(tmp_path, check("setup_rising", FLAT, FLAT, setup), check("hold_rising", FLAT, FLAT, hold))
    with pytest.raises(kitpair.KitPairError, match=message):
        kitpair.kit_degrade(path)


def test_a_garbled_kit_pushout_fails(tmp_path):
    path = kit(tmp_path, check("setup_rising", FLAT, FLAT, "ten"), check("hold_rising", FLAT, FLAT, "ten"))
    with pytest.raises(kitpair.KitPairError, match=str(path)):
        kitpair.kit_degrade(path)


def test_a_kit_with_no_constraint_gives_no_pushout(tmp_path):
    with pytest.raises(kitpair.KitPairError, match="0 values"):
        kitpair.kit_degrade(kit(tmp_path))


# RECORDS

def record(folder, drop=None):
    constraints = {
        "setup_rising": {"rise_ns": -0.0124, "fall_ns": 0.031}, "hold_rising": {"rise_ns": 0.0175, "fall_ns": -0.008},
        "sweep": {"rise": {"setup": {"constraint_s": -12.4e-12, "least_data_to_output_s": 290e-12,
                                     "least_data_to_output_offset_s": -3e-12}}},
    }
    item = {"cell": "whs_sync2_1", "runs": 161, "constraints": constraints}
    if drop:
        del constraints[drop]
    path = folder / "whs_sync2_1.json"
    path.write_text(json.dumps(item))
    return path


def test_record_constraints_in_ns(tmp_path):
    values = kitpair.record_constraints(record(tmp_path))
    assert values["setup_rising", "rise_constraint"] == pytest.approx(-0.0124, rel=1e-6, abs=0)
    assert values["hold_rising", "fall_constraint"] == pytest.approx(-0.008, rel=1e-6, abs=0)
    assert values["least"] == pytest.approx((-0.003, 0.29), rel=1e-6, abs=0)
    assert values["runs"] == 161


@pytest.mark.parametrize("drop", ["sweep", "hold_rising"])
def test_record_without_constraints_fails(tmp_path, drop):
    with pytest.raises(kitpair.KitPairError, match="no constraints"):
        kitpair.record_constraints(record(tmp_path, drop))
    with pytest.raises(kitpair.KitPairError, match="no characterisation record"):
        kitpair.record_constraints(tmp_path / "none.json")


def test_rows_give_the_aperture_in_ps(tmp_path):
    ours = kitpair.record_constraints(record(tmp_path))
    theirs = {key: 0.05 for key in kitpair.NAMES}
    lines = kitpair.rows({"ours": ours, "kit": theirs})
    assert lines[0] == "| figure, ps | ours | kit |"
    assert "| aperture, D rising | 5.1 | 100.0 |" in lines
    assert "| aperture, D falling | 23.0 | 100.0 |" in lines
    assert lines[-1] == "| offset of least D-to-q1, D rising | -3.0 |  |"


def test_record_at_a_further_pushout(tmp_path):
    path = record(tmp_path)
    data = json.loads(path.read_text())
    data["constraints"]["more"] = {"0.1": {"setup_rising": {"rise_ns": 0.041, "fall_ns": 0.082},
                                           "hold_rising": {"rise_ns": -0.011, "fall_ns": -0.006}}}
    path.write_text(json.dumps(data))
    values = kitpair.record_at_pushout(path, 0.10)
    assert values["setup_rising", "fall_constraint"] == pytest.approx(0.082, rel=1e-6, abs=0)
    assert values["hold_rising", "rise_constraint"] == pytest.approx(-0.011, rel=1e-6, abs=0)
    with pytest.raises(kitpair.KitPairError, match="no constraints at 12% pushout"):
        kitpair.record_at_pushout(path, 0.12)
    with pytest.raises(kitpair.KitPairError, match="no constraints at 10% pushout"):
        kitpair.record_at_pushout(record(tmp_path), 0.10)
    with pytest.raises(kitpair.KitPairError, match="no characterisation record"):
        kitpair.record_at_pushout(tmp_path / "none.json", 0.10)

import json
import re

import pytest
from liberty.parser import parse_liberty

from whetsync.views import liberty

SLEWS = [0.01, 0.04, 0.15, 0.5, 1.5]
LOADS = [0.0005, 0.002, 0.008, 0.03, 0.12]
CORNER = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 25.0}


def grid(base):
    return [[base + i * 0.1 + j * 0.01 for j in range(len(LOADS))] for i in range(len(SLEWS))]


def record(setup=(-0.0124, 0.031), hold=(0.0175, -0.008)):
    return {
        "cell": "case_sync", "corner": dict(CORNER), "area_um2": 20.0192,
        "sequential": {"clock": "CLK", "data": "D", "output": "Q", "stages": 2},
        "leakage": [{"when": "!CLK&!D&!Q", "nw": 0.5}, {"when": "CLK&D&Q", "nw": 0.7}],
        "pins": {
            "CLK": {"direction": "input", "clock": True, "rise_capacitance_pf": 0.0018, "fall_capacitance_pf": 0.0017,
                    "energy_pj": {"slews_ns": SLEWS, "rise": [0.002] * 5, "fall": [0.001] * 5}},
            "D": {"direction": "input", "rise_capacitance_pf": 0.0017, "fall_capacitance_pf": 0.0016,
                  "energy_pj": {"rise": 0.0011, "fall": 0.0012}},
            "Q": {"direction": "output", "max_capacitance_pf": 0.12},
        },
        "arcs": [{"related_pin": "CLK", "pin": "Q", "timing_type": "rising_edge", "timing_sense": "non_unate",
                  "slews_ns": SLEWS, "loads_pf": LOADS,
                  "delay_ns": {"cell_rise": grid(0.3), "cell_fall": grid(0.4)},
                  "transition_ns": {"rise_transition": grid(0.03), "fall_transition": grid(0.04)},
                  "energy_pj": {"rise": grid(0.012), "fall": grid(0.022)}}],
        "constraints": {"first_stage": "q1", "clock_slew_ns": 0.15, "data_slew_ns": 0.04, "load_pf": 0.008, "pushout": 0.05,
                        "setup_rising": {"rise_ns": setup[0], "fall_ns": setup[1]},
                        "hold_rising": {"rise_ns": hold[0], "fall_ns": hold[1]}},
    }


def written(folder, item):
    path = folder / "tt" / "case_sync.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(item))
    out = folder / "whetsync__tt_025C_1v80.lib"
    liberty.write(folder, "tt", ["case_sync"], out)
    return out


def cell_of(path):
    return parse_liberty(path.read_text()).get_groups("cell")[0]


def text(value):
    return str(value).strip('"')


def test_statetable_of_two_stages(tmp_path):
    cell = cell_of(written(tmp_path, record()))
    table = cell.get_groups("statetable")[0]
    assert [text(arg) for arg in table.args] == ["CLK D", "IQ1 IQ2"]
    rows = {" ".join(line.split()) for line in text(table["table"]).replace("\\", "").split(",")}
    assert rows == {"R L : L - : L L", "R L : H - : L H", "R H : L - : H L", "R H : H - : H H", "~R - : - - : N N"}


@pytest.mark.parametrize("stages", [1, 3])
def test_statetable_shifts_each_stage_into_the_next(stages):
    group, nodes = liberty.statetable(("CLK", "D"), stages)
    assert nodes == [f"IQ{index}" for index in range(1, stages + 1)]
    rows = re.findall(r"R ([LH]) : ([LH -]+) : ([LH ]+)", group)
    assert len(rows) == 2 ** stages
    for data, current, following in rows:
        assert following.split() == [data, *current.split()[:-1]]
    assert f"~R - : {' '.join('-' * stages)} : {' '.join('N' * stages)}" in group


def test_output_follows_the_last_internal_node(tmp_path):
    cell = cell_of(written(tmp_path, record()))
    assert text(cell.get_groups("pin", "Q")[0]["state_function"]) == "IQ2"
    for node in ("IQ1", "IQ2"):
        pin = cell.get_groups("pin", node)[0]
        assert text(pin["direction"]) == "internal"
        assert text(pin["internal_node"]) == node
    timing = cell.get_groups("pin", "Q")[0].get_groups("timing")[0]
    assert text(timing["timing_type"]) == "rising_edge"
    assert text(timing["related_pin"]) == "CLK"


@pytest.mark.parametrize("setup, hold", [((-0.0124, 0.031), (0.0175, -0.008)), ((0.031, -0.0124), (-0.008, 0.0175))])
def test_setup_and_hold_are_signed_scalars_on_d(tmp_path, setup, hold):
    cell = cell_of(written(tmp_path, record(setup, hold)))
    found = {}
    for timing in cell.get_groups("pin", "D")[0].get_groups("timing"):
        assert text(timing["related_pin"]) == "CLK"
        for name in ("rise_constraint", "fall_constraint"):
            group = timing.get_groups(name)[0]
            assert [text(arg) for arg in group.args] == ["scalar"]
            found[text(timing["timing_type"]), name] = float(group.get_array("values")[0, 0])
    assert found == {("setup_rising", "rise_constraint"): pytest.approx(setup[0], rel=1e-6, abs=0),
                     ("setup_rising", "fall_constraint"): pytest.approx(setup[1], rel=1e-6, abs=0),
                     ("hold_rising", "rise_constraint"): pytest.approx(hold[0], rel=1e-6, abs=0),
                     ("hold_rising", "fall_constraint"): pytest.approx(hold[1], rel=1e-6, abs=0)}


def test_pins_keep_their_capacitance_and_clock_flag(tmp_path):
    cell = cell_of(written(tmp_path, record()))
    clock = cell.get_groups("pin", "CLK")[0]
    assert text(clock["clock"]) == "true"
    assert float(clock["capacitance"]) == pytest.approx(0.00175, rel=1e-6, abs=0)
    assert float(cell.get_groups("pin", "D")[0]["rise_capacitance"]) == pytest.approx(0.0017, rel=1e-6, abs=0)
    assert float(cell["cell_leakage_power"]) == pytest.approx(0.6, rel=1e-6, abs=0)


def test_every_table_template_is_defined(tmp_path):
    library = written(tmp_path, record()).read_text()
    defined = set(re.findall(r'(?:lu_table_template|power_lut_template) \("(\w+)"\)', library))
    used = set(re.findall(r'(?:_power|_constraint|cell_rise|cell_fall|_transition) \("(\w+)"\)', library))
    assert used - defined <= {"scalar"}


@pytest.mark.parametrize("pins", [["CLK", "D"], ["CLK", "D", "Q", "R"], ["CK", "D", "Q"]])
def test_pins_that_do_not_match_the_roles_fail(tmp_path, pins):
    item = record()
    item["pins"] = {name: item["pins"].get(name, item["pins"]["D"]) for name in pins}
    with pytest.raises(liberty.LibertyError, match="incomplete characterisation"):
        written(tmp_path, item)


@pytest.mark.parametrize("key, value", [("timing_type", "falling_edge"), ("timing_type", "combinational"),
                                        ("related_pin", "D"), ("pin", "CLK")])
def test_arc_other_than_clock_rising_to_output_fails(tmp_path, key, value):
    item = record()
    item["arcs"][0][key] = value
    with pytest.raises(liberty.LibertyError, match="an arc from"):
        written(tmp_path, item)


def test_clock_energy_on_other_slews_fails(tmp_path):
    item = record()
    item["pins"]["CLK"]["energy_pj"]["slews_ns"] = SLEWS[::-1]
    with pytest.raises(liberty.LibertyError, match="not indexed by the delay tables' slews"):
        written(tmp_path, item)


@pytest.mark.parametrize("path", [("constraints",), ("constraints", "hold_rising"), ("constraints", "setup_rising", "fall_ns"),
                                  ("pins", "D", "energy_pj"), ("sequential", "stages")])
def test_record_without_its_sequential_figures_fails(tmp_path, path):
    item = record()
    parent = item
    for key in path[:-1]:
        parent = parent[key]
    del parent[path[-1]]
    with pytest.raises(liberty.LibertyError, match="incomplete characterisation"):
        written(tmp_path, item)


def test_record_without_arcs_fails(tmp_path):
    item = record()
    del item["arcs"]
    with pytest.raises(liberty.LibertyError):
        written(tmp_path, item)


# CELLS WITH A CLEAR

def reset_record(recovery=-0.438, removal=0.625, width=0.273):
    item = record()
    item["sequential"]["reset"] = "RESET_B"
    item["pins"]["RESET_B"] = {"direction": "input", "rise_capacitance_pf": 0.0011, "fall_capacitance_pf": 0.0012,
                               "energy_pj": {"rise": -0.0004, "fall": 0.0096}, "min_pulse_width_low_ns": width, "pulse_slew_ns": 0.05}
    item["arcs"].append({"related_pin": "RESET_B", "pin": "Q", "timing_type": "clear", "timing_sense": "positive_unate",
                         "slews_ns": SLEWS, "loads_pf": LOADS, "delay_ns": {"cell_fall": grid(0.5)},
                         "transition_ns": {"fall_transition": grid(0.06)}})
    release = {"first_stage": "q1", "clock_slew_ns": 0.15, "reset_slew_ns": 1.5, "load_pf": 0.008}
    item["recovery"] = {**release, "pushout": 0.05, "recovery_rising": {"rise_ns": recovery}}
    item["removal"] = {**release, "peak_limit": 0.1, "removal_rising": {"rise_ns": removal}}
    return item


def test_statetable_with_a_clear_clears_every_stage_first(tmp_path):
    cell = cell_of(written(tmp_path, reset_record()))
    table = cell.get_groups("statetable")[0]
    assert [text(arg) for arg in table.args] == ["CLK D RESET_B", "IQ1 IQ2"]
    rows = [" ".join(line.split()) for line in text(table["table"]).replace("\\", "").split(",")]
    assert rows[0] == "- - L : - - : L L"
    assert set(rows[1:]) == {"R L H : L - : L L", "R L H : H - : L H", "R H H : L - : H L", "R H H : H - : H H", "~R - H : - - : N N"}


@pytest.mark.parametrize("stages", [1, 3])
def test_statetable_with_a_clear_releases_every_shift(stages):
    group, _ = liberty.statetable(("CLK", "D", "RESET_B"), stages, clear=True)
    assert f"- - L : {' '.join('-' * stages)} : {' '.join('L' * stages)}" in group
    assert len(re.findall(r"R [LH] H : ", group)) == 2 ** stages


@pytest.mark.parametrize("recovery, removal", [(-0.438, 0.625), (0.625, -0.438)])
def test_recovery_removal_and_width_are_scalars_on_reset(tmp_path, recovery, removal):
    cell = cell_of(written(tmp_path, reset_record(recovery, removal)))
    pin = cell.get_groups("pin", "RESET_B")[0]
    assert float(pin["capacitance"]) == pytest.approx(0.00115, rel=1e-6, abs=0)
    assert float(pin["max_transition"]) == pytest.approx(1.5, rel=1e-6, abs=0)
    found = {}
    for timing in pin.get_groups("timing"):
        kind = text(timing["timing_type"])
        tables = [(name, group) for name in ("rise_constraint", "fall_constraint") for group in timing.get_groups(name)]
        assert len(tables) == 1 and [text(arg) for arg in tables[0][1].args] == ["scalar"]
        found[kind] = (text(timing["related_pin"]), tables[0][0], float(tables[0][1].get_array("values")[0, 0]))
    assert found == {"recovery_rising": ("CLK", "rise_constraint", pytest.approx(recovery, rel=1e-6, abs=0)),
                     "removal_rising": ("CLK", "rise_constraint", pytest.approx(removal, rel=1e-6, abs=0)),
                     "min_pulse_width": ("RESET_B", "fall_constraint", pytest.approx(0.273, rel=1e-6, abs=0))}


def test_clear_arc_holds_the_falling_tables_alone(tmp_path):
    cell = cell_of(written(tmp_path, reset_record()))
    timings = {text(timing["timing_type"]): timing for timing in cell.get_groups("pin", "Q")[0].get_groups("timing")}
    assert set(timings) == {"rising_edge", "clear"}
    clear = timings["clear"]
    assert text(clear["related_pin"]) == "RESET_B" and text(clear["timing_sense"]) == "positive_unate"
    assert [group.group_name for group in clear.groups] == ["cell_fall", "fall_transition"]
    assert clear.get_groups("cell_fall")[0].get_array("values")[1, 2] == pytest.approx(0.5 + 0.1 + 0.02, rel=1e-6, abs=0)
    related = [text(group["related_pin"]) for group in cell.get_groups("pin", "Q")[0].get_groups("internal_power")]
    assert related == ["CLK"]


def test_every_table_template_of_a_cell_with_a_clear_is_defined(tmp_path):
    library = written(tmp_path, reset_record()).read_text()
    defined = set(re.findall(r'(?:lu_table_template|power_lut_template) \("(\w+)"\)', library))
    used = set(re.findall(r'(?:_power|_constraint|cell_rise|cell_fall|_transition) \("(\w+)"\)', library))
    assert used - defined <= {"scalar"}


@pytest.mark.parametrize("path", [("recovery",), ("removal", "removal_rising"), ("pins", "RESET_B", "min_pulse_width_low_ns"),
                                  ("pins", "RESET_B", "energy_pj"), ("removal", "peak_limit")])
def test_record_without_its_clear_figures_fails(tmp_path, path):
    item = reset_record()
    parent = item
    for key in path[:-1]:
        parent = parent[key]
    del parent[path[-1]]
    with pytest.raises(liberty.LibertyError, match="incomplete characterisation"):
        written(tmp_path, item)


def test_cell_with_a_clear_needs_its_clear_arc(tmp_path):
    item = reset_record()
    del item["arcs"][1]
    with pytest.raises(liberty.LibertyError, match="the arcs to Q are not clear and rising_edge"):
        written(tmp_path, item)


@pytest.mark.parametrize("key, value", [("related_pin", "D"), ("timing_type", "preset"), ("pin", "RESET_B")])
def test_clear_arc_other_than_reset_to_output_fails(tmp_path, key, value):
    item = reset_record()
    item["arcs"][1][key] = value
    with pytest.raises(liberty.LibertyError, match="an arc from"):
        written(tmp_path, item)


def test_clear_arc_without_its_falling_table_fails(tmp_path):
    item = reset_record()
    item["arcs"][1]["delay_ns"] = {"cell_rise": grid(0.5)}
    with pytest.raises(liberty.LibertyError, match="incomplete characterisation"):
        written(tmp_path, item)


def test_cell_without_a_clear_keeps_its_two_input_statetable(tmp_path):
    item = reset_record()
    del item["sequential"]["reset"]
    with pytest.raises(liberty.LibertyError, match="are not CLK D Q"):
        written(tmp_path, item)

import json
import math
import shutil
from pathlib import Path

import pytest

from whetsync import datasheet
from whetsync.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ROOT / "tests" / "cases" / "datasheet"
CELLS = ["whs_schmittbuf_1", "whs_sync2_1"]


def page(rows, heading="Metastability", columns=("tt", "ss")):
    lines = ["# whs_sync2_1", "", "Generated.", "", f"## {heading}", "", "| figure | " + " | ".join(columns) + " |",
             "|" + "---|" * (len(columns) + 1)]
    lines += ["| " + " | ".join([label, *cells]) + " |" for label, cells in rows]
    return "\n".join(lines) + "\n"


def problems(committed_rows, built_rows, heading="Metastability"):
    return datasheet.compare(page(committed_rows, heading), page(built_rows, heading), "page.md")


# TOLERANCE OF ONE FIGURE
@pytest.mark.parametrize("built, fails", [("101.01", True), ("100.99", False), ("98.99", True), ("99.01", False)])
def test_a_time_is_held_to_one_per_cent(built, fails):
    found = problems([("clock-to-Q (ps)", ["100.00", "1.00"])], [("clock-to-Q (ps)", [built, "1.00"])])
    assert bool(found) == fails


@pytest.mark.parametrize("built, fails", [("20.51", True), ("20.49", False), ("19.49", True), ("19.51", False)])
def test_a_short_time_is_held_to_half_a_picosecond(built, fails):
    found = problems([("setup (ps)", ["20.00", "1.00"])], [("setup (ps)", [built, "1.00"])])
    assert bool(found) == fails


@pytest.mark.parametrize("built, fails", [("3.031", True), ("3.029", False), ("2.969", True), ("2.971", False)])
def test_other_figures_are_held_to_one_per_cent_alone(built, fails):
    found = problems([("CLK capacitance (fF)", ["1.000", "3.000"])], [("CLK capacitance (fF)", ["1.000", built])])
    assert bool(found) == fails


def test_a_count_must_be_equal():
    assert problems([("extra edges on a rippled ramp", ["0", "0"])], [("extra edges on a rippled ramp", ["1", "0"])])


# MTBF AS ITS EXPONENT
META = [("tau from the slope of clock-to-q1 (ps)", ["80.00", "245.00"]), ("tau, isolated slave loop (ps)", ["90.00", "266.00"]),
        ("T0 (ps)", ["1200.0", "134.5"]), ("MTBF exponent", ["118.06", "38.85"])]


def with_mtbf(tt, ss):
    return META + [("MTBF (years)", [f"{tt:.6e}", f"{ss:.6e}"])]


def test_the_mtbf_tolerance_follows_from_tau_and_t0():
    committed = datasheet.parse_page(page(with_mtbf(4.9e37, 1.7e4)), "page")[0]
    # 1% of both taus moves the exponent by 1% of itself, and 1% of T0 adds 0.01
    assert datasheet.mtbf_tolerance(committed, "Metastability", "tt") == pytest.approx(118.06 * 0.01 + 0.01, rel=1e-6, abs=0)
    # at 20 ps a tau may move 0.5 ps, 2.5%
    short = [("tau from the slope of clock-to-q1 (ps)", ["20.00", "20.00"])] + META[1:] + [("MTBF (years)", ["1e10", "1e10"])]
    committed = datasheet.parse_page(page(short), "page")[0]
    assert datasheet.mtbf_tolerance(committed, "Metastability", "tt") == pytest.approx(118.06 * 0.025 + 0.01, rel=1e-6, abs=0)


@pytest.mark.parametrize("share, sign, fails", [(1.01, 1, True), (0.99, 1, False), (1.01, -1, True), (0.99, -1, False)])
def test_an_mtbf_off_by_its_tolerance(share, sign, fails):
    committed = with_mtbf(4.9e37, 1.7e4)
    allowed = datasheet.mtbf_tolerance(datasheet.parse_page(page(committed), "page")[0], "Metastability", "ss")
    built = with_mtbf(4.9e37, 1.7e4 * math.exp(sign * share * allowed))
    found = problems(committed, built)
    assert bool(found) == fails
    if fails:
        assert "ln(MTBF)" in found[0] and ", ss:" in found[0]


def test_an_mtbf_without_its_taus_fails():
    with pytest.raises(DatasheetError, match="no tau from the slope"):
        problems([("MTBF (years)", ["1e10", "1e10"])], [("MTBF (years)", ["2e10", "1e10"])])


# PAGES THAT DIFFER IN FORM
def test_a_figure_missing_from_either_page_fails():
    full = [("clock-to-Q (ps)", ["100.00", "120.00"]), ("setup (ps)", ["20.00", "30.00"])]
    assert any("committed page only" in line for line in problems(full, full[:1]))
    assert any("built page only" in line for line in problems(full[:1], full))


def test_a_figure_that_cannot_be_read_back_fails():
    found = problems([("clock-to-Q (ps)", ["10x.00", "120.00"])], [("clock-to-Q (ps)", ["100.00", "120.00"])])
    assert found and "read as a number" in found[0]


def test_changed_text_fails():
    built = page([("clock-to-Q (ps)", ["100.00", "120.00"])]).replace("Generated.", "Written.")
    assert datasheet.compare(page([("clock-to-Q (ps)", ["100.00", "120.00"])]), built, "page.md")


def test_another_digest_fails():
    rows = [("tt", ["tt", "0123456789abcdef"])]
    found = datasheet.compare(page(rows, "Runs", ("process", "run digest")),
                              page([("tt", ["tt", "fedcba9876543210"])], "Runs", ("process", "run digest")), "page.md")
    assert found and "fedcba9876543210" in found[0]


def test_a_table_without_its_rule_fails():
    with pytest.raises(DatasheetError, match="no header rule"):
        datasheet.parse_page("## Timing\n\n| figure | tt |\n| setup (ps) | 1 |\n", "page")


def test_a_row_with_too_few_cells_fails():
    with pytest.raises(DatasheetError, match="cells"):
        datasheet.parse_page(page([("setup (ps)", ["1.00"])]), "page")


# RUN DIGEST
def test_the_run_digest_takes_every_bench_in_any_order():
    first = {"bench": "meta_sync2_1", "digest": "a" * 64}
    second = {"bench": "clock_sync2_1", "digest": "b" * 64}
    assert datasheet.run_digest([first, second]) == datasheet.run_digest([second, first])
    assert datasheet.run_digest([first, second]) != datasheet.run_digest([first, {**second, "digest": "c" * 64}])
    assert len(datasheet.run_digest([first])) == datasheet.DIGEST_CHARACTERS


# MISMATCH SAMPLES
@pytest.mark.parametrize("order", [1, -1])
def test_the_least_sample_is_taken_in_either_order(order):
    values = {"schmittbuf_1_vt_rise_mismatch": [(f"tt sample {index + 1}", value, "mV") for index, value in enumerate([250.0, 186.1, 297.7][::order])]
              + [("ss sample 1", 150.0, "mV")]}
    assert datasheet.least_sample(values, "schmittbuf_1_vt_rise_mismatch", "tt") == (186.1, 3)


def test_no_samples_fail():
    with pytest.raises(DatasheetError, match="no mismatch samples"):
        datasheet.least_sample({}, "schmittbuf_1_vt_rise_mismatch", "tt")


# WRITER ON THE FIGURE SET
def figure_set(tmp_path):
    copy = tmp_path / "figures"
    shutil.copytree(FIGURES, copy)
    return copy


def write_from(figures, out):
    return datasheet.main(["write", *CELLS, "--signoff", str(figures / "signoff"), "--liberty", str(figures / "lib"),
                           "--lef", str(figures / "lef"), "--out", str(out)])


def test_the_unpatched_writer_passes_the_check_on_the_figure_set(tmp_path, capsys):
    # review T5: the fault tau_halved_datasheet runs this pair of commands, which must pass unpatched
    assert write_from(FIGURES, tmp_path / "built") == 0
    assert datasheet.main(["check", *CELLS, "--built", str(tmp_path / "built"), "--committed", str(FIGURES / "pages")]) == 0
    assert "2 pages agree" in capsys.readouterr().out


def test_a_halved_tau_fails_the_check(tmp_path, capsys):
    assert write_from(FIGURES, tmp_path / "built") == 0
    page = tmp_path / "built" / "whs_sync2_1.md"
    lines = page.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("| tau, the slower loop (ps) |"))
    cells = lines[index].split(" | ")
    cells[1] = f"{float(cells[1]) / 2:.2f}"
    lines[index] = " | ".join(cells)
    page.write_text("\n".join(lines) + "\n")
    assert datasheet.main(["check", *CELLS, "--built", str(tmp_path / "built"), "--committed", str(FIGURES / "pages")]) == 1
    assert "tau, the slower loop (ps), tt" in capsys.readouterr().err


def test_the_page_holds_the_records_figures_and_the_sums_by_hand(tmp_path):
    assert write_from(FIGURES, tmp_path / "built") == 0
    table, _ = datasheet.parse_page((tmp_path / "built" / "whs_sync2_1.md").read_text(), "page")
    record = json.loads((FIGURES / "signoff" / "spec" / "meta_sync2_1" / "tt" / "record.json").read_text())["figures"]
    assert float(table["Metastability", "tau, the slower loop (ps)", "tt"]) == pytest.approx(record["tau_ps"], abs=0.005)
    assert float(table["Metastability", "MTBF (years)", "tt"]) == pytest.approx(10 ** record["mtbf_log10_years"], rel=1e-3, abs=0)
    timing = {label: float(table["Timing", label, "ss"]) for label in
              ("setup, D rising, first stage (ps)", "hold, D rising, first stage (ps)", "aperture, D rising, first stage (ps)")}
    assert timing["aperture, D rising, first stage (ps)"] == pytest.approx(timing["setup, D rising, first stage (ps)"]
                                                                           + timing["hold, D rising, first stage (ps)"], abs=0.011)
    # two dfxtp_1 of 20.02 um2 each in the kit's Liberty, and the LEF SIZE of 8.28 by 5.44 um
    assert float(table["Area", "area (um2)", "two sky130_fd_sc_hd__dfxtp_1"]) == pytest.approx(40.04, rel=1e-6, abs=0)
    assert float(table["Area", "area (um2)", "whs_sync2_1"]) == pytest.approx(8.28 * 5.44, abs=0.005)
    buffer, _ = datasheet.parse_page((tmp_path / "built" / "whs_schmittbuf_1.md").read_text(), "page")
    rise, fall = (float(buffer["Thresholds", label, "tt"]) for label in ("rising threshold (mV)", "falling threshold (mV)"))
    assert float(buffer["Thresholds", "hysteresis (mV)", "tt"]) == pytest.approx(rise - fall, abs=0.15)
    assert float(buffer["Thresholds", "rising threshold above VDD/2 (mV)", "tt"]) == pytest.approx(rise - 900, abs=0.15)


def test_the_plot_names_its_runs(tmp_path):
    assert write_from(FIGURES, tmp_path / "built") == 0
    page = (tmp_path / "built" / "whs_sync2_1.md").read_text()
    digests = datasheet.svg_digests((tmp_path / "built" / "whs_sync2_1.svg").read_text())
    for corner, digest in zip(("tt", "ss"), digests.split()[1::2]):
        assert f"| {corner} | {corner} |" in page and digest in page


def test_a_garbled_report_fails(tmp_path, capsys):
    figures = figure_set(tmp_path)
    (figures / "signoff" / "report.json").write_text('{"checks": {"spec": ')
    assert write_from(figures, tmp_path / "built") == 1
    assert "not a signoff report" in capsys.readouterr().err


def test_a_report_without_its_specification_fails(tmp_path, capsys):
    figures = figure_set(tmp_path)
    (figures / "signoff" / "report.json").write_text(json.dumps({"checks": {}}))
    assert write_from(figures, tmp_path / "built") == 1
    assert "no specification rows" in capsys.readouterr().err


@pytest.mark.parametrize("bench", ["meta_sync2_1", "clock_sync2_1", "schmitt_schmittbuf_1", "slowedge_schmittbuf_1"])
def test_a_record_from_another_corner_fails(tmp_path, capsys, bench):
    figures = figure_set(tmp_path)
    spec = figures / "signoff" / "spec" / bench
    shutil.copy(spec / "ss" / "record.json", spec / "tt" / "record.json")
    assert write_from(figures, tmp_path / "built") == 1
    assert "not by" in capsys.readouterr().err


def test_a_missing_record_fails(tmp_path, capsys):
    figures = figure_set(tmp_path)
    (figures / "signoff" / "spec" / "clock_sync2_1" / "ss" / "record.json").unlink()
    assert write_from(figures, tmp_path / "built") == 1
    assert "no record of bench clock_sync2_1" in capsys.readouterr().err


def test_a_record_without_a_figure_fails(tmp_path, capsys):
    figures = figure_set(tmp_path)
    path = figures / "signoff" / "spec" / "meta_sync2_1" / "tt" / "record.json"
    record = json.loads(path.read_text())
    del record["figures"]["t0_ps"]
    path.write_text(json.dumps(record))
    assert write_from(figures, tmp_path / "built") == 1
    assert "no figure t0_ps" in capsys.readouterr().err


@pytest.mark.parametrize("change", ["drop", "garble"])
def test_a_clock_record_without_its_lengths_fails(tmp_path, capsys, change):
    figures = figure_set(tmp_path)
    path = figures / "signoff" / "spec" / "clock_sync2_1" / "tt" / "record.json"
    record = json.loads(path.read_text())
    if change == "drop":
        del record["conditions"]["measured_cycles"]
    else:
        record["conditions"]["settle_cycles"] = "three"
    path.write_text(json.dumps(record))
    assert write_from(figures, tmp_path / "built") == 1
    assert "no clock bench conditions" in capsys.readouterr().err


def test_the_page_gives_the_clock_bench_length_of_its_record(tmp_path):
    figures = figure_set(tmp_path)
    path = figures / "signoff" / "spec" / "clock_sync2_1" / "tt" / "record.json"
    record = json.loads(path.read_text())
    record["conditions"].update(settle_cycles=3, measured_cycles=8)
    path.write_text(json.dumps(record))
    assert write_from(figures, tmp_path / "built") == 0
    assert "100 MHz clock over 8 cycles after 3, into 2 fF" in (tmp_path / "built" / "whs_sync2_1.md").read_text()


def test_a_garbled_values_table_fails(tmp_path, capsys):
    figures = figure_set(tmp_path)
    path = figures / "signoff" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("252.68", "25x.68", 1))
    assert write_from(figures, tmp_path / "built") == 1
    assert "holds no number" in capsys.readouterr().err


def test_a_missing_committed_page_fails(tmp_path, capsys):
    assert write_from(FIGURES, tmp_path / "built") == 0
    committed = tmp_path / "committed"
    shutil.copytree(FIGURES / "pages", committed)
    (committed / "whs_schmittbuf_1.md").unlink()
    assert datasheet.main(["check", *CELLS, "--built", str(tmp_path / "built"), "--committed", str(committed)]) == 1
    assert "no committed page" in capsys.readouterr().err


def test_a_missing_page_does_not_hide_a_difference_in_another(tmp_path, capsys):
    assert write_from(FIGURES, tmp_path / "built") == 0
    committed = tmp_path / "committed"
    shutil.copytree(FIGURES / "pages", committed)
    (committed / "whs_schmittbuf_1.svg").unlink()
    page = committed / "whs_sync2_1.md"
    page.write_text(page.read_text().replace("| CLK capacitance (fF) | ", "| CLK capacitance (fF) | 9", 1))
    assert datasheet.main(["check", *CELLS, "--built", str(tmp_path / "built"), "--committed", str(committed)]) == 1
    errors = capsys.readouterr().err
    assert "no committed page" in errors and "CLK capacitance (fF)" in errors


def test_a_page_that_names_another_run_fails(tmp_path, capsys):
    assert write_from(FIGURES, tmp_path / "built") == 0
    committed = tmp_path / "committed"
    shutil.copytree(FIGURES / "pages", committed)
    page = committed / "whs_sync2_1.md"
    digest = datasheet.svg_digests((committed / "whs_sync2_1.svg").read_text()).split()[1]
    page.write_text(page.read_text().replace(digest, "0123456789abcdef"))
    assert datasheet.main(["check", *CELLS, "--built", str(tmp_path / "built"), "--committed", str(committed)]) == 1
    assert "0123456789abcdef" in capsys.readouterr().err


def test_an_unknown_cell_fails(tmp_path, capsys):
    assert datasheet.main(["write", "nokit_cell", "--signoff", str(FIGURES / "signoff"), "--out", str(tmp_path)]) == 1
    assert "no datasheet is defined" in capsys.readouterr().err


# THE SYNCHRONISER WITH CLEAR
RESET_FIGURES = FIGURES / "sync2r_1"


def write_reset_page(figures, out):
    return datasheet.main(["write", "whs_sync2r_1", "--signoff", str(figures / "signoff"), "--liberty", str(figures / "lib"),
                           "--lef", str(figures / "lef"), "--out", str(out)])


def reset_set(tmp_path):
    copy = tmp_path / "reset_figures"
    shutil.copytree(RESET_FIGURES, copy)
    return copy


def edit_liberty(figures, corner, old, new):
    path = figures / "lib" / ("whetsync__tt_025C_1v80.lib" if corner == "tt" else "whetsync__ss_100C_1v60.lib")
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_the_reset_page_passes_the_check_on_its_figure_set(tmp_path, capsys):
    assert write_reset_page(RESET_FIGURES, tmp_path / "built") == 0
    assert datasheet.main(["check", "whs_sync2r_1", "--built", str(tmp_path / "built"), "--committed", str(RESET_FIGURES / "pages")]) == 0
    assert "1 pages agree" in capsys.readouterr().out


def test_the_reset_page_gives_the_clear_timing_of_the_liberty(tmp_path):
    assert write_reset_page(RESET_FIGURES, tmp_path / "built") == 0
    table, _ = datasheet.parse_page((tmp_path / "built" / "whs_sync2r_1.md").read_text(), "page")
    # the clear arc's cell_fall is 0.24 + 0.21 slew + 3.6 load ns at tt: 278.7 ps at 0.15 ns and 2 fF
    assert float(table["Timing", "clear, RESET_B to Q falling (ps)", "tt"]) == pytest.approx(278.7, abs=0.005)
    assert float(table["Timing", "recovery, RESET_B rising, first stage (ps)", "tt"]) == pytest.approx(83.0, abs=0.005)
    assert float(table["Timing", "removal, RESET_B rising, first stage (ps)", "ss"]) == pytest.approx(352 * 1.7, abs=0.005)
    assert float(table["Timing", "least RESET_B pulse width, low (ps)", "tt"]) == pytest.approx(310.0, abs=0.005)
    assert float(table["Ports", "RESET_B", "capacitance tt (fF)"]) == pytest.approx(1.72, abs=5e-4)
    assert table["Ports", "RESET_B", "direction"] == "input"
    # two dfrtp_1 of 25.0250 um2 each in the kit's Liberty
    assert float(table["Area", "area (um2)", "two sky130_fd_sc_hd__dfrtp_1"]) == pytest.approx(50.05, abs=0.005)
    assert ("Metastability", "tau, the slower loop (ps)", "two dfrtp_1 tt") in table


def test_the_reset_page_adds_the_drivers_share_beside_the_pair(tmp_path):
    assert write_reset_page(RESET_FIGURES, tmp_path / "built") == 0
    table, _ = datasheet.parse_page((tmp_path / "built" / "whs_sync2r_1.md").read_text(), "page")
    heading = "Clock load and energy"
    for corner in ("tt", "ss"):
        for column in (corner, f"two dfrtp_1 {corner}"):
            for run in ("idle", "toggling"):
                own = float(table[heading, f"energy per cycle, D {run} (fJ)", column])
                share = float(table[heading, f"drivers' share, D {run} (fJ)", column])
                total = float(table[heading, f"energy per cycle with the drivers, D {run} (fJ)", column])
                assert total == pytest.approx(own + share, abs=0.011)
        ratio = float(table[heading, "energy per cycle with the drivers, D toggling against the kit pair (%)", corner])
        assert ratio == pytest.approx(100 * float(table[heading, "energy per cycle with the drivers, D toggling (fJ)", corner])
                                      / float(table[heading, "energy per cycle with the drivers, D toggling (fJ)", f"two dfrtp_1 {corner}"]), abs=0.06)


def test_the_synchroniser_page_adds_the_drivers_share(tmp_path):
    assert write_from(FIGURES, tmp_path / "built") == 0
    table, _ = datasheet.parse_page((tmp_path / "built" / "whs_sync2_1.md").read_text(), "page")
    record = json.loads((FIGURES / "signoff" / "spec" / "clock_sync2_1" / "ss" / "record.json").read_text())["figures"]
    heading = "Clock load and energy"
    assert float(table[heading, "drivers' share, D toggling (fJ)", "ss"]) == pytest.approx(record["drivers_toggle_fj"], abs=0.005)
    assert float(table[heading, "energy per cycle with the drivers, D idle (fJ)", "two dfxtp_1 ss"]) == pytest.approx(
        record["ref_energy_idle_fj"] + record["ref_drivers_idle_fj"], abs=0.01)


@pytest.mark.parametrize("key", ["drivers_idle_fj", "ref_drivers_toggle_fj", "energy_toggle_with_drivers_vs_ref_pct"])
def test_a_clock_record_without_the_drivers_share_fails(tmp_path, capsys, key):
    figures = figure_set(tmp_path)
    path = figures / "signoff" / "spec" / "clock_sync2_1" / "ss" / "record.json"
    record = json.loads(path.read_text())
    del record["figures"][key]
    path.write_text(json.dumps(record))
    assert write_from(figures, tmp_path / "built") == 1
    assert f"no figure {key}" in capsys.readouterr().err


CLEAR_GROUPS = {
    "recovery": ('timing_type : "recovery_rising";', 'timing_type : "nochange_rising";', "0 recovery_rising groups against CLK"),
    "removal": ('timing_type : "removal_rising";', 'timing_type : "nochange_falling";', "0 removal_rising groups against CLK"),
    "pulse width": ("min_pulse_width_low :", "min_period :", "least low pulse width 0 times (none)"),
    "clear arc": ('timing_type : "clear";', 'timing_type : "preset";', "0 clear arcs from RESET_B"),
    "related pin": ('related_pin : "RESET_B";', 'related_pin : "D";', "0 clear arcs from RESET_B"),
}


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("group", list(CLEAR_GROUPS))
def test_a_missing_clear_group_fails_with_its_name(tmp_path, capsys, corner, group):
    figures = reset_set(tmp_path)
    old, new, message = CLEAR_GROUPS[group]
    edit_liberty(figures, corner, old, new)
    assert write_reset_page(figures, tmp_path / "built") == 1
    error = capsys.readouterr().err
    assert message in error and f"whetsync__{corner}_" in error
    assert not (tmp_path / "built" / "whs_sync2r_1.md").exists()


def test_a_clear_arc_of_the_wrong_sense_fails(tmp_path, capsys):
    figures = reset_set(tmp_path)
    edit_liberty(figures, "ss", 'timing_sense : "positive_unate";', 'timing_sense : "negative_unate";')
    assert write_reset_page(figures, tmp_path / "built") == 1
    assert "is negative_unate, not positive_unate" in capsys.readouterr().err


def test_a_garbled_recovery_fails(tmp_path, capsys):
    figures = reset_set(tmp_path)
    edit_liberty(figures, "tt", 'values ("0.08300000");', 'values ("0.083x");')
    assert write_reset_page(figures, tmp_path / "built") == 1
    assert "rise_constraint of the recovery_rising of RESET_B is not one number" in capsys.readouterr().err


@pytest.mark.parametrize("form", ["group", "timing"])
def test_the_pulse_width_is_read_in_each_form_and_once(tmp_path, capsys, form):
    figures = reset_set(tmp_path)
    stated = ("min_pulse_width () {\n                constraint_low : 0.29000000;\n            }" if form == "group" else
              'timing () {\n                related_pin : "RESET_B";\n                timing_type : "min_pulse_width";\n'
              '                fall_constraint ("scalar") {\n                    values ("0.29000000");\n                }\n            }')
    edit_liberty(figures, "tt", "min_pulse_width_low : 0.31000000;", stated)
    assert write_reset_page(figures, tmp_path / "built") == 0
    table, _ = datasheet.parse_page((tmp_path / "built" / "whs_sync2r_1.md").read_text(), "page")
    assert float(table["Timing", "least RESET_B pulse width, low (ps)", "tt"]) == pytest.approx(290.0, abs=0.005)

    # stated a second way as well, it is refused whichever value is larger
    for extra in ("0.28000000", "0.30000000"):
        twice = reset_set(tmp_path / extra)
        edit_liberty(twice, "tt", "min_pulse_width_low : 0.31000000;", f"min_pulse_width_low : {extra};\n            {stated}")
        assert write_reset_page(twice, tmp_path / "twice") == 1
        assert "least low pulse width 2 times" in capsys.readouterr().err


def test_a_garbled_pulse_width_fails(tmp_path, capsys):
    figures = reset_set(tmp_path)
    edit_liberty(figures, "ss", "min_pulse_width_low : 0.52700000;", 'min_pulse_width_low : "short";')
    assert write_reset_page(figures, tmp_path / "built") == 1
    error = capsys.readouterr().err
    assert "min_pulse_width_low of RESET_B is" in error and "short" in error and "not a number" in error


def test_taking_a_figure_set_keeps_a_case_beside_it(tmp_path):
    out = tmp_path / "cases"
    shutil.copytree(RESET_FIGURES, out / "sync2r_1")
    (out / "pages").mkdir()
    (out / "pages" / "stale.md").write_text("stale\n")
    inputs = datasheet.Inputs(FIGURES / "signoff", FIGURES / "lib", FIGURES / "lef", datasheet.spice.corners())
    datasheet.take_figures(["whs_sync2_1"], inputs, out)
    assert (out / "sync2r_1" / "NOTE.md").is_file() and not (out / "pages" / "stale.md").exists()
    assert (out / "pages" / "whs_sync2_1.md").is_file()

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

from whetsync.char import __main__ as runner


def test_unknown_cell_or_corner_stops_before_any_run(tmp_path, capsys):
    assert runner.main(["nokit_buf", "--out", str(tmp_path)]) == 2
    assert "no characterisation is defined" in capsys.readouterr().err
    assert runner.main(["whs_schmittbuf_1", "--corners", "nokit", "--out", str(tmp_path)]) == 2
    assert "no corner nokit" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_missing_lef_stops_before_any_run(tmp_path, capsys):
    assert runner.main(["whs_schmittbuf_1", "--lef", str(tmp_path / "none"), "--out", str(tmp_path / "char")]) == 2
    assert "no LEF" in capsys.readouterr().err
    assert not (tmp_path / "char").exists()


def test_missing_netlist_fails_the_run(tmp_path, capsys):
    status = runner.main(["whs_schmittbuf_1", "--lef", "lef", "--extracted", str(tmp_path / "none"),
                          "--out", str(tmp_path / "char"), "--workers", "1"])
    assert status == 1
    assert "no extracted netlist" in capsys.readouterr().err
    assert not list((tmp_path / "char").glob("*/*.json"))


def test_pins_and_arcs_of_several_jobs_are_merged():
    record = {"cell": "case_sync"}
    runner.merge(record, {"runs": 25, "seconds": 1.0, "pins": {"CLK": {}, "Q": {}}, "arcs": [{"related_pin": "CLK"}]})
    runner.merge(record, {"runs": 25, "pins": {"RESET_B": {"rise_capacitance_pf": 0.0011}}, "arcs": [{"related_pin": "RESET_B"}]})
    runner.merge(record, {"runs": 20, "pins": {"RESET_B": {"min_pulse_width_low_ns": 0.27}}})
    runner.merge(record, {"runs": 14, "removal": {"peak_limit": 0.1}})
    assert list(record["pins"]) == ["CLK", "Q", "RESET_B"]
    assert record["pins"]["RESET_B"] == {"rise_capacitance_pf": 0.0011, "min_pulse_width_low_ns": 0.27}
    assert [arc["related_pin"] for arc in record["arcs"]] == ["CLK", "RESET_B"]
    assert record["removal"] == {"peak_limit": 0.1} and "runs" not in record and "seconds" not in record


def test_a_cell_with_a_clear_has_its_release_and_clear_jobs():
    kinds = runner.kinds("whs_sync2r_1")
    assert set(runner.SEARCHES) <= set(kinds) and {"delay", "pin"} <= set(kinds)

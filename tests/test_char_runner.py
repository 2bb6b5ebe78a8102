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

import shutil
from pathlib import Path

import numpy as np
import pytest

from whetsync.char import spice

RC_DECK = """* rc step
v1 in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1p
.control
tran 10p 5n
write rc.raw v(in) v(out) i(v1)
.endc
.end
"""



@pytest.fixture
def ngspice():
    """A test that runs ngspice fails where there is none, never skips."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("rc")
    waves = spice.run(RC_DECK, folder, ["rc.raw"])
    return folder / "rc.raw", waves["rc.raw"]


def test_raw_file_of_a_real_run(rc_raw):
    _, wave = rc_raw
    assert set(wave) == {"time", "v(in)", "v(out)", "i(v1)"}
    assert wave["time"][-1] == pytest.approx(5e-9, rel=1e-6, abs=0)
    assert wave["v(out)"][-1] == pytest.approx(1 - np.exp(-4), abs=0.02)


def test_truncated_raw_file_fails(rc_raw, tmp_path):
    path, _ = rc_raw
    cut = tmp_path / "cut.raw"
    cut.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(spice.SpiceError, match="bytes of data"):
        spice.read_raw(cut)


@pytest.mark.parametrize("old, new, message", [
    (b"No. Points:", b"No. Pints:", "no variable or point count"),
    (b"Flags: real", b"Flags: complex", "only real data"),
    (b"Binary:", b"Values:", "no binary section"),
    (b"\t1\tv(in)", b"\t7\tv(in)", "garbled variable line"),
])
def test_garbled_raw_header_fails(rc_raw, tmp_path, old, new, message):
    path, _ = rc_raw
    garbled = tmp_path / "garbled.raw"
    blob = path.read_bytes()
    assert old in blob
    garbled.write_bytes(blob.replace(old, new, 1))
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_raw(garbled)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no raw file"):
        spice.read_raw(tmp_path / "none.raw")


def test_run_fails_when_a_vector_is_missing(ngspice, tmp_path):
    deck = RC_DECK.replace("i(v1)", "v(nowhere)")
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path, ["rc.raw"])


def test_run_fails_when_the_raw_file_is_not_written(ngspice, tmp_path):
    with pytest.raises(spice.SpiceError, match="no raw file"):
        spice.run(RC_DECK, tmp_path, ["rc.raw", "other.raw"])


def test_run_fails_on_a_failed_analysis(ngspice, tmp_path):
    deck = RC_DECK.replace("r1 in out 1k", "r1 in out 1k\nv2 in 0 2")
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path, ["rc.raw"])


LOG = """Reference value :  0.00000e+00doAnalyses: TRAN:  Timestep too small; time = {time}, timestep = 2.5e-24: trouble with node "vin#branch"

tran simulation(s) aborted
binary raw file "a.raw"
"""


def test_late_stop_at_the_end_is_let_through():
    assert spice.check_log(LOG.format(time="6.921e-09"), [6.921e-9], "run") == [6.921e-9]


def test_stop_short_of_the_end_fails():
    with pytest.raises(spice.SpiceError, match="too small"):
        spice.check_log(LOG.format(time="6.1e-09"), [6.921e-9], "run")
    with pytest.raises(spice.SpiceError, match="aborted"):
        spice.check_log("tran simulation(s) aborted\n", [6.921e-9], "run")


def test_late_stop_needs_a_raw_file_that_reaches_the_end():
    end = 6.921e-9
    waves = {"a.raw": {"time": np.array([0.0, end - 3.4e-22])}}
    spice.check_late_stops([6.921e-9], {"a.raw": end}, waves, "run")
    waves = {"a.raw": {"time": np.array([0.0, end - 2e-12])}}
    with pytest.raises(spice.SpiceError, match="short of its end"):
        spice.check_late_stops([6.921e-9], {"a.raw": end}, waves, "run")


def test_error_line_fails():
    with pytest.raises(spice.SpiceError):
        spice.check_log("Error: no such vector v(x)\n", [], "run")


def test_an_operating_point_that_does_not_converge_fails():
    with pytest.raises(spice.SpiceError, match="without convergence"):
        spice.check_log("doAnalyses: Too many iterations without convergence\n", [], "run")


# SESSIONS
SESSION_DECK = """* session rc
.param x=0.5
v1 in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1p
.ic v(out)={x}
.end
"""


def test_a_session_runs_many_analyses_in_one_process(ngspice, tmp_path):
    with spice.Session(SESSION_DECK, tmp_path) as session:
        starts = []
        for value in (0.25, 0.75):
            session.batch(f"alterparam x={value}\nreset\ntran 10p 2n\nwrite rc.raw v(out)\ndestroy all")
            starts.append(spice.read_raw(tmp_path / "rc.raw")["v(out)"][0])
        pid = session.process.pid
    assert starts == pytest.approx([0.25, 0.75], rel=1e-6, abs=0)
    assert (tmp_path / ".spiceinit").read_text().startswith("set num_threads=1\n")
    assert "tran 10p 2n" in (tmp_path / "ngspice.out").read_text()
    assert pid > 0


def test_a_failed_command_in_a_session_fails(ngspice, tmp_path):
    with spice.Session(SESSION_DECK, tmp_path) as session:
        with pytest.raises(spice.SpiceError):
            session.batch("tran 10p 2n\nprint v(nowhere)")


def test_a_session_whose_ngspice_exits_fails(ngspice, tmp_path):
    session = spice.Session(SESSION_DECK, tmp_path)
    session.process.kill()
    session.process.wait()
    with pytest.raises(spice.SpiceError, match="exited"):
        session.batch("tran 10p 2n")
    session.close()


def test_a_session_without_ngspice_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="does not start"):
        spice.Session(SESSION_DECK, tmp_path, program=str(tmp_path / "no-ngspice"))


def test_a_deck_that_ngspice_cannot_read_fails_the_session(ngspice, tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.Session(SESSION_DECK.replace("r1 in out 1k", "r1 in out"), tmp_path)


def test_corners_of_the_specification():
    corners = spice.corners()
    assert corners["tt"] == spice.Corner("tt", "tt", 1.8, 25.0)
    assert corners["ss"] == spice.Corner("ss", "ss", 1.6, 100.0)


def test_missing_model_library_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="no model library"):
        spice.header(spice.Corner("tt", "tt", 1.8, 25.0))


def test_header_gives_the_corners_section_directly():
    text = spice.header(spice.Corner("ss", "ss", 1.6, 100.0))
    assert "parameters_fet_ss.spice" in text and "parameters_fet_tt.spice" not in text
    assert ".lib" not in text
    assert text.endswith(".temp 100\n.param vdd=1.6\n")
    for line in text.splitlines():
        if line.startswith(".include"):
            assert Path(line.split()[1]).is_file(), line


def test_missing_section_fails(tmp_path):
    library = tmp_path / "models.lib.spice"
    library.write_text(".lib tt\n.include a.spice\n.endl tt\n")
    assert spice.library_section(library, "tt") == f".include {tmp_path / 'a.spice'}\n"
    with pytest.raises(spice.SpiceError, match="no section nokit"):
        spice.library_section(library, "nokit")

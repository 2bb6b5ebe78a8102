import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def path_without(*tools):
    """PATH with every folder that holds one of the tools left out."""
    folders = os.environ["PATH"].split(os.pathsep)
    return os.pathsep.join(f for f in folders if not any((Path(f) / tool).exists() for tool in tools))


def make(*targets, path):
    make_program = shutil.which("make")
    env = dict(os.environ, PATH=os.pathsep.join([path, str(Path(make_program).parent)]))
    return subprocess.run([make_program, "-C", str(ROOT), *targets], env=env, capture_output=True, text=True)


def test_missing_signoff_is_named():
    result = make("signoff", path=path_without("signoff"))
    assert result.returncode != 0
    assert "signoff is not on PATH" in result.stdout + result.stderr


def test_missing_magic_is_named():
    result = make("tools", path=path_without("magic"))
    assert result.returncode != 0
    assert "magic is not on PATH" in result.stdout + result.stderr


def test_missing_lclayout_is_named(tmp_path):
    code = (
        "import sys; sys.modules['lclayout'] = None\n"
        "from whetsync.layout import generate\n"
        f"generate.main(['case_inv', '--cdl', 'tests/cases/cdl/good.cdl', '--placement', "
        f"'{tmp_path}/p.json', '--new-placement', '--out', '{tmp_path}/case_inv.gds'])\n"
    )
    env = dict(os.environ, PYTHONHASHSEED="0", PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-c", code], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "lclayout is not installed" in result.stderr
    assert not (tmp_path / "case_inv.gds").exists()


def test_gds_target_pulls_in_no_extraction():
    make_program = shutil.which("make")
    result = subprocess.run([make_program, "-C", str(ROOT), "-n", "-B", "build/gds/whs_sync2_1.gds"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "whetsync.layout.stitch whs_sync2_1" in result.stdout
    assert "draw_lower.py" in result.stdout and "draw_upper.py" in result.stdout
    for later in ("signoff", "extract", "whetsync.layout.lef", "report"):
        assert later not in result.stdout, later


def dry_run(target):
    make_program = shutil.which("make")
    result = subprocess.run([make_program, "-C", str(ROOT), "-n", "-B", target], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_liberty_target_pulls_in_no_block():
    commands = dry_run("build/lib/whetsync__tt_025C_1v80.lib")
    assert "whetsync.views.liberty" in commands
    assert "block/flow.sh" not in commands


def test_block_target_pulls_in_no_characterisation():
    commands = dry_run("build/block/6_final.odb")
    assert "block/flow.sh build/block" in commands
    for later in ("whetsync.char", "whetsync.study", "signoff run"):
        assert later not in commands, later

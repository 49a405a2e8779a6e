# ==============================================================================
# test_layout_render.py  layout picture script, bad input
# ==============================================================================
import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "render.py"


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def test_missing_arguments_fail():
    assert run("ring.gds").returncode == 2


def test_size_must_be_whole_pixels(tmp_path):
    done = run(tmp_path / "ring.gds", tmp_path / "ring.png", "14.5", "120")
    assert done.returncode == 2
    assert "whole pixels" in done.stderr


def test_missing_layout_fails(tmp_path):
    done = run(tmp_path / "none.gds", tmp_path / "ring.png", 1400, 120)
    assert done.returncode == 1
    assert not (tmp_path / "ring.png").exists()

import os
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "ci_times.py"


def write(path, seconds):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x\n")
    os.utime(path, (seconds, seconds))


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


# a deck run and a command bench with two ngspice runs inside
def test_deck_and_command_times(tmp_path):
    spec = tmp_path / "spec"
    write(spec / "power/tt/run.log.cmd", 1000)
    write(spec / "power/tt/run.log", 1400)
    write(spec / "model/tt/command.log.cmd", 1000)
    write(spec / "model/tt/offset.sp", 1001)
    write(spec / "model/tt/offset.log", 1011)
    write(spec / "model/tt/noise.sp", 1001)
    write(spec / "model/tt/noise.log", 1021)
    write(spec / "model/tt/command.log", 1030)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "| power | 1 | 400 | 400 |" in lines
    assert "| model | 1 | 30 | 30 |" in lines
    assert lines[-1] == "| all | 2 | 430 | 430 |"


# a run folder with no log fails rather than counting zero
@pytest.mark.parametrize("layout", ["empty_run", "no_spec"])
def test_incomplete_folder_fails(tmp_path, layout):
    if layout == "empty_run":
        (tmp_path / "spec/power/tt").mkdir(parents=True)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "error:" in result.stderr

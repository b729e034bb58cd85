import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def copy(tmp_path):
    for folder in ("tb", "model", "rtl"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("*.py", "params"))
    return tmp_path


def logic(folder, *arguments):
    return subprocess.run(["sh", "tb/logic.sh", *arguments], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder / "out")))


def figure(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    assert len(found) == 1, text[-2000:]
    return int(found[0])


def test_clean_bench_exits_zero(tmp_path):
    result = logic(copy(tmp_path))
    assert result.returncode == 0, result.stdout[-2000:]
    assert figure(result.stdout, "failures") == 0
    assert figure(result.stdout, "unknown_outputs") == 0


def test_majority_fault_fails_the_command(tmp_path):
    folder = copy(tmp_path)
    patch = (ROOT / "tests" / "faults" / "majority_off_by_one.patch").read_text()
    subprocess.run(["patch", "-p1", "-s"], cwd=folder, input=patch, text=True, check=True)
    result = logic(folder)
    assert result.returncode != 0
    assert figure(result.stdout, "failures") > 0


def test_unknown_option_is_refused(tmp_path):
    assert logic(tmp_path, "--figure").returncode != 0


@pytest.mark.parametrize("missing", ["tb/logic_unit.sv", "rtl/trim_ctrl.sv"])
def test_missing_source_fails_in_either_mode(tmp_path, missing):
    folder = copy(tmp_path)
    (folder / missing).unlink()
    assert logic(folder).returncode != 0
    assert logic(folder, "--figures").returncode != 0

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import cpu_report  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_sums_every_run_of_a_bench():
    benches = cpu_report.bench_times(CASES / "cpu_run")
    assert benches["cpu_run trim"] == (120.0, 2, 0)
    assert benches["cpu_run model"] == (120.5, 1, 0)


def test_run_without_a_cpu_line_is_not_read():
    benches = cpu_report.bench_times(CASES / "cpu_run")
    assert benches["cpu_run lin"] == (0.0, 1, 1)
    text = cpu_report.report([CASES / "cpu_run"])
    assert "cpu: cpu_run lin: not read (1 runs print no CPU time)" in text
    assert "lin: 0.0" not in text


def test_report_in_minutes():
    text = cpu_report.report([CASES / "cpu_run"], (CASES / "cpu_times.txt").read_text())
    assert "cpu: cpu_run trim: 2.0 min over 2 runs" in text
    assert "cpu: benches together: 4.0 min, 1 benches not fully read" in text
    assert text.endswith("cpu: whole run: 64.0 min")


def test_children_line_of_times():
    assert cpu_report.shell_seconds("0m0.010s 0m0.004s\n1m2.500s 0m0.500s\n") == pytest.approx(63.0)
    assert cpu_report.shell_seconds("0m9.000s 0m0.000s\n0m1.000s 0m0.000s\n") == pytest.approx(1.0)
    assert cpu_report.shell_seconds("0m9.000s 0m0.000s\n0m1.000s 0m0.000s\n", own=True) == pytest.approx(10.0)


def test_command_line_of_a_command_bench(capsys):
    sys.argv = ["cpu_report.py", "--command", str(CASES / "cpu_times.txt")]
    assert cpu_report.main() == 0
    assert capsys.readouterr().out == "command cpu: 3840.01 s\n"


@pytest.mark.parametrize("case", ["cpu_garbled", "cpu_twice", "no_such_folder"])
def test_bad_runs_fail(case):
    with pytest.raises(ValueError):
        cpu_report.bench_times(CASES / case)


def test_garbled_times_fail():
    with pytest.raises(ValueError):
        cpu_report.shell_seconds((CASES / "cpu_times_garbled.txt").read_text())
    with pytest.raises(ValueError):
        cpu_report.shell_seconds("")


def test_command_exits_non_zero_on_a_bad_folder(capsys):
    sys.argv = ["cpu_report.py", str(CASES / "cpu_garbled")]
    assert cpu_report.main() == 1
    assert "not understood" in capsys.readouterr().err

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_trim_ctrl_bench_in_icarus(tmp_path):
    image = tmp_path / "trim_ctrl_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "trim_ctrl_tb",
                    str(ROOT / "tb" / "trim_ctrl_tb.sv"), str(ROOT / "rtl" / "trim_ctrl.sv")],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    summary = [line for line in result.stdout.splitlines() if re.fullmatch(r"\d+ passed, \d+ failed", line)]
    assert summary, result.stdout
    passed, failed = (int(number) for number in re.findall(r"\d+", summary[-1]))
    assert failed == 0, result.stdout
    assert passed > 0

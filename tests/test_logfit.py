import math
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import logfit  # noqa: E402


def sweep(slope_v_dec, offset_v=0.5, bend=None, points_per_decade=5):
    rows = []
    for step in range(4 * points_per_decade + 1):
        decade = step / points_per_decade
        current = 10e-12 * 10 ** decade
        voltage = offset_v + slope_v_dec * decade
        if bend is not None:
            voltage += bend(decade)
        rows.append((current, voltage))
    return rows


def write(path, rows):
    path.write_text("".join(f" {current:.6e}  {voltage:.9e}\n" for current, voltage in rows))
    return path


def run(path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logfit.py"), str(path)],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def test_straight_line_has_no_deviation(tmp_path):
    code, figures = run(write(tmp_path / "lin.txt", sweep(0.066)))
    assert code == 0
    assert figures["dev_dec"] < 1e-6
    assert figures["col_slope_mv_dec"] == pytest.approx(66.0, rel=1e-6)
    assert figures["col_low_v"] == pytest.approx(0.5)
    assert figures["col_high_v"] == pytest.approx(0.5 + 4 * 0.066)


def test_falling_column_gives_the_same_slope_and_levels(tmp_path):
    code, figures = run(write(tmp_path / "lin.txt", sweep(-0.066, offset_v=1.2)))
    assert code == 0
    assert figures["col_slope_mv_dec"] == pytest.approx(66.0, rel=1e-6)
    assert figures["col_low_v"] == pytest.approx(1.2 - 4 * 0.066)
    assert figures["col_high_v"] == pytest.approx(1.2)


def test_known_bend_in_decades():
    # a 20 mV kink at the top point of a 50 mV/dec line: the fitted slope is
    # 54 mV/dec and the largest residual 8 mV, so 0.008/0.054 decade
    rows = sweep(0.050, bend=lambda decade: 0.020 if decade == 4 else 0.0, points_per_decade=1)
    assert logfit.fit(rows)["dev_dec"] == pytest.approx(0.008 / 0.054, rel=1e-9)
    assert logfit.fit(rows)["col_slope_mv_dec"] == pytest.approx(54.0, rel=1e-9)


def test_deviation_scales_with_the_slope_not_twice():
    bend = lambda decade: 0.004 * (decade - 2) ** 2
    narrow = logfit.fit(sweep(0.040, bend=bend))["dev_dec"]
    wide = logfit.fit(sweep(0.080, bend=bend))["dev_dec"]
    assert narrow == pytest.approx(2 * wide, rel=0.05)
    assert narrow > 0.05


@pytest.mark.parametrize("low, high", [(0.010, 0.025), (0.025, 0.010)])
def test_worst_point_is_found_in_either_order(low, high):
    def bend(decade):
        return -low * max(0.0, 1 - decade) - high * max(0.0, decade - 3)

    rows = sweep(0.066, bend=bend)
    xs = numpy.log10([current for current, _ in rows])
    ys = numpy.array([voltage for _, voltage in rows])
    slope, offset = numpy.polyfit(xs, ys, 1)
    expected = numpy.max(numpy.abs(ys - (offset + slope * xs))) / slope
    assert logfit.fit(rows)["dev_dec"] == pytest.approx(expected, rel=1e-9)
    assert expected > 0.1


def test_missing_file_fails(tmp_path):
    code, figures = run(tmp_path / "absent.txt")
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("text", [
    "",
    "1e-11 0.5\n1e-10 0.56\n",
    "1e-11 0.5\n1e-10 zero\n1e-7 0.8\n",
    "1e-11 0.5 0.1\n1e-10 0.56 0.1\n1e-7 0.8 0.1\n",
    "-1e-11 0.5\n1e-10 0.56\n1e-7 0.8\n",
    "1e-11 nan\n1e-10 0.56\n1e-7 0.8\n",
])
def test_garbled_input_fails(tmp_path, text):
    path = tmp_path / "lin.txt"
    path.write_text(text)
    code, figures = run(path)
    assert code != 0
    assert figures == {}


def test_sweep_short_of_four_decades_fails(tmp_path):
    rows = [row for row in sweep(0.066) if row[0] < 20e-9]
    code, figures = run(write(tmp_path / "lin.txt", rows))
    assert code != 0
    assert figures == {}


def test_flat_column_fails(tmp_path):
    code, _ = run(write(tmp_path / "lin.txt", sweep(0.0)))
    assert code != 0

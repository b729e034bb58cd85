import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import check  # noqa: E402
import fit  # noqa: E402
import params  # noqa: E402


def source_points(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    words = re.search(r"pwl\((.*)\)", line).group(1).split()
    return [(float(time[:-1]) * 1e-6, value) for time, value in zip(words[::2], words[1::2])]


def value_at(points, time):
    value = points[0][1]
    for point, level in points:
        if point <= time:
            value = level
    return value


def test_stimulus_sets_each_word_and_step_in_its_own_acquisition():
    words = [3, 6, 16, 1]
    steps = [0.05, 0.05, 0.0657, 0.0661]
    text = check.stimulus(words, 0.52, steps)
    for slot, word in enumerate(words):
        middle = slot * check.SLOT + 4e-6
        for bit in range(5):
            expected = "{vdd}" if (word >> bit) & 1 else "0"
            assert value_at(source_points(text, f"vg{bit}"), middle) == expected, (slot, bit)
    force = [(time, float(value)) for time, value in source_points(text, "vforce")]
    for slot, step in enumerate(steps):
        start = slot * check.SLOT
        assert value_at(force, start + 4.4e-6) == pytest.approx(0.52)
        assert value_at(force, start + 6.9e-6) == pytest.approx(0.52 + step)
        assert value_at(force, start + 7.95e-6) == pytest.approx(0.52)
    with pytest.raises(ValueError):
        check.stimulus(words, 0.52, steps[:3])


def test_decision_steps_straddle_the_flip_point():
    parameters = {"GAIN_ZERO": 1.2, "GAIN_BIT0": 0.02, "GAIN_BIT1": 0.04, "GAIN_BIT2": 0.08, "GAIN_BIT3": 0.16,
                  "GAIN_BIT4": 0.3, "FLIP_PCT": 0.8}
    low, high = check.decision_steps(parameters)
    assert low == pytest.approx(0.1 * 1.0055 / 1.5)
    assert high == pytest.approx(0.1 * 1.0105 / 1.5)
    assert check.decision_steps(parameters, word=0)[0] == pytest.approx(0.1 * 1.0055 / 1.2)


def printout(slope=0.069, gain=1.5, decisions=(1, 0), shift=0.0):
    values = {}
    for pa in check.SLOPE_PICOAMPS + check.LEVEL_PICOAMPS:
        values[f"col_pa_{pa}"] = 1.1 + slope * math.log10(pa * 1e-12) + shift
    for slot in range(len(check.WORDS)):
        values[f"col_step_{slot}"] = 0.05
        values[f"gain_{slot}"] = gain
        values[f"decision_{slot}"] = 1
    for slot, decision in zip(check.DECIDE_SLOTS, decisions):
        values[f"decision_{slot}"] = decision
    return values


def test_compare_reads_levels_in_decades_of_the_transistors_slope():
    transistors = printout()
    model = printout(shift=0.00069)
    figures = check.compare(transistors, model)
    assert figures["slope_mv_dec"] == pytest.approx(69.0)
    assert figures["level_err_dec"] == pytest.approx(0.01)
    model["col_pa_300000"] += 0.00138
    assert check.compare(transistors, model)["level_err_dec"] == pytest.approx(0.03)
    assert check.compare(model, transistors)["level_err_dec"] == pytest.approx(0.03, rel=1e-3)
    with pytest.raises(ValueError):
        check.compare(printout(slope=-0.069), model)


def test_compare_takes_the_worst_gain_either_way():
    transistors = printout()
    model = printout()
    model["gain_7"] = 1.5 * 1.003
    model["gain_2"] = 1.5 * 0.999
    figures = check.compare(transistors, model)
    assert figures["gain_err_pct"] == pytest.approx(0.3)
    assert figures["gain_word_2_err_pct"] == pytest.approx(0.3)
    assert figures["gain_word_15_err_pct"] == pytest.approx(0.1)
    assert check.compare(model, transistors)["gain_err_pct"] == pytest.approx(0.3 / 1.003)


def test_compare_counts_disagreeing_decisions():
    assert check.compare(printout(), printout())["decision_disagreements"] == 0
    assert check.compare(printout(decisions=(1, 1)), printout())["decision_disagreements"] == 1
    assert check.compare(printout(decisions=(0, 1)), printout())["decision_disagreements"] == 2
    with pytest.raises(ValueError):
        check.compare(printout(decisions=(0.5, 0)), printout())


def test_names_fail_on_a_missing_figure():
    names = check.names(range(len(check.WORDS)), check.SLOPE_PICOAMPS + check.LEVEL_PICOAMPS)
    text = "\n".join(f"{name} = 1" for name in names if name != "gain_4")
    with pytest.raises(ValueError):
        fit.read_figures(text, names)


def test_model_bench_gives_the_file_gains(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    typical = params.read(params.COMMITTED / params.file_name("tt"))
    names = check.names(range(len(check.WORDS)), check.SLOPE_PICOAMPS + check.LEVEL_PICOAMPS)
    model = fit.read_figures(check.model_run("tt", (0.06, 0.07), tmp_path), names)
    weights = [typical[f"GAIN_BIT{bit}"] for bit in range(5)]
    for slot, word in enumerate(check.WORDS):
        assert model[f"gain_{slot}"] == pytest.approx(fit.gain(typical["GAIN_ZERO"], weights, word), rel=1e-6)
    assert model["col_step_11"] == pytest.approx(0.06, abs=1e-7)
    assert model[f"col_pa_{check.LEVEL_PICOAMPS[0]}"] == pytest.approx(
        fit.level(tuple(typical[key] for key in "ABCD"), check.LEVEL_PICOAMPS[0] * 1e-12), abs=1e-7)
    assert (model["decision_11"], model["decision_12"]) == (1, 0)

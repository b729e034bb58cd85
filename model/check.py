#!/usr/bin/env python3
"""Compares the corner's committed model with the whole column's transistors where no fit looked."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402
import params  # noqa: E402
from simulate import DECKS, ROOT, run, spice, work_folder  # noqa: E402

# acquisitions: gains at words that no fit used and at every single-bit word, then
# two decisions at word 16 either side of the flip point
WORDS = [3, 6, 15, 19, 23, 31, 1, 2, 4, 8, 16, 16, 16]
GAIN_SLOTS = range(11)
DECIDE_SLOTS = (11, 12)
SLOT = 8e-6
COL_STEP = 0.05

# photocurrents in pA: 1 nA and 10 nA give the slope, the others lie between the
# fit's sweep points (every eighth of a decade from 10 pA) and half a decade beyond its ends
SLOPE_PICOAMPS = (1000, 10000)
LEVEL_PICOAMPS = (3, 5, 15, 40, 200, 700, 2500, 20000, 65000, 150000, 200000, 300000)

# vth - vtl of benches/column_env.inc, and the margin either side of the flip
# point, about twice the flip point's sigma under mismatch
REFERENCE = 0.1
MARGIN_PCT = 0.25


def pwl(points):
    return "pwl(" + " ".join(f"{time * 1e6:.4f}u {value:.9g}" for time, value in points) + ")"


def stimulus(words, base, steps):
    """Gain bit sources and the forced column, one acquisition of SLOT per word."""
    if len(words) != len(steps):
        raise ValueError("one column step is needed for each word")
    lines = []
    for bit in range(5):
        points = [(0.0, (words[0] >> bit) & 1)]
        for slot in range(1, len(words)):
            start = slot * SLOT + 0.1e-6
            points += [(start, (words[slot - 1] >> bit) & 1), (start + 1e-9, (words[slot] >> bit) & 1)]
        levels = " ".join(f"{time * 1e6:.4f}u {'{vdd}' if value else 0}" for time, value in points)
        lines.append(f"vg{bit} g{bit}_source 0 pwl({levels})")
    points = [(0.0, base)]
    for slot, step in enumerate(steps):
        start = slot * SLOT
        points += [(start + 4.5e-6, base), (start + 4.52e-6, base + step),
                   (start + 7.9e-6, base + step), (start + 7.92e-6, base)]
    lines.append(f"vforce force 0 {pwl(points)}")
    return "\n".join(lines) + "\n"


def decision_steps(parameters, word=16):
    """Column steps that bring the amplified step MARGIN_PCT below and above the model's flip point."""
    weights = [parameters[f"GAIN_BIT{bit}"] for bit in range(5)]
    gain = fit.gain(parameters["GAIN_ZERO"], weights, word)
    return tuple(REFERENCE * (1 + (parameters["FLIP_PCT"] + sign * MARGIN_PCT) / 100) / gain for sign in (-1, 1))


def names(slots, picoamps):
    return ([f"col_pa_{pa}" for pa in picoamps]
            + [f"{kind}_{slot}" for slot in slots for kind in ("col_step", "gain", "decision")])


def compare(transistors, model):
    """Figures of the comparison, from the printouts of both sides read as {name: value}."""
    slope = transistors[f"col_pa_{SLOPE_PICOAMPS[1]}"] - transistors[f"col_pa_{SLOPE_PICOAMPS[0]}"]
    if slope <= 0:
        raise ValueError("the transistors' column does not rise with light")
    figures = {"slope_mv_dec": slope * 1e3}
    for pa in LEVEL_PICOAMPS:
        figures[f"level_{pa}pa_err_dec"] = abs(model[f"col_pa_{pa}"] - transistors[f"col_pa_{pa}"]) / slope
    for slot in GAIN_SLOTS:
        figures[f"gain_word_{WORDS[slot]}_err_pct"] = fit.error_pct(model[f"gain_{slot}"], transistors[f"gain_{slot}"])
    for slot in DECIDE_SLOTS:
        for side, values in (("transistor", transistors), ("model", model)):
            if values[f"decision_{slot}"] not in (0, 1):
                raise ValueError(f"{side} decision {values[f'decision_{slot}']} in acquisition {slot}")
    figures["level_err_dec"] = max(figures[f"level_{pa}pa_err_dec"] for pa in LEVEL_PICOAMPS)
    figures["gain_err_pct"] = max(figures[f"gain_word_{WORDS[slot]}_err_pct"] for slot in GAIN_SLOTS)
    figures["decision_disagreements"] = sum(model[f"decision_{slot}"] != transistors[f"decision_{slot}"]
                                            for slot in DECIDE_SLOTS)
    return figures


def model_run(corner, steps, work):
    image = work / "check.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), "-s", "check", "-I", str(params.COMMITTED),
               f"-DLOGREAD_PARAMS=\"{params.file_name(corner)}\"", f"-Pcheck.COL_STEP={COL_STEP!r}",
               f"-Pcheck.DECIDE_LOW={steps[0]!r}", f"-Pcheck.DECIDE_HIGH={steps[1]!r}"]
    sources = [DECKS / "check.sv"] + [ROOT / "model" / f"logread_{name}.sv"
                                       for name in ("column", "pixel", "stage", "comparator")]
    run(command + [str(path) for path in sources], "check_compile.log", work)
    return run(["vvp", "-n", str(image)], "check_model.log", work)


def main():
    work = work_folder("build/model_check")
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    committed = params.COMMITTED / params.file_name(corner)
    parameters = params.read(committed)
    slots = range(len(WORDS))
    picoamps = SLOPE_PICOAMPS + LEVEL_PICOAMPS

    # transistors, the column forced from the model's level at 1 nA
    low, high = decision_steps(parameters)
    steps = [COL_STEP] * len(GAIN_SLOTS) + [low, high]
    (work / "check_stimulus.inc").write_text(stimulus(WORDS, fit.level(tuple(parameters[key] for key in "ABCD"), 1e-9),
                                                      steps))
    transistors = fit.read_figures(spice("check", work), names(slots, picoamps))

    # model, with the transistors' own column steps at the decisions
    applied = tuple(transistors[f"col_step_{slot}"] for slot in DECIDE_SLOTS)
    model = fit.read_figures(model_run(corner, applied, work), names(slots, picoamps))
    for slot, step in zip(DECIDE_SLOTS, applied):
        if abs(model[f"col_step_{slot}"] - step) > 1e-6:
            raise RuntimeError(f"the model's column step in acquisition {slot} is "
                               f"{model[f'col_step_{slot}']:.6f} V, not {step:.6f} V")

    figures = compare(transistors, model)
    weights = [parameters[f"GAIN_BIT{bit}"] for bit in range(5)]
    flip = REFERENCE * (1 + parameters["FLIP_PCT"] / 100) / fit.gain(parameters["GAIN_ZERO"], weights, 16)
    print(f"decide_low_pct = {(applied[0] / flip - 1) * 100:.4f}")
    print(f"decide_high_pct = {(applied[1] / flip - 1) * 100:.4f}")
    for slot in DECIDE_SLOTS:
        print(f"decision_{slot}_transistors = {int(transistors[f'decision_{slot}'])}")
        print(f"decision_{slot}_model = {int(model[f'decision_{slot}'])}")
    for name, value in figures.items():
        print(f"{name} = {value:.5f}" if isinstance(value, float) else f"{name} = {value}")

    # read back by scripts/cpu_report.py
    times = os.times()
    print(f"command cpu: {times.user + times.system + times.children_user + times.children_system:.2f} s")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"model_check: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Fits the model to block runs at one corner, trims it in Icarus, and reads the transistors at its word and their own."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402
import params  # noqa: E402
from simulate import icarus, spice, work_folder  # noqa: E402


def transistor_read(word, work):
    """Slope and decision of the whole column on the transistors at one word."""
    read = fit.read_figures(spice("read", work, word=word, tag=f"read_{word}"), ["read_slope_mv_dec", "read_decision"])
    if read["read_decision"] not in (0, 1):
        raise RuntimeError(f"decision at word {word} is {read['read_decision']}")
    return read["read_slope_mv_dec"], int(read["read_decision"])


def transistor_word(start, reads, work):
    """Word at which the transistors' binary search ends, walked from the model's word.

    The search keeps a bit while the step is below the reference (decision 1), so
    with decisions that fall once along the word it ends at the last word with
    decision 1, or at 0."""
    word = start
    if reads[word][1] == 1:
        while word < 31:
            reads[word + 1] = transistor_read(word + 1, work)
            if reads[word + 1][1] == 0:
                break
            word += 1
    else:
        while word > 0:
            word -= 1
            reads[word] = transistor_read(word, work)
            if reads[word][1] == 1:
                break
    return word


def fitted(work):
    """Model parameters from the column, stage and comparator runs, and the figures of the fit."""
    dark_residual = fit.read_figures(spice("column", work), ["dark_residual"])["dark_residual"]
    points = fit.read_sweep((work / "column_dc.txt").read_text(), base=10e-12)
    pixel = fit.fit_pixel(points)
    words = (0, 1, 2, 4, 8, 16, 31)
    stage = fit.read_figures(spice("stage", work), [f"gain_word_{word}" for word in words])
    gains = {word: stage[f"gain_word_{word}"] for word in words}
    gain_zero, weights = fit.bit_weights(gains)
    flip = fit.read_figures(spice("comparator", work), ["flip_pct"])["flip_pct"]

    parameters = dict(zip("ABCD", pixel))
    parameters.update({"TAU_1NA": fit.time_constant(dark_residual, 22e-6), "GAIN_ZERO": gain_zero, "FLIP_PCT": flip})
    parameters.update({f"GAIN_BIT{bit}": weight for bit, weight in enumerate(weights)})
    figures = {
        "fit_residual_dec": fit.residual_dec(pixel, points),
        "dark_residual_pct": dark_residual * 100,
        "gain_sum_err_pct": fit.error_pct(fit.gain(gain_zero, weights, 31), gains[31]),
        "sweep_step_v": fit.level_at(points, 10e-9) - fit.level_at(points, 1e-9),
    }
    return parameters, figures


def main():
    work = work_folder("build/model")
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    parameters, figures = fitted(work)

    # model trim
    trimmed = fit.read_figures(icarus("logread_trim", parameters, work, "model_trim"),
                               ["code", "slope_mv_dec", "range_error"])
    code = int(trimmed["code"])
    if code != trimmed["code"] or not 0 <= code <= 31:
        raise RuntimeError(f"model trim ended at word {trimmed['code']}")

    # transistors at the model's word, and where their own search would end
    reads = {code: transistor_read(code, work)}
    own = transistor_word(code, reads, work)
    same_word = fit.error_pct(trimmed["slope_mv_dec"], reads[code][0])
    trimmed_error = fit.error_pct(trimmed["slope_mv_dec"], reads[own][0])
    weights = [parameters[f"GAIN_BIT{bit}"] for bit in range(5)]
    settled = fit.gain(parameters["GAIN_ZERO"], weights, code) * figures["sweep_step_v"] * 1e3

    # the corner's parameter file, and the committed one it must match
    generated = work / params.file_name(corner)
    generated.write_text(params.text(corner, parameters))
    committed = params.COMMITTED / params.file_name(corner)

    print(f"col_a_v = {parameters['A']:.6f}")
    print(f"col_b_mv_dec = {parameters['B'] * 1e3:.4f}")
    print(f"col_c_pa = {parameters['C'] * 1e12:.6f}")
    print(f"col_d_mv = {parameters['D'] * 1e3:.4f}")
    print(f"fit_residual_dec = {figures['fit_residual_dec']:.5f}")
    print(f"dark_residual_pct = {figures['dark_residual_pct']:.4f}")
    print(f"tau_1na_us = {parameters['TAU_1NA'] * 1e6:.4f}")
    print(f"gain_zero = {parameters['GAIN_ZERO']:.6f}")
    for bit, weight in enumerate(weights):
        print(f"gain_bit{bit} = {weight:.6f}")
    print(f"gain_sum_err_pct = {figures['gain_sum_err_pct']:.4f}")
    print(f"flip_pct = {parameters['FLIP_PCT']:.4f}")
    print(f"code = {code}")
    print(f"range_error = {int(trimmed['range_error'])}")
    print(f"slope_mv_dec = {trimmed['slope_mv_dec']:.4f}")
    print(f"transistor_code = {own}")
    print(f"transistor_slope_mv_dec = {reads[own][0]:.4f}")
    print(f"same_word_slope_mv_dec = {reads[code][0]:.4f}")
    print(f"same_word_err_pct = {same_word:.4f}")
    print(f"trimmed_err_pct = {trimmed_error:.4f}")
    print(f"settling_pct = {(1 - reads[code][0] / settled) * 100:.4f}")
    print(f"slope_err_pct = {max(same_word, trimmed_error):.4f}")
    if not committed.exists():
        raise RuntimeError(f"no committed parameter file {committed.relative_to(params.ROOT)}: "
                           f"install {generated} with make params")
    print(f"params_diff_pct = {params.difference_pct(parameters, params.read(committed)):.5f}")

    # read back by scripts/cpu_report.py
    times = os.times()
    print(f"command cpu: {times.user + times.system + times.children_user + times.children_system:.2f} s")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

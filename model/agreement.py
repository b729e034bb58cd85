#!/usr/bin/env python3
"""Fits the model to block runs at one corner, trims it in Icarus, and reads the transistors at its word and their own."""
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
SOURCES = sorted((ROOT / "model").glob("*.sv")) + [ROOT / "rtl" / "trim_ctrl.sv"]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set")
    return value


def run(command, log, work):
    with open(work / log, "w") as handle:
        result = subprocess.run(command, cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        handle.write(result.stdout)
    if result.returncode != 0:
        raise RuntimeError(f"{' '.join(command)} failed, see {log}:\n{result.stdout[-2000:]}")
    return result.stdout


def spice(name, work, values=None, tag=None):
    """Runs benches/model/NAME.sp with the corner's models and cells, and returns its printout."""
    tag = tag or name
    title, body = (DECKS / f"{name}.sp").read_text().split("\n", 1)
    lines = [title, f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}"]
    if values:
        defaults = ".param b0=0 b1=0 b2=0 b3=0 b4=0\n"
        if defaults not in body:
            raise RuntimeError(f"{name}.sp holds no gain word to set")
        body = body.replace(defaults, "")
        lines += [f".param {key}={value}" for key, value in values.items()]
    deck = "\n".join(lines) + "\n" + body.replace("$ROOT", str(ROOT))
    (work / f"{tag}.sp").write_text(deck)
    return run(["ngspice", "-b", f"{tag}.sp"], f"{tag}.log", work)


def model_trim(parameters, work):
    image = work / "model_trim.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), "-s", "logread_trim"]
    command += [f"-Plogread_trim.{key}={value!r}" for key, value in parameters.items()]
    run(command + [str(path) for path in SOURCES], "model_compile.log", work)
    printout = run(["vvp", "-n", str(image)], "model_trim.log", work)
    return fit.read_figures(printout, ["code", "slope_mv_dec", "range_error"])


def transistor_read(word, work):
    """Slope and decision of the whole column on the transistors at one word."""
    bits = {f"b{bit}": (word >> bit) & 1 for bit in range(5)}
    read = fit.read_figures(spice("read", work, bits, f"read_{word}"), ["read_slope_mv_dec", "read_decision"])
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


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "build/model")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    # block runs
    residual = fit.read_figures(spice("column", work), ["dark_residual"])["dark_residual"]
    points = fit.read_sweep((work / "column_dc.txt").read_text(), base=10e-12)
    offset, slope, dark = fit.fit_log(points)
    step = fit.level_at(points, 10e-9) - fit.level_at(points, 1e-9)
    words = (0, 1, 2, 4, 8, 16, 31)
    stage = fit.read_figures(spice("stage", work), [f"gain_word_{word}" for word in words])
    gains = {word: stage[f"gain_word_{word}"] for word in words}
    gain_zero, weights = fit.bit_weights(gains)
    flip = fit.read_figures(spice("comparator", work), ["flip_pct"])["flip_pct"]
    tau = fit.time_constant(residual, 22e-6)

    # model trim
    parameters = {"A": offset, "B": slope, "C": dark, "TAU_1NA": tau, "GAIN_ZERO": gain_zero, "FLIP_PCT": flip}
    parameters.update({f"GAIN_BIT{bit}": weight for bit, weight in enumerate(weights)})
    trimmed = model_trim(parameters, work)
    code = int(trimmed["code"])
    if code != trimmed["code"] or not 0 <= code <= 31:
        raise RuntimeError(f"model trim ended at word {trimmed['code']}")

    # transistors at the model's word, and where their own search would end
    reads = {code: transistor_read(code, work)}
    own = transistor_word(code, reads, work)
    same_word = fit.error_pct(trimmed["slope_mv_dec"], reads[code][0])
    trimmed_error = fit.error_pct(trimmed["slope_mv_dec"], reads[own][0])
    settled = fit.gain(gain_zero, weights, code) * step * 1e3

    print(f"col_a_v = {offset:.6f}")
    print(f"col_b_mv_dec = {slope * 1e3:.4f}")
    print(f"col_c_pa = {dark * 1e12:.4f}")
    print(f"dark_residual_pct = {residual * 100:.4f}")
    print(f"tau_1na_us = {tau * 1e6:.4f}")
    print(f"gain_zero = {gain_zero:.6f}")
    for bit, weight in enumerate(weights):
        print(f"gain_bit{bit} = {weight:.6f}")
    print(f"gain_sum_err_pct = {fit.error_pct(fit.gain(gain_zero, weights, 31), gains[31]):.4f}")
    print(f"flip_pct = {flip:.4f}")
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

    # read back by scripts/cpu_report.py
    times = os.times()
    print(f"command cpu: {times.user + times.system + times.children_user + times.children_system:.2f} s")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

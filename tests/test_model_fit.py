import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import fit  # noqa: E402


def sweep(offset, slope, dark, bright=0.0, bend=0.0):
    lines = []
    for step in range(33):
        decades = step / 8
        current = 10e-12 * 10 ** decades
        level = fit.level((offset, slope, dark, bright), current) + bend * (decades - 2) ** 4
        lines.append(f"{decades:.6e} {level:.9e}")
    return "\n".join(lines) + "\n"


def test_pixel_fit_recovers_known_terms():
    offset, slope, dark, bright = fit.fit_pixel(fit.read_sweep(sweep(1.13, 0.0678, 1.0e-12, 0.0052), base=10e-12))
    assert offset == pytest.approx(1.13, abs=1e-5)
    assert slope == pytest.approx(0.0678, rel=1e-4)
    assert dark == pytest.approx(1.0e-12, rel=1e-2)
    assert bright == pytest.approx(0.0052, rel=1e-3)


def test_pixel_fit_tells_slopes_dark_terms_and_bends_apart():
    _, slope, dark, bright = fit.fit_pixel(fit.read_sweep(sweep(0.5, 0.136, 4.0e-12, -0.0023), base=10e-12))
    assert slope == pytest.approx(0.136, rel=1e-4)
    assert dark == pytest.approx(4.0e-12, rel=1e-2)
    assert bright == pytest.approx(-0.0023, rel=1e-3)


def test_pixel_fit_without_dark_current():
    parameters = fit.fit_pixel(fit.read_sweep(sweep(1.1, 0.06, 0.0, 0.002), base=10e-12))
    assert parameters[2] < 1e-15
    assert parameters[1] == pytest.approx(0.06, rel=1e-4)


def test_level_is_the_equation():
    assert fit.level((1.0, 0.07, 0.0, 0.0), 1e-9) == pytest.approx(1.0 - 9 * 0.07)
    assert fit.level((1.0, 0.07, 0.0, 0.004), 100e-9) == pytest.approx(1.0 - 7 * 0.07 + 0.004)
    assert fit.level((1.0, 0.07, 1e-9, 0.0), 1e-9) == pytest.approx(1.0 + 0.07 * math.log10(2e-9))


def test_residual_is_the_farthest_point_in_decades():
    points = fit.read_sweep(sweep(1.1, 0.069, 1.0e-12), base=10e-12)
    parameters = (1.1, 0.069, 1.0e-12, 0.0)
    assert fit.residual_dec(parameters, points) == pytest.approx(0.0, abs=1e-6)
    moved = points[:10] + [(points[10][0], points[10][1] + 0.00345)] + points[11:]
    assert fit.residual_dec(parameters, moved) == pytest.approx(0.05, rel=1e-3)
    assert fit.residual_dec((1.1, 0.138, 1.0e-12, 0.0), moved) > 0.1


def test_least_squares_spreads_a_bend_over_the_sweep():
    points = fit.read_sweep(sweep(1.1, 0.069, 1.0e-12, bend=0.0005), base=10e-12)
    parameters = fit.fit_pixel(points)
    residual = fit.residual_dec(parameters, points)
    assert 0 < residual < 0.5 * 0.0005 * 16 / 0.069


def test_solve_refuses_terms_it_cannot_separate():
    assert fit.solve([[1.0, 0.0], [0.0, 2.0], [1.0, 2.0]], [1.0, 4.0, 5.0]) == pytest.approx([1.0, 2.0])
    with pytest.raises(ValueError):
        fit.solve([[1.0, 2.0], [2.0, 4.0], [3.0, 6.0]], [1.0, 2.0, 3.0])


def test_level_at_a_sweep_point():
    points = fit.read_sweep(sweep(1.1, 0.069, 0.0), base=10e-12)
    assert fit.level_at(points, 1e-9) == pytest.approx(1.1 + 0.069 * -9)
    assert fit.level_at(points, 10e-9) - fit.level_at(points, 1e-9) == pytest.approx(0.069)
    with pytest.raises(ValueError):
        fit.level_at(points, 2e-9)


def test_pixel_fit_refuses_a_falling_column():
    with pytest.raises(ValueError):
        fit.fit_pixel(fit.read_sweep(sweep(1.5, -0.069, 1.0e-12), base=10e-12))


def test_sweep_refuses_garbled_and_short_input():
    with pytest.raises(ValueError):
        fit.read_sweep("0 1.0\n1 1.1 7\n2 1.2\n3 1.3\n", base=10e-12)
    with pytest.raises(ValueError):
        fit.read_sweep("0 1.0\n1 nan\n2 1.2\n3 1.3\n", base=10e-12)
    with pytest.raises(ValueError):
        fit.read_sweep("0 1.0\n1 1.1\n2 1.2\n", base=10e-12)


def test_bit_weights_from_single_bit_words():
    weights = [0.0213, 0.0426, 0.0851, 0.1702, 0.3405]
    gains = {0: 1.19}
    gains.update({1 << bit: 1.19 + weight for bit, weight in enumerate(weights)})
    zero, found = fit.bit_weights(dict(reversed(list(gains.items()))))
    assert zero == pytest.approx(1.19)
    assert found == pytest.approx(weights)
    assert fit.gain(zero, found, 0b01100) == pytest.approx(1.19 + 0.0851 + 0.1702)
    assert fit.gain(zero, found, 0b00110) == pytest.approx(1.19 + 0.0426 + 0.0851)


def test_bit_weights_need_every_bit_and_a_rising_gain():
    gains = {0: 1.19, 1: 1.21, 2: 1.23, 4: 1.27, 8: 1.36, 16: 1.53}
    assert fit.bit_weights(gains)[1][4] == pytest.approx(0.34)
    with pytest.raises(ValueError):
        fit.bit_weights({word: value for word, value in gains.items() if word != 8})
    with pytest.raises(ValueError):
        fit.bit_weights({**gains, 2: 1.18})


def test_time_constant_from_a_residual():
    assert fit.time_constant(math.exp(-5.0), 22e-6) == pytest.approx(4.4e-6)
    assert fit.time_constant(math.exp(-2.0), 22e-6) == pytest.approx(11e-6)
    for residual in (0.0, -0.01, 1.0, 1.5):
        with pytest.raises(ValueError):
            fit.time_constant(residual, 22e-6)


def test_column_step_is_one_decade_of_slope():
    assert fit.column_step((0.9, 0.069, 0.0, 0.0)) == pytest.approx(0.069)
    assert fit.column_step((0.9, 0.069, 1e-9, 0.0)) == pytest.approx(0.069 * math.log10(11 / 2))
    assert fit.column_step((0.9, 0.069, 0.0, 0.01)) == pytest.approx(0.069 + 0.01 * (math.sqrt(0.1) - 0.1))


def test_error_is_relative_to_the_transistors_and_unsigned():
    assert fit.error_pct(99.0, 100.0) == pytest.approx(1.0)
    assert fit.error_pct(101.0, 100.0) == pytest.approx(1.0)
    assert fit.error_pct(100.0, 101.0) == pytest.approx(100 / 101)
    with pytest.raises(ValueError):
        fit.error_pct(100.0, 0.0)


def test_figures_need_each_name_once():
    text = "note: something\ncode = 12\nslope_mv_dec = 99.8\n"
    assert fit.read_figures(text, ["code", "slope_mv_dec"]) == {"code": 12.0, "slope_mv_dec": 99.8}
    with pytest.raises(ValueError):
        fit.read_figures(text, ["code", "range_error"])
    with pytest.raises(ValueError):
        fit.read_figures(text + "code = 13\n", ["code"])
    with pytest.raises(ValueError):
        fit.read_figures("code = twelve\n", ["code"])
    with pytest.raises(ValueError):
        fit.read_figures("code = inf\n", ["code"])

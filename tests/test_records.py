import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import records  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_word_from_g4_down_to_g0():
    assert records.word_of([0, 1, 1, 0, 0], 0.9) == 12
    assert records.word_of([1.8, 0, 0, 0, 0.1], 0.9) == 16
    assert records.word_of([0, 0, 0, 0, 1.8], 0.9) == 1


def test_samples_between_points():
    rows = records.sampled([[0.0, 0.0, 1.0], [1.0, 2.0, 1.0], [2.0, 2.0, 3.0]], 0.5)
    assert [row[0] for row in rows] == [0.25, 0.75, 1.25, 1.75]
    assert rows[0][1:] == pytest.approx([0.5, 1.0])
    assert rows[3][1:] == pytest.approx([2.0, 2.5])


def test_time_that_does_not_rise_fails():
    with pytest.raises(ValueError):
        records.sampled([[0.0, 1.0], [1.0, 1.0], [1.0, 2.0]], 0.5)


def test_wrdata_columns():
    rows = records.table(CASES / "records_wave.txt", [0, 1, 3])
    assert rows == [[0.0, 1.0, 3.0], [1e-6, 1.5, 0.25]]


def test_garbled_table_fails():
    with pytest.raises(ValueError):
        records.table(CASES / "records_garbled.txt", [0, 1])


def test_one_figure_a_run():
    assert records.figure(CASES / "records_trim", "code") == 12
    with pytest.raises(ValueError):
        records.figure(CASES / "records_trim", "slope_mv_dec")
    with pytest.raises(ValueError):
        records.figure(CASES / "records_trim", "range_error")


def test_netlist_from_the_cells_of_the_run():
    assert records.netlist(CASES / "records_trim") == "extracted stage"
    assert records.netlist(CASES / "records_lin") == "schematic"

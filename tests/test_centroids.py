"""Tests of layout/centroids.py on small GDS files built here with klayout.db."""

import math
import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "centroids.py")
PITCH_X = 5.0
PITCH_Y = 3.6


def build(path, nets):
    """A grid of 2 um MIM units; nets maps (column, row) to the bottom plate's label, or None for a dummy.

    Every unit's top plate goes up through via3 to a met4 strap of sn; a dummy's met4 also drops to
    its own bottom plate, so both of its plates are one net.
    """
    layout = db.Layout()
    layout.dbu = 0.005
    top = layout.create_cell("array")
    layer = {name: layout.layer(*ld) for name, ld in {
        "m3": (70, 20), "m3_text": (70, 5), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44)}.items()}

    def box(name, x1, y1, x2, y2):
        top.shapes(layer[name]).insert(db.DBox(x1, y1, x2, y2))

    for (column, row), net in nets.items():
        x, y = column * PITCH_X, row * PITCH_Y
        box("m3", x - 1.2, y - 1.2, x + 1.9, y + 1.2)
        box("capm", x - 1.0, y - 1.0, x + 1.0, y + 1.0)
        box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        box("m4", x - 0.8, y - 0.8, x + 0.8, y + 0.8)
        if net is None:
            box("m4", x + 0.8, y - 0.3, x + 1.8, y + 0.3)
            box("via3", x + 1.5, y - 0.1, x + 1.7, y + 0.1)
        else:
            top.shapes(layer["m3_text"]).insert(db.DText(net, db.DTrans(db.DVector(x + 1.6, y))))
            # top plates strapped to one sn line on met4 at the left of each unit
            box("m4", x - 2.5, y - 0.3, x - 0.8, y + 0.3)
    columns = [c for c, _ in nets]
    rows = [r for _, r in nets]
    for column in range(min(columns), max(columns) + 2):
        box("m4", column * PITCH_X - 2.5, min(rows) * PITCH_Y - 1.5, column * PITCH_X - 2.1, max(rows) * PITCH_Y + 1.5)
    box("m4", min(columns) * PITCH_X - 2.5, min(rows) * PITCH_Y - 1.9, max(columns) * PITCH_X + 2.9, min(rows) * PITCH_Y - 1.5)
    layout.write(str(path))


def ring(inner):
    """inner placed inside a ring of dummy units, one place wider on each side."""
    nets = dict(inner)
    columns = [c for c, _ in inner]
    rows = [r for _, r in inner]
    for column in range(min(columns) - 1, max(columns) + 2):
        for row in range(min(rows) - 1, max(rows) + 2):
            nets.setdefault((column, row), None)
    return nets


def run(path):
    result = subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)
    figure = None
    for line in result.stdout.splitlines():
        if line.startswith("offset_max_um = "):
            figure = float(line.split("=")[1])
    return result.returncode, figure, result.stdout


COMMON = {(0, 0): "a", (-1, -1): "b", (1, 1): "b", (-1, 1): "c", (1, -1): "c", (0, 1): "d", (0, -1): "d"}


def test_common_centroid_reads_zero(tmp_path):
    path = tmp_path / "common.gds"
    build(path, ring(COMMON))
    code, figure, out = run(path)
    assert code == 0, out
    assert figure == pytest.approx(0.0, abs=1e-4)
    assert "a: 1 units" in out and "b: 2 units" in out and "9 units" not in out


def test_known_offset(tmp_path):
    # d on (0, 1) and (1, 0): its centroid lies half a pitch off in x and in y
    nets = dict(COMMON)
    nets[(0, -1)] = None
    nets[(1, 0)] = "d"
    path = tmp_path / "known.gds"
    build(path, ring(nets))
    code, figure, out = run(path)
    assert code == 0, out
    assert figure == pytest.approx(math.hypot(PITCH_X / 2, PITCH_Y / 2), abs=1e-3)


def test_swapped_units_move_the_figure(tmp_path):
    # a's single unit swapped with one of b's: a sits one diagonal pitch off, b half of one
    nets = dict(COMMON)
    nets[(0, 0)], nets[(1, 1)] = "b", "a"
    path = tmp_path / "swapped.gds"
    build(path, ring(nets))
    code, figure, out = run(path)
    assert code == 0, out
    assert figure == pytest.approx(math.hypot(PITCH_X, PITCH_Y), abs=1e-3)


def test_missing_file_fails(tmp_path):
    code, figure, _ = run(tmp_path / "absent.gds")
    assert code != 0 and figure is None


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    code, figure, _ = run(path)
    assert code != 0 and figure is None


def test_layout_without_array_fails(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("empty")
    top.shapes(layout.layer(70, 20)).insert(db.DBox(0, 0, 5, 5))
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    code, figure, _ = run(path)
    assert code != 0 and figure is None

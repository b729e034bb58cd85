"""Draws the datasheet's plots from doc/records (make records, then make plots)."""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DOC = Path(__file__).resolve().parent
RECORDS = DOC / "records"
CORNERS = ["tt", "ss_cold", "ff_hot"]


def rows(name):
    path = RECORDS / name
    if not path.exists():
        sys.exit(f"{path} is missing: run make records")
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    table = list(csv.DictReader(lines))
    if not table:
        sys.exit(f"{path} holds no rows")
    return table


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=90)
    plt.close(figure)


# transfer in absolute mode at the trimmed word
figure, axes = plt.subplots(figsize=(6, 3.6))
for corner in CORNERS:
    points = [row for row in rows("transfer.csv") if row["corner"] == corner]
    axes.semilogx([float(row["photocurrent_a"]) for row in points], [float(row["out_v"]) for row in points],
                  label=f"{corner}, word {points[0]['code']}")
axes.set_xlabel("photocurrent (A)")
axes.set_ylabel("out (V)")
axes.set_title("Absolute read after trim (model)")
axes.grid(True, which="both", linewidth=0.3)
axes.legend()
save(figure, "transfer.png")

# trimmed slope over a spread of the column slope
figure, axes = plt.subplots(figsize=(6, 3.6))
for corner in CORNERS:
    points = [row for row in rows("trim_spread.csv") if row["corner"] == corner]
    axes.plot([float(row["column_mv_dec"]) for row in points], [float(row["slope_mv_dec"]) for row in points],
              marker=".", label=corner)
axes.axhspan(97, 103, color="0.9", zorder=0)
axes.set_xlabel("column slope (mV/decade)")
axes.set_ylabel("slope after trim (mV/decade)")
axes.set_title("Trim over a spread of the column slope (model)")
axes.grid(True, linewidth=0.3)
axes.legend()
save(figure, "trim_spread.png")

# trimmed slope under decision noise
figure, axes = plt.subplots(figsize=(6, 3.6))
table = rows("trim_noise.csv")
for votes in ("1", "9"):
    slopes = [float(row["slope_mv_dec"]) for row in table if row["votes"] == votes]
    axes.hist(slopes, bins=[96 + 0.25 * step for step in range(33)], alpha=0.6,
              label=f"{votes} vote{'s' if votes != '1' else ''} a bit, {len(slopes)} seeds")
axes.axvspan(97, 103, color="0.9", zorder=0)
axes.set_xlabel("slope after trim (mV/decade)")
axes.set_ylabel("trims")
axes.set_title("Trim at tt under decision noise (model)")
axes.legend()
save(figure, "trim_noise.png")

# slope over temperature at the word of the 27 C trim
figure, axes = plt.subplots(figsize=(6, 3.6))
table = rows("slope_temperature.csv")
for corner in CORNERS:
    points = [row for row in table if row["corner"] == corner and row["bench"] == "read"]
    axes.plot([float(row["temp_c"]) for row in points], [float(row["slope_mv_dec"]) for row in points],
              marker="o", label=f"{corner} process and supply, word {points[0]['code']}")
axes.axhspan(97, 103, color="0.9", zorder=0)
axes.set_xlabel("temperature (C)")
axes.set_ylabel("slope (mV/decade)")
axes.set_title("Slope at the word of a 27 C trim (transistors, extracted stage)")
axes.grid(True, linewidth=0.3)
axes.legend(fontsize=8)
save(figure, "slope_temperature.png")

# column over five decades
figure, axes = plt.subplots(figsize=(6, 3.6))
table = rows("log_response.csv")
for corner in CORNERS:
    points = [row for row in table if row["corner"] == corner]
    axes.semilogx([float(row["photocurrent_a"]) for row in points], [float(row["col_v"]) for row in points],
                  label=corner)
axes.axvspan(10e-12, 100e-9, color="0.93", zorder=0)
axes.set_xlabel("photocurrent (A)")
axes.set_ylabel("col (V)")
axes.set_title("Column from 1 pA to 100 nA (transistors, schematic)")
axes.grid(True, which="both", linewidth=0.3)
axes.legend()
save(figure, "log_response.png")

# stage gain against the word
figure, axes = plt.subplots(figsize=(6, 3.6))
table = rows("gain_word.csv")
axes.plot([int(row["code"]) for row in table], [float(row["gain"]) for row in table], marker=".")
axes.set_xlabel("gain word")
axes.set_ylabel("gain")
axes.set_title("Stage gain at tt (transistors, extracted stage)")
axes.grid(True, linewidth=0.3)
save(figure, "gain_word.png")

# one trim search
table = rows("trim_search.csv")
time = [float(row["time_us"]) for row in table]
figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(7, 5.2),
                                             gridspec_kw={"height_ratios": [1, 1.2, 1.6]})
top.step(time, [int(row["code"]) for row in table], where="mid")
top.set_ylabel("word")
middle.step(time, [int(row["light"]) + 2.4 for row in table], where="mid", label="light")
middle.step(time, [int(row["cmp_clk"]) + 1.2 for row in table], where="mid", label="cmp_clk")
middle.step(time, [int(row["cmp_out"]) for row in table], where="mid", label="cmp_out")
middle.set_yticks([0.5, 1.7, 2.9], ["cmp_out", "cmp_clk", "light"])
bottom.plot(time, [float(row["out_v"]) for row in table])
bottom.set_ylabel("out (V)")
bottom.set_xlabel("time (us)")
top.set_title("Trim search at tt (transistors, extracted stage)")
for axes in (top, middle, bottom):
    axes.grid(True, linewidth=0.3)
save(figure, "trim_search.png")

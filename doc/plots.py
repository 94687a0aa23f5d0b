# ----------------------------------------------------------------------------
# plots.py      datasheet plots from a sign-off run's values
# ----------------------------------------------------------------------------
# Writes doc/kobolt_corners.png from build/signoff/kobolt/spec/values.csv, which
# `signoff run signoff/kobolt.toml` leaves. The PNG is committed as generated.

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
VALUES = ROOT / "build/signoff/kobolt/spec/values.csv"
OUTPUT = ROOT / "doc/kobolt_corners.png"


def read(path):
    if not path.is_file():
        raise SystemExit(f"plots: {path} is missing; run signoff run signoff/kobolt.toml first")
    table = {}
    for row in csv.DictReader(path.open()):
        table.setdefault(row["row"], []).append((row["where"], float(row["value"])))
    return table


def panel(axis, points, limits, label):
    names = [where.replace(" temp=", "\n").replace(" vdd=", "/") for where, _ in points]
    axis.plot(range(len(points)), [value for _, value in points], "o")
    for limit in limits:
        axis.axhline(limit, color="red", linewidth=0.8)
    axis.set_xticks(range(len(points)), names, fontsize=6)
    axis.set_ylabel(label)
    axis.grid(alpha=0.3)


def main():
    table = read(VALUES)
    figure, (gain, duty) = plt.subplots(2, 1, figsize=(8, 6), constrained_layout=True)
    panel(gain, table["cg"], [12], "conversion gain, dB")
    panel(duty, table["eta_trimmed"], [0.27, 0.33], "trimmed eta")
    duty.set_xlabel("corner, temperature C / supply V")
    figure.suptitle("kobolt, extracted core, signoff run over corners")
    figure.savefig(OUTPUT, dpi=80)


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Calibration training trace plot"""

import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CODES = ("coarse", "trim_r", "trim_a", "trim_b")


def read_trace(path):
    """Rows of a logic bench trace, with numbers as numbers."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} holds no trace")
    for row in rows:
        for name in ("time_us", "count_per_1024", *CODES):
            row[name] = float(row[name])
    return rows


def plot(rows, title, path):
    figure, (codes, error) = plt.subplots(2, 1, figsize=(6.4, 4.2), dpi=110, sharex=True)
    times = [row["time_us"] for row in rows]

    # draw each code against time
    for name in CODES:
        codes.step(times, [row[name] for row in rows], where="post", label=name)
    codes.set_ylabel("code")
    codes.legend(fontsize=7, ncol=4)
    codes.set_title(title, fontsize=9)

    # draw the counted frequency error of each oscillator
    for oscillator in ("replica", "a", "b"):
        points = [(row["time_us"], (row["count_per_1024"] / 1024 - 1) * 100)
                  for row in rows if row["oscillator"] == oscillator]
        if points:
            error.plot(*zip(*points), "o", markersize=3, label=oscillator)
    error.axhline(0, color="grey", linewidth=0.8)
    error.set_ylim(-15, 15)
    error.set_xlabel("time from reset (us)")
    error.set_ylabel("count error (%)")
    error.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(path)
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description="Plot the calibration trace of a logic bench run.")
    parser.add_argument("trace", type=Path, help="logic_calibration_trace.csv of a logic bench run")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "training_trace.png")
    args = parser.parse_args()
    print(f"reading {args.trace}")
    plot(read_trace(args.trace), "Calibration from reset on the oscillator model, logic bench", args.out)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Bathtub plot of the model"""

import argparse
import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
# Put the root first even when PYTHONPATH holds it, because benches/model.py
# would otherwise hide the model package.
sys.path.insert(0, str(ROOT))

from model import eye  # noqa: E402

TITLES = {"half": "1.25 Gb/s half rate", "full": "625 Mb/s full rate"}


def curve(record):
    """Offsets (UI) and error ratio of one mode's record."""
    ui = record["ui_s"]
    offsets = np.linspace(-0.5, 0.5, 401) * ui
    early = [tuple(pair) for pair in record["early"]]
    late = [tuple(pair) for pair in record["late"]]
    ratio = eye.bathtub(early, late, ui, record["setup_s"], record["hold_s"], record["sigma_s"], offsets)
    return offsets / ui, np.clip(ratio, 1e-18, 1)


def plot(records, corner, path):
    figure, (tub, density) = plt.subplots(1, 2, figsize=(7.5, 3.2), dpi=110,
                                          gridspec_kw={"width_ratios": [3, 2]})

    # draw the bathtub of each mode
    for mode in ("half", "full"):
        if mode in records:
            offsets, ratio = curve(records[mode])
            tub.semilogy(offsets, ratio, label=f"{TITLES[mode]}, {records[mode]['margin_ui']:.2f} UI")
    tub.axhline(1e-12, color="grey", linewidth=0.8, linestyle="--")
    tub.set_xlabel("clock moved from its place (UI)")
    tub.set_ylabel("bit error ratio")
    tub.set_ylim(1e-18, 1)
    tub.set_title(f"After seven identical bits, {corner}", fontsize=9)
    tub.legend(fontsize=7, loc="upper center")
    tub.grid(True, which="major", linewidth=0.3)

    # draw the crossing-time density of the channel
    for mode in ("half", "full"):
        if mode in records:
            times = np.asarray(records[mode]["crossing_s"]) * 1e12
            density.bar(times, records[mode]["crossing_probability"], width=1.0, alpha=0.6,
                        label=TITLES[mode])
    density.set_xlabel("data crossing against its median (ps)")
    density.set_ylabel("share of crossings")
    density.set_title("Channel ISI, PRBS7", fontsize=9)
    density.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description="Plot the bathtub from a model bench run's eye.json.")
    parser.add_argument("record", type=Path, help="eye.json from the model bench's run folder")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "model_bathtub.png")
    args = parser.parse_args()
    print(f"reading {args.record}")
    data = json.loads(args.record.read_text())
    plot({mode: data[mode] for mode in ("half", "full") if mode in data}, data["corner"], args.out)


if __name__ == "__main__":
    main()

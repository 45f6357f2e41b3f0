"""Eye at the sampler inputs"""

import argparse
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

from benches import lane  # noqa: E402
from model import measure  # noqa: E402
from spice import ngspice  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table", help="lane.txt written by a lane bench run")
    parser.add_argument("output")
    parser.add_argument("--title", required=True, help="names the run that made the table")
    parser.add_argument("--mode", choices=sorted(lane.MODES), default="half")
    parser.add_argument("--deck", required=True, help="name of the deck that wrote the table")
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args()
    decks = {deck.name: deck for deck in lane.decks(args.mode)}
    if args.deck not in decks:
        parser.error(f"no {args.mode} deck named {args.deck}")
    deck = decks[args.deck]
    ui = deck.ui_s

    # read the run
    print(f"reading {args.table}", flush=True)
    table = ngspice.read_table(args.table, lane.SAVED)
    time = table["time"]
    level = args.vdd / 2

    # keep the sampling edges inside each burst at the sampler pins
    line_times = deck.bursts[0].bit_times_s[0] + ui * np.arange(deck.line_bits.size)
    changes = np.nonzero(np.diff(np.concatenate([[0], deck.line_bits])))[0]
    delay = measure.path_delay(measure.crossings(time, table["dd"], level, "both"), line_times[changes])
    names = ("ck", "ckb") if args.mode == "half" else ("ck",)
    clocks = np.sort(np.concatenate([measure.crossings(time, table[name], level, "rise") for name in names]))
    inside = np.zeros(clocks.size, dtype=bool)
    for burst in deck.bursts:
        inside |= (clocks > burst.bit_times_s[0] + delay) & (clocks < burst.bit_times_s[-1] + delay + ui)
    clocks = clocks[inside]

    # fold dd around every sampling edge
    span = np.linspace(-ui, ui, 321)
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for edge in clocks:
        axis.plot(span * 1e12, np.interp(edge + span, time, table["dd"]), color="tab:blue",
                  linewidth=0.5, alpha=0.4)
    axis.axvline(0, color="black", linewidth=0.8)
    axis.set_xlabel("time from the sampling edge at the sampler's clock pin (ps)")
    axis.set_ylabel("dd (V)")
    axis.set_title(args.title, fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output} from {clocks.size} sampling edges", flush=True)


if __name__ == "__main__":
    main()

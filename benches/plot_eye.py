"""Eye at the sampler inputs"""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import lane, ngspice  # noqa: E402
from model import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table", help="lane.txt written by a lane bench run")
    parser.add_argument("output")
    parser.add_argument("--title", required=True, help="names the run that made the table")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--ui", type=float, default=800e-12)
    parser.add_argument("--skip", type=float, default=30e-9, help="start of the plotted burst (s)")
    args = parser.parse_args()

    # read the run
    print(f"reading {args.table}", flush=True)
    table = ngspice.read_table(args.table, lane.SAVED)
    time = table["time"]
    level = args.vdd / 2

    # fold dd around every sampling edge of both phases
    clocks = np.sort(np.concatenate([measure.crossings(time, table[name], level, "rise")
                                     for name in ("ck", "ckb")]))
    clocks = clocks[(clocks > args.skip) & (clocks < time[-1] - args.ui)]
    span = np.linspace(-args.ui, args.ui, 321)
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

"""Channel insertion loss plot"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from channel import make_fit, make_ladder, rlgc, simulate  # noqa: E402

FIGURE = Path(__file__).resolve().parents[1] / "doc" / "channel_loss.png"
NETLISTS = (("ngspice ladder", make_ladder.NETLIST, "--"), ("ngspice vector fit", make_fit.NETLIST, ":"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--output", type=Path, default=FIGURE)
    output = parser.parse_args().output
    description = rlgc.load_description()
    target = description.target_frequency
    at_target = rlgc.loss_db([target], description)[0]
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)

    # run each netlist and the RLGC model on the same points
    f = None
    for label, netlist, style in NETLISTS:
        print(f"running ngspice .ac of {netlist.name}", flush=True)
        f, transfer = simulate.ac("lin 401 1meg 20g", folder=simulate.BUILD / f"plot_{netlist.stem}",
                                  netlist=netlist)
        loss = -20 * np.log10(np.abs(transfer))
        print(f"loss at {target / 1e6:.0f} MHz: {label} {np.interp(target, f, loss):.3f} dB", flush=True)
        axes.plot(f / 1e9, loss, style, label=label, linewidth=2.5)
    print(f"loss at {target / 1e6:.0f} MHz: RLGC {at_target:.3f} dB")
    axes.plot(f / 1e9, rlgc.loss_db(f, description), label="RLGC model (scikit-rf)", zorder=0)

    axes.plot([target / 1e9], [at_target], "o", color="black")
    axes.annotate(f"{at_target:.2f} dB at {target / 1e6:.0f} MHz", (target / 1e9, at_target),
                  xytext=(10, 4), textcoords="offset points")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Differential insertion loss (dB)")
    axes.set_title("channel/rlgc.py and ngspice .ac of both channel netlists", fontsize=10)
    # show the band the netlists are built for
    axes.set_xlim(0, 20)
    axes.set_ylim(40, 0)
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()

"""Channel insertion loss plot"""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from channel import rlgc, simulate

FIGURE = Path(__file__).resolve().parents[1] / "doc" / "channel_loss.png"


def main():
    description = rlgc.load_description()
    target = description.target_frequency

    # run the ladder and the RLGC model on the same points
    print("running ngspice .ac of channel/channel.spice")
    f, transfer = simulate.ac("lin 401 1meg 20g")
    ladder = -20 * np.log10(np.abs(transfer))
    model = rlgc.loss_db(f, description)
    at_target = rlgc.loss_db([target], description)[0]
    print(f"loss at {target / 1e6:.0f} MHz: RLGC {at_target:.3f} dB, "
          f"ladder {np.interp(target, f, ladder):.3f} dB")

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(f / 1e9, model, label="RLGC model (scikit-rf)")
    axes.plot(f / 1e9, ladder, "--", label="ngspice ladder")
    axes.plot([target / 1e9], [at_target], "o", color="black")
    axes.annotate(f"{at_target:.2f} dB at {target / 1e6:.0f} MHz", (target / 1e9, at_target),
                  xytext=(10, 4), textcoords="offset points")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Differential insertion loss (dB)")
    axes.set_title("channel/rlgc.py and ngspice .ac of channel/channel.spice", fontsize=10)
    # show the band the ladder is built for
    axes.set_xlim(0, 20)
    axes.set_ylim(40, 0)
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    FIGURE.parent.mkdir(exist_ok=True)
    figure.savefig(FIGURE)
    print(f"wrote {FIGURE}")


if __name__ == "__main__":
    main()

"""Front end eye bench"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
# Put the root first even when PYTHONPATH holds it, because benches/model.py
# would otherwise hide the model package.
sys.path.insert(0, str(ROOT))

from benches import far_end  # noqa: E402
from model import measure  # noqa: E402
from spice import ngspice  # noqa: E402

CHANNEL = ROOT / "channel" / "channel.spice"
IDLE = 2e-9
SETTLE_BITS = 24
VECTORS = ["v(pad_p)", "v(pad_n)", "v(amp_p)", "v(amp_n)", "v(d)", "v(db)",
           "i(vdd_amp)", "i(vdd_conv)", "i(vss_term)"]
COLUMNS = ["pad_p", "pad_n", "amp_p", "amp_n", "d", "db", "i_amp", "i_conv", "i_tap"]


def eye_deck(pwl, vdd, stop):
    return f"""
.include {CHANNEL}

* far end, 50 ohm a side
vfar_p src_p 0 {pwl.positive}
vfar_n src_n 0 {pwl.negative}
rsrc_p src_p far_p 50
rsrc_n src_n far_n 50
xchannel far_p far_n pad_p pad_n 0 channel

* supplies, one a block
vdd_amp vdd_amp 0 {vdd}
vdd_conv vdd_conv 0 {vdd}
vdd_load vdd_load 0 {vdd}
vss_term vss_term 0 0

* reference current into iref
iref vdd_amp iref 20u
rref vdd_amp iref 1meg
cref vdd_amp iref 0.5p

* front end
xterm pad_p pad_n vss_term termination
xamp pad_p pad_n amp_p amp_n iref vdd_amp 0 input_amp
xconv amp_p amp_n d db vdd_conv 0 diff_to_cmos
cw_amp_p amp_p 0 4f
cw_amp_n amp_n 0 4f

* load on d and db, about 40 fF of gates and 100 um of wire
xld_n dl d 0 0 sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xld_p dl d vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
xlb_n bl db 0 0 sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xlb_p bl db vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
cw_d d 0 20f
cw_db db 0 20f

.option method=gear
.tran 1p {stop:.4e} 0 5p
.control
run
{ngspice.save_command("eye.txt", VECTORS)}.endc
"""


def return_deck(common, vdd):
    return f"""
* differential probe at the pads, biased at the far-end common mode
vcm cm 0 {common}
rbias_p cm pad_p 1g
rbias_n cm pad_n 1g
iprobe_p 0 pad_p dc 0 ac 1
iprobe_n 0 pad_n dc 0 ac -1
cpad_p pad_p 0 200f
cpad_n pad_n 0 200f

* front end
vdd_amp vdd_amp 0 {vdd}
iref vdd_amp iref 20u
rref vdd_amp iref 1meg
cref vdd_amp iref 0.5p
xterm pad_p pad_n 0 termination
xamp pad_p pad_n amp_p amp_n iref vdd_amp 0 input_amp
xconv amp_p amp_n d db vdd_amp 0 diff_to_cmos

.ac lin 1 625meg 625meg
.control
run
let zdiff = v(pad_p) - v(pad_n)
let gamma = (zdiff - 100) / (zdiff + 100)
print mag(zdiff) ph(zdiff) db(gamma)
.endc
"""


def transitions(bits, ui):
    """Transmitted bit boundaries, from the idle 0 before the burst to the 0 after it."""
    moments = []
    previous = 0
    for start, bit in bits:
        if bit != previous:
            moments.append(start)
        previous = bit
    if previous:
        moments.append(bits[-1][0] + ui)
    return np.array(moments)


def crossings(time, signal, level):
    moments, signs = measure.signed_crossings(time, signal, level, required=0)
    return moments, signs > 0


def nearest(reference, moments):
    position = np.clip(np.searchsorted(moments, reference), 1, len(moments) - 1)
    before = moments[position - 1]
    after = moments[position]
    return np.where(np.abs(reference - before) < np.abs(after - reference), before, after)


def lag_of(moments, boundaries, guess):
    """Crossing times less their transmitted boundaries, given a rough delay."""
    return moments - nearest(moments - guess, boundaries)


def eye_height(time, signal, first, last, lag, ui):
    """Twice the smallest absolute differential value at the bit centres."""
    centres = np.arange(first, last, ui) + ui / 2 + lag
    return 2 * np.abs(np.interp(centres, time, signal)).min()


def eye_figures(table, boundaries, ui, vdd, start, last):
    time = table["time"]
    window = (time >= start) & (time <= last)
    pad = table["pad_p"] - table["pad_n"]
    amp = table["amp_p"] - table["amp_n"]

    # take the channel delay from the first edge, which follows the idle line
    pad_times, _ = crossings(time, pad, 0.0)
    channel_delay = pad_times[0] - boundaries[0]
    amp_times, _ = crossings(time, amp, 0.0)
    d_times, d_rising = crossings(time, table["d"], vdd / 2)
    db_times, _ = crossings(time, table["db"], vdd / 2)
    keep = (d_times >= start) & (d_times <= last)
    d_times, d_rising = d_times[keep], d_rising[keep]
    amp_times = amp_times[(amp_times >= start) & (amp_times <= last)]

    # pair each d edge with its transmitted boundary and its pad edge
    d_lag = lag_of(d_times, boundaries, channel_delay + 0.3e-9)
    sent = d_times - d_lag
    pad_match = nearest(sent + channel_delay, pad_times)
    delay = d_times - pad_match
    skew = d_times - nearest(d_times, db_times)
    delay_rise = delay[d_rising].mean()
    delay_fall = delay[~d_rising].mean()
    pad_lag = pad_match - sent
    amp_lag = lag_of(amp_times, boundaries, channel_delay)

    return {
        "edges": len(d_times),
        "first_delay_ps": (crossings(time, table["d"], vdd / 2)[0][0] - pad_times[0]) * 1e12,
        "channel_delay_ps": channel_delay * 1e12,
        "delay_ps": delay.mean() * 1e12,
        "delay_rise_ps": delay_rise * 1e12,
        "delay_fall_ps": delay_fall * 1e12,
        "skew_max_ps": np.abs(skew).max() * 1e12,
        "skew_rise_ps": skew[d_rising].mean() * 1e12,
        "skew_fall_ps": skew[~d_rising].mean() * 1e12,
        "dcd_ps": abs(delay_rise - delay_fall) * 1e12,
        "dcd_pct_ui": abs(delay_rise - delay_fall) / ui * 100,
        "ddj_pad_pp_ps": np.ptp(pad_lag) * 1e12,
        "ddj_amp_pp_ps": np.ptp(amp_lag) * 1e12,
        "ddj_d_pp_ps": np.ptp(d_lag) * 1e12,
        "pad_eye_mv": eye_height(time, pad, start, last, np.median(pad_lag), ui) * 1e3,
        "amp_eye_mv": eye_height(time, amp, start, last, np.median(amp_lag), ui) * 1e3,
        "i_input_amp_ma": -np.mean(table["i_amp"][window]) * 1e3,
        "i_diff_to_cmos_ma": -np.mean(table["i_conv"][window]) * 1e3,
        "i_tap_rms_ua": np.sqrt(np.mean(table["i_tap"][window] ** 2)) * 1e6,
        "d_high_v": table["d"][window].max(),
        "d_low_v": table["d"][window].min(),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--common", type=float, default=far_end.COMMON_MODE,
                        help="far-end common mode, V")
    parser.add_argument("--swing", type=float, default=far_end.SWING_PPD * 1e3,
                        help="far-end mVppd into 100 ohm")
    parser.add_argument("--rate", type=float, default=1.25, help="bit rate, Gb/s")
    parser.add_argument("--idle", type=float, default=IDLE * 1e9, help="idle line before the burst, ns")
    arguments = parser.parse_args()

    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = ngspice.corner_vdd()
    ui = 1e-9 / arguments.rate
    tag = f"{corner}_{arguments.common:.2f}_{arguments.rate:g}_{arguments.swing:g}_{arguments.idle:g}"
    print(f"frontend_eye: corner {corner}, vdd {vdd} V, common mode {arguments.common} V, "
          f"{arguments.swing:g} mVppd, {arguments.rate:g} Gb/s")

    # run preamble and PRBS7 through the channel
    burst = far_end.burst(arguments.rate * 1e9, arguments.idle * 1e-9, swing=arguments.swing * 1e-3,
                          common_mode=arguments.common)
    boundaries = transitions(burst.bits, ui)
    start = burst.bits[0][0] + SETTLE_BITS * ui
    last = burst.bits[-1][0]
    stop = last + 3e-9
    print(f"running {len(burst.bits)} bits, measuring from bit {SETTLE_BITS}")
    try:
        ngspice.run(f"eye_{tag}", eye_deck(burst.pwl, vdd, stop))
        _, _, root = ngspice.corner_files()
        table = ngspice.read_table(root / f"eye_{tag}" / "eye.txt", COLUMNS)
        results = eye_figures(table, boundaries, ui, vdd, start, last)

        # input impedance at 625 MHz
        print("running the input impedance at 625 MHz")
        log = ngspice.run(f"return_{tag}", return_deck(arguments.common, vdd))
    except ngspice.SimulationError as error:
        print(f"simulation failed: {error}")
        return 1
    names = {"mag(zdiff)": "zin_ohm", "ph(zdiff)": "zin_deg", "db(gamma)": "return_loss_db"}
    for line in log.splitlines():
        parts = line.replace("=", " = ").split()
        if len(parts) >= 3 and parts[1] == "=" and parts[0] in names:
            results[names[parts[0]]] = float(parts[2])
    results["zin_deg"] = np.degrees(results["zin_deg"])

    for key, value in results.items():
        print(f"{key} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

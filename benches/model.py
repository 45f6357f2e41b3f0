#!/usr/bin/env python3
"""Lane model bench"""

import argparse
import concurrent.futures as futures
import json
import os
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
# Put the root first even when PYTHONPATH holds it, because benches/model.py
# would otherwise hide the model package.
sys.path.insert(0, str(ROOT))

from benches import lane, model_blocks  # noqa: E402
from model import clocking, eye, isi, measure, oscillator, pulse  # noqa: E402
from spice import ngspice  # noqa: E402

BER = 1e-12
SWING_PPD = 0.4
TRIM_LIMIT = 0.005
RIPPLE_AMPLITUDE_V = 0.03
RIPPLE_HZ = 78.125e6
PRBS_PERIODS = 2
UI = {"half": 800e-12, "full": 1.6e-9}
LANE_MODES = {"lane": "half", "lane_full": "full"}


class ModelError(RuntimeError):
    pass


def log(text):
    # one write a line, so that lines from the bench threads do not interleave
    sys.stdout.write(text + "\n")
    sys.stdout.flush()


def say(name, value, digits=4):
    """One figure line for signoff."""
    if isinstance(value, (bool, np.bool_)):
        value = int(value)
    if isinstance(value, (int, np.integer)):
        print(f"{name} = {int(value)}", flush=True)
    else:
        print(f"{name} = {float(value):.{digits}f}", flush=True)


# blocks and codes

@dataclass
class Blocks:
    """Block results of the model; sweeps, codes, calibrations, frequencies and clock paths by mode."""
    sweeps: dict
    aperture: dict
    codes: dict
    calibrations: dict
    frequencies: dict
    clock_paths: dict
    sensitivity: float = None
    sigma_period: float = None


def calibrate(sweep, folder):
    """Codes that the logic finds in Icarus on the fitted oscillators."""
    from tb import logic

    params = oscillator.logic_parameters(sweep.fits)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_params.txt").write_text(oscillator.plusarg_text(params))
    log("calibration by the logic on the fitted oscillators")
    result = logic.calibrate(params, folder)
    codes = {name: int(result[name]) for name in ("coarse", "trim_r", "trim_a", "trim_b")}
    log(f"  codes: coarse {codes['coarse']}, trim_r {codes['trim_r']}, trim_a {codes['trim_a']}, "
        f"trim_b {codes['trim_b']}; cal_done {int(result['cal_done'])}, "
        f"cal_timeout {int(result['cal_timeout'])}, trim_limit {int(result['trim_limit'])}")
    return codes, result


def oscillator_sweep(vdd, mode, log=log):
    return model_blocks.oscillator_sweep(vdd, mode, log)


def calibrated(mode, vdd):
    """The sweep in the mode and the codes that the logic finds on it."""
    sweep = oscillator_sweep(vdd, mode, log)
    codes, calibration = calibrate(sweep, ngspice.corner_files()[2] / f"logic_{mode}")
    return sweep, codes, calibration


def predicted_frequencies(fits, codes):
    """Frequency (Hz) of each oscillator at the codes, by its fit."""
    trims = {"rep": codes["trim_r"], "a": codes["trim_a"], "b": codes["trim_b"]}
    return {name: float(oscillator.frequency_hz(fits[name], codes["coarse"], trims[name]))
            for name in oscillator.OSCILLATORS}


def run_blocks(vdd, log=log):
    """Block benches, the fit and the calibration of each mode, with the supply and noise benches."""
    with futures.ThreadPoolExecutor(max_workers=model_blocks.PARALLEL) as pool:
        aperture_job = pool.submit(model_blocks.sampler_aperture, log)
        full_job = pool.submit(calibrated, "full", vdd)
        sweep, codes, calibration = calibrated("half", vdd)
        sweeps, codes, calibrations = {"half": sweep}, {"half": codes}, {"half": calibration}
        sweeps["full"], codes["full"], calibrations["full"] = full_job.result()

        # time both clock paths at their own codes
        paths_job = pool.submit(model_blocks.clock_paths, tuple(UI), codes, vdd, log)

        # measure supply and noise at the coarse code near 625 MHz
        period = 1 / oscillator.NOMINAL_HZ
        supply_job = pool.submit(model_blocks.supply_sensitivity, sweep.trim_coarse, vdd, log)
        noise_job = pool.submit(model_blocks.period_jitter, sweep.trim_coarse, oscillator.REPLICA_TRIM,
                                vdd, period, log)

        frequencies = {mode: predicted_frequencies(sweeps[mode].fits, codes[mode]) for mode in UI}
        blocks = Blocks(sweeps, aperture_job.result(), codes, calibrations, frequencies, paths_job.result())
        blocks.sensitivity = supply_job.result()
        blocks.sigma_period = noise_job.result()
    return blocks


# eye

def received_pulse(mode):
    """Pulse response of the channel for the mode's UI."""
    return pulse.pulse_response(UI[mode])


def prbs_patterns():
    """PRBS7 and its inverse, two periods each, so that runs of seven ones and zeros both occur."""
    bits = measure.prbs7(127 * PRBS_PERIODS, seed_first=False)
    return [bits, 1 - bits]


def channel_eye(mode, received):
    """Cursors of the channel and the smallest received one at the pads (V), from the ISI density."""
    t_pulse, wave = received
    _, values = pulse.cursors(t_pulse, wave, UI[mode], before=1, after=6)
    voltages, _ = isi.voltage_density(values, 1, amplitude=SWING_PPD / 2)
    return values, float(voltages.min())


def pattern_edges(mode, blocks, received):
    """PRBS7 patterns and their data edges at the sampler pins."""
    clock = blocks.clock_paths[mode].clock
    t_pulse, wave = received
    return [(eye.data_edges(t_pulse, wave, bits, UI[mode], clock), bits) for bits in prbs_patterns()]


def estimate(mode, blocks, sets):
    """Margin and jitter at 1e-12 for a mode."""
    isi_s = max(eye.isi_jitter(edges) for edges, _ in sets)
    return eye.estimate(sets, UI[mode], blocks.clock_paths[mode].clock, 1 / oscillator.NOMINAL_HZ,
                        blocks.aperture["setup"], blocks.aperture["hold"], blocks.sigma_period,
                        blocks.sensitivity, RIPPLE_AMPLITUDE_V, RIPPLE_HZ, TRIM_LIMIT, BER, isi_s)


def eye_record(mode, result, blocks, sets):
    """What the bathtub plot needs, kept in the run folder beside the logs."""
    offsets = np.concatenate([edges.channel_offsets for edges, _ in sets])
    times, probabilities = isi.crossing_density(offsets)
    return {"ui_s": UI[mode], "sigma_s": result.sigma_s, "ber": BER,
            "setup_s": blocks.aperture["setup"], "hold_s": blocks.aperture["hold"],
            "early": result.early, "late": result.late,
            "margin_ui": result.margin_ui, "jitter_ui": result.jitter_ui,
            "crossing_s": times.tolist(), "crossing_probability": probabilities.tolist()}


def report_estimate(mode, result, ui):
    prefix = "half_rate" if mode == "half" else "full_rate"
    say(f"{prefix}_margin_ui", result.margin_ui)
    say(f"{prefix}_jitter_ui", result.jitter_ui)
    say(f"{prefix}_setup_margin_ui", result.setup_ui)
    say(f"{prefix}_hold_margin_ui", result.hold_ui)
    say(f"{prefix}_rj_sigma_ps", 1e12 * result.sigma_s, 3)
    say(f"{prefix}_dj_ui", result.deterministic_s / ui)
    say(f"{prefix}_drift_ui", result.drift_s / ui)
    say(f"{prefix}_supply_shift_ui", result.supply_s / ui)
    say(f"{prefix}_channel_isi_ps", 1e12 * result.isi_s, 2)


def report_blocks(blocks):
    # a bench of one mode names its figures plainly, the model bench by mode
    labels = {"rep": "replica", "a": "osc_a", "b": "osc_b"}
    for mode, sweep in blocks.sweeps.items():
        prefix = "" if len(blocks.sweeps) == 1 else f"{mode}_"
        for name in oscillator.OSCILLATORS:
            say(f"{prefix}fit_residual_{name}_pct", sweep.residual_pct[name], 3)
        say(f"{prefix}fit_residual_pct", max(sweep.residual_pct.values()), 3)
        for name, value in blocks.codes[mode].items():
            say(f"{prefix}{name}_code", value)
        for flag in ("cal_done", "cal_timeout", "trim_limit"):
            say(f"{prefix}{flag}", bool(blocks.calibrations[mode][flag]))
        for name, hz in blocks.frequencies[mode].items():
            say(f"{prefix}{labels[name]}_error_pct", float(oscillator.error_pct(hz)), 3)
    for side in ("setup", "hold"):
        for polarity in clocking.POLARITIES:
            say(f"sampler_{side}_{polarity}_ps", 1e12 * blocks.aperture[side][polarity], 1)
    for mode, result in blocks.clock_paths.items():
        for name, value in result.figures.items():
            say(f"{mode}_{name}", value, 2)
    if "half" in blocks.clock_paths and "full" in blocks.clock_paths:
        delay = (np.mean(list(blocks.clock_paths["full"].clock.first_s.values()))
                 - np.mean(list(blocks.clock_paths["half"].clock.first_s.values())))
        say("full_rate_delay_ps", 1e12 * delay, 1)
    if blocks.sensitivity is not None:
        say("supply_sensitivity_pct_per_v", 100 * blocks.sensitivity, 2)
        say("period_jitter_ps", 1e12 * blocks.sigma_period, 3)


# lane comparison

def model_margins(mode, blocks, received, bursts):
    """Smallest setup and hold margins (UI) of the model over the lane's bursts, at the codes found."""
    ui = UI[mode]
    clock = blocks.clock_paths[mode].clock
    periods = eye.periods_at(blocks.frequencies[mode])
    t_pulse, wave = received
    setups, holds = [], []
    for burst in bursts:
        bits = np.asarray(burst.bits, dtype=int)
        edges = eye.data_edges(t_pulse, wave, bits, ui, clock)
        setup, hold = eye.worst_margins(edges, bits, ui, clock, periods, blocks.aperture["setup"],
                                        blocks.aperture["hold"])
        log(f"  model {burst.name}: setup {setup:.3f} UI, hold {hold:.3f} UI")
        setups.append(setup)
        holds.append(hold)
    return min(setups), min(holds)


def side_agreement_pct(model, transistor):
    """Model against transistors on one side, in % of the transistor margin."""
    if not transistor > 0:
        raise ModelError(f"the transistor margin is {transistor:.4f} UI, so no agreement can be taken")
    return 100 * abs(model - transistor) / transistor


def lane_bench(mode, vdd, only=None):
    """Codes by the model stage, the transistor lane at them, and the model's margins on its decks.

    The lane deck is the longest run of the bench and needs only the codes,
    so it asks for its run slot before the clock path and sampler benches,
    which only the comparison needs and which run beside it.
    """
    sweep, codes, calibration = calibrated(mode, vdd)
    runs = len(lane.decks(mode, only))
    with futures.ThreadPoolExecutor(max_workers=3) as pool:
        # the lane reads the aperture only after its decks have run
        lane_job = pool.submit(lane.run, mode, codes, log=log, aperture=lambda: aperture_job.result(),
                               only=only)
        lane_job.add_done_callback(lambda _: ngspice.SLOTS.wake())

        # queue the other benches behind every run of the lane's decks
        if not ngspice.SLOTS.wait_asked("lane", runs, lane_job.done):
            lane_job.result()
        path_job = pool.submit(model_blocks.clock_path, mode, codes, vdd, log)
        aperture_job = pool.submit(model_blocks.sampler_aperture, log)
        blocks = Blocks({mode: sweep}, aperture_job.result(), {mode: codes}, {mode: calibration},
                        {mode: predicted_frequencies(sweep.fits, codes)}, {mode: path_job.result()})
        report_blocks(blocks)

        # model margins on the lane's decks at the codes found
        log(f"model margins on the lane's {mode}-rate decks")
        bursts = [burst for deck in lane.decks(mode, only) for burst in deck.bursts]
        setup, hold = model_margins(mode, blocks, received_pulse(mode), bursts)
        say("model_margin_setup_ui", setup)
        say("model_margin_hold_ui", hold)
        result = lane_job.result()

    lane.report(result, say=lambda text: print(text, flush=True))
    transistors = {"setup": result["margin_setup_ui"], "hold": result["margin_hold_ui"]}
    agreements = {"setup": side_agreement_pct(setup, transistors["setup"]),
                  "hold": side_agreement_pct(hold, transistors["hold"])}
    worse = min(transistors, key=transistors.get)
    log(f"agreement taken on the {worse} side, the transistors' worse one")
    say("setup_agreement_pct", agreements["setup"], 2)
    say("hold_agreement_pct", agreements["hold"], 2)
    say("margin_agreement_pct", agreements[worse], 2)
    return result


def model_bench(vdd, corner):
    """Block benches of both modes and the estimates at 1e-12."""
    blocks = run_blocks(vdd)
    report_blocks(blocks)
    record = {"corner": corner}
    for mode in UI:
        received = received_pulse(mode)
        values, smallest = channel_eye(mode, received)
        prefix = "half_rate" if mode == "half" else "full_rate"
        say(f"{prefix}_main_cursor", values[1])
        say(f"{prefix}_eye_height_mv", 2000 * smallest, 1)
        sets = pattern_edges(mode, blocks, received)
        result = estimate(mode, blocks, sets)
        report_estimate(mode, result, UI[mode])
        record[mode] = eye_record(mode, result, blocks, sets)
    (ngspice.corner_files()[2] / "eye.json").write_text(json.dumps(record, indent=1))


# main

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime


def report_cpu(lane_result=None):
    """CPU seconds of the bench, of each block's ngspice runs and of the lane decks."""
    total = cpu_seconds()
    say("model_cpu_s", total, 1)
    for block, seconds in sorted(model_blocks.CPU_S.items()):
        say(f"cpu_{block}_s", seconds, 1)
    decks = lane_result["cpu_s"] if lane_result else 0.0
    if lane_result:
        say("cpu_lane_decks_s", decks, 1)
    # Python and Icarus run in this process and its children beside ngspice
    say("cpu_python_and_logic_s", total - sum(model_blocks.CPU_S.values()) - decks, 1)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("target", choices=["model", "lane", "lane_full"])
    parser.add_argument("--deck", action="append", help="lane deck in place of the signoff deck (repeatable)")
    args = parser.parse_args()
    if args.deck and args.target == "model":
        parser.error("--deck needs a lane target")
    vdd = ngspice.corner_vdd()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    started = time.time()
    log(f"model bench {args.target} at {corner}, {vdd} V")

    if args.target == "model":
        model_bench(vdd, corner)
        report_cpu()
    else:
        report_cpu(lane_bench(LANE_MODES[args.target], vdd, args.deck))
    log(f"model bench {args.target} done in {time.time() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # every failure must end the bench with a non-zero exit
        print(f"model bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Input inverter and select copies against the pair's"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import model_blocks  # noqa: E402
from model import block_measure, measure  # noqa: E402
from model.oscillator import REPLICA_TRIM  # noqa: E402
from spice import ngspice  # noqa: E402

STEP_S = 1e-12

# The oscillators only load the inverters, so any code that runs them will do.
CODES = {"coarse": 32, "trim_r": REPLICA_TRIM, "trim_a": REPLICA_TRIM, "trim_b": REPLICA_TRIM}

# probed nodes by block, each with the pair's node that it copies and its polarity against d
BLOCKS = {"pair": "xosc", "data_delay": "xdelay", "clock_mux": "xmux"}
NODES = {
    "pair": {"d_in": ("d_in", 1), "db_in": ("db_in", -1), "stop_a": ("stop_a", -1), "run_a": ("run_a", 1),
             "stop_b": ("stop_b", 1)},
    "data_delay": {"d_in": ("d_in", 1), "db_in": ("db_in", -1), "stop_c": ("stop_a", -1), "run_c": ("run_a", 1)},
    "clock_mux": {"d_in": ("d_in", 1), "db_in": ("db_in", -1), "sa0": ("stop_a", -1), "sb0": ("stop_b", 1)},
}
EDGES = {"one": "rise", "zero": "fall"}


class InputCopyError(ValueError):
    pass


def probes():
    return ["d"] + [f"{BLOCKS[block]}.{node}" for block, nodes in NODES.items() for node in nodes]


def input_delays(time, table, level):
    """Delay (s) from d to each probed node, keyed (block, node, edge of d)."""
    missing = [name for name in probes() if name not in table]
    if missing:
        raise InputCopyError("no probe " + ", ".join(missing))
    source = measure.signed_crossings(time, table["d"], level, required=2)
    delays = {}
    for block, nodes in NODES.items():
        for node, (_, polarity) in nodes.items():
            instance = BLOCKS[block]
            times, signs = measure.signed_crossings(time, table[f"{instance}.{node}"], level, required=2)
            try:
                found = block_measure.matched_delays(*source, times, signs * polarity)
            except block_measure.BlockMeasureError as error:
                raise InputCopyError(f"{block} {node}: {error}") from error
            for key, edge in EDGES.items():
                delays[(block, node, edge)] = found[key]
    return delays


def copy_errors(delays):
    """Copy less pair (s) for each copy, node and edge of d; positive when the copy is late."""
    return {(block, node, edge): delays[(block, node, edge)] - delays[("pair", original, edge)]
            for block, nodes in NODES.items() if block != "pair"
            for node, (original, _) in nodes.items() for edge in EDGES.values()}


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    vdd = ngspice.corner_vdd()
    _, _, root = ngspice.corner_files()

    # clock path deck of the model stage, half rate
    bits = model_blocks.pattern_bits("half")
    body, _, stop = model_blocks.clock_path_deck("half", CODES, bits, vdd)
    names = probes()
    vectors = [f"v({name})" for name in names]
    control = [".control", "save " + " ".join(vectors),
               f"tran {STEP_S:.3g} {stop:.4e} 0 {STEP_S:.3g}",
               ngspice.save_command("table.txt", vectors).rstrip(), "quit", ".endc"]
    print(f"input copies at {corner}: {bits.size} bits at 1.25 Gb/s, {stop * 1e9:.1f} ns", flush=True)
    ngspice.run("input_copy", body + "\n" + "\n".join(control))
    table = ngspice.read_table(root / "input_copy" / "table.txt", names)

    # delays from d, and each copy against the pair
    delays = input_delays(table["time"], table, vdd / 2)
    for (block, node, edge), value in delays.items():
        print(f"{block}_{node}_{edge}_ps = {value * 1e12:.2f}")
    errors = copy_errors(delays)
    for (block, node, edge), value in errors.items():
        print(f"{block}_{node}_{edge}_error_ps = {value * 1e12:+.2f}")
    print(f"copy_error_max_ps = {max(abs(value) for value in errors.values()) * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measure.MeasureError, InputCopyError, model_blocks.BlockError) as error:
        print(f"input_copy failed: {error}", file=sys.stderr)
        sys.exit(1)

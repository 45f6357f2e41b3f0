#!/usr/bin/env python3
"""Lane deck sweep record"""

import argparse
import math
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "slow", "fast")
BENCHES = {"lane_sweep_half": "half", "lane_sweep_full": "full"}

# each bench runs the other idle edge of its mode on the lane bench's command
DECKS = {"lane_sweep_half": ("lane", "idle34"), "lane_sweep_full": ("lane_full", "idle28")}
MINUTES = 60

# figure, column heading, format
COLUMNS = (
    ("prbs_errors", "PRBS7 errors", "{:.0f}"),
    ("bits_compared", "Bits compared", "{:.0f}"),
    ("margin_setup_ui", "Setup margin (UI)", "{:.3f}"),
    ("margin_hold_ui", "Hold margin (UI)", "{:.3f}"),
    ("handover_before_ps", "Hand-over before (ps)", "{:.0f}"),
    ("handover_after_ps", "Hand-over after (ps)", "{:.0f}"),
    ("restart_window_ps", "Restart window (ps)", "{:.0f}"),
    ("extra_clock_edges", "Extra ck edges", "{:.0f}"),
    ("clock_stop_margin_ns", "Clock stop margin (ns)", "{:.2f}"),
    ("last_word_margin_ns", "Last word margin (ns)", "{:.2f}"),
    ("margin_agreement_pct", "Model agreement (%)", "{:.1f}"),
)
REQUIRED = tuple(name for name, _, _ in COLUMNS)


def figures(text):
    """Figures printed as 'name = number', and the first failure line, if any."""
    found, failure = {}, None
    for line in text.splitlines():
        if "failed:" in line and failure is None:
            failure = line.strip()
        parts = line.split(" = ")
        if len(parts) != 2 or " " in parts[0].strip() or not parts[0].strip():
            continue
        name, value = parts[0].strip(), parts[1].strip()
        try:
            number = float(value)
        except ValueError:
            failure = failure or f"unparsed figure line: {line.strip()}"
            continue
        if not math.isfinite(number):
            failure = failure or f"figure {name} is {value}"
            continue
        found[name] = number
    return found, failure


def run_folder(root, bench, corner):
    """Output folder of one signoff sim run, which empties it first."""
    return Path(root) / bench / corner


def read_run(root, bench, corner):
    """Figures of one run, or the reason that it gives none."""
    folder = run_folder(root, bench, corner) / "spec" / bench / corner
    log = folder / "command.log"
    if not log.is_file():
        return {"folder": folder, "status": f"no run: {log} is missing"}
    found, failure = figures(log.read_text(errors="replace"))
    missing = [name for name in REQUIRED if name not in found]
    if failure or missing:
        reason = failure or "figures missing: " + ", ".join(missing)
        return {"folder": folder, "status": f"failed: {reason}", "figures": found}
    errors = found["prbs_errors"]
    return {"folder": folder, "status": "error-free" if errors == 0 else f"{errors:.0f} errors",
            "figures": found}


def table(rows):
    """An RST list table."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        lines.append("   * - " + row[0])
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def document(root, runs):
    lines = [
        "Lane deck sweep",
        "===============",
        "",
        "This file is written by ``benches/lane_sweep.py`` from the runs of ``make lane_sweep``,",
        "and is committed with its generator. Do not edit it by hand.",
        "",
        "Each signoff lane deck raises idle at one edge of the window that the MAC may use,",
        "28 bits after the end of a burst's last bit at half rate and 34 bits at full rate.",
        "The sweep runs the other edge of each mode (34 bits at half rate, 28 bits at full",
        "rate) on the same transistor lane, at the codes that the logic finds on the",
        "oscillators fitted at the same corner. Each deck carries the pattern and its inverse",
        "at the shortest gap of 48 bits, and every bit of both bursts is compared. The bit",
        "counts are simulated bits, so they prove no low error rate.",
        "",
    ]
    for bench, mode in BENCHES.items():
        title = f"{'Half' if mode == 'half' else 'Full'} rate"
        lines += [title, "-" * len(title), ""]
        header = ["Corner", "Result"] + [heading for _, heading, _ in COLUMNS] + ["Run folder"]
        rows = [header]
        for corner in CORNERS:
            run = runs[(bench, corner)]
            found = run.get("figures", {})
            cells = [fmt.format(found[name]) if name in found else "none" for name, _, fmt in COLUMNS]
            rows.append([corner, run["status"]] + cells + [f"``{display(run['folder'], root)}``"])
        lines += table(rows) + [""]
    return "\n".join(lines)


def display(folder, root):
    """A run folder as the make target names it, relative to the project."""
    try:
        return str(Path(folder).resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(folder)


def configuration(lane_config):
    """A signoff configuration of the sweep benches, on the library and limits of the lane's."""
    settings = tomllib.loads(Path(lane_config).read_text())
    library = settings.get("library", {})
    cells = library.get("cells")
    include = settings.get("include")
    if not cells or not library.get("schematic") or not include:
        raise ValueError(f"{lane_config} has no [library] cells and schematic, or no include")
    quoted = ", ".join(f'"{cell}"' for cell in cells)
    lines = [f'include = "{include}"', "", "[library]", f"cells = [{quoted}]",
             f'schematic = "{library["schematic"]}"']
    for bench, (target, deck) in DECKS.items():
        lines += ["", "[[bench]]", f'name = "{bench}"',
                  f'command = ".venv/bin/python benches/model.py {target} --deck {deck}"',
                  f"cell = [{quoted}]", f"minutes = {MINUTES}"]
    return "\n".join(lines) + "\n"


def write_config(lane_config, output):
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(configuration(lane_config))
    print(f"wrote {output}", flush=True)
    return 0


def record(root, output):
    runs = {}
    for bench in BENCHES:
        for corner in CORNERS:
            runs[(bench, corner)] = read_run(root, bench, corner)
            print(f"{bench} {corner}: {runs[(bench, corner)]['status']}", flush=True)
    Path(output).write_text(document(root, runs))
    print(f"wrote {output}", flush=True)
    # the record is kept either way, and the target fails when a run is not error-free
    return 0 if all(run["status"] == "error-free" for run in runs.values()) else 1


def main():
    parser = argparse.ArgumentParser()
    sub = parser.add_subparsers(dest="command", required=True)
    config = sub.add_parser("config", help="write the signoff configuration of the sweep")
    config.add_argument("lane_config", help="the lane's signoff configuration")
    config.add_argument("output", help="the configuration to write")
    recorded = sub.add_parser("record", help="write the record of the sweep's runs")
    recorded.add_argument("root", help="folder holding one signoff sim output folder a bench and corner")
    recorded.add_argument("output", help="the RST file to write")
    args = parser.parse_args()
    if args.command == "config":
        return write_config(args.lane_config, args.output)
    return record(args.root, args.output)


if __name__ == "__main__":
    sys.exit(main())

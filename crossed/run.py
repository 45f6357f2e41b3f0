#!/usr/bin/env python3
"""Crossed corner runs"""

import argparse
import csv
import io
import json
import math
import os
import re
import resource
import subprocess
import sys
import threading
import time
import tomllib
from concurrent import futures
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("crossed/crossed.toml")
OUT = Path("build/sim/crossed")
DOC = Path("doc/crossed_corners.rst")
GENERATOR = "crossed/run.py"
CORES = 2
SIM_LOG = "sim.log"
SIM_RECORD = "sim.json"
NOT_RUN = "not run here"

# Keep the design benches on their own slot folder and on two CPUs, so that
# they never hold more than two ngspice runs at once.
SLOT_FOLDER = OUT / "slots"

BENCH_NOTES = {
    "lane": "The whole transistor lane, as the lane configuration runs it: the calibration logic finds the codes "
            "on the model at the corner, and the 1.25 Gb/s deck with idle 28 bits after the burst runs on the "
            "extracted pair at them. It runs at slow_cold alone.",
    "osc_restart": "The bench first finds the ic current that runs oscillator A alone at 625 MHz at trim 42 at "
                   "the corner (restart_ic_ua), then runs the restart and hand-over cases with ic_a, ic_b and "
                   "ic_mux at it. Each run owns the ck_rec edges that its ring makes between the select switch that "
                   "its data edge causes and the next one, both moved on by the mux delay (mux_delay_ps). "
                   "clk_delay_ps runs from the data edge to that ring's first edge after the switch, and the "
                   "hand-over and restart windows are taken as the lane bench takes them.",
    "clockbuf_skew": "Plain ngspice deck, so its figures are in seconds and amperes as the deck measures them, "
                     "except the two skews in ps that the rows read.",
}

ROW_NOTES = {
    "restart_bad_runs": "The row restart_bad_runs is not one of the project's. It holds the restart bench to the "
                        "lane's zero errors, because a run whose ck_rec edges differ in number from its bits "
                        "is a bit error.",
}


class CollectError(ValueError):
    pass


# configuration

@dataclass
class Config:
    benches: list          # (name, "command" or "deck", cells)
    corners: list          # dicts from [[corner]]
    rows: list             # dicts from [[spec]]
    bench_corners: dict = field(default_factory=dict)    # bench -> corner names that it runs at


def read_config(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CollectError(f"unreadable configuration {path}: {error}") from error
    if "include" in data:
        raise CollectError(f"{path} includes {data['include']}, which would add its corners")
    benches = []
    for bench in data.get("bench", []):
        kind = "deck" if "deck" in bench else "command"
        benches.append((bench["name"], kind, list(bench.get("cell", []))))
    corners = list(data.get("corner", []))
    if not benches or not corners:
        raise CollectError(f"{path} lists no bench or no corner")
    rows = list(data.get("spec", []))
    return Config(benches, corners, rows, bench_corners(benches, corners, rows, path))


def bench_corners(benches, corners, rows, path):
    """Corners that each bench runs at: those of its rows when every row names its corners, else all."""
    names = [corner["name"] for corner in corners]
    found = {}
    for bench, _, _ in benches:
        own = [row for row in rows if row["figure"].split(".")[0] == bench]
        for row in own:
            unknown = sorted(set(row.get("corners", [])) - set(names))
            if unknown or row.get("corners") == []:
                raise CollectError(f"{path}: row {row['name']} names corners {row.get('corners')}, "
                                   f"not a list of {', '.join(names)}")
        if own and all("corners" in row for row in own):
            wanted = {corner for row in own for corner in row["corners"]}
            found[bench] = [name for name in names if name in wanted]
        else:
            found[bench] = list(names)
    return found


def folder_of(out, bench, corner):
    return Path(out) / f"{bench}_{corner}"


# runs

def limit_cores(count=CORES):
    """Pin this process and its children to count CPUs and give the benches their own slot folder."""
    available = sorted(os.sched_getaffinity(0))
    os.sched_setaffinity(0, available[-count:])
    SLOT_FOLDER.mkdir(parents=True, exist_ok=True)
    os.environ["RX_LANE_SLOTS"] = str(SLOT_FOLDER.resolve())


def simulate(config_path, out, bench, corner, say=print):
    """One signoff sim of one bench at one corner; its output and record go into the run folder."""
    folder = folder_of(out, bench, corner)
    command = ["signoff", "sim", str(config_path), bench, "--corner", corner,
               "-j", str(CORES), "--out", str(folder)]
    say(f"start {bench} at {corner}: {' '.join(command)}")
    start = time.monotonic()
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    output = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    process.stdout.close()
    record = {
        "bench": bench, "corner": corner, "command": command, "returncode": process.returncode,
        "cpu_s": round(usage.ru_utime + usage.ru_stime, 1), "wall_s": round(time.monotonic() - start, 1),
    }

    # signoff empties the folder when it starts, so the record is written after it ends
    folder.mkdir(parents=True, exist_ok=True)
    (folder / SIM_LOG).write_bytes(output)
    (folder / SIM_RECORD).write_text(json.dumps(record, indent=1) + "\n")
    say(f"done {bench} at {corner}: exit {record['returncode']}, "
        f"{record['cpu_s'] / 60:.1f} CPU min, {record['wall_s'] / 60:.1f} min")
    return record


def run_all(config, config_path, out, jobs, say=print):
    """Command benches two at a time, then each deck alone.

    A deck's ngspice is started by signoff, outside the benches' slots, so
    no other run may hold a slot while it runs.
    """
    kinds = {name: kind for name, kind, _ in config.benches}
    slotted = [job for job in jobs if kinds[job[0]] == "command"]
    decks = [job for job in jobs if kinds[job[0]] == "deck"]
    lock = threading.Lock()

    def quiet(text):
        with lock:
            say(text)

    with futures.ThreadPoolExecutor(max_workers=CORES) as pool:
        list(pool.map(lambda job: simulate(config_path, out, *job, say=quiet), slotted))
    for job in decks:
        simulate(config_path, out, *job, say=say)


# collection

@dataclass
class Result:
    bench: str
    corner: str
    failure: str = ""
    figures: dict = field(default_factory=dict)      # name -> text as printed
    rows: dict = field(default_factory=dict)         # row -> (verdict, value)
    cpu_s: float = math.nan


FIGURE_LIST = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*=[^,=\s]+(, [A-Za-z_][A-Za-z0-9_]*=[^,=\s]+)*( and [1-9][0-9]* more)?$")
MORE = re.compile(r" and ([1-9][0-9]*) more$")
ROW_LINE = re.compile(r"^row (\S+), ([^:]+?)(?:: (.*))?$")
PRINTED = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S.*?)\s*$")


def parse_summary(text, bench, corner):
    """Figures that signoff read from one run, or the message it gave in their place.

    Returns (figures, message, more): figures maps name to value text
    ('none' where signoff read no number), message is empty when figures
    were read, and more counts the figures that signoff left off its line.
    """
    prefix = f"{bench} {corner}: "
    lines = [line[len(prefix):].strip() for line in text.splitlines() if line.startswith(prefix)]
    if not lines:
        return {}, f"signoff printed no line for {bench} at {corner}", 0
    if len(lines) > 1:
        return {}, f"signoff printed {len(lines)} lines for {bench} at {corner}", 0
    body = lines[0]
    if not FIGURE_LIST.match(body):
        return {}, re.sub(r"; see \S+$", "", body), 0

    # a long list ends in "and N more"
    more = MORE.search(body)
    if more:
        body = body[:more.start()]
    figures = {}
    for item in body.split(", "):
        name, value = item.split("=", 1)
        if name in figures:
            return {}, f"figure {name} printed twice", 0
        figures[name] = value
    return figures, "", int(more.group(1)) if more else 0


def parse_rows(text):
    """Row verdicts printed by signoff: row -> verdict words."""
    rows = {}
    for line in text.splitlines():
        match = ROW_LINE.match(line.strip())
        if match:
            rows[match.group(1)] = match.group(2).strip()
    return rows


def parse_values(text, corner):
    """Row values of one corner from signoff's values.csv: row -> value text."""
    reader = csv.DictReader(io.StringIO(text))
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise CollectError("values.csv has no row, where and value columns")
    return {entry["row"]: entry["value"] for entry in reader if entry["where"] == corner}


def parse_printed(log):
    """'name = value' lines as a bench prints them, in order."""
    printed = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match:
            printed[match.group(1)] = match.group(2)
    return printed


def failure_lines(log, count=3):
    """The bench's own failure lines, other than figures."""
    found = [line.strip() for line in log.splitlines()
             if "fail" in line.lower() and not PRINTED.match(line)]
    return found[-count:]


def number(text):
    try:
        value = float(text.split()[0])
    except (ValueError, IndexError):
        return None
    return value


def verdict_word(verdict):
    if verdict.startswith("met"):
        return "met"
    if verdict.startswith("missed"):
        return "MISSED"
    return "FAILED"


def bench_log(folder, bench, corner, kind):
    return Path(folder) / "spec" / bench / corner / ("run.log" if kind == "deck" else "command.log")


def collect(out, bench, corner, kind, rows):
    """Everything one run left behind, with its failure if it has one; rows are the row names of the bench."""
    folder = folder_of(out, bench, corner)
    result = Result(bench, corner)
    problems = []

    # run record
    try:
        record = json.loads((folder / SIM_RECORD).read_text())
        output = (folder / SIM_LOG).read_text(errors="replace")
        returncode = int(record["returncode"])
        result.cpu_s = float(record["cpu_s"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        result.failure = f"not run, no readable record in {folder} ({type(error).__name__})"
        return result

    # bench log, for text figures and failure lines
    log_path = bench_log(folder, bench, corner, kind)
    log = log_path.read_text(errors="replace") if log_path.is_file() else ""
    printed = parse_printed(log) if kind == "command" else {}

    figures, message, more = parse_summary(output, bench, corner)
    if more:
        # take the figures left off signoff's line from the bench's own lines
        extra = {name: value for name, value in printed.items() if name not in figures}
        if len(extra) != more:
            problems.append(f"signoff left {more} figures off its line, the bench log holds {len(extra)} others")
        figures.update({name: "none" if number(value) is None else value.split()[0]
                        for name, value in extra.items()})
    if message:
        problems.append(message)
        problems += [line for line in failure_lines(log) if line not in message]
        # keep what the bench printed before it stopped
        figures = {name: value for name, value in printed.items() if number(value) is not None}
    elif not figures:
        problems.append("no figures")
    for name, value in figures.items():
        if value == "none":
            text = printed.get(name)
            if text is None or number(text) is not None or text.split()[0].lower() in ("nan", "inf", "-inf"):
                problems.append(f"figure {name} is not a number")
            figures[name] = text if text is not None else "none"
    result.figures = figures

    # row verdicts
    verdicts = parse_rows(output)
    values_path = folder / "spec" / "values.csv"
    try:
        values = parse_values(values_path.read_text(), corner) if values_path.is_file() else {}
    except CollectError as error:
        values = {}
        problems.append(str(error))
    for row in rows:
        verdict = verdicts.get(row)
        if verdict is None:
            problems.append(f"no verdict for row {row}")
            result.rows[row] = ("FAILED", "")
            continue
        word = verdict_word(verdict)
        result.rows[row] = (word, values.get(row, ""))
        if word == "FAILED" and not message:
            problems.append(f"row {row} {verdict}")

    # exit status against what was seen
    missed = any(word == "MISSED" for word, _ in result.rows.values())
    if returncode not in (0, 1):
        problems.append(f"signoff sim exited with {returncode}")
    elif returncode == 1 and not missed and not problems:
        problems.append("signoff sim exited with 1 and gave no reason")
    elif returncode == 0 and problems == [] and missed:
        problems.append("signoff sim exited with 0 over a missed row")
    result.failure = "; ".join(problems)
    return result


# report

def cell_text(text):
    """Table cell text, with the characters that would break a grid table or inline markup escaped."""
    return text.replace("|", "/").replace("*", "\\*").replace("`", "'").strip()


def grid(header, body):
    """reStructuredText grid table."""
    table = [header] + body
    widths = [max(len(line[column]) for line in table) for column in range(len(header))]

    def rule(mark):
        return "+" + "+".join(mark * (width + 2) for width in widths) + "+"

    def line(cells):
        return "|" + "|".join(f" {cell.ljust(width)} " for cell, width in zip(cells, widths)) + "|"

    lines = [rule("-"), line(header), rule("=")]
    for cells in body:
        lines += [line(cells), rule("-")]
    return "\n".join(lines)


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def status_text(result, rows):
    if result.failure:
        return "FAILED"
    missed = [row for row in rows if result.rows[row][0] == "MISSED"]
    if missed:
        return "ran, MISSED " + ", ".join(missed)
    return "ran"


def planned(config):
    """(bench, corner) of every run that the configuration asks for, bench by bench."""
    runs = config.bench_corners or {name: [corner["name"] for corner in config.corners]
                                    for name, _, _ in config.benches}
    return [(name, corner) for name, _, _ in config.benches for corner in runs[name]]


def render(config, results, out=OUT, total_cpu_s=None):
    """The report; a bench and corner missing from results is one that the configuration does not run."""
    corners = [corner["name"] for corner in config.corners]
    bench_rows = {name: [row["name"] for row in config.rows if row["figure"].split(".")[0] == name]
                  for name, _, _ in config.benches}
    only = {name: [corner for corner in corners if (name, corner) in results] for name, _, _ in config.benches}
    only = {name: found for name, found in only.items() if len(found) < len(corners)}
    scope = "".join(f" The {name} bench runs only at {', '.join(found) or 'no corner'}, "
                    "where its rows are judged." for name, found in only.items())
    lines = [
        f".. Generated by {GENERATOR} from the runs in {out}/BENCH_CORNER/. Edit the generator or rerun it,",
        "   never this file.",
        "",
        "Crossed corners",
        "===============",
        "",
        f"This page is generated by ``{GENERATOR}`` (``make crossed``) from the runs that it leaves in "
        f"``{out}/BENCH_CORNER/``, one ``signoff sim`` of ``{CONFIG}`` for each bench and corner. "
        "Each block's shortest bench runs once on the schematic netlists, with the drawn pair's extraction in every bench that holds it, at corners that cross the process "
        "against temperature, supply and the passives, inside the specification's 1.8 V +-5 % and -40 to 85 C. "
        "These corners stay outside CI, and the locked corners tt, slow and fast are not run here."
        + scope,
        "",
        "Corners",
        "-------",
        "",
        grid(["Corner", "Process", "vdd (V)", "Temperature (C)", "Resistors and capacitors"],
             [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
               corner.get("res", "typical")] for corner in config.corners]),
        "",
        "Results",
        "-------",
        "",
        "A run that failed, gave no figures or left no record reads FAILED with its cause. "
        f"A row that missed its limit reads MISSED, and a bench that does not run at a corner reads {NOT_RUN}. "
        "CPU time is that of the signoff run and everything it started.",
        "",
    ]
    header = ["Bench"] + corners
    body = []
    for name, _, _ in config.benches:
        cells = [name]
        for corner in corners:
            result = results.get((name, corner))
            if result is None:
                cells.append(NOT_RUN)
                continue
            cpu = "" if math.isnan(result.cpu_s) else f" ({result.cpu_s / 60:.1f} CPU min)"
            cells.append(cell_text(status_text(result, bench_rows[name]) + cpu))
        body.append(cells)
    lines += [grid(header, body), ""]
    if total_cpu_s is not None:
        lines += [f"The whole run took {total_cpu_s / 60:.1f} CPU minutes.", ""]

    # failures with their causes
    failed = [(name, corner) for name, _, _ in config.benches for corner in corners
              if (name, corner) in results and results[(name, corner)].failure]
    if failed:
        lines += ["Each failed run and its cause, as the run left it:", ""]
        lines += [f"- {name} at {corner}: {cell_text(results[(name, corner)].failure)}" for name, corner in failed]
        lines.append("")

    # rows
    if config.rows:
        lines += ["Rows", "----", "",
                  "These rows repeat the project's limits for the figures that the benches print.", ""]
        body = []
        for row in config.rows:
            bench = row["figure"].split(".")[0]
            cells = [row["name"], cell_text(limit_text(row))]
            for corner in corners:
                if (bench, corner) not in results:
                    cells.append(NOT_RUN)
                    continue
                word, value = results[(bench, corner)].rows.get(row["name"], ("FAILED", ""))
                cells.append(cell_text(f"{value} {word}" if value else word))
            body.append(cells)
        lines += [grid(["Row", "Limit"] + corners, body), ""]
        lines += [ROW_NOTES[row["name"]] + "\n" for row in config.rows if row["name"] in ROW_NOTES]

    # figures of each bench
    lines += ["Figures", "-------", ""]
    for name, kind, cells_used in config.benches:
        lines += [name, "~" * len(name), ""]
        blocks = ", ".join(cells_used) if cells_used else "the cells that the deck instantiates"
        lines += [f"Blocks: {blocks}.", ""]
        if name in BENCH_NOTES:
            lines += [BENCH_NOTES[name], ""]
        ran = [corner for corner in corners if (name, corner) in results]
        names = []
        for corner in ran:
            names += [figure for figure in results[(name, corner)].figures if figure not in names]
        failed = [corner for corner in ran if results[(name, corner)].failure]
        if failed:
            where = ", ".join(failed[:-1]) + " and " + failed[-1] if len(failed) > 1 else failed[0]
            lines += [f"The run FAILED at {where}, so a figure that it did not print reads FAILED.", ""]
        if not names:
            lines += ["No figure was printed at any corner.", ""]
            continue
        body = []
        for figure in names:
            cells = [figure]
            for corner in corners:
                result = results.get((name, corner))
                value = NOT_RUN if result is None else result.figures.get(figure)
                if value is None:
                    value = "FAILED" if result.failure else "not printed"
                cells.append(cell_text(value))
            body.append(cells)
        lines += [grid(["Figure"] + corners, body), ""]
    return "\n".join(lines).rstrip() + "\n"


# main

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="append", help="run only this bench (repeatable)")
    parser.add_argument("--corner", action="append", help="run only this corner (repeatable)")
    parser.add_argument("--collect", action="store_true", help="run nothing, only collect the runs present")
    options = parser.parse_args(argv)
    os.chdir(ROOT)

    config = read_config(CONFIG)
    names = [name for name, _, _ in config.benches]
    corners = [corner["name"] for corner in config.corners]
    for wanted, known in ((options.bench, names), (options.corner, corners)):
        unknown = sorted(set(wanted or []) - set(known))
        if unknown:
            parser.error("unknown: " + ", ".join(unknown))
    runs = planned(config)
    jobs = [(bench, corner) for bench, corner in runs
            if (not options.bench or bench in options.bench) and (not options.corner or corner in options.corner)]

    total_cpu_s = None
    if not options.collect:
        limit_cores()
        print(f"crossed: {len(jobs)} runs of {CONFIG} into {OUT}, at most {CORES} ngspice at once", flush=True)
        run_all(config, CONFIG, OUT, jobs, say=lambda text: print(text, flush=True))
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        total_cpu_s = usage.ru_utime + usage.ru_stime
        print(f"crossed: {total_cpu_s / 60:.1f} CPU minutes for {len(jobs)} runs", flush=True)
        if len(jobs) < len(runs):
            total_cpu_s = None

    # collect every run that the configuration asks for, so that a run not made reads as a failure
    results = {}
    kinds = {name: kind for name, kind, _ in config.benches}
    for name, corner in runs:
        rows = [row["name"] for row in config.rows if row["figure"].split(".")[0] == name]
        results[(name, corner)] = collect(OUT, name, corner, kinds[name], rows)
    if total_cpu_s is None:
        known = [result.cpu_s for result in results.values() if not math.isnan(result.cpu_s)]
        total_cpu_s = sum(known) if len(known) == len(results) else None
    DOC.write_text(render(config, results, OUT, total_cpu_s))

    failed = [key for key, result in results.items() if result.failure]
    missed = [key for key, result in results.items() if any(word == "MISSED" for word, _ in result.rows.values())]
    print(f"crossed: wrote {DOC}, {len(failed)} failed runs, {len(missed)} runs with missed rows", flush=True)
    for bench, corner in failed:
        print(f"  FAILED {bench} at {corner}: {results[(bench, corner)].failure}")
    return 1 if failed or missed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CollectError as error:
        print(f"crossed failed: {error}", file=sys.stderr)
        sys.exit(2)

"""Logic bench: synthesis, self-checking cases and the reset test"""

import concurrent.futures
import csv
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# Put the root first even when PYTHONPATH holds it, because benches/model.py
# would otherwise hide the model package.
sys.path.insert(0, str(ROOT))

from tb import logic  # noqa: E402

CASE_FOLDER = ROOT / "tests" / "cases" / "logic"
MISS_LIST = CASE_FOLDER / "listed_misses"
TOP = "rx_logic"
TRACE_CASE = "calibration_from_reset"
OFFSET_CASE = "offset_2pct"
TIMEOUT_CASE = "beyond_trim_range"
JOBS = 2


class BenchError(RuntimeError):
    pass


def log(text):
    print(text, flush=True)


def work_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def read_misses(path, case_names):
    """Listed misses as {case: reason}, refusing a garbled line or a case that does not exist."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing list of misses {path}")
    misses = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        name, _, reason = text.partition(" ")
        if not reason.strip():
            raise BenchError(f"{path}:{number}: a listed miss needs its reason")
        if name not in case_names:
            raise BenchError(f"{path}:{number}: no case {name}")
        if name in misses:
            raise BenchError(f"{path}:{number}: {name} is listed twice")
        misses[name] = reason.strip()
    return misses


def count_failures(passed, misses):
    """Cases that fail and are not listed, and listed cases that pass, from {case: passed}."""
    unlisted = [name for name, ok in passed.items() if not ok and name not in misses]
    mended = [name for name in misses if passed.get(name)]
    return unlisted, mended


def synthesise(folder):
    """Read and synthesise the logic with Yosys, returning its cell count."""
    sources = sorted(logic.RTL_FOLDER.glob("*.sv"))
    if not sources:
        raise BenchError(f"no SystemVerilog in {logic.RTL_FOLDER}")
    script = (f"read_slang {' '.join(str(path) for path in sources)} --top {TOP}; "
              f"synth -top {TOP}; check -assert; stat")
    folder.mkdir(parents=True, exist_ok=True)
    process = subprocess.run([logic.tool("yosys"), "-p", script], cwd=folder,
                             capture_output=True, text=True)
    text = process.stdout + process.stderr
    (folder / "yosys.log").write_text(text)
    if process.returncode != 0:
        raise BenchError(f"yosys exit {process.returncode}, see {folder / 'yosys.log'}")
    return synthesis_cells(text)


def synthesis_cells(text):
    """Cell count of the last statistics in a Yosys log, refusing latches."""
    counts = re.findall(r"^\s+(\d+)\s+cells\s*$", text, flags=re.MULTILINE)
    if not counts:
        raise BenchError("the Yosys log has no cell count")
    if re.search(r"\$_DLATCH", text):
        raise BenchError("synthesis inferred a latch")
    return int(counts[-1])


def run_one(path, program, folder):
    """Run one case file and return its parsed case line, lines and CPU seconds."""
    start = time.monotonic()
    lines = logic.run_vvp(folder, program, logic.read_case(path), f"{path.stem}.log")
    case = logic.parse_case(lines)
    if case["name"] != path.stem:
        raise BenchError(f"{path.name} ran as case {case['name']}")
    return case, lines, time.monotonic() - start


def trace_rows(lines):
    """Calibration trace with the window length and the oscillator counted."""
    rows = []
    for line in logic.lines_of(lines, "trace"):
        values = logic.fields(line)
        windows = logic.integer(values, "windows", line)
        rows.append({"time_us": logic.number(values, "time_us", line),
                     "coarse": logic.integer(values, "coarse", line),
                     "trim_r": logic.integer(values, "trim_r", line),
                     "trim_a": logic.integer(values, "trim_a", line),
                     "trim_b": logic.integer(values, "trim_b", line),
                     "count_per_1024": logic.integer(values, "count", line) / windows,
                     "windows": windows,
                     "oscillator": ("replica", "a", "b")[logic.integer(values, "sel", line)]})
    if not rows:
        raise BenchError("the calibration case printed no trace")
    return rows


def write_trace(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def case_figures(case):
    """The figures of a case line as text, without its check counts."""
    return " ".join(f"{name}={value}" for name, value in case["figures"].items()
                    if name not in ("checks", "failed"))


def figure(case, name):
    try:
        return float(case["figures"][name])
    except (KeyError, ValueError):
        raise BenchError(f"case {case['name']} printed no number {name}") from None


def main():
    folder = work_folder() / "logic"
    started = time.monotonic()

    # synthesis
    log("yosys: read_slang and synth")
    cells = synthesise(folder / "synth")
    log(f"yosys: {cells} cells")

    # self-checking cases, two simulators at a time
    case_files = sorted(CASE_FOLDER.glob("*.txt"))
    if not case_files:
        raise BenchError(f"no cases in {CASE_FOLDER}")
    misses = read_misses(MISS_LIST, {path.stem for path in case_files})
    program = logic.compile_bench(folder / "bench")
    results = {}
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        futures = {pool.submit(run_one, path, program, folder / "bench"): path for path in case_files}
        for future in concurrent.futures.as_completed(futures):
            path = futures[future]
            case, lines, seconds = future.result()
            results[path.stem] = (case, lines)
            verdict = "PASS" if case["passed"] else "FAIL"
            if path.stem in misses:
                verdict += ", listed miss"
            figures = case_figures(case)
            log(f"case {path.stem}: {verdict}, {case['checks'] - case['failed']} of {case['checks']} "
                f"checks, {seconds:.1f} s" + (f", {figures}" if figures else ""))
            for line in lines:
                if line.startswith("check FAIL") or line.startswith("note"):
                    log(f"  {line}")

    # reset test
    log("reset test")
    reset = logic.reset_test(folder / "reset")
    log(f"reset test: {reset['unknown_outputs']} unknown output bits over {reset['stages']} stages, "
        f"{reset['release_errors']} release errors")

    # figures from named cases
    for name in (TRACE_CASE, OFFSET_CASE, TIMEOUT_CASE):
        if name not in results:
            raise BenchError(f"case {name} did not run")
    offset = figure(results[OFFSET_CASE][0], "offset_reading_pct")
    timeout_flagged = figure(results[TIMEOUT_CASE][0], "timeout_flagged")
    trace_path = work_folder() / "logic_calibration_trace.csv"
    write_trace(trace_path, trace_rows(results[TRACE_CASE][1]))
    log(f"calibration trace written to {trace_path}")

    # listed misses
    unlisted, mended = count_failures({name: case["passed"] for name, (case, _) in results.items()}, misses)
    for name, reason in misses.items():
        state = "passes now, so it must leave the list" if name in mended else "missed"
        log(f"listed miss {name}: {state}: {reason}")
    failures = len(unlisted) + len(mended)
    failures += reset["release_errors"] > 0
    print(f"failures = {failures}")
    print(f"cases = {len(results)}")
    print(f"listed_misses = {len(misses)}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"offset_reading_pct = {offset:.4f}")
    print(f"timeout_flagged = {timeout_flagged:.0f}")
    print(f"synth_cells = {cells}")
    print(f"bench_seconds = {time.monotonic() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (logic.LogicError, BenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)

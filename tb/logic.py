"""Icarus runs of the lane logic around the oscillator model"""

import math
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL_FOLDER = ROOT / "rtl"
BENCH_SOURCES = [ROOT / "tb" / name for name in
                 ("oscillator_model.sv", "lane_data_model.sv", "logic_bench.sv")]
RESET_SOURCES = [ROOT / "tb" / "reset_test.sv"]

OSCILLATORS = ("rep", "a", "b")
START_SET = ("t0_ns", "k_ns", "beta", "m")
END_SET = ("t0_end_ns", "k_end_ns", "beta_end", "m_end")
REQUIRED = tuple(f"{oscillator}_{name}" for oscillator in OSCILLATORS for name in START_SET)
PARAMETERS = frozenset(REQUIRED + tuple(
    f"{oscillator}_{name}" for oscillator in OSCILLATORS
    for name in END_SET + ("drift_pct", "stuck")) + ("drift_start_us", "drift_stop_us", "retrim_delay_us"))

# every line that a bench run may print, by its first word
KNOWN_LINES = ("bench", "trace", "result", "status", "frequency", "check", "case", "stop", "note",
               "offset", "alignment", "sum", "reset", "step", "retrim")

# A calibration takes about 870 us and the logic gives up at 3355 us, so this
# bound is reached only when the logic hangs.
CALIBRATION_LIMIT_US = 4000.0
CODE_TOP = 127


class LogicError(RuntimeError):
    pass


# parameters

def plusargs(params):
    """Plusargs of the oscillator model, refusing unknown, missing or non-numeric parameters."""
    if not isinstance(params, dict):
        raise LogicError(f"params must be a dict, not {type(params).__name__}")
    unknown = sorted(set(params) - PARAMETERS)
    if unknown:
        raise LogicError("unknown parameters: " + ", ".join(unknown))
    missing = [name for name in REQUIRED if name not in params]
    if missing:
        raise LogicError("missing parameters: " + ", ".join(missing))
    arguments = []
    for name in sorted(params):
        value = params[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LogicError(f"parameter {name} is not a finite number: {value!r}")
        arguments.append(f"+{name}={float(value):.12g}")
    return arguments


def read_case(path):
    """Plusargs of a case file, one a line; blank lines and # comments are skipped."""
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"missing case file {path}")
    arguments = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        if not text.startswith("+") or "=" not in text or " " in text:
            raise LogicError(f"{path}:{number}: not a plusarg: {line!r}")
        arguments.append(text)
    if not arguments:
        raise LogicError(f"{path} holds no plusargs")
    return arguments


# tools

def tool(name):
    found = shutil.which(name)
    if not found:
        raise LogicError(f"missing tool: {name}")
    return found


def compile_bench(folder, top="logic_bench", sources=None):
    """Compile the bench and the logic into folder, refusing any message from the compiler."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    rtl = sorted(RTL_FOLDER.glob("*.sv"))
    if not rtl:
        raise LogicError(f"no SystemVerilog in {RTL_FOLDER}")
    sources = list(sources or BENCH_SOURCES)
    for path in sources:
        if not path.is_file():
            raise LogicError(f"missing bench source {path}")
    output = folder / f"{top}.vvp"
    # the bench comes first, so its timescale reaches the logic
    command = [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(output)]
    command += [str(path) for path in sources + rtl]
    process = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{top}_compile.log").write_text(process.stdout + process.stderr)
    if process.returncode != 0 or process.stdout.strip() or process.stderr.strip():
        raise LogicError(f"iverilog failed for {top} (exit {process.returncode}):\n"
                         + (process.stdout + process.stderr).strip())
    return output


def run_vvp(folder, program, arguments, log_name):
    """Run a compiled bench and return its lines, refusing a failed run or unexpected output."""
    folder = Path(folder).resolve()
    command = [tool("vvp"), "-n", str(program)] + list(arguments)
    process = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    text = process.stdout + process.stderr
    (folder / log_name).write_text(text)
    lines = text.splitlines()
    if process.returncode != 0:
        raise LogicError(f"vvp exit {process.returncode} in {folder / log_name}: "
                         + "\n".join(lines[-5:]))
    return check_lines(lines, folder / log_name)


def check_lines(lines, where="output"):
    """Bench lines without the simulator's own, refusing any line of an unknown kind."""
    kept = []
    for line in lines:
        if not line.strip():
            continue
        if "$finish called at" in line:
            continue
        first = line.split()[0]
        if first not in KNOWN_LINES:
            raise LogicError(f"unexpected line in {where}: {line!r}")
        kept.append(line)
    if not any(line.startswith("bench end") for line in kept):
        raise LogicError(f"{where} has no end line, so the run stopped early")
    return kept


# parsing

def fields(line):
    """key=value fields of a line after its first word, as strings."""
    found = {}
    for token in line.split()[1:]:
        if "=" not in token:
            raise LogicError(f"garbled field {token!r} in {line!r}")
        key, value = token.split("=", 1)
        if not key or not value:
            raise LogicError(f"garbled field {token!r} in {line!r}")
        found[key] = value
    return found


def integer(values, name, line=""):
    try:
        return int(values[name], 0)
    except KeyError:
        raise LogicError(f"no {name} in {line!r}") from None
    except ValueError:
        raise LogicError(f"{name} is not an integer in {line!r}") from None


def number(values, name, line=""):
    try:
        value = float(values[name])
    except KeyError:
        raise LogicError(f"no {name} in {line!r}") from None
    except ValueError:
        raise LogicError(f"{name} is not a number in {line!r}") from None
    if not math.isfinite(value):
        raise LogicError(f"{name} is not finite in {line!r}")
    return value


def lines_of(lines, kind):
    return [line for line in lines if line.split()[0] == kind]


def one_line(lines, kind):
    found = lines_of(lines, kind)
    if len(found) != 1:
        raise LogicError(f"expected one {kind} line, found {len(found)}")
    return found[0]


def parse_trace(lines):
    """Trace rows (time_us, coarse, trim_r, trim_a, trim_b, count per 1024 cycles)."""
    rows = []
    for line in lines_of(lines, "trace"):
        values = fields(line)
        windows = integer(values, "windows", line)
        if windows not in (1, 4):
            raise LogicError(f"windows must be 1 or 4 in {line!r}")
        rows.append((number(values, "time_us", line), integer(values, "coarse", line),
                     integer(values, "trim_r", line), integer(values, "trim_a", line),
                     integer(values, "trim_b", line), integer(values, "count", line) / windows))
    times = [row[0] for row in rows]
    if times != sorted(times):
        raise LogicError("trace times go backwards")
    return rows


def parse_result(lines):
    """Codes and flags at the end of a calibration."""
    line = one_line(lines, "result")
    values = fields(line)
    result = {name: integer(values, name, line)
              for name in ("coarse", "trim_r", "trim_a", "trim_b", "target_count")}
    for name in ("cal_done", "cal_timeout", "trim_limit"):
        flag = integer(values, name, line)
        if flag not in (0, 1):
            raise LogicError(f"{name} must be 0 or 1 in {line!r}")
        result[name] = bool(flag)
    if not all(0 <= result[name] <= CODE_TOP for name in ("coarse", "trim_r", "trim_a", "trim_b")):
        raise LogicError(f"code out of range in {line!r}")
    result["time_us"] = number(values, "time_us", line)
    return result


def parse_case(lines):
    """Name, verdict and figures of the one case line."""
    line = one_line(lines, "case")
    parts = line.split()
    if len(parts) < 5 or parts[2] not in ("PASS", "FAIL"):
        raise LogicError(f"garbled case line {line!r}")
    values = fields(" ".join(parts[2:]))
    checks = integer(values, "checks", line)
    failed = integer(values, "failed", line)
    if checks < 1 or not 0 <= failed <= checks or (failed == 0) != (parts[2] == "PASS"):
        raise LogicError(f"case line does not add up: {line!r}")
    return {"name": parts[1], "passed": parts[2] == "PASS", "checks": checks, "failed": failed,
            "figures": values}


def parse_stops(lines, stops_us):
    """One dict of codes and flags for each stop asked for.

    time_us counts from the rise of cal_done and sim_us from reset. A stop that
    falls inside a retrim is taken when the retrim ends, retrim_wait_us later.
    """
    found = lines_of(lines, "stop")
    if len(found) != len(stops_us):
        raise LogicError(f"asked for {len(stops_us)} stops, the run printed {len(found)}")
    stops = []
    for line, wanted in zip(found, stops_us):
        values = fields(line)
        stop = {"time_us": number(values, "time_us", line), "sim_us": number(values, "sim_us", line)}
        for name in ("coarse", "trim_r", "trim_a", "trim_b"):
            stop[name] = integer(values, name, line)
        for name in ("track_wait", "trim_limit"):
            stop[name] = bool(integer(values, name, line))
        stop["retrims"] = integer(values, "retrims", line)
        stop["retrim_wait_us"] = number(values, "retrim_wait_us", line)
        if stop["retrims"] < 0 or stop["retrim_wait_us"] < 0:
            raise LogicError(f"negative retrim count or wait in {line!r}")
        if abs(stop["time_us"] - stop["retrim_wait_us"] - wanted) > 0.01:
            raise LogicError(f"stop asked for {wanted} us after cal_done came at {stop['time_us']} us")
        stops.append(stop)
    return stops


# runs

def run_case(arguments, folder, program=None, log_name="run.log"):
    """Run one bench scenario with plusargs and return its lines."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    program = program or compile_bench(folder)
    return run_vvp(folder, program, arguments, log_name)


def calibrate(params, folder):
    """Calibrate from reset on the oscillator model and return the codes, flags and trace."""
    folder = Path(folder).resolve()
    arguments = plusargs(params) + ["+scenario=calibrate", "+case=calibrate",
                                    f"+limit_us={CALIBRATION_LIMIT_US:g}"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "params.txt").write_text("\n".join(arguments) + "\n")
    lines = run_case(arguments, folder, log_name="calibrate.log")
    case = parse_case(lines)
    if not case["passed"]:
        raise LogicError(f"the calibration broke a rule of the logic, see {folder / 'calibrate.log'}")
    result = parse_result(lines)
    result["trace"] = parse_trace(lines)
    if not result["trace"]:
        raise LogicError("the calibration printed no trace")
    return result


def track(params, folder, stops_us):
    """Calibrate on the start set, track while the model drifts, and return the codes at each stop.

    The stops, drift_start_us and drift_stop_us count from the rise of
    cal_done, and the model holds its start set until then. With
    retrim_delay_us above 0 the bench answers each retrim_due as the MAC would,
    and each stop gives the retrims so far and how long it waited for one.
    """
    folder = Path(folder).resolve()
    stops_us = [float(stop) for stop in stops_us]
    if not stops_us or any(not math.isfinite(stop) or stop <= 0 for stop in stops_us):
        raise LogicError(f"stops must be positive times in us, not {stops_us!r}")
    if stops_us != sorted(stops_us):
        raise LogicError("stops must be in order")
    folder.mkdir(parents=True, exist_ok=True)
    stops_path = folder / "stops.txt"
    stops_path.write_text("".join(f"{stop:.6f}\n" for stop in stops_us))
    arguments = plusargs(params) + ["+scenario=track", "+case=track", f"+stops_file={stops_path}",
                                    f"+limit_us={CALIBRATION_LIMIT_US:g}", "+min_sums=0"]
    (folder / "params.txt").write_text("\n".join(arguments) + "\n")
    lines = run_case(arguments, folder, log_name="track.log")
    result = parse_result(lines)
    if not result["cal_done"]:
        raise LogicError(f"cal_done never rose, so nothing was tracked: {one_line(lines, 'result')}")
    stops = parse_stops(lines, stops_us)
    case = parse_case(lines)
    if not case["passed"]:
        raise LogicError(f"tracking broke a rule of the logic, see {folder / 'track.log'}")
    return stops


def parse_reset(lines):
    """Unknown output bits, stages and release errors of the reset test."""
    stages = lines_of(lines, "reset")
    summary = [line for line in stages if "unknown_outputs=" in line]
    if len(summary) != 1:
        raise LogicError(f"expected one reset summary, found {len(summary)}")
    values = fields(summary[0])
    result = {name: integer(values, name, summary[0])
              for name in ("unknown_outputs", "stages", "release_errors")}
    counted = [line for line in stages if "unknown=" in line]
    if result["stages"] < 1 or len(counted) != result["stages"]:
        raise LogicError(f"reset test counted {len(counted)} stages, its summary says {result['stages']}")
    if sum(integer(fields(line), "unknown", line) for line in counted) != result["unknown_outputs"]:
        raise LogicError("reset stages do not add up to the summary")
    return result


def reset_test(folder):
    """Run the reset test and return its unknown output bits, stages and release errors."""
    folder = Path(folder).resolve()
    program = compile_bench(folder, top="reset_test", sources=RESET_SOURCES)
    return parse_reset(run_vvp(folder, program, [], "reset_test.log"))

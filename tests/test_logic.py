"""Tests of the logic runner and the logic bench's parsing"""

import csv
import shutil
import subprocess

import pytest

from benches import logic as logic_bench
from tb import logic

CASES = logic.ROOT / "tests" / "cases" / "logic"

NOMINAL = {"rep_t0_ns": 0.61, "rep_k_ns": 0.93, "rep_beta": 0.78, "rep_m": 210,
           "a_t0_ns": 0.62, "a_k_ns": 0.95, "a_beta": 0.78, "a_m": 210,
           "b_t0_ns": 0.60, "b_k_ns": 0.94, "b_beta": 0.78, "b_m": 210}


def fixed_clock(offset_pct):
    """Every oscillator at one frequency whatever its codes."""
    period = 1.6 / (1 + offset_pct / 100)
    params = {}
    for oscillator in logic.OSCILLATORS:
        params.update({f"{oscillator}_t0_ns": period, f"{oscillator}_k_ns": 0.0,
                       f"{oscillator}_beta": 0.78, f"{oscillator}_m": 210})
    return params


# parameters and case files

def test_plusargs_known_answer():
    arguments = logic.plusargs(dict(NOMINAL, a_stuck=1, drift_start_us=600, retrim_delay_us=50))
    assert "+rep_t0_ns=0.61" in arguments
    assert "+a_stuck=1" in arguments
    assert "+drift_start_us=600" in arguments
    assert "+retrim_delay_us=50" in arguments
    assert len(arguments) == len(NOMINAL) + 3


@pytest.mark.parametrize("change", [
    {"rep_t0": 0.61},                 # unknown name
    {"a_k_ns": "0.9"},                # not a number
    {"a_k_ns": float("nan")},
    {"b_stuck": True},
])
def test_plusargs_refuse_bad_values(change):
    with pytest.raises(logic.LogicError):
        logic.plusargs(dict(NOMINAL, **change))


def test_plusargs_refuse_missing_parameter():
    params = dict(NOMINAL)
    del params["b_m"]
    with pytest.raises(logic.LogicError, match="b_m"):
        logic.plusargs(params)


def test_read_case_skips_comments_and_refuses_garbage(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("# a comment\n+case=good\n\n+rep_m=210\n")
    assert logic.read_case(good) == ["+case=good", "+rep_m=210"]
    bad = tmp_path / "bad.txt"
    bad.write_text("+case=bad\nrep_m 210\n")
    with pytest.raises(logic.LogicError):
        logic.read_case(bad)
    with pytest.raises(logic.LogicError):
        logic.read_case(tmp_path / "missing.txt")


def test_every_case_file_reads():
    files = sorted(CASES.glob("*.txt"))
    assert len(files) >= 5
    for path in files:
        arguments = logic.read_case(path)
        assert f"+case={path.stem}" in arguments


# bench output

RESULT = ("result time_us=873.120 cal_done=1 cal_timeout=0 trim_limit=0 coarse=54 trim_r=42 "
          "trim_a=112 trim_b=12 target_count=4093")
TRACE = ["trace time_us=14.138 coarse=64 trim_r=42 trim_a=42 trim_b=42 count=1064 windows=1 sel=0",
         "trace time_us=151.661 coarse=54 trim_r=42 trim_a=42 trim_b=42 count=4094 windows=4 sel=0"]
CASE = "case try PASS checks=6 failed=0 timeout_flagged=0 a_pct=0.0030"


STEP = "step time_us=1409.7344 coarse=55 idle=0 after_idle_ns=25.60 into_burst_bits=9.88"
RETRIM = ("retrim event=end time_us=3070.542 duration_us=285.140 coarse=54 trim_r=48 trim_a=109 trim_b=38 "
          "offset_a=61 offset_b=-10 a_pct=-0.1468 b_pct=-0.0544")


def test_check_lines_keeps_bench_lines():
    lines = ["bench case x", RESULT, "", "tb/logic_bench.sv:1: $finish called at 1 (1fs)", STEP, RETRIM,
             "bench end"]
    assert logic.check_lines(lines) == ["bench case x", RESULT, STEP, RETRIM, "bench end"]


@pytest.mark.parametrize("lines", [
    ["bench case x", "VVP ERROR: something", "bench end"],
    ["bench case x", "error: calibration did not finish", "bench end"],
    ["bench case x", RESULT],                                   # no end line
])
def test_check_lines_refuses_unknown_or_cut_output(lines):
    with pytest.raises(logic.LogicError):
        logic.check_lines(lines)


def test_parse_result_known_answer():
    result = logic.parse_result([RESULT])
    assert (result["coarse"], result["trim_r"], result["trim_a"], result["trim_b"]) == (54, 42, 112, 12)
    assert result["cal_done"] is True and result["cal_timeout"] is False
    assert result["target_count"] == 4093


@pytest.mark.parametrize("line", [
    RESULT.replace("coarse=54", "coarse=128"),
    RESULT.replace("cal_done=1", "cal_done=2"),
    RESULT.replace("trim_a=112", "trim_a=128"),
    RESULT.replace("trim_a=112", "trim_a=11x"),
    RESULT.replace(" target_count=4093", ""),
    RESULT.replace("trim_b=12", "trim_b"),
])
def test_parse_result_refuses_garbled_line(line):
    with pytest.raises(logic.LogicError):
        logic.parse_result([line])


def test_parse_result_needs_exactly_one_line():
    with pytest.raises(logic.LogicError):
        logic.parse_result([])
    with pytest.raises(logic.LogicError):
        logic.parse_result([RESULT, RESULT])


def test_parse_trace_scales_four_window_sums():
    rows = logic.parse_trace(TRACE)
    assert rows[0] == (14.138, 64, 42, 42, 42, 1064.0)
    assert rows[1][5] == pytest.approx(1023.5)


def test_parse_trace_refuses_bad_windows_and_time_order():
    with pytest.raises(logic.LogicError):
        logic.parse_trace([TRACE[0].replace("windows=1", "windows=2")])
    with pytest.raises(logic.LogicError):
        logic.parse_trace([TRACE[1], TRACE[0]])


def test_parse_case_known_answer_and_consistency():
    case = logic.parse_case([CASE])
    assert case["passed"] and case["checks"] == 6 and case["figures"]["a_pct"] == "0.0030"
    with pytest.raises(logic.LogicError):
        logic.parse_case([CASE.replace("failed=0", "failed=1")])     # PASS with a failure
    with pytest.raises(logic.LogicError):
        logic.parse_case([CASE.replace("PASS", "MAYBE")])


STOP = ("stop time_us=70.000 sim_us=943.120 coarse=54 trim_r=42 trim_a=112 trim_b=12 track_wait=0 "
        "trim_limit=1 rep_pct=-0.05 a_pct=0.00 b_pct=-0.09 retrims=0 retrim_wait_us=0.000")


def test_parse_stops_checks_count_and_times():
    line = STOP
    stops = logic.parse_stops([line], [70.0])
    assert stops == [{"time_us": 70.0, "sim_us": 943.12, "coarse": 54, "trim_r": 42, "trim_a": 112,
                      "trim_b": 12, "track_wait": False, "trim_limit": True, "retrims": 0,
                      "retrim_wait_us": 0.0}]
    with pytest.raises(logic.LogicError):
        logic.parse_stops([line], [70.0, 100.0])
    with pytest.raises(logic.LogicError):
        logic.parse_stops([line], [943.12])
    with pytest.raises(logic.LogicError):
        logic.parse_stops([line.replace(" sim_us=943.120", "")], [70.0])


def test_parse_stops_takes_a_stop_late_by_its_retrim_wait():
    line = STOP.replace("time_us=70.000", "time_us=92.500").replace("retrims=0 retrim_wait_us=0.000",
                                                                    "retrims=3 retrim_wait_us=22.500")
    stop = logic.parse_stops([line], [70.0])[0]
    assert (stop["time_us"], stop["retrims"], stop["retrim_wait_us"]) == (92.5, 3, 22.5)
    # a wait that does not account for the late stop, or a wait the wrong way
    with pytest.raises(logic.LogicError):
        logic.parse_stops([line.replace("retrim_wait_us=22.500", "retrim_wait_us=11.250")], [70.0])
    with pytest.raises(logic.LogicError):
        logic.parse_stops([line.replace("time_us=92.500", "time_us=47.500")], [70.0])


@pytest.mark.parametrize("change", [
    (" retrims=0", ""),
    (" retrim_wait_us=0.000", ""),
    ("retrims=0", "retrims=x"),
    ("retrim_wait_us=0.000", "retrim_wait_us=nan"),
    ("retrims=0", "retrims=-1"),
])
def test_parse_stops_refuses_missing_or_garbled_retrim_fields(change):
    with pytest.raises(logic.LogicError):
        logic.parse_stops([STOP.replace(*change)], [70.0])


def test_parse_reset_adds_up():
    lines = ["reset stage=a unknown=2", "reset stage=b unknown=0",
             "reset unknown_outputs=2 stages=2 release_errors=0"]
    assert logic.parse_reset(lines) == {"unknown_outputs": 2, "stages": 2, "release_errors": 0}
    with pytest.raises(logic.LogicError):
        logic.parse_reset(lines[:1] + lines[2:])
    with pytest.raises(logic.LogicError):
        logic.parse_reset(lines[:2])


# logic bench glue

def test_synthesis_cells_known_answer():
    log = "=== rx_logic ===\n     3913 cells\n  77   $_DFFE_NN0P_\n"
    assert logic_bench.synthesis_cells(log + "\n     3896 cells\n") == 3896
    with pytest.raises(logic_bench.BenchError):
        logic_bench.synthesis_cells("no statistics here")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.synthesis_cells(log + "   2   $_DLATCH_P_\n")


def test_trace_csv_known_answer(tmp_path):
    rows = logic_bench.trace_rows(TRACE)
    assert rows[1]["count_per_1024"] == pytest.approx(1023.5)
    assert rows[1]["windows"] == 4 and rows[0]["oscillator"] == "replica"
    path = tmp_path / "trace.csv"
    logic_bench.write_trace(path, rows)
    with open(path) as handle:
        read = list(csv.DictReader(handle))
    assert read[0]["coarse"] == "64" and float(read[1]["count_per_1024"]) == pytest.approx(1023.5)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.trace_rows([])


def test_case_figures_leave_out_the_check_counts():
    case = logic.parse_case(["case idle PASS checks=18 failed=0 worst_word_margin_ns=3.90 "
                             "worst_word_latency_bits=25.1"])
    assert logic_bench.case_figures(case) == "worst_word_margin_ns=3.90 worst_word_latency_bits=25.1"
    assert logic_bench.case_figures(logic.parse_case(["case r PASS checks=1 failed=0"])) == ""


def test_figure_refuses_missing_number():
    case = logic.parse_case([CASE])
    assert logic_bench.figure(case, "a_pct") == pytest.approx(0.003)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figure(case, "offset_reading_pct")


# Icarus runs, which fail when Icarus is missing

@pytest.fixture(scope="module")
def program(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic_bench")
    return logic.compile_bench(folder)


def run_scenario(program, params, *extra):
    arguments = logic.plusargs(params) + list(extra)
    lines = logic.run_vvp(program.parent, program, arguments, "test.log")
    return lines, logic.parse_case(lines)


@pytest.mark.parametrize("offset", [2.0, -2.0])
def test_counter_reads_a_known_offset(program, offset):
    _, case = run_scenario(program, fixed_clock(offset), "+scenario=offset", "+case=offset",
                           f"+offset_pct={offset}")
    assert case["passed"]
    assert float(case["figures"]["offset_reading_pct"]) == pytest.approx(offset, abs=0.1)


@pytest.mark.parametrize("wrong", [4.0, -2.0])
def test_offset_case_catches_factor_and_sign(program, wrong):
    _, case = run_scenario(program, fixed_clock(2.0), "+scenario=offset", "+case=offset",
                           f"+offset_pct={wrong}")
    assert not case["passed"]


def test_calibrate_from_reset(tmp_path):
    result = logic.calibrate(NOMINAL, tmp_path)
    assert result["cal_done"] and not result["cal_timeout"]
    assert 0 <= result["coarse"] <= 127
    assert abs(result["target_count"] - 4096) < 41
    final = result["trace"][-1]
    assert final[1:5] == (result["coarse"], result["trim_r"], result["trim_a"], result["trim_b"])
    assert (tmp_path / "calibrate.log").is_file()


def test_calibrate_reports_a_dead_oscillator(tmp_path):
    result = logic.calibrate(dict(NOMINAL, a_stuck=1), tmp_path)
    assert result["cal_timeout"] and not result["cal_done"]


def test_worst_tracking_error_in_both_orders(program):
    swapped = dict(NOMINAL)
    for name in ("t0_ns", "k_ns"):
        swapped[f"a_{name}"], swapped[f"b_{name}"] = NOMINAL[f"b_{name}"], NOMINAL[f"a_{name}"]
    worst = []
    for params in (NOMINAL, swapped):
        lines, case = run_scenario(program, params, "+scenario=track", "+case=track",
                                   "+track_until_us=250")
        values = logic.fields(logic.one_line(lines, "frequency"))
        larger = max(abs(float(values["a_pct"])), abs(float(values["b_pct"])))
        assert case["passed"]
        assert float(case["figures"]["worst_ab_pct"]) == pytest.approx(larger, abs=0.002)
        worst.append(larger)
    assert worst[0] == pytest.approx(worst[1], abs=0.002)


def test_track_counts_stops_and_drift_from_cal_done(tmp_path):
    # calibration ends near 873 us, so on the simulator's clock the drift starts near 893 us
    stops = logic.track(dict(NOMINAL, rep_drift_pct=-1, a_drift_pct=-1, b_drift_pct=-1,
                             drift_start_us=20, drift_stop_us=220), tmp_path, [10, 400])
    assert [stop["time_us"] for stop in stops] == [10.0, 400.0]
    assert all(set(stop) == {"time_us", "sim_us", "coarse", "trim_r", "trim_a", "trim_b", "track_wait",
                             "trim_limit", "retrims", "retrim_wait_us"} for stop in stops)
    assert all(stop["retrims"] == 0 and stop["retrim_wait_us"] == 0 for stop in stops)
    cal_done = [stop["sim_us"] - stop["time_us"] for stop in stops]
    print(f"cal_done rose at {cal_done[0]:.3f} us")
    assert 850 < cal_done[0] < 900 and cal_done[1] == pytest.approx(cal_done[0], abs=0.002)
    # 1 % slower moves trim_r up by about five codes from where the first stop found it
    assert 3 <= stops[1]["trim_r"] - stops[0]["trim_r"] <= 7


def test_track_raises_when_cal_done_never_rises(tmp_path):
    with pytest.raises(logic.LogicError, match="cal_done never rose"):
        logic.track(dict(NOMINAL, a_stuck=1), tmp_path, [100.0])


@pytest.mark.parametrize("stops", [[], [-5.0], [0.0], [300.0, 100.0], [float("nan")]])
def test_track_refuses_bad_stops(tmp_path, stops):
    with pytest.raises(logic.LogicError):
        logic.track(NOMINAL, tmp_path, stops)


def test_reset_leaves_no_unknown_output(tmp_path):
    result = logic.reset_test(tmp_path)
    assert result["unknown_outputs"] == 0 and result["release_errors"] == 0


def test_a_missing_program_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.run_vvp(tmp_path, tmp_path / "missing.vvp", [], "missing.log")


# eight-bit offsets

def follower_70_params():
    """Parameters of the case with A 70 codes above the replica, as its file holds them."""
    params = {}
    for argument in logic.read_case(CASES / "follower_offset_70.txt"):
        name, value = argument[1:].split("=", 1)
        if name in logic.REQUIRED:
            params[name] = float(value)
    return params


@pytest.mark.parametrize("wanted, passes", [(70, True), (-58, False), (69, False)])
def test_offset_of_70_is_stored_without_wrap(program, wanted, passes):
    # -58 is +70 wrapped in seven bits
    lines, case = run_scenario(program, follower_70_params(), "+scenario=calibrate", "+case=offset",
                               f"+expect_offset_a={wanted}", "+expect_offset_b=-30")
    result = logic.parse_result(lines)
    assert (result["trim_r"], result["trim_a"], result["trim_b"]) == (42, 112, 12)
    assert case["passed"] is passes


# case files from their generator

def derive_module():
    import importlib.util
    spec = importlib.util.spec_from_file_location("derive", CASES / "derive.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_case_files_are_as_derived():
    derive = derive_module()
    written = derive.written()
    assert len(written) == 17
    for name, text in written.items():
        print(f"comparing {name}")
        assert (CASES / name).read_text() == text


def test_derive_rules_known_answers():
    derive = derive_module()
    osc = derive.at(0.61, 112)
    assert derive.error_pct(osc, 54, 112) == pytest.approx(0.0, abs=1e-9)
    assert derive.trim_needed(osc, 54) == pytest.approx(112.0, abs=1e-6)
    # the nearer of the bracketing pair, and how clearly, in both orders
    assert derive.nearest([4080.0, 4094.0, 4103.0])[:2] == (1, pytest.approx(5.0))
    assert derive.nearest([4103.0, 4094.0, 4080.0])[:2] == (1, pytest.approx(5.0))
    assert derive.nearest([4090.0, 4101.0])[0] == 1


@pytest.mark.parametrize("trim_a, expected", [(118, False), (119, True), (9, False), (8, True)])
def test_derive_trim_limit_rule(trim_a, expected):
    derive = derive_module()
    calibration = derive.Calibration(54, {"rep": 42, "a": trim_a, "b": 42}, {}, {}, 2, 2.1, 8.0, ())
    assert derive.trim_limit(calibration) is expected


# idle window around the shortest gap

def idle_window(program, *extra):
    return run_scenario(program, NOMINAL, "+scenario=idle_window", "+case=idle_window",
                        "+idle_lead_bits=4", *extra)


@pytest.mark.parametrize("half", [1, 0])
def test_idle_window_holds_at_the_early_edge(program, half):
    _, case = idle_window(program, f"+half={half}", "+idle_rise_bits=28", "+gap_bits=48",
                          "+alignments=16")
    assert case["passed"], case
    assert case["figures"]["words_before_stop"] == "16"
    assert case["figures"]["word_positions"] == "16"
    assert float(case["figures"]["worst_word_margin_ns"]) > 0


def test_idle_window_catches_a_word_left_behind(program):
    # the old 14-bit idle edge stops the clock before the last word leaves in most alignments
    lines, case = idle_window(program, "+half=1", "+idle_rise_bits=14", "+gap_bits=32",
                              "+alignments=16")
    assert not case["passed"]
    late = [line for line in logic.lines_of(lines, "check") if "FAIL: alignment" in line]
    assert len(late) == 16 - int(case["figures"]["words_before_stop"]) >= 6
    assert float(case["figures"]["worst_word_margin_ns"]) < 0


def test_idle_window_catches_missing_alignments(program):
    lines, case = idle_window(program, "+half=1", "+idle_rise_bits=28", "+gap_bits=48",
                              "+alignments=8")
    assert not case["passed"] and case["failed"] == 1
    assert case["figures"]["word_positions"] == "8"
    assert any("FAIL: last bit at 8 of 16 word positions" in line for line in lines)


# coarse steps at the shortest gap

FAULTS = logic.ROOT / "tests" / "cases" / "logic_faults"
TRAFFIC_FULL = ["+scenario=track", "+case=traffic", "+half=0", "+traffic=min_gap", "+burst_bits=2001",
                "+gap_bits=48", "+idle_rise_bits=28", "+idle_lead_bits=4", "+track_until_us=700"]
SLOWING = dict(NOMINAL, rep_drift_pct=-3, a_drift_pct=-3, b_drift_pct=-3, drift_start_us=30,
               drift_stop_us=230)


def steps_of(lines):
    return [logic.fields(line) for line in logic.lines_of(lines, "step")]


def test_coarse_step_lands_two_reference_periods_after_idle(program):
    lines, case = run_scenario(program, SLOWING, *TRAFFIC_FULL)
    steps = steps_of(lines)
    assert case["passed"] and len(steps) >= 2
    # idle is high for exactly two reference periods, so the step comes 25.6 ns after the second
    # sample, which the 0.4 ns early idle edges put 3.9 to 10.9 bits into the next burst
    assert all(float(step["after_idle_ns"]) == pytest.approx(25.6, abs=0.01) for step in steps)
    assert all(3.8 < float(step["into_burst_bits"]) < 11.0 for step in steps)
    assert float(case["figures"]["latest_step_bits"]) == pytest.approx(
        max(float(step["into_burst_bits"]) for step in steps), abs=0.06)


def test_a_late_coarse_step_fails(tmp_path, monkeypatch):
    late = patched_program(tmp_path, monkeypatch, "coarse_step_late.patch")
    lines, case = run_scenario(late, SLOWING, *TRAFFIC_FULL)
    steps = steps_of(lines)
    assert steps and all(float(step["after_idle_ns"]) == pytest.approx(38.4, abs=0.01) for step in steps)
    assert not case["passed"]
    assert any("FAIL" in line and "after idle was last sampled high" in line
               for line in logic.lines_of(lines, "check"))


# PRBS7 across burst ends

def patched_program(tmp_path, monkeypatch, patch_name):
    """The bench compiled on a copy of the logic with a deliberate test bug."""
    copy = tmp_path / "copy"
    shutil.copytree(logic.RTL_FOLDER, copy / "rtl")
    with open(FAULTS / patch_name) as patch:
        subprocess.run(["patch", "-p1", "-d", str(copy)], stdin=patch, check=True,
                       capture_output=True)
    monkeypatch.setattr(logic, "RTL_FOLDER", copy / "rtl")
    return logic.compile_bench(tmp_path / "bench")


def prbs_bursts(program, half, *extra):
    lines, case = run_scenario(program, NOMINAL, "+scenario=prbs_bursts", "+case=prbs_bursts",
                               f"+half={half}", "+idle_rise_bits=28", "+idle_rise_late_bits=34",
                               "+idle_lead_bits=4", "+gap_bits=48", "+alignments=16", *extra)
    reads = [int(line.split("PRBS_ERRORS ")[1].split(",")[0])
             for line in logic.lines_of(lines, "alignment")]
    return lines, case, reads


@pytest.mark.parametrize("half", [1, 0])
def test_prbs_bursts_count_one_flipped_bit_exactly(program, half):
    _, case, reads = prbs_bursts(program, half)
    assert case["passed"] and reads == [0] * 32
    _, case, reads = prbs_bursts(program, half, "+flip_from_end_bits=48")
    assert reads == [1] * 32
    assert not case["passed"] and case["failed"] == 32
    assert case["figures"]["worst_prbs_errors"] == "1"


# code writes while the loop tracks

def override_case(program):
    lines = logic.run_vvp(program.parent, program, logic.read_case(CASES / "trim_r_override.txt"),
                          "override.log")
    return lines, logic.parse_case(lines)


def test_trim_r_override_moves_band_and_offsets(program):
    lines, case = override_case(program)
    assert case["passed"], [line for line in lines if "FAIL" in line]
    assert any("band centre moves to 44, reads 44" in line for line in lines)
    assert any("OFFSETS read 18 and 6" in line for line in lines)


def test_a_write_that_loses_to_a_move_fails(tmp_path, monkeypatch):
    racing = patched_program(tmp_path, monkeypatch, "write_loses_to_move.patch")
    lines, case = override_case(racing)
    failed = [line for line in logic.lines_of(lines, "check") if "FAIL" in line]
    print("\n".join(failed))
    assert not case["passed"]
    assert any("trim_r kept at 44 (now 43)" in line for line in failed)
    assert any("offsets 18 and 6 match trim_a 62 and trim_b 49 against trim_r 43" in line for line in failed)


def test_prbs_bursts_catch_a_checker_blind_to_freeze(tmp_path, monkeypatch):
    blind = patched_program(tmp_path, monkeypatch, "prbs_gap_ignored.patch")
    _, case, reads = prbs_bursts(blind, 1)
    assert not case["passed"]
    assert len(reads) == 32 and min(reads) > 0


# retrim of A and B while the loop tracks

def case_params(name):
    """Oscillator parameters of a case file, as the runner takes them."""
    params = {}
    for argument in logic.read_case(CASES / f"{name}.txt"):
        key, value = argument[1:].split("=", 1)
        if key in logic.PARAMETERS:
            params[key] = float(value)
    return params


def burst_case(program):
    lines = logic.run_vvp(program.parent, program, logic.read_case(CASES / "retrim_burst_arrives.txt"),
                          "burst.log")
    return lines, logic.parse_case(lines)


def test_retrim_survives_a_burst(program):
    lines, case = burst_case(program)
    assert case["passed"], [line for line in lines if "FAIL" in line]
    retrims = [logic.fields(line) for line in logic.lines_of(lines, "retrim")]
    events = [values["event"] for values in retrims]
    assert events[:2] == ["start", "end"] and events == ["start", "end"] * (len(events) // 2) + ["start"] * (len(events) % 2)
    assert all(int(values["offset_a"]) == int(values["trim_a"]) - int(values["trim_r"]) for values in retrims)
    assert int(case["figures"]["retrims"]) == len(events) // 2


def test_a_retrim_hold_that_ignores_idle_fails(tmp_path, monkeypatch):
    ungated = patched_program(tmp_path, monkeypatch, "retrim_hold_ungated.patch")
    lines, case = burst_case(ungated)
    failed = [line for line in logic.lines_of(lines, "check") if "FAIL" in line]
    print("\n".join(failed))
    assert not case["passed"]
    assert any("hold_a falls" in line for line in failed)


def test_track_waits_for_a_retrim_at_a_stop(tmp_path):
    # the first retrim of this case starts near 1417 us after cal_done and lasts about 430 us
    params = dict(case_params("retrim_burst_arrives"), retrim_delay_us=50)
    stops = logic.track(params, tmp_path, [1000.0, 1600.0])
    print(stops)
    assert stops[0]["retrims"] == 0 and stops[0]["retrim_wait_us"] == 0
    assert stops[1]["retrims"] == 1 and 0 < stops[1]["retrim_wait_us"] < 600
    assert stops[1]["time_us"] == pytest.approx(1600.0 + stops[1]["retrim_wait_us"], abs=0.01)


# listed misses

def test_listed_misses_read_with_their_reasons(tmp_path):
    print("a listed miss names a case and its reason, and comments are skipped")
    path = tmp_path / "listed_misses"
    path.write_text("# comment\n\ncase_b   B reached 0.6 %\ncase_a reason two\n")
    assert logic_bench.read_misses(path, {"case_a", "case_b", "case_c"}) == {
        "case_b": "B reached 0.6 %", "case_a": "reason two"}


@pytest.mark.parametrize("text", ["case_a\n", "case_x some reason\n", "case_a one\ncase_a two\n"])
def test_listed_misses_refuse_a_bare_unknown_or_repeated_case(tmp_path, text):
    print(f"refused: {text!r}")
    path = tmp_path / "listed_misses"
    path.write_text(text)
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_misses(path, {"case_a"})


def test_listed_misses_refuse_a_missing_list(tmp_path):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_misses(tmp_path / "none", {"case_a"})


@pytest.mark.parametrize("order", [["good", "bad", "listed", "mended"], ["mended", "listed", "bad", "good"]])
def test_failures_count_unlisted_misses_and_mended_cases(order):
    print("an unlisted failure and a listed case that passes both fail the bench, in any order")
    verdicts = {"good": True, "bad": False, "listed": False, "mended": True}
    passed = {name: verdicts[name] for name in order}
    unlisted, mended = logic_bench.count_failures(passed, {"listed": "why", "mended": "why"})
    assert unlisted == ["bad"] and mended == ["mended"]
    assert logic_bench.count_failures(passed, {}) == (["bad", "listed"] if order[0] == "good" else ["listed", "bad"], [])

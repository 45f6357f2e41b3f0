"""Tests of the drift bench's sample, residual and stops"""

import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import drift, trim
from benches.drift import DriftError
from model import oscillator
from spice import ngspice

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import replica_match  # noqa: E402

FF = 1e-15
HEADER = ROOT / "tests" / "fixtures" / "drift" / "header_slow.spice"
CELLS = ROOT / "tests" / "cases" / "drift" / "ring_cells.spice"


# sample header

def test_sample_header_switches_mismatch_on_and_sets_the_seed():
    print("the slow header that signoff wrote, as sample 4")
    text = HEADER.read_text()
    sample = drift.sample_header(text, 4)
    changed = [(old, new) for old, new in zip(text.splitlines(), sample.splitlines()) if old != new]
    assert changed == [(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1"), (".option seed=1 ", ".option seed=4 ")]
    assert len(sample.splitlines()) == len(text.splitlines())


def test_sample_header_keeps_a_switch_already_on_and_other_parameters():
    text = ".param MC_PR_SWITCH=0 MC_MM_SWITCH=1 corner_factor=1\n.options reltol=1e-4 seed=7\n.temp 27\n"
    sample = drift.sample_header(text, 12)
    assert sample.splitlines() == [".param MC_PR_SWITCH=0 MC_MM_SWITCH=1 corner_factor=1",
                                   ".options reltol=1e-4 seed=12", ".temp 27"]


def test_sample_header_fails_without_a_switch_to_turn():
    print("a header with no mismatch switch, or two, fails")
    text = HEADER.read_text()
    with pytest.raises(DriftError, match="0 .param lines"):
        drift.sample_header(text.replace(".param MC_MM_SWITCH=0\n", ""), 1)
    with pytest.raises(DriftError, match="2 .param lines"):
        drift.sample_header(text + ".param MC_MM_SWITCH=0\n", 1)
    with pytest.raises(DriftError, match="0 .param lines"):
        drift.sample_header(text.replace(".param MC_MM_SWITCH=0", "* MC_MM_SWITCH=0"), 1)


def test_sample_header_fails_on_a_garbled_switch_or_seed():
    text = HEADER.read_text()
    with pytest.raises(DriftError, match="unreadable mismatch switch"):
        drift.sample_header(text.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH={x}"), 1)
    with pytest.raises(DriftError, match="0 .option lines"):
        drift.sample_header(text.replace(".option seed=1 ", ""), 1)
    with pytest.raises(DriftError, match="2 .option lines"):
        drift.sample_header(text + ".option seed=3\n", 1)
    for seed in (0, -1, 1.5, True, "2"):
        with pytest.raises(DriftError, match="positive whole number"):
            drift.sample_header(text, seed)


# conditions of the search

def test_corner_condition_reads_signoff_variables():
    assert drift.corner_condition({"SIGNOFF_VDD": "1.71", "SIGNOFF_TEMP": "85"}) == (1.71, 85.0)
    with pytest.raises(DriftError, match="SIGNOFF_TEMP is not set"):
        drift.corner_condition({"SIGNOFF_VDD": "1.71"})
    with pytest.raises(DriftError, match="not a number"):
        drift.corner_condition({"SIGNOFF_VDD": "1.71 V", "SIGNOFF_TEMP": "85"})
    with pytest.raises(DriftError, match="not finite"):
        drift.corner_condition({"SIGNOFF_VDD": "nan", "SIGNOFF_TEMP": "85"})


@pytest.mark.parametrize("vdd, temp, name", [(1.71, 85.0, "hot"), (1.89, -40.0, "cold"), (1.8, 27.0, "middle"),
                                             (1.76, 60.0, "hot"), (1.85, -10.0, "cold")])
def test_search_runs_at_the_condition_nearest_the_corner(vdd, temp, name):
    print(f"corner at {vdd} V and {temp:g} C searches at {name}")
    assert drift.nearest_condition(vdd, temp) == name


def test_nearest_condition_refuses_a_missing_corner():
    with pytest.raises(DriftError):
        drift.nearest_condition(math.nan, 27.0)


# offset and pick

def test_offset_of_a_known_ratio():
    print("A 2 % above the replica reads +2 %, the replica 2 % above A reads -1.96 %")
    assert drift.offset_pct({"rep": 625e6, "a": 1.02 * 625e6, "b": 625e6}) == pytest.approx(2.0, abs=1e-9)
    assert drift.offset_pct({"rep": 1.02 * 625e6, "a": 625e6, "b": 625e6}) == pytest.approx(-1.9608, abs=1e-4)
    assert drift.ratio_pct({"a": 600e6, "b": 612e6}, "b", "a") == pytest.approx(2.0, abs=1e-9)


def test_offset_refuses_garbled_runs():
    with pytest.raises(KeyError):
        drift.offset_pct({"rep": 625e6})
    for value in (0.0, -625e6, math.nan, math.inf, "625e6", None):
        with pytest.raises(DriftError):
            drift.offset_pct({"rep": 625e6, "a": value})


@pytest.mark.parametrize("order", [(1, 2, 3, 4, 5), (5, 4, 3, 2, 1), (3, 1, 5, 2, 4)])
def test_pick_takes_the_largest_offset_in_any_order(order):
    values = {1: 0.4, 2: -1.7, 3: 1.2, 4: -0.1, 5: 1.69}
    print("the largest magnitude wins whatever its sign or place")
    assert drift.pick_sample({seed: values[seed] for seed in order}) == 2
    values[5] = 1.71
    assert drift.pick_sample({seed: values[seed] for seed in order}) == 5


def test_pick_takes_the_lowest_seed_on_a_tie():
    assert drift.pick_sample({4: -1.5, 2: 1.5, 3: 0.2}) == 2
    assert drift.pick_sample({2: 1.5, 4: -1.5}) == 2


def test_pick_refuses_no_or_garbled_offsets():
    with pytest.raises(DriftError):
        drift.pick_sample({})
    with pytest.raises(DriftError, match="sample 3"):
        drift.pick_sample({1: 0.2, 3: math.nan})


def write_sample_tables(folder, offsets, b_offsets=None):
    """Search tables whose A runs offsets[seed] % above the replica, B b_offsets[seed] %."""
    from tests.test_trim import held_clocks, write_table

    b_offsets = b_offsets or {seed: 0.0 for seed in offsets}
    for seed, offset in offsets.items():
        run = drift.search_run(seed, "hot")
        rows = held_clocks(run, 600e6, 600e6 * (1 + offset / 100), 600e6 * (1 + b_offsets[seed] / 100))
        write_table(Path(folder) / f"{run.name}.txt", rows)


def test_search_tables_give_the_pick(tmp_path):
    offsets = {1: 0.5, 2: -2.5, 3: 1.0, 4: 2.0, 5: -0.2}
    write_sample_tables(tmp_path, offsets)
    found = {seed: drift.offset_pct(trim.read_run(tmp_path, drift.search_run(seed, "hot"))) for seed in offsets}
    for seed, offset in offsets.items():
        assert found[seed] == pytest.approx(offset, abs=0.01)
    assert drift.pick_sample(found) == 2


def test_search_run_is_the_sweeps_first_locating_run():
    print("the search run repeats the sweep's first locating run, so the two can be compared")
    for name, (vdd, temp) in drift.CONDITIONS.items():
        run = drift.search_run(3, name)
        locate = trim.locate_runs(vdd, temp)[0]
        assert run.name == "seed_3"
        assert (run.coarse, run.trims, run.stop_s, run.vdd, run.temp) == \
            (locate.coarse, locate.trims, locate.stop_s, locate.vdd, locate.temp)


def test_search_deck_sources_every_sample_in_one_process(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.read_text())
    decks = [drift.sample_deck(tmp_path, seed, header.read_text(), tmp_path / "cells.spice", "* body")
             for seed in drift.SEEDS]
    text = drift.search_text(decks, [[f"echo {seed}"] for seed in drift.SEEDS])
    lines = text.splitlines()
    assert lines[:2] == ["* mismatch samples", ".control"] and lines[-3:] == ["quit", ".endc", ".end"]
    assert [line for line in lines if line.startswith("source ")] == [f"source {deck}" for deck in decks]
    assert lines.count("remcirc") == len(drift.SEEDS)
    for seed, deck in zip(drift.SEEDS, decks):
        included = deck.read_text().splitlines()[1].split()[1]
        assert f".option seed={seed} " in Path(included).read_text()
        assert ".param MC_MM_SWITCH=1" in Path(included).read_text()
    with pytest.raises(ValueError):
        drift.search_text(decks, [["op"]])


# sample check

def runs(a, b, rep=625e6):
    return {"rep": rep, "a": a, "b": b}


PICKED = runs(640e6, 615e6)


def test_sample_check_passes_the_picked_sample():
    print("A loaded: B against the replica repeats; the replica loaded: A against B repeats")
    cases = {"on_a": runs(635e6, 615e6), "on_replica": runs(640e6 * 0.995, 615e6 * 0.995, 625e6 * 0.99)}
    found = drift.check_sample(PICKED, cases)
    assert found["on_a"][0] == pytest.approx(0.0, abs=1e-9)
    assert found["on_a"][1] == pytest.approx(100 * (635 - 640) / 615, abs=1e-6)
    assert found["on_replica"][0] == pytest.approx(0.0, abs=1e-9)
    assert found["on_replica"][1] == pytest.approx(100 * 625 / 640 * (0.99 / 0.995 - 1), abs=1e-6)


@pytest.mark.parametrize("case", ["on_a", "on_replica"])
def test_sample_check_fails_on_another_sample(case):
    print(f"an oscillator that the residual {case} leaves alone moves by 0.1 %: another sample")
    cases = {"on_a": runs(635e6, 615e6), "on_replica": runs(640e6, 615e6, 620e6)}
    if case == "on_a":
        cases[case] = runs(635e6, 615e6 * 1.001)
    else:
        cases[case] = runs(640e6 * 1.001, 615e6, 620e6)
    with pytest.raises(DriftError, match="does not run on the sample picked"):
        drift.check_sample(PICKED, cases)


@pytest.mark.parametrize("case", ["on_a", "on_replica"])
def test_sample_check_fails_when_the_residual_does_not_slow(case):
    cases = {"on_a": runs(635e6, 615e6), "on_replica": runs(640e6, 615e6, 620e6)}
    cases[case] = runs(641e6, 615e6) if case == "on_a" else runs(640e6, 615e6, 626e6)
    with pytest.raises(DriftError, match="should slow"):
        drift.check_sample(PICKED, cases)


def test_sample_check_refuses_a_missing_case():
    with pytest.raises(DriftError, match="on_replica"):
        drift.check_sample(PICKED, {"on_a": runs(635e6, 615e6)})


# ring residual

def test_stage_capacitance_of_the_pair_and_the_replica():
    print("each stage sums its nodes' capacitors, read from its own cell only")
    text = CELLS.read_text()
    pair = drift.stage_farads(drift.subckt_lines(text, "gated_osc_pair"), drift.RING_STAGES)
    expected = {"g1_a": 40, "s1a_a": 8, "s1_a": 26, "g2_a": 15, "s2a_a": 5, "s2_a": 25, "end_a": 2}
    assert pair == pytest.approx({stage: value * FF for stage, value in expected.items()}, rel=1e-9)
    farads, _, _ = drift.ring_residual(text, "on_a")
    assert farads == pair
    replica = {replica_match.replica_net(stage): value for stage, value in
               {"g1_a": 12, "s1a_a": 4, "s1_a": 9, "g2_a": 6, "s2a_a": 3, "s2_a": 7.5, "end_a": 1}.items()}
    with pytest.raises(DriftError, match="below the smallest gate"):
        drift.ring_residual(text, "on_replica")
    stages = {replica_match.replica_net(stage): tuple(map(replica_match.replica_net, nets))
              for stage, nets in drift.RING_STAGES.items()}
    found = drift.stage_farads(drift.subckt_lines(text, "replica_osc"), stages)
    assert found == pytest.approx({stage: value * FF for stage, value in replica.items()}, rel=1e-9)


def test_stage_capacitance_refuses_a_missing_net():
    lines = drift.subckt_lines(CELLS.read_text(), "gated_osc_pair")
    stages = {**drift.RING_STAGES, "s1_a": ("s1_a", "s1b_a_tn", "s1c_a_tn")}
    with pytest.raises(DriftError, match="no net s1c_a_tn"):
        drift.stage_farads(lines, stages)
    with pytest.raises(DriftError, match="no net g1_r"):
        drift.stage_farads(lines, {"g1_r": ("g1_r",)})


def test_stage_capacitance_refuses_a_bare_stage_output():
    lines = [line for line in drift.subckt_lines(CELLS.read_text(), "gated_osc_pair") if not line.startswith("Cw11 ")]
    with pytest.raises(DriftError, match="no extracted capacitance on end_a"):
        drift.stage_farads(lines, drift.RING_STAGES)


@pytest.mark.parametrize("line", ["Cw5 s1a_a_tn vss 3ff", "Cw5 s1a_a_tn vss", "Cw5 s1a_a_tn vss 3 fF"])
def test_stage_capacitance_refuses_a_garbled_capacitor(line):
    lines = [line if text.startswith("Cw5 ") else text
             for text in drift.subckt_lines(CELLS.read_text(), "gated_osc_pair")]
    with pytest.raises(DriftError, match="capacitor line"):
        drift.stage_farads(lines, drift.RING_STAGES)


def test_subckt_lines_find_one_definition():
    text = CELLS.read_text()
    lines = drift.subckt_lines(text, "replica_osc")
    assert lines[0].startswith(".subckt replica_osc") and lines[-1] == ".ends replica_osc"
    with pytest.raises(DriftError, match="0 definitions"):
        drift.subckt_lines(text, "bias_dac")
    with pytest.raises(DriftError, match="2 definitions"):
        drift.subckt_lines(text + "\n.subckt replica_osc a\n.ends\n", "replica_osc")
    with pytest.raises(DriftError, match="no .ends"):
        drift.subckt_lines(text.replace(".ends replica_osc", ""), "replica_osc")


STAGES = {"g1_a": 66.0, "s1a_a": 36.8, "s1_a": 60.2, "g2_a": 43.3, "s2a_a": 32.9, "s2_a": 53.4, "end_a": 15.7}


@pytest.mark.parametrize("order", [list(STAGES), list(STAGES)[::-1]])
def test_residual_spreads_one_percent_over_the_heaviest_stages(order):
    print("1 % of 308.3 fF goes on the four heaviest stages, each at least the smallest gate")
    farads = {stage: STAGES[stage] * FF for stage in order}
    plan = drift.residual_plan(farads)
    assert set(plan) == {"g1_a", "s1_a", "s2_a", "g2_a"}
    assert sum(plan.values()) == pytest.approx(0.01 * 308.3 * FF, rel=1e-9)
    assert plan["g1_a"] == pytest.approx(0.01 * 308.3 * 66.0 / 222.9 * FF, rel=1e-9)
    assert plan["g1_a"] / plan["g2_a"] == pytest.approx(66.0 / 43.3, rel=1e-9)
    assert min(plan.values()) >= drift.SMALLEST_GATE_F


def test_residual_grows_with_the_share_and_the_ring():
    farads = {stage: value * FF for stage, value in STAGES.items()}
    plan = drift.residual_plan(farads, share=0.02)
    assert sum(plan.values()) == pytest.approx(0.02 * 308.3 * FF, rel=1e-9)
    assert len(plan) > 4
    doubled = drift.residual_plan({stage: 2 * value for stage, value in farads.items()})
    assert sum(doubled.values()) == pytest.approx(2 * sum(drift.residual_plan(farads).values()), rel=1e-9)


def test_residual_on_equal_stages_breaks_ties_by_name():
    plan = drift.residual_plan({"b": 60 * FF, "a": 60 * FF, "c": 60 * FF})
    assert list(plan) == ["a", "b", "c"] and plan["a"] == pytest.approx(0.6 * FF)
    plan = drift.residual_plan({"b": 60 * FF, "a": 60 * FF, "c": 60 * FF}, smallest=1.0 * FF)
    assert list(plan) == ["a"] and plan["a"] == pytest.approx(1.8 * FF)


def test_residual_refuses_a_ring_too_light_or_garbled():
    with pytest.raises(DriftError, match="below the smallest gate"):
        drift.residual_plan({"g1_a": 40 * FF, "s1_a": 10 * FF})
    for farads in ({}, {"g1_a": math.nan}, {"g1_a": -1 * FF, "s1_a": 90 * FF}, {"g1_a": 0.0}):
        with pytest.raises(DriftError):
            drift.residual_plan(farads)


def test_residual_lines_are_kit_gates_on_nets_inside_the_instance():
    plan = {"g1_a": 0.912 * FF, "s1_a": 0.833 * FF}
    lines = drift.residual_lines(plan, "xosc")
    assert [line.split()[:5] for line in lines] == [
        ["xresidual_g1_a", "0", "xosc.g1_a", "0", "0"], ["xresidual_s1_a", "0", "xosc.s1_a", "0", "0"]]
    for line, farads in zip(lines, plan.values()):
        # read back through the replica's own reader, ground named as inside a cell
        words = ["vss" if word == "0" else word for word in line.split()]
        name, key, value = replica_match.device_load(" ".join(words))
        assert key == ("vss", line.split()[2])
        assert value == pytest.approx(farads, rel=0.03)
        assert value == pytest.approx(drift.gate_load_farads(farads), rel=1e-9)
        assert "sky130_fd_pr__nfet_01v8 " in line and "cap" not in line.split("$")[0]


def test_residual_follows_every_device_of_the_circuit():
    print("the residual comes last in the deck, after every device of the circuit")
    lines = drift.circuit_body(1.8, ["xresidual_g1_r 0 xrep.g1_r 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3"]).splitlines()
    devices = [index for index, line in enumerate(lines) if line[:1].lower() in "xvrcil"]
    assert lines[devices[-1]].startswith("xresidual_g1_r")
    assert lines[:len(trim.circuit(1.8).splitlines())] == trim.circuit(1.8).splitlines()


# mismatch draws in ngspice

KIT_MODELS = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
              "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
              "continuous/models_fet.spice", "continuous/models_capacitors.spice", "corners/tt.spice"]
SMALL_CELLS = """.subckt stage g out vdd vss
xn out g mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
rload vdd out 10k
rmid mid vss 1k
.ends
"""
SMALL_BODY = "vdd vdd 0 1.8\nvg g 0 0.9\nx1 g o1 vdd 0 stage\nx2 g o2 vdd 0 stage\nx3 g o3 vdd 0 stage"
PRINT = ["op", "print v(o1) v(o2) v(o3)"]


@pytest.fixture(scope="module")
def small_kit(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mismatch")
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    header = ["* tt", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
              ".param process_mc_factor=1", ".param mismatch_factor=1"]
    header += [f".include {kit / name}" for name in KIT_MODELS] + [".option seed=1 ", ".temp 27"]
    (folder / "cells.spice").write_text(SMALL_CELLS)
    return folder, "\n".join(header) + "\n"


def outputs(log):
    return ngspice.parse_measures(log, ["v(o1)", "v(o2)", "v(o3)"])


def batch(folder, name, header_text, seed, body):
    (folder / f"{name}_header.spice").write_text(drift.sample_header(header_text, seed))
    text = (f"* {name}\n.include {folder / name}_header.spice\n.include {folder / 'cells.spice'}\n{body}\n"
            ".control\n" + "\n".join(PRINT) + "\n.endc\n.end\n")
    return outputs(ngspice.run_text(folder, name, text))


def test_search_process_draws_what_a_batch_run_draws(small_kit):
    print("samples 1, 2 and 1 again sourced in one process draw as separate batch runs do")
    folder, header_text = small_kit
    alone = {seed: batch(folder, f"batch_{seed}", header_text, seed, SMALL_BODY) for seed in (1, 2)}
    assert alone[1] != alone[2]
    decks = [drift.sample_deck(folder, seed, header_text, folder / "cells.spice", SMALL_BODY) for seed in (1, 2)]
    log = ngspice.run_text(folder, "search", drift.search_text(decks + decks[:1], [PRINT] * 3))
    printed = [line for line in log.splitlines() if line.startswith("v(o")]
    assert len(printed) == 9
    for index, seed in enumerate((1, 2, 1)):
        assert outputs("\n".join(printed[3 * index:3 * index + 3])) == alone[seed]


def test_residual_at_the_end_keeps_every_other_draw(small_kit):
    print("a gate load after the circuit leaves its draws alone, one before it moves them")
    folder, header_text = small_kit
    plain = batch(folder, "plain", header_text, 3, SMALL_BODY)
    load = drift.residual_lines({"mid": 0.9 * FF}, "x1")
    after = batch(folder, "after", header_text, 3, SMALL_BODY + "\n" + "\n".join(load))
    before = batch(folder, "before", header_text, 3, "\n".join(load) + "\n" + SMALL_BODY)
    assert after == plain
    assert before != plain


# stops

def test_stops_count_from_cal_done():
    print("the first stop follows one four-window sum of tracking and comes before the drift")
    sum_us = 4 * 1024 / 78.125
    for direction in drift.DIRECTIONS:
        (_, half, first), (_, full, second) = drift.legs(direction)
        assert sum_us < first[0] < drift.DRIFT_START_US < half < full
        assert first[0] == drift.CALIBRATED_US and min(first + second) > 0
        assert half - drift.DRIFT_START_US == drift.FULL_RAMP_US / 2


def stop(time_us, trim_r, trim_a, trim_b, coarse=40, retrims=0, retrim_wait_us=0.0):
    return {"time_us": time_us, "coarse": coarse, "trim_r": trim_r, "trim_a": trim_a, "trim_b": trim_b,
            "retrims": retrims, "retrim_wait_us": retrim_wait_us}


def test_stored_offsets_come_from_the_calibrated_stop():
    stops = [stop(70.0, 43, 70, 41), stop(10170.0, 38, 65, 36), stop(20170.0, 37, 64, 35)]
    assert drift.stored_offsets(stops) == (27, -2)
    assert drift.stored_offsets(stops[::-1]) == (27, -2)
    with pytest.raises(DriftError):
        drift.stored_offsets(stops[1:])


def test_retrims_add_each_tracks_last_count():
    print("each track counts its retrims from its own calibration, so the direction adds the last count of each")
    stops = [dict(leg="middle", retrims=count) for count in (0, 1, 2)] + [dict(leg="hot", retrims=count) for count in (0, 3)]
    assert drift.retrims(stops) == 5
    assert drift.retrims(stops[3:] + stops[:3]) == 5
    with pytest.raises(DriftError):
        drift.retrims([])
    with pytest.raises(KeyError):
        drift.retrims([{"leg": "hot"}])


ERRORS = {"on_a": {"rep": [0.1, -0.2], "a": [0.3, -0.55], "b": [0.2, 0.1]},
          "on_replica": {"rep": [0.05, 0.3], "a": [0.5, 0.2], "b": [-0.35, 0.1]}}


@pytest.mark.parametrize("order", [["on_a", "on_replica"], ["on_replica", "on_a"]])
def test_worst_over_both_cases(order):
    print("the worst of each oscillator over both cases keeps its sign")
    found = drift.worst_of_cases({case: ERRORS[case] for case in order})
    assert found == {"a": -0.55, "b": -0.35, "rep": 0.3}


def test_worst_over_cases_refuses_a_missing_oscillator_or_case():
    with pytest.raises(DriftError):
        drift.worst_of_cases({})
    with pytest.raises(KeyError):
        drift.worst_of_cases({"on_a": ERRORS["on_a"], "on_replica": {"a": [0.1], "b": [0.1]}})
    with pytest.raises(DriftError):
        drift.worst_of_cases({"on_a": {"a": [math.nan], "b": [0.1], "rep": [0.1]}})


def test_stop_errors_in_order_with_the_model_beside(capsys):
    fit = oscillator.Oscillator(0.4, 1.2, 0.8, 210.0)
    fits = {name: fit for name in trim.NAMES}
    sweeps = {name: (fits, 0.01, {}) for name in drift.CONDITIONS}
    tracks = {"down": [{**stop(70.0, 42, 42, 42), "condition": "cold", "track_wait": False, "trim_limit": False}],
              "up": [{**stop(21170.0, 42, 42, 42, retrims=4, retrim_wait_us=120.0), "condition": "cold",
                     "track_wait": True, "trim_limit": False}]}
    found = {"down": [runs(625e6 * 1.002, 625e6 * 0.997, 625e6 * 1.001)],
             "up": [runs(625e6 * 0.994, 625e6, 625e6)]}
    errors = drift.report_stops("on_a", {"sweeps": sweeps, "tracks": tracks, "found": found})
    assert errors["rep"] == pytest.approx([0.1, 0.0], abs=1e-9)
    assert errors["a"] == pytest.approx([0.2, -0.6], abs=1e-9)
    assert errors["b"] == pytest.approx([-0.3, 0.0], abs=1e-9)
    model = float(trim.error_pct(oscillator.frequency_hz(fit, 40, 42)))
    printed = capsys.readouterr().out.splitlines()
    assert len(printed) == 2 and f"(model {model:+.3f}, " in printed[0]
    assert printed[1].endswith(", track_wait, 4 retrims, taken 120 us late for a retrim") and "A -0.600 %" in printed[1]
    assert "retrim" not in printed[0]

"""Tests of the drift bench's extraction allowance search"""

import math

import numpy as np
import pytest

from benches import drift, trim
from benches.drift import DriftError

FF = 1e-15


def ring(node_ff):
    """Slowing (%) of a ring whose nodes carry node_ff each, against a load in F."""
    return lambda load: 100 * load / (node_ff * FF + load)


# slowing of A against B

def test_slowing_of_a_known_ratio():
    print("A 5 % below B reads a slowing of +5 %, A 5 % above reads -5 %")
    assert drift.slowing_pct([{"a": 0.95 * 625e6, "b": 625e6}]) == pytest.approx(5.0, abs=1e-9)
    assert drift.slowing_pct([{"a": 1.05 * 625e6, "b": 625e6}]) == pytest.approx(-5.0, abs=1e-9)


def test_slowing_is_the_mean_over_runs():
    found = [{"a": 0.96e9, "b": 1e9}, {"a": 0.94e9, "b": 1e9}]
    assert drift.slowing_pct(found) == pytest.approx(5.0, abs=1e-9)
    assert drift.slowing_pct(found[::-1]) == pytest.approx(5.0, abs=1e-9)


def test_slowing_refuses_garbled_runs():
    print("no runs, a missing clock or a stopped one fail")
    with pytest.raises(DriftError):
        drift.slowing_pct([])
    with pytest.raises(KeyError):
        drift.slowing_pct([{"a": 1e9}])
    with pytest.raises(DriftError):
        drift.slowing_pct([{"a": 0.0, "b": 1e9}])
    with pytest.raises(DriftError):
        drift.slowing_pct([{"a": math.nan, "b": 1e9}])


# load search

@pytest.mark.parametrize("node_ff", [10.0, 40.0, 160.0])
def test_search_finds_five_percent_on_rings_of_any_size(node_ff):
    print(f"ring with {node_ff:g} fF a node")
    load, tried = drift.size_allowance(ring(node_ff))
    assert ring(node_ff)(load) == pytest.approx(5.0, abs=drift.ALLOWANCE_TOLERANCE_PCT)
    # a load that slows A by 5 % is about node / 19 on this ring
    assert load == pytest.approx(node_ff * FF / 19, rel=0.06)
    assert len(tried) <= drift.ALLOWANCE_ROUNDS


def test_search_grows_the_load_on_a_heavier_ring():
    light, _ = drift.size_allowance(ring(10.0))
    heavy, _ = drift.size_allowance(ring(40.0))
    assert heavy / light == pytest.approx(4.0, rel=0.1)


def test_first_step_is_proportional():
    assert drift.next_load([(1 * FF, 2.5)]) == pytest.approx(2 * FF)


def test_secant_step_lands_on_a_straight_line():
    history = [(1 * FF, 1.0), (2 * FF, 2.0)]
    assert drift.next_load(history) == pytest.approx(5 * FF)


def test_search_fails_when_the_load_speeds_a_up():
    print("a load that makes A faster cannot be sized")
    with pytest.raises(DriftError, match="slows A by"):
        drift.size_allowance(lambda load: -1.0)


def test_search_fails_when_the_load_does_nothing():
    with pytest.raises(DriftError):
        drift.size_allowance(lambda load: 0.0)


def test_search_fails_plainly_after_its_rounds():
    print("a slowing that saturates below 5 % ends the search with the loads tried")
    with pytest.raises(DriftError, match="tried"):
        drift.size_allowance(lambda load: 4.0 * load / (load + 1 * FF))


def test_search_refuses_a_load_out_of_range():
    with pytest.raises(DriftError, match="outside"):
        drift.size_allowance(ring(5000.0))


def test_search_refuses_a_nan_slowing():
    with pytest.raises(DriftError):
        drift.size_allowance(lambda load: math.nan)


# staged search inside one ngspice process

def locate_tables(folder, slowing_pct):
    """Locating runs whose A runs slowing_pct below B, and the state that lists them."""
    from tests.test_trim import power, square, write_table

    state = {"runs": trim.locate_runs(1.8, 22.5), "done": [], "load_f": drift.FIRST_LOAD_F, "allowance": []}
    for run in state["runs"]:
        time, rep = square(power(run.coarse), 10e-9)
        _, osc_a = square((1 - slowing_pct / 100) * power(run.coarse), 10e-9)
        _, osc_b = square(power(run.coarse), 10e-9)
        write_table(folder / f"{run.name}.txt", np.column_stack([time, rep, osc_a, osc_b]))
    trim.save_state(folder, trim.stored(state))


def test_step_accepts_a_landed_load_and_steps_otherwise():
    assert drift.allowance_step([(2 * FF, 5.1)]) is None
    assert drift.allowance_step([(1 * FF, 2.5)]) == pytest.approx(2 * FF)
    with pytest.raises(DriftError, match="after 2 runs"):
        drift.allowance_step([(1 * FF, 2.5), (2 * FF, 4.0)], rounds=2)


def test_load_commands_alter_every_ring_capacitor():
    lines = drift.load_commands(2.08449e-15)
    assert len(lines) == len(drift.A_RING_NODES)
    assert lines[0] == "alter @c.xosc.cext_g1_a[capacitance] = 2.084e-15"
    assert drift.load_text(2.08449e-15) == "2.084f"


def test_stage_plans_the_next_load_then_the_span(tmp_path):
    print("a 1.25 % slowing at 0.54 fF asks for four times the load, a 5 % slowing plans the span runs")
    locate_tables(tmp_path, 1.25)
    assert trim.run_stage("allowance", tmp_path, drift.allowance_stage) == 0
    state = trim.load_state(tmp_path)
    assert state["load_f"] == pytest.approx(4 * drift.FIRST_LOAD_F, rel=1e-3)
    script = (tmp_path / "allowance.cmd").read_text()
    assert script.count("alter @c.xosc.cext_") == len(drift.A_RING_NODES)
    assert script.count("tran ") == len(drift.trim.LOCATE)
    assert (tmp_path / "allowance_0_locate_48.txt").is_file()

    # the second round lands, so the span runs follow
    locate_tables(tmp_path, 5.0)
    state["allowance"] = [(drift.FIRST_LOAD_F, 1.25)]
    state["load_f"] = 4 * drift.FIRST_LOAD_F
    trim.save_state(tmp_path, trim.stored(state))
    assert trim.run_stage("allowance", tmp_path, drift.allowance_stage) == 0
    state = trim.load_state(tmp_path)
    assert state["accepted"] and len(trim.runs_of(state, "span")) == len(trim.SPAN_TRIMS)
    assert "alter @c.xosc" not in (tmp_path / "allowance.cmd").read_text()

    # a later call plans nothing
    assert trim.run_stage("allowance", tmp_path, drift.allowance_stage) == 0
    assert "tran " not in (tmp_path / "allowance.cmd").read_text()


def test_stage_quits_on_a_missing_table(tmp_path, capsys):
    locate_tables(tmp_path, 1.25)
    (tmp_path / "locate_112.txt").unlink()
    assert trim.run_stage("allowance", tmp_path, drift.allowance_stage) == 1
    assert "quit" in (tmp_path / "allowance.cmd").read_text()
    assert "error: trim stage allowance" in capsys.readouterr().out

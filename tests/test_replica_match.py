"""Replica matching to the drawn pair"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import gated_osc_pair  # noqa: E402
import replica_match  # noqa: E402

FF = 1e-15


def test_numbers_take_their_suffix():
    assert replica_match.number("1.31126k") == pytest.approx(1311.26)
    assert replica_match.number("3.36711f") == pytest.approx(3.36711e-15)
    assert replica_match.number("4.1426e-16") == pytest.approx(4.1426e-16)
    assert replica_match.number("2meg") == pytest.approx(2e6)
    with pytest.raises(ValueError):
        replica_match.number("12 fF")
    with pytest.raises(ValueError):
        replica_match.number("abc")


def test_replica_names_follow_oscillator_a():
    assert replica_match.replica_net("g1_a") == "g1_r"
    assert replica_match.replica_net("g1_a_pa") == "g1_r_pa"
    assert replica_match.replica_net("s1a_a_tp") == "s1a_r_tp"
    assert replica_match.replica_net("clk_a") == "clk_rep"
    assert replica_match.replica_net("g1_b") is None
    assert replica_match.replica_net("trim_a0") is None
    assert replica_match.pair_name("xg1_r_ap") == "xg1_a_ap"
    assert replica_match.pair_name("xtn0_r") == "xtn0_a"


def test_loads_keep_couplings_inside_the_ring():
    nets = {"g1_r", "g1_r_pa", "vdd", "vss"}
    found = [("g1_a", "g1_a_pa", 2 * FF), ("g1_a", "vdd", 1 * FF), ("run_a", "g1_a", 0.5 * FF),
             ("g1_b", "vss", 5 * FF), ("g1_a", "g1_b", 3 * FF)]
    loads = replica_match.replica_loads(found, nets)
    assert loads == {("g1_r", "g1_r_pa"): pytest.approx(2 * FF), ("g1_r", "vdd"): pytest.approx(1 * FF),
                     ("g1_r", "vss"): pytest.approx(3.5 * FF)}
    swapped = [(second, first, value) for first, second, value in found]
    assert replica_match.replica_loads(swapped, nets) == loads


def test_capacitor_lines_must_read(tmp_path):
    good = tmp_path / "good.spice"
    good.write_text("* title\nC1 g1_a vss 2.5f\nC2 g1_a g1_a_pa 1e-15\n")
    assert replica_match.capacitors(good) == [("g1_a", "vss", pytest.approx(2.5e-15)),
                                              ("g1_a", "g1_a_pa", pytest.approx(1e-15))]
    short = tmp_path / "short.spice"
    short.write_text("C1 g1_a vss\n")
    with pytest.raises(ValueError):
        replica_match.capacitors(short)
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(ValueError):
        replica_match.capacitors(empty)


def device(fingers=2, width=6.72):
    part = gated_osc_pair.Device("xs1a_a_p", "p", "s1a_a", "g1_a", "s1a_a_tp", "vdd", width, 0.15)
    part.fingers = fingers
    return part


def test_junctions_average_the_fingers_in_either_orientation():
    model = "sky130_fd_pr__pfet_01v8"
    found = [("s1a_a", "g1_a", "s1a_a_tp", model, {"w": 3.36, "ad": 0.4, "as": 1.0, "pd": 3.0, "ps": 7.0}),
             ("s1a_a_tp", "g1_a", "s1a_a", model, {"w": 3.36, "ad": 1.2, "as": 0.6, "pd": 9.0, "ps": 5.0}),
             ("s1a_a", "g1_a", "s1a_a_tp", model, {"w": 1.68, "ad": 9.0, "as": 9.0, "pd": 9.0, "ps": 9.0})]
    sizes = replica_match.junctions(device(), found)
    assert sizes == {"ad": pytest.approx(0.5), "as": pytest.approx(1.1), "pd": pytest.approx(4.0),
                     "ps": pytest.approx(8.0)}


def test_junctions_fail_on_a_missing_finger():
    model = "sky130_fd_pr__pfet_01v8"
    found = [("s1a_a", "g1_a", "s1a_a_tp", model, {"w": 3.36, "ad": 0.4, "as": 1.0, "pd": 3.0, "ps": 7.0})]
    with pytest.raises(ValueError):
        replica_match.junctions(device(), found)


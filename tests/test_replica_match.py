"""Replica and copy loads from the drawn pair"""

import os
import shutil
import sys
from pathlib import Path

import pytest

from spice import ngspice

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import gated_osc_pair  # noqa: E402
import replica_match  # noqa: E402

FF = 1e-15
CASE = ROOT / "tests" / "cases" / "extracted_loads"
EXTRACTION = CASE / "gated_osc_pair.spice"
COPIES = [("copy_cell.spice", "d_in", "d_in", 0.25), ("copy_cell.spice", "db_in", "db_in", 0.25),
          ("copy_cell.spice", "g1_c", "g1_a", 0.5)]

# The models and parameters that signoff gives a bench at tt
TT_MODELS = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_capacitors.spice", "corners/tt.spice"]
TT_PARAMETERS = ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"


def test_numbers_take_their_suffix():
    assert replica_match.number("1.31126k") == pytest.approx(1311.26)
    assert replica_match.number("3.36711f") == pytest.approx(3.36711e-15, rel=1e-6, abs=0)
    assert replica_match.number("4.1426e-16") == pytest.approx(4.1426e-16, rel=1e-6, abs=0)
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
    assert loads == {("g1_r", "g1_r_pa"): pytest.approx(2 * FF, rel=1e-6, abs=0), ("g1_r", "vdd"): pytest.approx(1 * FF, rel=1e-6, abs=0),
                     ("g1_r", "vss"): pytest.approx(3.5 * FF, rel=1e-6, abs=0)}
    swapped = [(second, first, value) for first, second, value in found]
    assert replica_match.replica_loads(swapped, nets) == loads


def test_copy_loads_take_either_order():
    found = replica_match.capacitors(EXTRACTION)
    swapped = [(second, first, value) for first, second, value in found]
    plans = replica_match.copy_plans(found, COPIES, {})
    assert plans == replica_match.copy_plans(swapped, COPIES, {})
    loads = {net: farads for _, net, _, farads in plans["copy_cell.spice"]}
    assert loads == {"d_in": pytest.approx(2.5 * FF, rel=1e-6, abs=0), "db_in": pytest.approx(0.75 * FF, rel=1e-6, abs=0),
                     "g1_c": pytest.approx(13.5 * FF, rel=1e-6, abs=0)}


def test_capacitor_lines_must_read(tmp_path):
    good = tmp_path / "good.spice"
    good.write_text("* title\nC1 g1_a vss 2.5f\nC2 g1_a g1_a_pa 1e-15\n")
    assert replica_match.capacitors(good) == [("g1_a", "vss", pytest.approx(2.5e-15, rel=1e-6, abs=0)),
                                              ("g1_a", "g1_a_pa", pytest.approx(1e-15, rel=1e-6, abs=0))]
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


# kit devices

# gate loads from the smallest to a wide one, in tenths of a fF
GATE_TENTHS = (6, 24, 200)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """Charge over a 0 to 1.8 V swing of gate loads sized for 0.6, 2.4 and 20 fF, in ngspice at tt."""
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    lines = ["* kit loads at tt", TT_PARAMETERS] + [f".include {kit / name}" for name in TT_MODELS]
    lines += [".temp 27", "vvss vss 0 0"]
    for size in GATE_TENTHS:
        lines += [replica_match.kit_device(f"xgate{size}", f"gate{size}", "vss", size * FF / 10),
                  f"vgate{size} gate{size} 0 pwl(0 0 1n 1.8)"]
    lines += [".control", "tran 1p 1n"]
    for size in GATE_TENTHS:
        lines += [f"let charge{size} = integ(-i(vgate{size}))",
                  f"let cgate{size} = charge{size}[length(charge{size}) - 1] / 1.8", f"print cgate{size}"]
    lines += ["quit", ".endc", ".end"]
    print("running ngspice on three gate loads at tt")
    log = ngspice.run_text(tmp_path_factory.mktemp("kit"), "kit_loads", "\n".join(lines) + "\n")
    names = [f"cgate{size}" for size in GATE_TENTHS]
    values = ngspice.parse_measures(log, names)
    print("measured " + ", ".join(f"{name} {values[name] / FF:.3f} fF" for name in names))
    return values


@pytest.mark.parametrize("size", GATE_TENTHS)
def test_gate_gives_its_load_over_a_swing_in_ngspice(measured, size):
    assert "nfet_01v8" in replica_match.kit_device("xgate", "gate", "vss", size * FF / 10)
    assert measured[f"cgate{size}"] == pytest.approx(size * FF / 10, rel=0.1, abs=0)


def test_copy_loads_are_gates_to_vss_and_nothing_else():
    for farads in (0.5 * FF, 2 * FF, 100 * FF):
        load = replica_match.kit_device("xload", "a", "vss", farads)
        assert load.startswith(f"xload vss a vss vss {replica_match.GATE_MODEL} ")
        assert "cap_mim" not in load
    with pytest.raises(replica_match.LoadError, match="goes to vss"):
        replica_match.kit_device("xcouple", "a", "b", 10 * FF)
    with pytest.raises(replica_match.LoadError, match="goes to vss"):
        replica_match.kit_device("xcouple", "a", "vdd", 10 * FF)


def test_a_mim_line_reads_as_an_error():
    line = "xcopy_d_in d_in vss sky130_fd_pr__cap_mim_m3_1 w=2.00 l=2.00 $ 8.00 fF of the pair's wiring"
    with pytest.raises(replica_match.LoadError, match="not an nfet_01v8 gate load"):
        replica_match.device_load(line)
    with pytest.raises(replica_match.LoadError, match="not an nfet_01v8 gate load"):
        replica_match.block_line_load(line, False)


def test_device_lines_read_back_as_their_load():
    for farads in (0.6 * FF, 1.7 * FF, 2.6 * FF, 3 * FF, 45 * FF, 340 * FF):
        line = replica_match.kit_device("xload_a", "a", "vss", farads)
        name, key, value = replica_match.device_load(line)
        assert (name, key) == ("xload_a", ("a", "vss"))
        assert value == pytest.approx(farads, rel=0.05, abs=0.2 * FF)
    _, _, smallest = replica_match.device_load(replica_match.kit_device("xload_a", "a", "vss", 0.1 * FF))
    assert smallest == pytest.approx(replica_match.gate_farads(0.42, 0.15), rel=1e-6, abs=0)


def test_replica_keeps_every_coupling_as_its_own_wire_load():
    loads = {("a", "b"): 0.3 * FF, ("a", "c"): 4 * FF, ("a", "vdd"): 1 * FF,
             ("b", "vss"): 0.5 * FF, ("c", "vss"): 0.01 * FF}
    dropped = {}
    plan = replica_match.replica_plan(loads, dropped)
    assert {name: (first, second, value) for name, first, second, value in plan} == {
        "cw_a_b": ("a", "b", pytest.approx(0.3 * FF, rel=1e-6, abs=0)),
        "cw_a_c": ("a", "c", pytest.approx(4 * FF, rel=1e-6, abs=0)),
        "cw_a_vdd": ("a", "vdd", pytest.approx(1 * FF, rel=1e-6, abs=0)),
        "cw_b_vss": ("b", "vss", pytest.approx(0.5 * FF, rel=1e-6, abs=0))}
    assert dropped == {"c": pytest.approx(0.01 * FF, rel=1e-6, abs=0)}
    lines = replica_match.device_lines(plan)
    assert lines[0] == "cw_a_b a b 0.3000f"
    for line, (name, first, second, value) in zip(lines, plan):
        assert replica_match.block_line_load(line, True) == (name, tuple(sorted((first, second))),
                                                             pytest.approx(value, rel=1e-3, abs=0))


def test_wire_loads_stand_only_in_the_replica():
    with pytest.raises(replica_match.LoadError, match="ideal capacitor"):
        replica_match.block_line_load("cw_d_in d_in vss 2.5f", False)
    with pytest.raises(replica_match.LoadError, match="unreadable"):
        replica_match.block_line_load("cw_d_in d_in vss", True)


# write and check

@pytest.fixture
def cells(tmp_path):
    folder = tmp_path / "cells"
    folder.mkdir()
    for name in ("replica_osc.spice", "copy_cell.spice"):
        shutil.copy(CASE / name, folder / name)
    return folder


def plan(cells):
    return replica_match.Plan(EXTRACTION, cells, {"xs1a_a_p": device()}, COPIES)


@pytest.fixture
def written(cells):
    plan(cells).write()
    return cells


def test_write_fills_only_the_blocks(written):
    replica = (written / "replica_osc.spice").read_text()
    assert "xs1a_r_p s1a_r g1_r s1a_r_tp vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.5 as=1.1 pd=4 ps=8 m=2 mult=2" in replica
    head, block, tail = replica_match.split_block(replica, replica_match.BEGIN, replica_match.END, "replica")
    names = [line.split()[0] for line in block if not line.startswith("*")]
    assert names and all(name.startswith("cw_") for name in names)
    assert "cw_g1_r_s1a_r" in names
    assert "layout/replica_match.py" in block[0]
    copy = (written / "copy_cell.spice").read_text()
    assert not [line for line in copy.splitlines() if line.startswith(("c", "C"))]
    copy = (written / "copy_cell.spice").read_text()
    assert copy.splitlines()[:6] == (CASE / "copy_cell.spice").read_text().splitlines()[:6]


def test_check_passes_on_what_was_written(written):
    print("checking the written case cells")
    assert plan(written).check() == []


def change_line(path, start, change):
    lines = path.read_text().splitlines()
    index = next(index for index, line in enumerate(lines) if line.startswith(start))
    lines[index:index + 1] = change(lines[index])
    path.write_text("\n".join(lines) + "\n")


def scaled(factor):
    def change(line):
        words = line.split()
        for index, word in enumerate(words):
            if word.startswith(("w=", "l=")):
                words[index] = f"{word[:2]}{float(word[2:]) * factor ** 0.5:.4f}"
        return [" ".join(words)]
    return change


CHANGES = {
    "halved": ("replica_osc.spice", "cw_g1_r_vss ", lambda line: [line.replace("f", "e-15").split()[0] + " g1_r vss "
                                                                  + str(float(line.split()[3][:-1]) / 2) + "f"],
               "g1_r to vss"),
    "doubled": ("copy_cell.spice", "xcopy_g1_c", scaled(2.0), "g1_c to vss"),
    "removed": ("replica_osc.spice", "cw_g1_r_s1a_r", lambda line: [], "missing device cw_g1_r_s1a_r"),
    "extra": ("copy_cell.spice", "xcopy_d_in", lambda line: [line, line.replace("xcopy_d_in", "xcopy_spare")],
              "extra device xcopy_spare"),
    "gate halved": ("copy_cell.spice", "xcopy_db_in", scaled(0.5), "db_in to vss"),
    "garbled": ("copy_cell.spice", "xcopy_db_in", lambda line: [line[:20]], "xcopy_db_in"),
    "markers": ("copy_cell.spice", replica_match.COPY_END, lambda line: [], "needs exactly one block"),
    "ideal": ("copy_cell.spice", replica_match.COPY_END, lambda line: ["cx0 d_in vss 1f", line], "ideal capacitor"),
    "mim": ("copy_cell.spice", "xcopy_d_in", lambda line: [line.split()[0] + " d_in vss sky130_fd_pr__cap_mim_m3_1 "
                                                          "w=1.30 l=1.30"], "not an nfet_01v8 gate load"),
    "resized": ("replica_osc.spice", "xs1a_r_p", lambda line: [line.replace("w=3.36", "w=3.4")], "xs1a_r_p has w="),
}


@pytest.mark.parametrize("case", CHANGES)
def test_check_fails_on_a_changed_cell(written, case):
    cell, start, change, message = CHANGES[case]
    change_line(written / cell, start, change)
    failures = plan(written).check()
    print(f"{case}: {failures}")
    assert any(message in failure for failure in failures)


def test_write_fails_without_a_block_and_writes_nothing(cells):
    change_line(cells / "replica_osc.spice", replica_match.BEGIN, lambda line: [])
    before = {path.name: path.read_text() for path in cells.iterdir()}
    with pytest.raises(replica_match.LoadError, match="replica_osc.spice: needs exactly one block"):
        plan(cells).write()
    assert before == {path.name: path.read_text() for path in cells.iterdir()}


def test_check_exits_with_failure(written, monkeypatch, capsys):
    monkeypatch.setattr(replica_match, "COPIES", COPIES)
    monkeypatch.setattr(gated_osc_pair, "folded", lambda schematic: ([], {"xs1a_a_p": device()}))
    monkeypatch.setattr(sys, "argv", ["replica_match.py", str(EXTRACTION), "--cells", str(written), "--check"])
    replica_match.main()
    assert "committed loads match" in capsys.readouterr().out
    change_line(written / "copy_cell.spice", "xcopy_g1_c", lambda line: [])
    with pytest.raises(SystemExit) as ended:
        replica_match.main()
    assert ended.value.code not in (0, None)
    assert "missing device xcopy_g1_c" in capsys.readouterr().out


def test_a_device_of_a_with_no_replica_copy_fails(cells):
    print("a trim bit of A that the replica lacks stops the write and fails the check")
    devices = {"xs1a_a_p": device(), "xtn6_a": gated_osc_pair.Device("xtn6_a", "p", "tn6_a", "pref_a", "vdd", "vdd", 320.0, 2.0),
               "xr2_a_n": gated_osc_pair.Device("xr2_a_n", "n", "r2_a", "r_a", "vss", "vss", 0.84, 0.15),
               "xsna_p1": gated_osc_pair.Device("xsna_p1", "p", "sna_pm", "db_in", "vdd", "vdd", 6.72, 0.15)}
    assert replica_match.uncopied((cells / "replica_osc.spice").read_text(), devices) == ["xtn6_a"]
    before = {path.name: path.read_text() for path in cells.iterdir()}
    with pytest.raises(replica_match.LoadError, match="no replica copy of A's xtn6_a"):
        replica_match.Plan(EXTRACTION, cells, devices, COPIES).write()
    assert before == {path.name: path.read_text() for path in cells.iterdir()}
    failures = replica_match.Plan(EXTRACTION, cells, devices, COPIES).check()
    assert any("no replica copy of A's xtn6_a" in failure for failure in failures)


def test_the_replica_copies_every_device_of_a():
    print("the committed replica has a line for every device of A but the restart input")
    _, devices = gated_osc_pair.folded(gated_osc_pair.SCHEMATIC)
    assert replica_match.uncopied((ROOT / "cells" / "replica_osc.spice").read_text(), devices) == []
    assert {f"xt{side}{bit}_a" for side in "np" for bit in range(7)} <= set(devices)
    assert {f"xg{side}{bit}{which}_a_{part}" for side in "np" for bit in range(7) for which in ("on", "off")
            for part in ("n1", "n2", "p1", "p2")} <= set(devices)

"""Tests of the pair bench: match and shift arithmetic, measurement, reader and deck"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import pair
from benches.pair import PairError
from waveforms import toggles

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8


# match and shift arithmetic

def test_mismatch_known_answer_in_both_orders():
    print("630 and 620 MHz: 10 MHz over a mean of 625")
    assert pair.mismatch_pct(630e6, 620e6) == pytest.approx(1.6, rel=1e-9)
    assert pair.mismatch_pct(620e6, 630e6) == pytest.approx(1.6, rel=1e-9)


def test_signed_follows_the_faster_oscillator():
    print("A faster gives a positive sign, B faster a negative one")
    assert pair.signed_pct(630e6, 620e6) == pytest.approx(1.6, rel=1e-9)
    assert pair.signed_pct(620e6, 630e6) == pytest.approx(-1.6, rel=1e-9)
    assert pair.signed_pct(625e6, 625e6) == 0


def test_shift_known_answer_and_sign():
    print("extracted 600 MHz against 625 MHz on the schematic is 4 % slower")
    assert pair.shift_pct(600e6, 625e6) == pytest.approx(-4.0, rel=1e-9)
    assert pair.shift_pct(650e6, 625e6) == pytest.approx(4.0, rel=1e-9)


@pytest.mark.parametrize("value", [0.0, -625e6, float("nan"), float("inf"), None, "625"])
def test_arithmetic_refuses_bad_frequencies(value):
    print(f"frequency {value!r}")
    for function in (pair.mismatch_pct, pair.signed_pct, pair.shift_pct):
        with pytest.raises(PairError):
            function(value, 625e6)
        with pytest.raises(PairError):
            function(625e6, value)


# measurement

def clock_table(freq_a, freq_b, stop_s=60e-9, step_s=10e-12):
    time = np.arange(0.0, stop_s, step_s)
    table = {"time": time, "ic_a": np.full_like(time, 0.65), "ic_b": np.full_like(time, 0.66)}
    for name, frequency, delay in (("clk_a", freq_a, 0.37e-9), ("clk_b", freq_b, 0.81e-9)):
        half = 0.5 / frequency
        table[name] = toggles(time, np.arange(delay, stop_s, half), 0)
    return table


def test_measure_reads_each_clock_in_both_orders():
    print("A at 640 MHz and B at 610 MHz, then swapped")
    found = pair.measure_run(clock_table(640e6, 610e6), VDD)
    assert found["freq_a"] == pytest.approx(640e6, rel=1e-4)
    assert found["freq_b"] == pytest.approx(610e6, rel=1e-4)
    swapped = pair.measure_run(clock_table(610e6, 640e6), VDD)
    assert swapped["freq_a"] == pytest.approx(610e6, rel=1e-4)
    assert swapped["freq_b"] == pytest.approx(640e6, rel=1e-4)
    assert found["ic_a"] == pytest.approx(0.65) and found["ic_b"] == pytest.approx(0.66)


def test_measure_fails_on_a_stopped_clock():
    print("B held low")
    table = clock_table(625e6, 625e6)
    table["clk_b"] = np.zeros_like(table["time"])
    with pytest.raises(ValueError):
        pair.measure_run(table, VDD)


def test_measure_alone_reads_only_the_running_clock():
    print("A alone at 640 MHz with B flat, then B alone at 610 MHz with A flat")
    table = clock_table(640e6, 610e6)
    high = np.full_like(table["time"], VDD)
    found = pair.measure_run({**table, "clk_b": high}, VDD, "a")
    assert found["freq_a"] == pytest.approx(640e6, rel=1e-4) and "freq_b" not in found
    found = pair.measure_run({**table, "clk_a": np.zeros_like(high)}, VDD, "b")
    assert found["freq_b"] == pytest.approx(610e6, rel=1e-4) and "freq_a" not in found


def test_measure_fails_when_the_stopped_clock_toggles():
    print("B toggling while A runs alone, then A toggling while B runs alone")
    table = clock_table(640e6, 610e6)
    with pytest.raises(PairError, match="clk_b toggles .* B stopped"):
        pair.measure_run(table, VDD, "a")
    with pytest.raises(PairError, match="clk_a toggles .* A stopped"):
        pair.measure_run(table, VDD, "b")


def test_measure_fails_on_a_single_glitch_of_the_stopped_clock():
    print("one pulse through vdd / 2 on B while A runs alone")
    table = clock_table(640e6, 610e6)
    table["clk_b"] = toggles(table["time"], [20e-9, 20.2e-9], 0)
    with pytest.raises(PairError, match="clk_b toggles 2 times"):
        pair.measure_run(table, VDD, "a")


def test_measure_fails_when_the_running_clock_does_not_toggle():
    print("A held low while it should run alone, then B held high while it should run alone")
    table = clock_table(640e6, 610e6)
    flat = {**table, "clk_a": np.zeros_like(table["time"]), "clk_b": np.zeros_like(table["time"])}
    with pytest.raises(PairError, match="clk_a does not run with A open"):
        pair.measure_run(flat, VDD, "a")
    flat["clk_b"] = np.full_like(table["time"], VDD)
    with pytest.raises(PairError, match="clk_b does not run with B open"):
        pair.measure_run(flat, VDD, "b")


def test_measure_fails_on_a_missing_probe():
    print("table without clk_b")
    table = clock_table(640e6, 610e6)
    del table["clk_b"]
    with pytest.raises(KeyError):
        pair.measure_run(table, VDD, "a")


# figures of the three runs

def test_figures_known_answer():
    print("together 630 and 620 MHz, alone 640 and 600 MHz")
    figures = pair.pair_figures({"freq_a": 630e6, "freq_b": 620e6}, {"freq_a": 640e6}, {"freq_b": 600e6})
    assert list(figures) == list(pair.FIGURES)
    assert figures["freq_a_mhz"] == pytest.approx(630.0) and figures["freq_b_mhz"] == pytest.approx(620.0)
    assert figures["freq_a_alone_mhz"] == pytest.approx(640.0) and figures["freq_b_alone_mhz"] == pytest.approx(600.0)
    assert figures["together_mismatch_pct"] == pytest.approx(1.6, rel=1e-9)
    assert figures["alone_mismatch_pct"] == pytest.approx(100 * 40 / 620, rel=1e-9)
    assert figures["ab_mismatch_pct"] == pytest.approx(100 * 40 / 620, rel=1e-9)
    assert figures["ab_signed_pct"] == pytest.approx(1.6, rel=1e-9)


def test_figures_take_the_together_mismatch_when_it_is_larger():
    print("together 650 and 600 MHz, alone 626 and 624 MHz, B faster together")
    figures = pair.pair_figures({"freq_a": 600e6, "freq_b": 650e6}, {"freq_a": 626e6}, {"freq_b": 624e6})
    assert figures["ab_mismatch_pct"] == pytest.approx(100 * 50 / 625, rel=1e-9)
    assert figures["alone_mismatch_pct"] == pytest.approx(100 * 2 / 625, rel=1e-9)
    assert figures["ab_signed_pct"] == pytest.approx(-8.0, rel=1e-9)


def test_larger_mismatch_in_both_orders():
    print("0.3 and 0.7 %, each way round")
    assert pair.larger_mismatch_pct(0.3, 0.7) == 0.7
    assert pair.larger_mismatch_pct(0.7, 0.3) == 0.7
    assert pair.larger_mismatch_pct(0.0, 0.0) == 0.0


@pytest.mark.parametrize("value", [-0.1, float("nan"), float("inf"), None, "0.5"])
def test_larger_mismatch_refuses_bad_values(value):
    print(f"mismatch {value!r}")
    with pytest.raises(PairError):
        pair.larger_mismatch_pct(value, 0.5)
    with pytest.raises(PairError):
        pair.larger_mismatch_pct(0.5, value)


def test_figures_fail_on_a_missing_frequency():
    print("alone run of A without its frequency")
    with pytest.raises(KeyError):
        pair.pair_figures({"freq_a": 630e6, "freq_b": 620e6}, {}, {"freq_b": 600e6})


def test_run_holds_the_measured_periods():
    print(f"{pair.SKIP} + {pair.PERIODS} rises at {pair.LOWEST_HZ / 1e6:.0f} MHz")
    stop = pair.stop_time()
    assert stop >= (pair.SKIP + pair.PERIODS + 0.5) / pair.LOWEST_HZ
    assert stop / pair.STEP_S == pytest.approx(round(stop / pair.STEP_S), abs=1e-6)
    assert stop < 100e-9


def test_delivered_current_adds_the_resistor_share():
    print("1 V across 10 Mohm adds 0.1 uA")
    assert pair.delivered_ua(1.8, 0.8) == pytest.approx(pair.BIAS_UA + 1e6 / pair.SOURCE_OHMS)


# reader of the shift

def write_log(folder, corner, lines):
    path = Path(folder) / "spec" / "pair" / corner / pair.LOG_NAME
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(["pair: corner vdd 1.8 V"] + lines) + "\n")
    return path


def figure_lines(freq_a, freq_b):
    """Figure lines of the bench with A and B together at these MHz, and 0.1 % apart from them alone."""
    together = {"freq_a": freq_a * 1e6, "freq_b": freq_b * 1e6}
    figures = pair.pair_figures(together, {"freq_a": freq_a * 1.001e6}, {"freq_b": freq_b * 0.999e6})
    return [f"{name} = {value:.4f}" for name, value in figures.items()]


def two_runs(tmp_path, corners=pair.CORNERS):
    extracted, schematic = tmp_path / "extracted", tmp_path / "schematic"
    for number, corner in enumerate(corners):
        write_log(schematic, corner, figure_lines(625.0 + number, 620.0))
        write_log(extracted, corner, figure_lines(600.0 + number, 620.0 * 1.02))
    return extracted, schematic


def test_shifts_known_answer(tmp_path):
    print("A 4 % slower and B 2 % faster at tt")
    table = pair.shifts(*two_runs(tmp_path))
    assert list(table) == list(pair.CORNERS)
    assert table["tt"]["a_schematic"] == 625.0 and table["tt"]["a_extracted"] == 600.0
    assert table["tt"]["shift_a_pct"] == pytest.approx(-4.0, rel=1e-9)
    assert table["tt"]["shift_b_pct"] == pytest.approx(2.0, abs=1e-4)
    assert table["fast"]["shift_a_pct"] == pytest.approx(100 * (602 / 627 - 1), rel=1e-9)


def test_shifts_read_the_folders_in_their_order(tmp_path):
    print("folders swapped give the opposite sign")
    extracted, schematic = two_runs(tmp_path)
    table = pair.shifts(schematic, extracted)
    assert table["tt"]["shift_a_pct"] == pytest.approx(100 * (625 / 600 - 1), rel=1e-9)


def test_shifts_fail_on_a_missing_folder(tmp_path):
    print("no extracted folder")
    _, schematic = two_runs(tmp_path)
    with pytest.raises(PairError, match="missing folder"):
        pair.shifts(tmp_path / "nowhere", schematic)


def test_shifts_fail_on_a_missing_corner(tmp_path):
    print("extracted run without fast")
    extracted, schematic = two_runs(tmp_path)
    (extracted / "spec" / "pair" / "fast" / pair.LOG_NAME).unlink()
    with pytest.raises(PairError, match="missing bench log"):
        pair.shifts(extracted, schematic)


@pytest.mark.parametrize("line", ["freq_a_mhz = 6o1.5", "freq_a_mhz = nan", "freq_a_mhz = "])
def test_reader_fails_on_a_garbled_figure(tmp_path, line):
    print(f"garbled line {line!r}")
    lines = [line if text.startswith("freq_a_mhz") else text for text in figure_lines(625, 620)]
    path = write_log(tmp_path, "tt", lines)
    with pytest.raises(PairError):
        pair.read_figures(path)


def test_reader_fails_on_a_missing_or_repeated_figure(tmp_path):
    print("freq_b_mhz left out, then freq_a_mhz printed twice")
    lines = figure_lines(625, 620)
    with pytest.raises(PairError, match="freq_b_mhz"):
        pair.read_figures(write_log(tmp_path, "tt", [text for text in lines if "freq_b" not in text]))
    with pytest.raises(PairError, match="repeated"):
        pair.read_figures(write_log(tmp_path, "tt", lines + ["freq_a_mhz = 630.000"]))


def test_reader_fails_on_a_log_without_the_alone_figures(tmp_path):
    print("log of the bench before the alone runs")
    lines = [text for text in figure_lines(625, 620) if "alone" not in text]
    with pytest.raises(PairError, match="freq_a_alone_mhz"):
        pair.read_figures(write_log(tmp_path, "tt", lines))


def test_reader_takes_the_bench_prefix(tmp_path):
    print("figures printed as pair.NAME")
    lines = [f"pair.{text}" for text in figure_lines(625, 620)]
    assert pair.read_figures(write_log(tmp_path, "tt", lines))["freq_b_mhz"] == 620.0


def test_shift_command_exits_non_zero_on_missing_folders(tmp_path):
    print("benches/pair.py shift on two missing folders")
    done = subprocess.run([sys.executable, "benches/pair.py", "shift", str(tmp_path / "x"), str(tmp_path / "y")],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "missing folder" in done.stderr


# deck

def elements(lines):
    """Element lines of a deck, as (name, nodes and values)."""
    return [line.split() for line in lines if line and line[0].isalpha() and not line.startswith(".")]


def subcircuit_ports():
    for line in (ROOT / "cells" / "gated_osc_pair.spice").read_text().splitlines():
        if line.lower().startswith(".subckt gated_osc_pair"):
            return line.split()[2:]
    raise AssertionError("no .subckt gated_osc_pair line")


def test_deck_holds_one_pair_at_trim_42_held_open():
    print("deck of the pair bench at 1.8 V")
    lines = pair.deck_lines(VDD)
    parts = elements(lines)
    instances = [part for part in parts if part[-1] == "gated_osc_pair"]
    assert len(instances) == 1
    ports = subcircuit_ports()
    nodes = dict(zip(ports, instances[0][1:-1]))
    assert len(nodes) == len(ports) == len(instances[0]) - 2

    # static levels through the resistors to high or ground
    high = {part[1] for part in parts if part[0].lower().startswith("v") and part[2] == "0" and part[3] == f"{VDD}"}
    driven = {}
    for part in parts:
        if part[0].lower().startswith("r_") and part[1] in high | {"0"}:
            driven[part[2]] = int(part[1] != "0")
    for side in "ab":
        assert sorted(port for port in ports if port.startswith(f"trim_{side}")) == [f"trim_{side}{bit}" for bit in range(7)]
        code = sum(driven[nodes[f"trim_{side}{bit}"]] << bit for bit in range(7))
        assert code == 42, f"trim_{side} is {code}"
    assert driven[nodes["hold_a"]] == 1 and driven[nodes["hold_b"]] == 1
    assert driven[nodes["half"]] == 0 and driven[nodes["freeze"]] == 0


def test_deck_feeds_each_bias_pin_from_its_own_equal_source():
    print("current sources and their resistors")
    parts = elements(pair.deck_lines(VDD))
    instance = next(part for part in parts if part[-1] == "gated_osc_pair")
    nodes = dict(zip(subcircuit_ports(), instance[1:-1]))
    sources = [part for part in parts if part[0].lower().startswith("i")]
    assert len(sources) == 2
    assert {source[2] for source in sources} == {nodes["ic_a"], nodes["ic_b"]}
    assert nodes["ic_a"] != nodes["ic_b"]
    assert sources[0][3] == sources[1][3] == f"{pair.BIAS_UA:g}u"
    for source in sources:
        resistors = [part for part in parts if part[0].lower().startswith("r")
                     and {part[1], part[2]} == {source[1], source[2]}]
        assert len(resistors) == 1 and float(resistors[0][3]) == pair.SOURCE_OHMS


def test_deck_loads_both_clocks_alike_and_includes_no_cell():
    print("clock loads and includes")
    lines = pair.deck_lines(VDD)
    load_a = [line.replace("clk_a", "CLOCK") for line in lines if "clk_a" in line and "gated_osc_pair" not in line]
    load_b = [line.replace("clk_b", "CLOCK") for line in lines if "clk_b" in line and "gated_osc_pair" not in line]
    assert load_a and load_a == load_b
    body = pair.deck_body(VDD)
    assert ".include" not in body.lower() and ".subckt" not in body.lower()
    assert f".tran {pair.STEP_S:g}" in body
    assert math.isclose(float(body.split(".tran")[1].split()[1]), pair.stop_time())


# capacitance of the fast nets

CASES = ROOT / "tests" / "cases"
TINY_NETS = ("r_a", "end_a", "clk_a")


def case_lines(name):
    return pair.subcircuit_lines((CASES / name).read_text())


def test_capacitance_known_answer():
    print("tiny extraction: r_a 3.5 + 1.25 fF, end_a 2 + 1.75 fF, clk_a 10 + 0.5 fF")
    rows = pair.capacitance_rows(case_lines("pair_extracted.spice"), case_lines("pair_schematic.spice"), TINY_NETS)
    assert list(rows) == list(TINY_NETS)
    expected = {"r_a": (3.5, 1.25, 13.44, 2.0), "end_a": (2.0, 1.75, 1.68, 13.44), "clk_a": (10.0, 0.5, 0.0, 1.68)}
    for net, (ground, coupling, gate, diffusion) in expected.items():
        row = rows[net]
        assert row["ground_ff"] == pytest.approx(ground, rel=1e-9), net
        assert row["coupling_ff"] == pytest.approx(coupling, rel=1e-9), net
        assert row["total_ff"] == pytest.approx(ground + coupling, rel=1e-9), net
        assert row["gate_um"] == pytest.approx(gate, rel=1e-9), net
        assert row["diffusion_um"] == pytest.approx(diffusion, rel=1e-9), net
        assert row["ff_per_um"] == pytest.approx((ground + coupling) / (gate + diffusion), rel=1e-9), net


def test_capacitance_folds_the_pieces_of_a_net(tmp_path):
    print("r_a split into r_a and r_a__1 by resistance extraction")
    text = (CASES / "pair_extracted.spice").read_text().replace("Cw0 r_a vss", "Cw0 r_a__1 vss")
    found = pair.net_capacitance(pair.read_capacitors(pair.subcircuit_lines(text)), TINY_NETS)
    assert found["r_a"]["ground"] == pytest.approx(3.5e-15)


def test_capacitance_fails_on_a_missing_net():
    print("tiny extraction has no capacitor on run_a")
    with pytest.raises(PairError, match="no extracted capacitor on run_a"):
        pair.capacitance_rows(case_lines("pair_extracted.spice"), case_lines("pair_schematic.spice"),
                              TINY_NETS + ("run_a",))


@pytest.mark.parametrize("line", ["Cw0 r_a vss", "Cw0 r_a vss 3.5x", "Cw0 r_a vss -3.5e-15", "Cw0 r_a vss nan"])
def test_capacitance_fails_on_a_garbled_capacitor(line):
    print(f"capacitor line {line!r}")
    text = (CASES / "pair_extracted.spice").read_text().replace("Cw0 r_a vss 3.5e-15", line)
    with pytest.raises(PairError, match="garbled capacitor line"):
        pair.read_capacitors(pair.subcircuit_lines(text))


def test_netlist_without_the_cell_fails():
    print("netlist with no .subckt gated_osc_pair, and one cut before .ends")
    text = (CASES / "pair_extracted.spice").read_text()
    with pytest.raises(PairError, match="no complete .subckt"):
        pair.subcircuit_lines(text.replace("gated_osc_pair", "other_cell"))
    with pytest.raises(PairError, match="no complete .subckt"):
        pair.subcircuit_lines(text.split(".ends")[0])


def test_widths_fail_on_a_net_without_devices_or_an_unread_width():
    print("schematic without run_a, then a device without w")
    with pytest.raises(PairError, match="no device on run_a"):
        pair.device_widths(case_lines("pair_schematic.spice"), TINY_NETS + ("run_a",))
    lines = [line.replace("w=1 ", "") for line in case_lines("pair_schematic.spice")]
    with pytest.raises(PairError, match="unparsed device width"):
        pair.device_widths(lines, TINY_NETS)


def test_extraction_is_told_from_the_schematic():
    print("extraction, schematic and a mixture of both")
    extracted, schematic = case_lines("pair_extracted.spice"), case_lines("pair_schematic.spice")
    assert pair.is_extraction(extracted, schematic) is True
    assert pair.is_extraction(schematic, schematic) is False
    with pytest.raises(PairError, match="some but not all"):
        pair.is_extraction(schematic[:2] + extracted, schematic)


def test_table_printed_for_an_extraction(capsys):
    print("table of the tiny extraction")
    rows = pair.print_capacitance(CASES / "pair_extracted.spice", CASES / "pair_schematic.spice", TINY_NETS)
    printed = capsys.readouterr().out
    assert rows is not None
    assert "cap.r_a_ff = 4.750" in printed and "cap.clk_a_ff = 10.500" in printed
    assert "cap.end_a_ff = 3.750" in printed


def test_table_skipped_on_the_schematic(capsys):
    print("the schematic as the simulated netlist")
    rows = pair.print_capacitance(CASES / "pair_schematic.spice", CASES / "pair_schematic.spice", TINY_NETS)
    printed = capsys.readouterr().out
    assert rows is None
    assert "no extraction is present" in printed and "cap." not in printed


def test_every_fast_net_is_in_the_cell_schematic():
    print("fast nets against cells/gated_osc_pair.spice, r_a by hand")
    widths = pair.device_widths(pair.subcircuit_lines(pair.SCHEMATIC.read_text()))
    assert set(widths) == set(pair.FAST_NETS)
    # r_a drives four restart inputs and is driven by the three tracking nand devices, all m = 4
    assert widths["r_a"]["gate"] == pytest.approx(4 * (0.42 + 0.84 + 2.52 + 0.84), rel=1e-9)
    assert widths["r_a"]["diffusion"] == pytest.approx(4 * 3 * 2.52, rel=1e-9)

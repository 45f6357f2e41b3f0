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
    return [f"freq_a_mhz = {freq_a:.3f}", f"freq_b_mhz = {freq_b:.3f}",
            f"ab_mismatch_pct = {pair.mismatch_pct(freq_a, freq_b):.4f}",
            f"ab_signed_pct = {pair.signed_pct(freq_a, freq_b):+.4f}"]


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


def test_deck_holds_one_pair_at_trim_21_held_open():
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
        code = sum(driven[nodes[f"trim_{side}{bit}"]] << bit for bit in range(6))
        assert code == 21, f"trim_{side} is {code}"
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

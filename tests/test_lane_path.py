"""Lane measured path and replica energy tests"""

import numpy as np
import pytest

from benches import lane
from model.measure import MeasureError
from spice import ngspice
from spice.deck import bias_load

VDD = 1.8
CODES = {"coarse": 31, "trim_r": 84, "trim_a": 42, "trim_b": 42}

SMALL_LANE = """* small lane
.subckt rx_lane a b sel vdd vss
xone a n1
+ sel vdd vss blk
xrep n1 clk_rep vdd vss replica_osc
xcount clk_rep n1 sel fdiv vdd vss count_divider
cw_n1 n1 vss 20f $ 100 um
cw_clk_rep clk_rep vss 20f $ 100 um
cw_fdiv fdiv vss 60f
.ends rx_lane
"""


def small_lane(tmp_path, text=SMALL_LANE):
    path = tmp_path / "rx_lane.spice"
    path.write_text(text)
    return lane.lane_lines(path)


def deck_lines(mode="half"):
    deck, = lane.decks(mode)
    return lane.deck_body(deck, CODES, VDD).splitlines()


# measured path

def test_measured_path_ties_ports_and_drops_left_out_blocks(tmp_path):
    print("measured path: pins tied, replica and counter gone with their own wire loads")
    ports, body = small_lane(tmp_path)
    assert ports == ["a", "b", "sel", "vdd", "vss"]
    lines = lane.measured_path(ports, body, {"vss": "0", "sel": "vdd"})
    assert lines == ["xone a n1 vdd vdd 0 blk", "cw_n1 n1 0 20f $ 100 um"]


def test_left_out_blocks_keep_their_wire_loads(tmp_path):
    print("measured path: the left-out side holds the replica, counter, clk_rep and fdiv loads")
    ports, body = small_lane(tmp_path)
    _, left = lane.split_path(ports, body, {"vss": "0"})
    assert [tokens[0] for tokens, _ in left] == ["xrep", "xcount", "cw_clk_rep", "cw_fdiv"]


@pytest.mark.parametrize("text", [
    SMALL_LANE.replace(".subckt rx_lane", ".subckt other_lane"),
    SMALL_LANE + SMALL_LANE,
    SMALL_LANE.replace(".ends rx_lane\n", ""),
    "+ a b\n" + SMALL_LANE,
])
def test_garbled_lane_fails(tmp_path, text):
    with pytest.raises(lane.PathError):
        small_lane(tmp_path, text)


def test_missing_left_out_block_fails(tmp_path):
    ports, body = small_lane(tmp_path, SMALL_LANE.replace("xcount", "xcounter"))
    with pytest.raises(lane.PathError):
        lane.measured_path(ports, body, {"vss": "0"})


def test_unknown_tie_fails(tmp_path):
    ports, body = small_lane(tmp_path)
    with pytest.raises(lane.PathError):
        lane.measured_path(ports, body, {"vss": "0", "nokit": "vdd"})


def test_lane_with_other_ports_fails(tmp_path):
    path = tmp_path / "rx_lane.spice"
    path.write_text(SMALL_LANE)
    with pytest.raises(lane.PathError, match="interface"):
        lane.lane_path(path)


# lane decks

@pytest.mark.parametrize("mode", ["half", "full"])
def test_deck_has_the_measured_path_and_stand_ins(mode):
    print(f"{mode}-rate deck: no replica or counter, stand-ins and the path's wire loads in")
    lines = deck_lines(mode)
    names = [line.split()[0] for line in lines if line.strip()]
    for name in ("xrep", "xcount", "xlane", "cw_clk_rep", "cw_fdiv"):
        assert name not in names
    assert not any("rx_lane" in line for line in lines)
    for stand_in in lane.stand_ins():
        assert stand_in in lines
    assert bias_load("ic_rep") in lines
    for name in ("cw_ic_rep", "cw_clk_a", "cw_clk_b", "cw_ck", "cw_ckb", "cw_dd", "cw_wck",
                 "cw_q0", "cw_q7", "xdac", "xosc", "xmux", "xbuf", "xword"):
        assert name in names


def test_deck_keeps_sources_solver_and_step():
    print("half-rate deck: solver, supply probe, level sources and the 10 ps step as before")
    lines = deck_lines()
    assert lines[0] == ".option klu"
    assert "v_supply vdd_source vdd 0" in lines
    for pin in ("code0", "trim_r0", "trim_r6", "trim_a6", "trim_b6", "sel0", "sel1", "half", "hold_a"):
        assert any(line.startswith(f"v_{pin} {pin} 0 ") for line in lines), pin
    assert not any(line.startswith(("v_trim_a7 ", "v_trim_r7 ")) for line in lines)
    assert lines[-1].startswith(".tran 1e-11 ") and lines[-1].endswith(" 0 1e-11")


def test_probes_reach_deck_nodes():
    print("probes: every saved node is a net or an instance of the deck")
    lines = deck_lines()
    nets = {token for line in lines for token in line.split("$")[0].split()[1:]}
    instances = {line.split()[0] for line in lines if line.strip()}
    for name, probe in lane.PROBES.items():
        node = probe[2:-1]
        if probe.startswith("i("):
            assert node in instances, name
        elif "." in node:
            assert node.split(".")[0] in instances, name
        else:
            assert node in nets, name


# replica run

def test_replica_deck_supplies():
    print("replica deck: DAC on the main supply, replica and counter on their own")
    lines = lane.replica_body(CODES, VDD).splitlines()
    by_name = {line.split()[0]: line.split() for line in lines if line.strip()}
    assert by_name["v_replica_supply"][1:3] == ["vdd", "vdd_replica"]
    assert by_name["xdac"][-3:] == ["vdd", "0", "bias_dac"]
    assert by_name["xrep"][-3:] == ["vdd_replica", "0", "replica_osc"]
    assert by_name["xcount"] == ["xcount", "clk_rep", "0", "0", "sel0", "sel1", "fdiv",
                                 "vdd_replica", "0", "count_divider"]
    for name in ("cw_ic_rep", "cw_clk_rep", "cw_fdiv", "x_load_ic_a", "x_load_ic_b", "x_load_ic_mux"):
        assert name in by_name
    assert "x_load_ic_rep" not in by_name
    assert by_name["v_sel0"][3] == "0" and by_name["v_sel1"][3] == "0"
    # coarse 31 and trim_r 84
    assert [by_name[f"v_code{bit}"][3] for bit in range(7)] == ["1.8"] * 5 + ["0"] * 2
    assert [by_name[f"v_trim_r{bit}"][3] for bit in range(7)] == ["0", "0", "1.8", "0", "1.8", "0", "1.8"]
    assert by_name["xrep"][1:9] == ["ic_rep"] + [f"trim_r{bit}" for bit in range(7)]


def test_replica_run_covers_its_periods():
    period = lane.DIVIDE / lane.OSC_HZ
    last_edge = lane.REPLICA_SETTLE_S + (lane.REPLICA_PERIODS + 1) * period
    assert lane.replica_stop_s() > last_edge


def replica_table(power_w, period_s=12.8e-9, stop_s=60e-9, step_s=10e-12):
    """fdiv square wave and a supply current that averages to power_w over whole periods.

    The current is high in the first half of each period and low in the
    second, and a start-up surge of 20 mA lasts the first 1 ns.
    """
    time = np.arange(0.0, stop_s, step_s)
    phase = (time / period_s + 0.3) % 1.0
    fdiv = np.where(phase < 0.5, 0.0, VDD)
    mean = power_w / VDD
    current = np.where(phase < 0.5, 1.5 * mean, 0.5 * mean)
    current[time < 1e-9] = 20e-3
    return {"time": time, "fdiv": fdiv, "supply": current}


@pytest.mark.parametrize("power_w", [2e-3, 5e-3])
def test_replica_power_known_answer(power_w):
    print(f"replica power: {power_w * 1e3:.0f} mW read back over whole fdiv periods")
    power, period = lane.replica_power(replica_table(power_w), VDD)
    assert power == pytest.approx(power_w, rel=2e-3)
    assert period == pytest.approx(12.8e-9, rel=1e-3)


def test_replica_power_skips_the_start():
    print("replica power: the start-up surge before the settle time is not counted")
    table = replica_table(5e-3)
    power, _ = lane.replica_power(table, VDD, settle_s=0.0)
    assert power == pytest.approx(5e-3, rel=2e-3)
    table["supply"][table["time"] < 5e-9] = 20e-3
    with_surge, _ = lane.replica_power(table, VDD, settle_s=0.0)
    assert with_surge > 5.5e-3


def test_replica_power_needs_its_periods():
    with pytest.raises(MeasureError, match="whole fdiv periods"):
        lane.replica_power(replica_table(5e-3, stop_s=25e-9), VDD)
    flat = replica_table(5e-3)
    flat["fdiv"] = np.zeros_like(flat["time"])
    with pytest.raises(MeasureError):
        lane.replica_power(flat, VDD)


def test_replica_table_without_supply_fails():
    table = replica_table(5e-3)
    del table["supply"]
    with pytest.raises(MeasureError, match="supply"):
        lane.replica_power(table, VDD)


def write_table(path, table):
    rows = np.column_stack([table["time"], table["fdiv"], table["supply"]])
    with path.open("w") as handle:
        handle.write("time v(fdiv) i(v_replica_supply)\n")
        np.savetxt(handle, rows)


def test_replica_table_reads_back(tmp_path):
    print("replica table: written and read back to its power")
    path = tmp_path / "replica.txt"
    write_table(path, replica_table(3e-3))
    power, _ = lane.read_replica(path, VDD)
    assert power == pytest.approx(3e-3, rel=2e-3)


def test_missing_replica_table_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="missing"):
        lane.read_replica(tmp_path / "replica.txt", VDD)


@pytest.mark.parametrize("garble", ["column", "nan", "short"])
def test_garbled_replica_table_fails(tmp_path, garble):
    path = tmp_path / "replica.txt"
    table = replica_table(3e-3)
    if garble == "column":
        rows = np.column_stack([table["time"], table["fdiv"]])
        path.write_text("time v(fdiv)\n" + "\n".join(f"{a:.6e} {b:.6e}" for a, b in rows))
    else:
        if garble == "nan":
            table["supply"][100] = np.nan
        else:
            table = {name: values[:1] for name, values in table.items()}
        write_table(path, table)
    with pytest.raises((ngspice.SimulationError, MeasureError)):
        lane.read_replica(path, VDD)


# energy sum

def test_burst_energy_known_answer():
    print("energy: 30 pJ/bit in the deck and 5 mW over 100 bits of 0.8 ns give 34 pJ/bit")
    total, extra = lane.burst_energy(30e-12, 5e-3, 80e-9, 100)
    assert extra == pytest.approx(4e-12, rel=1e-9)
    assert total == pytest.approx(34e-12, rel=1e-9)


@pytest.mark.parametrize("power_w", [-1e-3, float("nan")])
def test_burst_energy_refuses_bad_power(power_w):
    with pytest.raises(MeasureError):
        lane.burst_energy(30e-12, power_w, 80e-9, 100)


def test_burst_energy_refuses_empty_burst():
    with pytest.raises(MeasureError):
        lane.burst_energy(30e-12, 5e-3, 0.0, 100)
    with pytest.raises(MeasureError):
        lane.burst_energy(30e-12, 5e-3, 80e-9, 0)


def test_replica_energy_added_to_every_burst():
    print("energy: each burst gets the replica's power times its own length, per bit")
    result = {"bursts": [{"sent_bits": [1] * 100, "deck_energy_j_per_bit": 30e-12},
                         {"sent_bits": [1] * 40, "deck_energy_j_per_bit": 32e-12}]}
    lane.add_replica_energy(result, 5e-3, 0.8e-9)
    first, second = result["bursts"]
    assert first["energy_j_per_bit"] == pytest.approx(34e-12, rel=1e-9)
    assert second["energy_j_per_bit"] == pytest.approx(36e-12, rel=1e-9)
    assert second["replica_energy_j_per_bit"] == pytest.approx(4e-12, rel=1e-9)


def fake_burst(name, energy, deck_energy, setup=0.4, hold=0.4):
    run = {"bit": 10, "polarity": "one", "edge": "ck", "clock_s": 1e-9, "window_end_s": 1e-9,
           "setup_ui": setup, "hold_ui": hold}
    return {"name": name, "errors": 0, "bits": 100, "prbs_bits": 90, "bits_to_lock": 0,
            "extra_edges": 0, "setup_ui": setup, "hold_ui": hold, "setup_run": run, "hold_run": run,
            "runs": [run], "handover_before_s": 300e-12, "handover_after_s": 300e-12,
            "restart_s": 2e-9, "energy_j_per_bit": energy, "deck_energy_j_per_bit": deck_energy,
            "replica_energy_j_per_bit": energy - deck_energy,
            "phase_range_s": {"ck": (480e-12, 520e-12), "ckb": (440e-12, 470e-12)},
            "ckb_phase_error_s": -20e-12, "ckb_unpaired": 0, "last_word_s": 200e-9,
            "last_word_after_end_s": 8e-9}


def fake_gap(after, clock_stop_s=1.9e-9, last_word_margin_s=5e-9):
    return {"after": after, "freeze_s": 100e-9, "stop_s": 100e-9 + clock_stop_s, "data_s": 130e-9,
            "clock_stop_s": clock_stop_s, "last_word_margin_s": last_word_margin_s}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_energy_is_the_worst_burst_with_its_parts(order):
    print("energy row: the worst burst's sum and its two parts, in both orders")
    bursts = [fake_burst("idle28.1", 33e-12, 29e-12), fake_burst("idle28.2", 35e-12, 31e-12)][::order]
    deck = {"name": "idle28", "bursts": bursts, "gaps": [fake_gap("idle28.1")], "cpu_s": 800.0,
            "wall_s": 820.0}
    replica = {"power_w": 5e-3, "cpu_s": 40.0}
    summary = lane.summarise("half", [deck], {}, replica, 1.5e-9)
    assert summary["energy_pj_per_bit"] == pytest.approx(35.0)
    assert summary["lane_energy_deck_pj_per_bit"] == pytest.approx(31.0)
    assert summary["replica_count_energy_pj_per_bit"] == pytest.approx(4.0)
    assert summary["replica_count_power_uw"] == pytest.approx(5000.0)
    assert summary["cpu_s"] == pytest.approx(840.0)
    printed = dict(lane.figures(summary))
    assert printed["energy_pj_per_bit"] == pytest.approx(35.0)
    assert printed["replica_count_energy_pj_per_bit"] == pytest.approx(4.0)
    assert printed["idle28_1_deck_energy_pj_per_bit"] == pytest.approx(29.0)

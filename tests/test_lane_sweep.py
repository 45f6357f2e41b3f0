"""Tests of the lane deck sweep record"""

import tomllib

import pytest

from benches import lane_sweep

GOOD = """model bench lane at tt, 1.8 V
prbs_errors = 0
bits_compared = 303
margin_setup_ui = 0.4552
margin_hold_ui = 0.4642
handover_before_ps = 194.7988
handover_after_ps = 350.5489
restart_window_ps = 433.6922
extra_clock_edges = 0
clock_stop_margin_ns = 0.8123
last_word_margin_ns = 3.4567
margin_agreement_pct = 1.81
"""


def write_run(root, bench, corner, text):
    folder = root / bench / corner / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_figures_read_back():
    print("sweep record: figures of a clean run")
    found, failure = lane_sweep.figures(GOOD)
    assert failure is None
    assert found["bits_compared"] == 303 and found["margin_hold_ui"] == pytest.approx(0.4642)


@pytest.mark.parametrize("line", ["prbs_errors = abc", "margin_setup_ui = nan",
                                  "model bench failed: SimulationError: ngspice exit 1"])
def test_garbled_or_failed_run_is_a_failure(tmp_path, line):
    write_run(tmp_path, "lane_sweep_half", "tt", GOOD + line + "\n")
    run = lane_sweep.read_run(tmp_path, "lane_sweep_half", "tt")
    assert run["status"].startswith("failed")


def test_missing_figure_and_missing_run(tmp_path):
    write_run(tmp_path, "lane_sweep_full", "slow", GOOD.replace("restart_window_ps", "restart"))
    assert "restart_window_ps" in lane_sweep.read_run(tmp_path, "lane_sweep_full", "slow")["status"]
    assert lane_sweep.read_run(tmp_path, "lane_sweep_full", "fast")["status"].startswith("no run")


def test_errors_are_recorded(tmp_path):
    write_run(tmp_path, "lane_sweep_half", "fast", GOOD.replace("prbs_errors = 0", "prbs_errors = 3"))
    assert lane_sweep.read_run(tmp_path, "lane_sweep_half", "fast")["status"] == "3 errors"


def test_document_names_every_run_and_failure(tmp_path, monkeypatch):
    print("sweep record: every corner and mode is a row, failures included")
    monkeypatch.chdir(tmp_path)
    for corner in lane_sweep.CORNERS:
        write_run(tmp_path / "out", "lane_sweep_half", corner, GOOD)
    runs = {(bench, corner): lane_sweep.read_run(tmp_path / "out", bench, corner)
            for bench in lane_sweep.BENCHES for corner in lane_sweep.CORNERS}
    text = lane_sweep.document(tmp_path / "out", runs)
    assert text.count("error-free") == 3 and text.count("no run") == 3
    assert "``out/lane_sweep_half/tt/spec/lane_sweep_half/tt``" in text
    assert "0.455" in text and "benches/lane_sweep.py" in text
    assert "0.81" in text and "3.46" in text


def test_config_runs_the_other_deck_of_each_mode(tmp_path):
    print("sweep record: configuration on the lane's library")
    (tmp_path / "lane.toml").write_text('include = "signoff/lane.limits.toml"\n\n[library]\n'
                                        'cells = ["sampler", "clock_buffer"]\nschematic = "cells/{cell}.spice"\n')
    settings = tomllib.loads(lane_sweep.configuration(tmp_path / "lane.toml"))
    assert settings["include"] == "signoff/lane.limits.toml"
    assert settings["library"]["cells"] == ["sampler", "clock_buffer"]
    commands = {bench["name"]: bench["command"] for bench in settings["bench"]}
    assert commands == {"lane_sweep_half": ".venv/bin/python benches/model.py lane --deck idle34",
                        "lane_sweep_full": ".venv/bin/python benches/model.py lane_full --deck idle28"}


def test_config_refuses_a_configuration_without_library(tmp_path):
    (tmp_path / "lane.toml").write_text('include = "signoff/lane.limits.toml"\n')
    with pytest.raises(ValueError, match="library"):
        lane_sweep.configuration(tmp_path / "lane.toml")


def test_sweep_decks_are_the_lane_decks_left_out_of_signoff():
    from benches import lane

    for bench, (target, deck) in lane_sweep.DECKS.items():
        mode = lane_sweep.BENCHES[bench]
        assert deck in lane.PLANS[mode] and deck not in lane.SIGNOFF_DECKS[mode]
        assert target == ("lane" if mode == "half" else "lane_full")

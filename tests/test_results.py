"""Tests of the README results table"""

from pathlib import Path

import pytest

from doc import results

CASES = Path(__file__).parent / "cases" / "results"
ROWS = [
    {"name": "prbs_corners", "figure": "lane.prbs_errors", "max": 0, "unit": "errors"},
    {"name": "margin_setup", "figure": "lane.margin_setup_ui", "min": 0.2, "unit": "UI"},
    {"name": "osc_a_trimmed", "figure": "trim.osc_a_error_pct", "min": -0.35, "max": 0.35, "unit": "%"},
    {"name": "full_rate_margin", "figure": "model.full_rate_margin_ui", "min": 0.3, "unit": "UI"},
]


def rows_of(text):
    return {line.split(" | ")[0].lstrip("| "): line for line in text.splitlines()[2:]}


def test_known_table():
    text = results.table(ROWS, results.read_values(CASES / "values.csv"))
    lines = rows_of(text)
    assert lines["prbs_corners"] == "| prbs_corners | at most 0 errors | 0 | **2 missed** | 0 | transistors | lane |"
    assert lines["margin_setup"] == "| margin_setup | at least 0.2 UI | 0.45 | 0.31 | **0.18 missed** | transistors | lane |"
    assert "**-0.45 (3 samples) missed**" in lines["osc_a_trimmed"]
    assert lines["full_rate_margin"].endswith("| not measured | not measured | not measured | model | model |")


def test_worst_in_both_orders():
    two_sided = ROWS[2]
    assert results.worst(two_sided, [0.3, -0.45]) == -0.45
    assert results.worst(two_sided, [-0.45, 0.3]) == -0.45
    assert results.worst(ROWS[1], [0.45, 0.18]) == 0.18
    assert results.worst(ROWS[1], [0.18, 0.45]) == 0.18
    assert results.worst(ROWS[0], [0, 2]) == 2
    assert results.worst(ROWS[0], [2, 0]) == 2


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(ValueError):
        results.read_values(CASES / "garbled.csv")
    with pytest.raises(FileNotFoundError):
        results.read_values(tmp_path / "values.csv")
    empty = tmp_path / "empty.csv"
    empty.write_text("")
    with pytest.raises(ValueError):
        results.read_values(empty)


def test_section_markers():
    text = f"# Title\n{results.BEGIN}\nold\n{results.END}\nrest\n"
    assert results.replace_section(text, "new") == f"# Title\n{results.BEGIN}\nnew\n{results.END}\nrest\n"
    with pytest.raises(ValueError):
        results.replace_section("no markers", "new")


def test_no_corner_bench_and_agreement():
    rows = [{"name": "logic_bench", "figure": "logic.failures", "max": 0, "unit": "failures"},
            {"name": "model_agreement", "figure": "lane.margin_agreement_pct", "max": 20, "unit": "%"}]
    values = {"logic_bench": {"tt": [0.0]}, "model_agreement": {"tt": [3.0], "slow": [25.0], "fast": [1.0]}}
    lines = rows_of(results.table(rows, values, {"logic": {"no_corners": "no transistor"}}))
    assert lines["logic_bench"] == "| logic_bench | at most 0 failures | 0 | no corner | no corner | RTL (Icarus) | logic |"
    assert "| 3 | **25 missed** | 1 | model against transistors |" in lines["model_agreement"]


def test_benches_on_a_drawn_cell_say_so(tmp_path):
    config = tmp_path / "lane.toml"
    config.write_text('[[cell]]\nname = "pair"\nlayout = "build/pair.gds"\n'
                      '[[cell]]\nname = "other"\nlayout = ""\n'
                      '[[bench]]\nname = "lane"\ncommand = "x"\ncell = ["amp", "pair"]\n'
                      '[[bench]]\nname = "amp"\ncommand = "y"\ncell = ["amp", "other"]\n'
                      '[[spec]]\nname = "margin"\nfigure = "lane.margin_ui"\nmin = 0.2\nunit = "UI"\n'
                      '[[spec]]\nname = "gain"\nfigure = "amp.gain_db"\nmin = 10\nunit = "dB"\n')
    rows, benches = results.read_config(config)
    values = {"margin": {"tt": [0.4], "slow": [0.3], "fast": [0.5]}, "gain": {"tt": [12.0], "slow": [11.0], "fast": [13.0]}}
    lines = rows_of(results.table(rows, values, benches))
    assert lines["margin"].endswith("| transistors, pair extracted | lane |")
    assert lines["gain"].endswith("| transistors | amp |")

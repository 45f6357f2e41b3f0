"""Make targets that simulate the drawn pair"""

import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DRAW = "layout/gated_osc_pair.py"
PAIR = "gated_osc_pair"


def recipes(text):
    """Recipe lines of each explicit target, by target name."""
    found = {}
    target = None
    for line in text.splitlines():
        if line.startswith("\t") and target:
            found[target].append(line.strip())
            continue
        match = re.match(r"^([a-z_]+):(?!=)", line)
        target = match.group(1) if match else None
        if target:
            found[target] = []
    return found


def pair_benches():
    """Benches of the lane configuration that instantiate the drawn pair."""
    config = tomllib.loads((ROOT / "signoff/lane.toml").read_text())
    return {bench["name"] for bench in config["bench"] if PAIR in bench.get("cell", [])}


def simulates_pair(lines, benches):
    for line in lines:
        if f"signoff/{PAIR}.toml" in line or "crossed/run.py" in line:
            return True
        match = re.search(r"signoff sim signoff/lane\.toml (\w+)", line)
        if match and match.group(1) in benches:
            return True
    return False


def pair_targets(text, benches):
    return sorted(name for name, lines in recipes(text).items()
                  if simulates_pair(lines, benches) or name == "signoff")


def dry_run(target):
    """Commands that make would run for target in a clean tree (every file out of date)."""
    done = subprocess.run(["make", "-n", "-B", target], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return done.stdout.splitlines()


def draws_first(commands):
    """True when the layout is drawn before the first signoff or crossed command."""
    for command in commands:
        if DRAW in command:
            return True
        if command.startswith("signoff ") or "crossed/run.py" in command:
            return False
    return False


def test_recipes_reads_targets_and_lines():
    text = "x := 1\nlane: venv\n\tsignoff sim signoff/lane.toml lane\n\nlogic: venv\n\tsignoff sim signoff/lane.toml logic\n"
    assert recipes(text) == {"lane": ["signoff sim signoff/lane.toml lane"],
                             "logic": ["signoff sim signoff/lane.toml logic"]}
    assert pair_targets(text, {"lane"}) == ["lane"]


def test_draws_first_needs_the_layout_before_signoff():
    assert draws_first(["touch x", f".venv/bin/python {DRAW}", "signoff sim signoff/lane.toml lane"])
    assert not draws_first(["signoff sim signoff/lane.toml lane", f".venv/bin/python {DRAW}"])
    assert not draws_first(["signoff sim signoff/lane.toml lane"])
    assert not draws_first([])


def test_the_lane_and_its_benches_are_found():
    targets = pair_targets((ROOT / "Makefile").read_text(), pair_benches())
    print(f"targets that simulate the pair: {' '.join(targets)}")
    assert {"lane", "lane_full", "model", "range", "drift", "trim_step_burst", "pair", "signoff"} <= set(targets)
    assert "logic" not in targets and "sampler" not in targets


@pytest.mark.parametrize("target", pair_targets((ROOT / "Makefile").read_text(), pair_benches()))
def test_target_draws_the_layout_first(target):
    assert draws_first(dry_run(target)), f"make {target} does not draw the layout before it simulates the pair"

"""Stage cache tests"""

import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from benches import model, model_blocks, stage_cache, trim
from benches.stage_cache import Cache, CacheError

ROOT = Path(__file__).resolve().parents[1]

NETLIST = """* cells
.subckt ring in out vdd vss
x1 in mid vdd vss inverter w=1
x2 mid out vdd vss inverter
.ends
.subckt inverter a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 $ pull-down
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends
.subckt mux a b s y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
"""


class Counter:
    def __init__(self, value, delay=0.0):
        self.value = value
        self.delay = delay
        self.calls = 0

    def __call__(self):
        self.calls += 1
        time.sleep(self.delay)
        return self.value


def quiet_cache(folder):
    lines = []
    return Cache(folder, log=lines.append), lines


# cell text and keys

def test_cell_text_follows_instances():
    text = stage_cache.cell_text(NETLIST, ["ring"])
    assert ".subckt ring" in text and ".subckt inverter" in text and ".subckt mux" not in text
    assert stage_cache.cell_text(NETLIST, ["mux"]).startswith(".subckt mux")


def test_cell_text_of_missing_cell_fails():
    with pytest.raises(CacheError, match="no subcircuit nokit_cell"):
        stage_cache.cell_text(NETLIST, ["nokit_cell"])
    with pytest.raises(CacheError, match="no .ends"):
        stage_cache.subcircuits(".subckt ring a b\nx1 a b inverter\n")


def test_key_moves_with_every_part():
    cells = stage_cache.cell_text(NETLIST, ["ring"])
    base = stage_cache.stage_key("oscillators", "* tt", cells, {"vdd": 1.8}, "sources")
    patched = cells.replace("w=0.42", "w=0.84")
    others = [stage_cache.stage_key("supply", "* tt", cells, {"vdd": 1.8}, "sources"),
              stage_cache.stage_key("oscillators", "* ss", cells, {"vdd": 1.8}, "sources"),
              stage_cache.stage_key("oscillators", "* tt", patched, {"vdd": 1.8}, "sources"),
              stage_cache.stage_key("oscillators", "* tt", cells, {"vdd": 1.62}, "sources"),
              stage_cache.stage_key("oscillators", "* tt", cells, {"vdd": 1.8}, "edited")]
    assert len({base, *others}) == 6
    assert base == stage_cache.stage_key("oscillators", "* tt", cells, {"vdd": 1.8}, "sources")


def test_patched_cell_changes_only_the_stages_that_hold_it():
    patched = NETLIST.replace("xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n",
                              "xn y a vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n")
    assert stage_cache.cell_text(patched, ["mux"]) != stage_cache.cell_text(NETLIST, ["mux"])
    assert stage_cache.cell_text(patched, ["ring"]) == stage_cache.cell_text(NETLIST, ["ring"])


def test_key_follows_the_files_the_header_includes(tmp_path):
    models = tmp_path / "models.spice"
    models.write_text(".model nfet nmos level=54\n")
    header = f"* tt\n.include {models}\n.temp 27\n"
    first = stage_cache.stage_key("supply", header, "", {}, "sources")
    assert stage_cache.stage_key("supply", header, "", {}, "sources") == first
    models.write_text(".model nfet nmos level=54 vth0=0.5\n")
    assert stage_cache.stage_key("supply", header, "", {}, "sources") != first
    models.unlink()
    with pytest.raises(CacheError, match="cannot be read"):
        stage_cache.stage_key("supply", header, "", {}, "sources")


def test_source_digest_follows_content(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "bench.py").write_text("STEP = 10e-12\n")
    (tmp_path / "benches" / "other.py").write_text("GAP = 32\n")
    first = stage_cache.source_digest(("benches/bench.py",), tmp_path)
    folder = stage_cache.source_digest(("benches",), tmp_path)
    (tmp_path / "benches" / "other.py").write_text("GAP = 33\n")
    assert stage_cache.source_digest(("benches/bench.py",), tmp_path) == first
    assert stage_cache.source_digest(("benches",), tmp_path) != folder
    (tmp_path / "benches" / "bench.py").write_text("STEP = 20e-12\n")
    assert stage_cache.source_digest(("benches/bench.py",), tmp_path) != first
    with pytest.raises(CacheError, match="missing source"):
        stage_cache.source_digest(("nokit",), tmp_path)


def test_stage_sources_hold_every_module_the_stages_import():
    script = ("import sys; sys.path.insert(0, sys.argv[1]); import benches.model, tb.logic; "
              "print('\\n'.join(str(getattr(module, '__file__', None) or '') for module in list(sys.modules.values())))")
    output = subprocess.run([sys.executable, "-c", script, str(ROOT)], check=True, capture_output=True,
                            text=True, timeout=120).stdout
    loaded = {Path(line).resolve() for line in output.splitlines()
              if line.startswith(str(ROOT)) and not line.startswith(str(ROOT / ".venv"))}
    covered = [ROOT / name for name in model.STAGE_SOURCES]
    assert loaded
    for path in loaded:
        assert any(path == entry or entry in path.parents for entry in covered), path
    assert (ROOT / "benches" / "sampler_setup_hold.sp") in covered


# entries

def test_computed_once_then_read(tmp_path):
    cache, lines = quiet_cache(tmp_path)
    compute = Counter({"setup": 82.6e-12, "hold": -44.2e-12})
    assert cache.get("sampler", "a" * 64, compute) == {"setup": 82.6e-12, "hold": -44.2e-12}
    assert cache.get("sampler", "a" * 64, compute) == {"setup": 82.6e-12, "hold": -44.2e-12}
    assert compute.calls == 1
    assert "computing" in lines[0] and "read" in lines[-1]


def test_stale_key_is_not_read(tmp_path):
    cache, _ = quiet_cache(tmp_path)
    cache.get("supply", "a" * 64, Counter(0.012))
    other = Counter(0.034)
    assert cache.get("supply", "b" * 64, other) == 0.034 and other.calls == 1

    # an entry whose header names another key under this key's file name
    path = cache.entry_path("supply", "a" * 64)
    path.write_bytes(path.read_bytes().replace(b'"' + b"a" * 64 + b'"', b'"' + b"a" * 63 + b'c"'))
    again = Counter(0.056)
    assert cache.get("supply", "a" * 64, again) == 0.056 and again.calls == 1


@pytest.mark.parametrize("damage", ["truncate", "flip", "empty", "text"])
def test_damaged_entry_is_computed_again(tmp_path, damage):
    cache, lines = quiet_cache(tmp_path)
    cache.get("noise", "c" * 64, Counter([1.0, 2.0, 3.0]))
    path = cache.entry_path("noise", "c" * 64)
    data = path.read_bytes()
    damaged = {"truncate": data[:-5], "flip": data[:-1] + bytes([data[-1] ^ 0xFF]), "empty": b"",
               "text": b"oscillators 625 MHz\n"}[damage]
    path.write_bytes(damaged)
    fresh = Counter([4.0, 5.0])
    assert cache.get("noise", "c" * 64, fresh) == [4.0, 5.0] and fresh.calls == 1
    assert "computing" in lines[-2]


def test_failed_compute_writes_nothing(tmp_path):
    cache, _ = quiet_cache(tmp_path)

    def fail():
        raise RuntimeError("ngspice exit 1")

    with pytest.raises(RuntimeError, match="ngspice exit 1"):
        cache.get("clock_path_full", "d" * 64, fail)
    assert not list(tmp_path.glob("*.entry"))
    assert not list(tmp_path.glob("*.tmp"))


def test_second_asker_waits_and_reads(tmp_path):
    compute = Counter("codes", delay=0.5)
    results, lines = [], []
    caches = [Cache(tmp_path, log=lines.append) for _ in range(3)]
    threads = [threading.Thread(target=lambda cache=cache: results.append(cache.get("codes", "e" * 64, compute)))
               for cache in caches]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(timeout=30)
    assert results == ["codes"] * 3 and compute.calls == 1
    assert sum("waiting" in line for line in lines) >= 1


def test_entry_written_by_another_process_is_read(tmp_path):
    script = ("import sys; sys.path.insert(0, sys.argv[1]); from benches.stage_cache import Cache; "
              "Cache(sys.argv[2], log=print).get('oscillators', 'f' * 64, lambda: {'rep': 625e6})")
    subprocess.run([sys.executable, "-c", script, str(ROOT), str(tmp_path)], check=True, timeout=60)
    cache, _ = quiet_cache(tmp_path)
    compute = Counter(None)
    assert cache.get("oscillators", "f" * 64, compute) == {"rep": 625e6} and compute.calls == 0


def test_corner_key_needs_the_corner_files(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(CacheError, match="not set"):
        stage_cache.corner_key("supply", ["ring"], {}, ())
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(CacheError, match="missing file"):
        stage_cache.corner_key("supply", ["ring"], {}, ())
    (tmp_path / "header.spice").write_text("* tt\n.temp 27\n")
    (tmp_path / "cells.spice").write_text(NETLIST)
    first = stage_cache.corner_key("supply", ["ring"], {"coarse": 32}, ("benches/ngspice.py",))
    assert first != stage_cache.corner_key("supply", ["ring"], {"coarse": 33}, ("benches/ngspice.py",))
    assert first != stage_cache.corner_key("supply", ["ring"], {"coarse": 32}, ("benches/trim.py",))
    (tmp_path / "header.spice").write_text("* tt\n.temp 85\n")
    assert first != stage_cache.corner_key("supply", ["ring"], {"coarse": 32}, ("benches/ngspice.py",))


# stage cell lists against the decks that the stages run

def instantiated(text):
    names = {stage_cache.instance_model(line) for line in text.splitlines()
             if line.strip().lower().startswith("x")}
    return {name for name in names if name and not name.startswith("sky130_")}


def test_stage_cells_cover_their_decks():
    codes = {"coarse": 32, "trim_r": 21, "trim_a": 20, "trim_b": 20}
    body, _, _ = model_blocks.clock_path_deck("half", codes, model_blocks.pattern_bits("half"), 1.8)
    assert instantiated(body) == set(model.CLOCK_PATH_CELLS)
    assert instantiated(model_blocks.replica_deck(32, 1.8)) == set(model.SUPPLY_CELLS)
    assert instantiated(model_blocks.noise_deck(32, 21, 1.8, [], "fall")) == set(model.NOISE_CELLS)
    sampler_deck = (ROOT / "benches" / "sampler_setup_hold.sp").read_text()
    assert instantiated(sampler_deck) - {"data_driver", "q_load"} == set(model.SAMPLER_CELLS)
    assert instantiated(trim.circuit(1.8)) == set(model.OSCILLATOR_CELLS)

"""Run limit tests"""

import json
import os
import signal
import subprocess
import sys
import threading
from pathlib import Path

import pytest

from spice import ngspice

ROOT = Path(__file__).resolve().parents[1]

# One holder a process: take a slot, say so, hold it until a line arrives on stdin.
HOLDER = """
import sys
sys.path.insert(0, sys.argv[1])
from spice import ngspice
folder, core_count, memory, size = sys.argv[2], int(sys.argv[3]), float(sys.argv[4]), float(sys.argv[5])
slots = ngspice.Slots(folder, core_count=core_count, memory_gb=lambda: memory, reserve_gb=0.0,
                      log=lambda text: print("wait", text, flush=True))
held = slots.acquire(size, "holder")
print("held", held.ticket, flush=True)
sys.stdin.readline()
held.release()
print("released", flush=True)
"""

# Every holder process is ended by the test that started it; this bounds a hung test.
LIMIT_S = 120


class Holder:
    def __init__(self, folder, core_count=8, memory=100.0, size=ngspice.BLOCK_GB):
        self.process = subprocess.Popen(
            [sys.executable, "-c", HOLDER, str(ROOT), str(folder), str(core_count), str(memory), str(size)],
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, text=True)

    def next_line(self):
        line = self.process.stdout.readline()
        assert line, "holder ended without a word"
        return line.split()

    def wait_for(self, word):
        """Lines up to the first that starts with word."""
        while True:
            parts = self.next_line()
            if parts[0] == word:
                return parts

    def let_go(self):
        self.process.stdin.write("\n")
        self.process.stdin.flush()
        assert self.wait_for("released")
        assert self.process.wait(timeout=LIMIT_S) == 0

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
        self.process.wait(timeout=LIMIT_S)


@pytest.fixture
def holders():
    started = []
    yield lambda *args, **options: started.append(Holder(*args, **options)) or started[-1]
    for holder in started:
        holder.kill()


def live(folder):
    slots = ngspice.Slots(folder)
    with slots.ledger():
        return [ticket for ticket, _, _ in slots.holders()]


def test_missing_folder_is_made(tmp_path):
    print("run limits: a missing slot folder is made")
    folder = tmp_path / "deep" / "slots"
    slots = ngspice.Slots(folder, core_count=2, memory_gb=lambda: 10.0)
    with slots.slot(0.2) as held:
        assert folder.is_dir()
        assert slots.hold_path(held.ticket).is_file()
        assert live(folder) == [held.ticket]
    assert live(folder) == []
    assert not list(folder.glob("hold_*"))


def test_last_core_is_held_once(tmp_path, holders):
    print("run limits: two processes cannot both hold the last core")
    slots = ngspice.Slots(tmp_path, core_count=2, memory_gb=lambda: 100.0, reserve_gb=0.0)
    with slots.slot(0.2) as mine:
        first = holders(tmp_path, core_count=2)
        ticket = int(first.wait_for("held")[1])
        second = holders(tmp_path, core_count=2)
        assert second.wait_for("wait")[1:3] == ["holder:", "waiting"]
        assert live(tmp_path) == [mine.ticket, ticket]

        # the waiting process takes the core once the other lets go
        first.let_go()
        later = int(second.wait_for("held")[1])
        assert live(tmp_path) == [mine.ticket, later]
        second.let_go()


def test_memory_bounds_runs(tmp_path, holders):
    print("run limits: two 1.3 GB runs do not share 2 GB")
    first = holders(tmp_path, memory=2.0, size=ngspice.LANE_GB)
    ticket = int(first.wait_for("held")[1])
    second = holders(tmp_path, memory=2.0, size=ngspice.LANE_GB)
    assert "GB" in " ".join(second.wait_for("wait"))
    assert live(tmp_path) == [ticket]
    first.let_go()
    second.wait_for("held")
    second.let_go()


def test_runs_start_in_order(tmp_path, holders):
    print("run limits: a small run does not pass a large one at the head of the queue")
    slots = ngspice.Slots(tmp_path, core_count=8, memory_gb=lambda: 2.0, reserve_gb=0.0)
    held = slots.acquire(ngspice.LANE_GB)
    large = holders(tmp_path, memory=2.0, size=ngspice.LANE_GB)
    large.wait_for("wait")
    small = holders(tmp_path, memory=2.0, size=ngspice.BLOCK_GB)
    assert small.wait_for("wait")[1:3] == ["holder:", "queued"]
    assert live(tmp_path) == [held.ticket]

    # both start once the first run ends, the large one first
    held.release()
    large_ticket = int(large.wait_for("held")[1])
    small_ticket = int(small.wait_for("held")[1])
    assert large_ticket < small_ticket
    assert live(tmp_path) == [large_ticket, small_ticket]
    large.let_go()
    small.let_go()


def test_crashed_holder_frees_its_slot(tmp_path, holders):
    print("run limits: a killed holder frees its core")
    crashed = holders(tmp_path, core_count=1)
    ticket = int(crashed.wait_for("held")[1])
    crashed.process.send_signal(signal.SIGKILL)
    crashed.process.wait(timeout=LIMIT_S)

    after = holders(tmp_path, core_count=1)
    assert int(after.wait_for("held")[1]) > ticket
    assert not ngspice.Slots(tmp_path).hold_path(ticket).exists()
    after.let_go()


def test_crashed_waiter_leaves_the_queue(tmp_path, holders):
    print("run limits: a killed waiter does not block the runs behind it")
    slots = ngspice.Slots(tmp_path, core_count=1, memory_gb=lambda: 100.0, reserve_gb=0.0)
    held = slots.acquire(0.2)
    crashed = holders(tmp_path, core_count=1)
    crashed.wait_for("wait")
    behind = holders(tmp_path, core_count=1)
    assert behind.wait_for("wait")[1:3] == ["holder:", "queued"]
    crashed.kill()
    held.release()
    behind.wait_for("held")
    behind.let_go()


@pytest.mark.parametrize("size", [0, -1.3, float("nan")])
def test_bad_size_fails(tmp_path, size):
    slots = ngspice.Slots(tmp_path, core_count=1, memory_gb=lambda: 10.0)
    with pytest.raises(ngspice.SimulationError):
        slots.acquire(size)


def test_garbled_holder_record_fails(tmp_path):
    print("run limits: a holder whose size cannot be read stops the queue with an error")
    slots = ngspice.Slots(tmp_path, core_count=4, memory_gb=lambda: 10.0)
    held = slots.acquire(0.2)
    slots.info_path(held.ticket).write_text("{not json")
    with pytest.raises(ngspice.SimulationError, match="no readable size"):
        slots.acquire(0.2)
    held.release()


def test_run_text_reports_usage_and_frees_its_slot(tmp_path, monkeypatch):
    print("run limits: an ngspice run takes a slot, gives it back and reports its usage")
    monkeypatch.setattr(ngspice, "SLOTS", ngspice.Slots(tmp_path / "slots", core_count=1))
    usage = {}
    log = ngspice.run_text(tmp_path / "run", "divider",
                           "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n",
                           usage=usage)
    assert "v(b)" in log.lower()
    assert set(usage) == {"cpu_s", "wall_s", "peak_gb"}
    assert usage["cpu_s"] >= 0 and usage["wall_s"] > 0 and 0 < usage["peak_gb"] < 1
    assert live(tmp_path / "slots") == []


def test_run_text_failure_frees_its_slot(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "SLOTS", ngspice.Slots(tmp_path / "slots", core_count=1))
    with pytest.raises(ngspice.SimulationError):
        ngspice.run_text(tmp_path / "run", "broken", "* broken\nr1 a 0\n.op\n.end\n")
    assert live(tmp_path / "slots") == []


def test_slot_record_names_the_child(tmp_path):
    slots = ngspice.Slots(tmp_path, core_count=1)
    with slots.slot(0.5) as held:
        held.started(os.getpid())
        record = json.loads(slots.info_path(held.ticket).read_text())
        assert record == {"pid": os.getpid(), "size_gb": 0.5, "child": os.getpid()}


def test_wait_asked_returns_once_the_named_runs_have_tickets(tmp_path):
    print("run order: a waiter goes on once the named runs have taken their tickets")
    slots = ngspice.Slots(tmp_path, core_count=3)
    results = []
    waiter = threading.Thread(target=lambda: results.append(slots.wait_asked("lane", 2)))
    waiter.start()
    first = slots.acquire(0.2, "clock_path_half")
    second = slots.acquire(0.2, "lane")
    assert results == []
    third = slots.acquire(0.2, "lane")
    waiter.join(timeout=10)
    assert results == [True]
    for held in (first, second, third):
        held.release()


def test_wait_asked_gives_up_when_told(tmp_path):
    slots = ngspice.Slots(tmp_path, core_count=1)
    assert slots.wait_asked("lane", 1, given_up=lambda: True) is False
    done = threading.Event()
    results = []
    waiter = threading.Thread(target=lambda: results.append(slots.wait_asked("lane", 1, done.is_set)))
    waiter.start()
    done.set()
    slots.wake()
    waiter.join(timeout=10)
    assert results == [False]


# state files

def test_state_round_trip(tmp_path):
    state = {"runs": [1, 2], "done": ["plan"], "center": 31}
    ngspice.save_state(tmp_path / "state.json", state)
    assert ngspice.load_state(tmp_path / "state.json") == state
    assert not list(tmp_path.glob("*.tmp"))


def test_state_missing_or_garbled_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="missing"):
        ngspice.load_state(tmp_path / "state.json")
    (tmp_path / "state.json").write_text('{"runs": [1, ')
    with pytest.raises(ngspice.SimulationError, match="garbled"):
        ngspice.load_state(tmp_path / "state.json")
    (tmp_path / "state.json").write_text("[1, 2]")
    with pytest.raises(ngspice.SimulationError, match="no table"):
        ngspice.load_state(tmp_path / "state.json")

"""ngspice runner and run-slot queue"""

import fcntl
import json
import os
import subprocess
import sys
import threading
import time
from contextlib import contextmanager
from pathlib import Path

import numpy as np

# Declared sizes (GB) of the usual runs. A lane run holds about 1.2 GB even
# with only its measured vectors saved.
LANE_GB = 1.3
BLOCK_GB = 0.2

# Every copy of the project on the machine takes its slots from this folder.
SLOT_FOLDER = Path(os.environ.get("RX_LANE_SLOTS", "/tmp/rx_lane_ngspice_slots"))
RESERVE_GB = 1.5

# skywaterpdk lets ngspice skip checks while it copies the kit's binned
# models into every transistor, which took reading a clock path deck from
# about 39 to 27 CPU seconds. The tables of every model-stage deck and of
# the lane deck at tt came out identical to the last digit with it.
SPICEINIT = "set num_threads=1\nset skywaterpdk\n"


class SimulationError(RuntimeError):
    pass


# run limits

def cores():
    return len(os.sched_getaffinity(0))


def available_gb():
    """MemAvailable of /proc/meminfo in GB."""
    with open("/proc/meminfo") as handle:
        for line in handle:
            if line.startswith("MemAvailable:"):
                return int(line.split()[1]) / 2**20
    raise SimulationError("/proc/meminfo has no MemAvailable line")


def resident_gb(pid):
    """Resident size of a process in GB, 0 when it is gone."""
    try:
        with open(f"/proc/{pid}/status") as handle:
            for line in handle:
                if line.startswith("VmRSS:"):
                    return int(line.split()[1]) / 2**20
    except (FileNotFoundError, ProcessLookupError, PermissionError):
        pass
    return 0.0


def _held(path):
    """True while the owner of a lock file still holds it."""
    try:
        handle = open(path, "rb")
    except FileNotFoundError:
        return False
    with handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_SH | fcntl.LOCK_NB)
        except BlockingIOError:
            return True
        fcntl.flock(handle, fcntl.LOCK_UN)
        return False


def _wait_released(path):
    """Block until the owner of a lock file lets it go."""
    try:
        handle = open(path, "rb")
    except FileNotFoundError:
        return
    with handle:
        fcntl.flock(handle, fcntl.LOCK_SH)
        fcntl.flock(handle, fcntl.LOCK_UN)


def _wait_any_released(paths):
    """Block until one of several lock files is let go, one waiting thread each."""
    released = threading.Event()

    def wait(path):
        _wait_released(path)
        released.set()

    for path in paths:
        threading.Thread(target=wait, args=(path,), daemon=True).start()
    released.wait()


class Slot:
    """A held run slot: its lock stays taken until release or the death of every holder."""

    def __init__(self, slots, ticket, handle):
        self.slots = slots
        self.ticket = ticket
        self.handle = handle

    def fileno(self):
        return self.handle.fileno()

    def started(self, pid):
        """Record the ngspice process, whose resident size then counts against the run."""
        info = self.slots.info_path(self.ticket)
        data = json.loads(info.read_text())
        data["child"] = pid
        scratch = info.with_suffix(".tmp")
        scratch.write_text(json.dumps(data))
        os.replace(scratch, info)

    def release(self):
        if self.handle is None:
            return
        with self.slots.ledger():
            for path in (self.slots.hold_path(self.ticket), self.slots.info_path(self.ticket)):
                path.unlink(missing_ok=True)
            self.handle.close()
        self.handle = None


class Slots:
    """ngspice runs at once across processes, bounded by cores and by memory.

    A run takes a ticket and queues behind the live ticket just ahead of it,
    so runs start in the order they asked. The head of the queue waits until
    a core is free and its declared size fits in MemAvailable less the
    reserve, counting what running holders have still to grow to their own
    declared size. Every wait blocks on a file lock, and the kernel drops the
    locks of a process that dies, so a crash frees its place.
    """

    def __init__(self, folder=SLOT_FOLDER, core_count=None, memory_gb=available_gb,
                 reserve_gb=RESERVE_GB, log=None):
        self.folder = Path(folder)
        self.core_count = core_count
        self.memory_gb = memory_gb
        self.reserve_gb = reserve_gb
        self.log = log or (lambda text: print(text, file=sys.stderr, flush=True))
        self.asked = {}
        self.asked_change = threading.Condition()

    def queue_path(self, ticket):
        return self.folder / f"queue_{ticket:012d}.lock"

    def hold_path(self, ticket):
        return self.folder / f"hold_{ticket:012d}.lock"

    def info_path(self, ticket):
        return self.folder / f"hold_{ticket:012d}.json"

    def _prepare(self):
        # every user may clear another's dead slot, so the folder has no sticky bit
        ledger = self.folder / "ledger.lock"
        if not ledger.exists():
            self.folder.mkdir(parents=True, exist_ok=True)
            ledger.touch()
            for path, mode in ((self.folder, 0o777), (ledger, 0o666)):
                try:
                    path.chmod(mode)
                except PermissionError:
                    pass
        return ledger

    @contextmanager
    def ledger(self):
        """Short exclusive section for tickets, queue and holder files."""
        with open(self._prepare(), "a+b") as handle:
            fcntl.flock(handle, fcntl.LOCK_EX)
            try:
                yield handle
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)

    def _tickets(self, prefix):
        found = []
        for path in self.folder.glob(f"{prefix}_*.lock"):
            try:
                found.append(int(path.stem.split("_")[1]))
            except (IndexError, ValueError):
                continue
        return sorted(found)

    def _new_ticket(self, ledger):
        ledger.seek(0)
        text = ledger.read().decode().strip()
        ticket = int(text) + 1 if text else 1
        ledger.seek(0)
        ledger.truncate()
        ledger.write(f"{ticket}\n".encode())
        ledger.flush()
        return ticket

    def _lock_new(self, path):
        handle = open(path, "wb")
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        return handle

    def _ahead(self, ticket):
        """Live queue ticket just ahead of ticket, clearing dead ones (under the ledger)."""
        ahead = None
        for other in self._tickets("queue"):
            if other >= ticket:
                break
            path = self.queue_path(other)
            if _held(path):
                ahead = other
            else:
                path.unlink(missing_ok=True)
        return ahead

    def holders(self):
        """Live holders as (ticket, declared GB, child pid), clearing dead ones (under the ledger)."""
        live = []
        for ticket in self._tickets("hold"):
            if not _held(self.hold_path(ticket)):
                self.hold_path(ticket).unlink(missing_ok=True)
                self.info_path(ticket).unlink(missing_ok=True)
                continue
            try:
                data = json.loads(self.info_path(ticket).read_text())
            except (FileNotFoundError, ValueError) as error:
                raise SimulationError(f"slot {ticket} has no readable size: {error}") from error
            live.append((ticket, float(data["size_gb"]), data.get("child")))
        return live

    def _fits(self, size_gb, live):
        core_count = self.core_count or cores()
        if not live:
            return True, ""
        if len(live) >= core_count:
            return False, f"{len(live)} runs on {core_count} cores"
        growth = sum(max(0.0, declared - (resident_gb(child) if child else 0.0))
                     for _, declared, child in live)
        free = self.memory_gb() - self.reserve_gb - growth
        if size_gb > free:
            return False, f"{size_gb:.1f} GB asked, {free:.1f} GB free after the reserve"
        return True, ""

    def acquire(self, size_gb, name="ngspice"):
        """Wait in order for a core and size_gb of memory, and return the held Slot."""
        if not size_gb > 0:
            raise SimulationError(f"run size must be positive, not {size_gb!r}")

        # take a ticket and join the queue
        with self.ledger() as ledger:
            ticket = self._new_ticket(ledger)
            queued = self._lock_new(self.queue_path(ticket))
        with self.asked_change:
            self.asked[name] = self.asked.get(name, 0) + 1
            self.asked_change.notify_all()

        try:
            # wait behind the run ahead until this one heads the queue
            while True:
                with self.ledger():
                    ahead = self._ahead(ticket)
                if ahead is None:
                    break
                self.log(f"{name}: queued behind run {ahead}")
                _wait_released(self.queue_path(ahead))

            # wait at the head for a core and memory
            while True:
                with self.ledger():
                    live = self.holders()
                    fits, reason = self._fits(size_gb, live)
                    if fits:
                        info = self.info_path(ticket)
                        info.write_text(json.dumps({"pid": os.getpid(), "size_gb": size_gb}))
                        held = self._lock_new(self.hold_path(ticket))
                        self.queue_path(ticket).unlink(missing_ok=True)
                        break
                self.log(f"{name}: waiting for a slot ({reason})")
                _wait_any_released([self.hold_path(other) for other, _, _ in live])
        finally:
            queued.close()
        return Slot(self, ticket, held)

    def wait_asked(self, name, count=1, given_up=lambda: False):
        """Block until runs named name in this process have taken count tickets, or given_up() holds.

        Call wake after anything that given_up reads has changed. Returns
        True when the tickets were taken.
        """
        with self.asked_change:
            self.asked_change.wait_for(lambda: self.asked.get(name, 0) >= count or given_up())
            return self.asked.get(name, 0) >= count

    def wake(self):
        with self.asked_change:
            self.asked_change.notify_all()

    @contextmanager
    def slot(self, size_gb, name="ngspice"):
        held = self.acquire(size_gb, name)
        try:
            yield held
        finally:
            held.release()


SLOTS = Slots()


# decks and runs

def corner_files():
    """Header, cell netlist and run folder that signoff hands to a bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not set: " + ", ".join(missing))
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"missing file {path}")
    folder.mkdir(parents=True, exist_ok=True)
    return header, netlist, folder


def corner_vdd():
    return float(os.environ.get("SIGNOFF_VDD", "1.8"))


def deck_text(title, body, header, netlist):
    # keep the title line first, as ngspice reads it as a comment
    return f"* {title}\n.include {header}\n.include {netlist}\n{body}\n.end\n"


def run(name, body, folder=None, title=None, size_gb=BLOCK_GB, usage=None):
    """Write one deck with the corner's header and cells into its own folder, run it and return the log."""
    header, netlist, root = corner_files()
    folder = Path(folder) if folder else root / name
    return run_text(folder, name, deck_text(title or name, body, header, netlist),
                    size_gb=size_gb, usage=usage)


def run_text(folder, name, text, size_gb=BLOCK_GB, usage=None):
    """Run one complete deck in folder on one thread and return the log.

    size_gb is the memory that the run will hold at its largest. usage, a
    dict, receives the run's CPU seconds, wall seconds and peak resident GB.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log_path = folder / f"{name}.log"
    error_path = folder / f"{name}.err"

    with SLOTS.slot(size_gb, name) as held:
        # hand the slot's lock to ngspice too, so that it stays taken while ngspice lives
        # Warnings on stderr are unbuffered and would land inside buffered printed
        # lines, so they go to their own file and are appended after the output.
        start = time.monotonic()
        with open(log_path, "w") as output, open(error_path, "w") as errors:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                       stderr=errors, pass_fds=(held.fileno(),))
        held.started(process.pid)
        _, status, resources = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        wall = time.monotonic() - start

    if usage is not None:
        usage.update(cpu_s=resources.ru_utime + resources.ru_stime, wall_s=wall,
                     peak_gb=resources.ru_maxrss / 2**20)
    log = log_path.read_text(errors="replace") + "\n" + error_path.read_text(errors="replace")
    if process.returncode != 0:
        raise SimulationError(f"ngspice exit {process.returncode} in {deck}")
    for line in log.splitlines():
        lower = line.lower()
        if lower.startswith("error") or "fatal" in lower or "timestep too small" in lower:
            raise SimulationError(f"{deck}: {line.strip()}")
    return log


# state files of staged runs

def save_state(path, state):
    """Write a JSON state file whole, through a scratch file, so a reader never sees half of it."""
    path = Path(path)
    scratch = path.with_name(path.name + ".tmp")
    scratch.write_text(json.dumps(state, indent=1))
    os.replace(scratch, path)


def load_state(path):
    """Read a state file written by save_state; a missing or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing state file {path}")
    try:
        state = json.loads(path.read_text())
    except ValueError as error:
        raise SimulationError(f"garbled state file {path}: {error}") from error
    if not isinstance(state, dict):
        raise SimulationError(f"state file {path} holds no table")
    return state


# tables and measures

def save_command(path, vectors):
    """Control lines that write vectors into one table with a single time column."""
    return ("set wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
            f"wrdata {path} " + " ".join(vectors) + "\n")


def control_block(path, vectors):
    """Run the deck keeping only vectors, which bounds the memory of a long run, and write them to path."""
    return (".control\nsave " + " ".join(vectors) + "\nrun\n" + save_command(path, vectors)
            + "quit\n.endc")


def read_table(path, names):
    """Read a table written by save_command, returning time and each vector by name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing waveform {path}")
    with path.open() as handle:
        header = handle.readline().split()
    if len(header) != len(names) + 1:
        raise SimulationError(f"{path}: {len(header)} columns for {len(names)} vectors")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(names) + 1 or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: garbled table of shape {data.shape}")
    table = {"time": data[:, 0]}
    for index, name in enumerate(names):
        table[name] = data[:, index + 1]
    return table


def parse_measures(log, names):
    """Values of .meas results named in names, as printed by ngspice."""
    values = {}
    for line in log.splitlines():
        parts = line.replace("=", " = ").split()
        if len(parts) >= 3 and parts[1] == "=" and parts[0].lower() in names:
            try:
                values[parts[0].lower()] = float(parts[2])
            except ValueError as error:
                raise SimulationError(f"unparsed measure line: {line}") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError("measures missing: " + ", ".join(missing))
    return values

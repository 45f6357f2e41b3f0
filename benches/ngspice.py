"""ngspice runner for the lane benches"""

import os
import subprocess
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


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


def run(name, body, folder=None, title=None):
    """Write one deck with the corner's header and cells into its own folder, run it and return the log."""
    header, netlist, root = corner_files()
    folder = Path(folder) if folder else root / name
    return run_text(folder, name, deck_text(title or name, body, header, netlist))


def run_text(folder, name, text):
    """Run one complete deck in folder on one thread and return the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    deck = folder / f"{name}.sp"
    deck.write_text(text)

    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exit {result.returncode} in {deck}")
    for line in log.splitlines():
        lower = line.lower()
        if lower.startswith("error") or "fatal" in lower or "timestep too small" in lower:
            raise SimulationError(f"{deck}: {line.strip()}")
    return log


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

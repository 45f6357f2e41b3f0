"""Shared results of the model stage"""

import fcntl
import functools
import hashlib
import json
import os
import pickle
import re
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "stage_cache"
FORMAT = 1


class CacheError(RuntimeError):
    pass


def log(text):
    sys.stdout.write(text + "\n")
    sys.stdout.flush()


# key parts

def source_digest(paths, root=ROOT):
    """Hash of project sources, files or whole folders, by relative path and content."""
    digest = hashlib.sha256()
    for name in sorted(paths):
        base = Path(root) / name
        if base.is_file():
            files = [base]
        elif base.is_dir():
            files = sorted(path for path in base.rglob("*")
                           if path.is_file() and "__pycache__" not in path.parts and path.suffix != ".pyc")
        else:
            raise CacheError(f"missing source {base}")
        for path in files:
            digest.update(str(path.relative_to(root)).encode() + b"\0")
            digest.update(path.read_bytes() + b"\0")
    return digest.hexdigest()


@functools.cache
def project_sources(paths):
    return source_digest(paths)


def subcircuits(netlist_text):
    """Text of every .subckt block of a netlist, by lower-case name."""
    blocks, name, lines = {}, None, []
    for line in netlist_text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if name is not None or len(words) < 2:
                raise CacheError(f"unexpected .subckt line: {line}")
            name, lines = words[1].lower(), [line]
        elif name is not None:
            lines.append(line)
            if keyword == ".ends":
                if name in blocks:
                    raise CacheError(f"subcircuit {name} is defined twice")
                blocks[name] = "\n".join(lines) + "\n"
                name = None
    if name is not None:
        raise CacheError(f"subcircuit {name} has no .ends")
    return blocks


def instance_model(line):
    """Subcircuit or model name of an x line: its last word that is not a parameter."""
    words = [word for word in re.split(r"\s+", line.split("$")[0].strip()) if word and "=" not in word]
    return words[-1].lower() if len(words) > 1 else None


def cell_text(netlist_text, cells):
    """Text of the named cells and of every subcircuit that they instantiate, in name order."""
    blocks = subcircuits(netlist_text)
    wanted, pending = set(), [cell.lower() for cell in cells]
    while pending:
        name = pending.pop()
        if name in wanted:
            continue
        if name not in blocks:
            raise CacheError(f"the netlist has no subcircuit {name}")
        wanted.add(name)
        for line in blocks[name].splitlines()[1:]:
            if line.strip().lower().startswith("x"):
                model = instance_model(line)
                if model in blocks:
                    pending.append(model)
    return "".join(blocks[name] for name in sorted(wanted))


def plain(value):
    """numpy numbers and arrays as JSON takes them."""
    if hasattr(value, "tolist"):
        return value.tolist()
    raise TypeError(f"{type(value).__name__} is not a number, text, list or table")


def included_files(header_text):
    """Path, size and modification time of every file that the header includes, in order.

    The kit's model files are not hashed whole, as they run to tens of MB, so a
    model file rewritten in place with its size and time kept would go unseen.
    """
    found = []
    for line in header_text.splitlines():
        words = line.split()
        if words and words[0].lower() in (".include", ".lib") and len(words) > 1:
            path = Path(words[1].strip("'\""))
            try:
                status = path.stat()
            except OSError as error:
                raise CacheError(f"the header includes {path}, which cannot be read: {error}") from error
            found.append([str(path), status.st_size, status.st_mtime_ns])
    return found


def stage_key(stage, header_text, cells_text, inputs, sources):
    """Hash of everything a stage's result depends on."""
    record = {"format": FORMAT, "stage": stage, "header": header_text,
              "included": included_files(header_text), "cells": cells_text,
              "inputs": inputs, "sources": sources}
    try:
        text = json.dumps(record, sort_keys=True, allow_nan=False, default=plain)
    except (TypeError, ValueError) as error:
        raise CacheError(f"stage {stage} has inputs that cannot be keyed: {error}") from error
    return hashlib.sha256(text.encode()).hexdigest()


# entries

class Cache:
    """One entry a stage and key, written whole and read only when its key and digest match.

    The first bench to ask for a key takes its lock and computes; every other
    bench that asks for the same key waits on the lock and then reads.
    """

    def __init__(self, folder=FOLDER, log=log):
        self.folder = Path(folder)
        self.log = log

    def entry_path(self, stage, key):
        return self.folder / f"{stage}_{key[:24]}.entry"

    def lock_path(self, stage, key):
        return self.folder / f"{stage}_{key[:24]}.lock"

    def read(self, stage, key):
        """(True, value) of a whole, matching entry, else (False, reason)."""
        path = self.entry_path(stage, key)
        if not path.is_file():
            return False, "no entry"
        try:
            data = path.read_bytes()
            head, payload = data.split(b"\n", 1)
            header = json.loads(head)
            if header.get("stage") != stage or header.get("key") != key:
                return False, "entry of another key"
            if header.get("size") != len(payload) or header.get("digest") != hashlib.sha256(payload).hexdigest():
                return False, "entry does not match its digest"
            return True, pickle.loads(payload)
        except Exception as error:  # a damaged entry of any kind is computed again
            return False, f"unreadable entry ({type(error).__name__}: {error})"

    def write(self, stage, key, value):
        payload = pickle.dumps(value, protocol=pickle.HIGHEST_PROTOCOL)
        header = {"stage": stage, "key": key, "size": len(payload),
                  "digest": hashlib.sha256(payload).hexdigest()}
        path = self.entry_path(stage, key)
        scratch = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}.tmp")
        scratch.write_bytes(json.dumps(header).encode() + b"\n" + payload)
        os.replace(scratch, path)

    def get(self, stage, key, compute):
        """The stage's value for key: read when a whole entry exists, else computed and stored."""
        self.folder.mkdir(parents=True, exist_ok=True)
        with open(self.lock_path(stage, key), "a+b") as lock:
            try:
                fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                self.log(f"stage {stage}: waiting for another bench computing key {key[:16]}")
                fcntl.flock(lock, fcntl.LOCK_EX)
            try:
                found, value = self.read(stage, key)
                if found:
                    self.log(f"stage {stage}: read, key {key[:16]}")
                    return value
                self.log(f"stage {stage}: computing ({value}), key {key[:16]}")
                value = compute()
                self.write(stage, key, value)
                self.log(f"stage {stage}: computed, key {key[:16]}")
                return value
            finally:
                fcntl.flock(lock, fcntl.LOCK_UN)


CACHE = Cache()


def corner_key(stage, cells, inputs, sources):
    """Key of a stage at the signoff corner: header, the cells it simulates, its inputs and the sources."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CacheError("not set: " + ", ".join(missing))
    header, netlist = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise CacheError(f"missing file {path}")
    return stage_key(stage, header.read_text(), cell_text(netlist.read_text(), cells), inputs,
                     project_sources(tuple(sources)))


def fetch(stage, cells, inputs, sources, compute, cache=None):
    """The stage's result at the signoff corner, shared by every bench that asks for the same key."""
    cache = cache or CACHE
    return cache.get(stage, corner_key(stage, cells, inputs, sources), compute)

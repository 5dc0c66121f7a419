"""The machine's memory and cores, shared by the large simulations of one sign-off run.

The sign-off starts every bench at once, and each large ngspice run first asks this gate for its
memory and one core under its kind. With the kit's FET models pruned to the bins that a deck
uses (hurdleflash/bins.py) a whole-core run holds about 1.1 GiB, so the cores, not the memory,
decide how many run together. The kinds are served in the order of ORDER, each up to its count:
the draw runs that work out the loaded exponential of the whole-core and calerr runs first (each
of those waits for its own), so that the long whole-core runs, each about half an hour, start
within minutes; then the whole-core runs; then calerr's windows, a deck each; then the draw runs
of the tile benches (select and the model bench) and last their tile decks, the shortest runs,
which fill the cores to the end. Within a kind the runs go in the order they asked.

The budget counts only the runs at the gate. The small decks and the flow outside it take memory
too, mostly in the first minutes, so a run also starts only while the machine keeps FLOOR_GIB
available after it, counting runs granted in the last GROWTH_SECONDS at their full size: a
whole-core run takes about a minute to grow to it.

The sign-off prepares its runs in a few seconds, so at the start the gate waits SETTLE_SECONDS
from the first request before it grants any: otherwise the runs that happen to ask first take the
memory whatever their kind. Every run that asks or holds is a file in the gate's folder, and a file
whose process has ended is dropped, so a killed run never holds memory. One lock file serialises
the bookkeeping.
"""

import collections
import contextlib
import fcntl
import itertools
import json
import os
import pathlib
import tempfile
import threading
import time

FOLDER = pathlib.Path(tempfile.gettempdir()) / "hurdleflash_gate"

# resident size of one run at tt with the pruned FET models (/usr/bin/time -v): typ's whole core
# with the logic 1.12 GiB (5.09 GiB with every bin), a calerr deck 0.54 GiB (2.42), a select tile
# deck 0.10 GiB (0.36), a loaded-exponential draw run (benches/vcal_draw.sp at one level, three
# extracted tiles) 0.22 GiB (0.99); each counted with some room to grow
GIB = {"load": 0.3, "core": 1.3, "calerr": 0.65, "tileload": 0.3, "tile": 0.15}
# the draws of the whole-core and calerr runs first, then the long whole-core runs; the tile
# benches' draws and their tile decks last
ORDER = (("load", None), ("core", None), ("calerr", None), ("tileload", None), ("tile", None))
# kept free for the benches outside the gate (the flow, noise, decision, the sign-off itself)
# and the system
RESERVE_GIB = 6.0
# Without the floor the full run of 7792cfa peaked at 19,712 MiB used (20.7 GB) in its first
# minutes, while noise, decision and the flow ran beside the first five large runs; 5 GiB left
# available keeps a 24 GB machine under 20 GB.
FLOOR_GIB = 5.0
GROWTH_SECONDS = 120
POLL_SECONDS = 5
SETTLE_SECONDS = 20

_sequence = itertools.count()
_sequence_lock = threading.Lock()


def total_gib(meminfo="/proc/meminfo"):
    """The machine's memory in GiB, from MemTotal."""
    for line in pathlib.Path(meminfo).read_text().splitlines():
        if line.startswith("MemTotal:"):
            fields = line.split()
            if len(fields) != 3 or fields[2] != "kB":
                raise ValueError(f"unexpected MemTotal line: {line!r}")
            return int(fields[1]) / 2**20
    raise ValueError(f"no MemTotal in {meminfo}")


def budget_gib(meminfo="/proc/meminfo"):
    return total_gib(meminfo) - RESERVE_GIB


def available_gib(meminfo="/proc/meminfo"):
    """Memory the machine can still give, in GiB, from MemAvailable."""
    for line in pathlib.Path(meminfo).read_text().splitlines():
        if line.startswith("MemAvailable:"):
            fields = line.split()
            if len(fields) != 3 or fields[2] != "kB":
                raise ValueError(f"unexpected MemAvailable line: {line!r}")
            return int(fields[1]) / 2**20
    raise ValueError(f"no MemAvailable in {meminfo}")


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def _entries(folder):
    """Every live entry; entries of ended processes are removed."""
    entries = []
    for path in folder.glob("*.json"):
        entry = json.loads(path.read_text())
        if not _alive(entry["pid"]):
            path.unlink()
            continue
        entry["path"] = path
        entries.append(entry)
    return entries


def granted(entries, budget, cores, now, available=None, settle=SETTLE_SECONDS, order=ORDER):
    """Names of the waiting entries that may start now, in the order they are served.

    entries carry name, kind, gib, asked (time), state ("wait" or "run") and, once running,
    started (time). A kind's count bounds how many of it run at that point of the order. With
    available (GiB the machine can still give), an entry starts only while FLOOR_GIB stays
    available after it and after the runs started in the last GROWTH_SECONDS have grown, and an
    entry short only of that floor holds back every entry served after it. When
    nothing runs, the first entry served starts even if it asks for more than the budget, so a
    small machine still runs everything one at a time. Nothing starts until settle seconds after
    the oldest entry asked.
    """
    if not entries or now - min(entry["asked"] for entry in entries) < settle:
        return []
    running = [entry for entry in entries if entry["state"] == "run"]
    if available is None:
        spare_gib = float("inf")
    else:
        growing = sum(entry["gib"] for entry in running if now - entry["started"] < GROWTH_SECONDS)
        spare_gib = available - growing - FLOOR_GIB
    free_gib = budget - sum(entry["gib"] for entry in running)
    free_cores = cores - len(running)
    counts = collections.Counter(entry["kind"] for entry in running)
    waiting = sorted((entry for entry in entries if entry["state"] == "wait"),
                     key=lambda entry: (entry["asked"], entry["name"]))
    served = []
    for kind, count in order:
        for entry in waiting:
            if entry["kind"] != kind or entry["name"] in served:
                continue
            if count is not None and counts[kind] >= count:
                break
            alone = not running and not served
            fits = entry["gib"] <= free_gib and free_cores >= 1
            if alone or (fits and entry["gib"] <= spare_gib):
                served.append(entry["name"])
                counts[kind] += 1
                free_gib -= entry["gib"]
                spare_gib -= entry["gib"]
                free_cores -= 1
            elif fits:
                # short only of the floor, which the small decks outside the gate give back
                # within minutes: nothing after it may take that memory first
                return served
    return served


@contextlib.contextmanager
def _locked(folder):
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "lock", "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


@contextlib.contextmanager
def share(kind, folder=FOLDER, budget=None, cores=None, poll=POLL_SECONDS, settle=SETTLE_SECONDS):
    """Wait for kind's memory and one core, hold them for the duration; yields the wait in s."""
    if kind not in GIB:
        raise ValueError(f"unknown kind {kind!r}: one of {', '.join(GIB)}")
    budget = budget_gib() if budget is None else budget
    cores = os.cpu_count() if cores is None else cores
    with _sequence_lock:
        name = f"{os.getpid()}-{next(_sequence)}"
    path = folder / f"{name}.json"
    entry = {"name": name, "pid": os.getpid(), "kind": kind, "gib": GIB[kind],
             "asked": time.time(), "state": "wait"}
    with _locked(folder):
        path.write_text(json.dumps(entry))
    start = time.monotonic()
    try:
        while True:
            with _locked(folder):
                now = time.time()
                if name in granted(_entries(folder), budget, cores, now, available_gib(), settle):
                    entry["state"] = "run"
                    entry["started"] = now
                    path.write_text(json.dumps(entry))
                    break
            time.sleep(poll)
        yield time.monotonic() - start
    finally:
        with _locked(folder):
            path.unlink(missing_ok=True)

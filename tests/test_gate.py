import json
import pathlib
import subprocess
import sys
import threading
import time

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from hurdleflash import gate  # noqa: E402


NOW = 100.0


def entry(name, kind, state="wait", asked=0.0, started=0.0):
    return {"name": name, "kind": kind, "gib": gate.GIB[kind], "state": state, "asked": asked,
            "started": started}


def test_draws_then_whole_core_runs_then_calerr_then_the_tile_benches():
    entries = ([entry(f"tile{i}", "tile", asked=i) for i in range(2)]
               + [entry(f"tileload{i}", "tileload", asked=5 + i) for i in range(2)]
               + [entry(f"calerr{i}", "calerr", asked=10 + i) for i in range(3)]
               + [entry(f"core{i}", "core", asked=20 + i) for i in range(3)]
               + [entry(f"load{i}", "load", asked=30 + i) for i in range(2)])
    # eight cores: the two draws, the three whole-core runs and three calerr windows, whatever
    # the order they asked in
    assert gate.granted(entries, 17.5, 8, NOW) == ["load0", "load1", "core0", "core1", "core2",
                                                   "calerr0", "calerr1", "calerr2"]
    # twelve cores: all of them, the tile benches' draws and then their decks last
    assert gate.granted(entries, 17.5, 12, NOW) == ["load0", "load1", "core0", "core1", "core2",
                                                    "calerr0", "calerr1", "calerr2", "tileload0",
                                                    "tileload1", "tile0", "tile1"]


def test_the_memory_bounds_the_runs_in_order():
    entries = [entry("tile0", "tile", asked=0.0), entry("calerr0", "calerr", asked=1.0),
               entry("load0", "load", asked=2.0), entry("core0", "core", asked=3.0),
               entry("core1", "core", asked=4.0)]
    # 3 GiB: a draw (0.3) and two whole-core runs (2.6); calerr's 0.65 no longer fits, and the
    # tile deck's 0.15 neither
    assert gate.granted(entries, 3.0, 8, NOW) == ["load0", "core0", "core1"]
    # 3.6 GiB: calerr fits, then the tile deck does not (3.55 + 0.15)
    assert gate.granted(entries, 3.6, 8, NOW) == ["load0", "core0", "core1", "calerr0"]


def test_earlier_request_of_a_kind_goes_first_whatever_the_listing():
    early, late = entry("early", "core", asked=1.0), entry("late", "core", asked=2.0)
    assert gate.granted([late, early], 2.0, 8, NOW) == ["early"]
    assert gate.granted([early, late], 2.0, 8, NOW) == ["early"]


def test_cores_bound_the_runs():
    running = [entry("a", "tile", "run"), entry("b", "tile", "run")]
    assert gate.granted(running + [entry("c", "tile")], 100.0, 2, NOW) == []
    assert gate.granted(running + [entry("c", "tile")], 100.0, 3, NOW) == ["c"]


def test_a_run_larger_than_the_budget_still_runs_alone():
    assert gate.granted([entry("big", "core")], 1.0, 2, NOW) == ["big"]
    assert gate.granted([entry("a", "tile", "run"), entry("big", "core")], 1.0, 2, NOW) == []


def test_total_from_meminfo_and_garbled_lines(tmp_path):
    path = tmp_path / "meminfo"
    path.write_text("MemTotal:       24682352 kB\nMemFree:  10 kB\nMemAvailable:   20971520 kB\n")
    assert gate.total_gib(path) == pytest.approx(23.539, abs=1e-3)
    assert gate.available_gib(path) == pytest.approx(20.0)
    for text in ("MemTotal:       24682352 MB\n", "MemTotal: lots\n", "MemFree: 5 kB\n"):
        path.write_text(text)
        with pytest.raises(ValueError):
            gate.total_gib(path)
    with pytest.raises(FileNotFoundError):
        gate.total_gib(tmp_path / "none")


def test_unknown_kind_fails(tmp_path):
    with pytest.raises(ValueError):
        with gate.share("whole", folder=tmp_path, budget=10, cores=2, poll=0.01, settle=0):
            pass


def test_second_run_waits_for_the_memory_of_the_first(tmp_path):
    order = []

    def run(label):
        with gate.share("core", folder=tmp_path, budget=2.0, cores=4, poll=0.01, settle=0):
            order.append(f"{label} start")
            time.sleep(0.3)
            order.append(f"{label} end")

    first = threading.Thread(target=run, args=("first",))
    first.start()
    time.sleep(0.1)
    second = threading.Thread(target=run, args=("second",))
    second.start()
    first.join()
    second.join()
    assert order == ["first start", "first end", "second start", "second end"]
    assert list(tmp_path.glob("*.json")) == []


def test_an_ended_process_holds_nothing(tmp_path):
    ended = subprocess.Popen(["true"])
    ended.wait()
    (tmp_path / "stale.json").write_text(json.dumps(
        {"name": "stale", "pid": ended.pid, "kind": "core", "gib": 1.3, "asked": 0.0, "state": "run"}))
    with gate.share("core", folder=tmp_path, budget=2.0, cores=4, poll=0.01, settle=0) as waited:
        assert waited < 1.0
    assert not (tmp_path / "stale.json").exists()


def test_nothing_starts_before_the_late_askers_are_in():
    # calerr windows asked first; whole-core runs 2.5 s later, and still go first
    entries = ([entry(f"calerr{i}", "calerr", asked=0.0) for i in range(3)]
               + [entry(f"core{i}", "core", asked=2.5) for i in range(3)])
    assert gate.granted(entries, 17.5, 4, now=10.0, settle=20) == []
    assert gate.granted(entries, 17.5, 4, now=20.0, settle=20) == ["core0", "core1", "core2",
                                                                   "calerr0"]


def test_the_machine_keeps_its_floor_available():
    waiting = ([entry(f"core{i}", "core", asked=i) for i in range(3)]
               + [entry(f"tile{i}", "tile", asked=10 + i) for i in range(2)])
    # 8 GiB available while the small decks run: 8 - 5 of floor leaves room for two whole-core
    # runs (2.6), not the third
    assert gate.granted(waiting, 17.5, 8, NOW, available=8.0) == ["core0", "core1"]
    # and no tile deck slips into the memory that the third whole-core run waits for: the same
    # with the tiles listed first
    assert gate.granted(waiting[3:] + waiting[:3], 17.5, 8, NOW, available=8.0) == ["core0", "core1"]
    # a tile deck still fills memory that only the budget keeps from a waiting whole-core run
    running = [entry(f"run{i}", "core", "run", started=NOW - 300) for i in range(3)]
    assert gate.granted(running + [entry("core3", "core"), entry("tile1", "tile")], 4.1, 8, NOW,
                        available=20.0) == ["tile1"]
    # with 25 GiB available all five start, the cores and the budget being the bounds
    assert gate.granted(waiting, 17.5, 8, NOW, available=25.0) == ["core0", "core1", "core2",
                                                                   "tile0", "tile1"]


def test_runs_started_lately_count_at_their_full_size():
    waiting = [entry("calerr", "calerr", asked=1.0)]
    # 6.5 GiB available; a whole-core run started 30 s ago has not grown yet, so 1.3 GiB of the
    # 6.5 are taken already and 5.65 (0.65 and the floor) are not left
    young = entry("young", "core", "run", started=NOW - 30)
    assert gate.granted([young] + waiting, 17.5, 8, NOW, available=6.5) == []
    old = entry("old", "core", "run", started=NOW - 300)
    assert gate.granted([old] + waiting, 17.5, 8, NOW, available=6.5) == ["calerr"]

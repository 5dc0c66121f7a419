import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import caldist_post  # noqa: E402
import calerr_post  # noqa: E402
from hurdleflash import params  # noqa: E402


def test_count_threshold_known_answer():
    # 400 periods after CHG is tau itself, so the stimulus has reached 1 - 1/e of its asymptote
    assert calerr_post.count_threshold(401) == pytest.approx(params.VCAL_ASYMPTOTE * (1 - math.exp(-1)), rel=1e-12)


def test_count_threshold_midpoint_and_order():
    low, high = calerr_post.count_threshold(258), calerr_post.count_threshold(259)
    assert high > low
    # one count near level 1 (0.68 V) is (A - V) T / tau, about 1.89 mV with A = 1.4377 V
    assert (high - low) * 1e3 == pytest.approx(1.89, abs=0.05)


def test_conversion_threshold_adds_the_level_path_offset(monkeypatch):
    monkeypatch.setitem(params.PATH_OFFSET, 1, -0.004)
    monkeypatch.setitem(params.PATH_OFFSET, 15, -0.011)
    for level in (1, 15):
        assert calerr_post.conversion_threshold(300, level) == pytest.approx(
            calerr_post.count_threshold(300) + params.path_offset(level), abs=1e-12)
    # the offset follows the level, not the count
    shift = calerr_post.conversion_threshold(300, 15) - calerr_post.conversion_threshold(300, 1)
    assert shift == pytest.approx(params.path_offset(15) - params.path_offset(1), abs=1e-12)


def test_count_threshold_rejects_no_sample():
    with pytest.raises(ValueError):
        calerr_post.count_threshold(0)


def _window_file(tmp_path, flip_rise, rises=12, node="q1", balance=()):
    """A clock whose first rise is at 25 ns and a Q that reads 1 from rise flip_rise (0 first) on.

    Through the cycles of the rises in balance, Q stays at half supply instead.
    """
    steps = np.arange(0, 2 * (25 + 10 * rises))
    t = steps * 0.5e-9
    phase = (steps - 50) % 20
    clk = np.where((steps >= 50) & (phase < 10), 1.8, 0.0)
    q = np.where(t >= 25e-9 + 10e-9 * flip_rise + 3e-9, 1.8, 0.0) if flip_rise is not None else np.zeros_like(t)
    for rise in balance:
        start = 25e-9 + 10e-9 * rise + 3e-9
        q[(t >= start) & (t < start + 10e-9)] = 0.9
    # VCAL rises 0.1 mV a nanosecond from 0.7 V
    vcal = 0.7 + 1e5 * t
    path = tmp_path / "calerr_a1.txt"
    np.savetxt(path, np.column_stack((t, clk, q, vcal)), header=f"time clk {node} vcal", comments="")
    return path


def test_flip_reads_vcal_on_either_side_of_the_flip(tmp_path):
    # the flip at rise 6 (85 ns): the last 0 was sampled at rise 5 (75 ns), both read 0.3 ns
    # after the rise; the file's clock steps in 0.5 ns, so its half-supply crossing lies at
    # 74.75 and 84.75 ns
    count, pair = calerr_post.flip(_window_file(tmp_path, 6), "a1", 1.8)
    assert pair[0] == pytest.approx(0.7 + 1e5 * 75.05e-9, abs=1e-9)
    assert pair[1] == pytest.approx(0.7 + 1e5 * 85.05e-9, abs=1e-9)
    assert count == calerr_post.flip_count(_window_file(tmp_path, 6), "a1", 1.8)


def test_path_offset_sign_and_midpoint():
    # a ramp threshold above the VCAL threshold is a positive path offset; swapping the roles
    # swaps the sign
    assert calerr_post.path_offset(0.710, (0.706, 0.708)) == pytest.approx(0.003, abs=1e-12)
    assert calerr_post.path_offset(0.704, (0.706, 0.708)) == pytest.approx(-0.003, abs=1e-12)


def test_flip_count_known_answer(tmp_path):
    first, _ = calerr_post.window("a1")
    assert calerr_post.flip_count(_window_file(tmp_path, 6), "a1", 1.8) == first + 7
    assert calerr_post.flip_count(_window_file(tmp_path, 9), "a1", 1.8) == first + 10


def test_flip_count_takes_a_decision_at_balance_as_the_flip(tmp_path):
    first, _ = calerr_post.window("a1")
    assert calerr_post.flip_count(_window_file(tmp_path, 6, balance=(6,)), "a1", 1.8) == first + 7
    # two samples at balance, or one after the flip, are not a clean flip
    for balance in ((6, 7), (8,)):
        with pytest.raises(ValueError):
            calerr_post.flip_count(_window_file(tmp_path, 6, balance=balance), "a1", 1.8)


def test_flip_count_rejects_early_late_and_missing(tmp_path):
    with pytest.raises(ValueError):
        calerr_post.flip_count(_window_file(tmp_path, 2), "a1", 1.8)
    with pytest.raises(ValueError):
        calerr_post.flip_count(_window_file(tmp_path, None), "a1", 1.8)
    with pytest.raises(KeyError):
        calerr_post.flip_count(_window_file(tmp_path, 6, node="q0"), "a1", 1.8)


def _caldist_file(path, level, held, end=50e-9, vin_offset=0.0):
    """caldist's columns: a 100 MHz clock with rises at 5, 15, ... ns, VIN at level plus
    vin_offset, VCAL, and the held node at held."""
    t = np.arange(0, end + 1e-13, 0.05e-9)
    clk = np.where(((t - 5e-9) % 10e-9 < 5e-9) & (t >= 5e-9), 1.8, 0.0)
    np.savetxt(path, np.column_stack((t, clk, np.full_like(t, level + vin_offset), np.full_like(t, 0.9),
                                      np.full_like(t, held))),
               header=f"time clk vin vcal {caldist_post.HELD}", comments="")


def _caldist_runs(folder, held, end=50e-9, vin_offset=0.0):
    """The four runs; held maps (run, extreme) to the held node's value."""
    for run in ("conv", "gated"):
        for extreme, level in LEVELS.items():
            _caldist_file(folder / f"caldist_{run}_{extreme}.txt", level, held[(run, extreme)], end,
                          vin_offset if run == "conv" else 0.0)


LEVELS = caldist_post.VIN_LEVELS


def test_caldist_known_answer_and_worst_in_either_order(tmp_path):
    _caldist_runs(tmp_path, {("conv", "low"): 0.9020, ("gated", "low"): 0.9000,
                             ("conv", "high"): 0.8995, ("gated", "high"): 0.9000})
    figures = caldist_post.caldist_figures(tmp_path, 1.8, LEVELS)
    assert figures["disturbance_low_mv"] == pytest.approx(2.0, abs=1e-6)
    assert figures["disturbance_high_mv"] == pytest.approx(0.5, abs=1e-6)
    assert figures["disturbance_mv"] == pytest.approx(2.0, abs=1e-6)
    _caldist_runs(tmp_path, {("conv", "low"): 0.9005, ("gated", "low"): 0.9000,
                             ("conv", "high"): 0.9030, ("gated", "high"): 0.9000})
    assert caldist_post.caldist_figures(tmp_path, 1.8, LEVELS)["disturbance_mv"] == pytest.approx(3.0, abs=1e-6)


def test_caldist_vin_read_against_each_level(tmp_path):
    _caldist_runs(tmp_path, {(r, e): 0.9 for r in ("conv", "gated") for e in LEVELS}, vin_offset=-0.0012)
    figures = caldist_post.caldist_figures(tmp_path, 1.8, LEVELS)
    for extreme in LEVELS:
        assert figures[f"vin_residual_{extreme}_mv"] == pytest.approx(1.2, abs=1e-6)
        assert figures[f"vin_injection_{extreme}_mv"] == pytest.approx(1.2, abs=1e-6)
        # the signed means keep the sign
        assert figures[f"vin_settled_{extreme}_mv"] == pytest.approx(-1.2, abs=1e-6)
        assert figures[f"vin_opening_{extreme}_mv"] == pytest.approx(-1.2, abs=1e-6)


def test_caldist_short_run_or_missing_file_fails(tmp_path):
    # rises at 25 and 35 ns only: three samples are needed
    _caldist_runs(tmp_path, {(r, e): 0.9 for r in ("conv", "gated") for e in LEVELS}, end=40e-9)
    with pytest.raises(ValueError):
        caldist_post.caldist_figures(tmp_path, 1.8, LEVELS)
    _caldist_runs(tmp_path, {(r, e): 0.9 for r in ("conv", "gated") for e in LEVELS})
    (tmp_path / "caldist_gated_high.txt").unlink()
    with pytest.raises(FileNotFoundError):
        caldist_post.caldist_figures(tmp_path, 1.8, LEVELS)


def _ramp_file(path, v0, flips, vin_offset=-0.001, cycles=30):
    """A ramp run: rises at 5, 15, ... ns, VIN's source from v0 at 2 mV a cycle, VIN vin_offset
    off it, and each Q node of flips high from the first rise whose source is over its threshold."""
    t = np.arange(0, (5 + 10 * cycles) * 1e-9, 0.05e-9)
    clk = np.where(((t - 5e-9) % 10e-9 < 5e-9) & (t >= 5e-9), 1.8, 0.0)
    src = v0 + 0.2e6 * t
    columns, names = [t, clk, src, src + vin_offset], ["time", "clk", "vin_src", "vin"]
    rise_of = np.floor((t - 5e-9) / 10e-9) * 10e-9 + 5e-9
    for node, threshold in flips.items():
        sampled = v0 + 0.2e6 * (rise_of + 0.3e-9)
        columns.append(np.where(sampled > threshold, 1.8, 0.0))
        names.append(node)
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")


def test_ramp_run_reads_each_level_on_its_own_ramp(tmp_path):
    _ramp_file(tmp_path / "calerr_ramp_low.txt", 0.6925, {"q0": 0.7125, "q1": 0.7250})
    _ramp_file(tmp_path / "calerr_ramp_high.txt", 1.0550, {"q57": 1.0750, "q59": 1.0875}, vin_offset=0.002)
    ramp, figures = calerr_post.ramp_run(tmp_path, 1.8)
    # each threshold within the ramp's 2 mV step; A above L, H above A
    for name, expected in (("l1", 0.7125), ("a1", 0.7250), ("a15", 1.0750), ("h15", 1.0875)):
        assert ramp[name] == pytest.approx(expected, abs=1.1e-3)
    assert ramp["a1"] - ramp["l1"] == pytest.approx(0.0125, abs=2.1e-3)
    # VIN less its source, with its sign, on each ramp
    assert figures["vin_settled_low_mv"] == pytest.approx(-1.0, abs=1e-6)
    assert figures["vin_opening_high_mv"] == pytest.approx(2.0, abs=1e-6)


def test_ramp_run_fails_without_the_high_ramp(tmp_path):
    _ramp_file(tmp_path / "calerr_ramp_low.txt", 0.6925, {"q0": 0.7125, "q1": 0.7250})
    with pytest.raises(FileNotFoundError):
        calerr_post.ramp_run(tmp_path, 1.8)

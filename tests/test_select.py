import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import select_run  # noqa: E402
from hurdleflash import selection  # noqa: E402
from hurdleflash import loaded, params  # noqa: E402

T = params.T_CLK


# ---- the plan ---------------------------------------------------------------------------------

def test_plan_gives_each_phase_its_warm_up_and_decisions():
    phases, edges = select_run.plan()
    assert len(phases) == len(select_run.PHASES) == 4
    assert phases[0] == (0, list(range(select_run.FIRST_WARMUP, select_run.FIRST_WARMUP + select_run.DECISIONS)))
    for (_, decisions), (next_first, _) in zip(phases, phases[1:]):
        assert decisions[-1] + 1 == next_first
    for first, decisions in phases[1:]:
        assert decisions[0] == first + select_run.WARMUP
    assert edges == select_run.FIRST_WARMUP + 3 * select_run.WARMUP + 4 * select_run.DECISIONS


def test_each_slice_is_measured_once_and_converts_once():
    assert sorted(x for x, _ in select_run.PHASES) == [0, 1, 2, 3]
    assert sorted(s for _, s in select_run.PHASES) == [0, 1, 2, 3]
    assert all(x != s for x, s in select_run.PHASES)


def test_steps_halve_from_step0():
    assert select_run.steps(0) == select_run.STEP0
    assert select_run.steps(3) == pytest.approx(select_run.STEP0 / 8)


def test_held_switches_at_each_start():
    points = select_run.held([1.0, 2.0, 3.0], [0.0, 10e-9, 20e-9])
    assert points[0] == (0.0, 1.0)
    assert (10e-9, 2.0) in points and (20e-9, 3.0) in points
    assert (10e-9 - select_run.PWL_EDGE, 1.0) in points


def test_slots_gate_and_select_as_the_chip_measures():
    fields = select_run.slots(8, 1.8)
    # phase 0 measures A (on VCAL) beside B: both enabled, A selected; L and H gated
    assert fields["EN1_PWL"].startswith("0.00000n 1.8")
    assert fields["EN2_PWL"].startswith("0.00000n 1.8")
    assert fields["EN0_PWL"].startswith("0.00000n 0")
    assert fields["SEL1_PWL"].startswith("0.00000n 1.8")
    assert fields["SEL2_PWL"].startswith("0.00000n 0")
    assert fields["TAPM"] == "tap16"
    assert len(fields["LOADS"].splitlines()) == params.LEVELS - 1
    assert "tap16 0" not in fields["LOADS"]


# ---- reading ----------------------------------------------------------------------------------

def test_search_interval_of_a_clean_search():
    values = [0.900, 0.876, 0.888, 0.894, 0.891]
    bits = [1, 0, 0, 1, 1]
    assert select_run.search_interval(values, bits) == (0.888, 0.891, False)


def test_search_interval_spans_reads_out_of_order():
    values = [0.900, 0.890, 0.895, 0.892]
    bits = [1, 1, 0, 0]
    low, high, disorder = select_run.search_interval(values, bits)
    assert disorder and (low, high) == (0.890, 0.895)


@pytest.mark.parametrize("bits", [[0, 0, 0], [1, 1, 1]])
def test_search_interval_outside_the_range_raises(bits):
    with pytest.raises(ValueError, match="threshold lies"):
        select_run.search_interval([0.9, 0.91, 0.92], bits)


@pytest.mark.parametrize("values, bits", [([0.9, float("nan")], [0, 1]), ([0.9, 0.91], [0, 2]),
                                          ([0.9], [0]), ([0.9, 0.91], [0, 1, 1])])
def test_search_interval_refuses_garbled_input(values, bits):
    with pytest.raises(ValueError):
        select_run.search_interval(values, bits)


def test_ladder_transfer_of_a_uniform_string():
    r = select_run.ladder_transfer(100.0, taps=32, end=0.0)
    # a unit current at tap j lowers tap i by R i (32 - j) / 32 for i <= j
    assert r[15, 15] == pytest.approx(100.0 * 16 * 16 / 32)
    assert r[1, 15] == pytest.approx(100.0 * 2 * 16 / 32)
    assert r[1, 15] == pytest.approx(r[15, 1])
    # the reference pins' resistance lengthens each end
    assert select_run.ladder_transfer(100.0, taps=32, end=10.0)[0, 0] > r[0, 0]
    with pytest.raises(ValueError):
        select_run.ladder_transfer(0.0)


def test_beside_correction_raises_the_threshold_by_the_draw_on_the_shared_input():
    segment, draw = 106.0, 2e-6
    transfer = select_run.ladder_transfer(segment)
    same = select_run.beside_correction(8, select_run.A, select_run.B, draw, segment)
    assert same == pytest.approx(draw * (transfer[15, 15] + select_run.TAP_RESISTOR))
    apart = select_run.beside_correction(8, select_run.H, select_run.L, draw, segment)
    assert apart == pytest.approx(draw * transfer[16, 14])
    assert 0 < apart < same
    assert select_run.beside_correction(8, select_run.A, select_run.B, 2 * draw, segment) == pytest.approx(2 * same)


def exponential(asymptote=1.45, tau=4e-6):
    times = np.arange(0, 20e-6, 1e-9)
    return loaded.Exponential(times, asymptote * (1 - np.exp(-times / tau)))


def test_flip_count_is_the_first_sample_at_or_above_the_threshold():
    curve = exponential()
    for threshold in (0.725, 0.9, 1.075):
        n = select_run.flip_count(curve, threshold)
        assert curve.at((n - 0.5) * T + select_run.GATE_OPENS) >= threshold
        assert curve.at((n - 1.5) * T + select_run.GATE_OPENS) < threshold
    # a count is about 1.9 mV at level 1, so 2 mV higher flips one or two counts later
    assert select_run.flip_count(curve, 0.727) - select_run.flip_count(curve, 0.725) in (1, 2)


def test_selection_with_given_picks_and_the_best_pick():
    mid = np.array([params.tap_voltage(params.slice_tap(s)) for s in range(60)])
    mid[4 * 4 + 1] += 15e-3          # level 5's A 0.6 LSB high
    low, high = mid - 0.2e-3, mid + 0.2e-3
    picks_a = [1] * params.LEVELS
    figures, picks = selection.selection_figures(low, high, picks_a)
    assert picks == picks_a
    assert figures["error_after_lsb"] == pytest.approx((15.2e-3) / params.LSB)
    assert figures["error_best_lsb"] == pytest.approx(0.2e-3 / params.LSB)
    with pytest.raises(ValueError):
        selection.selection_figures(low, high, [1] * 14)
    with pytest.raises(ValueError):
        selection.selection_figures(low, high, [4] * 15)

import numpy as np
import pytest

from hurdleflash import params, selection

LSB = params.LSB


def taps():
    return np.array([params.tap_voltage(params.slice_tap(s)) for s in range(60)])


def intervals(offsets_mv=None, width=1.95e-3):
    """Intervals of width about each slice's tap plus an offset (mV), in slice order."""
    mid = taps() + (np.zeros(60) if offsets_mv is None else np.asarray(offsets_mv)) * 1e-3
    return mid - width / 2, mid + width / 2


# ---- seeds and staircases ------------------------------------------------------------------------

def test_tile_seed_differs_by_level_and_sample_and_repeats():
    seeds = {selection.tile_seed(s, k) for s in (1, 2, 3) for k in range(1, 16)}
    assert len(seeds) == 45
    assert selection.tile_seed(2, 7) == selection.tile_seed(2, 7)
    for level in (0, 16):
        with pytest.raises(ValueError):
            selection.tile_seed(1, level)


def test_staircase_spans_the_window_in_steps_under_2_mv():
    edges, values = selection.staircase(8)
    used = values[selection.WARMUP:]
    assert np.all(values[:selection.WARMUP] == used[0])
    assert used[0] == pytest.approx(params.level_voltage(8) - 0.04485, abs=1e-9)
    assert used[-1] == pytest.approx(params.level_voltage(8) + 0.04485, abs=1e-9)
    assert np.allclose(np.diff(used), 1.95e-3)
    assert np.allclose(np.diff(edges), params.T_CLK)


def test_vin_pwl_moves_after_the_edge():
    edges = np.array([5e-9, 15e-9, 25e-9])
    text = selection.vin_pwl(edges, np.array([0.8, 0.8, 0.802]))
    assert text == "0.0000n 0.800000 17.5000n 0.800000 17.6000n 0.802000"


# ---- intervals ------------------------------------------------------------------------------

def staircase_bits(threshold, level=8):
    _, values = selection.staircase(level)
    vin = values[selection.WARMUP:]
    return vin, (vin > threshold).astype(int)


def test_interval_known_answer():
    threshold = params.level_voltage(8) + 0.0061
    vin, bits = staircase_bits(threshold)
    low, high, transitions = selection.threshold_interval(vin, bits)
    assert low < threshold <= high
    assert high - low == pytest.approx(1.95e-3)
    assert transitions == 1
    # the step that holds 6.1 mV above V_16: 0.9 + 5.85 mV to 0.9 + 7.8 mV
    assert low == pytest.approx(0.90585, abs=1e-9)
    assert high == pytest.approx(0.90780, abs=1e-9)


def test_interval_spans_chattering_decisions():
    vin = 0.9 + 1e-3 * np.arange(8)
    bits = np.array([0, 0, 1, 0, 1, 1, 1, 1])
    low, high, transitions = selection.threshold_interval(vin, bits)
    # all 0 up to 0.901 V, all 1 from 0.904 V
    assert (low, high) == pytest.approx((0.901, 0.904))
    assert transitions == 2
    # a lone 1 below the threshold, and a lone 0 above it
    for lone, ends in (([0, 1, 0, 0, 1, 1, 1, 1], (0.900, 0.904)), ([0, 0, 0, 1, 0, 1, 1, 1], (0.902, 0.905))):
        low, high, _ = selection.threshold_interval(vin, np.array(lone))
        assert (low, high) == pytest.approx(ends)


@pytest.mark.parametrize("threshold", [0.8, 1.0])
def test_interval_outside_the_window_raises(threshold):
    vin, bits = staircase_bits(threshold)
    with pytest.raises(ValueError, match="staircase"):
        selection.threshold_interval(vin, bits)


def test_interval_rejects_a_falling_or_coarse_staircase():
    vin = 0.9 + 1e-3 * np.arange(6)
    bits = np.array([0, 0, 0, 1, 1, 1])
    with pytest.raises(ValueError):
        selection.threshold_interval(vin[::-1], bits)
    with pytest.raises(ValueError):
        selection.threshold_interval(0.9 + 2.5e-3 * np.arange(6), bits)
    with pytest.raises(ValueError):
        selection.threshold_interval(vin, bits[:5])


# ---- selection ------------------------------------------------------------------------------

def test_selection_ideal_bank():
    figures, picks = selection.selection_figures(*intervals())
    assert figures["error_before_lsb"] == pytest.approx(0.975e-3 / LSB)
    assert figures["error_after_lsb"] == pytest.approx(0.975e-3 / LSB)
    assert figures["missing_codes"] == 0
    assert figures["raw_offset_mean_mv"] == pytest.approx(0, abs=1e-9)
    assert picks == [1] * 15


def test_selection_picks_the_closer_slice_either_way():
    for bad, good in (("A", "B"), ("B", "A")):
        offsets = np.zeros(60)
        offsets[4 * 6 + params.CANDIDATES.index(bad)] = 20
        offsets[4 * 6 + params.CANDIDATES.index(good)] = -4
        figures, picks = selection.selection_figures(*intervals(offsets))
        assert params.CANDIDATES[picks[6]] == good
        assert figures["worst_after_level"] == 7
        # the far end: 4 mV plus half the interval
        assert figures["error_after_lsb"] == pytest.approx((4 + 0.975) / 25)
        expected_before = (20 + 0.975) / 25 if bad == "A" else (4 + 0.975) / 25
        assert figures["error_before_lsb"] == pytest.approx(expected_before)


def test_selection_takes_the_worse_interval_end_either_way():
    for sign in (1, -1):
        low, high = intervals()
        a, b = 4 * 3 + 1, 4 * 3 + 2
        v = params.level_voltage(4)
        # A from 1 to 3 mV off the level, on either side; B 5 mV off
        low[a], high[a] = sorted((v + sign * 1e-3, v + sign * 3e-3))
        low[b], high[b] = v + 4e-3, v + 6e-3
        figures, picks = selection.selection_figures(low, high)
        assert picks[3] == 1
        assert figures["error_after_lsb"] == pytest.approx(3 / 25)
        assert figures["worst_after_level"] == 4


def test_selection_worst_level_in_both_orders():
    for first, second in ((2, 11), (11, 2)):
        offsets = np.zeros(60)
        offsets[4 * (first - 1) + 1] = offsets[4 * (first - 1) + 2] = 5
        offsets[4 * (second - 1) + 1] = offsets[4 * (second - 1) + 2] = -3
        figures, _ = selection.selection_figures(*intervals(offsets))
        assert figures["worst_after_level"] == first
        assert figures["error_after_lsb"] == pytest.approx((5 + 0.975) / 25)


def test_selection_counts_meeting_or_crossing_intervals_as_missing():
    low, high = intervals()
    # level 5's picked interval ends exactly where level 6's begins: they meet
    v6 = params.level_voltage(6)
    for c in range(4):
        low[4 * 4 + c], high[4 * 4 + c] = v6 - 0.004, v6 - 0.001
    low[4 * 5 + 1], high[4 * 5 + 1] = v6 - 0.001, v6 + 0.001
    figures, picks = selection.selection_figures(low, high)
    assert figures["missing_codes"] == 1
    # apart by 0.1 mV: no code is missing
    low[4 * 5 + 1] = v6 - 0.0009
    figures, _ = selection.selection_figures(low, high)
    assert figures["missing_codes"] == 0


def test_selection_offsets_known_answer():
    offsets = np.tile([2.0, -2.0, 4.0, -4.0], 15)
    figures, _ = selection.selection_figures(*intervals(offsets))
    assert figures["raw_offset_mean_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["raw_offset_sigma_mv"] == pytest.approx(np.sqrt(10 * 60 / 59))


def test_selection_rejects_bad_banks():
    low, high = intervals()
    with pytest.raises(ValueError):
        selection.selection_figures(low[:59], high[:59])
    with pytest.raises(ValueError):
        selection.selection_figures(high, low)
    low[3] = np.nan
    with pytest.raises(ValueError):
        selection.selection_figures(low, high)

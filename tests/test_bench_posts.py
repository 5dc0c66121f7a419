import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import calerr_post  # noqa: E402
import select_post  # noqa: E402
from hurdleflash import params  # noqa: E402


def ideal_thresholds():
    return np.array([params.tap_voltage(params.slice_tap(s)) for s in range(60)])


def test_count_threshold_known_answer():
    # 400 periods after CHG is tau itself, so the stimulus has reached 1 - 1/e of VSTIM
    assert calerr_post.count_threshold(401) == pytest.approx(params.VSTIM * (1 - math.exp(-1)), rel=1e-12)


def test_count_threshold_midpoint_and_order():
    low, high = calerr_post.count_threshold(258), calerr_post.count_threshold(259)
    assert high > low
    # one count near level 1 is about 1.94 mV
    assert (high - low) * 1e3 == pytest.approx(1.94, abs=0.05)


def test_count_threshold_rejects_no_sample():
    with pytest.raises(ValueError):
        calerr_post.count_threshold(0)


def test_selection_ideal_bank():
    figures, picks = select_post.selection_figures(ideal_thresholds())
    assert figures["error_before_lsb"] == pytest.approx(0)
    assert figures["error_after_lsb"] == pytest.approx(0)
    assert figures["missing_codes"] == 0
    assert picks == [1] * 15


def test_selection_picks_the_closer_slice_either_way():
    for bad, good in (("A", "B"), ("B", "A")):
        thresholds = ideal_thresholds()
        thresholds[4 * 6 + params.CANDIDATES.index(bad)] += 0.020
        thresholds[4 * 6 + params.CANDIDATES.index(good)] -= 0.004
        figures, picks = select_post.selection_figures(thresholds)
        assert params.CANDIDATES[picks[6]] == good
        assert figures["error_after_lsb"] == pytest.approx(0.16)
        expected_before = 0.8 if bad == "A" else 0.16
        assert figures["error_before_lsb"] == pytest.approx(expected_before)


def test_selection_counts_crossed_thresholds_as_missing_codes():
    thresholds = ideal_thresholds()
    # every slice of level 5 sits above level 6's tap: the picks cross
    for c in range(4):
        thresholds[4 * 4 + c] = params.level_voltage(6) + 0.002
    figures, _ = select_post.selection_figures(thresholds)
    assert figures["missing_codes"] == 1


def test_selection_rejects_a_short_bank():
    with pytest.raises(ValueError):
        select_post.selection_figures(ideal_thresholds()[:59])

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import cal_run  # noqa: E402
from hurdleflash import params, pins, rule  # noqa: E402


def test_preload_substitutes_only_the_pick():
    loop = rule.Loop()
    # A is the pick after reset: B converts in its place
    assert cal_run.preload(7, rule.A, loop) == (rule.B, rule.B, (rule.A, rule.B))
    loop.step(7, rule.A, rule.Result(-40))
    # A measured: it stays the pick while B is measured
    assert cal_run.preload(7, rule.B, loop) == (rule.A, None, (rule.B, rule.A))
    loop.step(7, rule.B, rule.Result(8))
    # B now ranks first: L is measured beside B
    assert cal_run.preload(7, rule.L, loop) == (rule.B, None, (rule.L, rule.B))


def test_start_count_leads_each_tap_crossing():
    for c in range(4):
        v = params.tap_voltage(2 * 7 + params.TAP_OFFSET[params.CANDIDATES[c]])
        count = cal_run.start_count(7, c)
        assert count == int(pins.crossing_periods(v)) + pins.PIPELINE_COUNTS - cal_run.LEAD
    # L's tap is half an LSB lower, so it starts about 9 counts earlier than A
    assert 7 <= cal_run.start_count(7, rule.A) - cal_run.start_count(7, rule.L) <= 11


def test_with_mismatch_switches_and_seeds_or_fails():
    text = cal_run.with_mismatch("* h\n.param MC_MM_SWITCH=0\n.option seed=1\n", 9)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=9" in text
    with pytest.raises(ValueError):
        cal_run.with_mismatch("* no switch\n.option seed=1\n", 9)


DECK = """* typ
.model hf_ctrl_cosim d_cosim simulation="ivlng" sim_args=["/x/build/logic/hf_ctrl_preload.vvp"] delay=300p
.tran 1n 0.44u
.control
save clk
run
wrdata typ.txt clk
.endc
"""


def test_cal_deck_takes_its_image_window_and_stops(tmp_path):
    text = cal_run.cal_deck(DECK, tmp_path, "cal07b", 0.8123456, 60, 1.8)
    assert f'sim_args=["{tmp_path / "cal07b.vvp"}"]' in text
    assert ".tran 1n 6e-07" in text
    assert "wrdata cal07b.txt" in text
    assert "stop when v(st_valid) > 0.9" in text
    assert ".param vcal_preload = 0.812346" in text
    with pytest.raises(ValueError):
        cal_run.cal_deck(DECK.replace("hf_ctrl_preload", "other"), tmp_path, "x", 0.8, 60, 1.8)


def _status_file(path, count, error8, saturated, valid_at=300e-9, end=340e-9):
    t = np.arange(0, end + 1e-13, 0.1e-9)
    columns = {"clk": np.where(((t - 5e-9) % 10e-9 < 5e-9) & (t >= 5e-9), 1.8, 0.0),
               "st_valid": np.where((t >= valid_at) & (t < valid_at + 10e-9), 1.8, 0.0),
               "st_saturated": np.full_like(t, 1.8 if saturated else 0.0)}
    for name, value in (("st_count", count), ("st_error", error8 & 0x3FF)):
        for i in range(10):
            columns[f"{name}{i}"] = np.full_like(t, 1.8 * ((value >> i) & 1))
    names = list(columns)
    np.savetxt(path, np.column_stack([t] + [columns[n] for n in names]), header="time " + " ".join(names), comments="")


def test_result_reads_the_status_port_in_either_sign(tmp_path):
    path = tmp_path / "run.txt"
    _status_file(path, 361, -53, False)
    assert cal_run.result(path, 1.8) == (361, -53, False)
    _status_file(path, 402, 274, True)
    assert cal_run.result(path, 1.8) == (402, 274, True)
    _status_file(path, 361, -53, False, valid_at=339.5e-9)
    with pytest.raises(ValueError):
        cal_run.result(path, 1.8)

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))

import vcal_load  # noqa: E402

VDD = 1.8


def run_file(tmp_path, cuc_ua, conv_ua, gated_ua, name="run.txt", cycles=8):
    """A run with a 100 MHz clock (first rise at 5 ns) and constant draws, in amperes drawn."""
    t = np.linspace(0, cycles * 10e-9, 8001)
    clk = np.where(((t - 5e-9) % 10e-9 < 5e-9) & (t >= 5e-9), VDD, 0.0)
    # the sources' branch currents read negative for a draw
    columns = [t, clk, -cuc_ua * 1e-6 + 0 * t, -conv_ua * 1e-6 + 0 * t, -gated_ua * 1e-6 + 0 * t]
    path = tmp_path / name
    header = "time clk vcalu#branch vcalc#branch vcalg#branch"
    np.savetxt(path, np.column_stack(columns), header=header, comments="")
    return path


def test_draws_known_answer(tmp_path):
    # tile U draws 2.003 uA (the slice 2 uA, three gated at 1 nA), tile C 0.4 uA, tile G 4 nA
    q_cuc, q_conv, i_gated = vcal_load.draws(run_file(tmp_path, 2.003, 0.4, 0.004), VDD)
    assert q_cuc == pytest.approx(20e-15, rel=1e-3)
    assert q_conv == pytest.approx(1e-15, rel=1e-3)
    assert i_gated == pytest.approx(1e-9, rel=1e-3)


def test_draws_keep_the_sign_and_the_tiles_apart(tmp_path):
    # a tile that returns charge reads negative; swapping the tiles swaps the figures
    q_cuc, q_conv, _ = vcal_load.draws(run_file(tmp_path, 0.4, 2.0, 0.0), VDD)
    assert q_cuc == pytest.approx(4e-15, rel=1e-3) and q_conv == pytest.approx(5e-15, rel=1e-3)
    q_cuc, _, _ = vcal_load.draws(run_file(tmp_path, -1.0, 0.0, 0.0), VDD)
    assert q_cuc == pytest.approx(-10e-15, rel=1e-3)


def test_draws_fail_on_missing_or_short_runs(tmp_path):
    with pytest.raises(FileNotFoundError):
        vcal_load.draws(tmp_path / "none.txt", VDD)
    with pytest.raises(ValueError):
        vcal_load.draws(run_file(tmp_path, 1.0, 0.0, 0.0, cycles=4), VDD)
    path = tmp_path / "bare.txt"
    path.write_text("time clk vcalu#branch\n0 0 0\n1e-9 0 0\n")
    with pytest.raises(ValueError):
        vcal_load.draws(path, VDD)


def test_unloaded_and_resistive_loads():
    r, c = 20e3, 200e-12
    asymptote, tau = vcal_load.loaded_exponential(lambda v: 0.0 * v, 1.5, r, c)
    assert asymptote == pytest.approx(1.5, abs=1e-5) and tau == pytest.approx(r * c, rel=1e-4)
    # a 400 kOhm load: a divider and the parallel resistance
    asymptote, tau = vcal_load.loaded_exponential(lambda v: v / 400e3, 1.5, r, c)
    assert asymptote == pytest.approx(1.5 * 400e3 / 420e3, abs=1e-5)
    assert tau == pytest.approx(c * r * 400e3 / 420e3, rel=1e-4)


def test_load_current_counts_the_slices():
    table = [(10e-15, 1e-15, 1e-9), (20e-15, 2e-15, 2e-9)]
    current = vcal_load.load_current([0.5, 1.0], table)
    # one slice under calibration, 15 converting, 44 gated
    assert current(0.5) == pytest.approx((10e-15 + 15e-15) / 10e-9 + 44e-9)
    assert current(0.75) == pytest.approx(((15e-15 + 22.5e-15) / 10e-9) + 66e-9)

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import core_run  # noqa: E402
from hurdleflash import loaded, params, pins  # noqa: E402

VDD = 1.8


def draw_file(tmp_path, cuc_ua, conv_ua, gated_ua, name="run.txt", cycles=8):
    """A draw run with a 100 MHz clock (first rise at 5 ns) and constant draws, in amperes drawn."""
    t = np.linspace(0, cycles * 10e-9, 8001)
    clk = np.where(((t - 5e-9) % 10e-9 < 5e-9) & (t >= 5e-9), VDD, 0.0)
    # the sources' branch currents read negative for a draw
    columns = [t, clk, -cuc_ua * 1e-6 + 0 * t, -conv_ua * 1e-6 + 0 * t, -gated_ua * 1e-6 + 0 * t]
    path = tmp_path / name
    np.savetxt(path, np.column_stack(columns), header="time clk vcalu#branch vcalc#branch vcalg#branch",
               comments="")
    return path


def test_draws_known_answer(tmp_path):
    # tile U draws 2.003 uA (the slice 2 uA, three gated at 1 nA), tile C 0.4 uA, tile G 4 nA
    q_cuc, q_conv, i_gated = loaded.draws(draw_file(tmp_path, 2.003, 0.4, 0.004), VDD)
    assert q_cuc == pytest.approx(20e-15, rel=1e-3)
    assert q_conv == pytest.approx(1e-15, rel=1e-3)
    assert i_gated == pytest.approx(1e-9, rel=1e-3)


def test_draws_keep_the_sign_and_the_tiles_apart(tmp_path):
    q_cuc, q_conv, _ = loaded.draws(draw_file(tmp_path, 0.4, 2.0, 0.0), VDD)
    assert q_cuc == pytest.approx(4e-15, rel=1e-3) and q_conv == pytest.approx(5e-15, rel=1e-3)
    q_cuc, _, _ = loaded.draws(draw_file(tmp_path, -1.0, 0.0, 0.0), VDD)
    assert q_cuc == pytest.approx(-10e-15, rel=1e-3)


def test_draws_fail_on_missing_short_or_bare_runs(tmp_path):
    with pytest.raises(FileNotFoundError):
        loaded.draws(tmp_path / "none.txt", VDD)
    with pytest.raises(ValueError):
        loaded.draws(draw_file(tmp_path, 1.0, 0.0, 0.0, cycles=4), VDD)
    path = tmp_path / "bare.txt"
    path.write_text("time clk vcalu#branch\n0 0 0\n1e-9 0 0\n")
    with pytest.raises(ValueError):
        loaded.draws(path, VDD)


def test_node_current_counts_the_slices():
    # one slice under calibration, 15 converting, 44 gated
    assert loaded.node_current(10e-15, 1e-15, 1e-9) == pytest.approx((10e-15 + 15e-15) / 10e-9 + 44e-9)
    assert loaded.node_current(0.0, 2e-15, 0.0) == pytest.approx(3e-6)


def test_load_source_lists_the_table_in_order():
    table = [(0.0, None, 1e-7), (0.9, None, 2.1e-6)]
    line = loaded.load_source(table)
    assert line == "BLOAD vcal 0 I = pwl(V(vcal), 0, 1.000000e-07, 0.9, 2.100000e-06)"
    with pytest.raises(ValueError):
        loaded.load_source(list(reversed(table)))
    with pytest.raises(ValueError):
        loaded.load_source(table[:1])


def exponential(asymptote, tau, stop=7e-6, step=2e-9):
    t = np.arange(0, stop, step)
    return loaded.Exponential(t, asymptote * (1 - np.exp(-t / tau)))


def test_fit_known_answer_and_crossing():
    curve = exponential(1.43, 3.9e-6)
    asymptote, tau = curve.fit()
    assert asymptote == pytest.approx(1.43, abs=1e-6) and tau == pytest.approx(3.9e-6, rel=1e-5)
    assert curve.crossing(0.725) == pytest.approx(3.9e-6 * math.log(1.43 / (1.43 - 0.725)), rel=1e-6)
    # a slower curve fits a longer tau, not a shorter one
    assert exponential(1.43, 4.1e-6).fit()[1] > tau


def test_residual_sign_and_size():
    # the pins' own curve leaves nothing; a curve 1 % higher reads high at both ends
    assert loaded.residual(exponential(params.VCAL_ASYMPTOTE, params.TAU), 1) == pytest.approx(0, abs=2e-6)
    high = exponential(1.01 * params.VCAL_ASYMPTOTE, params.TAU)
    for level in (1, params.LEVELS):
        assert loaded.residual(high, level) == pytest.approx(0.01 * pins.target_voltage(level), rel=1e-3)


def test_curve_rejects_short_or_garbled_input():
    with pytest.raises(ValueError):
        loaded.Exponential([0, 1e-9], [0, 0.1])
    t = np.arange(200) * 1e-9
    with pytest.raises(ValueError):
        loaded.Exponential(t, np.full(200, np.nan))
    with pytest.raises(ValueError):
        exponential(1.43, 4e-6).at(8e-6)
    with pytest.raises(ValueError):
        exponential(0.5, 4e-6).crossing(0.7)


def net_file(tmp_path, edge=10e-9, asymptote=1.43, tau=4e-6, rises=1):
    t = np.arange(0, 6.5e-6, 2e-9)
    chg = np.where(t >= edge, VDD, 0.0)
    if rises == 2:
        chg = np.where((t >= edge) & ((t < 1e-6) | (t >= 2e-6)), VDD, 0.0)
    vcal = np.where(t >= edge, asymptote * (1 - np.exp(-(t - edge) / tau)), 0.0)
    path = tmp_path / "vcal_net.txt"
    np.savetxt(path, np.column_stack((t, chg, vcal)), header="time chg vcal", comments="")
    return path


def test_read_net_counts_time_from_the_chg_rise(tmp_path):
    curve = loaded.read_net(net_file(tmp_path, edge=10e-9), VDD)
    # CHG jumps between the samples at 8 and 10 ns, so its half-supply crossing reads 9 ns, 1 ns
    # before the exponential starts
    assert curve.at(1e-6) == pytest.approx(1.43 * (1 - math.exp(-(1e-6 - 1e-9) / 4e-6)), abs=2e-6)
    assert curve.at(0.0) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(ValueError):
        loaded.read_net(net_file(tmp_path, rises=2), VDD)


def test_window_params_take_the_curve_at_each_start():
    curve = exponential(1.43, 4e-6)
    from tools.gen_calerr import MEASURED, start_time
    lines = core_run.window_params("calerr", curve)
    assert len(lines) == len(MEASURED)
    name = MEASURED[0][0]
    assert lines[0] == f".param vstart_{name} = {curve.at(start_time(name)):.6f}"
    count = pins.preload_count(pins.PRELOAD_LEVEL, pins.PRELOAD_LEAD)
    (line,) = core_run.window_params("preload", curve)
    assert line == f".param vcal_preload = {curve.at(pins.preload_time(count)):.6f}"
    with pytest.raises(ValueError):
        core_run.window_params("sweep", curve)


def test_report_names_each_level_and_the_off_gates():
    table = [(0.0, (1e-15, 0.0, 0.0), 1e-7), (0.7, (17e-15, 1e-18, 2e-12), 1.7e-6)]
    lines = loaded.report(table, exponential(params.VCAL_ASYMPTOTE, params.TAU))
    assert "draw_fc_0v7 = 17.0000" in lines and "draw_fc_0 = 1.0000" in lines
    # 15 converting slices at 1e-18 C a cycle and 44 gated at 2 pA
    assert "off_gates_na_0v7 = 1.5880" in lines
    assert any(line.startswith("residual_mv = ") for line in lines)

import math
import pathlib
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import model_run  # noqa: E402
from hurdleflash import params, pins, rule  # noqa: E402
from hurdleflash.loaded import Exponential  # noqa: E402


def test_window_distance_inside_and_either_side():
    assert model_run.window_distance(0.7005, (0.700, 0.701)) == 0.0
    assert model_run.window_distance(0.6990, (0.700, 0.701)) == pytest.approx(1e-3)
    assert model_run.window_distance(0.7030, (0.700, 0.701)) == pytest.approx(2e-3)
    with pytest.raises(ValueError):
        model_run.window_distance(0.7, (0.701, 0.700))


def test_model_read_known_answer():
    # 400 periods after CHG is tau itself, one pipeline count later
    assert model_run.model_read(401, 1.5, 4e-6) == pytest.approx(1.5 * (1 - math.exp(-1)), rel=1e-12)
    assert model_run.model_read(401, 1.5, 2e-6) > model_run.model_read(401, 1.5, 4e-6)
    with pytest.raises(ValueError):
        model_run.model_read(0, 1.5, 4e-6)


def test_transistor_picks_follow_the_rule_in_either_order():
    k = 1
    ideal = round(pins.n_ideal(k))
    # B is one count off and L three: B wins; swapped, L wins
    counts = {rule.L: ideal + 3, rule.A: ideal + 6, rule.B: ideal + 1, rule.H: ideal - 5}
    assert model_run.transistor_picks(k, counts) == rule.B
    counts[rule.L], counts[rule.B] = counts[rule.B], counts[rule.L]
    assert model_run.transistor_picks(k, counts) == rule.L


def test_parse_model_levels_reads_and_rejects_missing():
    lines = []
    for k in model_run.LEVELS_MEASURED:
        lines += [f"result {4 * (k - 1) + c} {100 + c} {c - 2} 0" for c in (1, 2, 0, 3)]
        lines.append(f"pick {k} 2")
    results, picks = model_run.parse_model_levels("\n".join(lines))
    assert results[57] == (101, -1, False)
    assert picks == {1: 2, 8: 2, 15: 2}
    with pytest.raises(ValueError):
        model_run.parse_model_levels("\n".join(lines[:-1]))
    with pytest.raises(ValueError):
        model_run.parse_model_levels("garbled")


def test_sndr_of_an_ideal_4_bit_quantiser():
    n, periods = 4096, 127
    t = np.arange(n)
    sine = 0.5 + 0.4999 * np.sin(2 * np.pi * periods * t / n)
    codes = np.clip(np.floor(sine * 16), 0, 15)
    sndr = model_run.sndr_db(codes, periods)
    # 6.02 N + 1.76 dB = 25.84 dB for a full-scale sine
    assert sndr == pytest.approx(25.84, abs=0.6)
    assert model_run.enob(sndr) == pytest.approx(4.0, abs=0.1)
    # half the amplitude loses 6 dB
    half = np.clip(np.floor((0.5 + 0.25 * np.sin(2 * np.pi * periods * t / n)) * 16), 0, 15)
    assert model_run.sndr_db(half, periods) == pytest.approx(sndr - 6.0, abs=1.0)
    with pytest.raises(ValueError):
        model_run.sndr_db(codes[:10], periods)
    with pytest.raises(ValueError):
        model_run.sndr_db(np.zeros(n), periods)


def test_calnet_values_read_the_board_network(tmp_path):
    rext, cext = model_run.calnet_values()
    assert rext * cext == pytest.approx(4.06e-6, rel=0.02)
    bad = tmp_path / "calnet.spice"
    bad.write_text(".subckt hf_calnet VCAL RCHG VCAL_EXT VSS\n.ends\n")
    with pytest.raises(ValueError):
        model_run.calnet_values(bad)


def test_nominal_header_switches_mismatch_off():
    text = "* x\n.param MC_MM_SWITCH=1\n.option seed=3\n"
    assert ".param MC_MM_SWITCH=0" in model_run.nominal(text)
    with pytest.raises(ValueError):
        model_run.nominal(text + ".param MC_MM_SWITCH=1\n")


def test_fill_unmeasured_keeps_measured_and_draws_the_rest():
    measured_vin, measured_cal = {}, {}
    for k in model_run.LEVELS_MEASURED:
        for c, offset in enumerate((0.004, -0.006, 0.002, 0.0)):
            s = 4 * (k - 1) + c
            measured_vin[s] = params.tap_voltage(params.slice_tap(s)) + offset
            measured_cal[s] = measured_vin[s] - (-0.010 if k == 1 else 0.002)
    vin, cal, mean, spread, path = model_run.fill_unmeasured(measured_vin, measured_cal, 7)
    assert vin[0] == measured_vin[0] and cal[59] == measured_cal[59]
    assert mean == pytest.approx(0.0)
    assert path[1] == pytest.approx(-0.010) and path[15] == pytest.approx(0.002)
    # an unmeasured level's calibration threshold lies its interpolated path offset below
    s = 4 * (4 - 1) + 1
    assert vin[s] - cal[s] == pytest.approx(-0.010 + 0.012 * 3 / 7)
    assert vin == model_run.fill_unmeasured(measured_vin, measured_cal, 7)[0]


def test_flip_window_spans_the_threshold():
    t = np.linspace(0, 8e-6, 8001)
    curve = Exponential(t, params.VCAL_ASYMPTOTE * (1 - np.exp(-t / params.TAU)))
    v = params.level_voltage(1)
    first, stop = model_run.flip_window(curve, v)
    assert curve.at(first * params.T_CLK) < v - model_run.SPAN
    assert curve.at((stop - 1) * params.T_CLK) > v + model_run.SPAN
    assert stop - first < 20


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_model_counts_match_the_pins(tmp_path):
    """With the pins' own exponential, no noise, a fast decision and every slice on its level's
    target, each measured slice reads within a count of the level's ideal count; a tau twice as
    long moves the counts far outside the saturation bound."""
    def write(path, tau):
        lines = [f"asymptote_v {params.VCAL_ASYMPTOTE}", f"tau_s {tau}", "tau_dis_s 60e-9", "noise_rms_v 0.4e-3",
                 "delay_ref_s 2e-9", "overdrive_ref_v 0.06", "regen_tau_s 0.1e-9", "capture_margin_s 0.5e-9",
                 "sample_delay_s 0.3e-9", "vin_shift_v 0"]
        for s in range(60):
            v = pins.target_voltage(s // 4 + 1)
            lines.append(f"slice {s} {v:.6f} {v:.6f}")
        path.write_text("\n".join(lines) + "\n")

    parameters = tmp_path / "model.txt"
    write(parameters, params.TAU)
    results, picks = model_run.parse_model_levels(model_run.run_model(tmp_path, parameters, "levels", noise=False))
    for s, (count, error8, saturated) in results.items():
        assert not saturated
        assert abs(count - pins.n_ideal(s // 4 + 1)) <= 1.0
        assert abs(error8) <= pins.EIGHTHS
    write(parameters, 2 * params.TAU)
    results, _ = model_run.parse_model_levels(model_run.run_model(tmp_path, parameters, "levels", noise=False))
    assert all(saturated for _, _, saturated in results.values())


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_model_rejects_a_garbled_parameter_file(tmp_path):
    parameters = tmp_path / "model.txt"
    parameters.write_text("asymptote_v 1.45\nslice 0 0.7\n")
    with pytest.raises(RuntimeError):
        model_run.run_model(tmp_path, parameters, "levels", noise=False)

import math

import pytest

from hurdleflash import params, pins


def test_level_1_known_answer():
    # x = 400 ln(A / (A - V)) periods to the target V = 0.725 V less the path offset, plus the
    # one-count pipeline; 2 LSB is 20 / (A - V) counts. With A = 1.5 and no path offset these
    # are 265.143, 25.806 and 47.059.
    top = params.VCAL_ASYMPTOTE
    low = 0.725 - params.PATH_OFFSET[1]
    high = 1.075 - params.PATH_OFFSET[15]
    assert pins.n_ideal(1) == pytest.approx(400 * math.log(top / (top - low)) + 1, abs=1e-9)
    assert pins.n_ideal8(1) == round(8 * (400 * math.log(top / (top - low)) + 1))
    assert pins.n_2lsb(1) == pytest.approx(20 / (top - low), abs=1e-9)
    assert pins.n_2lsb(15) == pytest.approx(20 / (top - high), abs=1e-9)
    # the draw of the clocked slice lowers the asymptote, so the flip comes later than at VSTIM
    assert top < params.VSTIM


def test_path_offset_known_answer(monkeypatch):
    monkeypatch.setitem(params.PATH_OFFSET, 1, 0.004)
    monkeypatch.setitem(params.PATH_OFFSET, 15, -0.002)
    assert params.path_offset(1) == pytest.approx(0.004, abs=1e-15)
    assert params.path_offset(8) == pytest.approx(0.001, abs=1e-15)
    assert params.path_offset(15) == pytest.approx(-0.002, abs=1e-15)
    # a slice that converts 4 mV above its VCAL threshold must flip 4 mV early on VCAL: about
    # 2.1 counts at level 1, where V_C climbs about 1.9 mV a count
    slope = (params.VCAL_ASYMPTOTE - 0.721) * params.T_CLK / params.TAU
    shifted = pins.n_ideal(1)
    monkeypatch.setitem(params.PATH_OFFSET, 1, 0.0)
    assert pins.n_ideal(1) - shifted == pytest.approx(0.004 / slope, rel=0.01)
    assert pins.n_ideal(1) - shifted > 0


def test_late_count_is_the_first_saturated_count():
    for k in (1, 15):
        late = pins.late_count(k)
        assert late * 8 - pins.n_ideal8(k) >= pins.n_2lsb8(k)
        assert (late - 1) * 8 - pins.n_ideal8(k) < pins.n_2lsb8(k)
    assert pins.late_count(1) == -(-(pins.n_ideal8(1) + pins.n_2lsb8(1)) // 8)


def test_charge_delay_adds_counts():
    assert pins.n_ideal(15, t_chg=5e-9) - pins.n_ideal(15) == pytest.approx(0.5)


def test_levels_rise_in_order():
    ideal = [pins.n_ideal8(k) for k in range(1, params.LEVELS + 1)]
    bound = [pins.n_2lsb8(k) for k in range(1, params.LEVELS + 1)]
    assert ideal == sorted(ideal) and len(set(ideal)) == len(ideal)
    assert bound == sorted(bound)
    assert (ideal[-1] + bound[-1]) // pins.EIGHTHS < 2**pins.COUNTER_BITS


def test_count_to_voltage_inverts_n_ideal():
    for k in (1, 8, 15):
        target = params.level_voltage(k) - params.path_offset(k)
        assert pins.count_to_voltage(pins.n_ideal(k)) == pytest.approx(target, abs=1e-12)
        assert pins.conversion_threshold(pins.n_ideal(k), k) == pytest.approx(params.level_voltage(k), abs=1e-12)
    # one count later is a higher threshold
    assert pins.count_to_voltage(pins.n_ideal(1) + 1) > params.level_voltage(1)


def test_flip_count_pipeline():
    # crossing 10.3 periods after CHG: sampled at the rise 10.5, captured at count 11
    top = params.VCAL_ASYMPTOTE
    v = top * (1 - math.exp(-10.3 * params.T_CLK / params.TAU))
    assert pins.flip_count(v) == 11
    v = top * (1 - math.exp(-10.6 * params.T_CLK / params.TAU))
    assert pins.flip_count(v) == 12


def test_flip_count_mean_over_phases_is_n_ideal():
    x0 = pins.crossing_periods(pins.target_voltage(1))
    counts = [pins.flip_count(params.VCAL_ASYMPTOTE * (1 - math.exp(-(x0 + (i + 0.5) / 64 - 0.5) * params.T_CLK / params.TAU)))
              for i in range(64)]
    assert sum(counts) / len(counts) == pytest.approx(pins.n_ideal(1), abs=0.02)


@pytest.mark.parametrize("level", [0, 16, "3", None, 2.0, True])
def test_bad_level_raises(level):
    with pytest.raises(ValueError):
        pins.n_ideal(level)
    with pytest.raises(ValueError):
        params.path_offset(level)
    with pytest.raises(ValueError):
        pins.conversion_threshold(300, level)


@pytest.mark.parametrize("call", [
    lambda: pins.crossing_periods(1.5),
    lambda: pins.crossing_periods(-0.1),
    lambda: pins.crossing_periods("0.8"),
    lambda: pins.n_2lsb(3, tau=-1e-6),
    lambda: pins.count_to_voltage(float("nan")),
    lambda: pins.count_to_voltage(0.5),
])
def test_garbled_input_raises(call):
    with pytest.raises(ValueError):
        call()


def test_preload_count_and_vcal_known_answer():
    # 12 counts before level 1's ideal flip; at the preload edge the charge has run count periods
    count = pins.preload_count(1, 12)
    assert count == math.floor(pins.n_ideal(1)) - 12
    top = params.VCAL_ASYMPTOTE
    at_edge = top * (1 - math.exp(-count * params.T_CLK / params.TAU))
    assert pins.preload_vcal(count, pins.PRELOAD_EDGE) == pytest.approx(at_edge, abs=1e-12)
    # at t = 0 the charge is PRELOAD_EDGE younger, so V_C is lower by about the slope times 40 ns
    slope = (top - at_edge) / params.TAU
    assert at_edge - pins.preload_vcal(count) == pytest.approx(slope * pins.PRELOAD_EDGE, rel=1e-2)


def test_preload_rejects_bad_input():
    for lead in (0, -3, 2.5, True, 10**6):
        with pytest.raises(ValueError):
            pins.preload_count(1, lead)
    with pytest.raises(ValueError):
        pins.preload_vcal(3)

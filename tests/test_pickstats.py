import pytest

from hurdleflash import params, pickstats

NONE = {1: 0.0, params.LEVELS: 0.0}


def test_unbiased_banks_miss_as_the_selection_budget_says():
    # per level P(|o| > 12.5 mV)^2 P(L and H miss): 5.1 % of banks at 8 mV, 2.0 % at 7 mV
    at_8, _ = pickstats.miss_probability(0.008, NONE, 3000)
    at_7, _ = pickstats.miss_probability(0.007, NONE, 3000)
    assert 0.035 < at_8 < 0.070
    assert 0.010 < at_7 < 0.032
    assert at_8 > 1.8 * at_7


def test_a_small_spread_never_misses_and_a_large_bias_always_does():
    assert pickstats.miss_probability(0.0005, NONE, 200)[0] == 0.0
    for bias in (0.020, -0.020):
        share, by_level = pickstats.miss_probability(0.004, {1: bias, params.LEVELS: bias}, 300)
        assert share > 0.95


def test_bias_at_one_end_misses_at_that_end():
    _, by_level = pickstats.miss_probability(0.008, {1: 0.012, params.LEVELS: 0.0}, 1000)
    assert by_level[0] > max(by_level[1:])
    _, by_level = pickstats.miss_probability(0.008, {1: 0.0, params.LEVELS: 0.012}, 1000)
    assert by_level[-1] > max(by_level[:-1])


def test_bad_inputs_raise():
    with pytest.raises(ValueError):
        pickstats.miss_probability(-0.001, NONE, 10)
    with pytest.raises(ValueError):
        pickstats.miss_probability(0.008, NONE, 0)


def test_a_slice_that_reads_high_is_picked_low():
    import random
    generator = random.Random(3)
    errors = [pickstats.picked_errors(generator, 0.008, {1: 0.012, params.LEVELS: -0.012})
              for _ in range(300)]
    mean_low = sum(e[0] for e in errors) / len(errors)
    mean_high = sum(e[-1] for e in errors) / len(errors)
    assert mean_low < -0.006 and mean_high > 0.006

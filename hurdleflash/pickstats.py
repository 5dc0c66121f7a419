"""Pick statistics: how often a bank misses 0.5 LSB after the chip's own selection.

Each slice's conversion threshold is its tap plus a normal offset. The logic measures it on
VCAL, where it flips at its conversion threshold plus the level's calibration bias, reads a
flip count from the pins and ranks by the rule (hurdleflash/rule.py, which the logic bench
holds the RTL to). A bank misses when any level's pick lies more than half an LSB from the
level's ideal threshold. These are the model's equations in Python, many seeds in seconds,
not the SystemVerilog model.

    python3 -m hurdleflash.pickstats [--banks N] [--sigma-mv S ...]
"""

import argparse
import random

from hurdleflash import params, rule

LIMIT = params.LSB / 2

# Calibration bias at levels 1 and 15: calibration threshold less conversion threshold of the
# measured slices (calerr's path offsets, which are conversion less calibration threshold,
# signoff sim, tt_1v8_27, extracted tiles: L1 +3.63 and A1 +2.77 mV, A15 +2.44 and H15 +2.90 mV),
# the mean of each level's two, negated. A slice reads this much above its conversion threshold;
# between the two levels the bias is taken as a straight line.
MEASURED_BIAS = {1: -0.0032, params.LEVELS: -0.00267}


def bias_at(k, bias):
    low, high = bias[1], bias[params.LEVELS]
    return low + (high - low) * (k - 1) / (params.LEVELS - 1)


def picked_errors(generator, sigma, bias):
    """Each level's picked conversion threshold less its ideal threshold, in volts, for one bank."""
    loop = rule.Loop()
    thresholds = [params.tap_voltage(params.slice_tap(s)) + generator.gauss(0.0, sigma)
                  for s in range(4 * params.LEVELS)]
    for k, c in rule.sequence(range(1, params.LEVELS + 1)):
        flips_at = thresholds[4 * (k - 1) + c] + bias_at(k, bias)
        loop.step(k, c, rule.measure(flips_at, k))
    return [thresholds[4 * (k - 1) + loop.picks[k - 1]] - params.level_voltage(k)
            for k in range(1, params.LEVELS + 1)]


def bank(generator, sigma, bias):
    """Worst picked threshold error of one bank, in volts, and the level where it lies."""
    errors = [abs(e) for e in picked_errors(generator, sigma, bias)]
    worst = max(errors)
    return worst, errors.index(worst) + 1


def miss_probability(sigma, bias, banks, seed=20261221):
    """(share of banks with a pick beyond half an LSB, share of levels, misses by level)."""
    if not sigma >= 0 or banks < 1:
        raise ValueError(f"sigma {sigma} and banks {banks} cannot be run")
    generator = random.Random(seed)
    missed_banks = 0
    by_level = [0] * params.LEVELS
    for _ in range(banks):
        loop_errors = bank(generator, sigma, bias)
        if loop_errors[0] > LIMIT:
            missed_banks += 1
            by_level[loop_errors[1] - 1] += 1
    return missed_banks / banks, by_level


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--banks", type=int, default=20000)
    parser.add_argument("--sigma-mv", type=float, nargs="+", default=[7.0, 8.0])
    args = parser.parse_args(arguments)
    unbiased = {1: 0.0, params.LEVELS: 0.0}
    for sigma in args.sigma_mv:
        for name, bias in (("no bias", unbiased), ("measured bias", MEASURED_BIAS)):
            share, by_level = miss_probability(sigma * 1e-3, bias, args.banks)
            worst = max(range(params.LEVELS), key=lambda i: by_level[i]) + 1
            print(f"sigma {sigma:g} mV, {name}: {share * 100:.2f} % of {args.banks} banks miss 0.5 LSB"
                  + (f" (most at level {worst})" if share else ""))


if __name__ == "__main__":
    main()

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from hurdleflash import stimulus  # noqa: E402


def test_energy_and_power_of_known_measurements():
    # 1 nF to 1.0 V and to 0.5 V from 1.5 V: 1.5 nJ and 0.75 nJ, over 100,000 cycles of 10 ns
    assert stimulus.measurement_energy(1e-9, 1.0, 1.5) == pytest.approx(1.5e-9)
    assert stimulus.loop_power(1e-9, [1.0, 0.5], 100_000, 10e-9, 1.5) == pytest.approx(2.25e-6)
    # twice the cycles, half the power; order of the measurements does not matter
    assert stimulus.loop_power(1e-9, [0.5, 1.0], 200_000, 10e-9, 1.5) == pytest.approx(1.125e-6)


def test_pass_of_the_converter():
    flips = stimulus.pass_flip_voltages()
    assert len(flips) == 60
    assert flips[0] == pytest.approx(0.725) and flips[-1] == pytest.approx(1.075)
    assert sum(flips) == pytest.approx(54.0)


@pytest.mark.parametrize("call", [
    lambda: stimulus.measurement_energy(-1e-9, 1.0),
    lambda: stimulus.measurement_energy(1e-9, 1.5, 1.5),
    lambda: stimulus.measurement_energy(1e-9, float("nan")),
    lambda: stimulus.measurement_energy("1n", 1.0),
    lambda: stimulus.loop_power(1e-9, [], 1000),
    lambda: stimulus.loop_power(1e-9, [1.0], 0),
])
def test_garbled_input_raises(call):
    with pytest.raises(ValueError):
        call()

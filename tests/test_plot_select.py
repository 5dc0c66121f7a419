import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))

import plot_select  # noqa: E402


def log_lines(picked_level_1="A"):
    lines = [" 1 B converting beside A: taps -2.958 -3.327 -3.667 mV from ideal, 1.842 uA a slice"]
    for k in range(1, 16):
        for c in "LABH":
            low = 0.7 + k * 0.025 + {"L": -0.0125, "A": 0.0, "B": 0.001, "H": 0.0125}[c]
            pick = " picked" if c == (picked_level_1 if k == 1 else "B") else ""
            lines.append(f"{k:2d} {c} conv {low:.6f} {low + 0.0006:.6f} (+0.300 mV from its tap) "
                         f"cal 0.713151 0.713801 path +3.957 mV count 269 error8 -51{pick}")
    return "\n".join(lines) + "\nerror_after_lsb = 0.3\n"


def test_slices_from_the_log_known_answer(tmp_path):
    path = tmp_path / "command.log"
    path.write_text(log_lines())
    rows = plot_select.read_slices(path)
    assert len(rows) == 60
    assert rows[1] == (1, pytest.approx(0.7253), True)
    assert rows[0][2] is False and rows[6] == (2, pytest.approx(0.7513), True)


def test_missing_or_garbled_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plot_select.read_slices(tmp_path / "none.log")
    short = tmp_path / "short.log"
    short.write_text("\n".join(log_lines().splitlines()[:30]))
    with pytest.raises(ValueError):
        plot_select.read_slices(short)
    # two picks at level 1
    doubled = tmp_path / "doubled.log"
    doubled.write_text(log_lines().replace(" 1 L conv 0.712500 0.713100 (+0.300 mV from its tap) "
                                           "cal 0.713151 0.713801 path +3.957 mV count 269 error8 -51",
                                           " 1 L conv 0.712500 0.713100 (+0.300 mV from its tap) "
                                           "cal 0.713151 0.713801 path +3.957 mV count 269 error8 -51 picked"))
    with pytest.raises(ValueError):
        plot_select.read_slices(doubled)

"""benches/decision.sp's search and timing on ideal comparators of known threshold and delay."""
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "decision.sp"
MOCK = ROOT / "tests" / "cases" / "decision_mock.sp"


def deck_parameters():
    """The deck's own .param and .csparam lines that its control section reads."""
    lines = DECK.read_text().splitlines()
    keep = [l for l in lines if re.match(r"^\.(cs)?param (overdrive|ramp_lo|tap1_v|lo_v|fine_step_v)=", l)]
    if len(keep) != 5:
        raise ValueError(f"benches/decision.sp: expected 5 search and overdrive lines, found {len(keep)}")
    return keep


def run(tmp_path, **thresholds):
    text = MOCK.read_text()
    for name, value in thresholds.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text)
        assert count == 1, name
    control = DECK.read_text()
    control = control[control.index(".options klu"):]
    deck = tmp_path / "mock.sp"
    deck.write_text(text + "\n".join(deck_parameters()) + "\n" + control)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=300)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", out.stdout, flags=re.MULTILINE))
    return {k: float(v) for k, v in figures.items()}


def test_thresholds_and_delays(tmp_path):
    # thresholds that are not on the fine grid, of both signs and in both orders between slices
    f = run(tmp_path, thr_l="0.6m", thr_a="-0.7m", thr_b="3.3m", thr_h="-2.4m")
    for slice_, set_mv in (("l", 0.6), ("a", -0.7), ("b", 3.3), ("h", -2.4)):
        # a slice flips at the first fine step above its threshold, and the deck reads half a step
        # (0.125 mV) below that step
        assert abs(f[f"threshold_{slice_}_mv"] - set_mv) <= 0.125 + 1e-6, slice_
        assert f[f"{slice_}_ns"] == pytest.approx(1.025, abs=0.01), slice_
    assert f["thresholds_outside_staircase"] == 0
    assert f["wrong_decisions"] == 0
    assert f["delay_ns"] == pytest.approx(1.025, abs=0.01)


def test_threshold_above_the_staircase_fails(tmp_path):
    # slice H 7 mV above its tap, beyond the search's top: no figure under a whole period
    f = run(tmp_path, thr_h="7m")
    assert f["thresholds_outside_staircase"] > 0
    assert f["wrong_decisions"] > 0
    for slice_ in "labh":
        assert f[f"{slice_}_ns"] == 10
    assert f["delay_ns"] == 10


def test_threshold_below_the_staircase_fails(tmp_path):
    # slice L 5 mV below its tap reads high at the search's first edge
    f = run(tmp_path, thr_l="-5m")
    assert f["thresholds_outside_staircase"] > 0
    assert f["delay_ns"] == 10

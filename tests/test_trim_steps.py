"""Tests of the trim_steps bench's measurement, on an ideal DAC in place of the cell."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "trim_steps.sp"
CASES = ROOT / "tests" / "cases" / "trim_steps"
UNIT = 10e-15
BRIDGE = 10e-15
SWING = 0.8
C3 = 4 * 2e-15 * 7.72 ** 2
LSB = 1.5625e-3

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")


def standin(weights, swapped=False):
    """The ideal DAC and buffers, with each bit's weight in units."""
    text = (CASES / "ideal_dac.spice").read_text()
    params = " ".join(f"w{k}={w}" for k, w in enumerate(weights))
    text = text.replace(".param w0=1 w1=2 w2=4 w3=8 w4=16", f".param {params}")
    if swapped:
        text = text.replace("cbp xp tp", "cbp xn tp").replace("cbn xn tn", "cbn xp tn")
    return text


def run(tmp_path, dut):
    """Run the bench's deck on a stand-in and return the figures it printed."""
    deck = DECK.read_text()
    include = ".include build/xschem/timarc_trim.spice"
    assert include in deck
    deck = deck.replace(include, ".param vdd=1.8 vddd=1.8\n" + dut)
    path = tmp_path / "trim_steps.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    figures = {}
    for name in ("step_error_pct", "bad_steps", "c3_ff", "mean_step_fc", "mean_step_lsb"):
        found = re.findall(rf"^{name} = (\S+)$", result.stdout, re.M)
        if len(found) != 1:
            raise ValueError(f"{name} not printed once (exit {result.returncode})")
        figures[name] = float(found[0])
    print("figures:", figures)
    return figures


def expected(weights):
    """Worst step error in percent, folded as the bench folds it, and the mean step in C."""
    total = sum(weights) * UNIT + BRIDGE
    level = [sum(w for k, w in enumerate(weights) if code >> k & 1) for code in range(32)]
    steps = [2 * (level[k] - level[k - 1]) * UNIT * SWING * BRIDGE / total for k in range(1, 32)]
    mean = sum(steps) / len(steps)
    errors = [100 * abs(s - mean) / abs(mean) for s in steps]
    errors = [max(e, 100) if s <= 0.01 * abs(mean) else e for e, s in zip(errors, steps)]
    return max(errors), mean


def test_binary_weights_read_the_known_step(tmp_path):
    figures = run(tmp_path, standin([1, 2, 4, 8, 16]))
    worst, mean = expected([1, 2, 4, 8, 16])
    assert worst < 1e-9
    assert figures["step_error_pct"] < 2
    assert figures["bad_steps"] == 0
    assert figures["c3_ff"] == pytest.approx(C3 * 1e15, rel=0.01)
    assert figures["mean_step_fc"] == pytest.approx(mean * 1e15, rel=0.02)
    assert figures["mean_step_lsb"] == pytest.approx(mean / C3 / LSB, rel=0.02)


@pytest.mark.parametrize("weights", [[1, 2, 4, 8, 17], [1, 2.6, 4, 8, 16]], ids=["worst_last", "worst_first"])
def test_worst_step_is_found_in_either_place(tmp_path, weights):
    figures = run(tmp_path, standin(weights))
    worst, _ = expected(weights)
    print(f"expected worst {worst:.2f}%")
    assert figures["step_error_pct"] == pytest.approx(worst, abs=1.5)
    assert figures["bad_steps"] == 0


def test_a_zero_step_counts_as_wrong(tmp_path):
    weights = [1, 1, 4, 8, 16]
    figures = run(tmp_path, standin(weights))
    assert figures["step_error_pct"] >= 100
    assert figures["bad_steps"] == 8


def test_swapped_sides_fail(tmp_path):
    figures = run(tmp_path, standin([1, 2, 4, 8, 16], swapped=True))
    assert figures["step_error_pct"] >= 100
    assert figures["bad_steps"] == 31


def test_missing_cell_fails(tmp_path):
    with pytest.raises(ValueError):
        run(tmp_path, (CASES / "garbled_dac.spice").read_text())

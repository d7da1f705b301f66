"""Tests of the summing-node review's readers."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import review_r2  # noqa: E402


def table(rows):
    return "".join(" ".join(f"{time} {value}" for value in values) + "\n" for time, values in rows)


def summing_nodes(dips):
    """x tie falls at 100 ns and 400 ns; xp or xn dips to the given levels just after each fall."""
    rows = []
    for step in range(60):
        time = step * 10e-9
        tie = 1.8 if (step < 10 or 20 <= step < 40) else 0.0
        xp = xn = 0.5
        for edge, (low_p, low_n) in zip((10, 40), dips):
            if step == edge + 2:
                xp, xn = low_p, low_n
        rows.append((time, (xp, xn, tie)))
    return table(rows)


def test_hold_minima_known_answer():
    minima = review_r2.hold_minima(summing_nodes([(-0.2, 0.4), (0.45, -0.05)]))
    assert [round(edge * 1e9) for edge, _, _ in minima] == [100, 400]
    assert minima[0][1:] == (-0.2, 0.4)
    assert minima[1][1:] == (0.45, -0.05)


def test_hold_minima_garbled_fails():
    with pytest.raises(ValueError):
        review_r2.hold_minima("0 0.5 0 0.5\n")


def test_ideal_codes_of_the_swing():
    assert review_r2.ideal_code(0.76) == 998
    assert review_r2.ideal_code(-0.76) == 25
    assert review_r2.ideal_code(0.0) == 512


def test_shift_band_both_signs():
    assert review_r2.shift_met(-8, -8.0)
    assert review_r2.shift_met(-10, -8.0)
    assert not review_r2.shift_met(-11, -8.0)
    # a swapped sign or a step of half the size is a miss
    assert not review_r2.shift_met(8, -8.0)
    assert not review_r2.shift_met(-4, -8.0)
    assert review_r2.shift_met(7, 7.5)
    assert not review_r2.shift_met(-7, 7.5)
    assert not review_r2.shift_met(0, 7.5)

"""Tests of the bench switch-gate stimulus."""

import sys
from io import StringIO
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import phase_pwl  # noqa: E402


def test_feedback_capacitor_follows_the_phase_table():
    # C3 is in feedback in hold, A and C, and samples in D
    assert [phase_pwl.decode(p)["c3s_x"] for p in ("track", "hold", "A", "B", "C", "D")] == \
        [False, True, True, False, True, False]
    assert phase_pwl.decode("D")["c3s_ref"]


def test_taps_follow_the_decision_in_both_directions():
    plus, minus = phase_pwl.decode("B", 1), phase_pwl.decode("B", -1)
    assert plus["c1a_refp"] and plus["c1b_refp"] and not plus["c1b_refn"]
    assert minus["c1a_refn"] and minus["c1b_refn"] and not minus["c1a_refp"]


def test_summing_side_opens_first():
    # A gate that opens at the start of period 1 falls 0.5 ns in on the summing side, 1.5 ns on the output side
    summing = phase_pwl.waveform([True, False], phase_pwl.SUM_OPEN, "1")
    output = phase_pwl.waveform([True, False], phase_pwl.OUT_OPEN, "1")
    assert summing.split()[2] == "100.500n"
    assert output.split()[2] == "101.500n"
    closing = phase_pwl.waveform([False, True], phase_pwl.OUT_OPEN, "1")
    assert closing.split()[2] == "103.000n"


def test_offset_bench_length():
    out = StringIO()
    phase_pwl.write("offset", 5, 16, out)
    assert out.getvalue().rstrip().endswith("34 periods, 3.40 us")


def test_unknown_phase_fails():
    with pytest.raises(ValueError):
        phase_pwl.decode("E")

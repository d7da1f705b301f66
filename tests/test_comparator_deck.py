"""Tests of the comparator bench's threshold error."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import spice_deck  # noqa: E402


def error_lines():
    """The deck's own lines from its threshold error label to the figure's echo."""
    lines = (ROOT / "benches" / "comparator.sp").read_text().splitlines()
    start = lines.index("* Take the worse threshold's distance from a quarter of the 0.8 V reference")
    end = next(i for i in range(start, len(lines)) if lines[i].startswith('echo "threshold_error_mv'))
    return lines[start:end + 1]


def threshold_error(tmp_path, thresholds):
    given = [f"let {name} = {value}" for name, value in thresholds.items()]
    deck = "\n".join(["Comparator threshold figure", "R1 a 0 1k", "V1 a 0 1", ".control", "set num_threads=1", "op", *given,
                      *error_lines(), ".endc", ".end", ""])
    log = spice_deck.run(deck, tmp_path, "threshold_error")
    return spice_deck.figures(log)["threshold_error_mv"]


def test_positive_threshold_worst(tmp_path):
    error = threshold_error(tmp_path, {"threshold_mv": 230.0, "threshold_neg_mv": -190.0})
    print("threshold error with the positive side worse:", error)
    assert error == pytest.approx(30.0, abs=1e-6)


def test_negative_threshold_worst(tmp_path):
    error = threshold_error(tmp_path, {"threshold_mv": 190.0, "threshold_neg_mv": -230.0})
    print("threshold error with the negative side worse:", error)
    assert error == pytest.approx(30.0, abs=1e-6)


def test_thresholds_inside_and_outside(tmp_path):
    # A threshold 10 mV short of the quarter counts as much as one 10 mV beyond it
    error = threshold_error(tmp_path, {"threshold_mv": 210.0, "threshold_neg_mv": -195.0})
    print("threshold error near the quarter:", error)
    assert error == pytest.approx(10.0, abs=1e-6)


def test_missing_threshold_fails(tmp_path):
    with pytest.raises(spice_deck.DeckError):
        threshold_error(tmp_path, {"threshold_mv": 200.0})

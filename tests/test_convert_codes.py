"""Tests of the convert bench's code log reader."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import convert_codes  # noqa: E402


def figures_of(name):
    return convert_codes.figures(convert_codes.read_log((CASES / name).read_text()))


def test_known_answer():
    result = figures_of("convert_known.txt")
    # worst DC error: the settled code 1005 against 1008, ahead of a smaller one
    assert result["error_lsb"] == 3
    # first code 1006 above the settled 1005
    assert result["first_code_error_lsb"] == 1
    assert result["trim_code"] == 14
    assert result["code_1008"] == 1005
    assert result["code_15"] == 16
    assert result["code_382"] == 382
    assert result["forced_zero_code"] == 512


def test_worst_taken_in_either_order():
    # worst error after a smaller one now (11 against 15), and the first code below the settled one
    result = figures_of("convert_worst_first.txt")
    assert result["error_lsb"] == 4
    assert result["first_code_error_lsb"] == 3


def test_garbled_log_fails():
    with pytest.raises(convert_codes.LogError):
        figures_of("convert_garbled.txt")


def test_short_log_fails():
    with pytest.raises(convert_codes.LogError):
        figures_of("convert_short.txt")


def test_moved_trim_fails():
    with pytest.raises(convert_codes.LogError):
        figures_of("convert_trim_moved.txt")


def test_other_plan_is_checked():
    text = (CASES / "convert_known.txt").read_text()
    with pytest.raises(convert_codes.LogError):
        convert_codes.read_log(text, plan=[convert_codes.ZERO] * 6)


def test_model_difference_takes_the_worst_dc_input():
    rows = convert_codes.read_log((CASES / "convert_known.txt").read_text())
    # the first code and the forced zero are left out; 1005 against 1008 is the worst
    assert convert_codes.model_difference(rows, [900, 1008, 16, 641, 382, 400]) == 3
    assert convert_codes.model_difference(rows, [1006, 1005, 16, 639, 382, 512]) == 2
    with pytest.raises(convert_codes.LogError):
        convert_codes.model_difference(rows, [1006, 1005, 16, 641, 382])


def test_volts_of_the_inputs():
    assert convert_codes.volts(convert_codes.HIGH_END) == pytest.approx(0.77578125, abs=1e-12)
    assert convert_codes.volts(convert_codes.BELOW_BOTTOM) == pytest.approx(-0.20234375, abs=1e-12)
    assert convert_codes.volts(convert_codes.ZERO) == 0.0


def test_missing_log_exits_nonzero(tmp_path):
    script = ROOT / "scripts" / "convert_codes.py"
    run = subprocess.run([sys.executable, str(script), str(tmp_path / "none.txt")],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "error_lsb" not in run.stdout

"""Tests of the convert bench's check of the trim search."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import convert_bench  # noqa: E402
import spice_deck  # noqa: E402


def search(**changes):
    found = {"offset16_lsb": -1.2, "offset0_lsb": -9.0, "trim_step_lsb": 0.49, "trim_code": 18,
             "search_vdd16": 1.8, "search_temp16": 27.0, "search_vdd0": 1.8, "search_temp0": 27.0}
    found.update(changes)
    return {name: value for name, value in found.items() if value is not None}


def test_search_at_27c_and_1v8_passes():
    convert_bench.check_search(search())


@pytest.mark.parametrize("changes", [
    {"search_temp16": -20.0},
    {"search_temp0": 85.0},
    {"search_vdd16": 1.7},
    {"search_vdd0": 1.9},
])
def test_search_at_the_corner_fails(changes):
    print(changes)
    with pytest.raises(spice_deck.DeckError):
        convert_bench.check_search(search(**changes))


@pytest.mark.parametrize("missing", ["trim_code", "search_temp0", "search_vdd16"])
def test_search_missing_figure_fails(missing):
    with pytest.raises(spice_deck.DeckError):
        convert_bench.check_search(search(**{missing: None}))


@pytest.mark.parametrize("step", [5e-5, -0.48, 0.2, 1.2])
def test_search_with_a_dead_or_wrong_step_fails(step):
    with pytest.raises(spice_deck.DeckError):
        convert_bench.check_search(search(trim_step_lsb=step))

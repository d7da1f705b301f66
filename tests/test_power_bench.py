"""Tests of the power bench's replay and sum."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import power_bench  # noqa: E402


def decisions(rows):
    """A wrdata table: a time and a value column for each vector."""
    return "".join(" ".join(f"{time} {value}" for value in values) + "\n" for time, values in rows)


def test_replay_keeps_edges_only():
    # high rises between 2 ns and 3 ns, the other three stay put
    rows = [(t * 1e-9, (1.8 if t >= 3 else 0.0, 0.0, 1.8, 0.0)) for t in range(7)]
    text = power_bench.replay_sources(decisions(rows), delay=0.0)
    print(text)
    lines = text.splitlines()
    assert lines[1].startswith("vhigh high 0 pwl(")
    high = lines[1].split("pwl(")[1].rstrip(")").split()
    points = list(zip(high[0::2], high[1::2]))
    assert [(float(t), float(v)) for t, v in points] == [(0.0, 0.0), (2e-9, 0.0), (3e-9, 1.8), (6e-9, 1.8)]
    low = lines[3].split("pwl(")[1].rstrip(")").split()
    assert len(low) == 4


def test_replay_delays_every_point_but_the_first():
    rows = [(t * 1e-9, (1.8 if t >= 3 else 0.0, 0.0, 1.8, 0.0)) for t in range(7)]
    high = power_bench.replay_sources(decisions(rows), delay=100e-9).splitlines()[1].split("pwl(")[1].rstrip(")").split()
    assert [float(t) for t in high[0::2]] == pytest.approx([0.0, 102e-9, 103e-9, 106e-9])
    assert [float(v) for v in high[1::2]] == [0.0, 0.0, 1.8, 1.8]


def test_replay_garbled_fails():
    with pytest.raises(ValueError):
        power_bench.replay_sources("0 0 0 0 0 0 0 0\n1e-9 x 1e-9 0 1e-9 0 1e-9 0\n")


def test_sum_known_answer():
    analog = {"analog_mw": 0.9, "reference_mw": 0.01, "driver_mw": 0.2}
    assert power_bench.active_mw(analog, {"sequencer_mw": 0.3}) == pytest.approx(1.41)


def test_sum_refuses_a_negative_supply():
    analog = {"analog_mw": -0.9, "reference_mw": 0.01, "driver_mw": 0.2}
    with pytest.raises(ValueError):
        power_bench.active_mw(analog, {"sequencer_mw": 0.3})
    analog["analog_mw"] = 0.9
    with pytest.raises(ValueError):
        power_bench.active_mw(analog, {"sequencer_mw": -0.3})

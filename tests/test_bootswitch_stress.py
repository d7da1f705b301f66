"""Tests of the device-voltage reader of the bootswitch bench."""

import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stress"
sys.path.insert(0, str(ROOT / "scripts"))

import bootswitch_stress as stress  # noqa: E402

NAMES = ["time", "v(vdda)", "v(ctl1)", "v(in1)", "v(out1)", "v(x1.boost)", "v(x1.well)"]

# Each point: time, vdda, ctl1, in1, out1, boost, well
POINTS = [
    (0.0, 1.8, 1.8, 0.5, 0.5, 0.0, 1.8),
    (1e-9, 1.8, 1.8, 0.5, 0.5, 0.0, 1.4),
    (2e-9, 1.8, 0.0, 1.8, 1.8, 3.5, 1.5),
]


def write_raw(path, points, names=NAMES, binary=False):
    header = ["Title: stress case", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(points)}", "Variables:"]
    header += [f"\t{i}\t{name}\t{'time' if i == 0 else 'voltage'}" for i, name in enumerate(names)]
    if binary:
        data = b"".join(struct.pack(f"<{len(p)}d", *p) for p in points)
        path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)
    else:
        lines = header + ["Values:"]
        for k, point in enumerate(points):
            lines.append(f" {k}\t{point[0]!r}")
            lines += [f"\t{value!r}" for value in point[1:]]
        path.write_text("\n".join(lines) + "\n")
    return path


def run_case(tmp_path, points, binary=False):
    raw = write_raw(tmp_path / "case.raw", points, binary=binary)
    return stress.run(raw, [CASES / "deck.sp", CASES / "cells.spice"], ["pair"], out=open(tmp_path / "log", "w"))


def test_device_known_answers():
    print("nfet closed at 0.5 V, gate at 1.8 V")
    figures = stress.device_stress("n", 0.5, 1.8, 0.5, 0.0)
    assert figures["gs"] == pytest.approx(1.3)
    assert figures["body"] == pytest.approx(0.5)
    assert figures["gb"] == 0.0
    print("pfet with its source junction 0.4 V forward reads 2.6 V")
    figures = stress.device_stress("p", 0.5, 0.0, 1.8, 1.4)
    assert figures["body"] == pytest.approx(0.4 * 1.95 / 0.3)
    print("off pfet: gate-to-body judged")
    figures = stress.device_stress("p", 1.8, 3.5, 1.8, 1.5)
    assert figures["gb"] == pytest.approx(2.0)


def test_drain_and_source_swapped_read_the_same():
    for kind in "np":
        one = stress.device_stress(kind, 2.9, 1.0, 0.3, 0.3)
        other = stress.device_stress(kind, 0.3, 1.0, 2.9, 0.3)
        assert (one["gs"], one["gd"]) == (other["gd"], other["gs"])
        assert max(one.values()) == pytest.approx(max(other.values()))
    assert max(stress.device_stress("n", 2.9, 1.0, 0.3, 0.3).values()) == pytest.approx(2.6)


def test_negative_body_sign():
    print("an nfet body 0.4 V above its source is forward, 0.4 V below is not")
    assert stress.device_stress("n", 1.0, 0.0, 1.0, 1.4)["body"] == pytest.approx(2.6)
    assert stress.device_stress("n", 1.0, 0.0, 1.0, 0.6)["body"] == pytest.approx(0.4)


@pytest.mark.parametrize("binary", [False, True])
def test_run_picks_the_worst_in_either_order(tmp_path, binary):
    overall, per_cell = run_case(tmp_path, POINTS, binary)
    print("worst", overall)
    assert overall == pytest.approx(2.6)
    assert per_cell["pair"] == pytest.approx(2.6)
    log = (tmp_path / "log").read_text()
    assert "XMP body junction" in log
    reordered = [(t, *rest) for t, (_, *rest) in zip([p[0] for p in POINTS], reversed(POINTS))]
    overall, _ = run_case(tmp_path, reordered, binary)
    assert overall == pytest.approx(2.6)


def test_missing_vector_fails(tmp_path):
    raw = write_raw(tmp_path / "short.raw", [p[:-1] for p in POINTS], NAMES[:-1])
    with pytest.raises(stress.StressError):
        stress.run(raw, [CASES / "deck.sp", CASES / "cells.spice"], ["pair"])


def test_truncated_raw_fails(tmp_path):
    raw = write_raw(tmp_path / "cut.raw", POINTS, binary=True)
    raw.write_bytes(raw.read_bytes()[:-20])
    with pytest.raises(stress.StressError):
        stress.read_raw(raw)


def test_unknown_element_fails(tmp_path):
    raw = write_raw(tmp_path / "case.raw", POINTS)
    with pytest.raises(stress.StressError):
        stress.run(raw, [CASES / "deck.sp", CASES / "garbled.spice"], ["pair"])


def run_command(raw, cells):
    """The stress command on one raw file, the test deck and a cell netlist."""
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "bootswitch_stress.py"), str(raw),
                             str(CASES / "deck.sp"), str(CASES / cells), "--cells", "pair",
                             "--figure", "pair=pair_max_v"], capture_output=True, text=True)
    print(result.stdout)
    return result


def test_command_prints_a_failing_value(tmp_path):
    result = run_command(write_raw(tmp_path / "case.raw", POINTS), "garbled.spice")
    assert result.returncode != 0
    assert "pair_max_v = 99.0" in result.stdout
    assert "stress_max_v = 99.0" in result.stdout


def test_command_prints_figures(tmp_path):
    result = run_command(write_raw(tmp_path / "case.raw", POINTS), "cells.spice")
    assert result.returncode == 0
    assert "pair_max_v = 2.6000" in result.stdout


def test_extracted_netlist_reads_as_the_schematic(tmp_path):
    print("flat extracted pair: renamed devices, parasitic capacitors, the MIM skipped")
    raw = write_raw(tmp_path / "case.raw", POINTS)
    overall, per_cell = stress.run(raw, [CASES / "deck.sp", CASES / "extracted.spice"], ["pair"],
                                   out=open(tmp_path / "log", "w"))
    assert overall == pytest.approx(2.6)
    log = (tmp_path / "log").read_text()
    print(log)
    assert "2 transistors judged" in log
    assert "X2     2.6000 V body junction" in log
    assert "X0 " in log


def test_extracted_diode_fails(tmp_path):
    print("a diode in the extracted cell is a device the reader cannot judge")
    raw = write_raw(tmp_path / "case.raw", POINTS)
    with pytest.raises(stress.StressError, match="D0"):
        stress.run(raw, [CASES / "deck.sp", CASES / "extracted_diode.spice"], ["pair"])

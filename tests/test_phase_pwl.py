"""Tests of the bench switch-gate stimulus."""

import subprocess
import sys
from io import StringIO
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import phase_pwl  # noqa: E402

# Two one-cycle conversions logged at trim 21, D1 = +1 then -1, after two idle periods
SHORT = (ROOT / "tests" / "cases" / "phase_levels_short.txt").read_text()


def run_stimulus(tmp_path, *plusargs):
    image = tmp_path / "stimulus.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "timarc_phase_stimulus", "-o", str(image),
                    str(ROOT / "rtl" / "timarc_sequencer.sv"), str(ROOT / "benches" / "timarc_phase_stimulus.sv")],
                   check=True)
    run = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, timeout=60)
    print(run.stdout[-400:])
    return run


def gate(text, name):
    """Points of one PWL source as (time in ns, level) pairs."""
    line = next(line for line in text.splitlines() if line.startswith(f"{name} "))
    values = line[line.index("pwl(") + 4:-1].split()
    return [(float(values[i][:-1]), values[i + 1]) for i in range(0, len(values), 2)]


def test_feedback_capacitor_follows_the_phase_table():
    # C3 is in feedback in hold, A and C, and samples in D
    periods = phase_pwl.read_levels(SHORT)
    assert [p.closed["c3s_x"] for p in periods[2:10]] == [False, False, False, True, True, False, True, False]
    assert periods[9].closed["c3s_ref"] and periods[0].closed["x_tie"]


def test_taps_follow_the_decision_in_both_directions():
    periods = phase_pwl.read_levels(SHORT)
    plus, minus = periods[7].closed, periods[15].closed
    assert periods[7].phase == 5 and periods[15].phase == 5
    assert plus["c1a_refp"] and plus["c1b_refp"] and not plus["c1b_refn"] and not plus["c1a_refn"]
    assert minus["c1a_refn"] and minus["c1b_refn"] and not minus["c1a_refp"] and not minus["c1b_refp"]


def test_summing_side_opens_first():
    # A gate that opens at the start of period 1 falls 0.5 ns in on the summing side, 1.5 ns on the output side
    summing = phase_pwl.waveform([True, False], phase_pwl.SUM_OPEN, "1")
    output = phase_pwl.waveform([True, False], phase_pwl.OUT_OPEN, "1")
    assert summing.split()[2] == "100.500n"
    assert output.split()[2] == "101.500n"
    closing = phase_pwl.waveform([False, True], phase_pwl.OUT_OPEN, "1")
    assert closing.split()[2] == "103.000n"


def test_hold_edge_timing_from_the_log():
    # Hold starts at period 5: x released at 500.5 ns, input switches open at 501.5 ns, C3 closes at 503 ns
    out = StringIO()
    phase_pwl.write("mdac", phase_pwl.read_levels(SHORT), False, out)
    text = out.getvalue()
    assert gate(text, "vg_x_tie")[1:3] == [(500.5, "{vddd}"), (500.8, "0")]
    assert gate(text, "vg_c1o_in")[3:5] == [(501.5, "{vddd}"), (501.8, "0")]
    assert gate(text, "vg_c3s_x")[1:3] == [(503.0, "0"), (503.3, "{vddd}")]
    # Trim 21 is 10101: bit 0 rises at the hold and bit 4 stays at the rest level
    assert gate(text, "vg_dac0")[1:3] == [(503.0, "0"), (503.3, "{vddd}")]
    assert gate(text, "vg_dac4") == [(0.0, "{vddd}")]
    assert text.rstrip().endswith("18 periods, 1.80 us")


def test_common_mode_clock_follows_the_sequencer():
    # cm_clock is high in odd periods of the log, so cm1 closes at 103 ns and cm2 opens at 100.5 ns
    out = StringIO()
    phase_pwl.write("mdac", phase_pwl.read_levels(SHORT), False, out)
    text = out.getvalue()
    assert gate(text, "vcm1")[:3] == [(0.0, "0"), (103.0, "0"), (103.3, "{vddd}")]
    assert gate(text, "vcm2")[:3] == [(0.0, "{vddd}"), (100.5, "{vddd}"), (100.8, "0")]


def test_trim_parameters_need_trim_15():
    with pytest.raises(ValueError):
        phase_pwl.write("offset", phase_pwl.read_levels(SHORT), True, StringIO())


def test_static_phase_b_needs_a_plus_decision():
    periods = phase_pwl.read_levels(SHORT)
    out = StringIO()
    phase_pwl.write_static(periods, out)
    assert "vg_c1b_refp g_c1b_refp 0 {stb_phase==3 ? vddd : 0}" in out.getvalue()
    # A bootstrapped switch is closed at DC and in AC, and opens for a transient until boot_close
    assert ("vg_c3o_out g_c3o_out 0 dc {stb_phase==1 ? vddd : stb_phase==2 ? vddd : stb_phase==4 ? vddd : stb_phase==5 ? vddd : 0} "
            "pwl(0 0 {boot_close} 0 {boot_close + 0.3n} "
            "{stb_phase==1 ? vddd : stb_phase==2 ? vddd : stb_phase==4 ? vddd : stb_phase==5 ? vddd : 0})") in out.getvalue()
    with pytest.raises(ValueError):
        phase_pwl.write_static(periods[10:], StringIO())


@pytest.mark.parametrize("change", [
    lambda text: text.replace("periods 18", ""),
    lambda text: text.replace("periods 18", "periods 17"),
    lambda text: text.replace("period 7 phase 5", "period 8 phase 5"),
    lambda text: text.replace("level 000101010000001010", "level 00010101000000101x"),
    lambda text: text.replace("decision -\nperiods", "decision 2\nperiods"),
    lambda text: "",
])
def test_garbled_log_fails(change):
    with pytest.raises(ValueError):
        phase_pwl.read_levels(change(SHORT))


def test_offset_stimulus_from_the_sequencer(tmp_path):
    run = run_stimulus(tmp_path, "+decisions=0", "+idle=10", "+cycles=5", "+trim=15")
    assert run.returncode == 0
    periods = phase_pwl.read_levels(run.stdout)
    out = StringIO()
    phase_pwl.write("offset", periods, True, out)
    assert out.getvalue().rstrip().endswith("34 periods, 3.40 us")
    assert "{vddd*trim_bit4}" in gate(out.getvalue(), "vg_dac4")[2][1]


def test_stimulus_bench_refuses_a_bad_decision(tmp_path):
    run = run_stimulus(tmp_path, "+decisions=0x", "+cycles=1")
    assert run.returncode != 0
    with pytest.raises(ValueError):
        phase_pwl.read_levels(run.stdout)

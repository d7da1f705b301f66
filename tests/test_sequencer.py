"""Icarus benches of the sequencer."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_bench(bench, tmp_path):
    image = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tests" / "sequencer" / bench),
                    str(ROOT / "rtl" / "timarc_sequencer.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    print(run.stdout)
    return run


def test_restart_from_stopped_clock(tmp_path):
    run = run_bench("tb_restart.sv", tmp_path)
    assert run.returncode == 0
    lines = run.stdout.splitlines()
    assert "0 failures" in lines
    assert "PASS" in lines


def test_trim_register_moves_the_dac_only_at_hold(tmp_path):
    run = run_bench("tb_trim.sv", tmp_path)
    assert run.returncode == 0
    lines = run.stdout.splitlines()
    assert any(line.endswith(", 0 failures") for line in lines)
    assert "PASS" in lines

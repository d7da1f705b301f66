"""Tests of the sequencer reset test."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import seq_reset  # noqa: E402

LOG = """seq_reset: rst_n low, clock running: 0 unknown bits at 40 points
seq_reset: rst_n low, clock stopped: 3 unknown bits at 42 points
seq_reset: en low, clock running: 0 unknown bits at 40 points
seq_reset: en low, clock stopped: 2 unknown bits at 42 points
seq_reset: 164 points of 36 output bits
unknown_outputs = 5
"""


def test_summary_adds_the_cases():
    assert seq_reset.summary(LOG) == 5


@pytest.mark.parametrize("text", [
    LOG.replace("unknown_outputs = 5", "unknown_outputs = 4"),
    LOG.replace("unknown_outputs = 5\n", ""),
    LOG.replace("unknown_outputs = 5", "unknown_outputs = x"),
    LOG.replace("seq_reset: en low, clock stopped: 2 unknown bits at 42 points\n", ""),
    LOG.replace("at 40 points", "at 0 points"),
    LOG + "unknown_outputs = 5\n",
    "",
])
def test_garbled_log_fails(text):
    with pytest.raises(ValueError):
        seq_reset.summary(text)


def run(tmp_path, rtl):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "seq_reset.py"), "--rtl", str(rtl)],
                          capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                          timeout=120)


def test_sequencer_leaves_no_unknown_output(tmp_path):
    result = run(tmp_path, ROOT / "rtl" / "timarc_sequencer.sv")
    print(result.stdout)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "unknown_outputs = 0"


def test_register_without_reset_is_caught(tmp_path):
    # Deliberate test bug: the common-mode clock register loses its clear, on a copy of the RTL
    text = (ROOT / "rtl" / "timarc_sequencer.sv").read_text()
    line = "if (!clear_n)            cm_clock <= 1'b0;"
    assert line in text
    mutant = tmp_path / "timarc_sequencer.sv"
    mutant.write_text(text.replace(line, "if (1'b0)                cm_clock <= 1'b0;"))
    result = run(tmp_path, mutant)
    print(result.stdout)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "unknown_outputs = 164"


def test_missing_rtl_fails(tmp_path):
    assert run(tmp_path, tmp_path / "none.sv").returncode != 0

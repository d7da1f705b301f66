"""Tests of the sequencer bench's summary."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import seq_bench  # noqa: E402

LOG = """seq_bench: reset
seq_bench: case dc_codes from 300.0 ns
seq_bench: case back_to_back from 82551.0 ns
FAIL back_to_back: code 12 for -0.780469 V at trim 16, expected 13 at 90551.0 ns
seq_bench: case trim_register from 130551.0 ns
seq_bench: case en_low_mid_conversion from 146551.0 ns
FAIL en_low_mid_conversion: first valid at edge 61 after en rose, expected 62 at 157951.0 ns
seq_bench: case restart_stopped_clock from 162151.0 ns
seq_bench: 40 conversions checked, 3770 checks
failures = 2
"""


def test_summary_counts_the_failures():
    assert seq_bench.summary(LOG, "icarus") == 2
    assert seq_bench.summary(LOG.replace("FAIL en_low", "note en_low").replace("failures = 2", "failures = 1"),
                             "icarus") == 1


@pytest.mark.parametrize("text", [
    LOG.replace("failures = 2", "failures = 1"),
    LOG.replace("failures = 2", "failures = 0"),
    LOG.replace("failures = 2\n", ""),
    LOG.replace("failures = 2", "failures = two"),
    LOG + "failures = 2\n",
    LOG.replace("seq_bench: case trim_register from 130551.0 ns\n", ""),
    LOG.replace("40 conversions checked", "12 conversions checked"),
    LOG.replace("seq_bench: 40 conversions checked, 3770 checks\n", ""),
    "",
])
def test_garbled_log_fails(text):
    with pytest.raises(ValueError):
        seq_bench.summary(text, "verilator")


def test_missing_model_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "seq_bench.py"), "--model", str(tmp_path)],
                            capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            timeout=60)
    assert result.returncode != 0
    assert "failures =" not in result.stdout

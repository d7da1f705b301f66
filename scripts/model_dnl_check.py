#!/usr/bin/env python3
"""Model DNL with the comparators' own thresholds, held to the model_dnl limit"""

import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "timarc.limits.toml"


def dnl_limit(text):
    """The max of the model_dnl row of a limits file."""
    rows = [row for row in tomllib.loads(text).get("spec", []) if row.get("name") == "model_dnl"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise ValueError("the limits hold no model_dnl row with a max")
    return float(rows[0]["max"])


def dnl_of(output):
    """dnl_lsb from the summary line of signoff sim."""
    found = re.findall(r"^model_comparator tt: .*?\bdnl_lsb=([-+0-9.eE]+)", output, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"expected one dnl_lsb of model_comparator, found {len(found)}")
    return float(found[0])


def main():
    command = ["signoff", "sim", "signoff/timarc.toml", "model_comparator", "--corner", "tt",
               "--out", "build/model_dnl_check"]
    print(f"model_dnl_check: {' '.join(command)}", flush=True)
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(run.stdout, end="")
    try:
        limit = dnl_limit(LIMITS.read_text())
        dnl = dnl_of(run.stdout)
    except (OSError, ValueError) as error:
        print(f"model_dnl_check: {error}")
        return 1
    print(f"model_dnl_check: model DNL {dnl} LSB against {limit} LSB")
    if dnl > limit:
        print("model DNL over the model_dnl limit")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

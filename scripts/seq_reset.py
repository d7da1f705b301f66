#!/usr/bin/env python3
"""Sequencer reset test in Icarus: counts the output bits left unknown after reset or en low."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "timarc_seq_reset.sv"
CASES = ["rst_n low, clock running", "rst_n low, clock stopped", "en low, clock running", "en low, clock stopped"]


def summary(text):
    """Unknown output bits over all cases, from the simulator's log.

    Every case must report, and the total must be printed once and equal their sum."""
    counts = {}
    for case in CASES:
        found = re.findall(rf"^seq_reset: {re.escape(case)}: (\d+) unknown bits at (\d+) points$", text, re.M)
        if len(found) != 1 or int(found[0][1]) == 0:
            raise ValueError(f"no single report of the case {case!r}")
        counts[case] = int(found[0][0])
    totals = re.findall(r"^unknown_outputs = (\S+)$", text, re.M)
    if len(totals) != 1 or not totals[0].isdigit():
        raise ValueError("no single line unknown_outputs = N")
    total = int(totals[0])
    if total != sum(counts.values()):
        raise ValueError(f"unknown_outputs = {total} is not the sum of the cases, {sum(counts.values())}")
    return total


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "timarc_sequencer.sv")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "seq_reset"))
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "seq_reset.vvp"

    # Compile the sequencer with the test
    print(f"seq_reset: compiling {args.rtl} with Icarus into {folder}", flush=True)
    build = subprocess.run(["iverilog", "-g2012", "-s", "timarc_seq_reset", "-o", str(image), str(args.rtl), str(BENCH)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        print(build.stdout + build.stderr, file=sys.stderr)
        print("seq_reset: iverilog failed", file=sys.stderr)
        return 1

    # Run the four cases in one simulation
    print("seq_reset: running vvp", flush=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "seq_reset.log").write_text(run.stdout + run.stderr)
    for line in run.stdout.splitlines():
        if not line.startswith("unknown_outputs"):
            print(line)
    if run.returncode != 0:
        print(run.stderr, file=sys.stderr)
        print(f"seq_reset: vvp exited with {run.returncode}", file=sys.stderr)
        return 1
    try:
        total = summary(run.stdout)
    except ValueError as error:
        print(f"seq_reset: {error}", file=sys.stderr)
        return 1
    print("seq_reset: Icarus, sequencer RTL")
    print(f"unknown_outputs = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

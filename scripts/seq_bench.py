#!/usr/bin/env python3
"""Sequencer bench around the real-number model, in Icarus and in Verilator."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "timarc_seq_bench.sv"
TOP = "timarc_seq_bench"
CASES = ["dc_codes", "back_to_back", "trim_register", "en_low_mid_conversion", "restart_stopped_clock"]
MIN_CONVERSIONS = 40


def summary(text, simulator):
    """Failures that one simulator's run reports.

    The run must have reached every case, checked all its conversions and printed one total, and
    the total must agree with the failures it listed."""
    for case in CASES:
        if not re.search(rf"^seq_bench: case {case} from ", text, re.M):
            raise ValueError(f"{simulator}: the case {case} did not run")
    counts = re.findall(r"^seq_bench: (\d+) conversions checked, (\d+) checks$", text, re.M)
    if len(counts) != 1 or int(counts[0][0]) < MIN_CONVERSIONS:
        raise ValueError(f"{simulator}: no count of at least {MIN_CONVERSIONS} conversions checked")
    totals = re.findall(r"^failures = (\S+)$", text, re.M)
    if len(totals) != 1 or not totals[0].isdigit():
        raise ValueError(f"{simulator}: no single line failures = N")
    listed = len(re.findall(r"^FAIL ", text, re.M))
    if int(totals[0]) != listed:
        raise ValueError(f"{simulator}: failures = {totals[0]}, but {listed} failures listed")
    return int(totals[0])


def run(command, folder, what):
    """Run one step, keep its output in the run folder, and fail on a non-zero exit."""
    print(f"seq_bench: {what}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    name = what.replace(" ", "_")
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print(result.stdout[-3000:] + result.stderr[-3000:], file=sys.stderr)
        raise RuntimeError(f"{what} exited with {result.returncode}")
    return result.stdout


def report(text, simulator):
    """Print a run's progress and failures under the simulator's name, and return its total."""
    for line in text.splitlines():
        if line.startswith(("seq_bench:", "FAIL ")):
            print(f"{simulator}: {line}")
    return summary(text, simulator)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "timarc_sequencer.sv")
    parser.add_argument("--model", type=Path, default=ROOT / "model", help="folder of the real-number model")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "seq_bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(args.rtl.resolve()), str((args.model / "timarc_mdac_model.sv").resolve()),
               str((args.model / "timarc_model.sv").resolve()), str(BENCH)]
    for source in sources:
        if not Path(source).is_file():
            print(f"seq_bench: {source} is missing", file=sys.stderr)
            return 1

    total = 0
    try:
        # Icarus
        image = folder / "seq_bench.vvp"
        run(["iverilog", "-g2012", "-s", TOP, "-o", str(image)] + sources, folder, "icarus build")
        total += report(run(["vvp", "-n", str(image)], folder, "icarus run"), "icarus")

        # Verilator, one build job and one thread
        objects = folder / "verilator"
        run(["verilator", "--binary", "--timing", "--build-jobs", "1", "--threads", "1", "--top-module", TOP,
             "-Mdir", str(objects)] + sources, folder, "verilator build")
        total += report(run([str(objects / f"V{TOP}")], folder, "verilator run"), "verilator")
    except (OSError, RuntimeError, ValueError) as error:
        print(f"seq_bench: {error}", file=sys.stderr)
        return 1

    print("seq_bench: real-number model with ideal parameters and the sequencer RTL, Icarus and Verilator")
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
"""Summing-node review runs"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import convert_bench  # noqa: E402
import convert_codes  # noqa: E402
import spice_deck  # noqa: E402

LSB = 1.5625e-3
SHIFTS = {0: -8.0, 16: 0.0, 31: 7.5}
X_FLOOR = -0.1
SWING = {convert_codes.MINUS_095: -0.76, convert_codes.PLUS_095: 0.76}
ALTERNATION = [convert_codes.PLUS_095, convert_codes.MINUS_095, convert_codes.PLUS_095,
               convert_codes.MINUS_095]


def ideal_code(difference):
    return round((difference + 0.8) / LSB - 0.5)


def trims(folder, header, netlist):
    """Forced zero at each trim code, one conversion after start-up each.

    Every run takes its first code, so the first code's own error is common to the three."""
    codes = {}
    for trim in SHIFTS:
        rows = convert_bench.convert(folder, header, netlist, trim, [convert_codes.ZERO],
                                     name=f"zero_trim{trim}")
        codes[trim] = rows[0][0]
        print(f"trim {trim}: code {codes[trim]}", flush=True)
    print(f"trim 16: code {codes[16]} is the reference, {codes[16] - ideal_code(0.0):+d} LSB from "
          f"the ideal {ideal_code(0.0)} of a zero input")
    failures = 0
    for trim, expected in SHIFTS.items():
        if trim == 16:
            continue
        shift = codes[trim] - codes[16]
        good = shift_met(shift, expected)
        failures += not good
        print(f"shift_trim{trim}_lsb = {shift}")
        print(f"trim {trim}: shift {shift} LSB against {expected:+.1f} LSB, {'met' if good else 'MISSED'}")
    return failures


def shift_met(shift, expected):
    """Whether a code shift lies within 20% of the expected one.

    A code is an integer, so the band is widened by half a code on each side."""
    return abs(shift - expected) <= 0.2 * abs(expected) + 0.5


def hold_minima(text):
    """Lowest xp and xn in the hold period after each fall of the x tie gate."""
    times, (xp, xn, tie) = spice_deck.read_columns(text, 3)
    level = 0.5 * max(tie)
    edges = [times[index] for index in range(1, len(times)) if tie[index - 1] >= level > tie[index]]
    minima = []
    for edge in edges:
        window = [index for index, time in enumerate(times) if edge - 5e-9 <= time <= edge + 100e-9]
        minima.append((edge, min(xp[index] for index in window), min(xn[index] for index in window)))
    return minima


def alternation(folder, header, netlist, trim):
    """Alternate -0.95 FS and +0.95 FS in both orders and read x at every hold edge."""
    rows = convert_bench.convert(folder, header, netlist, trim, ALTERNATION, record_x=True,
                                 name="alternate")
    try:
        minima = hold_minima((Path(folder) / "summing_nodes.txt").read_text())
    except (OSError, ValueError) as error:
        raise spice_deck.DeckError(f"summing_nodes.txt: {error}")
    if len(minima) != len(ALTERNATION):
        raise spice_deck.DeckError(f"{len(minima)} hold edges seen, expected {len(ALTERNATION)}")
    failures = 0
    lowest = min(min(xp, xn) for _, xp, xn in minima)
    for index, ((code, _, selection), (edge, xp, xn)) in enumerate(zip(rows, minima)):
        before = "none" if index == 0 else f"{SWING[ALTERNATION[index - 1]]:+.2f} V"
        ideal = ideal_code(SWING[selection])
        low = min(xp, xn) < X_FLOOR
        failures += low
        print(f"conversion {index}: input {SWING[selection]:+.2f} V after {before}, code {code} "
              f"(ideal {ideal}, {code - ideal:+d} LSB); hold edge {edge * 1e6:.3f} us, "
              f"lowest xp {xp:.3f} V, xn {xn:.3f} V{' BELOW -0.1 V' if low else ''}")
    print(f"lowest_x_v = {lowest:.4f}")
    return failures


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("part", choices=["trims", "alternate"])
    parser.add_argument("--trim", type=int, default=16, help="trim code held in the alternating run")
    args = parser.parse_args(argv)
    try:
        folder, header, netlist = spice_deck.signoff_paths()
        print(f"review_r2 {args.part}: figures from {spice_deck.source(netlist)}")
        failures = trims(folder, header, netlist) if args.part == "trims" else \
            alternation(folder, header, netlist, args.trim)
    except spice_deck.DeckError as error:
        print(f"review_r2: {error}", file=sys.stderr)
        return 1
    print(f"review_r2_failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
"""Convert bench figures from the tester's code log."""

import os
import sys
from pathlib import Path

# Input selections of the tester, decoded into voltages by benches/convert.sp
ZERO, LOW_END, HIGH_END, ABOVE_TOP, BELOW_BOTTOM, MINUS_095, PLUS_095 = range(7)
IDEAL = {LOW_END: 15, HIGH_END: 1008, ABOVE_TOP: 641, BELOW_BOTTOM: 382}

# Conversion plan: the first code, its input again for the settled code, then the other three DC
# inputs and the forced zero of the trim search. The settled conversion is also the DC input near
# the top, so that no conversion is run twice.
PLAN = [HIGH_END, HIGH_END, LOW_END, ABOVE_TOP, BELOW_BOTTOM, ZERO]
FIRST, SETTLED, FORCED_ZERO = 0, 1, 5
DC_INPUTS = range(1, 5)

LSB = 1.6 / 1024


def volts(selection):
    """Differential input of a selection, as benches/convert.sp applies it."""
    if selection == ZERO:
        return 0.0
    return -0.8 + (IDEAL[selection] + 0.5) * LSB


class LogError(Exception):
    pass


def read_log(text, plan=PLAN):
    """Return the (code, trim, selection) of each conversion, in order."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 5:
            raise LogError(f"line {number} has {len(fields)} fields, expected 5")
        try:
            index, code, trim, selection = (int(field) for field in fields[:4])
            float(fields[4])
        except ValueError:
            raise LogError(f"line {number} is not four integers and a time: {line!r}")
        if index != len(rows):
            raise LogError(f"line {number} logs conversion {index}, expected {len(rows)}")
        if not 0 <= code <= 1023 or not 0 <= trim <= 31:
            raise LogError(f"line {number} is out of range: {line!r}")
        rows.append((code, trim, selection))
    if len(rows) != len(plan):
        raise LogError(f"{len(rows)} conversions logged, expected {len(plan)}")
    for index, (row, selection) in enumerate(zip(rows, plan)):
        if row[2] != selection:
            raise LogError(f"conversion {index} had input {row[2]}, expected {selection}")
    if len({row[1] for row in rows}) != 1:
        raise LogError("the trim pins changed between conversions")
    return rows


def figures(rows):
    """Worst DC error and first-code error in LSB, with the trim code and every code."""
    errors = [abs(rows[index][0] - IDEAL[PLAN[index]]) for index in DC_INPUTS]
    return {
        "error_lsb": max(errors),
        "first_code_error_lsb": abs(rows[FIRST][0] - rows[SETTLED][0]),
        "trim_code": rows[FIRST][1],
        "first_code": rows[FIRST][0],
        "settled_code": rows[SETTLED][0],
        **{f"code_{IDEAL[PLAN[index]]}": rows[index][0] for index in DC_INPUTS},
        "forced_zero_code": rows[FORCED_ZERO][0],
    }


def model_difference(rows, model_codes):
    """Worst difference in LSB between the model's codes and the transistors' on the DC inputs."""
    if len(model_codes) != len(rows):
        raise LogError(f"{len(model_codes)} model codes for {len(rows)} conversions")
    return max(abs(model_codes[index] - rows[index][0]) for index in DC_INPUTS)


def main(argv):
    path = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", ".")) / "codes.txt"
    print(f"reading {path}")
    try:
        rows = read_log(path.read_text())
    except (OSError, LogError) as error:
        print(f"convert_codes: {error}", file=sys.stderr)
        return 1
    for name, value in figures(rows).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

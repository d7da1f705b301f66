#!/usr/bin/env python3
"""Switch-gate stimulus of the MDAC block benches, written as PWL sources from the sequencer's levels."""

import argparse
import re
import sys
from pathlib import Path

PERIOD = 100e-9
EDGE = 0.3e-9
SUM_OPEN = 0.5e-9
OUT_OPEN = 1.5e-9
CLOSE = 3.0e-9
TRIM_REST = 16

# Bits of the sequencer's level output, bit 0 first
LEVELS = ["c1s_ref", "c1s_x", "c2s_ref", "c2s_x", "c3s_ref", "c3s_x", "x_tie", "az",
          "c1o_in", "c1o_out", "c1a_refp", "c1a_refn", "c1b_refp", "c1b_refn",
          "c2o_out", "c2o_taps", "c3o_in", "c3o_out"]

SUM_SIDE = ["c1s_ref", "c1s_x", "c2s_ref", "c2s_x", "c3s_ref", "c3s_x", "x_tie"]
BOOTSTRAPPED = ["c1o_in", "c3o_in", "c1o_out", "c2o_out", "c3o_out"]
TAPS = ["c1a_refp", "c1a_refn", "c1b_refp", "c1b_refn", "c2o_taps"]

PERIOD_LINE = re.compile(r"period (\d+) phase (idle|\d+) level ([01]{18}) cm_clock ([01]) strobe_en ([01]) "
                         r"trim_dac ([01]{5}) decision ([-+0])")


class Period:
    """The sequencer's outputs in one clock period."""

    def __init__(self, phase, level, cm_clock, strobe, trim_dac, decision):
        self.phase = phase
        self.closed = {name: level >> index & 1 == 1 for index, name in enumerate(LEVELS)}
        self.cm_clock = cm_clock
        self.strobe = strobe
        self.trim_dac = trim_dac
        self.decision = decision


def read_levels(text):
    """Periods logged by benches/timarc_phase_stimulus.sv.

    Lines that are neither a period nor the closing count (the header, the simulator's own notes) are
    passed over, and a log without its closing count, or with a count that disagrees, fails."""
    periods = []
    total = None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("period "):
            match = PERIOD_LINE.fullmatch(line.strip())
            if not match or int(match[1]) != len(periods):
                raise ValueError(f"line {number} is not period {len(periods)}: {line!r}")
            phase = None if match[2] == "idle" else int(match[2])
            if phase is not None and phase > 39:
                raise ValueError(f"line {number}: phase {phase} outside 0 to 39")
            decision = {"+": 1, "0": 0, "-": -1}[match[7]]
            periods.append(Period(phase, int(match[3], 2), match[4] == "1", match[5] == "1",
                                  int(match[6], 2), decision))
        elif line.startswith("periods "):
            if total is not None or not re.fullmatch(r"periods \d+", line.strip()):
                raise ValueError(f"line {number} is not one closing count: {line!r}")
            total = int(line.split()[1])
    if total is None:
        raise ValueError("the log has no closing count of periods")
    if total != len(periods) or total == 0:
        raise ValueError(f"the log closes with {total} periods and holds {len(periods)}")
    return periods


def waveform(levels, opens_at, level_high="{vddd}", text=None):
    """PWL points of one gate, given its level in each period.

    A level that is not a plain truth value always changes at CLOSE and is written by text."""
    text = text or (lambda level: level_high if level else "0")
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] == levels[index - 1]:
            continue
        start = index * PERIOD + (CLOSE if levels[index] else opens_at)
        points += [(start, levels[index - 1]), (start + EDGE, levels[index])]
    return " ".join(f"{time * 1e9:.3f}n {text(level)}" for time, level in points)


def strobe_levels(periods):
    """Strobe high from mid-period of hold and D until the output-side switches open."""
    points = [(0.0, False)]
    for index, period in enumerate(periods):
        if period.strobe:
            middle = (index + 0.5) * PERIOD + OUT_OPEN
            end = (index + 1) * PERIOD + OUT_OPEN
            points += [(middle, False), (middle + EDGE, True), (end, True), (end + EDGE, False)]
    return " ".join(f"{time * 1e9:.3f}n {'{vddd}' if level else 0}" for time, level in points)


def trim_applied(periods, trim_param):
    """For each period, whether the trim DAC holds its code rather than resting at 16.

    With trim_param the levels must come from trim 15, whose every bit differs from the rest code."""
    codes = {period.trim_dac for period in periods} - {TRIM_REST}
    if len(codes) > 1:
        raise ValueError(f"the trim DAC takes more than one code besides {TRIM_REST}: {sorted(codes)}")
    if trim_param and codes != {15}:
        raise ValueError(f"taking the trim code from the deck needs levels run at trim 15, not {sorted(codes)}")
    return [period.trim_dac != TRIM_REST for period in periods]


def write(bench, periods, trim_param, out):
    out.write(f"* Switch gates of the {bench} bench, written by scripts/phase_pwl.py "
              "from the levels of rtl/timarc_sequencer.sv\n")
    states = [period.closed for period in periods]
    for name in SUM_SIDE:
        out.write(f"vg_{name} g_{name} 0 pwl({waveform([s[name] for s in states], SUM_OPEN)})\n")
    levels = [s["az"] for s in states]
    out.write(f"vaz az 0 pwl({waveform(levels, SUM_OPEN)})\n")
    out.write(f"vazb azb 0 pwl({waveform([not level for level in levels], CLOSE)})\n")
    for name in BOOTSTRAPPED:
        out.write(f"vg_{name} g_{name} 0 pwl({waveform([s[name] for s in states], OUT_OPEN)})\n")
    for name in TAPS:
        levels = [s[name] for s in states]
        out.write(f"vg_{name} g_{name} 0 pwl({waveform(levels, OUT_OPEN)})\n")
        out.write(f"vgb_{name} gb_{name} 0 pwl({waveform([not level for level in levels], CLOSE)})\n")
    out.write(f"vstrobe strobe 0 pwl({strobe_levels(periods)})\n")

    # Common-mode clocks as the phase driver makes them: cm1 follows cm_clock
    toggles = [period.cm_clock for period in periods]
    out.write(f"vcm1 cm1 0 pwl({waveform(toggles, SUM_OPEN)})\n")
    out.write(f"vcm1b cm1b 0 pwl({waveform([not t for t in toggles], CLOSE)})\n")
    out.write(f"vcm2 cm2 0 pwl({waveform([not t for t in toggles], SUM_OPEN)})\n")
    out.write(f"vcm2b cm2b 0 pwl({waveform(toggles, CLOSE)})\n")

    # Trim DAC rests at 16 and steps to its code once x is released
    # With trim_param the code is left to the parameters trim_bit0 to trim_bit4 of the deck.
    applied = trim_applied(periods, trim_param)
    for bit in range(5):
        rest = bool(TRIM_REST >> bit & 1)
        if trim_param:
            levels = [(apply, rest) for apply in applied]
            text = waveform(levels, CLOSE, text=lambda level, bit=bit: (
                f"{{vddd*trim_bit{bit}}}" if level[0] else ("{vddd}" if level[1] else "0")))
            out.write(f"vg_dac{bit} g_dac{bit} 0 pwl({text})\n")
        else:
            levels = [bool(period.trim_dac >> bit & 1) for period in periods]
            out.write(f"vg_dac{bit} g_dac{bit} 0 pwl({waveform(levels, CLOSE)})\n")
    out.write(f"* {len(periods)} periods, {len(periods) * PERIOD * 1e6:.2f} us\n")


STATIC_PHASES = [("track", 0), ("hold", 3), ("A", 4), ("B", 5), ("C", 6), ("D", 7)]


def write_static(periods, out):
    """DC gate sources for each phase, chosen by the deck parameter stb_phase.

    Each phase takes its first period in the log, and B must follow a decision of +1."""
    states = []
    for name, number in STATIC_PHASES:
        found = next((period for period in periods if period.phase == number), None)
        if found is None:
            raise ValueError(f"the log holds no {name} period (phase {number})")
        if name == "B" and found.decision != 1:
            raise ValueError(f"the B period follows decision {found.decision}, not +1")
        states.append(found.closed)
    out.write("* Static switch gates for the stability bench, written by scripts/phase_pwl.py "
              "from the levels of rtl/timarc_sequencer.sv\n")
    out.write("* stb_phase: " + ", ".join(f"{index} {name}" for index, (name, _) in enumerate(STATIC_PHASES))
              + "\n")

    def value(levels):
        closed = [str(index) for index, level in enumerate(levels) if level]
        if not closed:
            return "0"
        return "{" + " : ".join(f"stb_phase=={index} ? vddd" for index in closed) + " : 0}"

    for name in SUM_SIDE + BOOTSTRAPPED + TAPS:
        levels = [s[name] for s in states]
        if name in BOOTSTRAPPED:
            # Close the bootstrapped switches only at boot_close in a transient, so that their boot capacitors
            # charge first; the operating point and the AC runs see them closed
            out.write(f"vg_{name} g_{name} 0 dc {value(levels)} "
                      f"pwl(0 0 {{boot_close}} 0 {{boot_close + 0.3n}} {value(levels)})\n")
            continue
        out.write(f"vg_{name} g_{name} 0 {value(levels)}\n")
        if name in TAPS:
            out.write(f"vgb_{name} gb_{name} 0 {value([not level for level in levels])}\n")
    levels = [s["az"] for s in states]
    out.write(f"vaz az 0 {value(levels)}\n")
    out.write(f"vazb azb 0 {value([not level for level in levels])}\n")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["mdac", "offset", "static"])
    parser.add_argument("levels", type=Path, help="log of benches/timarc_phase_stimulus.sv")
    parser.add_argument("--trim-param", action="store_true", help="take the trim code from deck parameters")
    args = parser.parse_args(argv)
    try:
        periods = read_levels(args.levels.read_text())
        print(f"phase_pwl: {len(periods)} periods read from {args.levels}", file=sys.stderr)
        if args.bench == "static":
            write_static(periods, sys.stdout)
        else:
            write(args.bench, periods, args.trim_param, sys.stdout)
    except (OSError, ValueError) as error:
        print(f"phase_pwl: {args.levels}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

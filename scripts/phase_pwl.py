#!/usr/bin/env python3
"""Switch-gate stimulus of the MDAC block benches, written as PWL sources."""

import argparse
import sys

PERIOD = 100e-9
EDGE = 0.3e-9
SUM_OPEN = 0.5e-9
OUT_OPEN = 1.5e-9
CLOSE = 3.0e-9

SUM_SIDE = ["c1s_ref", "c1s_x", "c2s_ref", "c2s_x", "c3s_ref", "c3s_x", "x_tie"]
BOOTSTRAPPED = ["c1o_in", "c3o_in", "c1o_out", "c2o_out", "c3o_out"]
TAPS = ["c1a_refp", "c1a_refn", "c1b_refp", "c1b_refn", "c2o_taps"]


def decode(phase, decision=0):
    """Closed switches of one period, as in the sequencer's phase table."""
    idle, track, hold = phase == "idle", phase == "track", phase == "hold"
    a, b, c, d = (phase == name for name in "ABCD")
    closed = {
        "c1s_ref": idle or track or a or c,
        "c1s_x": b or d,
        "c2s_ref": idle or track or hold or a,
        "c2s_x": b or d,
        "c3s_ref": idle or track or d,
        "c3s_x": hold or a or c,
        "x_tie": idle or track,
        "az": idle or track,
        "c1o_in": track,
        "c1o_out": a or c or d,
        "c1a_refp": b and decision >= 0,
        "c1a_refn": b and decision < 0,
        "c1b_refp": b and decision > 0,
        "c1b_refn": b and decision <= 0,
        "c2o_out": b or hold,
        "c2o_taps": idle or track or a or d,
        "c3o_in": track,
        "c3o_out": hold or a or c or d,
        "strobe": hold or d,
        "apply_trim": not (idle or track),
    }
    if phase not in ("idle", "track", "hold", "A", "B", "C", "D"):
        raise ValueError(f"unknown phase {phase!r}")
    return closed


def cycle(decision):
    return [("A", 0), ("B", decision), ("C", 0), ("D", 0)]


def sequences(bench, cycles):
    """Periods of each bench: a list of (phase, decision)."""
    if bench == "mdac":
        periods = [("idle", 0)] * 10
        for decision in (0, 0, 1, 0, -1):
            periods += [("track", 0)] * 3 + [("hold", 0)] + cycle(decision)
        return periods
    if bench == "offset":
        return [("idle", 0)] * 10 + [("track", 0)] * 3 + [("hold", 0)] + cycle(0) * cycles
    raise ValueError(f"unknown bench {bench!r}")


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


def strobe_levels(states):
    """Strobe high from mid-period of hold and D until the output-side switches open."""
    points = [(0.0, False)]
    for index, closed in enumerate(states):
        if closed["strobe"]:
            middle = (index + 0.5) * PERIOD + OUT_OPEN
            end = (index + 1) * PERIOD + OUT_OPEN
            points += [(middle, False), (middle + EDGE, True), (end, True), (end + EDGE, False)]
    return " ".join(f"{time * 1e9:.3f}n {'{vddd}' if level else 0}" for time, level in points)


def write(bench, cycles, trim, out):
    periods = sequences(bench, cycles)
    states = [decode(phase, decision) for phase, decision in periods]
    out.write(f"* Switch gates of the {bench} bench, written by scripts/phase_pwl.py\n")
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
    out.write(f"vstrobe strobe 0 pwl({strobe_levels(states)})\n")

    # Common-mode clocks alternate every period
    toggles = [index % 2 == 0 for index in range(len(periods))]
    out.write(f"vcm1 cm1 0 pwl({waveform(toggles, SUM_OPEN)})\n")
    out.write(f"vcm1b cm1b 0 pwl({waveform([not t for t in toggles], CLOSE)})\n")
    out.write(f"vcm2 cm2 0 pwl({waveform([not t for t in toggles], SUM_OPEN)})\n")
    out.write(f"vcm2b cm2b 0 pwl({waveform(toggles, CLOSE)})\n")

    # Trim DAC rests at 16 and steps to its code once x is released
    # With trim None the code is left to the parameters trim_bit0 to trim_bit4 of the deck.
    for bit in range(5):
        rest = bool(16 >> bit & 1)
        if trim is None:
            levels = [(s["apply_trim"], rest) for s in states]
            text = waveform(levels, CLOSE, text=lambda level, bit=bit: (
                f"{{vddd*trim_bit{bit}}}" if level[0] else ("{vddd}" if level[1] else "0")))
            out.write(f"vg_dac{bit} g_dac{bit} 0 pwl({text})\n")
        else:
            levels = [bool((trim if s["apply_trim"] else 16) >> bit & 1) for s in states]
            out.write(f"vg_dac{bit} g_dac{bit} 0 pwl({waveform(levels, CLOSE)})\n")
    out.write(f"* {len(periods)} periods, {len(periods) * PERIOD * 1e6:.2f} us\n")


STATIC_PHASES = ["track", "hold", "A", "B", "C", "D"]


def write_static(out):
    """DC gate sources for each phase, chosen by the deck parameter stb_phase."""
    states = [decode(phase, 1 if phase == "B" else 0) for phase in STATIC_PHASES]
    out.write("* Static switch gates for the stability bench, written by scripts/phase_pwl.py\n")
    out.write("* stb_phase: " + ", ".join(f"{index} {phase}" for index, phase in enumerate(STATIC_PHASES)) + "\n")

    def value(levels):
        closed = [str(index) for index, level in enumerate(levels) if level]
        if not closed:
            return "0"
        return "{" + " : ".join(f"stb_phase=={index} ? vddd" for index in closed) + " : 0}"

    for name in SUM_SIDE + BOOTSTRAPPED + TAPS:
        levels = [s[name] for s in states]
        out.write(f"vg_{name} g_{name} 0 {value(levels)}\n")
        if name in TAPS:
            out.write(f"vgb_{name} gb_{name} 0 {value([not level for level in levels])}\n")
    levels = [s["az"] for s in states]
    out.write(f"vaz az 0 {value(levels)}\n")
    out.write(f"vazb azb 0 {value([not level for level in levels])}\n")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["mdac", "offset", "static"])
    parser.add_argument("--cycles", type=int, default=7)
    parser.add_argument("--trim", type=int, default=16)
    parser.add_argument("--trim-param", action="store_true", help="take the trim code from deck parameters")
    args = parser.parse_args(argv)
    if not 0 <= args.trim <= 31:
        parser.error("trim must lie in 0 to 31")
    if args.bench == "static":
        write_static(sys.stdout)
    else:
        write(args.bench, args.cycles, None if args.trim_param else args.trim, sys.stdout)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

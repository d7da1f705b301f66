#!/usr/bin/env python3
"""Power command bench"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice_deck  # noqa: E402

ROOT = Path.cwd()
DECISIONS = ["high", "high_b", "low", "low_b"]


def pwl_points(times, values, tolerance=1e-3):
    """Points of a waveform that a PWL source needs: the ends and every point in motion."""
    keep = [0]
    for index in range(1, len(times) - 1):
        if abs(values[index] - values[index - 1]) > tolerance or abs(values[index + 1] - values[index]) > tolerance:
            keep.append(index)
    keep.append(len(times) - 1)
    return [(times[index], values[index]) for index in keep]


# The synthesized sequencer takes each decision one clock period after the RTL under d_cosim does in
# these decks: with the comparators deciding at mid-period, the replay's code equals the analog part's
# with the outputs delayed by one period, and differs with no delay or three (power, tt).
REPLAY_DELAY = 100e-9


def replay_sources(text, delay=REPLAY_DELAY):
    """PWL sources that replay the comparator outputs of the analog part, delay seconds later."""
    times, values = spice_deck.read_columns(text, len(DECISIONS))
    lines = ["* Comparator outputs replayed from the analog part"]
    for name, column in zip(DECISIONS, values):
        kept = pwl_points(times, column)
        kept = kept[:1] + [(time + delay, value) for time, value in kept[1:]]
        points = " ".join(f"{time:.6e} {value:.4f}" for time, value in kept)
        lines.append(f"v{name} {name} 0 pwl({points})")
    return "\n".join(lines) + "\n"


PARTS = ("analog_mw", "reference_mw", "driver_mw")


def active_mw(analog, sequencer):
    """Sum of the analog part's supplies and the sequencer's.

    The references may return a little charge, but vdda, the phase driver and the sequencer must draw."""
    for name in ("analog_mw", "driver_mw"):
        if not analog[name] > 0:
            raise ValueError(f"{name} is {analog[name]}, not a draw")
    if not sequencer["sequencer_mw"] > 0:
        raise ValueError(f"sequencer_mw is {sequencer['sequencer_mw']}, not a draw")
    return sum(analog[name] for name in PARTS) + sequencer["sequencer_mw"]


def code_of(found, part):
    """The code from the pin levels that a power deck measured."""
    code = 0
    for bit in range(9, -1, -1):
        level = found.get(f"code_bit{bit}")
        if level is None:
            raise spice_deck.DeckError(f"{part}: no level of code{bit} printed")
        code = 2 * code + (level > 0.9)
    return code


def main(argv):
    try:
        folder, header, netlist = spice_deck.signoff_paths()

        # Analog blocks and phase driver with the sequencer RTL
        deck = spice_deck.compose("benches/power.sp", ROOT, header, netlist,
                                  cards=[spice_deck.ota_discharged(netlist, "xdut.xana.xcore")])
        analog = spice_deck.figures(spice_deck.run(deck, folder, "analog"))
        for name in ("analog_mw", "driver_mw", "reference_mw", "valid_at"):
            if name not in analog:
                raise spice_deck.DeckError(f"analog: no {name} printed")

        # Synthesized sequencer replaying the same clock and decisions
        try:
            sources = replay_sources((folder / "decisions.txt").read_text())
        except (OSError, ValueError) as error:
            raise spice_deck.DeckError(f"decisions.txt: {error}")
        (folder / "decisions.spice").write_text(sources)
        deck = spice_deck.compose("benches/power_sequencer.sp", ROOT, header, netlist,
                                  extra=[folder / "decisions.spice"])
        sequencer = spice_deck.figures(spice_deck.run(deck, folder, "sequencer"))
        if "sequencer_mw" not in sequencer:
            raise spice_deck.DeckError("sequencer: no sequencer_mw printed")
        code = code_of(analog, "analog")
        if code_of(sequencer, "sequencer") != code:
            raise spice_deck.DeckError(f"the replay gave code {code_of(sequencer, 'sequencer')}, "
                                       f"the analog part {code}")
    except spice_deck.DeckError as error:
        print(f"power_bench: {error}", file=sys.stderr)
        return 1

    try:
        total = active_mw(analog, sequencer)
    except ValueError as error:
        print(f"power_bench: {error}", file=sys.stderr)
        return 1
    print(f"power: analog part from {spice_deck.source(netlist)}, sequencer synthesized to kit cells")
    print(f"code = {code}")
    for name in PARTS:
        print(f"{name} = {analog[name]:.4f}")
    print(f"sequencer_mw = {sequencer['sequencer_mw']:.4f}")
    print(f"active_mw = {total:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

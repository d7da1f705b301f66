#!/usr/bin/env python3
"""Parameters of the real-number model from the block benches"""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice_deck  # noqa: E402

LSB = 1.6 / 1024

# Summing-node parasitic over one 0.5 pF capacitor, from the core's sizing
CP_RATIO = 0.15

# The mdac bench's residue at Vk = 0 and Dk = 0 is one cycle inside back-to-back conversions, which
# carries the OTA offset four times in the model's equations. The offset bench's forced zero, held
# after ten idle periods, read twice that at ff and 85 C, and the converter agreed with the former.
CYCLE_OFFSET_WEIGHT = 4

# The bench's 1 kohm source on the 1 pF of C1 and C3 a side, ahead of the switches' own time constant
SOURCE_TAU_NS = 1.0

# Comparator bisection for the model: 12.5 mV steps over the whole residue range, so that a threshold
# beyond the redundancy's reach is read as it is, and no decision-time runs. The redundancy absorbs
# errors up to 200 mV, so the step moves no code, nor does the 1 mV that the 0.2 ns step cap adds.
COMPARATOR_BISECTION = {"bisect_steps": 6, "bisect_low": 0.0, "bisect_high": 0.8, "timing_runs": 0,
                        "step_cap": "0.2n"}

NEEDED = {
    "mdac": ("residue_gain", "ref_level_v", "ota_gain_db", "zero_residue_mv"),
    "comparator": ("threshold_mv", "threshold_neg_mv"),
    "offset": ("offset16_lsb", "offset0_lsb"),
    "sampling": ("noise_track_uv", "noise_residue_uv", "track_switch_ns"),
}


def at_27c(header_text):
    """A corner header moved to 27 C and 1.8 V, keeping its process, resistors and capacitors."""
    rules = [(r"^\.temp[ \t]+\S+[ \t]*$", ".temp 27"),
             (r"^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", ".param vdd=1.8"),
             (r"^\.param[ \t]+vddd[ \t]*=[ \t]*\S+[ \t]*$", ".param vddd=1.8")]
    text = header_text
    for pattern, line in rules:
        text, count = re.subn(pattern, line, text, flags=re.MULTILINE | re.IGNORECASE)
        if count != 1:
            raise spice_deck.DeckError(f"the header has {count} lines matching {pattern!r}, expected 1")
    return text


def checked(found, bench, tag):
    values = {}
    for name in NEEDED[bench]:
        value = found.get(name)
        if value is None or not math.isfinite(value):
            raise spice_deck.DeckError(f"{tag} {bench}: no {name} printed")
        values[name] = value
    return values


# Deck, overrides and core instance of each block run
RUNS = {
    "mdac": ("benches/mdac.sp", None, None),
    "comparator": ("benches/comparator.sp", COMPARATOR_BISECTION, None),
    "offset": ("benches/model_offset.sp", None, None),
    "sampling": ("benches/model_sampling.sp", None, "xcore"),
}


def run_block(folder, header, netlist, tag, root, bench, deck=None):
    """Run one block bench of the model and return every figure that it printed."""
    default, overrides, core = RUNS[bench]
    text = spice_deck.compose(deck or default, root, header, netlist, overrides=overrides, core=core)
    return spice_deck.figures(spice_deck.run(text, Path(folder), f"{tag}_{bench}"))


def thresholds(folder, header, netlist, tag, root):
    """The comparator thresholds alone, in mV."""
    return checked(run_block(folder, header, netlist, tag, root, "comparator"), "comparator", tag)


def measure(folder, header, netlist, tag, root, step=True, noise=True, comparator=True,
            offset_deck="benches/model_offset.sp"):
    """Run the block benches that the model reads, and return their figures.

    Without noise, the sampling run is left out and its figures (the noise and the switches' own time
    constant) are zero, for codes compared with a transient, which is silent and tracks fully in 300 ns.
    Without step, the offset runs that give the trim step are left out."""
    figures = {} if noise else {"noise_track_uv": 0.0, "noise_residue_uv": 0.0, "track_switch_ns": 0.0}
    wanted = {"mdac": True, "comparator": comparator, "offset": step, "sampling": noise}
    for bench, run in wanted.items():
        if not run:
            continue
        found = run_block(folder, header, netlist, tag, root, bench, offset_deck if bench == "offset" else None)
        if bench == "offset":
            figures.update(found)
        figures.update(checked(found, bench, tag))
    return figures


def plusargs(figures, step_lsb=None):
    """The model's parameters from the bench figures, as plusargs."""
    gain_db = figures["ota_gain_db"]
    finite_gain = (3.5 + CP_RATIO / 2) / 10 ** (gain_db / 20)
    excess = 1 - figures["residue_gain"] / 2 - finite_gain
    if step_lsb is None:
        if "offset0_lsb" not in figures:
            raise ValueError("no trim step: neither offset0_lsb nor a step given")
        step_lsb = (figures["offset16_lsb"] - figures["offset0_lsb"]) / 16
    if not 0.25 <= step_lsb <= 1.0:
        raise ValueError(f"trim step {step_lsb} LSB is outside 0.25 to 1 LSB")
    if not 1.9 < figures["residue_gain"] < 2.1:
        raise ValueError(f"residue gain {figures['residue_gain']} is not near two")
    high, low = figures["threshold_mv"] / 1000, figures["threshold_neg_mv"] / 1000
    if not low < 0 < high:
        raise ValueError(f"comparator thresholds {low} and {high} V are not either side of zero")
    return {
        "ota_gain_db": gain_db,
        "cp_ratio": CP_RATIO,
        "gain_excess": excess,
        "ref_level": figures["ref_level_v"],
        "ota_offset": figures["zero_residue_mv"] * 1e-3 / CYCLE_OFFSET_WEIGHT,
        "trim_step_lsb": step_lsb,
        "threshold_high": high,
        "threshold_low": low,
        "track_tau_ns": SOURCE_TAU_NS + figures["track_switch_ns"],
        "noise_input": figures["noise_track_uv"] * 1e-6,
        "noise_residue": figures["noise_residue_uv"] * 1e-6,
    }


if __name__ == "__main__":
    sys.exit("model_params.py is a module of the command benches")

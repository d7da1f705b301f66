#!/usr/bin/env python3
"""Model command bench"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model_params  # noqa: E402
import model_sim  # noqa: E402
import spice_deck  # noqa: E402

ROOT = Path.cwd()
LSB = 1.6 / 1024

# Coherent sine: 1637 cycles in 8192 samples at 250 kS/s is 49.96 kHz, 0.22 dB below full scale
SINE_COUNT = 8192
SINE_CYCLES = 1637
SINE_AMPLITUDE = 0.78

# Icarus runs the first quarter of the sine, about 40 times slower than Verilator
ICARUS_COUNT = 2048

# Ramp 4 LSB past each end, 32 samples a code
RAMP_AMPLITUDE = 0.8 + 4 * LSB
RAMP_COUNT = 32 * 1032


def thresholds_only(folder, header, netlist):
    """DNL of the model with the comparators' thresholds and every other parameter ideal."""
    found = model_params.thresholds(folder, header, netlist, "corner", ROOT)
    params = {"threshold_high": found["threshold_mv"] / 1000, "threshold_low": found["threshold_neg_mv"] / 1000}
    for name, value in params.items():
        print(f"model parameter {name} = {value:.6g}")
    command = model_sim.build("verilator", folder)
    lines = model_sim.run(command, folder, "verilator_ramp", "ramp", params, count=RAMP_COUNT,
                          amplitude=RAMP_AMPLITUDE)
    dnl, inl, density = model_sim.linearity(model_sim.read_codes(lines, RAMP_COUNT))
    print(f"model: ramp of {density:.1f} samples a code, comparator thresholds from the comparator bench, "
          f"every other parameter ideal")
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"inl_lsb = {inl:.4f}")
    return 0


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--thresholds-only", action="store_true",
                        help="run the comparator bench alone and the ramp with its thresholds")
    args = parser.parse_args(argv)
    try:
        folder, header, netlist = spice_deck.signoff_paths()
        if args.thresholds_only:
            return thresholds_only(folder, header, netlist)
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        print(f"model: parameters from the block benches on {spice_deck.source(netlist)}", flush=True)

        # Block benches at the corner
        figures = model_params.measure(folder, header, netlist, "corner", ROOT)
        params = model_params.plusargs(figures)
        for name, value in params.items():
            print(f"model parameter {name} = {value:.6g}")

        # Sine with the noise draws, whole in Verilator and its first part in Icarus
        noisy = dict(params, seed=seed)
        command = model_sim.build("verilator", folder)
        lines = model_sim.run(command, folder, "verilator_sine", "sine", noisy, count=SINE_COUNT,
                              cycles=SINE_CYCLES, amplitude=SINE_AMPLITUDE)
        record = model_sim.read_codes(lines, SINE_COUNT)
        icarus = model_sim.build("icarus", folder)
        lines = model_sim.run(icarus, folder, "icarus_sine", "sine", noisy, count=SINE_COUNT,
                              cycles=SINE_CYCLES, amplitude=SINE_AMPLITUDE, stop=ICARUS_COUNT)
        differing = sum(a != b for a, b in zip(model_sim.read_codes(lines, ICARUS_COUNT), record))
        print(f"model: Icarus and Verilator differ on {differing} of the first {ICARUS_COUNT} sine codes")
        if differing:
            raise model_sim.ModelError("the two simulators gave different codes")

        # Ramp without the noise draws
        quiet = dict(params, noise_input=0.0, noise_residue=0.0, seed=seed)
        lines = model_sim.run(command, folder, "verilator_ramp", "ramp", quiet, count=RAMP_COUNT,
                              amplitude=RAMP_AMPLITUDE)
        ramp = model_sim.read_codes(lines, RAMP_COUNT)
        sndr = model_sim.sndr_db(record, SINE_CYCLES)
        dnl, inl, density = model_sim.linearity(ramp)
    except (spice_deck.DeckError, model_sim.ModelError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    print(f"model: figures from the model with parameters from the block benches at this corner; "
          f"noise draws sized from .noise (an estimate), seed {seed}")
    print(f"model: sine of {SINE_CYCLES} cycles in {SINE_COUNT} samples, 49.96 kHz at 250 kS/s; "
          f"ramp of {density:.1f} samples a code without noise")
    print(f"sndr_db = {sndr:.3f}")
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"inl_lsb = {inl:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

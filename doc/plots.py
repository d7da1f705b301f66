#!/usr/bin/env python3
"""Datasheet plots from a sign-off run of signoff/timarc.toml"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

LSB = 1.6 / 1024
FIGSIZE = (6.4, 3.6)


def read_codes(path):
    return numpy.array([int(line) for line in Path(path).read_text().split()])


def transfer_and_dnl(run, out):
    """DNL and INL from the model's ramp at tt."""
    codes = read_codes(run / "spec/model/tt/verilator_ramp.txt")
    counts = numpy.bincount(codes, minlength=1024)[1:1023]
    dnl = counts / counts.mean() - 1
    inl = numpy.cumsum(dnl)
    inl -= numpy.linspace(inl[0], inl[-1], inl.size)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    top.plot(numpy.arange(1, 1023), dnl, lw=0.6)
    top.set_ylabel("DNL (LSB)")
    bottom.plot(numpy.arange(1, 1023), inl, lw=0.8, color="tab:red")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    top.set_title("Model at tt, ramp of 32 samples a code, noise draws off")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "timarc_dnl.png", dpi=100)
    print(f"plots: DNL {abs(dnl).max():.3f} LSB, INL {abs(inl).max():.3f} LSB")


def spectrum(run, out):
    """Spectrum of the model's 50 kHz sine at tt."""
    codes = read_codes(run / "spec/model/tt/verilator_sine.txt").astype(float)
    count = codes.size
    window = numpy.ones(count)
    power = numpy.abs(numpy.fft.rfft((codes - codes.mean()) * window)) ** 2
    full_scale = (1024 / 2) ** 2 * count ** 2 / 4
    level = 10 * numpy.log10(numpy.maximum(power, 1e-12) / full_scale)
    frequency = numpy.arange(power.size) * 250e3 / count
    figure, axis = plt.subplots(figsize=FIGSIZE)
    axis.plot(frequency / 1e3, level, lw=0.5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-130, 5)
    axis.set_title("Model at tt, 49.96 kHz at 250 kS/s, 8192 codes, noise from .noise")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "timarc_spectrum.png", dpi=100)


def residue_gain(run, out):
    """Residue gain error of each mismatch seed at each corner, from the mdac runs."""
    figure, axis = plt.subplots(figsize=FIGSIZE)
    for position, corner in enumerate(("tt", "ss", "ff")):
        values = []
        for log in sorted((run / "spec/mdac").glob(f"{corner}_sample_*/run.log")):
            found = re.search(r"^residue_gain = (\S+)", log.read_text(), re.MULTILINE)
            if not found:
                raise SystemExit(f"plots: no residue_gain in {log}")
            values.append((float(found[1]) / 2 - 1) * 100)
        if not values:
            raise SystemExit(f"plots: no mdac runs at {corner} under {run}")
        axis.plot([position] * len(values), values, "o", alpha=0.7)
    axis.axhline(0.15, color="gray", ls="--", lw=0.8)
    axis.axhline(-0.15, color="gray", ls="--", lw=0.8)
    axis.set_xticks(range(3), ["tt", "ss", "ff"])
    axis.set_ylabel("residue gain error (%)")
    axis.set_title("MDAC residue gain, 8 seeds a corner, extracted core")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "timarc_residue_gain.png", dpi=100)


def settling(run, out):
    """Residue of the cycle with Dk = +1 at Vk = 0, from the transistors."""
    logs = sorted((run / "spec/mdac").glob("tt_sample_1/residue.txt"))
    if not logs:
        raise SystemExit(f"plots: no residue.txt of tt sample 1 under {run}")
    data = numpy.loadtxt(logs[0])
    time, residue = data[:, 0], data[:, 1]
    keep = (time > 2.9e-6) & (time < 3.4e-6)
    figure, axis = plt.subplots(figsize=FIGSIZE)
    axis.plot((time[keep] - 2.9e-6) * 1e9, residue[keep], lw=0.8)
    axis.set_xlabel("time from the start of hold (ns)")
    axis.set_ylabel("residue (V)")
    axis.set_title("One cycle at Vk = 0, Dk = +1, tt, seed 1, extracted core")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "timarc_settling.png", dpi=100)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of the sign-off run, such as build/signoff/timarc")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)
    for plot in (transfer_and_dnl, spectrum, residue_gain, settling):
        print(f"plots: {plot.__name__}", flush=True)
        plot(args.run, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
"""Runs of the real-number model in Icarus and Verilator, and the figures of its codes"""

import math
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["benches/timarc_model_bench.sv", "model/timarc_model.sv", "model/timarc_mdac_model.sv",
           "rtl/timarc_sequencer.sv"]
TOP = "timarc_model_bench"
LSB = 1.6 / 1024


class ModelError(Exception):
    pass


def _call(command, folder, name):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = Path(folder) / f"{name}.log"
    with log.open("w") as out:
        result = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    print(f"{name}: took {seconds:.1f} CPU seconds", flush=True)
    if result.returncode != 0:
        raise ModelError(f"{name}: {command[0]} exited with {result.returncode}, see {log}")
    return log.read_text()


def build(simulator, folder):
    """Compile the model bench and return the command that runs it."""
    folder = Path(folder)
    sources = [str(ROOT / path) for path in SOURCES]
    if simulator == "icarus":
        image = folder / "model.vvp"
        _call(["iverilog", "-g2012", "-s", TOP, "-o", str(image)] + sources, folder, "icarus_build")
        return ["vvp", "-n", str(image)]
    if simulator == "verilator":
        build_dir = folder / "verilator"
        _call(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", TOP, "--Mdir", str(build_dir), "-j", "1", "-o", "model"] + sources,
              folder, "verilator_build")
        return [str(build_dir / "model")]
    raise ModelError(f"unknown simulator {simulator}")


def run(command, folder, name, job, params, **options):
    """Run one job of the model bench and return the lines that it wrote."""
    folder = Path(folder)
    codes = folder / f"{name}.txt"
    codes.unlink(missing_ok=True)
    args = [f"+job={job}", f"+codes={codes.name}"]
    args += [f"+{key}={value}" for key, value in options.items()]
    args += [f"+{key}={value!r}" if isinstance(value, float) else f"+{key}={value}"
             for key, value in params.items()]
    text = _call(command + args, folder, name)
    if f"model bench: {job} done" not in text:
        raise ModelError(f"{name}: the model bench did not finish, see {name}.log")
    try:
        return codes.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{name}: {error}")


def read_codes(lines, count):
    """Codes of a conversion job, one a line."""
    codes = []
    for number, line in enumerate(lines, 1):
        try:
            code = int(line)
        except ValueError:
            raise ModelError(f"line {number} is not a code: {line!r}")
        if not 0 <= code <= 1023:
            raise ModelError(f"line {number}: code {code} is out of range")
        codes.append(code)
    if len(codes) != count:
        raise ModelError(f"{len(codes)} codes read, expected {count}")
    return codes


def read_search(lines):
    """Trim code and average code that the search found, with its steps."""
    steps, found = [], None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        try:
            if len(fields) == 3 and fields[0] in ("step", "found"):
                entry = (int(fields[1]), float(fields[2]))
            else:
                raise ValueError
        except ValueError:
            raise ModelError(f"search line {number} is not 'step|found CODE AVERAGE': {line!r}")
        if fields[0] == "step":
            steps.append(entry)
        else:
            found = entry
    # Five binary steps, and one more that rounds unless the code found is 31
    if found is None or len(steps) not in (5, 6) or not 0 <= found[0] <= 31:
        raise ModelError("the search log holds no five or six steps and a code found")
    return found, steps


def sndr_db(codes, cycles):
    """SNDR of a coherent sine record, from a fit at its known frequency."""
    count = len(codes)
    if count < 64 or math.gcd(cycles, count) != 1:
        raise ModelError(f"{cycles} cycles in {count} samples is not a coherent record")
    mean = sum(codes) / count
    cosine = sine = 0.0
    for n, code in enumerate(codes):
        angle = 2 * math.pi * cycles * n / count
        cosine += (code - mean) * math.cos(angle)
        sine += (code - mean) * math.sin(angle)
    a, b = 2 * cosine / count, 2 * sine / count
    error = 0.0
    for n, code in enumerate(codes):
        angle = 2 * math.pi * cycles * n / count
        error += (code - mean - a * math.cos(angle) - b * math.sin(angle)) ** 2
    signal = (a * a + b * b) / 2
    if error <= 0:
        raise ModelError("the record fits its sine exactly, which no quantized record does")
    return 10 * math.log10(signal / (error / count))


def linearity(codes, first=1, last=1022):
    """Peak DNL and INL in LSB from the code density of a ramp that overdrives both ends."""
    counts = [0] * 1024
    for code in codes:
        counts[code] += 1
    if counts[0] == 0 or counts[1023] == 0:
        raise ModelError("the ramp does not reach both ends of the range")
    inner = counts[first:last + 1]
    average = sum(inner) / len(inner)
    if average < 20:
        raise ModelError(f"{average:.1f} samples a code is too few for 0.05 LSB")
    dnl = [count / average - 1 for count in inner]
    inl, total = [], 0.0
    for value in dnl:
        total += value
        inl.append(total)
    # End-point line through the first and last transitions
    slope = inl[-1] / len(inl)
    inl = [value - slope * (index + 1) for index, value in enumerate(inl)]
    return max(abs(value) for value in dnl), max(abs(value) for value in inl), average


if __name__ == "__main__":
    raise SystemExit("model_sim.py is a module of the command benches")

#!/usr/bin/env python3
"""Device voltages of the bootstrapped switches"""

import argparse
import re
import struct
import sys
from pathlib import Path

LIMIT = 1.95
FORWARD_LIMIT = 0.3
# A channel counts as on, and its gate-to-body voltage goes unjudged, above this overdrive
CHANNEL_ON = 0.4
FAILING = 99.0

PAIRS = {"ds": "drain-source", "gs": "gate-source", "gd": "gate-drain", "body": "body junction", "gb": "gate-body"}


class StressError(Exception):
    pass


# Read netlists

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.split("$ ")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped[0] == "*":
            continue
        if stripped[0] == "+":
            if not lines:
                raise StressError("continuation line with nothing to continue")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def read_netlist(texts):
    """Subcircuits as {name: (ports, body lines)} and the top-level lines."""
    subckts = {}
    top = []
    current = None
    for text in texts:
        for line in logical_lines(text):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise StressError(f"nested .subckt {words[1]}")
                ports = [w.lower() for w in words[2:] if "=" not in w]
                current = words[1].lower()
                subckts[current] = (ports, [])
            elif keyword == ".ends":
                if current is None:
                    raise StressError(".ends without .subckt")
                current = None
            elif current is not None:
                subckts[current][1].append(line)
            else:
                top.append(line)
    if current is not None:
        raise StressError(f"subcircuit {current} has no .ends")
    return subckts, top


def instance_words(line):
    """Nets and subcircuit name of an X line, its parameters dropped."""
    line = re.sub(r"'[^']*'", "0", line)
    line = re.sub(r"\s*=\s*", "=", line)
    words = [w for w in line.split() if "=" not in w]
    return [w.lower() for w in words[1:-1]], words[-1].lower()


def devices_of(subckts, cell):
    """Transistors of a cell as (name, kind, drain, gate, source, body)."""
    if cell not in subckts:
        raise StressError(f"no subcircuit {cell}")
    devices = []
    for line in subckts[cell][1]:
        first = line[0].lower()
        if first in "crl":
            continue
        if first != "x":
            raise StressError(f"{cell}: cannot judge the element {line.split()[0]}")
        nets, model = instance_words(line)
        name = line.split()[0]
        if "cap_mim" in model:
            continue
        if "nfet" in model or "pfet" in model:
            if len(nets) != 4:
                raise StressError(f"{cell}: {name} has {len(nets)} terminals")
            kind = "n" if "nfet" in model else "p"
            devices.append((name, kind, *nets))
        else:
            raise StressError(f"{cell}: cannot judge the instance {name} of {model}")
    if not devices:
        raise StressError(f"{cell} holds no transistor")
    return devices


def instances_of(top, cells):
    """Top-level instances of the judged cells as (instance, cell, {port: net})."""
    found = []
    for line in top:
        if line[0].lower() != "x":
            continue
        nets, model = instance_words(line)
        if model in cells:
            found.append((line.split()[0].lower(), model, nets))
    return found


# Read an ngspice raw file, binary or ASCII, real vectors only

def read_raw(path):
    data = Path(path).read_bytes()
    names = []
    points = count = None
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise StressError(f"{path}: no data section")
        line = data[position:end].decode("ascii", "replace")
        position = end + 1
        key = line.split(":")[0].strip().lower()
        if key == "flags" and "complex" in line.lower():
            raise StressError(f"{path}: complex vectors")
        if key == "no. variables":
            count = int(line.split(":")[1])
        elif key == "no. points":
            points = int(line.split(":")[1])
        elif key == "variables":
            if count is None:
                raise StressError(f"{path}: variables before their count")
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(fields) < 3:
                    raise StressError(f"{path}: garbled variable line")
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            break
    if not names or points is None:
        raise StressError(f"{path}: no variables or no point count")
    columns = [[] for _ in names]
    if key == "binary":
        size = 8 * len(names) * points
        if len(data) - position < size:
            raise StressError(f"{path}: {points} points announced, fewer stored")
        values = struct.unpack_from(f"<{len(names) * points}d", data, position)
        for i in range(len(names)):
            columns[i] = list(values[i::len(names)])
    else:
        words = data[position:].decode("ascii", "replace").split()
        if len(words) < points * (len(names) + 1):
            raise StressError(f"{path}: {points} points announced, fewer stored")
        at = 0
        for _ in range(points):
            at += 1
            for i in range(len(names)):
                columns[i].append(float(words[at]))
                at += 1
    vectors = {}
    for name, column in zip(names, columns):
        match = re.fullmatch(r"v\((.+)\)", name)
        vectors[match[1] if match else name] = column
    if "time" not in vectors:
        raise StressError(f"{path}: no time vector")
    return vectors


# Judge every pair of every device

def device_stress(kind, d, g, s, b):
    """Worst figures of one device at one instant, each against the 1.95 V limit."""
    ds = abs(d - s)
    gs = abs(g - s)
    gd = abs(g - d)
    if kind == "n":
        reverse = max(s - b, d - b)
        forward = max(b - s, b - d)
        overdrive = max(g - s, g - d)
    else:
        reverse = max(b - s, b - d)
        forward = max(s - b, d - b)
        overdrive = max(s - g, d - g)
    # Scale forward bias so that 0.3 V reads as the 1.95 V limit
    body = max(reverse, forward * LIMIT / FORWARD_LIMIT)
    gb = abs(g - b) if overdrive < CHANNEL_ON else 0.0
    return {"ds": ds, "gs": gs, "gd": gd, "body": body, "gb": gb}


def judge(vectors, devices, netmap, start=0.0):
    """Worst pair of each device as {device: (value, pair, time)}."""
    time = vectors["time"]
    length = len(time)

    def wave(net):
        if net in ("0", "gnd"):
            return [0.0] * length
        name = netmap.get(net, net)
        if name in ("0", "gnd"):
            return [0.0] * length
        if name not in vectors:
            raise StressError(f"no vector for net {net} ({name})")
        return vectors[name]

    worst = {}
    for name, kind, *nets in devices:
        waves = [wave(net) for net in nets]
        best = (-1.0, "", 0.0)
        for i in range(length):
            if time[i] < start:
                continue
            figures = device_stress(kind, *(w[i] for w in waves))
            pair = max(figures, key=figures.get)
            if figures[pair] > best[0]:
                best = (figures[pair], pair, time[i])
        if best[0] < 0:
            raise StressError("no time point to judge")
        worst[name] = best
    return worst


def run(raw, netlists, cells, start=0.0, out=sys.stdout):
    texts = []
    for path in netlists:
        try:
            texts.append(Path(path).read_text())
        except OSError as error:
            raise StressError(f"cannot read {path}: {error}")
    subckts, top = read_netlist(texts)
    vectors = read_raw(raw)
    instances = instances_of(top, cells)
    for cell in cells:
        if not any(c == cell for _, c, _ in instances):
            raise StressError(f"no instance of {cell} in the deck")
    overall = 0.0
    per_cell = {}
    for instance, cell, nets in instances:
        ports, _ = subckts[cell]
        if len(ports) != len(nets):
            raise StressError(f"{instance} has {len(nets)} nets for {len(ports)} ports")
        netmap = dict(zip(ports, nets))
        for inner in {n for _, _, *ns in devices_of(subckts, cell) for n in ns} - set(ports):
            netmap[inner] = f"{instance}.{inner}"
        devices = devices_of(subckts, cell)
        worst = judge(vectors, devices, netmap, start)
        device = max(worst, key=lambda k: worst[k][0])
        value, pair, when = worst[device]
        print(f"{instance} ({cell}): {len(devices)} transistors judged", file=out)
        print(f"{instance} ({cell}): worst {value:.4f} V, {device} {PAIRS[pair]} at {when * 1e6:.4f} us", file=out)
        for name, (v, p, t) in sorted(worst.items(), key=lambda item: -item[1][0]):
            print(f"  {name:6s} {v:.4f} V {PAIRS[p]} at {t * 1e6:.4f} us", file=out)
        per_cell[cell] = max(per_cell.get(cell, 0.0), value)
        overall = max(overall, value)
    return overall, per_cell


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw")
    parser.add_argument("netlists", nargs="+")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--figure", action="append", default=[], metavar="CELL=NAME",
                        help="print the worst of CELL as NAME")
    parser.add_argument("--start", type=float, default=0.0)
    args = parser.parse_args()
    figures = dict(f.split("=", 1) for f in args.figure)
    try:
        overall, per_cell = run(args.raw, args.netlists, [c.lower() for c in args.cells], args.start)
    except (StressError, ValueError, struct.error) as error:
        # A failing value, so that the row cannot pass on a figure that was never read
        print(f"bootswitch_stress: {error}")
        for name in figures.values():
            print(f"{name} = {FAILING}")
        print(f"stress_max_v = {FAILING}")
        return 1
    for cell, name in figures.items():
        print(f"{name} = {per_cell[cell.lower()]:.4f}")
    print(f"stress_max_v = {overall:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

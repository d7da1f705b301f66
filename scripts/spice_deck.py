#!/usr/bin/env python3
"""Decks and ngspice runs of the command benches"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# ngspice goes on after most errors and still exits 0, so its log is read as well
FAILURES = re.compile(r"\berror\b|\bfailed\b|timestep too small|singular matrix|no such vector|"
                      r"could not find|unknown subckt|unable to open|fatal", re.IGNORECASE)


class DeckError(Exception):
    pass


def subcircuits(text):
    """Names of the subcircuits that a netlist defines."""
    return set(re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE))


def inline(path, root, drop, seen=()):
    """Text of a deck file with its includes expanded and the subcircuits in drop left out."""
    path = Path(path)
    if not path.is_absolute():
        path = root / path
    if path in seen:
        raise DeckError(f"{path} includes itself")
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DeckError(f"cannot read {path}: {error}")
    out = []
    skipping = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if skipping:
            if keyword == ".ends":
                skipping = False
            continue
        if keyword == ".subckt" and len(words) > 1 and words[1] in drop:
            skipping = True
            continue
        if keyword == ".include" and len(words) > 1:
            out += inline(words[1].strip("\"'"), root, drop, seen + (path,))
            continue
        out.append(line.replace("$ROOT", str(root)))
    return out


def kit_cells(text, defined):
    """Definitions of the kit cells that text instantiates and that are not defined yet."""
    wanted = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)\s*$", text, re.MULTILINE)) - defined
    if not wanted:
        return ""
    library = KIT_CELLS.read_text()
    found = []
    for match in re.finditer(r"^\.subckt (sky130_fd_sc_hd__\w+) .*?^\.ends", library, re.MULTILINE | re.DOTALL):
        if match[1] in wanted:
            found.append(match[0])
            wanted.discard(match[1])
    if wanted:
        raise DeckError(f"kit cells not found: {', '.join(sorted(wanted))}")
    return "\n".join(found) + "\n"


def flatten_inner(text, instance):
    """text with the inner nets of an extracted core's instance named as the flat netlist names them.

    v(xcore.xota.hp) of the schematic is xcore.xota_hp in the extracted core, which Magic writes flat."""
    return re.sub(rf"\b{re.escape(instance)}\.([\w.]+)",
                  lambda match: f"{instance}.{match[1].replace('.', '_')}", text)


def compose(deck, root, header, netlist, params=None, extra=(), cards=(), overrides=None, core=None):
    """A runnable deck: the deck's title, the corner header, the listed cells, then the deck's body.

    extra lists project netlists to include ahead of the body; a subcircuit that the listed cells
    already define is left out of them and of the body. cards are lines put after the parameters.
    overrides are parameters that the body itself defines; they go just ahead of its control block,
    where ngspice takes the last definition. core names the body's instance of the MDAC core, whose
    inner nets are renamed when the core is extracted."""
    netlist_text = Path(netlist).read_text()
    drop = subcircuits(netlist_text)
    lines = inline(deck, root, drop)
    title, body = lines[0], lines[1:]
    if core and extracted(netlist):
        body = [flatten_inner(line, core) for line in body]
    if overrides:
        starts = [index for index, line in enumerate(body) if line.strip().lower() == ".control"]
        if not starts:
            raise DeckError(f"{deck} has no control block to put its overrides ahead of")
        for name in overrides:
            if not any(re.match(rf"\.param\s+{name}\s*=", line, re.IGNORECASE) for line in body):
                raise DeckError(f"{deck} defines no parameter {name} to override")
        body[starts[0]:starts[0]] = [f".param {name}={value}" for name, value in overrides.items()]
    text = [title, f".include {header}", f".include {netlist}"]
    for name, value in (params or {}).items():
        text.append(f".param {name}={value}")
    text += cards
    for path in extra:
        text += inline(path, root, drop)
    text += body
    joined = "\n".join(text) + "\n"
    cells = kit_cells(joined, drop | subcircuits(joined))
    if cells:
        # The kit cells go just after the header, ahead of any instance
        text[3:3] = cells.splitlines()
    return "\n".join(text) + "\n"


def run(deck_text, folder, name):
    """Run one deck in folder and return its log; a failed simulation raises DeckError."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    print(f"{name}: ngspice -b {deck}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with log.open("w") as out:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    print(f"{name}: ngspice took {seconds:.1f} CPU seconds", flush=True)
    text = log.read_text()
    if result.returncode != 0:
        raise DeckError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    bad = [line for line in text.splitlines()
           if FAILURES.search(line) and not line.lstrip().lower().startswith("warning")]
    if bad:
        raise DeckError(f"{name}: {bad[0].strip()} (see {log})")
    return text


def figures(text):
    """The lines 'name = number' of a log, as a dict of floats."""
    found = {}
    for match in re.finditer(r"^\s*(\w+)\s*=\s*(\S+)\s*$", text, re.MULTILINE):
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            continue
    return found


ANALOG_BLOCKS = ("timarc_mdac_core", "timarc_bootswitch", "timarc_comparator", "timarc_bias", "timarc_trim")


def source(netlist):
    """Which analog blocks of a run are extracted and which are schematics, for the figures' label."""
    text = Path(netlist).read_text()
    if "timarc_mdac_core" not in subcircuits(text):
        raise DeckError(f"{netlist} holds no timarc_mdac_core")
    drawn = extracted_blocks(text)
    if not drawn:
        return "the schematics, MDAC core included"
    if len(drawn) == len(ANALOG_BLOCKS):
        return "every analog block extracted, the phase driver's kit cells from their netlist"
    rest = [name for name in ANALOG_BLOCKS if name not in drawn]
    return f"{', '.join(drawn)} extracted and the schematics of {', '.join(rest)}"


def extracted_blocks(text):
    """The analog blocks that a cell netlist's text holds as Magic extracted them."""
    return [name for name in ANALOG_BLOCKS if re.search(rf"^\* {name}, extracted by ", text, re.MULTILINE)]


def extracted(netlist):
    """Whether the MDAC core of a cell netlist is the extracted one."""
    return "timarc_mdac_core" in extracted_blocks(Path(netlist).read_text())


OTA_STATE_NODES = ("cmfb", "hp", "hn", "crpa", "crpb", "crna", "crnb")


def ota_discharged(netlist, core):
    """An .ic card that starts the OTA's loop capacitors in the core instance core at 0 V.

    The extracted core is flat and joins the OTA's instance name to its nets with an underscore."""
    joint = "_" if extracted(netlist) else "."
    return ".ic " + " ".join(f"v({core}.xota{joint}{node})=0" for node in OTA_STATE_NODES)


def read_columns(text, count):
    """Time and value columns of a wrdata table of count vectors."""
    times, values = [], [[] for _ in range(count)]
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * count:
            raise ValueError(f"line {number} has {len(fields)} columns, expected {2 * count}")
        numbers = [float(field) for field in fields]
        times.append(numbers[0])
        for index in range(count):
            values[index].append(numbers[2 * index + 1])
    if len(times) < 2:
        raise ValueError("fewer than two time points")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("time does not increase")
    return times, values


def signoff_paths():
    """Run folder, header and cell netlist that signoff hands a command bench."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise DeckError(f"{missing.args[0]} is not set; run this bench through signoff")


if __name__ == "__main__":
    sys.exit("spice_deck.py is a module of the command benches")

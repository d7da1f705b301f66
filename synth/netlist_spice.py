#!/usr/bin/env python3
"""Write the synthesized sequencer as a SPICE subcircuit of kit cells."""

import json
import re
import sys
from pathlib import Path

POWER = {"VGND": "vssd", "VNB": "vssd", "VPB": "vddd", "VPWR": "vddd"}
LEVELS = ["c1s_ref", "c1s_x", "c2s_ref", "c2s_x", "c3s_ref", "c3s_x", "x_tie", "store",
          "c1o_in", "c1o_out", "c1a_refp", "c1a_refn", "c1b_refp", "c1b_refn",
          "c2o_out", "c2o_taps", "c3o_in", "c3o_out"]


def port_names():
    """Subcircuit pins in the order of the d_cosim wrapper, with the RTL bit each carries."""
    pins = [("clk", "clk", 0), ("rst_n", "rst_n", 0), ("en", "en", 0),
            ("cmp_high", "cmp_high", 0), ("cmp_low", "cmp_low", 0)]
    pins += [(f"trim{bit}", "trim", bit) for bit in range(4, -1, -1)]
    pins += [(name, "level", index) for index, name in enumerate(LEVELS)]
    pins += [("cm_clock", "cm_clock", 0), ("strobe_en", "strobe_en", 0)]
    pins += [(f"dac{bit}", "trim_dac", bit) for bit in range(4, -1, -1)]
    pins += [(f"code{bit}", "code", bit) for bit in range(9, -1, -1)]
    pins += [("valid", "valid", 0)]
    return pins


def cell_pins(kit_spice):
    order = {}
    for match in re.finditer(r"^\.subckt (sky130_fd_sc_hd__\S+) (.*)$", kit_spice.read_text(), re.M):
        order[match[1]] = match[2].split()
    return order


def main(argv):
    netlist = json.loads(Path(argv[1]).read_text())
    order = cell_pins(Path(argv[2]))
    module = netlist["modules"]["timarc_sequencer"]

    # Name each bit: ports by their pin, the rest by number
    names = {}
    ports = module["ports"]
    shared = []
    for pin, port, bit in port_names():
        bits = ports[port]["bits"] if port in ports else ports[f"{port}[{bit}]"]["bits"]
        value = bits[bit] if port in ports else bits[0]
        if value in names or value in ("0", "1"):
            shared.append((pin, value))
        else:
            names[value] = pin

    def net(bit):
        if bit in ("0", "1"):
            return "vssd" if bit == "0" else "vddd"
        return names.get(bit, f"n{bit}")

    lines = ["* Timarc sequencer, synthesized to kit cells",
             "* Written by synth/netlist_spice.py from the Yosys netlist of rtl/timarc_sequencer.sv",
             ".subckt timarc_sequencer vddd vssd " + " ".join(pin for pin, _, _ in port_names())]

    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in order:
            print(f"netlist_spice: no kit netlist for {kind}", file=sys.stderr)
            return 1
        connections = cell["connections"]
        nodes = [POWER.get(pin) or (net(connections[pin][0]) if pin in connections else f"open{index}_{pin}")
                 for pin in order[kind]]
        lines.append(f"x{index} " + " ".join(nodes) + f" {kind}")

    # Buffer each output port that shares its net with another port or is a constant
    for index, (pin, value) in enumerate(shared):
        lines.append(f"xport{index} {net(value)} vssd vssd vddd vddd {pin} sky130_fd_sc_hd__buf_1")
    lines.append(".ends")
    Path(argv[3]).write_text("\n".join(lines) + "\n")
    print(f"netlist_spice: {len(module['cells'])} cells written to {argv[3]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

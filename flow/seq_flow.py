#!/usr/bin/env python3
# Timarc sequencer through the stock OpenROAD flow

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "timarc_sequencer.sdc"
SYNTH_SCRIPT = ROOT / "synth" / "timarc_sequencer.ys"
DESIGN = "timarc_sequencer"

# Sign-off Liberty, the same as CORNERS in flow/config.mk
TIMING_CORNERS = {"slow": "ss_n40C_1v60", "fast": "ff_n40C_1v95"}

# Liberty corners of the leakage figures, with their supply in volts and the printed unit
LEAKAGE_CORNERS = {"liberty_leakage_ua": ("ff_100C_1v95", 1.95, 1e6),
                   "liberty_leakage_cold_na": ("ff_n40C_1v95", 1.95, 1e9)}

STA_SCRIPT = """\
read_db {odb}
read_liberty {liberty}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -digits 3
check_setup -verbose
check_antennas
puts "seq_flow: timing done"
"""

# Power-down state: en low, clock stopped, reset released, trim at 16
POWER_SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}
link_design {design}
create_clock -name clk -period 100 [get_ports clk]
set_power_activity -input -activity 0 -duty 0
set_power_activity -input_ports {{rst_n trim[4]}} -activity 0 -duty 1
report_power -digits 6
puts "seq_flow: power done"
"""


class FlowError(Exception):
    pass


def worst_slack(text, kind):
    """Worst slack of kind max (setup) or min (hold) from report_worst_slack, in ns."""
    found = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"expected one 'worst slack {kind}' line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"worst slack {kind} reads '{found[0]}'") from None
    if not math.isfinite(value):
        raise FlowError(f"worst slack {kind} is {found[0]}, so no path was timed")
    return value


def antenna_violations(text):
    """Net and pin violations from check_antennas."""
    counts = []
    for code, what in (("ANT-0002", "net"), ("ANT-0001", "pin")):
        found = re.findall(rf"\[INFO {code}\] Found (\d+) {what} violations\.", text)
        if len(found) != 1:
            raise FlowError(f"expected one {code} line, found {len(found)}")
        counts.append(int(found[0]))
    return tuple(counts)


def route_drc_errors(metrics_text):
    """Detailed-route DRC count from the route step's metrics."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON ({error})") from None
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"route metrics give no DRC count ({value!r})")
    return value


def leakage_watts(text):
    """Leakage column of the Total line of report_power."""
    found = re.findall(r"^Total((?:\s+\S+){4})\s+\S+%\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"expected one Total line in report_power, found {len(found)}")
    try:
        internal, switching, leakage, total = (float(value) for value in found[0].split())
    except ValueError:
        raise FlowError(f"report_power Total reads '{found[0].strip()}'") from None
    if not math.isfinite(leakage) or leakage < 0 or leakage > total:
        raise FlowError(f"report_power leakage {leakage} does not fit its total {total}")
    return leakage


def worst(figures):
    """Smallest of the figures by name, and that name."""
    if not figures:
        raise FlowError("no figure to compare")
    name = min(figures, key=figures.get)
    return figures[name], name


def summary(setup, hold, drc, antenna_nets):
    """Figures by name: each corner's slack, the worst of them, and the violations."""
    figures = {}
    for corner in setup:
        figures[f"setup_slack_{corner}_ns"] = f"{setup[corner]:.4f}"
        figures[f"hold_slack_{corner}_ns"] = f"{hold[corner]:.4f}"
    figures["drc_violations"] = drc
    figures["antenna_violations"] = antenna_nets
    figures["route_violations"] = drc + antenna_nets
    figures["setup_slack_ns"] = f"{worst(setup)[0]:.4f}"
    figures["hold_slack_ns"] = f"{worst(hold)[0]:.4f}"
    return figures


def run(command, log, cwd, env=None):
    print(f"seq_flow: {' '.join(str(part) for part in command)}", flush=True)
    with open(log, "w") as stream:
        result = subprocess.run([str(part) for part in command], cwd=cwd, env=env,
                                stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}:\n" + "\n".join(tail))
    return Path(log).read_text(errors="replace")


def kit_liberty(corner):
    path = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / f"sky130_fd_sc_hd__{corner}.lib"
    if not path.is_file():
        raise FlowError(f"no Liberty {path}")
    return path


def run_flow(out):
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({flow_home}) holds no OpenROAD-flow-scripts Makefile")

    # Start the flow from an empty work folder of its own
    work = out / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Run one thread, and keep an outer make's flags away from the flow's own
    env = dict(os.environ, NUM_CORES="1", WORK_HOME=str(work), FLOW_HOME=str(flow_home))
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        env.pop(name, None)

    # Run synthesis to finish
    # The flow's make lvs fails as installed, so it is left out.
    run(["make", "-f", flow_home / "Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
         f"FLOW_HOME={flow_home}", "NUM_CORES=1", "finish"], out / "flow.log", work, env)

    results = work / "results/sky130hd" / DESIGN / "base"
    logs = work / "logs/sky130hd" / DESIGN / "base"
    for path in (results / "6_final.odb", results / "6_final.spef", logs / "5_2_route.json"):
        if not path.is_file():
            raise FlowError(f"the flow wrote no {path}")
    return results, logs


def check_timing(out, results):
    setup, hold, antennas = {}, {}, []
    for corner, liberty in TIMING_CORNERS.items():
        script = out / f"timing_{corner}.tcl"
        script.write_text(STA_SCRIPT.format(odb=results / "6_final.odb", liberty=kit_liberty(liberty),
                                            sdc=SDC, spef=results / "6_final.spef"))
        text = run(["openroad", "-no_init", "-threads", "1", "-exit", script], out / f"timing_{corner}.log", out)
        if "seq_flow: timing done" not in text:
            raise FlowError(f"the {corner} timing run stopped early, see {out / f'timing_{corner}.log'}")
        setup[corner] = worst_slack(text, "max")
        hold[corner] = worst_slack(text, "min")
        antennas.append(antenna_violations(text))
        print(f"seq_flow: {corner} ({liberty}) setup {setup[corner]:.4f} ns, hold {hold[corner]:.4f} ns", flush=True)
    return setup, hold, max(nets for nets, pins in antennas)


def liberty_leakage(out):
    # Synthesize as synth/timarc_sequencer.ys does, writing only into this folder
    liberty = kit_liberty("tt_025C_1v80")
    netlist = out / "timarc_sequencer_synth.v"
    lines = SYNTH_SCRIPT.read_text().replace("@LIBERTY@", str(liberty)).splitlines()
    lines = [line for line in lines if not line.lstrip().startswith("write_")]
    lines.append(f"write_verilog -noattr {netlist}")
    if any("@" in line for line in lines):
        raise FlowError(f"{SYNTH_SCRIPT} holds a placeholder other than @LIBERTY@")
    script = out / "timarc_sequencer.ys"
    script.write_text("\n".join(lines) + "\n")
    run(["yosys", "-q", "-l", out / "yosys.log", script], out / "yosys.out", ROOT)
    cells = len(re.findall(r"^\s*sky130_fd_sc_hd__\S+\s", netlist.read_text(), re.M))
    if cells == 0:
        raise FlowError(f"{netlist} holds no kit cell")

    figures = {}
    for name, (corner, volts, scale) in LEAKAGE_CORNERS.items():
        script = out / f"leakage_{corner}.tcl"
        script.write_text(POWER_SCRIPT.format(liberty=kit_liberty(corner), netlist=netlist, design=DESIGN))
        text = run(["sta", "-no_init", "-exit", script], out / f"leakage_{corner}.log", out)
        if "seq_flow: power done" not in text:
            raise FlowError(f"the {corner} power run stopped early")
        figures[name] = leakage_watts(text) / volts * scale
        print(f"seq_flow: {corner} Liberty leakage of {cells} cells {figures[name]:.4g} ({name}) at {volts} V", flush=True)
    return cells, figures


def main():
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    out = Path(os.environ["SIGNOFF_DIR"]) / "seq_flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    out = out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    print(f"seq_flow: working in {out}", flush=True)

    try:
        results, logs = run_flow(out)
        setup, hold, antenna_nets = check_timing(out, results)
        drc = route_drc_errors((logs / "5_2_route.json").read_text())
        cells, leakage = liberty_leakage(out)
    except (FlowError, OSError) as error:
        print(f"seq_flow: FAILED: {error}", flush=True)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"seq_flow: {usage.ru_utime + usage.ru_stime:.0f} CPU seconds in the tools", flush=True)
    for name, value in summary(setup, hold, drc, antenna_nets).items():
        print(f"{name} = {value}")
    print(f"liberty_leakage_cells = {cells}")
    for name, value in leakage.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

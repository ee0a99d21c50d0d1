#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
LOGIC_IO = ROOT / "cells" / "logic_io.spice"
LIB_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
TYP_LIB = LIB_DIR / "sky130_fd_sc_hd__tt_025C_1v80.lib"
STAGE = "sky130hd/coqtile/base"


class FlowError(Exception):
    pass


def figure(name, value, comment):
    print(f"# {comment}")
    print(f"{name} = {value}")


def metrics(logs, stage):
    path = logs / f"{stage}.json"
    if not path.is_file():
        raise FlowError(f"no metrics file {path}")
    return json.loads(path.read_text())


def number(table, key):
    value = table.get(key)
    if not isinstance(value, (int, float)):
        raise FlowError(f"metric {key} missing or not a number ({value!r})")
    return value


def pin_capacitance_ff(cell, pin):
    text = TYP_LIB.read_text()
    start = text.find(f'cell ("{cell}")')
    match = re.search(rf'pin \("{pin}"\) \{{.*?\bcapacitance : ([0-9.eE+-]+)', text[start:], re.S)
    if start < 0 or not match:
        raise FlowError(f"no capacitance of {cell}/{pin} in {TYP_LIB.name}")
    return float(match.group(1)) * 1e3


def spice_ff(value):
    match = re.fullmatch(r"([0-9.]+)f", value.lower())
    if not match:
        raise FlowError(f"logic_io: capacitor value {value} not in fF")
    return float(match.group(1))


def logic_io_model():
    """What logic_io.spice puts on each boundary node: receivers, drivers and wire loads."""
    receivers, drivers, wires = {}, {}, {}
    for line in LOGIC_IO.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].startswith("xl_"):
            receivers[words[1]] = words[-1]
        elif words[0].startswith("xb_"):
            drivers[words[6]] = words[-1]
        elif words[0].startswith("cw_"):
            wires[words[1]] = wires.get(words[1], 0.0) + spice_ff(words[3])
    if not receivers or not drivers:
        raise FlowError("logic_io: no receivers or drivers found")
    return receivers, drivers, wires


def node_of(port):
    return "refb" if port == "clk" else port.replace("[", "").replace("]", "")


def largest_ff(text):
    return max(float(v) for v in text.split("-") if v) * 1e3


def boundary(report):
    """Routed boundary nets from report.tcl: input net capacitance, output driver and wire."""
    nets = {}
    blocks = re.split(r"^boundary ", report, flags=re.M)[1:]
    for block in blocks:
        head, _, body = block.partition("\n")
        words = head.split()
        if words[1] in ("VDD", "VSS"):
            continue
        total = re.search(r"Total capacitance: ([0-9.-]+)", body)
        wire = re.search(r"Wire capacitance: ([0-9.-]+)", body)
        if not total or not wire:
            raise FlowError(f"report_net of {words[1]} not read")
        nets[node_of(words[1])] = {
            "direction": words[0],
            "driver": words[2] if len(words) > 2 else "",
            "total_ff": largest_ff(total.group(1)),
            "wire_ff": largest_ff(wire.group(1)),
        }
    return nets


def check_boundary(nets):
    receivers, drivers, wires = logic_io_model()
    misses = []
    largest = None
    for node, cell in receivers.items():
        net = nets.get(node)
        if net is None or net["direction"] != "input":
            raise FlowError(f"logic_io node {node} is no input port of the routed logic")
        model = pin_capacitance_ff(cell, "A") + wires.get(node, 0.0)
        if largest is None or net["total_ff"] > largest[1]:
            largest = (node, net["total_ff"], model)
        if net["total_ff"] > model:
            misses.append(f"{node}: {net['total_ff']:.2f} fF routed, {model:.2f} fF modelled")
    wire_out = 0.0
    for node, cell in drivers.items():
        net = nets.get(node)
        if net is None or net["direction"] != "output":
            raise FlowError(f"logic_io node {node} is no output port of the routed logic")
        wire_out = max(wire_out, net["wire_ff"])
        if net["driver"] != cell:
            misses.append(f"{node}: driven by {net['driver'] or 'nothing'}, modelled {cell}")
        if net["wire_ff"] > wires.get(node, 0.0):
            misses.append(f"{node}: {net['wire_ff']:.2f} fF of wire routed, "
                          f"{wires.get(node, 0.0):.2f} fF modelled")
    return largest, wire_out, misses


def group_slacks(report):
    """Worst setup slack of each path group at the slow corner, from report.tcl."""
    part = report.split("slow setup by group", 1)
    if len(part) < 2:
        raise FlowError("report.tcl: no setup slacks by group")
    slacks = dict(re.findall(r"^(clk|eoc)\s+(-?[0-9.]+)$", part[1].split("boundary", 1)[0], re.M))
    if set(slacks) != {"clk", "eoc"}:
        raise FlowError("report.tcl: slack of group clk or eoc missing")
    return {k: float(v) for k, v in slacks.items()}


def run_flow(work, env):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    target = work / "logs" / STAGE / "6_report.log"
    command = ["make", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={FLOW}/config.mk",
               f"WORK_HOME={work}", str(target)]
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(command, env=env, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = (work / "flow.log").read_text().splitlines()[-30:]
        raise FlowError("the flow failed, last lines of flow.log:\n" + "\n".join(tail))


def main():
    if len(sys.argv) > 1:
        work = Path(sys.argv[1])
    else:
        work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=os.environ.get("NUM_CORES", "2"))
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        env.pop(name, None)
    if "FLOW_HOME" not in env:
        raise FlowError("FLOW_HOME is not set")

    run_flow(work, env)

    logs, results = work / "logs" / STAGE, work / "results" / STAGE
    final = metrics(logs, "6_report")
    route = metrics(logs, "5_2_route")
    env.update(RESULTS_DIR=str(results), TYP_LIB_FILE=str(TYP_LIB), COQTILE_SDC=str(FLOW / "coqtile.sdc"))
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "report.tcl")],
                          env=env, capture_output=True, text=True)
    (work / "report.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "Error" in done.stdout:
        raise FlowError("report.tcl failed, see report.log")
    report = done.stdout

    power = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+([0-9.eE+-]+)", report, re.M)
    cells = re.search(r"^cells (\d+)$", report, re.M)
    die = re.search(r"^die ([0-9.]+) ([0-9.]+)$", report, re.M)
    if not power or not cells or not die:
        raise FlowError("report.tcl: power, cell count or die size missing")
    groups = group_slacks(report)
    largest, wire_out, misses = check_boundary(boundary(report))

    derate = "5 % derate early and late on cells and nets"
    node, routed, model = largest
    figures = [
        ("setup_slack_ns", number(final, "finish__timing__setup__ws"),
         f"least setup slack, routed, slow and fast corners, {derate}"),
        ("hold_slack_ns", number(final, "finish__timing__hold__ws"),
         f"least hold slack, routed, slow and fast corners, {derate}"),
        ("direct_setup_slack_ns", groups["eoc"],
         "setup slack into the eoc registers (the direct code crossing), routed, slow corner"),
        ("clk_setup_slack_ns", groups["clk"],
         "setup slack into the refb registers (the TDC code through the filter), routed, slow corner"),
        ("route_violations", number(route, "detailedroute__route__drc_errors"),
         "violations left by the detailed router in the routed database"),
        ("logic_power_mw", f"{float(power.group(1)) * 1e3:.3f}",
         "routed logic in lock at 750 MHz out, tt_025C_1v80, refb and eoc at 50 MHz; an estimate with "
         "0.1 transitions a reference cycle on every net, q 0.05, lead 0.5, the register port still"),
        ("cells", cells.group(1), "standard cells in the routed logic, taps and fill left out"),
        ("die_width_um", die.group(1), "die, um"),
        ("die_height_um", die.group(2), "die, um"),
        ("io_input_cap_ff", f"{routed:.2f}",
         f"largest routed input-net capacitance, pin and wire to its first cell ({node}), tt"),
        ("io_input_model_ff", f"{model:.2f}", f"what cells/logic_io.spice presents on {node}"),
        ("io_output_wire_ff", f"{wire_out:.2f}", "largest routed wire from an output's driver to its pin"),
    ]
    for name, value, comment in figures:
        figure(name, value, comment)
    for miss in misses:
        print(f"# beyond logic_io: {miss}")
    figure("io_load_ok", 0 if misses else 1, "every routed boundary figure within cells/logic_io.spice")

if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
LOGIC_IO = ROOT / "cells" / "logic_io.spice"
LIB_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
TYP_LIB = LIB_DIR / "sky130_fd_sc_hd__tt_025C_1v80.lib"
STAGE = "sky130hd/coqtile/base"
HIERARCHY = "hierarchy"
STAGES = ["synth", "floorplan", "place", "cts", "grt", "route", "finish"]
DERATE = "5 % derate early and late on cells and nets"
NUMBER = r"-?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?"


class FlowError(Exception):
    pass


def figure(name, value, comment):
    print(f"# {comment}")
    print(f"{name} = {value}")


# report.tcl's sections

def sections(text):
    """Lines of each "begin NAME" ... "end NAME" block; text outside the blocks is the tool's own."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "begin":
            if current is not None:
                raise FlowError(f"report: section {words[1]} begins inside {current}")
            if words[1] in found:
                raise FlowError(f"report: section {words[1]} twice")
            current = words[1]
            found[current] = []
        elif len(words) == 2 and words[0] == "end" and current is not None:
            if words[1] != current:
                raise FlowError(f"report: section {current} ended as {words[1]}")
            current = None
        elif current is not None:
            found[current].append(line)
    if current is not None:
        raise FlowError(f"report: section {current} not ended")
    return found


def section(found, name):
    """A section's lines, blank lines and the tool's warnings left out; errors fail it."""
    if name not in found:
        raise FlowError(f"report: section {name} missing")
    lines = []
    for line in found[name]:
        if not line.strip() or line.startswith(("[WARNING", "[INFO")):
            continue
        if line.startswith("[ERROR") or line.startswith("Error"):
            raise FlowError(f"report: {name}: {line.strip()}")
        lines.append(line)
    return lines


def unparsed(name, line):
    return FlowError(f"report: {name}: line not understood: {line.strip()!r}")


def keyed(found, name, patterns, wanted):
    """Lines of the form KEY... VALUE, each matched by one pattern; every wanted key present."""
    values = {}
    for line in section(found, name):
        for pattern in patterns:
            match = re.fullmatch(pattern, line.strip())
            if match:
                if match.group(1) in values:
                    raise FlowError(f"report: {name}: {match.group(1)} twice")
                values[match.group(1)] = match.groups()[1:]
                break
        else:
            raise unparsed(name, line)
    for key in wanted:
        if key not in values:
            raise FlowError(f"report: {name}: {key} missing")
    return values


def parse_power(found, name):
    lines = section(found, name)
    counts, start = {}, None
    for index, line in enumerate(lines):
        if line.strip() == "{":
            start = index
            break
        match = re.fullmatch(r"(\w+)\s+(\d+)", line.strip())
        if match:
            counts[match.group(1)] = int(match.group(2))
        elif not re.fullmatch(r"Annotated \d+ pin activities\.", line.strip()):
            raise unparsed(name, line)
    if start is None:
        raise FlowError(f"report: {name}: no power table")
    try:
        table = json.loads("\n".join(lines[start:]))
    except json.JSONDecodeError as error:
        raise FlowError(f"report: {name}: power table not read ({error})") from None
    annotated = counts.get("vcd", 0)
    unannotated = counts.get("unannotated", 0)
    if annotated == 0:
        raise FlowError(f"report: {name}: no pin annotated from the simulation")
    if unannotated > 0.01 * annotated:
        raise FlowError(f"report: {name}: {unannotated} pins not annotated against {annotated}")
    power = {}
    for group in ("Sequential", "Combinational", "Clock", "Total"):
        value = table.get(group, {}).get("total")
        if not isinstance(value, (int, float)):
            raise FlowError(f"report: {name}: {group} power missing")
        power[group.lower()] = value * 1e3
    power["annotated"] = annotated
    return power


def parse_boundary(found):
    """Routed boundary nets from report_net: input net capacitance, output driver and wire."""
    nets, current = {}, None
    for line in section(found, "boundary"):
        text = line.strip()
        words = text.split()
        if words[0] == "boundary" and len(words) >= 3 and words[1] in ("input", "output"):
            current = {"direction": words[1], "driver": words[3] if len(words) > 3 else ""}
            if words[2] not in ("VDD", "VSS"):
                nets[node_of(words[2])] = current
            continue
        if current is None:
            raise unparsed("boundary", line)
        match = re.fullmatch(r"(Total|Wire|Pin) capacitance: ([0-9.]+(?:-[0-9.]+)?)", text)
        if match:
            current[match.group(1).lower() + "_ff"] = largest_ff(match.group(2))
        elif (re.fullmatch(r"Net \S+", text) or re.fullmatch(r"Number of (drivers|loads|pins): \d+", text)
              or text in ("Driver pins", "Load pins") or line.startswith(" ")):
            continue
        else:
            raise unparsed("boundary", line)
    for node, net in nets.items():
        if "total_ff" not in net or "wire_ff" not in net:
            raise FlowError(f"report: boundary: report_net of {node} not read")
    if not nets:
        raise FlowError("report: boundary: no port")
    return nets


def parse_code_to_eoc(found):
    lines = section(found, "code_to_eoc")
    if [line.strip() for line in lines] == ["path none"]:
        raise FlowError("report: code_to_eoc: no path from q to an eoc register")
    values = keyed(found, "code_to_eoc", [rf"(path) ({NUMBER}) ({NUMBER}) (\S+) (\S+)",
                                          rf"((?:enter|leave) \S+) ({NUMBER}|none)"], ["path"])
    path = values["path"]
    code = {"delay": float(path[0]), "slack": float(path[1]), "start": path[2], "end": path[3],
            "enter": {}, "leave": {}}
    for key, value in values.items():
        if key != "path":
            way, instance = key.split()
            code[way][instance] = None if value[0] == "none" else float(value[0])
    if set(code["enter"]) != set(code["leave"]):
        raise FlowError("report: code_to_eoc: an instance entered or left without the other")
    return code


def parse_parasitics(found):
    source = keyed(found, "parasitics", [r"source (spef|global_route)"], [])
    if len(source) != 1:
        raise FlowError("report: parasitics: no single source")
    return next(iter(source))


def parse_timing(found):
    timing = keyed(found, "timing", [rf"((?:setup|hold) (?:slow|fast)) ({NUMBER})"],
                   ["setup slow", "setup fast", "hold slow", "hold fast"])
    return {key: float(value[0]) for key, value in timing.items()}


def parse_pins(found):
    wanted = [f"{check} {bus}" for bus in ("reg_we", "reg_addr", "reg_wdata") for check in ("setup", "hold")]
    wanted += [f"{check} {bus}" for bus in ("reg_rdata", "p", "band", "fine")
               for check in ("output_max", "output_min")]
    pins = keyed(found, "pins", [rf"((?:setup|hold|output_max|output_min) \w+) ({NUMBER})",
                                 rf"(address_to_data) ({NUMBER}|none)"], wanted + ["address_to_data"])
    # the read is registered, so reg_addr reaches reg_rdata by no combinational path
    return {key: None if value[0] == "none" else float(value[0]) for key, value in pins.items()}


def parse_cells(found):
    cells = keyed(found, "cells", [r"(cells) (\d+)", rf"(die) ({NUMBER}) ({NUMBER})"], ["cells", "die"])
    return {"cells": int(cells["cells"][0]), "die": (float(cells["die"][0]), float(cells["die"][1]))}


def parse_flops(found):
    kinds = ["flops", "clocked_always", "clocked_gated", "clocked_other", "clock_gates"]
    flops = keyed(found, "flops", [rf"({'|'.join(kinds)}) (\d+)"], kinds)
    flops = {key: int(value[0]) for key, value in flops.items()}
    if flops["clocked_always"] + flops["clocked_gated"] + flops["clocked_other"] != flops["flops"]:
        raise FlowError("report: flops: the clock kinds do not add up to the flops")
    return flops


def parse_crossings(found):
    counts, logic = {}, []
    for line in section(found, "crossings"):
        words = line.split()
        if len(words) == 4 and words[0] == "logic":
            logic.append((words[1], words[2], words[3].split(",")))
        elif len(words) == 2 and words[0] in ("paths", "with_logic") and words[1].isdigit():
            if words[0] in counts:
                raise FlowError(f"report: crossings: {words[0]} twice")
            counts[words[0]] = int(words[1])
        else:
            raise unparsed("crossings", line)
    if set(counts) != {"paths", "with_logic"} or counts["with_logic"] != len(logic):
        raise FlowError("report: crossings: counts missing or not matching the paths listed")
    return {"paths": counts["paths"], "logic": logic}


PARSERS = {
    "parasitics": parse_parasitics,
    "timing": parse_timing,
    "code_to_eoc": parse_code_to_eoc,
    "crossings": parse_crossings,
    "pins": parse_pins,
    "cells": parse_cells,
    "flops": parse_flops,
    "power_lock": lambda found: parse_power(found, "power_lock"),
    "power_change": lambda found: parse_power(found, "power_change"),
    "boundary": parse_boundary,
}


def parse_report(text, problems=None):
    """Every section of report.tcl's output. Each problem raises, or with a list given is
    appended to it and its section left out."""
    found = sections(text)
    report = {}
    for name, parse in PARSERS.items():
        try:
            report[name] = parse(found)
        except FlowError as error:
            if problems is None:
                raise
            problems.append(str(error))
    return report


# Yosys's statistics

FUNCTIONS = [
    ("level_registers", "level registers and port", ["regs"]),
    ("filter", "filter, decode, refb code capture, correlator", ["loop_filter", "code_capture"]),
    ("search", "band and fine search", ["search", "eoc_count"]),
    ("level_load", "level load", ["level_load"]),
    ("crossings", "crossings", ["xfer", "request"]),
    ("arithmetic", "trim, tracking, drift, divide, multiply, ladder",
     ["gain_trim", "tracking", "drift", "shared_divide", "ladder"]),
    ("sequencer", "sequencer, lock detector, resets", ["sequencer", "lock_detect", "rst_sync"]),
]
KIT = "sky130_fd_sc_hd__"
FLOP = re.compile(rf"{KIT}(df|edf|sdf)\w*")
GATE = re.compile(rf"{KIT}s?dlclkp\w*")


def stat_modules(text):
    """Each module's own kit cells and its submodules, from Yosys's per-module statistics."""
    modules, current, submodules = {}, None, False
    for line in text.splitlines():
        text_line = line.strip()
        match = re.fullmatch(r"=== (.+) ===", text_line)
        if match:
            if match.group(1) == "design hierarchy":
                break
            current = match.group(1)
            if current in modules:
                raise FlowError(f"synth_stat: module {current} twice")
            modules[current] = {"cells": {}, "submodules": {}, "count": None}
            submodules = False
            continue
        if current is None:
            continue
        cell = re.fullmatch(rf"(\d+)\s+\S+\s+({KIT}\w+)", text_line)
        count = re.fullmatch(r"(\d+)\s+\S+\s+cells", text_line)
        submodule = re.fullmatch(r"(\d+)\s+-\s+(\S+)", text_line)
        if cell:
            modules[current]["cells"][cell.group(2)] = int(cell.group(1))
            submodules = False
        elif count:
            modules[current]["count"] = int(count.group(1))
        elif submodule and submodule.group(2) == "submodules":
            submodules = True
        elif submodule and submodules:
            modules[current]["submodules"][submodule.group(2)] = int(submodule.group(1))
        else:
            submodules = False
    for name, module in modules.items():
        if module["count"] is None or module["count"] != sum(module["cells"].values()):
            raise FlowError(f"synth_stat: cells of {name} not read")
    return modules


def cells_by_function(text, top="coqtile_logic"):
    """Cells, flops and clock gates of each function below the top, from a statistics run with
    every module kept; each top-level instance's module must belong to one function."""
    modules = stat_modules(text)
    if top not in modules:
        raise FlowError(f"synth_stat: no module {top}")
    totals = {}

    def subtree(name, path):
        if name not in modules:
            raise FlowError(f"synth_stat: module {name} instantiated but not listed")
        if name in path:
            raise FlowError(f"synth_stat: module {name} instantiates itself")
        if name not in totals:
            counts = {"cells": 0, "flops": 0, "clock_gates": 0}
            for cell, count in modules[name]["cells"].items():
                counts["cells"] += count
                counts["flops"] += count if FLOP.fullmatch(cell) else 0
                counts["clock_gates"] += count if GATE.fullmatch(cell) else 0
            for sub, count in modules[name]["submodules"].items():
                for key, value in subtree(sub, path + [name]).items():
                    counts[key] += count * value
            totals[name] = counts
        return totals[name]

    kinds = {module: key for key, _, names in FUNCTIONS for module in names}
    result = {key: {"cells": 0, "flops": 0, "clock_gates": 0} for key, _, _ in FUNCTIONS}
    result["total"] = subtree(top, [])
    result["top"] = dict(result["total"])
    for sub, count in modules[top]["submodules"].items():
        base = sub.split("$", 1)[0]
        if base not in kinds:
            raise FlowError(f"synth_stat: module {base} ({sub}) belongs to no function")
        for key, value in subtree(sub, [top]).items():
            result[kinds[base]][key] += count * value
            result["top"][key] -= count * value
    if "=== design hierarchy ===" in text and synth_cells(text) != result["total"]["cells"]:
        raise FlowError("synth_stat: the modules' cells do not add up to the design's")
    return result


def kept_modules(text, names):
    """Each module SYNTH_KEEP_MODULES lists must stand in the flow's statistics as its own."""
    listed = set(re.findall(r"^=== (.+) ===$", text, re.M))
    missing = [name for name in names if name not in listed]
    if missing:
        raise FlowError("synth_stat: kept modules not in the flow's synthesis: " + ", ".join(missing))


def synth_cells(text):
    """Cells in Yosys's statistics of the flow's synthesis, the top's total when kept hierarchical."""
    if "=== design hierarchy ===" in text:
        tail = text.split("=== design hierarchy ===", 1)[1]
        counts = re.findall(r"^\s*(\d+)\s+\S+\s+coqtile_logic$", tail, re.M)[:1]
    else:
        counts = re.findall(r"^\s*(\d+)\s+\S+\s+cells$", text, re.M)
    if len(counts) != 1:
        raise FlowError("synth_stat: cell count not found once")
    return int(counts[0])


def power_window(log, part):
    """Reference cycles in one of tb_power's windows, from its log."""
    match = re.search(rf"^power_window_end = {part} {NUMBER} (\d+)$", log.read_text(), re.M)
    if not match:
        raise FlowError(f"{log}: no {part} window")
    return int(match.group(1))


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


# boundary loads against cells/logic_io.spice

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


# the runs

def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_logged(command, env, log, what):
    with open(log, "w") as out:
        done = subprocess.run(command, env=env, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = Path(log).read_text().splitlines()[-30:]
        raise FlowError(f"{what} failed, last lines of {log}:\n" + "\n".join(tail))


def flow_make(env, work, *arguments):
    return ["make", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={FLOW}/config.mk",
            f"WORK_HOME={work}", *arguments]


def flow_variable(env, work, name):
    done = subprocess.run(flow_make(env, work, f"print-{name}"), env=env, capture_output=True, text=True)
    values = [line.split(":", 1)[1].split() for line in done.stdout.splitlines()
              if line.startswith(f"{name}:")]
    if done.returncode != 0 or len(values) != 1:
        raise FlowError(f"the flow's {name} not read")
    return values[0]


def start_hierarchy(work, env):
    """The flow's synthesis again on its own elaborated design, every module kept, for the
    statistics by function; it runs beside the floorplan, which takes one core."""
    results = work / HIERARCHY / "results" / STAGE
    shutil.rmtree(work / HIERARCHY, ignore_errors=True)
    results.mkdir(parents=True)
    shutil.copy(work / "results" / STAGE / "1_1_yosys_canonicalize.rtlil", results)
    command = flow_make(env, work / HIERARCHY, "SYNTH_HIERARCHICAL=1", "SYNTH_KEEP_MODULES=", "do-yosys")
    log = open(work / "hierarchy.log", "w")
    return subprocess.Popen(command, env=env, stdout=log, stderr=subprocess.STDOUT), log, time.monotonic()


def finish_hierarchy(work, started):
    process, log, wall = started
    process.wait()
    log.close()
    if process.returncode != 0:
        tail = (work / "hierarchy.log").read_text().splitlines()[-30:]
        raise FlowError("the synthesis with every module kept failed, last lines of "
                        f"{work / 'hierarchy.log'}:\n" + "\n".join(tail))
    print(f"# synthesis with every module kept: {time.monotonic() - wall:.0f} s wall, beside the "
          "floorplan", flush=True)


def run_flow(work, env, stop):
    for folder in ("logs", "objects", "reports", "results", "power", HIERARCHY):
        shutil.rmtree(work / folder, ignore_errors=True)
    hierarchy = None
    for stage in STAGES[:STAGES.index(stop) + 1]:
        if stage == "place":
            finish_hierarchy(work, hierarchy)
            hierarchy = None
        # finish ends at the report, before the GDS
        target = str(work / "logs" / STAGE / "6_report.log") if stage == "finish" else stage
        wall, cpu = time.monotonic(), cpu_seconds()
        run_logged(flow_make(env, work, target), env, work / f"flow_{stage}.log", f"flow stage {stage}")
        print(f"# stage {stage}: {time.monotonic() - wall:.0f} s wall, {cpu_seconds() - cpu:.0f} s CPU",
              flush=True)
        if stage == "synth":
            hierarchy = start_hierarchy(work, env)
    if hierarchy is not None:
        finish_hierarchy(work, hierarchy)


def openroad(script, env, log):
    command = ["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / script)]
    run_logged(command, env, log, script)
    return Path(log).read_text()


def main():
    parser = argparse.ArgumentParser(description="the logic through the kit's OpenROAD flow")
    parser.add_argument("work", nargs="?", help="run folder (default $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--stop", choices=STAGES, default="finish",
                        help="last stage; before finish the bench reports what it can and fails")
    parser.add_argument("--reuse", action="store_true",
                        help="report on the flow's results already in the folder, without running it")
    args = parser.parse_args()
    work = Path(args.work or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=os.environ.get("NUM_CORES", "2"))
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        env.pop(name, None)
    if "FLOW_HOME" not in env:
        raise FlowError("FLOW_HOME is not set")
    started = time.monotonic()

    if not args.reuse:
        run_flow(work, env, args.stop)
    logs, results = work / "logs" / STAGE, work / "results" / STAGE
    stat = work / "reports" / STAGE / "synth_stat.txt"
    if not stat.is_file():
        raise FlowError(f"no synthesis statistics {stat}")
    figure("cells_synth", synth_cells(stat.read_text()),
           "standard cells after the flow's synthesis (Yosys statistics)")
    kept = flow_variable(env, work, "SYNTH_KEEP_MODULES")
    kept_modules(stat.read_text(), kept)
    instances = [name.split("$", 1)[1].split(".", 1)[1] for name in kept]
    figure("kept_modules", len(kept), "modules kept as hierarchy through the flow's synthesis: "
           + ", ".join(name.split("$", 1)[0] for name in kept))
    hierarchy_stat = work / HIERARCHY / "reports" / STAGE / "synth_stat.txt"
    if not hierarchy_stat.is_file():
        finish_hierarchy(work, start_hierarchy(work, env))
    functions = cells_by_function(hierarchy_stat.read_text())
    for key, label, _ in FUNCTIONS:
        figure(f"cells_{key}", functions[key]["cells"],
               f"{label}: cells of the flow's synthesis with every module kept")
        figure(f"flops_{key}", functions[key]["flops"],
               f"of them flops, with {functions[key]['clock_gates']} clock gates beside")
    if functions["top"]["cells"]:
        print(f"# {functions['top']['cells']} cells at the top, outside every function")
    figure("cells_by_function", functions["total"]["cells"],
           f"all functions and the top, {functions['total']['flops']} flops and "
           f"{functions['total']['clock_gates']} clock gates")
    if STAGES.index(args.stop) < STAGES.index("grt"):
        raise FlowError(f"stopped after {args.stop}: no timing, power or route figures")

    # the gate netlist of the last database runs the power bench
    routed = args.stop == "finish"
    power_dir = work / "power"
    shutil.rmtree(power_dir, ignore_errors=True)
    power_dir.mkdir()
    env.update(COQTILE_ODB=str(results / ("6_final.odb" if routed else "5_1_grt.odb")),
               COQTILE_NETLIST=str(power_dir / "netlist.v"), COQTILE_POWER_DIR=str(power_dir),
               COQTILE_SDC=str(FLOW / "coqtile.sdc"), TYP_LIB_FILE=str(TYP_LIB),
               PLATFORM_DIR=f"{env['FLOW_HOME']}/platforms/sky130hd",
               COQTILE_KEEP_INSTANCES=" ".join(instances))
    if routed:
        env["COQTILE_SPEF"] = str(results / "6_final.spef")
    openroad("netlist.tcl", env, work / "netlist.log")
    problems, windows = [], {}
    for part in ("lock", "change"):
        try:
            run_logged(["make", "-s", "-f", str(ROOT / "tests/logic/logic.mk"), "power-vcd",
                        f"POWER_DIR={power_dir}", f"NETLIST={power_dir / 'netlist.v'}", f"POWER_PARTS={part}"],
                       env, work / f"power_{part}.log", f"the power bench's {part} window (tb_power)")
            windows[part] = power_window(power_dir / f"{part}.log", part)
        except FlowError as error:
            problems.append(str(error))
    env["COQTILE_POWER_PARTS"] = " ".join(windows)
    report = parse_report(openroad("report.tcl", env, work / "report.log"), problems)
    problems = list(dict.fromkeys(problems))
    where = "routed" if routed else "after global route"
    if routed and report.get("parasitics") != "spef":
        problems.append("report: the routed database was timed without its extracted parasitics")

    if "timing" in report:
        timing = report["timing"]
        figure("setup_slack_ns", f"{min(timing['setup slow'], timing['setup fast']):.3f}",
               f"least setup slack, {where}, slow and fast corners, {DERATE}")
        figure("hold_slack_ns", f"{min(timing['hold slow'], timing['hold fast']):.3f}",
               f"least hold slack, {where}, slow and fast corners, {DERATE}")
    if routed:
        route = metrics(logs, "5_2_route")
        figure("route_violations", number(route, "detailedroute__route__drc_errors"),
               "violations left by the detailed router in the routed database")
        figure("antenna_nets", number(route, "detailedroute__antenna__violating__nets"),
               "nets with antenna violations after the detailed router's repair")
    else:
        problems.append("route_violations: no detailed route")

    if "power_lock" in report:
        lock = report["power_lock"]
        figure("logic_power_mw", f"{lock['total']:.3f}",
               f"logic in lock at 750 MHz out (N = 15), tt_025C_1v80, {where}, activity of tb_power "
               f"on the gate netlist over {windows['lock']} reference cycles")
        figure("power_clock_mw", f"{lock['clock']:.3f}", "of it the clock tree and clock gates")
        figure("power_sequential_mw", f"{lock['sequential']:.3f}", "of it the flops")
        figure("power_combinational_mw", f"{lock['combinational']:.3f}", "of it the gates between them")
    if "power_change" in report:
        figure("logic_power_change_mw", f"{report['power_change']['total']:.3f}",
               f"the same through a level change 750 -> 600 -> 750 MHz, {windows['change']} cycles "
               "from the first write to the end of the second change's settling")

    if "cells" in report:
        figure("cells", report["cells"]["cells"], f"standard cells, {where}, taps and fill left out")
        figure("die_width_um", report["cells"]["die"][0], "die, um")
        figure("die_height_um", report["cells"]["die"][1], "die, um")
    if "flops" in report:
        flops = report["flops"]
        figure("flops", flops["flops"], "edge-triggered flops")
        figure("always_clocked_flops", flops["clocked_always"],
               "flops whose clock pin reaches clk or eoc through buffers and inverters only")
        figure("gated_flops", flops["clocked_gated"], "flops behind a kit clock gate (dlclkp)")
        figure("clock_gates", flops["clock_gates"], "kit clock gates")
        if flops["clocked_other"]:
            print(f"# {flops['clocked_other']} flops are clocked through other logic")

    if "code_to_eoc" in report:
        code = report["code_to_eoc"]
        figure("code_to_eoc_ns", f"{code['delay']:.3f}",
               f"TDC code to an eoc register at the slow corner from the port ({code['start']} to "
               f"{code['end']}), {where}")
        figure("code_to_eoc_slack_ns", f"{code['slack']:.3f}",
               "its setup slack, 13.8 ns from the code with the eoc tree's delay credited")
        figure("code_to_eoc_margin_ns", f"{11.8 - code['delay']:.3f}",
               "against the 11.8 ns the design aims at (12.8 allowed)")
        for instance in instances:
            name = instance.replace(".", "_")
            if instance not in code["leave"]:
                problems.append(f"report: code_to_eoc: no line for kept instance {instance}")
            elif code["leave"][instance] is None:
                print(f"# the path does not pass {instance}")
            else:
                figure(f"code_enters_{name}_ns", f"{code['enter'][instance]:.3f}",
                       f"the same path where it enters {instance}, from the port")
                figure(f"code_leaves_{name}_ns", f"{code['leave'][instance]:.3f}",
                       f"and where it leaves {instance}")

    if "crossings" in report:
        crossings = report["crossings"]
        figure("crossing_paths", crossings["paths"], "clk <-> eoc paths, one to each capturing register")
        figure("crossing_logic_paths", len(crossings["logic"]),
               "of them with a cell other than a buffer between the two registers")
        for start, end, cells in crossings["logic"][:10]:
            print(f"# crossing through logic: {start} to {end} through {', '.join(cells[:4])}")

    if "pins" in report:
        pins = report["pins"]
        for bus in ("reg_we", "reg_addr", "reg_wdata"):
            figure(f"{bus}_setup_ns", f"{pins['setup ' + bus]:.3f}",
                   f"{bus} set-up before clk's rise at the port, worst of slow and fast, {where}")
            figure(f"{bus}_hold_ns", f"{pins['hold ' + bus]:.3f}",
                   f"{bus} hold after clk's rise at the port, worst of slow and fast")
        for bus, clock in (("reg_rdata", "clk"), ("p", "eoc"), ("band", "eoc"), ("fine", "eoc")):
            figure(f"{bus}_clock_to_output_max_ns", f"{pins['output_max ' + bus]:.3f}",
                   f"{clock}'s rise to {bus} at the port, latest, slow corner, {where}")
            figure(f"{bus}_clock_to_output_min_ns", f"{pins['output_min ' + bus]:.3f}",
                   f"{clock}'s rise to {bus} at the port, earliest, fast corner")
        if pins["address_to_data"] is None:
            print("# reg_addr to reg_rdata: no combinational path, the read is registered")
        else:
            figure("reg_addr_to_rdata_ns", f"{pins['address_to_data']:.3f}",
                   "reg_addr to reg_rdata at the slow corner")

    if "boundary" in report:
        largest, wire_out, misses = check_boundary(report["boundary"])
        node, routed_ff, model_ff = largest
        figure("io_input_cap_ff", f"{routed_ff:.2f}",
               f"largest input-net capacitance, pin and wire to its first cell ({node}), tt, {where}")
        figure("io_input_model_ff", f"{model_ff:.2f}", f"what cells/logic_io.spice presents on {node}")
        figure("io_output_wire_ff", f"{wire_out:.2f}", "largest wire from an output's driver to its pin")
        for miss in misses:
            print(f"# beyond logic_io: {miss}")
        figure("io_load_ok", 0 if misses else 1, "every boundary figure within cells/logic_io.spice")
    figure("flow_minutes", f"{(time.monotonic() - started) / 60:.1f}",
           f"the bench's wall time, NUM_CORES = {env['NUM_CORES']}")

    if problems:
        raise FlowError("\n".join(problems))


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
import argparse
import csv
import datetime
import fnmatch
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

SUMMARY = (
    "coqtile is an all-digital PLL hard macro on SKY130 (sky130A, 1.8 V devices) that clocks one "
    "processor tile. It locks to a 50 MHz reference and gives 400 to 750 MHz in 50 MHz levels "
    "(N = 8 to 15), and the tile's power manager can move it between levels while the tile runs. "
    "A passive interpolation TDC measures the phase error, a proportional-integral filter in the "
    "loop logic drives a three-stage current-starved ring DCO through its band and fine codes, and "
    "the logic calibrates every level at start-up and keeps the loop gain trimmed while it tracks. "
    "The analog blocks are SPICE subcircuits on the kit's devices, the TDC's delay lines are drawn, "
    "and the logic is synthesisable SystemVerilog."
)

GROUPS = {
    "dco": "DCO",
    "dco_fine": "DCO",
    "tdc": "TDC",
    "blocks": "Loop model",
    "loop": "Transistor loop",
    "logic": "Loop logic",
    "flow": "Routed logic",
}

# png, caption, source; the run of a plot drawn by `make plots` is read from the PNG itself
PLOTS = [
    ("dco_tuning.png",
     "DCO tuning curves, frequency against fine code for the 32 bands at tt, ss and ff, with the "
     "required 390 to 770 MHz shaded",
     "the blocks bench's DCO table at each corner, drawn by `make plots` (schematic)"),
    ("lock_tt.png",
     "Loop at tt from the preset start, phase error and fine code by reference cycle through lock "
     "and the 100 ps reference step",
     "the loop bench's settle run, drawn by `make plots` (behavioural DCO and divider fitted to "
     "the corner, every other block on transistors, extracted TDC lines)"),
    ("phase_noise_by_source.png",
     "Phase noise of the 750 MHz output by source at ss, with each source's rms jitter from 10 kHz "
     "to 25 MHz",
     "the loop model on the blocks bench's ss tables, drawn by `make plots` (model estimate)"),
    ("level_change_600_750_600.png",
     "Level change 600 to 750 to 600 MHz at tt, phase error and fine code",
     "the loop model on the blocks bench's tt tables, drawn by `make plots` (model)"),
    ("tdc_line_layout.png",
     "The drawn TDC lines, eight coupled stage pairs with their resistor ladders",
     "drawn from the GDS of `make tdc-gds` by `make tdc-png` at 2ac61c1 (layout)"),
]
DRAWN_BY_PLOTS = {"dco_tuning.png", "lock_tt.png", "phase_noise_by_source.png",
                  "level_change_600_750_600.png"}

KIT = ("pins", "registers", "levels", "startup")

# what a row's figures hold for beyond its bench's corners, after the row's status: a note with
# a pending key stands only while that key is in the pending list
ROW_NOTES = {
    "dco_fmin": ("corner-closure", "missed at ff, 125 C (corner-closure)"),
    "static_phase_error": (None,
        "from the settle run, whose behavioural divider drives fb with an ideal edge. The "
        "divider's retime flop drives it more slowly, which moves the TDC's lock point earlier "
        "(fb ahead of ref), so the transistor loop's static error differs from these figures"),
}

REQUIRED_CHECKS = {"models": ("spec",), "analog": ("drc", "lvs", "pex", "spec")}

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class DatasheetError(Exception):
    pass


@dataclass
class Config:
    name: str
    path: Path
    kind: str
    corners: list
    rows: list
    benches: dict
    drawn: set
    includes: list


@dataclass
class Value:
    corner: str
    sample: int | None
    value: float
    netlist: str


@dataclass
class Report:
    path: Path
    verdict: str
    checks: dict
    figures: dict
    not_run: list
    date: str

    def items(self, check):
        return {item["name"]: item for item in self.checks.get(check, {}).get("items", [])}


@dataclass
class RowResult:
    config: str
    name: str
    about: str
    limit: str
    cells: dict
    margin: str
    run: str
    kind: str
    status: str
    state: str
    bench: str
    stretch: bool
    locked: bool
    worst: Value | None = None
    room: float | None = None
    percent: float | None = None
    pending: str | None = None


# inputs

def read_toml(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    try:
        with path.open("rb") as f:
            return tomllib.load(f)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not readable TOML ({error})")


def load_config(root, name, limits):
    path = root / "signoff" / f"{name}.toml"
    data = read_toml(path)
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    parts = [(data, False)]
    for include in includes:
        included = root / include
        parts.append((read_toml(included), included.resolve() == limits.resolve()))

    kind = next((part["kind"] for part, _ in parts if "kind" in part), None)
    if kind is None:
        raise DatasheetError(f"{path}: no kind")
    corners, rows, benches, drawn = [], [], {}, set()
    for part, locked in parts:
        corners += part.get("corner", [])
        for spec in part.get("spec", []):
            if "name" not in spec or "figure" not in spec:
                raise DatasheetError(f"{path}: a [[spec]] row without name or figure")
            if "statistic" in spec:
                raise DatasheetError(f"{path}: row {spec['name']} has a statistic, "
                                     "which the datasheet does not show yet")
            rows.append(dict(spec, locked=locked))
        for bench in part.get("bench", []):
            benches[bench["name"]] = bench
        for cell in part.get("cell", []):
            if "layout" in cell:
                drawn.add(cell["name"])
        library = part.get("library", {})
        if "layout" in library:
            drawn.update(library.get("cells", []))
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]]")
    return Config(name, path, kind, corners, rows, benches, drawn, [str(i) for i in includes])


def read_pending(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    entries = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) < 2 or not fields[1].strip():
            raise DatasheetError(f"{path}:{number}: '{fields[0]}' has no reason")
        entries.append((fields[0], fields[1].strip()))
    return entries


def pending_for(entries, config, row):
    for key, reason in entries:
        parts = key.split(":")
        if len(parts) < 2 or parts[1] != "spec" or not fnmatch.fnmatchcase(config, parts[0]):
            continue
        if len(parts) == 2 or fnmatch.fnmatchcase(row, parts[2]):
            return reason
    return None


def row_note(entries, row):
    key, note = ROW_NOTES.get(row, (None, None))
    if key is not None and not any(k == key for k, _ in entries):
        return None
    return note


def read_report(path, kind):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not readable JSON ({error})")
    if not isinstance(data, dict):
        raise DatasheetError(f"{path}: not a report")
    for key, wanted in (("verdict", str), ("checks", dict), ("figures", dict)):
        if not isinstance(data.get(key), wanted):
            raise DatasheetError(f"{path}: no '{key}' section")
    not_run = data.get("not_run", [])
    if not isinstance(not_run, list):
        raise DatasheetError(f"{path}: 'not_run' is not a list")

    for name, check in data["checks"].items():
        if not isinstance(check, dict) or not isinstance(check.get("status"), str):
            raise DatasheetError(f"{path}: check '{name}' has no status")
        items = check.get("items", [])
        if not isinstance(items, list):
            raise DatasheetError(f"{path}: check '{name}' has unreadable items")
        for item in items:
            if not (isinstance(item, dict) and isinstance(item.get("name"), str)
                    and isinstance(item.get("status"), str)):
                raise DatasheetError(f"{path}: check '{name}' has an item without name or status")
    for check in REQUIRED_CHECKS.get(kind, ("spec",)):
        if check not in data["checks"] and check not in not_run:
            raise DatasheetError(f"{path}: no '{check}' section, and the report does not list it "
                                 "as not run")

    stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return Report(path, data["verdict"], data["checks"], data["figures"], not_run,
                  stamp.strftime("%Y-%m-%d %H:%M UTC"))


def read_values(path, config):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing, although the report's spec check ran")
    corners = {corner["name"] for corner in config.corners}
    rows = {row["name"]: row for row in config.rows}
    with path.open(newline="") as f:
        lines = list(csv.reader(f))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}:1: header is not {','.join(VALUES_HEADER)}")

    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        where = f"{path}:{number}"
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{where}: {len(fields)} fields, {len(VALUES_HEADER)} expected "
                                 f"('{','.join(fields)}')")
        name, place, text, unit, netlist = (item.strip() for item in fields)
        if name not in rows:
            raise DatasheetError(f"{where}: row '{name}' is not in {config.path.name}")
        match = re.fullmatch(r"(\S+)(?: sample (\d+))?", place)
        if not match or match[1] not in corners:
            raise DatasheetError(f"{where}: '{place}' is not a corner of {config.path.name}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{where}: value '{text}' is not a number")
        if not math.isfinite(value):
            raise DatasheetError(f"{where}: value '{text}' is not finite")
        if "unit" in rows[name] and unit != rows[name]["unit"]:
            raise DatasheetError(f"{where}: unit '{unit}', the row's is '{rows[name]['unit']}'")
        if not netlist:
            raise DatasheetError(f"{where}: no netlist")
        sample = int(match[2]) if match[2] else None
        values.setdefault(name, []).append(Value(match[1], sample, value, netlist))
    return values


def read_kit(folder, out):
    sections = {}
    for name in KIT:
        path = folder / f"{name}.md"
        if not path.is_file():
            raise DatasheetError(f"{path}: missing; the integration kit must be written before "
                                 "the datasheet")
        text = path.read_text()
        if not any(line.startswith("|") for line in text.splitlines()):
            raise DatasheetError(f"{path}: no table")
        sections[name] = kit_body(text, path.parent, out.parent, 1 if name in KIT[:2] else 2)
    return sections


def kit_body(text, source, target, shift):
    lines, fenced = [], False
    for line in text.splitlines():
        if line.startswith("```"):
            fenced = not fenced
        if not fenced and re.match(r"# ", line) and not lines:
            continue
        if not fenced and line.startswith("#"):
            line = "#" * shift + line
        lines.append(line)

    def relink(match):
        link = match[2]
        if re.match(r"[a-z]+:|#|/", link):
            return match[0]
        moved = os.path.relpath((source / link).resolve(), target.resolve())
        return f"{match[1]}({moved})"
    body = "\n".join(lines).strip("\n")
    return re.sub(r"(\]\s?)\(([^)\s]+)\)", relink, body)


# figures against limits

def margin(row, value):
    sides = []
    if "min" in row:
        sides.append((value - row["min"], row["min"]))
    if "max" in row:
        sides.append((row["max"] - value, row["max"]))
    if not sides:
        raise DatasheetError(f"row {row['name']} has neither min nor max")
    room, bound = min(sides, key=lambda side: side[0])
    percent = 100.0 * room / abs(bound) if bound != 0 else None
    return room, percent


def worst_of(row, values):
    return min(values, key=lambda value: margin(row, value.value)[0]) if values else None


def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def margin_unit(unit):
    return "dB" if unit in ("dBc", "dBc/Hz") else unit


def limit_text(row, corners_named):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{number(row['min'])} to {number(row['max'])} {unit}"
    elif "min" in row:
        text = f">= {number(row['min'])} {unit}"
    else:
        text = f"<= {number(row['max'])} {unit}"
    if corners_named:
        text += " at " + ", ".join(row["corners"])
    return text.strip()


def shorten(text, limit=170, at_colon=False):
    plain = text
    if len(plain) > limit:
        while True:
            stripped = re.sub(r"\s*\([^()]*\)", "", plain)
            if stripped == plain:
                break
            plain = stripped
    plain = re.split(r"(?<=[a-z0-9)])[.;] ", plain, maxsplit=1)[0].rstrip(".;")
    if at_colon and len(plain) > limit and ": " in plain[:limit]:
        plain = plain.split(": ", 1)[0]
    if len(plain) > limit:
        cut = plain.rfind(", ", 0, limit)
        plain = plain[:cut if cut > 0 else plain.rfind(" ", 0, limit)] + " ..."
    return plain


def shorten_about(about):
    about = re.sub(r"\s*\((model|transistors|extracted|stretch|Icarus)\)$", "", about)
    if len(about) > 90:
        about = shorten(about, 90, at_colon=True)
    return about[:1].upper() + about[1:]


def uses_drawn(config, bench, root):
    cells = bench.get("cell", [])
    if isinstance(cells, str):
        cells = [cells]
    if config.drawn & set(cells):
        return sorted(config.drawn & set(cells))
    if "deck" not in bench:
        return []
    seen, queue, found = set(), [root / bench["deck"]], set()
    while queue:
        path = queue.pop()
        if path in seen:
            continue
        seen.add(path)
        if not path.is_file():
            raise DatasheetError(f"{path}: missing (bench {bench['name']} of {config.path.name})")
        text = path.read_text()
        found |= {cell for cell in config.drawn if re.search(rf"\b{re.escape(cell)}\b", text)}
        for include in re.findall(r"^\s*\.include\s+\"?\$ROOT/(\S+?)\"?\s*$", text, re.M | re.I):
            queue.append(root / include)
    return sorted(found)


def kind_of(config, row, bench, values, root):
    if bench == "flow":
        return "routed"
    if bench == "logic":
        return "model (RTL bench)"
    if bench == "blocks" or re.search(r"\(model\)", row.get("about", "")):
        return "model"
    netlists = sorted({value.netlist for value in values})
    if not netlists:
        return "extracted" if config.kind == "analog" else ""
    kind = ", ".join(netlists)
    if kind == "schematic" and bench in config.benches:
        drawn = uses_drawn(config, config.benches[bench], root)
        if drawn:
            kind += ", " + ", ".join(drawn) + " extracted"
    return kind


def assess(config, row, report, values, pending, root):
    name = row["name"]
    bench = row["figure"].split(".", 1)[0]
    typical = [c["name"] for c in config.corners if c.get("process") == "tt"]
    if "corners" in row:
        expected = list(row["corners"])
    elif row.get("samples"):
        expected = typical or [config.corners[0]["name"]]
    else:
        expected = [c["name"] for c in config.corners]

    spec_ran = "spec" in report.checks
    item = report.items("spec").get(name)
    figure = report.figures.get(f"spec.{name}")
    reason = pending_for(pending, config.name, name)
    stretch = bool(row.get("stretch"))

    if spec_ran and values and figure is None and item is None:
        raise DatasheetError(f"{config.name}: values.csv has row {name}, report.json has no "
                             "entry for it")
    if figure is not None and not any(math.isclose(v.value, figure, rel_tol=1e-6, abs_tol=1e-9)
                                      for v in values):
        raise DatasheetError(f"{config.name}: report.json gives {name} = {figure}, which "
                             "values.csv does not hold")
    if spec_ran and item is None and figure is None and reason is None:
        raise DatasheetError(f"{config.name}: row {name} has no entry in report.json and none in "
                             "the pending list")
    if item is not None and item["status"] == "pass" and not values:
        raise DatasheetError(f"{config.name}: row {name} passed, values.csv has no line for it")

    cells = {}
    for corner in expected:
        here = [v for v in values if v.corner == corner]
        if not here:
            cells[corner] = "not measured in this run"
            continue
        worst = worst_of(row, here)
        samples = [v for v in here if v.sample is not None]
        if samples:
            wanted = row.get("samples")
            count = f"{len(samples)} of {wanted}" if wanted and wanted != len(samples) else len(samples)
            cells[corner] = f"{number(worst.value)} (worst of {count} samples)"
        else:
            cells[corner] = number(worst.value)
    for value in values:
        if value.corner not in expected:
            cells[value.corner] = number(value.value)

    worst = worst_of(row, values)
    room = percent = None
    margin_text, run = "", ""
    if worst is not None:
        room, percent = margin(row, worst.value)
        margin_text = f"{room:+.4g} {margin_unit(row.get('unit', ''))}".strip()
        margin_text += f" ({percent:+.1f} %)" if percent is not None else " (limit 0)"
        where = worst.corner + (f" sample {worst.sample}" if worst.sample is not None else "")
        run = f"{config.name}, {bench}, {where}"
    elif bench in config.benches or bench in GROUPS:
        run = f"{config.name}, {bench}"

    if stretch:
        state, status = "stretch", "stretch, gates nothing"
        if worst is None:
            status += ", not measured in this run"
    elif not spec_ran:
        state, status = "not run", "not run: the spec check was not run"
    elif reason is not None:
        state = "not met"
        status = f"**not met**: {shorten(reason)}"
        if item is not None and item["status"] == "pass":
            state, status = "met", f"met in this run, still pending: {shorten(reason)}"
    elif item is not None and item["status"] == "pass":
        state, status = "met", "met"
    else:
        state = "failed"
        status = f"**failed**, not pending: {item['text'] if item else 'no entry'}"
    if not spec_ran and worst is None:
        cells = {corner: "not measured in this run" for corner in expected}
    note = row_note(pending, name)
    if note:
        status += f"; {note}"

    return RowResult(config.name, name, shorten_about(row.get("about", name)),
                     limit_text(row, "corners" in row), cells, margin_text, run,
                     kind_of(config, row, bench, values, root), status, state, bench, stretch,
                     row["locked"], worst, room, percent, reason)


# output

def cell(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell(item) for item in row) + " |" for row in rows]
    return "\n".join(lines)


def row_table(results, corners):
    header = ["row", "what it is", "limit", *corners, "margin", "run", "kind", "status"]
    body = [[f"`{r.name}`", r.about, r.limit, *(r.cells.get(c, "") for c in corners), r.margin,
             r.run, r.kind, r.status] for r in results]
    return table(header, body)


def status_text(check, report):
    if check in report.not_run:
        return "not run"
    if check not in report.checks:
        return ""
    entry = report.checks[check]
    items = entry.get("items", [])
    text = entry["status"]
    if items:
        passed = sum(1 for item in items if item["status"] == "pass")
        text += f" ({passed} of {len(items)} items)"
    return text


def run_label(run, commit):
    if run:
        return f"{run} (commit {commit})" if commit and commit not in run else run
    return f"the sign-off run at commit {commit}" if commit else "the sign-off run"


def write(args):
    root = args.root.resolve()
    out = args.out if args.out.is_absolute() else root / args.out
    signoff = args.signoff
    kit = read_kit(args.kit, out)
    pending = read_pending(args.pending)

    configs, reports, values = {}, {}, {}
    for name in args.configs:
        config = load_config(root, name, args.limits)
        report = read_report(signoff / name / "report.json", config.kind)
        configs[name], reports[name] = config, report
        if "spec" in report.checks:
            values[name] = read_values(signoff / name / "spec" / "values.csv", config)
        else:
            values[name] = {}
    main = [name for name, config in configs.items()
            if any((root / i).resolve() == args.limits.resolve() for i in config.includes)]
    if len(main) != 1:
        raise DatasheetError(f"{args.limits}: included by {len(main)} of the configurations "
                             f"{', '.join(args.configs)}, one expected")
    main = main[0]
    drawn = [name for name in args.configs if configs[name].kind == "analog"]

    results = {name: [assess(configs[name], row, reports[name], values[name].get(row["name"], []),
                             pending, root) for row in configs[name].rows]
               for name in args.configs}
    label = run_label(args.run, args.commit)
    dates = " and ".join(f"{name} ({reports[name].date}, SIGNOFF {reports[name].verdict})"
                         for name in args.configs)
    text = ["# coqtile datasheet", "",
            f"Generated by `make datasheet` (doc/make_datasheet.py) from {label}, with the "
            f"reports of {dates}.", "",
            SUMMARY, ""]

    text += ["## Pins", "", kit["pins"], "", "## Registers", "", kit["registers"], ""]

    locked = [r for r in results[main] if r.locked]
    gating = [r for r in locked if not r.stretch]
    met = sum(1 for r in gating if r.state == "met")
    unmet = [r for r in gating if r.state in ("not met", "failed")]
    unmeasured = sum(1 for r in unmet if r.worst is None)
    stretch = len(locked) - len(gating)
    unrun = sum(1 for r in gating if r.state == "not run")
    corners = [c["name"] for c in configs[main].corners]
    text += ["## Results", "",
             f"Every figure below comes from {label} (report.json of {main}: "
             f"{reports[main].date}). Each row is judged at its worst corner or sample, and the "
             "margin is the room left to the limit at that point (negative where the row is "
             "missed), in the row's unit and as a share of the limit. A model row comes from the "
             "loop model on the tables that the transistor benches measured at the same corner. "
             "A row listed in the pending list is not met, and its reason is quoted in short "
             "(the whole list is in the appendix). Stretch rows gate nothing.", "",
             f"Of the {len(locked)} locked rows, {len(gating)} gate the sign-off: {met} are met and {len(unmet)} are not met, {unmeasured} of those "
             f"not measured in this run" + (f", and {unrun} were not run" if unrun else "")
             + (f". The other {stretch} are stretch rows." if stretch != 1
                else ". The other is a stretch row."), ""]
    groups = {}
    for result in locked:
        groups.setdefault(GROUPS.get(result.bench, result.bench), []).append(result)
    for title, members in groups.items():
        text += [f"### {title}", "", row_table(members, corners), ""]
    extra = [r for r in results[main] if not r.locked]
    if extra:
        text += ["### Rows of the configuration beyond the locked limits", "",
                 row_table(extra, corners), ""]

    for name in drawn:
        config, report = configs[name], reports[name]
        cells = ", ".join(sorted(config.drawn)) or name
        text += [f"## Drawn block: {cells}", "",
                 f"The drawn block has its own configuration ({name}, kind {config.kind}), which "
                 "checks the layout against the kit's rules and its schematic, extracts it, and "
                 f"simulates its own row on the extracted netlist. Its report.json is of "
                 f"{report.date}, verdict {report.verdict}."]
        if report.not_run:
            text[-1] += (" This run left out " + ", ".join(report.not_run) + ", so what those "
                         "checks judge is not measured in this run.")
        text += [""]
        body = []
        for check in REQUIRED_CHECKS["analog"][:3]:
            items = report.items(check)
            result = "; ".join(f"{key}: {item.get('text', '')}" for key, item in items.items())
            body.append([check, status_text(check, report) or "not in the report", result])
        text += [table(["check", "status", "result"], body), ""]
        figures = [[key, number(value)] for key, value in report.figures.items()
                   if not key.startswith("spec.")]
        if figures:
            text += [table(["figure", "value"], figures), ""]
        text += [row_table(results[name], [c["name"] for c in config.corners]), ""]

    checks = []
    for name in args.configs:
        for check in list(reports[name].checks) + reports[name].not_run:
            if check not in checks:
                checks.append(check)
    body = [["verdict", *(f"SIGNOFF {reports[n].verdict}" for n in args.configs)],
            ["report.json", *(reports[n].date for n in args.configs)]]
    body += [[check, *(status_text(check, reports[n]) for n in args.configs)] for check in checks]
    text += ["## Sign-off verdicts", "",
             f"The verdicts and check states of {label}. Only SIGNOFF PASS is a sign-off, and "
             "while a row is pending the verdict is at best SIGNOFF OPEN.", "",
             table(["", *args.configs], body), ""]

    text += ["## Plots", ""]
    for index, (png, caption, run) in enumerate(PLOTS, start=1):
        path = root / "doc" / "plots" / png
        if not path.is_file():
            raise DatasheetError(f"{path}: missing")
        if png in DRAWN_BY_PLOTS:
            run = f"{png_run(path)}, {run}"
        link = os.path.relpath(path, out.parent)
        text += [f"![{caption}]({link})", "", f"Figure {index}. {caption}. Run: {run}.", ""]

    text += ["## Integration kit", "", "### Levels", "", kit["levels"], "",
             "### Start-up", "", kit["startup"], ""]

    text += ["## Appendix: pending list", "",
             "What is not met yet, or not built yet, as the project's pending list gives it.", "",
             table(["key", "reason"], [[f"`{key}`", reason] for key, reason in pending]), ""]

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(text))
    return results[main], main


def png_run(path):
    """The run named in a plot's Description text chunk, as `make plots` writes it."""
    data = path.read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise DatasheetError(f"{path}: not a PNG")
    at = 8
    while at + 8 <= len(data):
        size = int.from_bytes(data[at:at + 4], "big")
        kind = data[at + 4:at + 8]
        body = data[at + 8:at + 8 + size]
        if kind == b"tEXt" and body.startswith(b"Description\x00"):
            m = re.search(r" from (.+)$", body.split(b"\x00", 1)[1].decode("latin-1"))
            if m:
                return m.group(1)
        at += 12 + size
    raise DatasheetError(f"{path}: no Description naming the run it was drawn from")


def parse(argv):
    parser = argparse.ArgumentParser(prog="make_datasheet.py")
    parser.add_argument("signoff", nargs="?", type=Path, default=Path("build/signoff"))
    parser.add_argument("--root", type=Path, default=ROOT)
    parser.add_argument("--configs", nargs="+", default=["coqtile", "tdc_line"])
    parser.add_argument("--limits", type=Path)
    parser.add_argument("--pending", type=Path)
    parser.add_argument("--kit", type=Path)
    parser.add_argument("--commit", default="")
    parser.add_argument("--run", default="")
    parser.add_argument("--out", type=Path, default=Path("doc/datasheet.md"))
    args = parser.parse_args(argv)
    root = args.root.resolve()
    args.limits = args.limits or root / "signoff" / "coqtile.limits.toml"
    args.pending = args.pending or root / "signoff" / "pending"
    args.kit = args.kit or root / "kit"
    return args


def main(argv=None):
    args = parse(argv)
    try:
        results, name = write(args)
    except DatasheetError as error:
        print(f"make_datasheet: {error}", file=sys.stderr)
        return 1
    locked = [r for r in results if r.locked and not r.stretch]
    met = sum(1 for r in locked if r.state == "met")
    print(f"make_datasheet: wrote {args.out}, {name}: {met} of {len(locked)} locked rows met")
    return 0


if __name__ == "__main__":
    sys.exit(main())

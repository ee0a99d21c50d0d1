#!/usr/bin/env python3
"""Generates the plots of doc/plots/, but for the layout's, from one finished sign-off run
(`make plots`)."""
import argparse
import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

spec = importlib.util.spec_from_file_location("model_plots", ROOT / "model" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)
plt = plots.plt
PlotError = plots.PlotError
plots.generator = "make plots (doc/plots/make_plots.py)"

CORNERS = ("tt", "ss", "ff")
BANDS = 32
REQUIRED_MHZ = (390, 770)
LOCK_CORNER = "tt"
NOISE_CORNER = "ss"
LEVEL_CORNER = "tt"


def read(path):
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    return path.read_text()


def find(pattern, text, path, what):
    m = re.search(pattern, text, re.M)
    if not m:
        raise PlotError(f"{path}: no {what}")
    return m


def numbers(text, path, what, kind=float):
    values = []
    for word in text.split():
        try:
            values.append(kind(word))
        except ValueError:
            raise PlotError(f"{path}: unparsed {what}, word {len(values) + 1}: {word}")
    return values


def tdc_lines(path):
    """How the bench's netlist holds the TDC lines, from its netlist line."""
    m = find(r"^# netlist \S+: extracted (.+); every other cell schematic$", read(path), path, "netlist line")
    return "extracted" if "tdc_line" in [x.strip() for x in m.group(1).split(",")] else "schematic"


def figures(text):
    return dict(re.findall(r"^([A-Za-z_]\w*) = (\S+)$", text, re.M))


# the blocks bench's tables

def dco_table(spec_dir, corner):
    path = spec_dir / "blocks" / corner / "tables.txt"
    text = read(path)
    head = find(r"^# tables for the loop model, (\w+) \((\w+) models, ([\d.]+) V, (-?[\d.]+) C\), (\w+):",
                text, path, "title line")
    if head.group(1) != corner:
        raise PlotError(f"{path}: tables of corner {head.group(1)}")
    curves = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("dco "):
            continue
        v = line.split()
        try:
            band, fine, mhz = int(v[1]), int(v[2]), float(v[3])
        except (IndexError, ValueError):
            raise PlotError(f"{path}:{number}: unparsed line: {line}")
        if len(v) != 4:
            raise PlotError(f"{path}:{number}: unparsed line: {line}")
        curves.setdefault(band, []).append((fine, mhz))
    if sorted(curves) != list(range(BANDS)):
        raise PlotError(f"{path}: DCO rows for {len(curves)} bands, {BANDS} expected")
    codes = [f for f, _ in curves[0]]
    if len(codes) < 2 or any([f for f, _ in c] != codes for c in curves.values()):
        raise PlotError(f"{path}: the bands' fine codes differ")
    return dict(curves=curves, kind=head.group(5), vdd=head.group(3), temp=head.group(4))


# the loop bench's settle run

def settle_run(spec_dir, corner):
    path = spec_dir / "loop" / corner / "command.log"
    text = read(path)
    error = numbers(find(r"^# run settle: error by cycle \(ps\): (.+)$", text, path,
                         "settle error by cycle").group(1), path, "error by cycle")
    fine = numbers(find(r"^# run settle: fine by cycle: (.+)$", text, path,
                        "settle fine by cycle").group(1), path, "fine by cycle", int)
    if len(error) != len(fine) or len(error) < 2:
        raise PlotError(f"{path}: {len(error)} errors and {len(fine)} fine codes by cycle")

    def settle_figure(name):
        m = find(rf"^# {name}: from run settle\n{name} = (\S+)$", text, path, f"{name} from run settle")
        return numbers(m.group(1), path, name)[0]

    window = find(r"^# run settle: mean error over cycles (\d+)-(\d+): ", text, path, "static error window")
    return dict(
        error=error, fine=fine, lines=tdc_lines(path),
        lock=int(settle_figure("lock_cycle")),
        step=int(find(r"^# run settle: the 100 ps reference step came at cycle (\d+)", text, path,
                      "reference step").group(1)),
        static=settle_figure("static_phase_error_ps"),
        window=(int(window.group(1)), int(window.group(2))),
        vdd=find(rf"^# coqtile loop bench at {corner}, ([\d.]+) V", text, path, "bench title line").group(1))


# the model on the blocks bench's tables

def model_data(spec_dir, corner, binary, work):
    """The model run by the command the blocks bench logged, with --plot-data; its figures must
    be the run's, or the plots would not be that run's."""
    folder, binary, work = (spec_dir / "blocks" / corner).resolve(), binary.resolve(), work.resolve()
    log = folder / "command.log"
    args = find(r"^# model: (--tables .*)$", read(log), log, "model command").group(1).split()
    if "--rows" not in args:
        raise PlotError(f"{log}: the model command has no --rows: {' '.join(args)}")
    for i, a in enumerate(args[:-1]):
        if a in ("--tables", "--cold", "--hot"):
            args[i + 1] = str(folder / args[i + 1])
            read(Path(args[i + 1]))
    if not binary.is_file():
        raise PlotError(f"{binary}: missing (make -f model/model.mk model-bin)")
    work.mkdir(parents=True, exist_ok=True)
    for name in ("phase_noise_by_source.txt", "level_change_600_750_600.txt"):
        (work / name).unlink(missing_ok=True)
    print(f"make_plots: the model on the {corner} tables ({work}/model.log)", flush=True)
    r = subprocess.run([str(binary), *args, "--plot-data", str(work)], cwd=work,
                       capture_output=True, text=True)
    (work / "model.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise PlotError(f"the model exited with {r.returncode} on the {corner} tables, see {work}/model.log")

    ours, theirs = figures(r.stdout), figures(read(folder / "model.log"))
    differ = [f"{k} {ours[k]} here, {theirs[k]} in the run"
              for k in ours if k in theirs and ours[k] != theirs[k]]
    if differ:
        raise PlotError(f"the model built here does not repeat the run's model at {corner} "
                        f"({', '.join(differ)}), so build the run's own commit")
    return ours


# plots

def draw_dco_tuning(tables, out, run):
    fig, axes = plt.subplots(1, len(tables), figsize=(6, 4), dpi=100, sharey=True)
    for ax, (corner, t) in zip(axes, tables.items()):
        ax.axhspan(*REQUIRED_MHZ, color="0.88", zorder=0)
        for band, curve in sorted(t["curves"].items()):
            ax.plot([f for f, _ in curve], [m for _, m in curve], color="C0" if band % 2 else "C1", lw=0.8)
        ax.set_title(f"{corner}, {t['vdd']} V, {t['temp']} C", fontsize=8)
        ax.set_xlabel("fine code", fontsize=8)
        ax.set_xticks([0, 256, 511])
        ax.tick_params(labelsize=7)
    axes[0].set_ylabel("DCO frequency (MHz)", fontsize=8)
    axes[0].text(10, REQUIRED_MHZ[1] - 8, f"required\n{REQUIRED_MHZ[0]}-{REQUIRED_MHZ[1]} MHz",
                 fontsize=6, va="top", bbox=dict(fc="0.88", ec="none", pad=1))
    kinds = sorted({t["kind"] for t in tables.values()})
    fig.suptitle(f"DCO tuning, {BANDS} bands (band 0 lowest), fine code 0-511", fontsize=9)
    codes = [str(f) for f, _ in next(iter(tables.values()))["curves"][0]]
    codes = ", ".join(codes[:-1]) + " and " + codes[-1]
    plots.caption(fig, f"Blocks bench, the DCO's table at each corner, fine codes {codes} of every band "
                       f"({', '.join(kinds)}). Run: {run}.")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    plots.save(fig, out / "dco_tuning.png", run)


def draw_lock(s, out, run):
    corner, vdd = LOCK_CORNER, s["vdd"]
    cycles = range(len(s["error"]))
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    top.plot(cycles, s["error"], "o-", ms=1.5, lw=0.8)
    top.axhline(0, color="0.6", lw=0.6)
    top.axvspan(*s["window"], color="0.9", zorder=0)
    bottom.step(cycles, s["fine"], where="post", lw=0.9)
    for ax in (top, bottom):
        ax.axvline(s["lock"], color="C2", lw=0.8, ls="--")
        ax.axvline(s["step"], color="C3", lw=0.8, ls="--")
        ax.tick_params(labelsize=7)
    top.text(s["lock"] + 1, max(s["error"]) * 0.9, f"lock, cycle {s['lock']}", fontsize=7, color="C2")
    top.text(s["step"] + 1, max(s["error"]) * 0.9, f"100 ps reference step, cycle {s['step']}", fontsize=7,
             color="C3")
    top.text(s["window"][0], min(s["error"]) * 0.9, f"static error {s['static']:.1f} ps", fontsize=7)
    top.set_ylabel("t(fb) - t(ref) (ps)", fontsize=8)
    bottom.set_ylabel("fine code", fontsize=8)
    bottom.set_xlabel("reference cycle from the first comparison the logic acts on", fontsize=8)
    fig.suptitle(f"Loop from the preset start at {corner} ({vdd} V), settle run", fontsize=9)
    plots.caption(fig, f"Behavioural DCO and divider fitted to the corner, every other block on transistors, "
                       f"{s['lines']} TDC lines. Run: {run}.")
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    plots.save(fig, out / f"lock_{corner}.png", run)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="make_plots.py")
    parser.add_argument("run_dir", type=Path,
                        help="a sign-off run's configuration folder, e.g. build/signoff/coqtile")
    parser.add_argument("--run", required=True, help='the run that made it, e.g. "CI run of abc1234"')
    parser.add_argument("--model", type=Path, required=True, help="coqtile_model built from the run's commit")
    parser.add_argument("--work", type=Path, required=True)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    args = parser.parse_args(argv)
    spec_dir = args.run_dir / "spec"

    try:
        if not spec_dir.is_dir():
            raise PlotError(f"{spec_dir}: missing")
        tables = {c: dco_table(spec_dir, c) for c in CORNERS}
        if len({tuple(f for f, _ in t["curves"][0]) for t in tables.values()}) != 1:
            raise PlotError("the corners' DCO tables are at different fine codes")
        settle = settle_run(spec_dir, LOCK_CORNER)
        blocks_lines = {c: tdc_lines(spec_dir / "blocks" / c / "command.log")
                        for c in (NOISE_CORNER, LEVEL_CORNER)}
        noise = model_data(spec_dir, NOISE_CORNER, args.model, args.work / NOISE_CORNER)
        level = noise if LEVEL_CORNER == NOISE_CORNER else model_data(spec_dir, LEVEL_CORNER, args.model,
                                                                      args.work / LEVEL_CORNER)
        for name in ("jitter_ps", "jitter_dco_ps", "jitter_tdc_ps", "jitter_ref_ps"):
            if name not in noise:
                raise PlotError(f"the model printed no {name} at {NOISE_CORNER}")
        if "level_settle_us" not in level:
            raise PlotError(f"the model printed no level_settle_us at {LEVEL_CORNER}")

        # drawn aside first, so that a failure leaves doc/plots as it was
        drawn = args.work / "png"
        shutil.rmtree(drawn, ignore_errors=True)
        drawn.mkdir(parents=True)
        draw_dco_tuning(tables, drawn, args.run)
        draw_lock(settle, drawn, args.run)
        t = tables[NOISE_CORNER]
        plots.phase_noise(args.work / NOISE_CORNER, drawn, args.run, where=f" ({t['vdd']} V, {t['temp']} C)",
                          basis=f" (DCO {t['kind']}, TDC {blocks_lines[NOISE_CORNER]} lines)",
                          jitter={k: v for k, v in noise.items() if k.startswith("jitter_")})
        t = tables[LEVEL_CORNER]
        plots.level_change(args.work / LEVEL_CORNER, drawn, args.run, where=f" ({t['vdd']} V, {t['temp']} C)",
                           basis=f" (DCO {t['kind']}, TDC {blocks_lines[LEVEL_CORNER]} lines)",
                           settle_us=level["level_settle_us"])
    except PlotError as error:
        print(f"make_plots: {error}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    for png in sorted(drawn.glob("*.png")):
        shutil.copyfile(png, args.out / png.name)
    print(f"make_plots: wrote dco_tuning.png, lock_{LOCK_CORNER}.png, phase_noise_by_source.png and "
          f"level_change_600_750_600.png in {args.out}, run: {args.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

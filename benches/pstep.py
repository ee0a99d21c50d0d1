#!/usr/bin/env python3
"""Divider p-step bench: which count a p registered on eoc governs, on transistors.

    python3 benches/pstep.py --corner ss [--out build/pstep/ss] [--record runs/divider-pstep-ss.txt]
    python3 benches/pstep.py --corner ss --deck benches/blk_div_tspc.sp [--out DIR]

The design bench runs benches/blk_div_pstep.sp with plain ngspice at a corner of the locked
limits (the kit's combined library, the corner's section, .temp and vdd). The blocks bench calls
measure_pstep() with the sign-off tool's header and netlist instead. With --deck it runs another
design deck the same way and prints its figures.
"""
import argparse
import os
import re
import shlex
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import MeasError  # noqa: E402
from meas.io import read_wrdata, column  # noqa: E402
from meas.edges import crossings  # noqa: E402

DECK = ROOT / "benches" / "blk_div_pstep.sp"
LIMITS = ROOT / "signoff" / "coqtile.limits.toml"
KIT_LIB = "libs.tech/combined/sky130.lib.spice"
KIT_CELLS = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LEAVES = ("div_tspc23", "div23", "div_retime", "dco_bias", "dco_ring", "outbuf", "pfd", "ref_rx",
          "decap", "logic_io")

TARGETS_HZ = (750e6, 400e6)    # the ends of the output range: least and most time for a new p
SEARCH_FINE = 256
SEARCH_LEAD_NS = 8.0           # DCO start-up, left out of the search's periods
N_COUNTS = 24                  # counts simulated after start-up
# the first time through the four steps (at eoc 2, 6, 10 and 14) with the count after the last;
# the blocks bench stops there, the design bench goes round once more
FIRST_ROUND_COUNTS = 18
START_NS = 12.0                # DCO start-up, left out
STEPS = ("011->100", "100->011", "100->111", "111->100")
WINDOW = (-2, 4)               # counts recorded around a step, from the eoc that registers it
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n"
SAVE = ("v(dco) v(eoc) v(fb) v(p0) v(p1) v(p2) v(xdiv.xc1.m) v(xdiv.m2) v(xdiv.m3) "
        "v(xdiv.fo1) v(xdiv.fo2)")


class PstepError(Exception):
    pass


def n_of(p):
    """N = 8 + 4 p2 + 2 p1 + p0 for p as a 3-character string p2 p1 p0."""
    if not re.fullmatch(r"[01]{3}", p):
        raise PstepError(f"p {p!r} is not three bits")
    return 8 + int(p, 2)


# ---------------------------------------------------------------------------- analysis

def counts_from_fb(fb, period, tol=0.15):
    """Counts between successive fb rises in DCO periods; each must sit within tol of an integer."""
    fb = np.asarray(fb, dtype=float)
    if fb.ndim != 1 or fb.size < 2 or not np.all(np.isfinite(fb)):
        raise PstepError("fb: need at least two finite rise times")
    if not (np.isfinite(period) and period > 0):
        raise PstepError(f"DCO period {period!r} is not a positive number")
    x = np.diff(fb) / period
    if np.any(x <= 0):
        raise PstepError("fb rise times are not increasing")
    c = np.rint(x)
    off = np.abs(x - c)
    if np.any(off > tol):
        k = int(np.argmax(off))
        raise PstepError(f"fb interval {k} is {x[k]:.3f} DCO periods, not a whole count")
    return c.astype(int)


def pair_eoc_fb(eoc, fb, period):
    """For every eoc rise the fb rise that follows it within two DCO periods (index into fb)."""
    eoc = np.asarray(eoc, dtype=float)
    fb = np.asarray(fb, dtype=float)
    idx = np.searchsorted(fb, eoc, side="right")
    pairs = []
    for j, (t, k) in enumerate(zip(eoc, idx)):
        if k >= fb.size:
            break
        lead = fb[k] - t
        if not 0 < lead < 2 * period:
            raise PstepError(f"eoc rise {j} at {t * 1e9:.3f} ns has no fb rise within two DCO "
                             f"periods (next at {lead * 1e9:.3f} ns)")
        pairs.append(int(k))
    if len(pairs) < 2 or np.any(np.diff(pairs) != 1):
        raise PstepError("eoc and fb rises do not alternate")
    return pairs


def registered_p(t, traces, eoc, vdd):
    """p as three bits p2 p1 p0 between eoc j and eoc j+1, read midway (one entry an eoc but
    the last). A bit between 20 % and 80 % of vdd there is refused."""
    out = []
    for a, b in zip(eoc[:-1], eoc[1:]):
        tm = 0.5 * (a + b)
        s = ""
        for bit in (2, 1, 0):
            v = float(np.interp(tm, t, traces[bit]))
            if 0.2 * vdd < v < 0.8 * vdd:
                raise PstepError(f"p{bit} is {v:.3f} V at {tm * 1e9:.3f} ns, between the levels")
            s += "1" if v > 0.5 * vdd else "0"
        out.append(s)
    return out


def analyse(counts, preg):
    """Steps, latch counts and wrong counts from the count after each eoc and the p it registered.

    counts[j] is the count from the fb rise that follows eoc j to the next fb rise; preg[j] is
    the p registered on eoc j (as 'p2p1p0').  A bit has latch 0 when the count after the eoc
    that registers its new value already uses it, 1 when the count after next does.  A count
    is wrong when it is neither the N registered on the eoc before it nor that on the one before
    that (every count once p is known for both)."""
    n = min(len(counts), len(preg))
    if n < 4:
        raise PstepError(f"{n} counts with a registered p, too few")
    counts = [int(c) for c in counts[:n]]
    preg = list(preg[:n])
    steps = []
    for j in range(1, n):
        old, new = preg[j - 1], preg[j]
        if old == new:
            continue
        win = {d: counts[j + d] for d in range(WINDOW[0], WINDOW[1])
               if 0 <= j + d < n}
        latch = {}
        if j + 1 < n:
            for bit in range(3):
                if old[2 - bit] == new[2 - bit]:
                    continue
                used = [((counts[j + d] - 8) >> bit) & 1 if 8 <= counts[j + d] <= 15 else None
                        for d in (0, 1)]
                want = int(new[2 - bit])
                if used[0] == want:
                    latch[bit] = 0
                elif used[1] == want:
                    latch[bit] = 1
                else:
                    latch[bit] = None
        steps.append({"step": f"{old}->{new}", "eoc": j, "old": n_of(old), "new": n_of(new),
                      "counts": win, "latch": latch})
    wrong = []
    for j in range(1, n):
        ok = {n_of(preg[j]), n_of(preg[j - 1])}
        if counts[j] not in ok:
            wrong.append({"eoc": j, "count": counts[j], "allowed": sorted(ok)})
    latch = {}
    for bit in range(3):
        seen = {s["latch"][bit] for s in steps if bit in s["latch"]}
        latch[bit] = seen.pop() if len(seen) == 1 else ("varies" if seen else None)
    return {"steps": steps, "wrong": wrong, "latch": latch, "counts": counts, "p": preg}


def sampling_edges(t, clock, state, vdd, period, edge):
    """Edges of a cell's clock at which its m state is high (where that cell reads its p bit)."""
    e = crossings(t, clock, 0.5 * vdd, edge)
    e = e[e - 0.25 * period > t[0]]
    m = np.interp(e - 0.25 * period, t, state)
    return e[m > 0.5 * vdd]


def margins(t, w, eoc, steps, vdd, period):
    """For each step and changed bit: time from the new p at the cell to the next read of that
    bit, and from the read before it (ps)."""
    reads = {0: sampling_edges(t, w["v(dco)"], w["v(xdiv.xc1.m)"], vdd, period, "rise"),
             1: sampling_edges(t, w["v(xdiv.fo1)"], w["v(xdiv.m2)"], vdd, period, "fall"),
             2: sampling_edges(t, w["v(xdiv.fo2)"], w["v(xdiv.m3)"], vdd, period, "fall")}
    out = []
    for s in steps:
        j = s["eoc"]
        t0 = eoc[j]
        t1 = eoc[j + 1] if j + 1 < len(eoc) else t[-1]
        for bit in s["latch"]:
            new = s["step"].split("->")[1][2 - bit]
            try:
                ta = crossings(t, w[f"v(p{bit})"], 0.5 * vdd, "rise" if new == "1" else "fall",
                               t0, t1)[0]
            except MeasError as exc:
                raise PstepError(f"step {s['step']} at eoc {j}: p{bit} does not change "
                                 f"({exc})") from None
            r = reads[bit]
            after = r[r > ta]
            before = r[r <= ta]
            out.append({"step": s["step"], "eoc": j, "bit": bit,
                        "eoc_to_p_ps": (ta - t0) * 1e12,
                        "to_next_read_ps": (after[0] - ta) * 1e12 if after.size else None,
                        "from_last_read_ps": (ta - before[-1]) * 1e12 if before.size else None})
    return out


# ---------------------------------------------------------------------------- runs

def bits(value, n):
    return [(value >> i) & 1 for i in range(n)]


def deck_text(header, netlist, band, fine, t_stop, tmax, wave):
    """The design deck with the models, the cells, the codes and the transient filled in."""
    text = DECK.read_text()
    lines = text.splitlines()
    body = "\n".join(lines[1:])
    body = body.replace("$ROOT", str(ROOT))
    b, f = bits(band, 5), bits(fine, 9)
    codes = {r"^\.param band0=.*$": ".param " + " ".join(f"band{i}={b[i]}" for i in range(5)),
             r"^\.param fine0=.*$": ".param " + " ".join(f"fine{i}={f[i]}" for i in range(9)),
             r"^tran .*$": f"tran {tmax:.4g} {t_stop:.4g} 0 {tmax:.4g}",
             r"^wrdata .*$": f"wrdata {wave} {SAVE}"}
    for pat, new in codes.items():
        body, k = re.subn(pat, new, body, flags=re.M)
        if k != 1:
            raise PstepError(f"{DECK.name}: expected one line matching {pat!r}, found {k}")
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def ngspice(workdir, name, text):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    (workdir / f"{name}.sp").write_text(text)
    log = workdir / f"{name}.log"
    t = time.time()
    with open(log, "w") as fh:
        r = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, stdout=fh,
                           stderr=subprocess.STDOUT)
    out = log.read_text(errors="replace")
    bad = [ln for ln in out.splitlines()
           if ln.lower().startswith("error") or "simulation interrupted" in ln.lower()
           or "timestep too small" in ln.lower()]
    if r.returncode != 0 or bad:
        raise PstepError(f"ngspice run {name} failed (exit {r.returncode}): "
                         f"{'; '.join(bad[:3])}; see {log}")
    return time.time() - t


def dco_period(t, v, vdd, t0, need=8):
    d = crossings(t, v, 0.5 * vdd, "rise", t0=t0)
    if d.size < need:
        raise PstepError(f"the DCO gave {d.size} rises after {t0 * 1e9:.0f} ns")
    per = np.diff(d)
    p = float(np.median(per))
    if np.max(np.abs(per / p - 1)) > 0.05:
        raise PstepError("the DCO period varies by more than 5 % at a fixed code")
    return p


def frequency_at(header, netlist, workdir, vdd, band, fine, target):
    """DCO frequency at a code, over at least ten periods at 0.8 of the target."""
    name = f"search_b{band}_f{fine}"
    t_stop = SEARCH_LEAD_NS * 1e-9 + 12.0 / (0.8 * target)
    ngspice(workdir, name, deck_text(header, netlist, band, fine, t_stop, 20e-12,
                                     f"{name}_wave.txt"))
    w = read_wrdata(Path(workdir) / f"{name}_wave.txt")
    return 1.0 / dco_period(w["time"], column(w, "dco"), vdd, SEARCH_LEAD_NS * 1e-9, need=5)


def find_band(header, netlist, workdir, vdd, target, log):
    """The band whose frequency at fine 256 is nearest the target (bands rise with the code)."""
    lo, hi = 0, 31
    seen = {}
    while lo <= hi:
        mid = (lo + hi) // 2
        seen[mid] = frequency_at(header, netlist, workdir, vdd, mid, SEARCH_FINE, target)
        log(f"# search: band {mid} fine {SEARCH_FINE}: {seen[mid] / 1e6:.1f} MHz")
        if seen[mid] < target:
            lo = mid + 1
        else:
            hi = mid - 1
    best = min(seen, key=lambda b: abs(seen[b] - target))
    if abs(seen[best] / target - 1) > 0.06:
        raise PstepError(f"no band reaches {target / 1e6:.0f} MHz within 6 % at fine "
                         f"{SEARCH_FINE} (nearest {seen[best] / 1e6:.1f} MHz)")
    return best, seen[best]


def analyse_wave(path, vdd, t0=START_NS * 1e-9):
    """Counts, steps, latch counts, wrong counts and read margins from a p-step waveform."""
    w = read_wrdata(path)
    for k in SAVE.split():
        column(w, k)
    t = w["time"]
    h = 0.5 * vdd
    period = dco_period(t, w["v(dco)"], vdd, t0)
    eoc = crossings(t, w["v(eoc)"], h, "rise", t0=t0)
    fb = crossings(t, w["v(fb)"], h, "rise", t0=t0)
    pairs = pair_eoc_fb(eoc, fb, period)
    eoc = eoc[:len(pairs)]
    c_all = counts_from_fb(fb[pairs[0]:], period)
    preg = registered_p(t, [w["v(p0)"], w["v(p1)"], w["v(p2)"]], eoc, vdd)
    res = analyse(c_all, preg)
    res["margins"] = margins(t, w, eoc, res["steps"], vdd, period)
    res["f_mhz"] = 1e-6 / period
    res["eoc_fb_ps"] = float(np.median(fb[pairs] - eoc)) * 1e12
    return res


def run_step(header, netlist, workdir, vdd, band, fine, f_guess, tag, n_counts=N_COUNTS):
    t_stop = START_NS * 1e-9 + n_counts * 13.0 / f_guess
    tmax = 1.0 / (50 * f_guess)
    name = f"pstep_{tag}"
    dt = ngspice(workdir, name, deck_text(header, netlist, band, fine, t_stop, tmax,
                                          f"{name}_wave.txt"))
    res = analyse_wave(Path(workdir) / f"{name}_wave.txt", vdd)
    res.update({"band": band, "fine": fine, "run": name, "seconds": dt})
    kinds = {s["step"] for s in res["steps"]}
    missing = [k for k in STEPS if k not in kinds]
    if missing:
        raise PstepError(f"run {name}: no step {', '.join(missing)} in the record")
    return res


def measure_pstep(header, netlist, workdir, vdd, targets=TARGETS_HZ, codes=None, log=print,
                  n_counts=N_COUNTS):
    """The p-step bench at the corner the header gives, one run a DCO frequency. codes maps a
    target to a known (band, fine) and skips its band search.

    Returns {"runs": [per frequency: band, fine, f_mhz, steps (counts around each change and
    each changed bit's latch), wrong counts, margins], "p_latch": {bit: 0 or 1}}.
    A bit whose latch differs between steps or runs gets "varies". Raises PstepError when a
    run fails or a step is missing."""
    runs = []
    for f in targets:
        if codes and f in codes:
            band, fine = codes[f]
            f_found = f
        else:
            band, f_found = find_band(header, netlist, workdir, vdd, f, log)
            fine = SEARCH_FINE
        res = run_step(header, netlist, workdir, vdd, band, fine, f_found, f"{f / 1e6:.0f}",
                       n_counts)
        log(f"# run {res['run']}: band {band} fine {fine}, {res['f_mhz']:.1f} MHz, "
            f"{res['seconds']:.0f} s of ngspice")
        runs.append(res)
    latch = {}
    for bit in range(3):
        seen = {r["latch"][bit] for r in runs}
        latch[bit] = seen.pop() if len(seen) == 1 else "varies"
    return {"runs": runs, "p_latch": latch}


def table_lines(result):
    """The model's table lines (p_latch BIT COUNTS); refused unless every bit has one latch
    count of 0 or 1 over all runs."""
    lines = []
    for bit in range(3):
        v = result["p_latch"].get(bit)
        if v not in (0, 1):
            raise PstepError(f"p{bit}: latch count is {v} over the runs, not 0 or 1")
        lines.append(f"p_latch {bit} {v}")
    return lines


# ---------------------------------------------------------------------------- design bench

def corner_of(name):
    lim = tomllib.loads(LIMITS.read_text())
    for c in lim.get("corner", []):
        if c["name"] == name:
            return c
    raise PstepError(f"corner {name} is not in {LIMITS.relative_to(ROOT)}")


def design_inputs(corner, workdir, pdk_root):
    """Header and netlist for a plain ngspice run: the kit's combined library at the corner's
    section, its temperature and supply, the leaf cells and the kit's standard cells."""
    pdk = Path(pdk_root) / "sky130A"
    lib, cells = pdk / KIT_LIB, pdk / KIT_CELLS
    for p in (lib, cells):
        if not p.is_file():
            raise PstepError(f"{p}: not found")
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text(f".lib {lib} {corner['process']}\n.option seed=1\n"
                      f".temp {corner['temp']}\n.param vdd={corner['vdd']}\n")
    netlist = workdir / "cells.spice"
    netlist.write_text(f".include {cells}\n"
                       + "".join(f".include {ROOT / 'cells' / (c + '.spice')}\n" for c in LEAVES))
    return header, netlist


def record(corner, cmd, header, result):
    out = [f"# divider p step at {corner['name']}: kit sky130A combined models, section "
           f"{corner['process']}, {corner['temp']} C, {corner['vdd']} V; schematic",
           f"# command: {cmd}",
           "# ngspice run directly by benches/pstep.py on benches/blk_div_pstep.sp (the design deck "
           "has no bench entry for `signoff sim`)",
           "# header: " + " / ".join(Path(header).read_text().strip().splitlines()),
           "# count k is the count from the fb rise after the eoc that registers the new p",
           ""]
    for r in result["runs"]:
        out.append(f"run {r['run']}: DCO band {r['band']} fine {r['fine']}, {r['f_mhz']:.1f} MHz, "
                   f"eoc to fb {r['eoc_fb_ps']:.0f} ps")
        cols = list(range(WINDOW[0], WINDOW[1]))
        out.append(f"{'step':<10} {'old N':>5} {'new N':>5} "
                   + " ".join(f"{('k' + (f'{d:+d}' if d else '')):>4}" for d in cols)
                   + "  latch p2 p1 p0")
        for s in r["steps"]:
            lat = " ".join(f"{('-' if b not in s['latch'] else str(s['latch'][b])):>2}"
                           for b in (2, 1, 0))
            out.append(f"{s['step']:<10} {s['old']:>5} {s['new']:>5} "
                       + " ".join(f"{s['counts'].get(d, ''):>4}" for d in cols)
                       + f"        {lat}")
        out.append("counts from eoc 1 (the count after eoc 0 may follow the operating point): "
                   + " ".join(map(str, r["counts"][1:])))
        out.append(f"wrong counts: {len(r['wrong'])}"
                   + "".join(f"; eoc {x['eoc']}: {x['count']} (allowed {x['allowed']})"
                             for x in r["wrong"]))
        out.append("p at the cells, time from eoc, and to the next and from the last read of "
                   "its bit (ps):")
        for m in r["margins"]:
            nx = "-" if m["to_next_read_ps"] is None else f"{m['to_next_read_ps']:.0f}"
            ls = "-" if m["from_last_read_ps"] is None else f"{m['from_last_read_ps']:.0f}"
            out.append(f"  {m['step']:<10} eoc {m['eoc']:>2} p{m['bit']}: "
                       f"{m['eoc_to_p_ps']:.0f} after eoc, next read {nx}, last read {ls}")
        out.append("")
    try:
        out += table_lines(result)
    except PstepError as exc:
        out.append(f"no p_latch lines: {exc}")
    return "\n".join(out) + "\n"


def run_deck(deck, header, netlist, workdir):
    """A design deck at the corner: prints its `name = number` lines; a failed run or measure
    raises."""
    deck = Path(deck)
    lines = deck.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise PstepError(f"{deck}: no title line")
    text = (f"{lines[0]}\n.include {header}\n.include {netlist}\n"
            + "\n".join(lines[1:]).replace("$ROOT", str(ROOT)) + "\n")
    name = deck.stem
    dt = ngspice(workdir, name, text)
    return scan_log((Path(workdir) / f"{name}.log").read_text(errors="replace"), name), dt


def scan_log(out, name="deck"):
    """The `name = number` lines of an ngspice log; a failed measure or no figure raises."""
    bad = [ln for ln in out.splitlines()
           if re.search(r"^\s*meas .* failed!|out of interval|no such vector", ln, re.I)]
    if bad:
        raise PstepError(f"run {name}: {'; '.join(bad[:3])}")
    figs = []
    for ln in out.splitlines():
        m = re.fullmatch(r"\s*([A-Za-z_]\w*) = (\S+)\s*", ln)
        if m:
            try:
                v = float(m.group(2))
            except ValueError:
                raise PstepError(f"run {name}: {m.group(1)} is {m.group(2)!r}, not a number") from None
            if not np.isfinite(v):
                raise PstepError(f"run {name}: {m.group(1)} is not finite")
            figs.append(ln.strip())
    if not figs:
        raise PstepError(f"run {name}: printed no figures")
    return figs


def main(argv=None):
    ap = argparse.ArgumentParser(description="divider p-step design bench")
    ap.add_argument("--corner", required=True)
    ap.add_argument("--out", default=None)
    ap.add_argument("--record", default=None)
    ap.add_argument("--pdk-root", default=None)
    ap.add_argument("--deck", default=None)
    a = ap.parse_args(argv)
    pdk_root = a.pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("PDK_ROOT is not set")
    corner = corner_of(a.corner)
    default = ROOT / "build" / "pstep" / (a.corner + ("_" + Path(a.deck).stem if a.deck else ""))
    workdir = Path(a.out or default).resolve()
    header, netlist = design_inputs(corner, workdir, pdk_root)
    cmd = "python3 benches/pstep.py " + " ".join(shlex.quote(x) for x in
                                                  (argv if argv is not None else sys.argv[1:]))
    if a.deck:
        try:
            figs, dt = run_deck(a.deck, header, netlist, workdir)
        except (PstepError, MeasError) as exc:
            print(f"pstep: {exc}", file=sys.stderr)
            return 1
        print(f"# {a.deck} at {a.corner}: {dt:.0f} s of ngspice")
        print("\n".join(figs))
        return 0
    try:
        res = measure_pstep(header, netlist, workdir, corner["vdd"])
    except (PstepError, MeasError) as exc:
        print(f"pstep: {exc}", file=sys.stderr)
        return 1
    text = record(corner, cmd, header, res)
    print(text, end="")
    if a.record:
        Path(a.record).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

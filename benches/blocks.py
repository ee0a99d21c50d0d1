#!/usr/bin/env python3
"""coqtile blocks bench, a command bench of the sign-off tool.

    benches/run.py blocks      (or python3 benches/blocks.py, with the SIGNOFF_* variables set)

The blocks on transistors at the corner give the loop model's tables (tables.txt, and
tables_cold.txt and tables_hot.txt at -40 C and 125 C, in $SIGNOFF_DIR); the C++ model then
runs on them.  A failed simulation or an unmeasured figure makes it exit non-zero.
"""
import os
import re
import resource
import subprocess
import sys
import time
from datetime import date
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import MeasError  # noqa: E402
from meas.io import read_wrdata  # noqa: E402
from meas.edges import crossings  # noqa: E402
from meas.counter import window_frequencies, settling  # noqa: E402
from meas import isf as isfm  # noqa: E402
from meas import noise as noisem  # noqa: E402

F_TOP = 750e6
N_TOP = 15
FINES = (0, 128, 256, 384, 511)
COLD, HOT = -40.0, 125.0
PN_OFFSETS = (1e4, 1e5, 1e6, 1e7, 1e8)


class BenchError(Exception):
    pass


def say(msg):
    print(msg, flush=True)


def figure(name, value, run, kind="schematic"):
    if value is None or not np.isfinite(value):
        raise BenchError(f"figure {name} of run {run} was not measured")
    say(f"# {name}: run {run}, {kind}")
    say(f"{name} = {value:.6g}")


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"{name} is not set: run this through the sign-off tool")
    return v


class Corner:
    def __init__(self):
        self.name = env("SIGNOFF_CORNER")
        self.process = os.environ.get("SIGNOFF_PROCESS") or self.name
        self.vdd = float(env("SIGNOFF_VDD"))
        self.temp = float(env("SIGNOFF_TEMP"))
        self.header = Path(env("SIGNOFF_HEADER"))
        self.netlist = Path(env("SIGNOFF_NETLIST"))
        self.dir = Path(env("SIGNOFF_DIR"))
        self.dir.mkdir(parents=True, exist_ok=True)
        self.text = self.header.read_text()
        temps = re.findall(r"(?im)^\s*\.temp\s+(\S+)\s*$", self.text)
        if len(temps) != 1:
            raise BenchError(f"{self.header}: expected one .temp line, found {len(temps)}")
        if float(temps[0]) != self.temp:
            raise BenchError(f"{self.header}: .temp {temps[0]} but SIGNOFF_TEMP={self.temp}")

    def header_at(self, temp=None, klu=True):
        """The corner's header, at another temperature and/or without KLU."""
        if temp is None and klu:
            return self.header
        text = self.text
        tag = []
        if temp is not None:
            text = re.sub(r"(?im)^\s*\.temp\s+\S+\s*$", f".temp {temp:g}", text)
            tag.append(f"t{temp:g}")
        if not klu:
            opts = re.findall(r"(?im)^\s*\.opt\w*\s.*$", text)
            text = re.sub(r"(?im)^(\s*\.opt\w*\s.*?)\bklu\b", r"\1", text)
            if any("klu" in o.lower() for o in re.findall(r"(?im)^\s*\.opt\w*\s.*$", text)):
                raise BenchError(f"{self.header}: could not take klu out of {opts}")
            tag.append("noklu")
        path = self.dir / f"header_{'_'.join(tag)}.spice"
        path.write_text(text)
        return path


SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n"
def spiceinit(folder):
    """.spiceinit in the run folder, replaced whole and only when it differs (the loop bench
    runs ngspice side by side in one folder)."""
    path = Path(folder) / ".spiceinit"
    if path.is_file() and path.read_text() == SPICEINIT:
        return
    tmp = path.with_name(f".spiceinit.{os.getpid()}")
    tmp.write_text(SPICEINIT)
    os.replace(tmp, path)


BAD = ("error", "simulation interrupted", "timestep too small", "singular matrix",
       "convergence", "failed")


def bad_lines(lines, allow=()):
    out = []
    for ln in lines:
        low = ln.strip().lower()
        # ngspice goes on to true gmin and source stepping after this one, and says so
        # with an error if they fail too
        if any(a in low for a in allow) or "dynamic gmin stepping failed" in low:
            continue
        if any(b in low for b in BAD) and "echo" not in low:
            out.append(ln.strip())
    return out


class Spice:
    """One ngspice process in pipe mode: the deck is read once and driven by
    commands, so a block that costs seconds to expand is expanded once."""

    def __init__(self, c, name, text):
        self.c, self.name = c, name
        spiceinit(c.dir)
        (c.dir / f"{name}.sp").write_text(text)
        self.log = open(c.dir / f"{name}.log", "w")
        self.n = 0
        self.t0 = time.time()
        self.p = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=c.dir, text=True,
                                  stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                  stderr=subprocess.STDOUT, bufsize=1)
        self.cmd("echo loaded")

    def cmd(self, text, allow=()):
        self.n += 1
        mark = f"@@{self.name}:{self.n}@@"
        try:
            self.p.stdin.write(text.strip() + f"\necho {mark}\n")
            self.p.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"ngspice run {self.name} ended early; see {self.log.name}")
        lines = []
        while True:
            ln = self.p.stdout.readline()
            if not ln:
                self.log.write("".join(lines))
                self.log.flush()
                raise BenchError(f"ngspice run {self.name} ended early; see {self.log.name}")
            if ln.strip().endswith(mark) and "echo" not in ln:
                break
            lines.append(ln)
        # the operating-point listing that each transient prints is cut short in the log
        kept = lines if len(lines) < 400 else lines[:40] + ["...\n"] + lines[-200:]
        self.log.write("".join(kept))
        self.log.flush()
        bad = bad_lines(lines, allow)
        if bad:
            raise BenchError(f"ngspice run {self.name}: {'; '.join(bad[:3])}; see {self.log.name}")
        return lines

    def values(self, text):
        """Run commands whose output holds `name = number` lines; return them."""
        vals = {}
        for ln in self.cmd(text):
            m = re.match(r"\s*([A-Za-z_][\w\[\]().]*)\s*=\s*([-+0-9.eE]+)\s*$", ln)
            if m:
                vals[m.group(1).lower()] = float(m.group(2))
        return vals

    def close(self):
        try:
            self.p.stdin.write("quit\n")
            self.p.stdin.flush()
        except BrokenPipeError:
            pass
        rest = self.p.stdout.read()
        self.log.write(rest)
        self.log.close()
        rc = self.p.wait()
        if rc != 0:
            raise BenchError(f"ngspice run {self.name} exited with {rc}")
        say(f"# run {self.name}: {time.time() - self.t0:.0f} s of ngspice")


def models(header, c):
    return f".include {header}\n.include {c.netlist}\n"


def parents(*names):
    return "".join(f".include {ROOT / 'cells' / (n + '.spice')}\n" for n in names)


def bits(value, n):
    return [(value >> i) & 1 for i in range(n)]


def pwl(points):
    return "[ " + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + " ]"


def wave(c, name):
    return read_wrdata(c.dir / name)


# DCO

def dco_deck(c, header, title):
    s = [f"* {title}", models(header, c).rstrip(), parents("dco").rstrip(),
         f"v_vdda vdda_src 0 {c.vdd}", "r_vdda vdda_src vdda 0.5", "vvssa vssa 0 0",
         "* code bits through 1 kohm, the order of a kit buffer's output resistance"]
    s += [f"vb{i} b{i}s 0 0\nrb{i} b{i}s b{i} 1k" for i in range(5)]
    s += [f"vf{i} f{i}s 0 pwl(0 0 1 0)\nrf{i} f{i}s f{i} 1k" for i in range(9)]
    s += ["xdco b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 f8 out vdda vssa dco",
          "* load: the clock gate's CLK pin and the divider's first cell (kit stand-ins), 10 fF of wire",
          "cw_out out 0 10f",
          "xlcg out vssa vssa vdda vdda lcg sky130_fd_sc_hd__inv_1",
          "xldiv out vssa vssa vdda vdda ldiv sky130_fd_sc_hd__buf_2",
          "* the ring starts from a kick, not from its metastable operating point",
          ".ic v(xdco.xring.r1)=0",
          ".end"]
    return "\n".join(s) + "\n"


def set_band(sp, c, band):
    sp.cmd("\n".join(f"alter vb{i} dc = {c.vdd * b}" for i, b in enumerate(bits(band, 5))))


def set_fine_steps(sp, c, codes, starts, edge=50e-12):
    """Fine code codes[k] from starts[k] on, with 50 ps edges."""
    lines = []
    for i in range(9):
        pts = [(0.0, c.vdd * bits(codes[0], 9)[i])]
        for code, t in zip(codes[1:], starts[1:]):
            v = c.vdd * bits(code, 9)[i]
            pts += [(t, pts[-1][1]), (t + edge, v)]
        pts.append((1.0, pts[-1][1]))
        lines.append(f"alter @vf{i}[pwl] = {pwl(pts)}")
    sp.cmd("\n".join(lines))


def run_tran(sp, tmax, tstop, out, nets):
    sp.cmd(f"tran {tmax:.4e} {tstop:.4e} 0 {tmax:.4e}\n"
           f"wrdata {out} {' '.join(nets)}")


def rises(c, w, net="v(out)", t0=None):
    return crossings(w["time"], w[net], c.vdd / 2, "rise", t0=t0)


def dco_table(c, temp, tag, full=None):
    """f(band, fine) at the five fine codes of every band, one transient a band.
    With full = (f1, f2), only the bands expected (from the two bands below)
    to reach into f1..f2 get five codes, the others fine 0 and 511."""
    header = c.header if temp == c.temp else c.header_at(temp)
    sp = Spice(c, f"dco_{tag}", dco_deck(c, header, f"coqtile blocks: DCO table at {temp:g} C"))
    sp.cmd("set wr_singlescale\nset wr_vecnames\noption numdgt=12")
    f_lo, f_hi = 150e6, 700e6
    table = {}
    try:
        for band in range(32):
            codes = FINES
            if full is not None and band >= 2:
                lo_b, hi_b = table[band - 1][0], table[band - 1][511]
                step_b = lo_b - table[band - 2][0]
                if lo_b + step_b > full[1] or hi_b + step_b < full[0]:
                    codes = (0, 511)
            set_band(sp, c, band)
            name = f"dco_{tag}_b{band}.txt"
            for attempt in range(2):
                t_meas = 3.2 / f_lo
                starts, windows, t = [], [], 0.0
                for k in range(len(codes)):
                    # the first code waits for the bias to settle from the operating point
                    t_set = 9e-9 if k == 0 else (4e-9 if len(codes) > 2 else 5e-9)
                    starts.append(t)
                    windows.append((t + t_set, t + t_set + t_meas))
                    t += t_set + t_meas
                set_fine_steps(sp, c, codes, starts)
                run_tran(sp, 1 / (50 * f_hi), t, name, ["v(out)"])
                sp.cmd("destroy all")
                edges = rises(c, wave(c, name))
                try:
                    f = window_frequencies(edges, windows)
                    break
                except MeasError:
                    # slower than the band below suggested (the first band, or a cold corner):
                    # once more with windows and a time step for the rate it ran at
                    late = edges[edges > 5e-9]
                    if attempt or late.size < 2:
                        raise
                    f_seen = (late.size - 1) / (late[-1] - late[0])
                    say(f"# run dco_{tag}: band {band} ran near {f_seen / 1e6:.0f} MHz, below the "
                        f"{f_lo / 1e6:.0f} MHz its windows were set for; run again")
                    f_lo, f_hi = 0.7 * f_seen, 2.0 * f_seen
            table[band] = dict(zip(codes, f))
            (c.dir / name).unlink()
            if f[-1] > f_hi:
                say(f"# run dco_{tag}: band {band} reached {f[-1] / 1e6:.0f} MHz, above the "
                    f"{f_hi / 1e6:.0f} MHz its time step was set for (< 50 steps a cycle)")
            step = f[-1] - table[band - 1][511] if band else 0.2 * f[-1]
            f_lo, f_hi = 0.97 * f[0], f[-1] + 1.6 * max(step, 0.02 * f[-1])
    finally:
        sp.close()
    return table


def band_for(table, f_target):
    """The band whose mid-fine point lies nearest f_target (among bands with
    all five fine codes), the fine code that gives f_target there (quadratic
    through the five points) and the gain there in Hz a code."""
    full = [b for b in table if len(table[b]) == len(FINES)]
    band = min(full, key=lambda b: abs(table[b][256] - f_target))
    f = [table[band][x] for x in FINES]
    coef, root = fine_for(FINES, f, f_target)
    if root is None:
        raise BenchError(f"{f_target / 1e6:.0f} MHz lies outside band {band} "
                         f"({f[0] / 1e6:.1f}-{f[-1] / 1e6:.1f} MHz)")
    return band, int(round(root)), float(np.polyval(np.polyder(coef), root))


def fine_for(fines, freqs, f_target):
    """The quadratic through one band's (fine, Hz) points, and the fine code in 0..511 where
    it gives f_target (None when it gives it nowhere there)."""
    coef = np.polyfit(fines, freqs, 2)
    roots = [r.real for r in np.roots(coef - np.array([0, 0, f_target]))
             if abs(r.imag) < 1e-9 and 0 <= r.real <= 511]
    return coef, (roots[0] if roots else None)


def say_table(table, run):
    say(f"# run {run}: band: MHz at fine " + " ".join(str(x) for x in FINES))
    for b, row in table.items():
        say(f"#   {b:2d}: " + " ".join(f"{row[x] / 1e6:8.2f}" if x in row else f"{'-':>8}"
                                      for x in FINES))


# TDC

def tdc_comparators():
    """(inp, inn, clk, instance) of the comparator behind each q[k] in the parent tdc."""
    text = (ROOT / "cells" / "tdc.spice").read_text().replace("\n+", " ")
    m = re.search(r"(?ims)^\.subckt\s+tdc\s.*?^\.ends", text)
    if not m:
        raise BenchError("cells/tdc.spice holds no .subckt tdc")
    comps = {}
    for ln in m.group(0).splitlines():
        w = ln.split()
        if len(w) == 9 and w[0].lower().startswith("x") and w[-1].lower() == "tdc_comp":
            q = re.fullmatch(r"q(\d+)", w[4].lower())
            if q:
                comps[int(q.group(1))] = tuple(w[1:4]) + (w[0].lower(),)
    if sorted(comps) != list(range(32)):
        raise BenchError("cells/tdc.spice: expected one tdc_comp driving each of q0..q31, "
                         f"found {sorted(comps)}")
    return [comps[k] for k in range(32)]


QS = [f"q{k}" for k in range(32)]


def macro_supply(c, name="vdd"):
    """A supply pin as the macro sees it: 0.5 ohm and 1 nH, and the 200 pF of decap inside."""
    return [f"v_{name} {name}_src 0 {c.vdd}", f"r_{name} {name}_src {name}_l 0.5",
            f"l_{name} {name}_l {name} 1n", f"xdc1 {name} 0 decap", f"xdc2 {name} 0 decap"]


def tdc_deck(c, header, title):
    return "\n".join([
        f"* {title}", models(header, c).rstrip(), parents("tdc").rstrip(),
        *macro_supply(c),
        "* ref and fb: 60 ps edges into kit buffers standing for the receiver's and the retime flop's drivers",
        f"vref rs 0 pulse(0 {c.vdd} 1 60p 60p 1n 2)", "rref rs r0 50",
        f"vfb fs 0 pulse(0 {c.vdd} 1 60p 60p 1n 2)", "rfb fs f0 50",
        "xdr r0 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2",
        "xdf f0 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2",
        "* the PFD loads ref and fb as in the macro; lead into a kit inverter standing for the logic",
        "xpfd ref fb up dn lead vdd 0 pfd",
        "xll lead 0 0 vdd vdd ll sky130_fd_sc_hd__inv_1",
        f"ven ens 0 {c.vdd}", "ren ens en 1k",
        "xdut ref fb en " + " ".join(QS) + " vdd 0 tdc",
        "* each q into a kit inverter standing for the logic's input",
        *[f"xl{k} q{k} 0 0 vdd vdd ql{k} sky130_fd_sc_hd__inv_1" for k in range(32)],
        "* every latch starts at q = 0; at ff plain Newton fails after 100 iterations, so the",
        "* operating point goes straight to gmin stepping; bypass skips devices whose terminals",
        "* have not moved (40 % faster, the 16th threshold unchanged at tt)",
        ".nodeset " + " ".join(f"v(q{k})=0 v(xdut.qb{k})={c.vdd}" for k in range(32)),
        ".options noopiter bypass=1",
        ".end"]) + "\n"


class Tdc:
    """Conversions one at a time, each a transient from the rested operating
    point, so that no conversion inherits the line's or the latches' state
    from the one before (conversions 2.4 ns apart read thresholds up to 14 ps
    off); each next error is chosen from the codes so far.  Each conversion
    is read 2.7 ns after fb, with fb high two DCO periods at 750 MHz as in the
    macro: near its threshold a comparator follows the moving taps for over
    1 ns before it latches (read at 1.2 ns, the thresholds at ss came out 50 ps high)."""

    TMAX = 20e-12
    READ = 2.7e-9
    FB_HIGH = 2 / F_TOP

    def __init__(self, c, temp, tag):
        self.c, self.tag = c, tag
        header = c.header if temp == c.temp else c.header_at(temp)
        comps = tdc_comparators()
        self.clocks = [comp[2] for comp in comps]
        self.names = [comp[3] for comp in comps]
        self.sp = Spice(c, f"tdc_{tag}", tdc_deck(c, header, f"coqtile blocks: TDC at {temp:g} C"))
        self.sp.cmd("save v(ref) v(fb) " + " ".join(f"v({q})" for q in QS) + " "
                    + " ".join(f"v(xdut.{n}.sa) v(xdut.{n}.sb)" for n in self.names) + " "
                    + " ".join(f"v(xdut.{k})" for k in self.clocks))
        self.conversions = []
        self.sources = []
        self.d_stop = None

    def convert(self, e_src):
        """One conversion, fb's source e_src after ref's: returns the error at the
        inputs, the q bits, and which comparators were undecided at the read
        (q off its rails, or sa and sb less than a quarter of the supply apart
        on its side)."""
        c, h = self.c, self.c.vdd / 2
        t_ref = 0.1e-9 + max(0.0, -e_src)
        t_fb = t_ref + e_src
        t_end = t_fb + self.READ
        self.sp.cmd(f"alter @vref[pulse] = [ 0 {c.vdd} {t_ref:.6e} 60p 60p {t_end - t_ref + 1e-9:.4e} 1 ]\n"
                    f"alter @vfb[pulse] = [ 0 {c.vdd} {t_fb:.6e} 60p 60p {self.FB_HIGH:.4e} 1 ]\n"
                    f"tran {self.TMAX:.3e} {t_end:.6e} 0 {self.TMAX:.3e}")
        vals = self.sp.values(
            f"meas tran tr when v(ref)={h} rise=1\n"
            f"meas tran tf when v(fb)={h} rise=1\n"
            "let last = length(time) - 1\n"
            + "\n".join(f"print v({q})[last]" for q in QS) + "\n"
            + "\n".join(f"print v(xdut.{n}.sa)[last] v(xdut.{n}.sb)[last]" for n in self.names))
        e = vals["tf"] - vals["tr"]
        v = np.array([vals[f"v({q})[last]"] for q in QS])
        d = np.array([vals[f"v(xdut.{n}.sb)[last]"] - vals[f"v(xdut.{n}.sa)[last]"]
                      for n in self.names])
        if self.d_stop is None:
            ck = self.sp.values("\n".join(f"meas tran ck{k} when v(xdut.{clk})={h} rise=1"
                                          for k, clk in enumerate(self.clocks)))
            self.d_stop = max(ck[f"ck{k}"] for k in range(32)) - vals["tf"]
            say(f"# run tdc_{self.tag}: fb to the latest comparator clock "
                f"{self.d_stop * 1e12:.0f} ps")
        self.sp.cmd("destroy all")
        decided = ((d > 0.25 * c.vdd) & (v > 0.8 * c.vdd)) | ((d < -0.25 * c.vdd) & (v < 0.2 * c.vdd))
        undecided = ~decided
        q = (v > h).astype(int)
        self.conversions.append((e, q, undecided))
        self.sources.append(e_src)
        return e, q, undecided

    def source_for(self, e):
        """The fb source delay expected to give error e at the inputs, from the
        conversions so far (the drivers add a few ps that vary with e)."""
        ein = np.array([x[0] for x in self.conversions])
        src = np.array(self.sources)
        order = np.argsort(ein)
        ein, src = ein[order], src[order]
        if e <= ein[0]:
            return e - (ein[0] - src[0])
        if e >= ein[-1]:
            return e - (ein[-1] - src[-1])
        return float(np.interp(e, ein, src))

    def brackets(self):
        """Per comparator: the highest error it read as 0 and the lowest it read
        as 1 (an undecided one closes both at its error)."""
        lo, hi = np.full(32, -np.inf), np.full(32, np.inf)
        for e, q, und in self.conversions:
            lo = np.where(und | (q == 0), np.maximum(lo, e), lo)
            hi = np.where(und | (q == 1), np.minimum(hi, e), hi)
        return lo, hi

    def codes(self, step=15e-12, limit=120):
        """Conversions aimed at each code not read yet: between the nearest
        conversions below and above it in proportion to their codes, or a
        step beyond the last one outside them.  Ends when every code has been
        read or its neighbours lie within 0.5 ps of each other, so that every
        threshold is bracketed by the codes beside it."""
        gone = set()
        for _ in range(limit):
            seen = {int(q.sum()) for _, q, und in self.conversions if not und.any()}
            todo = [k for k in range(33) if k not in seen and k not in gone]
            if not todo:
                return
            k = todo[0]
            nav = [(e, q.sum() + (0.5 if und.any() else 0.0)) for e, q, und in self.conversions]
            if not nav:
                self.convert(0.0)
                continue
            below = [x for x in nav if x[1] < k]
            above = [x for x in nav if x[1] > k]
            lo_x, hi_x = min(nav), max(nav)
            s = (hi_x[0] - lo_x[0]) / (hi_x[1] - lo_x[1]) if hi_x[1] > lo_x[1] else step
            if below and above:
                (ea, ca), (eb, cb) = max(below), min(above)
                if eb - ea < 0.5e-12:
                    gone.add(k)
                    continue
                e = ea + float(np.clip((k - ca) / (cb - ca), 0.2, 0.8)) * (eb - ea)
            elif below:
                ea, ca = max(below)
                e = ea + (k - ca + (k == 32)) * s
            else:
                eb, cb = min(above)
                e = eb - (cb - k + (k == 0)) * s
            if abs(e) > 450e-12:
                raise BenchError(f"run tdc_{self.tag}: code {k} not reached within 450 ps")
            self.convert(self.source_for(e))
        raise BenchError(f"run tdc_{self.tag}: codes not all read in {limit} conversions")

    def refine(self, tol, only=None, limit=400):
        """Halve the widest bracket of the chosen comparators until every one is
        within tol; each conversion narrows whatever brackets it falls in."""
        only = list(range(32)) if only is None else list(only)
        tries = {}
        for _ in range(limit):
            lo, hi = self.brackets()
            width = hi[only] - lo[only]
            if np.max(width) <= tol:
                return lo, hi
            k = only[int(np.argmax(width))]
            if not (np.isfinite(lo[k]) and np.isfinite(hi[k])):
                raise BenchError(f"run tdc_{self.tag}: threshold {k + 1} has no bracket")
            if lo[k] > hi[k]:
                raise BenchError(f"run tdc_{self.tag}: comparator {k} read 1 below an error it "
                                 f"read as 0 ({hi[k] * 1e12:.2f} < {lo[k] * 1e12:.2f} ps)")
            # a conversion that misses the bracket (the drivers' delay moved) is tried again
            # nearer its middle, at most four times for one bracket
            key = (k, lo[k], hi[k])
            tries[key] = tries.get(key, 0) + 1
            if tries[key] > 4:
                raise BenchError(f"run tdc_{self.tag}: cannot place a conversion inside the "
                                 f"{(hi[k] - lo[k]) * 1e12:.2f} ps bracket of threshold {k + 1}")
            self.convert(self.source_for(0.5 * (lo[k] + hi[k])))
        raise BenchError(f"run tdc_{self.tag}: thresholds not within {tol * 1e12:.1f} ps "
                         f"after {limit} conversions")

    def locate(self, k, guess, lsb, limit=12):
        """Conversions until comparator k has read both a 0 and a 1; each next
        error is moved by the code's distance from k, in codes of lsb."""
        x = guess
        for _ in range(limit):
            lo, hi = self.brackets()
            if np.isfinite(lo[k]) and np.isfinite(hi[k]):
                return
            e, q, _ = self.convert(self.source_for(x) if self.conversions else x)
            code = int(q.sum())
            move = (k + 0.5 - code) * lsb
            if q[k] and move > -0.5 * lsb:
                move = -0.5 * lsb
            if not q[k] and move < 0.5 * lsb:
                move = 0.5 * lsb
            x = e + move
        raise BenchError(f"run tdc_{self.tag}: threshold {k + 1} not found in {limit} conversions")

    def check(self, thresholds, tol=1e-12):
        """Decisions of every comparator in every conversion against the
        thresholds: how many disagree by more than tol, and how many were made."""
        miss = total = 0
        for e, q, undecided in self.conversions:
            want = (e >= thresholds).astype(int)
            ok = ~undecided
            miss += int(np.sum((want != q) & ok & (np.abs(e - thresholds) > tol)))
            total += int(np.sum(ok))
        return miss, total

    def close(self):
        self.sp.close()


ANCHORS = (0, 15, 31)


NEAR = range(11, 20)


def tdc_search(t, tol_anchor, near, far, anchors=ANCHORS):
    """The brackets of tdc_thresholds on converter t, the mean step, and the
    conversions the codes took. far None leaves the thresholds outside the
    anchors and NEAR in the brackets the codes left."""
    t.codes()
    n_codes = len(t.conversions)
    lo, hi = t.refine(tol_anchor, only=anchors)
    step = (hi[31] + lo[31] - hi[0] - lo[0]) / 62
    t.refine(near * step, only=NEAR)
    if far is not None:
        lo, hi = t.refine(far * step)
    else:
        lo, hi = t.brackets()
        if not (np.all(np.isfinite(lo)) and np.all(np.isfinite(hi))):
            raise BenchError(f"run tdc_{t.tag}: a threshold has no bracket after the codes")
    return lo, hi, step, n_codes


def tdc_thresholds(c, temp, tag, tol_anchor=2e-12, near=0.55, far=1.1, anchors=ANCHORS):
    """The 32 thresholds, each the middle of its bracket: every code read
    (which brackets each threshold by the codes beside it), then the 1st,
    16th and 32nd halved to tol_anchor, the 12th to 20th (the codes the
    loop visits in lock and after a 100 ps step) to `near` of a mean step
    and the rest to `far` (far None: as the codes left them, within about a
    step).  So the step, span and zero are within 1 ps, the
    thresholds near the zero within about a quarter of a step (4 ps at tt)
    and the others within about half a step; the transient's own error is
    about 2 ps (the 16th moved 1.9 ps between 20 and 10 ps time steps).
    anchors names the thresholds halved to tol_anchor."""
    t = Tdc(c, temp, tag)
    try:
        lo, hi, step, n_codes = tdc_search(t, tol_anchor, near, far, anchors)
        width = hi - lo
        tol = 0.5 * far * step if far is not None else 0.5 * float(np.max(width))
        miss, total = t.check(0.5 * (lo + hi), tol)
    finally:
        t.close()
    th = 0.5 * (lo + hi)
    und = sum(int(x[2].any()) for x in t.conversions)
    say(f"# run tdc_{tag}: {n_codes} conversions for the codes and {len(t.conversions) - n_codes} "
        f"halving; thresholds {', '.join(str(k + 1) for k in anchors)} within "
        f"{tol_anchor * 0.5e12:.1f} ps, 12-20 within "
        f"{np.max(width[list(NEAR)]) * 0.5e12:.1f} ps, the rest within {np.max(width) * 0.5e12:.1f} "
        f"ps; {und} conversions with an undecided comparator; {miss} of {total} comparator "
        f"decisions disagree with the thresholds by more than {tol * 1e12:.1f} ps")
    return th


def tdc_scaled(c, temp, tag, th_ref, tol=4e-12):
    """Thresholds at another temperature from the corner's: the 1st, 16th and
    32nd are bisected to within tol / 2 (2 ps), and the rest follow the corner's
    pattern stretched piecewise linearly between them.  Every comparator
    decision seen on the way is checked against the result."""
    t = Tdc(c, temp, tag)
    lsb = (th_ref[31] - th_ref[0]) / 31
    try:
        for k in ANCHORS:
            t.locate(k, th_ref[k], lsb)
        lo, hi = t.refine(tol, only=ANCHORS)
    finally:
        t.close()
    anchors = 0.5 * (lo + hi)[list(ANCHORS)]
    th = np.empty(32)
    for k0, k1 in ((0, 15), (15, 31)):
        a0, a1 = anchors[ANCHORS.index(k0)], anchors[ANCHORS.index(k1)]
        r0, r1 = th_ref[k0], th_ref[k1]
        ks = np.arange(k0, k1 + 1)
        th[ks] = a0 + (th_ref[ks] - r0) * (a1 - a0) / (r1 - r0)
    miss, total = t.check(th)
    say(f"# run tdc_{tag}: {len(t.conversions)} conversions; thresholds 1, 16, 32 bisected "
        f"({', '.join(f'{x * 1e12:.1f}' for x in anchors)} ps), the rest scaled from the corner's; "
        f"{miss} of {total} comparator decisions disagree with them by more than 1 ps")
    return th



# divider, PFD and receiver

def macro_supplies(c):
    """vdd (200 pF of decap) and vdda (100 pF), each through 0.5 ohm and 1 nH."""
    return [f"v_vdd vdd_src 0 {c.vdd}", "r_vdd vdd_src vdd_l 0.5", "l_vdd vdd_l vdd 1n",
            "xdc1 vdd 0 decap", "xdc2 vdd 0 decap",
            f"v_vdda vdda_src 0 {c.vdd}", "r_vdda vdda_src vdda_l 0.5", "l_vdda vdda_l vdda 1n",
            "xdc3 vdda 0 decap", "vvss vss 0 0", "vvssa vssa 0 0"]


def divider_delays(c, band, fine):
    """DCO at its 750 MHz codes, divider at N = 15, output buffer: the DCO edge
    to fb delay and eoc's lead on fb, and the count between fb edges."""
    b, f = bits(band, 5), bits(fine, 9)
    text = "\n".join([
        "* coqtile blocks: DCO, divider at N = 15 and output buffer",
        models(c.header, c).rstrip(), parents("dco", "divider").rstrip(),
        *macro_supplies(c),
        *[f"vb{i} b{i} 0 {c.vdd * b[i]}" for i in range(5)],
        *[f"vf{i} f{i} 0 {c.vdd * f[i]}" for i in range(9)],
        *[f"vp{i} p{i} 0 {c.vdd}" for i in range(3)],
        "ven clk_en 0 0",
        "xdco b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 f8 dco_out vdda vssa dco",
        "xdiv dco_out p0 p1 p2 eoc fb vdd vss divider",
        "xob dco_out clk_en clk_out vdd vss outbuf",
        "* the clock spine: 3-section RC, 300 fF, 50 ohm",
        "rw1 clk_out sp1 16.7", "cw1 sp1 0 100f", "rw2 sp1 sp2 16.7", "cw2 sp2 0 100f",
        "rw3 sp2 sp3 16.7", "cw3 sp3 0 100f",
        "* eoc into the logic and fb into the PFD and TDC: kit inverters stand in",
        "xleoc eoc vss vss vdd vdd nleoc sky130_fd_sc_hd__inv_1",
        "xlfb fb vss vss vdd vdd nlfb sky130_fd_sc_hd__inv_1",
        "* a ring node and the DCO's output held low for the operating point, which at ff",
        "* does not converge from the ring's mid-rail point",
        ".ic v(xdco.xring.r1)=0 v(dco_out)=0",
        ".end"]) + "\n"
    sp = Spice(c, "divider", text)
    try:
        sp.cmd("set wr_singlescale\nset wr_vecnames\noption numdgt=12")
        run_tran(sp, 1 / (50 * F_TOP), 56e-9, "divider.txt", ["v(dco_out)", "v(eoc)", "v(fb)"])
    finally:
        sp.close()
    w = wave(c, "divider.txt")
    clk = rises(c, w, "v(dco_out)")
    fb = rises(c, w, "v(fb)", t0=10e-9)
    eoc = rises(c, w, "v(eoc)")
    if len(fb) < 2:
        raise BenchError(f"run divider: {len(fb)} fb edges after 10 ns, need 2")
    counts = [int(np.sum((clk > a) & (clk <= b))) for a, b in zip(fb[:-1], fb[1:])]
    if any(n != N_TOP for n in counts):
        raise BenchError(f"run divider: {counts} DCO cycles between fb edges, {N_TOP} expected")
    d_fb = [x - clk[clk < x][-1] for x in fb]
    lead = [x - eoc[eoc < x][-1] for x in fb if np.any(eoc < x)]
    if not lead:
        raise BenchError("run divider: no eoc rise before an fb rise")
    f_dco = (len(clk[clk > 10e-9]) - 1) / np.ptp(clk[clk > 10e-9])
    say(f"# run divider: DCO at {f_dco / 1e6:.1f} MHz (band {band}, fine {fine}); "
        f"{len(fb)} fb edges, {N_TOP} cycles apart")
    return float(np.median(d_fb)), float(np.median(lead))


def pfd_lead(c):
    """The error at which lead changes, by bisection over single comparisons
    (each from the rested operating point)."""
    text = "\n".join([
        "* coqtile blocks: PFD sign",
        models(c.header, c).rstrip(), *macro_supply(c),
        f"vref rs 0 pulse(0 {c.vdd} 1 60p 60p 1n 2)", "rref rs r0 50",
        f"vfb fs 0 pulse(0 {c.vdd} 1 60p 60p 1n 2)", "rfb fs f0 50",
        "xdr r0 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2",
        "xdf f0 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2",
        "xdut ref fb up dn lead vdd 0 pfd",
        "* lead into the logic's input, ref and fb into the TDC: kit stand-ins",
        "xll lead 0 0 vdd vdd ll sky130_fd_sc_hd__inv_1",
        "xlr ref 0 0 vdd vdd lr sky130_fd_sc_hd__buf_2",
        "xlf fb 0 0 vdd vdd lf sky130_fd_sc_hd__buf_2",
        ".end"]) + "\n"
    sp = Spice(c, "pfd", text)
    h = c.vdd / 2

    def compare(e_src):
        t_ref = 0.3e-9 + max(0.0, -e_src)
        t_fb = t_ref + e_src
        t_end = max(t_ref, t_fb) + 1.5e-9
        v = sp.values(f"alter @vref[pulse] = [ 0 {c.vdd} {t_ref:.6e} 60p 60p 1n 1 ]\n"
                      f"alter @vfb[pulse] = [ 0 {c.vdd} {t_fb:.6e} 60p 60p 1n 1 ]\n"
                      f"tran 5p {t_end:.6e} 0 5p\n"
                      f"meas tran tr when v(ref)={h} rise=1\n"
                      f"meas tran tf when v(fb)={h} rise=1\n"
                      "let last = length(time) - 1\nprint v(lead)[last]")
        sp.cmd("destroy all")
        lead = v["v(lead)[last]"]
        if 0.2 * c.vdd < lead < 0.8 * c.vdd:
            return v["tf"] - v["tr"], None
        return v["tf"] - v["tr"], int(lead > h)

    try:
        lo_src, hi_src = -30e-12, 30e-12
        e_lo, s_lo = compare(lo_src)
        e_hi, s_hi = compare(hi_src)
        if s_lo != 0 or s_hi != 1:
            raise BenchError(f"run pfd: lead {s_lo} at {e_lo * 1e12:.1f} ps and {s_hi} at "
                             f"{e_hi * 1e12:.1f} ps; 0 then 1 expected (1 when ref leads)")
        while e_hi - e_lo > 0.25e-12:
            mid = 0.5 * (lo_src + hi_src)
            e, s = compare(mid)
            if s is None:
                e_lo = e_hi = e
                break
            if s:
                hi_src, e_hi = mid, e
            else:
                lo_src, e_lo = mid, e
    finally:
        sp.close()
    return 0.5 * (e_lo + e_hi)


def ref_rx(c):
    """Receiver delay (pad to ref, rising) from a 50 ohm source with 0.5 ns
    edges into the 1 pF pad, and the path's jitter estimated from .noise at
    the Schmitt trigger's rising trip point over the pad's slew there."""
    loads = ["* ref into the PFD's flop and the TDC splitter, refb into the logic's clock buffer:",
             "* kit stand-ins and their wires",
             "xl1 ref vdd vdd vss vss vdd vdd lq sky130_fd_sc_hd__dfrtp_1",
             "xl2 ref vss vss vdd vdd ls sky130_fd_sc_hd__buf_2", "cw_ref ref vss 6f",
             "xl3 refb vss vss vdd vdd lb sky130_fd_sc_hd__buf_2", "cw_refb refb vss 4f"]
    text = "\n".join([
        "* coqtile blocks: reference receiver",
        models(c.header, c).rstrip(), *macro_supply(c), "vvss vss 0 0",
        f"vpad src 0 pulse(0 {c.vdd} 2n 0.5n 0.5n 9.5n 20n)", "rsrc src pad 50", "cpad pad 0 1p",
        "xdut pad ref refb vdd vss ref_rx", *loads, ".end"]) + "\n"
    sp = Spice(c, "ref_rx", text)
    try:
        sp.cmd("set wr_singlescale\nset wr_vecnames\noption numdgt=12")
        run_tran(sp, 5e-12, 25e-9, "ref_rx.txt", ["v(pad)", "v(ref)", "v(refb)"])
    finally:
        sp.close()
    w = wave(c, "ref_rx.txt")
    t = w["time"]
    h = c.vdd / 2
    pad = crossings(t, w["v(pad)"], h, "rise")[0]
    ref = crossings(t, w["v(ref)"], h, "rise", t0=pad)[0]
    delay = ref - pad
    # the pad's slope where the trigger trips, taken half the receiver's delay before ref crosses
    i = np.searchsorted(t, ref - 0.5 * delay)
    slew = float(np.gradient(w["v(pad)"], t)[i])
    return delay, slew, text


def ref_jitter(c, text, slew):
    """Input-referred noise of the receiver's Schmitt trigger (its output s)
    just below its rising trip point, on the lower branch."""
    text = re.sub(r"(?m)^vpad src 0 pulse\(.*$", f"vpad src 0 dc 0 ac 1 pwl(0 0 1n 0 21n {c.vdd})", text)
    text = text.replace(models(c.header, c), models(c.header_at(klu=False), c))
    # the Schmitt trigger holds either state here: its output (s) and the chain are set low
    text = text.replace(".end\n", ".nodeset v(ref)=0 v(refb)={0:g} v(xdut.s)={0:g} v(xdut.y)=0 "
                        "v(xdut.z)={0:g}\n.end\n".format(c.vdd))
    sp = Spice(c, "ref_rx_noise", text)
    h = c.vdd / 2
    try:
        sp.cmd("set wr_singlescale\nset wr_vecnames\noption numdgt=12")
        v = sp.values(f"tran 10p 22n 0 10p\nmeas tran tup when v(ref)={h} rise=1\n"
                      "meas tran vtp find v(pad) at=tup")
        sp.cmd("destroy all")
        # a ramp reads the trip late (the trigger regenerates slowly near it): the DC sweep
        # below the ramp's reading finds the lower branch's last point.  gmin stepping may give
        # up at the jump itself, which the sweep then steps over.
        lo = v["vtp"] - 0.4
        sp.cmd(f"dc vpad {lo:.4f} {v['vtp']:.4f} 2m\nwrdata ref_rx_dc.txt v(ref)",
               allow=("gmin stepping failed",))
        d = read_wrdata(c.dir / "ref_rx_dc.txt", scale="v-sweep")
        if d["v-sweep"].size < 150:
            raise BenchError(f"run ref_rx_noise: the DC sweep gave {d['v-sweep'].size} points")
        up = np.flatnonzero(d["v(ref)"] > h)
        if up.size == 0 or up[0] < 3:
            raise BenchError("run ref_rx_noise: no rising trip inside the DC sweep")
        v_bias = float(d["v-sweep"][up[0] - 2])
        sp.cmd("destroy all")
        op = sp.values(f"alter vpad dc = {v_bias:.5f}\nop\nprint v(ref)")
        if op["v(ref)"] > 0.2 * c.vdd:
            raise BenchError(f"run ref_rx_noise: at {v_bias:.3f} V the receiver's operating point "
                             "is not on the lower branch")
        # the chain after the trigger sits at its rails here: the trigger's own output (s)
        # carries the gain, and its input-referred noise is the path's
        sp.cmd("destroy all\nnoise v(xdut.s) vpad dec 20 1e3 2e10\nsetplot noise1\n"
               "let gain = onoise_spectrum / inoise_spectrum\n"
               "wrdata ref_rx_noise.txt inoise_spectrum gain")
    finally:
        sp.close()
    n = read_wrdata(c.dir / "ref_rx_noise.txt", scale="frequency")
    sig = noisem.crossing_jitter(n["frequency"], n["inoise_spectrum"], n["gain"], slew)
    say(f"# run ref_rx_noise: trip {v_bias + 0.004:.3f} V (DC), noise at {v_bias:.3f} V; "
        f"pad slew {slew / 1e9:.2f} V/ns at the trip; the noise deck's options are the header's "
        "without klu (KLU breaks .noise)")
    return sig


# DCO phase noise: impulse sensitivity from charge kicks, node noise from .noise

RING = ("r1", "r2", "r3")
RAILS = ("vsp", "vsn")
KICK_Q = 10e-15
KICK_W = 8e-12


def ring_nodes():
    """The ring's nodes and starved rails must be nets of dco_ring: a kick or a
    hold on a name that is not there would land on a floating node of its own.
    Returns the drain and source of each transistor of dco_ring by instance."""
    text = (ROOT / "cells" / "dco_ring.spice").read_text()
    nets, fets = set(), {}
    for ln in text.splitlines():
        w = ln.split()
        if w and w[0].lower().startswith(("x", "c", "r", "m")) and not ln.startswith("*"):
            nets.update(x.lower() for x in w[1:5])
            if len(w) > 5 and "fet" in w[5].lower():
                fets[w[0].lower()] = (w[1].lower(), w[3].lower())
    missing = [n for n in RING + RAILS if n not in nets]
    if missing:
        raise BenchError(f"cells/dco_ring.spice has no net {', '.join(missing)}: the phase "
                         "noise estimate kicks and holds the ring's nodes and rails by name")
    return fets


def kick_plan(t_start, period):
    """(node, time, edges left out after it) of every kick: 30 on r1 five cycles
    apart, then 8 on each rail eight cycles apart (a rail's charge drains over
    a few cycles), each at the next phase of its set."""
    plan, t = [], t_start
    for node, n, gap, skip in (("r1", 30, 5, 3), ("vsp", 8, 8, 6), ("vsn", 8, 8, 6)):
        for j in range(n):
            plan.append((node, t + (j / n) * period, skip))
            t += gap * period
        t += period
    return plan, t + 4 * period


def kick_source(node, times, current):
    pts = [(0.0, 0.0)]
    for t in times:
        pts += [(t, 0.0), (t + 1e-12, current), (t + 1e-12 + KICK_W, current),
                (t + 2e-12 + KICK_W, 0.0)]
    body = " ".join(f"{t:.6e} {v:.6g}" for t, v in pts)
    return f"ik_{node} 0 xdco.xring.{node} pwl({body})"


def dco_isf(c, band, fine, f_est):
    """One transient at the 750 MHz codes, 200 steps a cycle: the shift each
    kick leaves on the output's edges, and the node voltages over one clean
    cycle before the first kick."""
    ring_nodes()
    period = 1 / f_est
    t_start = 15e-9
    plan, t_end = kick_plan(t_start, period)
    current = KICK_Q / (KICK_W + 1e-12)
    text = dco_deck(c, c.header, "coqtile blocks: DCO charge kicks at the 750 MHz codes")
    text = text.replace(".end\n", "* charge kicks, 10 fC each (8 ps at 1.1 mA), into a ring node and the rails\n"
                        + "\n".join(kick_source(n, [t for m, t, _ in plan if m == n], current)
                                    for n in ("r1",) + RAILS) + "\n.end\n")
    sp = Spice(c, "dco_isf", text)
    nets = ["v(out)"] + [f"v(xdco.xring.{n})" for n in RING + RAILS]
    try:
        sp.cmd("set wr_singlescale\nset wr_vecnames\noption numdgt=14")
        set_band(sp, c, band)
        set_fine_steps(sp, c, [fine], [0.0])
        run_tran(sp, period / 200, t_end, "dco_isf.txt", nets)
    finally:
        sp.close()
    w = wave(c, "dco_isf.txt")
    out = rises(c, w, t0=8e-9)
    kt = np.array([t for _, t, _ in plan])
    skip = np.array([k for _, _, k in plan])
    shifts, t_period, rms = isfm.kick_shifts(out, kt + 0.5 * KICK_W, skip=skip, need=2)
    ph = isfm.phases(kt + 0.5 * KICK_W, out)
    node = np.array([n for n, _, _ in plan])
    h = {n: (ph[node == n], shifts[node == n] / KICK_Q) for n in ("r1",) + RAILS}
    say(f"# run dco_isf: {len(kt)} kicks of {KICK_Q * 1e15:.0f} fC; period {t_period * 1e12:.2f} ps; "
        f"fit residual {rms * 1e15:.1f} fs rms; shift per kick (ps): "
        + " ".join(f"{x * 1e12:+.2f}" for x in shifts))
    if np.max(np.abs(shifts)) < 10 * rms:
        raise BenchError("run dco_isf: the kicks' shifts do not stand out of the fit's residual")
    # bias over one clean cycle before the first kick, and each ring node's lag behind r1
    t = w["time"]
    r0 = out[(out > t_start - 4 * t_period) & (out < t_start - 2 * t_period)][0]
    mid = {n: 0.5 * (w["v(xdco.xring.vsp)"] + w["v(xdco.xring.vsn)"]) for n in RING}
    lag = {}
    for n in RING:
        up = crossings(t, w[f"v(xdco.xring.{n})"] - mid[n], 0.0, "rise", t0=r0)
        lag[n] = ((up[0] - r0) / t_period) % 1.0
    return dict(h=h, period=t_period, w=w, r0=r0, lag=lag)


def noise_deck(c, band, fine):
    b, f = bits(band, 5), bits(fine, 9)
    hold = []
    for k, n in enumerate(RING + RAILS):
        hold += [f"vs_{n} xdco.xring.{n} h_{n} 0", f"vh_{n} h_{n} 0 dc 0{' ac 1' if k == 0 else ''}"]
    chain = [f"hg_{n} g{k + 1} g{k} vs_{n} 1" for k, n in enumerate(RING + RAILS)]
    chain[0] = chain[0].replace(" g0 ", " 0 ")
    return "\n".join([
        "* coqtile blocks: DCO node noise, ring nodes and rails held at a bias point of the cycle",
        models(c.header_at(klu=False), c).rstrip(), parents("dco").rstrip(),
        f"v_vdda vdda_src 0 {c.vdd}", "r_vdda vdda_src vdda 0.5", "vvssa vssa 0 0",
        *[f"vb{i} b{i} 0 {c.vdd * b[i]}" for i in range(5)],
        *[f"vf{i} f{i} 0 {c.vdd * f[i]}" for i in range(9)],
        "xdco b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 f8 out vdda vssa dco",
        "cw_out out 0 10f",
        "xlcg out vssa vssa vdda vdda lcg sky130_fd_sc_hd__inv_1",
        "xldiv out vssa vssa vdda vdda ldiv sky130_fd_sc_hd__buf_2",
        "* holds: 0 V sense in series with the bias; the noise current into a node flows into its hold",
        *hold,
        "* g = sum of h(node) x current into the node: the rate of the edges' excess time",
        *chain,
        "rg g5 0 1g",
        ".end"]) + "\n"


def dco_phase_noise(c, band, fine, isf, phases_n=20):
    """L(f) at the 750 MHz codes: .noise at phases_n bias points of the cycle,
    each device's share summed with the sign of its path (meas.noise)."""
    def path_sign(source, gain):
        # a ring transistor's drain current leaves its drain and enters its source, both
        # held; every other device reaches g only through the rails, whose sensitivity
        # keeps one sign over the cycle
        m = re.match(r"onoise\.m\.xdco\.xring\.(x\w+)\.", source)
        if not m or m.group(1) not in fets:
            return 1.0
        drain, src = fets[m.group(1)]
        return -1.0 if gain.get(src, 0.0) - gain.get(drain, 0.0) < 0 else 1.0

    def label(name):
        s = re.sub(r"^onoise[._](m\.|r\.)?(xdco\.)?", "", name)
        return re.sub(r"\.msky130_fd_pr__\w+$", "", s)

    T, w, r0 = isf["period"], isf["w"], isf["r0"]
    t = w["time"]
    r1_ph, r1_h = isf["h"]["r1"]
    fets = ring_nodes()
    for n in RAILS:
        h = isf["h"][n][1]
        if not (np.all(h > 0) or np.all(h < 0)):
            raise BenchError(f"run dco_isf: the sensitivity of rail {n} changes sign over the "
                             "cycle, so a bias device's path to the edges has no one sign")
    sp = Spice(c, "dco_noise", noise_deck(c, band, fine))
    psd, sign, blind, names = [], [], [], None
    try:
        sp.cmd("set wr_singlescale\nset wr_vecnames\noption numdgt=12")
        for m in range(phases_n):
            x = m / phases_n
            tm = r0 + x * T
            cmd, gain = [], {}
            for n in RING + RAILS:
                cmd.append(f"alter vh_{n} dc = {float(np.interp(tm, t, w[f'v(xdco.xring.{n})'])):.6f}")
            for n in RING:
                # ring node n lags r1 by its share of the cycle: its sensitivity is r1's, shifted
                gain[n] = isfm.periodic(r1_ph, r1_h, [x - isf["lag"][n]])[0]
            for n in RAILS:
                gain[n] = isfm.periodic(*isf["h"][n], [x])[0]
            cmd += [f"alter @hg_{n}[gain] = {gain[n]:.6e}" for n in RING + RAILS]
            sp.cmd("\n".join(cmd))
            whole = f"dco_noise_{m}_sources.txt"
            sp.cmd(f"noise v(g5) vh_r1 dec 10 1e3 1e10 1\nsetplot noise1\n"
                   f"wrdata dco_noise_{m}.txt onoise_spectrum\nwrdata {whole} all\ndestroy all")
            f, s = noisem.read_spectrum(c.dir / f"dco_noise_{m}.txt")
            fs, src = noisem.read_sources(c.dir / whole)
            if not np.allclose(fs, f, rtol=1e-9):
                raise BenchError(f"{whole}: its frequencies are not those of dco_noise_{m}.txt")
            (c.dir / whole).unlink()
            if names is None:
                names = sorted(src)
            elif sorted(src) != names:
                raise BenchError(f"{whole}: the noise sources differ from the first phase's")
            psd.append([src[k] ** 2 for k in names])
            sign.append([path_sign(k, gain) for k in names])
            blind.append(s ** 2)
    finally:
        sp.close()
    psd = np.transpose(np.array(psd), (1, 0, 2))
    sign = np.array(sign).T
    f0 = 1 / T
    pn = noisem.phase_noise(f, psd, f0, PN_OFFSETS, fw=5e9, sign=sign)
    bound = noisem.phase_noise(f, np.array(blind), f0, [1e6], fw=5e9)[0]
    share = np.array([noisem.dxdt_psd_sources(f, p[None], g[None], 1e6, 5e9)
                      for p, g in zip(psd, sign)])
    top = np.argsort(share)[::-1][:8]
    say("# run dco_noise: nodes r1, r2, r3, vsp, vsn held at 20 bias points of the cycle; the "
        "deck's options are the header's without klu (KLU breaks .noise); ring nodes r2 and r3 take "
        "r1's sensitivity shifted by their lag ("
        + ", ".join(f"{isf['lag'][n]:.3f}" for n in RING) + " of a cycle); "
        f"{len(names)} sources, each summed over the cycle with the sign of its path "
        f"(all taken as one process: {bound:.1f} dBc/Hz at 1 MHz)")
    say("# run dco_noise: shares of S_dxdt at 1 MHz: "
        + ", ".join(f"{label(names[k])} {100 * share[k] / share.sum():.0f} %" for k in top))
    return f0, pn


def dco_extras(c, band, fine):
    """Settling after a 128-code fine step at the 750 MHz band, and the
    frequency's change for +-1 % on vdda."""
    lo, hi = max(0, fine - 64), min(511, fine + 64)
    sp = Spice(c, "dco_extras", dco_deck(c, c.header, "coqtile blocks: DCO settling and supply"))
    tmax = 1 / (50 * 1.2 * F_TOP)
    try:
        sp.cmd("set wr_singlescale\nset wr_vecnames\noption numdgt=12")
        set_band(sp, c, band)
        set_fine_steps(sp, c, [lo, hi], [0.0, 18e-9])
        run_tran(sp, tmax, 33e-9, "dco_step.txt", ["v(out)"])
        sp.cmd("destroy all")
        f = {}
        set_fine_steps(sp, c, [fine], [0.0])
        for k, scale in (("up", 1.01), ("down", 0.99)):
            sp.cmd(f"alter v_vdda dc = {c.vdd * scale:.6f}")
            run_tran(sp, tmax, 16e-9, f"dco_{k}.txt", ["v(out)"])
            sp.cmd("destroy all")
            f[k] = window_frequencies(rises(c, wave(c, f"dco_{k}.txt")), [(10e-9, 16e-9)])[0]
    finally:
        sp.close()
    st = settling(rises(c, wave(c, "dco_step.txt"), t0=10e-9), 18.025e-9)
    say(f"# run dco_extras: fine {lo} -> {hi} at band {band}: {st['f_before'] / 1e6:.2f} -> "
        f"{st['f_after'] / 1e6:.2f} MHz; vdda +1 %: {f['up'] / 1e6:.2f} MHz, -1 %: "
        f"{f['down'] / 1e6:.2f} MHz")
    sens = (f["up"] - f["down"]) / (0.5 * (f["up"] + f["down"])) * 100 / 2
    return st["tau"], sens


# tables

def table_lines(c, temp, r, note, scope="all"):
    """The model's tables; scope "trajectory" leaves out the rows a trajectory never reads
    (p latch, phase noise, reference jitter, supply sensitivity)."""
    out = [f"# tables for the loop model, {c.name} ({c.process} models, {c.vdd:g} V, "
           f"{temp:g} C), schematic: written by benches/run.py blocks on {date.today()}"]
    out += [f"# {x}" for x in note]
    if scope != "all":
        out.append(f"scope {scope}")
    out.append(f"corner {c.name} {c.process} {c.vdd:g} {temp:g}")
    for b in range(32):
        for fc, fr in sorted(r["dco"].get(b, {}).items()):
            out.append(f"dco {b} {fc} {fr / 1e6:.4f}")
    out.append(f"dco_settle_ns {r['settle'] * 1e9:.4f}")
    out.append(f"kfine_khz {r['kfine'] / 1e3:.3f}")
    for k in range(32):
        out.append(f"tdc_threshold {k + 1} {r['th'][k] * 1e12:.2f}")
    out.append(f"tdc_zero_ps {r['th'][15] * 1e12:.2f}")
    out.append(f"pfd_lead_ps {r['pfd'] * 1e12:.2f}")
    out.append(f"div_fb_delay_ns {r['d_fb'] * 1e9:.4f}")
    out.append(f"div_eoc_lead_ns {r['d_eoc'] * 1e9:.4f}")
    out.append(f"ref_rx_delay_ns {r['rx'] * 1e9:.4f}")
    if scope == "trajectory":
        return "\n".join(out) + "\n"
    for bit, n in sorted(r.get("p_latch", {}).items()):
        out.append(f"p_latch {bit} {n}")
    for hz, l in zip(PN_OFFSETS, r["pn"]):
        out.append(f"dco_pn {hz:g} {l:.2f}")
    out.append(f"ref_jitter_ps {r['ref_jitter'] * 1e12:.4f}")
    out.append(f"dco_vdda_pct_per_pct {r['vdda']:.4f}")
    return "\n".join(out) + "\n"


def with_kit_cells(c, deck, name):
    """The configuration's netlist, plus the kit cells a bench deck uses that it
    does not carry (the netlist holds only the cells the blocks use), taken
    from the kit's cell library."""
    have = set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", c.netlist.read_text()))
    want = set(re.findall(r"sky130_fd_sc_hd__\w+", deck))
    need = sorted(w for w in want if w not in have)
    if not need:
        return c.netlist
    lib = Path(env("PDK_ROOT")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = lib.read_text()
    out = [f".include {c.netlist}"]
    for cell in need:
        m = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", text)
        if not m:
            raise BenchError(f"the kit's cell library has no {cell}")
        out.append(m.group(0))
    path = c.dir / name
    path.write_text("\n".join(out) + "\n")
    say(f"# {name}: the configuration's netlist and the kit cells {', '.join(need)} from {lib}")
    return path


def p_latch(c, table):
    """Latch counts of the p bits from the divider's p-step bench, when it is
    there, at this corner's codes for its target frequencies."""
    if not (ROOT / "benches" / "pstep.py").exists():
        say("# p_latch: benches/pstep.py is not there, so the tables carry no p_latch lines")
        return {}
    sys.path.insert(0, str(ROOT / "benches"))
    import pstep
    # the fastest rate leaves a new p the least time; the design runs in runs/ cover 400 MHz too
    targets = (max(pstep.TARGETS_HZ),)
    codes = {}
    for f in targets:
        band, fine, _ = band_for(table, f)
        codes[f] = (band, fine)
    netlist = with_kit_cells(c, Path(pstep.DECK).read_text(), "pstep_netlist.spice")
    try:
        res = pstep.measure_pstep(str(c.header), str(netlist), str(c.dir), c.vdd,
                                  targets=targets, codes=codes, log=say,
                                  n_counts=pstep.FIRST_ROUND_COUNTS)
        lines = pstep.table_lines(res)
    except pstep.PstepError as err:
        raise BenchError(f"the divider's p-step bench: {err}")
    say("# p_latch: from the divider's p-step bench (benches/pstep.py) at this corner")
    return {int(ln.split()[1]): int(ln.split()[2]) for ln in lines}


# the model

def run_model(c):
    mk = ROOT / "model" / "model.mk"
    if not mk.exists():
        say("# model: model/model.mk is missing, so the model is not built and its rows "
            "(bw_min_mhz, peaking_db, jitter_ps, ...) are not measured")
        return False
    build = c.dir / "model"
    r = subprocess.run(["make", "-s", "-f", str(mk), f"MODEL_BUILD={build}", "model-bin"],
                       cwd=ROOT, capture_output=True, text=True)
    binary = build / "coqtile_model"
    if r.returncode != 0 or not binary.exists():
        raise BenchError(f"building the model failed (exit {r.returncode}): "
                         f"{r.stdout[-600:]} {r.stderr[-600:]}")
    cmd = [str(binary), "--tables", "tables.txt", "--cold", "tables_cold.txt",
           "--hot", "tables_hot.txt", "--rows"]
    if os.environ.get("COQTILE_FROM") or os.environ.get("COQTILE_TO"):
        cmd += ["--from", env("COQTILE_FROM"), "--to", env("COQTILE_TO")]
    say(f"# model: {' '.join(cmd[1:])}")
    r = subprocess.run(cmd, cwd=c.dir, capture_output=True, text=True)
    for ln in r.stdout.splitlines():
        if ln.startswith("#") or re.match(r"^\s*[A-Za-z_]\w*\s*=\s*\S+\s*$", ln):
            say(ln)
    (c.dir / "model.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise BenchError(f"the model exited with {r.returncode}: {r.stderr[-600:]}")
    return True


def main(argv=None):
    try:
        return bench()
    except (BenchError, MeasError) as err:
        print(f"# blocks bench failed: {err}", flush=True)
        return 1


def measure_corner(c):
    """Every block at the corner: the figures, and the rows of tables.txt."""
    r = {}
    tab = dco_table(c, c.temp, "cor")
    say_table(tab, "dco_cor")
    band, fine, kf = band_for(tab, F_TOP)
    r.update(dco=tab, kfine=kf, band=band)
    figure("dco_band_750", band, "dco_cor")
    figure("dco_fine_750", fine, "dco_cor")
    figure("kfine_khz", kf / 1e3, "dco_cor")
    r["settle"], r["vdda"] = dco_extras(c, band, fine)
    figure("dco_settle_ns", r["settle"] * 1e9, "dco_extras")
    figure("dco_vdda_pct_per_pct", r["vdda"], "dco_extras")

    isf = dco_isf(c, band, fine, F_TOP)
    h = isf["h"]["r1"][1]
    figure("isf_rms_ps_per_fc", float(np.sqrt(np.mean(h ** 2))) * 1e-3, "dco_isf")
    figure("isf_mean_ps_per_fc", float(np.mean(h)) * 1e-3, "dco_isf")
    for n in RAILS:
        figure(f"isf_{n}_mean_ps_per_fc", float(np.mean(isf["h"][n][1])) * 1e-3, "dco_isf")
    _, r["pn"] = dco_phase_noise(c, band, fine, isf)
    for hz, l in zip(PN_OFFSETS, r["pn"]):
        figure(f"dco_pn_{hz / 1e3:g}khz_dbc", l, "dco_noise (estimate)")

    th = tdc_thresholds(c, c.temp, "cor")
    r["th"] = th
    figure("tdc_step_ps", (th[31] - th[0]) / 31 * 1e12, "tdc_cor")
    figure("tdc_zero_ps", th[15] * 1e12, "tdc_cor")
    figure("tdc_min_bin_ps", float(np.min(np.diff(th))) * 1e12, "tdc_cor")
    figure("tdc_max_bin_ps", float(np.max(np.diff(th))) * 1e12, "tdc_cor")

    r["d_fb"], r["d_eoc"] = divider_delays(c, band, fine)
    figure("div_fb_delay_ns", r["d_fb"] * 1e9, "divider")
    figure("div_eoc_lead_ns", r["d_eoc"] * 1e9, "divider")
    r["pfd"] = pfd_lead(c)
    figure("pfd_lead_ps", r["pfd"] * 1e12, "pfd")
    r["rx"], slew, rx_text = ref_rx(c)
    figure("ref_rx_delay_ns", r["rx"] * 1e9, "ref_rx")
    r["ref_jitter"] = ref_jitter(c, rx_text, slew)
    figure("ref_jitter_ps", r["ref_jitter"] * 1e12, "ref_rx_noise (estimate)")
    r["p_latch"] = p_latch(c, tab)
    return r


ESTIMATE = ("dco_pn and ref_jitter_ps are estimates: the DCO's impulse sensitivity from charge "
            "kicks with .noise at the cycle's bias points, and the receiver's input noise over its slew")


def write_tables(path):
    """The corner's tables (no cold or hot ones) measured afresh and written to path."""
    c = Corner()
    r = measure_corner(c)
    Path(path).write_text(table_lines(c, c.temp, r, [ESTIMATE]))


def read_curve(path):
    """A band's `dco BAND FINE MHZ` lines, as a table of that band alone."""
    tab = {}
    for ln in Path(path).read_text().splitlines():
        w = ln.split()
        try:
            if len(w) != 4 or w[0] != "dco":
                raise ValueError
            tab.setdefault(int(w[1]), {})[int(w[2])] = float(w[3]) * 1e6
        except ValueError:
            raise BenchError(f"{path}: unreadable line {ln!r}") from None
    if len(tab) != 1 or sorted(next(iter(tab.values()))) != list(FINES):
        raise BenchError(f"{path}: one band at fine {', '.join(map(str, FINES))} expected")
    return tab


def write_trajectory_tables(path, curve):
    """What the model's --trajectory reads at the corner: the DCO curve of the band of 750 MHz
    that the loop bench's presets measured (with the divider and output buffer, the curve that
    settle's DCO is fitted to), and, measured here, its settling, the TDC thresholds, and the
    divider, PFD and receiver delays."""
    c = Corner()
    r = {}
    tab = read_curve(curve)
    say_table(tab, "presets")
    band, fine, kf = band_for(tab, F_TOP)
    r.update(dco=tab, kfine=kf)
    r["settle"], _ = dco_extras(c, band, fine)
    # the thresholds outside 12-20 as the codes left them (within about a step): the loop's
    # trajectory meets them only in acquisition and at the step's peak. The 1st and 32nd are
    # not halved, because no row here reads the step or the span
    r["th"] = tdc_thresholds(c, c.temp, "cor", far=None, anchors=(15,))
    r["d_fb"], r["d_eoc"] = divider_delays(c, band, fine)
    r["pfd"] = pfd_lead(c)
    r["rx"], _, _ = ref_rx(c)
    Path(path).write_text(table_lines(c, c.temp, r, [
        f"for the model's trajectory at 750 MHz: the dco rows are the loop bench's presets curve "
        f"of band {band} alone"], scope="trajectory"))


def bench():
    c = Corner()
    t_all = time.time()
    say(f"# coqtile blocks bench at {c.name}: {c.process} models, {c.vdd:g} V, {c.temp:g} C; "
        "every block figure is schematic")
    r = measure_corner(c)
    (c.dir / "tables.txt").write_text(table_lines(c, c.temp, r, [ESTIMATE]))
    say(f"# tables.txt written in {c.dir}")

    near = (0.75 * 600e6, 1.25 * F_TOP)
    for temp, tag in ((COLD, "cold"), (HOT, "hot")):
        if temp == c.temp:
            say(f"# tables_{tag}.txt: the corner is at {temp:g} C, so its tables are the corner's")
            (c.dir / f"tables_{tag}.txt").write_text(table_lines(c, temp, r, [ESTIMATE]))
            continue
        say(f"# tables_{tag}.txt: dco and tdc rows at {temp:g} C from decks whose header has its "
            f".temp line replaced; the other rows are the corner's ({c.temp:g} C)")
        tab_t = dco_table(c, temp, tag, full=near)
        say_table(tab_t, f"dco_{tag}")
        _, _, kf_t = band_for(tab_t, F_TOP)
        figure(f"kfine_{tag}_khz", kf_t / 1e3, f"dco_{tag}")
        th_t = tdc_scaled(c, temp, tag, r["th"])
        figure(f"tdc_step_{tag}_ps", (th_t[31] - th_t[0]) / 31 * 1e12, f"tdc_{tag}")
        figure(f"tdc_zero_{tag}_ps", th_t[15] * 1e12, f"tdc_{tag}")
        rt = dict(r, dco=tab_t, kfine=kf_t, th=th_t)
        (c.dir / f"tables_{tag}.txt").write_text(table_lines(c, temp, rt, [
            f"dco and tdc rows at {temp:g} C: five fine codes at the bands reaching into "
            f"{near[0] / 1e6:.0f}-{near[1] / 1e6:.0f} MHz, fine 0 and 511 elsewhere; the 1st, 16th "
            "and 32nd thresholds bisected and the rest scaled from the corner's; every other row "
            "is the corner's"]))

    ngspice_min = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60
    figure("blocks_ngspice_cpu_min", ngspice_min, "all ngspice runs")
    if not run_model(c):
        raise BenchError("the model is not built yet, so the model's rows are not measured")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("bench_cpu_min", (cpu.ru_utime + cpu.ru_stime) / 60, "all")
    figure("bench_run_min", (time.time() - t_all) / 60, "all")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

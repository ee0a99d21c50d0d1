#!/usr/bin/env python3
"""coqtile loop bench (a command bench of the sign-off tool).

    benches/run.py loop            CI's loop bench: preset measurement, then the runs "settle"
                                   and "tran10" in place of the whole transistor loop
    COQTILE_LOOP=whole benches/run.py loop
                                   the whole transistor loop (what `make loop` runs)
    COQTILE_CYCLES=75 benches/run.py whole-analysis 3
                                   the analysis alone of a whole run's waveform left in
                                   $SIGNOFF_DIR (first active cycle 3), no simulation

It runs at the corner the sign-off tool gives (SIGNOFF_CORNER, SIGNOFF_VDD, ...), takes the
kit models from $SIGNOFF_HEADER and the leaf cells from $SIGNOFF_NETLIST, works in
$SIGNOFF_DIR, and prints `name = number` lines; lines starting with '#' say which run made
each figure. It exits non-zero when a simulation fails or a figure can't be measured.

Runs (architecture, "Benches and the model"):
  presets  DCO + divider + output buffer on transistors at a few codes: the band and fine code
           for 750 MHz at this corner, the fine gain, and the divider's delays.
  settle   the loop from the preset start (fine + 20 codes, fb 300 ps late, wide gear) with a
           behavioural DCO and divider fitted to the presets run; reference receiver, PFD, TDC
           and the boundary to the logic on transistors; the logic Verilated through d_cosim.
           Lock, lock cycle, static phase error (cycles 140-160), the 100 ps reference step at
           cycle 90 (counted only if lock held 32 cycles before it).
  tran10   every block on transistors, started in lock from settle's final codes with fb 40 ps
           late, ten reference cycles: the count N each cycle, a correction of the right sign,
           reference spur and power.
  whole    every block on transistors from the preset start, 165 reference cycles: all figures.
"""
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import MeasError  # noqa: E402
from meas.io import read_wrdata  # noqa: E402
from meas.edges import crossings  # noqa: E402
from meas.thermo import decode  # noqa: E402
from meas.phase import error_trajectory  # noqa: E402
from meas.lock import lock_state  # noqa: E402
from meas.spur import ref_spur, worst_spur  # noqa: E402
from meas.power import mean_power_mw  # noqa: E402

FREF = 50e6
TREF = 1.0 / FREF
N_LOOP = 15                 # the loop bench runs at 750 MHz (architecture, R4)
F_TARGET = N_LOOP * FREF
FINE_START_OFFSET = 20      # preset fine + 20 codes
PHASE_START_PS = 300.0      # fb 300 ps late at the first comparison
STEP_CYCLE = 90             # 100 ps reference phase step
STEP_PS = 100.0
WINDOW = (140, 160)         # static error, spur, power (architecture, R4)
N_CYCLES = 165
T0 = 10e-9                  # first reference rise


class BenchError(Exception):
    pass


def env(name):
    v = os.environ.get(name)
    if not v:
        raise BenchError(f"{name} is not set: run this through the sign-off tool")
    return v


class Corner:
    def __init__(self):
        self.name = env("SIGNOFF_CORNER")
        self.vdd = float(env("SIGNOFF_VDD"))
        self.header = env("SIGNOFF_HEADER")
        self.netlist = env("SIGNOFF_NETLIST")
        self.dir = Path(env("SIGNOFF_DIR"))


def say(msg):
    print(msg, flush=True)


def figure(name, value, run):
    if value is None or not np.isfinite(value):
        raise BenchError(f"figure {name} of run {run} was not measured")
    say(f"# {name}: from run {run}")
    say(f"{name} = {value:.6g}")


# ----------------------------------------------------------------------------- ngspice

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n"


def ngspice(c, name, text):
    """Run one deck in the corner's folder; a failed run raises."""
    (c.dir / ".spiceinit").write_text(SPICEINIT)
    deck = c.dir / f"{name}.sp"
    deck.write_text(text)
    log = c.dir / f"{name}.log"
    t = time.time()
    with open(log, "w") as fh:
        r = subprocess.run(["ngspice", "-b", deck.name], cwd=c.dir, stdout=fh,
                           stderr=subprocess.STDOUT)
    dt = time.time() - t
    out = log.read_text(errors="replace")
    bad = [ln for ln in out.splitlines()
           if ln.lower().startswith("error") or "simulation interrupted" in ln.lower()
           or "timestep too small" in ln.lower()]
    if r.returncode != 0 or bad:
        raise BenchError(f"ngspice run {name} failed (exit {r.returncode}): "
                         f"{'; '.join(bad[:3])}; see {log}")
    say(f"# run {name}: {dt:.0f} s of ngspice")
    return out, dt


def parse_values(out):
    vals = {}
    for ln in out.splitlines():
        if "=" in ln and ln.strip().startswith("v_"):
            k, v = ln.split("=", 1)
            try:
                vals[k.strip()] = float(v.split()[0])
            except ValueError:
                pass
    return vals


def models(c):
    return f".include {c.header}\n.include {c.netlist}\n"


def parents(*names):
    return "".join(f".include {ROOT / 'cells' / (n + '.spice')}\n" for n in names)


def supplies(c, names=("vdd", "vdda")):
    """Each supply pin through 0.5 ohm and 1 nH (architecture, macro ports)."""
    s = []
    for n in names:
        s.append(f"v_{n} {n}_src 0 {c.vdd}\n"
                 f"r_{n} {n}_src {n}_l 0.5\n"
                 f"l_{n} {n}_l {n} 1n\n")
    s.append("vvss vss 0 0\nvvssa vssa 0 0\n")
    return "".join(s)


def bits(value, n):
    return [(value >> i) & 1 for i in range(n)]


# ----------------------------------------------------------------------------- presets

def presets_deck(c, band, fines, t_run=50e-9, r1=8, r2=16):
    """DCO + divider (N = 15) + output buffer on transistors, one transient a fine code.
    The period is timed over DCO rises r1..r2 (the bias lines settle in ~5 ns)."""
    b = bits(band, 5)
    src = [f"vband{i} band{i} 0 {c.vdd * b[i]}" for i in range(5)]
    src += [f"vfine{i} fine{i} 0 0" for i in range(9)]
    src += [f"vp{i} p{i} 0 {c.vdd}" for i in range(3)]
    src += ["ven clk_en 0 0"]
    ctrl = []
    for k, f in enumerate(fines):
        fb = bits(f, 9)
        for i in range(9):
            ctrl.append(f"alter vfine{i} = {c.vdd * fb[i]}")
        # the first code's run is long enough for two divider cycles; the rest time 8 periods
        tr = t_run if k == 0 else min(t_run, 6e-9 + (r2 + 1) / F_TARGET * 1.1)
        ctrl.append(f"tran 5p {tr:.4e} 0 25p")
        ctrl.append(f"meas tran v_t1_{k} when v(dco_out)={c.vdd / 2} rise={r1}")
        ctrl.append(f"meas tran v_t2_{k} when v(dco_out)={c.vdd / 2} rise={r2}")
        ctrl.append(f"print v_t1_{k} v_t2_{k}")
        if k == 0:
            ctrl.append("set wr_singlescale\nset wr_vecnames\noption numdgt=12")
            ctrl.append("wrdata presets_wave.txt v(dco_out) v(eoc) v(fb)")
        ctrl.append("reset")
    return (f"* coqtile presets: DCO, divider and output buffer, band {band}\n"
            + models(c) + parents("dco", "divider") + supplies(c)
            + "\n".join(src) + "\n"
            + "xdco band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 "
              "fine7 fine8 dco_out vdda vssa dco\n"
            + "xdiv dco_out p0 p1 p2 eoc fb vdd vss divider\n"
            + "xob dco_out clk_en clk_out vdd vss outbuf\n"
            + "* the clock spine: 3-section RC, 300 fF, 50 ohm (architecture, outbuf)\n"
            + "rw1 clk_out sp1 16.7\ncw1 sp1 0 100f\nrw2 sp1 sp2 16.7\ncw2 sp2 0 100f\n"
              "rw3 sp2 sp3 16.7\ncw3 sp3 0 100f\n"
            + "* load on eoc and fb as in the macro: a kit inverter each (logic, PFD/TDC)\n"
            + "xleoc eoc vss vss vdd vdd nleoc sky130_fd_sc_hd__inv_1\n"
            + "xlfb fb vss vss vdd vdd nlfb sky130_fd_sc_hd__inv_1\n"
            + ".options method=trap klu\n.control\n" + "\n".join(ctrl) + "\n.endc\n.end\n")


def freq_at(c, band, fines, name, **kw):
    out, _ = ngspice(c, name, presets_deck(c, band, fines, **kw))
    v = parse_values(out)
    f = []
    for k in range(len(fines)):
        t1, t2 = v.get(f"v_t1_{k}"), v.get(f"v_t2_{k}")
        if t1 is None or t2 is None or t2 <= t1:
            raise BenchError(f"run {name}: the DCO did not run at band {band}, "
                             f"fine {fines[k]}")
        f.append((kw.get("r2", 16) - kw.get("r1", 8)) / (t2 - t1))
    return np.array(f)


def measure_presets(c):
    """Band for 750 MHz nearest mid-fine (binary search on band at fine 256), then the
    band's curve at five fine codes, fitted by a quadratic."""
    lo, hi = 0, 31
    seen = {}
    while lo <= hi:
        mid = (lo + hi) // 2
        seen[mid] = freq_at(c, mid, [256], f"presets_b{mid}", r1=5, r2=13)[0]
        if seen[mid] < F_TARGET:
            lo = mid + 1
        else:
            hi = mid - 1
    # candidates either side of the crossing; take the one whose fine-256 point is nearest
    cands = [b for b in (hi, lo) if 0 <= b <= 31]
    for b in cands:
        if b not in seen:
            seen[b] = freq_at(c, b, [256], f"presets_b{b}", r1=5, r2=13)[0]
    band = min(cands, key=lambda b: abs(seen[b] - F_TARGET))
    fines = [0, 128, 256, 384, 511]
    f = freq_at(c, band, fines, "presets_curve")
    coef = np.polyfit(fines, f, 2)
    roots = np.roots(coef - np.array([0, 0, F_TARGET]))
    roots = [r.real for r in roots if abs(r.imag) < 1e-9 and -0.5 <= r.real <= 511.5]
    if not roots:
        raise BenchError(f"750 MHz is outside band {band}'s fine span "
                         f"({f[0] / 1e6:.1f}-{f[-1] / 1e6:.1f} MHz)")
    fine = int(round(roots[0]))
    kfine = float(np.polyval(np.polyder(coef), fine))
    # divider delays from the first fine code's waveform
    w = read_wrdata(c.dir / "presets_wave.txt")
    t = w["time"]
    half = c.vdd / 2
    clk = crossings(t, w["v(dco_out)"], half, "rise")
    eoc = crossings(t, w["v(eoc)"], half, "rise")
    fbr = crossings(t, w["v(fb)"], half, "rise")
    if len(eoc) < 2 or len(fbr) < 2:
        raise BenchError("run presets_curve: the divider gave fewer than two eoc/fb edges")

    def after_edge(tx):
        prev = clk[clk < tx]
        if len(prev) == 0:
            raise BenchError("run presets_curve: no DCO edge before a divider edge")
        return tx - prev[-1]
    d_eoc = float(np.median([after_edge(x) for x in eoc[1:]]))
    d_fb = float(np.median([after_edge(x) for x in fbr[1:]]))
    # fb's rise counted in DCO edges after eoc's
    lag = [np.sum((clk > e) & (clk < fbr[fbr > e][0])) for e in eoc[:-1] if np.any(fbr > e)]
    fb_lag_cycles = int(np.median(lag))
    return dict(band=band, fine=fine, kfine=kfine, coef=coef, fines=fines, f=f,
                d_eoc=d_eoc, d_fb=d_fb, fb_lag_cycles=fb_lag_cycles,
                band_search={b: float(x) for b, x in sorted(seen.items())})


# ----------------------------------------------------------------------------- the loop decks

Q = [f"lg_q{i}" for i in range(32)]
OUT_NETS = ([f"lg_p{i}" for i in range(3)] + [f"lg_band{i}" for i in range(5)]
            + [f"lg_fine{i}" for i in range(9)] + ["lg_tdc_en", "lg_clk_en", "lg_locked", "lg_wide"])


def build_cosim(c):
    """The Verilated logic for d_cosim, built in this run's own folder (no shared cache)."""
    bdir = c.dir / "cosim"
    r = subprocess.run(["make", "-s", "-f", str(ROOT / "benches" / "cosim.mk"),
                        f"BUILD={bdir}"], cwd=ROOT, capture_output=True, text=True)
    so = sorted(bdir.glob("*.so"))
    if r.returncode != 0 or not so:
        raise BenchError(f"building the Verilated logic failed: {r.stdout[-800:]} {r.stderr[-800:]}")
    return so[0]


def logic_deck(c, so, band, fine, p=7, hold=0):
    """The loop logic through d_cosim, and its bridges (20 ps delays and edges)."""
    h = c.vdd / 2
    pre = ([("pp%d" % i, v) for i, v in enumerate(bits(p, 3))]
           + [("pb%d" % i, v) for i, v in enumerate(bits(band, 5))]
           + [("pf%d" % i, v) for i, v in enumerate(bits(fine, 9))])
    ins = (["lg_refb", "rst_a", "lg_eoc", "lg_lead"] + Q + ["hold_a", "byp_a"]
           + [n for n, _ in pre])
    assert len(ins) == 55
    din = [f"d_in{i}" for i in range(55)]
    dout = [f"d_out{i}" for i in range(21)]
    s = ["* loop logic (rtl/, Verilated) through d_cosim; presets and modes as static inputs",
         f".model mlogic d_cosim(simulation=\"{so}\" delay=20p)",
         f".model adcb adc_bridge(in_low={h} in_high={h} rise_delay=20p fall_delay=20p)",
         f".model dacb dac_bridge(out_low=0 out_high={c.vdd} out_undef={h} t_rise=20p t_fall=20p)",
         f"vrst rst_a 0 pwl(0 0 3n 0 3.05n {c.vdd})",
         f"vhold hold_a 0 {c.vdd * hold}",
         "vbyp byp_a 0 0"]
    s += [f"v{n} {n} 0 {c.vdd * v}" for n, v in pre]
    s.append(f"aadc [{' '.join(ins)}] [{' '.join(din)}] adcb")
    s.append(f"alogic [{' '.join(reversed(din))}] [{' '.join(reversed(dout))}] mlogic")
    s.append(f"adac [{' '.join(dout)}] [{' '.join(OUT_NETS)}] dacb")
    return "\n".join(s) + "\n"


def ref_source(edges_rise, t_end):
    """ref_in: 50 ohm source, 0.5 ns edges (10-90 about 0.4 ns), 1 pF pad; 50 % duty."""
    pts = [(0.0, 0.0)]
    tr = 0.5e-9
    for t in edges_rise:
        if t - tr / 2 <= pts[-1][0]:
            continue
        pts += [(t - tr / 2, 0.0), (t + tr / 2, 1.0), (t + TREF / 2 - tr / 2, 1.0),
                (t + TREF / 2 + tr / 2, 0.0)]
    pts = [(t, v) for t, v in pts if t < t_end]
    return pts


def ref_lines(c, pts):
    body = " ".join(f"{t:.6e} {v * c.vdd:.4f}" for t, v in pts)
    return ("* reference: 50 ohm source with 0.5 ns edges into a 1 pF pad\n"
            f"vref ref_src 0 pwl({body})\nrref ref_src ref_in 50\ncpad ref_in 0 1p\n")


def top_instance():
    return ("xtop ref_in clk_out lg_refb lg_eoc lg_lead " + " ".join(Q) + " "
            + " ".join(OUT_NETS[:19]) + " vdd vss vdda vssa coqtile\n"
            "* the clock spine: 3-section RC, 300 fF, 50 ohm\n"
            "rw1 clk_out sp1 16.7\ncw1 sp1 0 100f\nrw2 sp1 sp2 16.7\ncw2 sp2 0 100f\n"
            "rw3 sp2 sp3 16.7\ncw3 sp3 0 100f\n")


SAVE_NETS = ["ref_in", "lg_refb", "lg_eoc", "lg_lead", "lg_locked", "lg_wide", "lg_clk_en"] + Q + OUT_NETS[:17]


def transistor_deck(c, so, title, band, fine, ref_pts, t_end, tmax, hold=0, extra_save=()):
    save = ([f"v({n})" for n in SAVE_NETS] + ["v(xtop.ref)", "v(xtop.fb)", "v(clk_out)",
            "i(v_vdd)", "i(v_vdda)"] + list(extra_save))
    return (f"* {title}\n" + models(c) + parents("tdc", "divider", "dco", "coqtile")
            + supplies(c) + ref_lines(c, ref_pts) + top_instance()
            + logic_deck(c, so, band, fine, hold=hold)
            + "* the ring and its output held low while the operating point is found: without it\n"
            + "* the ring's mid-rail point leaves the divider, PFD and TDC latches metastable and the\n"
            + "* operating point fails at ff (doc/failures/loop-op-ff.md); released at t = 0\n"
            + ".ic v(xtop.xdco.xring.r1)=0 v(xtop.dco_out)=0\n"
            + ".options method=trap klu\n.control\n"
            + f"tran 2p {t_end:.4e} 0 {tmax:.3e}\n"
            + "set wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
            + f"wrdata {title.split()[0]}_wave.txt {' '.join(save)}\n"
            + ".endc\n.end\n")


# ----------------------------------------------------------------------------- analysis

def cycles_from_wave(c, w, ref_net, fb_net, dco_net=None):
    """Per reference cycle: ref and fb rise times at the detector inputs, the error
    e = t(fb) - t(ref) (nearest fb edge, unbounded so that acquisition shows), the TDC code
    and the fine code the logic saw (sampled just before each refb rise), and the DCO's
    rising edges when the run has a DCO waveform."""
    t = w["time"]
    h = c.vdd / 2
    ref = crossings(t, w[f"v({ref_net})"], h, "rise")
    fb = crossings(t, w[f"v({fb_net})"], h, "rise")
    refb = crossings(t, w["v(lg_refb)"], h, "rise")
    if len(ref) < 3 or len(fb) < 3:
        raise BenchError("fewer than three reference or feedback edges")
    _, e = error_trajectory(ref, fb, limit=None)
    code, fine = [], []
    qtr = {q: w[f"v({q})"] for q in Q}
    ftr = {i: w[f"v(lg_fine{i})"] for i in range(9)}
    for tr in ref:
        later = refb[refb > tr]
        if len(later) == 0 or later[0] - tr > TREF:
            code.append(-1)
            fine.append(-1)
            continue
        ts = later[0] - 0.2e-9
        code.append(decode([int(np.interp(ts, t, qtr[q]) > h) for q in Q]))
        fine.append(sum(int(np.interp(ts, t, ftr[i]) > h) << i for i in range(9)))
    dco = crossings(t, w[f"v({dco_net})"], h, "rise") if dco_net else None
    return dict(ref=ref, fb=fb, e=np.asarray(e), code=np.array(code), fine=np.array(fine),
                dco=dco)


def tdc_step_from_run(cy):
    """TDC step (s a code) from the run's own (error, code) pairs in range."""
    e, code = cy["e"], cy["code"]
    m = (code >= 2) & (code <= 30) & np.isfinite(e)
    if np.sum(m) < 6 or np.ptp(code[m]) < 4:
        raise BenchError("too few in-range TDC codes in the run to measure the TDC step")
    slope = float(np.polyfit(code[m], e[m], 1)[0])
    if slope <= 0:
        raise BenchError(f"the TDC code falls as the error rises (slope {slope:.3g} s/code)")
    return slope


# ----------------------------------------------------------------------------- runs

def detector_blocks():
    """Reference receiver, PFD, TDC and the logic boundary, as in cells/coqtile.spice."""
    return ("xrx ref_in ref lg_refb vdd vss ref_rx\n"
            "xpfd ref fb up dn lg_lead vdd vss pfd\n"
            "xtdc ref fb tdc_en " + " ".join(Q) + " vdd vss tdc\n"
            "xio " + " ".join(OUT_NETS[:19]) + "\n"
            "+ p0 p1 p2 band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6"
            " fine7 fine8 tdc_en clk_en lg_refb lg_eoc lg_lead\n"
            "+ " + " ".join(Q) + " vdd vss logic_io\n")


def ref_edges_for(first_active, n_cycles, step_cycle=None, step_ps=0.0):
    """Reference rises every 20 ns, placed so that rise #3 is at `first_active`: the logic
    leaves reset on the 2nd refb rise, enables the TDC on the 3rd and first acts on the code of
    rise #3 (counted from 0); a phase step from `step_cycle` on."""
    t_first = first_active - 3 * TREF
    while t_first - TREF > 4e-9:
        t_first -= TREF
    k0 = int(round((first_active - t_first) / TREF))     # index of the first active rise
    edges = []
    for k in range(n_cycles + k0 + 1):
        t = t_first + k * TREF
        if step_cycle is not None and k - k0 >= step_cycle:
            t += step_ps * 1e-12
        edges.append(t)
    return edges, k0


def settle(c, so, pre):
    """The loop from the preset start with a behavioural DCO and divider fitted to this
    corner's presets run; every other block on transistors."""
    band, fine0 = pre["band"], pre["fine"] + FINE_START_OFFSET
    f_start = float(np.polyval(pre["coef"], fine0))
    kf = float(np.polyval(np.polyder(pre["coef"]), pre["fine"]))
    f0 = float(np.polyval(pre["coef"], pre["fine"])) - kf * pre["fine"]
    t_fb = N_LOOP / f_start
    d_rx = pre.get("d_rx", 0.5e-9)
    first_active = 70e-9
    ref_pts_edges, k0 = ref_edges_for(first_active, N_CYCLES, STEP_CYCLE, STEP_PS)
    t_target = ref_pts_edges[k0] + d_rx + PHASE_START_PS * 1e-12 - pre["d_fb"]
    tstart = 100e-12                      # the preset codes have crossed the bridges
    psi0 = -(((t_target - tstart) / t_fb) % 1.0)
    t_end = ref_pts_edges[-1] + 2e-9
    params = " ".join([f"f0_{b}={f0:.6e}" for b in range(32)]
                      + [f"kf_{b}={kf:.6e}" for b in range(32)])
    text = ("* settle: the loop with a behavioural DCO and divider fitted to this corner\n"
            + models(c) + parents("tdc") + f".include {ROOT / 'benches' / 'behav_dco_div.sp'}\n"
            + supplies(c, ("vdd",)) + ref_lines(c, ref_source(ref_pts_edges, t_end))
            + detector_blocks()
            + "* decoupling as in the macro: 200 pF on vdd\nxdc1 vdd vss decap\nxdc2 vdd vss decap\n"
            + "xbdco band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6"
              " fine7 fine8 p0 p1 p2 lg_eoc fb vdd vss bdco_div\n"
            + f"+ psi0={psi0:.6f} tdiv={pre['d_fb']:.4e} tedge=40p tstart={tstart:.3e} {params}\n"
            + logic_deck(c, so, band, fine0)
            + ".options method=trap klu\n.control\n"
            + f"tran 2p {t_end:.4e} 0 1n\n"
            + "set wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
            + "wrdata settle_wave.txt " + " ".join(
                [f"v({n})" for n in SAVE_NETS] + ["v(ref)", "v(fb)", "v(xbdco.psi)",
                                                   "v(xbdco.nh)"]) + "\n"
            + ".endc\n.end\n")
    out, dt = ngspice(c, "settle", text)
    w = read_wrdata(c.dir / "settle_wave.txt")
    cy = cycles_from_wave(c, w, "ref", "fb")
    # DCO edges of the behavioural oscillator: nh * (psi + psi0) crossing integers
    t = w["time"]
    m = t > 2e-9                     # after the start, once the modulus has settled at N
    cyc = w["v(xbdco.nh)"][m] * (w["v(xbdco.psi)"][m] + psi0)
    cyc, first = np.unique(np.maximum.accumulate(cyc), return_index=True)
    kk = np.arange(np.ceil(cyc[0]), np.floor(cyc[-1]) + 1)
    cy["dco"] = np.interp(kk, cyc, t[m][first])
    return cy, k0, dt


def analyse_loop(c, cy, k0, run):
    """Lock, lock cycle, static error and the reference step, from one loop run."""
    lsb = tdc_step_from_run(cy)
    figure("tdc_step_in_loop_ps", lsb * 1e12, run)
    ref = np.asarray(cy["ref"])
    e = cy["e"]
    # cycles counted from the first active comparison
    rel = lambda k: k0 + k  # noqa: E731
    if len(ref) < rel(WINDOW[1]) + 2:
        raise BenchError(f"run {run} holds {len(ref) - k0} cycles, {WINDOW[1] + 2} needed")
    say(f"# run {run}: error at the first active comparison {e[k0] * 1e12:+.0f} ps, "
        f"code {cy['code'][k0]}, fine {cy['fine'][k0]}")
    # lock before the step: the 32 cycles before cycle 90
    pre = lock_state(ref[:rel(STEP_CYCLE) + 1], cy["dco"], e[:rel(STEP_CYCLE) + 1], N_LOOP, lsb,
                     t0=ref[k0], t1=ref[rel(STEP_CYCLE)])
    lock_cycle = None if pre.lock_cycle is None else pre.lock_cycle - k0
    figure("lock_cycle", -1 if lock_cycle is None else lock_cycle, run)
    step_counted = int(pre.locked == 1 and lock_cycle is not None
                       and lock_cycle <= STEP_CYCLE - 32)
    figure("step_counted", step_counted, run)
    if not step_counted:
        say(f"# run {run}: the reference step at cycle {STEP_CYCLE} is refused: lock had not "
            f"held 32 cycles before it")
    # after the step: peak excursion and cycles to come back within two steps
    e_after = e[rel(STEP_CYCLE):rel(STEP_CYCLE) + 40]
    final = lock_state(ref[:rel(WINDOW[1]) + 1], cy["dco"], e[:rel(WINDOW[1]) + 1], N_LOOP, lsb,
                       t0=ref[rel(WINDOW[0]) - 12], t1=ref[rel(WINDOW[1])])
    mean_final = float(np.mean(e[rel(WINDOW[0]):rel(WINDOW[1])]))
    back = np.flatnonzero(np.abs(e_after - mean_final) > 2 * lsb)
    figure("step_peak_ps", float(np.max(np.abs(e_after - mean_final))) * 1e12, run)
    figure("step_settle_cycles", float(back[-1] + 1 if len(back) else 0), run)
    figure("static_phase_error_ps", abs(mean_final) * 1e12, run)
    say(f"# run {run}: mean error over cycles {WINDOW[0]}-{WINDOW[1]}: {mean_final * 1e12:+.1f} ps, "
        f"spread {final.spread * 1e12:.1f} ps, final fine {cy['fine'][rel(WINDOW[1])]}")
    return final.locked, lsb


def prelude(c, so, band, fine, name):
    """A short run of the whole deck with the filter held at the given codes: where the
    divider's fb rises (the DCO and divider do not depend on the reference while the codes
    are held), and the receiver's delay from ref_in to ref."""
    edges, _ = ref_edges_for(70e-9, 2)
    t_end = 90e-9
    text = transistor_deck(c, so, f"{name} prelude", band, fine,
                           ref_source(edges, t_end), t_end, 1.0 / (50 * F_TARGET), hold=1)
    ngspice(c, name, text)
    w = read_wrdata(c.dir / f"{name}_wave.txt")
    t = w["time"]
    h = c.vdd / 2
    fb = crossings(t, w["v(xtop.fb)"], h, "rise")
    rin = crossings(t, w["v(ref_in)"], h, "rise")
    rout = crossings(t, w["v(xtop.ref)"], h, "rise")
    d_rx = float(np.median([rout[rout > x][0] - x for x in rin if np.any(rout > x)]))
    if len(fb) < 3:
        raise BenchError(f"run {name}: the divider gave {len(fb)} fb edges in {t_end * 1e9:.0f} ns")
    return fb, d_rx


def place_reference(fb, d_rx, e0, n_cycles, step_cycle=None):
    """Reference edges such that the first comparison the logic acts on sees e = e0: the
    first fb edge after 66 ns is taken as that comparison's (the logic first acts on
    reference rise #3 after its reset, which ref_edges_for places at 64-84 ns)."""
    later = np.flatnonzero(fb > 66e-9)
    if len(later) == 0:
        raise BenchError("no fb edge after 66 ns in the prelude")
    m = int(later[0])
    first_active = fb[m] - e0 - d_rx
    return ref_edges_for(first_active, n_cycles, step_cycle, STEP_PS)


def transistor_run(c, so, name, band, fine, e0, n_cycles, step_cycle=None):
    fb, d_rx = prelude(c, so, band, fine, f"{name}_pre")
    edges, k0 = place_reference(fb, d_rx, e0, n_cycles, step_cycle)
    t_end = edges[-1] + 3e-9
    tmax = 1.0 / (50 * F_TARGET)    # 50 steps a DCO cycle at 750 MHz (knowhow)
    text = transistor_deck(c, so, f"{name} run", band, fine, ref_source(edges, t_end), t_end,
                           tmax, extra_save=("v(xtop.dco_out)",))
    _, dt = ngspice(c, name, text)
    w = read_wrdata(c.dir / f"{name}_wave.txt")
    cy = cycles_from_wave(c, w, "xtop.ref", "xtop.fb", "xtop.dco_out")
    return w, cy, k0, dt


def macro_power_mw(c, w, t0, t1):
    """Power drawn from the vdd and vdda sources (ahead of their 0.5 ohm and 1 nH) over [t0, t1]."""
    t = w["time"]
    vdd_src = np.full_like(t, c.vdd)
    return (mean_power_mw(t, vdd_src, w["i(v_vdd)"], t0, t1)
            + mean_power_mw(t, vdd_src, w["i(v_vdda)"], t0, t1))


def spur_and_power(c, w, t0, t1, run):
    """Spur and power over [t0, t1]. The spur is read on clk_out when the output clock gate
    is open over the whole window, else on the DCO's output (clk_out stays low until the
    logic's first lock, design review R7)."""
    t = w["time"]
    en = w["v(lg_clk_en)"][(t >= t0) & (t <= t1)]
    net = "v(clk_out)" if len(en) and np.all(en > c.vdd / 2) else "v(xtop.dco_out)"
    say(f"# run {run}: spectrum read on {net}")
    rs = ref_spur(t, w[net], FREF, t0, t1)
    figure("spur_dbc", rs["dbc"], run)
    off, ws = worst_spur(t, w[net], t0, t1, max_offset=100e6)
    figure("worst_spur_dbc", ws, run)
    say(f"# run {run}: worst spur at {off / 1e6:+.1f} MHz from the carrier ({rs['fc'] / 1e6:.2f} MHz)")
    figure("power_mw", macro_power_mw(c, w, t0, t1), run)
    say(f"# run {run}: power is the transistor blocks' only; the logic's figure waits for its "
        f"routed flow" + ("" if net == "v(clk_out)" else "; clk_out's clock gate was not open over "
                          "the whole window, so the output buffer's spine drive (~1.4 mW at tt) is "
                          "not all in it"))


def tran10(c, so, band, fine):
    """Every block on transistors, started in lock (fb 40 ps late, about three TDC codes) from
    settle's final codes, ten reference cycles: the count, the sign of the correction, spur
    and power."""
    run = "tran10"
    w, cy, k0, dt = transistor_run(c, so, run, band, fine, 40e-12, 10)
    ref = np.asarray(cy["ref"])
    cyc = ref[k0:k0 + 11]
    if len(cyc) < 11:
        raise BenchError(f"run {run} holds {len(ref) - k0} reference cycles, 11 needed")
    counts = [int(np.sum((cy["dco"] >= a) & (cy["dco"] < b))) for a, b in zip(cyc[:-1], cyc[1:])]
    say(f"# run {run}: DCO cycles in each reference cycle: {counts}")
    count_ok = int(all(n == N_LOOP for n in counts))
    figure("count_ok", count_ok, run)
    # the correction: fb late at the first comparison -> the code above 16 -> fine up; and
    # the error shrinks over the run
    e = cy["e"][k0:k0 + 10]
    fines = cy["fine"][k0:k0 + 11]
    say(f"# run {run}: error by cycle (ps): {' '.join(f'{x * 1e12:+.0f}' for x in e)}")
    say(f"# run {run}: code by cycle: {' '.join(str(x) for x in cy['code'][k0:k0 + 10])}")
    say(f"# run {run}: fine by cycle: {' '.join(str(x) for x in fines)}")
    # The correction's sign: fb late (codes above 15.5) must move fine up (the DCO speeds up),
    # fb early must move it down. Over the ten cycles the net fine move has the sign of the mean
    # code offset, and the first fine move has the sign of the offset of the cycle before it.
    # A loop already centred (mean offset under one code) must hold fine within two codes.
    codes = cy["code"][k0:k0 + 10].astype(float)
    off = codes - 15.5
    moves = np.flatnonzero(np.diff(fines[:10]) != 0)
    if abs(np.mean(off)) >= 1:
        first_ok = len(moves) > 0 and np.sign(fines[moves[0] + 1] - fines[moves[0]]) == np.sign(off[moves[0]])
        sign_ok = int(np.sign(fines[9] - fines[0]) == np.sign(np.mean(off)) and first_ok)
    else:
        sign_ok = int(np.max(np.abs(fines[:10] - fines[0])) <= 2)
    say(f"# run {run}: mean code offset {np.mean(off):+.2f}, net fine move {fines[9] - fines[0]:+d}")
    figure("correction_sign_ok", sign_ok, run)
    spur_and_power(c, w, cyc[0], cyc[-1], run)
    return count_ok and sign_ok, dt


def whole(c, so, pre, n_cycles):
    """The whole transistor loop from the preset start. With the full count (165 cycles) it
    gives every figure of the R4 plan; a shorter count (COQTILE_CYCLES) shows acquisition
    and lock only, with static error, spur and power over its last 20 cycles."""
    full = n_cycles >= N_CYCLES
    w, cy, k0, dt = transistor_run(c, so, "whole", pre["band"], pre["fine"] + FINE_START_OFFSET,
                                   PHASE_START_PS * 1e-12, n_cycles,
                                   STEP_CYCLE if full else None)
    return analyse_whole(c, w, cy, k0, n_cycles), dt


def analyse_whole(c, w, cy, k0, n_cycles):
    run = "whole"
    ref = np.asarray(cy["ref"])
    if n_cycles >= N_CYCLES:
        locked, _ = analyse_loop(c, cy, k0, run)
        spur_and_power(c, w, ref[k0 + WINDOW[0]], ref[k0 + WINDOW[1]], run)
        return locked
    say(f"# run {run}: {n_cycles} cycles, short of the {N_CYCLES} of the plan: no reference "
        f"step; static error, spur and power over the last 20 cycles")
    lsb = tdc_step_from_run(cy)
    figure("tdc_step_in_loop_ps", lsb * 1e12, run)
    e = cy["e"]
    last = min(len(ref) - 1, k0 + n_cycles)
    if last - k0 < 40:
        raise BenchError(f"run {run} holds {last - k0} cycles, 40 needed to judge lock")
    say(f"# run {run}: error at the first active comparison {e[k0] * 1e12:+.0f} ps, "
        f"code {cy['code'][k0]}, fine {cy['fine'][k0]}")
    say(f"# run {run}: error by cycle (ps): "
        + " ".join(f"{x * 1e12:+.0f}" for x in e[k0:last]))
    say(f"# run {run}: fine by cycle: " + " ".join(str(x) for x in cy["fine"][k0:last]))
    t = w["time"]
    en = crossings(t, w["v(lg_clk_en)"], c.vdd / 2, "rise")
    if len(en):
        cyc_en = int(np.searchsorted(ref, en[0])) - 1 - k0
        t_en = en[0]
        high = float(np.max(w["v(clk_out)"][t < t_en - 0.5e-9]))
        say(f"# run {run}: clk_en rose in cycle {cyc_en}; clk_out before it peaked at "
            f"{high * 1e3:.1f} mV (held low until first lock, R7)")
        on = ref[(ref > t_en + 1e-9) & (ref <= ref[last])]
        if len(on) >= 6:
            figure("power_clk_out_on_mw", macro_power_mw(c, w, on[0], on[-1]), run)
            say(f"# run {run}: power_clk_out_on_mw over the {len(on) - 1} cycles after clk_en "
                f"rose, clk_out driving the spine")
    else:
        say(f"# run {run}: clk_en never rose: clk_out held low over the whole run")
    st = lock_state(ref[:last + 1], cy["dco"], e[:last + 1], N_LOOP, lsb,
                    t0=ref[k0], t1=ref[last])
    figure("lock_cycle", -1 if st.lock_cycle is None else st.lock_cycle - k0, run)
    figure("static_phase_error_ps", abs(float(np.mean(e[last - 20:last]))) * 1e12, run)
    spur_and_power(c, w, ref[last - 20], ref[last], run)
    return st.locked


def main(argv):
    if len(argv) == 3 and argv[1] == "whole-analysis":
        # the analysis of a recorded whole run, from its folder's waveform (no simulation)
        c = Corner()
        n = int(os.environ.get("COQTILE_CYCLES", N_CYCLES))
        w = read_wrdata(c.dir / "whole_wave.txt")
        cy = cycles_from_wave(c, w, "xtop.ref", "xtop.fb", "xtop.dco_out")
        figure("locked", analyse_whole(c, w, cy, int(argv[2]), n), "whole")
        return 0
    if len(argv) != 2 or argv[1] != "loop":
        print(__doc__)
        return 2
    mode = os.environ.get("COQTILE_LOOP", "split")
    if mode not in ("split", "whole"):
        raise BenchError(f"COQTILE_LOOP={mode}: expected 'whole' or unset")
    c = Corner()
    t_all = time.time()
    say(f"# coqtile loop bench at {c.name}, {c.vdd} V; mode {mode}")
    pre = measure_presets(c)
    figure("preset_band", pre["band"], "presets")
    figure("preset_fine", pre["fine"], "presets")
    figure("kfine_khz", pre["kfine"] / 1e3, "presets")
    figure("div_clk_to_fb_ps", pre["d_fb"] * 1e12, "presets")
    say("# presets: band search at fine 256 (MHz): "
        + ", ".join(f"{b}: {f / 1e6:.1f}" for b, f in pre["band_search"].items()))
    say("# presets: band curve (fine: MHz): "
        + ", ".join(f"{k}: {f / 1e6:.2f}" for k, f in zip(pre["fines"], pre["f"])))
    so = build_cosim(c)
    if mode == "whole":
        n = int(os.environ.get("COQTILE_CYCLES", N_CYCLES))
        locked, dt = whole(c, so, pre, n)
        figure("locked", locked, "whole")
        figure("whole_run_min", dt / 60, "whole")
    else:
        cy, k0, dt_s = settle(c, so, pre)
        locked_s, _ = analyse_loop(c, cy, k0, "settle")
        figure("settle_locked", locked_s, "settle")
        band, fine = pre["band"], int(cy["fine"][k0 + WINDOW[1]])
        ok10, dt_t = tran10(c, so, band, fine)
        figure("locked", int(locked_s and ok10), "settle and tran10")
        figure("settle_run_min", dt_s / 60, "settle")
        figure("tran10_run_min", dt_t / 60, "tran10")
    figure("bench_run_min", (time.time() - t_all) / 60, "all")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchError, MeasError) as err:
        print(f"# loop bench failed: {err}", flush=True)
        sys.exit(1)

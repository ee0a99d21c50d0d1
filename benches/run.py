#!/usr/bin/env python3
"""coqtile benches (command benches of the sign-off tool).

    benches/run.py blocks          the blocks bench (benches/blocks.py)
    benches/run.py loop            CI's loop bench: presets, then the runs "settle" and "tran10"
                                   in place of the whole transistor loop
    COQTILE_LOOP=whole benches/run.py loop
                                   the whole transistor loop (`make loop`); COQTILE_CYCLES caps
                                   its length in reference cycles
    COQTILE_LOOP=level benches/run.py loop
                                   one level change on transistors, 600 -> 750 MHz
                                   (`make level-change`, design review R6)
    benches/run.py whole-analysis  the analysis alone of a whole run's waveform left in
                                   $SIGNOFF_DIR, no simulation (settle-analysis,
                                   tran10-analysis and level-analysis: those runs')

The loop bench runs at the corner the sign-off tool gives, takes the kit models from
$SIGNOFF_HEADER and the leaf cells from $SIGNOFF_NETLIST, works in $SIGNOFF_DIR and prints
`name = number` lines, each after a '#' line naming its run. It exits non-zero when a
simulation fails or a figure that a row reads can't be measured.

Runs (architecture, "Benches and the model"):
  presets  DCO, divider and output buffer on transistors at a few codes: the band and fine
           code of 750 MHz at this corner, the fine gain and the divider's delay.
  settle   the loop from the preset start (fine + 20 codes, fb 300 ps late) with a behavioural
           DCO and divider fitted to the presets run; receiver, PFD, TDC and the boundary to the
           logic on transistors; the logic Verilated through d_cosim. The 100 ps reference step
           comes at the first reference rise after the logic's lock flag (lock held 32 cycles);
           static error over cycles 30-50 after it, and the run ends there.
  tran10   every block on transistors, started in lock at the presets' 750 MHz code with fb
           40 ps late, beside settle, ten reference cycles with clk_out running: the count N
           each cycle, a correction of the right sign, reference spur and power.
  tables   the model's trajectory tables (benches/blocks.py), beside settle and tran10: the
           presets' band curve, the DCO's settling, TDC thresholds, divider, PFD and receiver.
  whole    every block on transistors from the preset start, stepped and ended as settle.
  level    every block on transistors, started in lock at 600 MHz; the presets switch to
           750 MHz's level, which the cosim wrapper writes as a level change.
"""
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas import MeasError  # noqa: E402
from meas.io import read_wrdata  # noqa: E402
from meas.edges import crossings  # noqa: E402
from meas.thermo import decode  # noqa: E402
from meas.phase import (error_trajectory, largest_excursion, read_trajectory,  # noqa: E402
                        step_agreement_pct, step_cycle)
from meas.lock import clock_running, lock_state  # noqa: E402
from meas.spur import ref_spur, worst_spur  # noqa: E402
from meas.power import mean_power_mw  # noqa: E402
from blocks import fine_for, spiceinit  # noqa: E402

FREF = 50e6
TREF = 1.0 / FREF
N_LOOP = 15                 # the loop bench runs at 750 MHz (architecture, R4)
F_TARGET = N_LOOP * FREF

# the restore's request leaves the logic on the refb of this reference rise, counted from 0
# after rst_n rises at 3 ns (the d_cosim wrapper's comment gives the same number); the eoc side
# takes it on the third eoc after, band, fine and the integrator on the fourth, and first acts
# on the code of the fb after that fourth eoc. The preamble ends with this rise, and the train
# is placed so that its second rise, FIRST_ACTIVE_RISE, meets that fb.
RESTORE_REQ_RISE = 8
LOAD_EOC = 4
FIRST_ACTIVE_RISE = RESTORE_REQ_RISE + 2
FIRST_RISE = 5e-9
# the preamble's rises only clock the logic through reset and the restore, so they come every
# 5 ns; the DCO and detectors run as in lock, and the train that follows is at 50 MHz
PRE_PERIOD = 5e-9
EDGE = 0.5e-9               # reference edges at the source

FINE_START_OFFSET = 20      # preset fine + 20 codes
PHASE_START_PS = 300.0      # fb 300 ps late at the first comparison
TRAN10_START_PS = 40.0
TRAN10_GATE = FIRST_RISE + PRE_PERIOD / 2     # the bench opens clk_out's gate at the first refb
STEP_PS = 100.0
LOCK_HOLD = 32
WINDOW_DELAY = 30           # static error, spur and power from 30 cycles after the step
WINDOW_CYCLES = 20
COMPARE_CYCLES = 40
STEP_CHECK_CYCLES = 10
RUN_AFTER_STEP = WINDOW_DELAY + WINDOW_CYCLES + 1
SETTLE_CYCLES = 150         # a run whose lock flag never rises ends here
SETTLE_TRTOL = 3            # settle's xtrtol, with its breakpoint grid (loop-run-time.md)
WHOLE_CYCLES = 165
TRAN10_CYCLES = 10
TRAN10_TRTOL = 3            # 1.4x faster than trtol 1 at ff; ring 0.02 % slower (loop-run-time.md)
LEVEL_FROM = 600e6          # the level change run (design review R6): 600 MHz ...
LEVEL_N_FROM = int(round(LEVEL_FROM / FREF))   # ... N = 12
LEVEL_START_PS = 40.0       # ... started in lock there, as tran10 is at 750 MHz
LEVEL_BEFORE = 15           # the presets switch to 750 MHz before active rise 15
LEVEL_AFTER = 35            # and the run goes on 35 cycles
ROW_FIGURES = ("locked", "static_phase_error_ps", "spur_dbc", "worst_spur_dbc", "power_mw")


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


class Figures:
    """Printed figures, and the ones a run could not measure."""

    def __init__(self):
        self.values = {}
        self.lacking = {}

    def put(self, name, value, run):
        if value is None or not np.isfinite(value):
            raise BenchError(f"figure {name} of run {run} was not measured")
        self.values[name] = float(value)
        say(f"# {name}: from run {run}")
        say(f"{name} = {value:.6g}")

    def lack(self, run, names, reason):
        for n in names:
            self.lacking[n] = f"run {run}: {reason}"
        say(f"# run {run} lacks {', '.join(names)}: {reason}")


FIG = Figures()


def figure(name, value, run):
    FIG.put(name, value, run)


# ngspice


# ngspice sets trtol to 1 in any deck with XSPICE devices. It stays there: at 7 (set xtrtol) the
# settle deck ran 2.2 times faster but the receiver's delay wandered by +-100 ps from cycle to
# cycle (doc/failures/loop-run-time.md)


def ngspice(c, name, text, stops=False):
    """Run one deck in the corner's folder; a failed run or measure raises. A deck that ends
    on a `stop when` (stops=True) is interrupted on purpose."""
    spiceinit(c.dir)
    deck = c.dir / f"{name}.sp"
    deck.write_text(text)
    log = c.dir / f"{name}.log"
    t = time.time()
    with open(log, "w") as fh:
        r = subprocess.run(["ngspice", "-b", deck.name], cwd=c.dir, stdout=fh,
                           stderr=subprocess.STDOUT)
    dt = time.time() - t
    out = log.read_text(errors="replace")
    stopped = stops and "condition met: stop" in out
    bad = [ln for ln in out.splitlines()
           if ln.lower().startswith("error") or "timestep too small" in ln.lower()
           or ln.rstrip().endswith("failed!")
           or ("simulation interrupted" in ln.lower() and not stopped)]
    if r.returncode != 0 or bad:
        raise BenchError(f"ngspice run {name} failed (exit {r.returncode}): "
                         f"{'; '.join(bad[:3])}; see {log}")
    say(f"# run {name}: {dt:.0f} s of ngspice")
    return out, dt


def driver(c, name, circuit, control, trtol):
    """A deck in two files: the circuit (no .control) in NAME_circuit.sp, and the returned
    driver that sets xtrtol, reads the circuit and runs control. With XSPICE devices in a
    circuit ngspice takes trtol = 1 unless xtrtol is set before the circuit is read (`-D` on
    the command line does not reach it)."""
    (c.dir / f"{name}_circuit.sp").write_text(circuit)
    return (f"* {name}: driver of {name}_circuit.sp\n.control\n"
            f"set xtrtol={trtol}\nsource {name}_circuit.sp\n" + control + ".endc\n.end\n")


def parse_values(out):
    vals = {}
    for ln in out.splitlines():
        m = re.match(r"\s*(v_\w+|place_\w+)\s*=\s*(\S+)", ln)
        if m:
            try:
                vals[m.group(1)] = float(m.group(2))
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


# presets

def presets_deck(c, band, fines, divider_run=False, r1=5, r2=13, f_target=F_TARGET, wave_tag=""):
    """DCO + divider (N = 15) + output buffer on transistors, one transient a fine code, the
    period timed over DCO rises r1..r2 (the bias lines settle in about 5 ns). With divider_run
    the first code runs 50 ns, two divider cycles, for the divider's delays."""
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
        short = 4e-9 + (r2 + 1) / f_target * 1.1
        tr = 50e-9 if divider_run and k == 0 else short
        ctrl.append(f"tran 5p {tr:.4e} 0 25p")
        ctrl.append(f"meas tran v_t1_{k} when v(dco_out)={c.vdd / 2} rise={r1}")
        ctrl.append(f"meas tran v_t2_{k} when v(dco_out)={c.vdd / 2} rise={r2}")
        ctrl.append(f"print v_t1_{k} v_t2_{k}")
        if divider_run and k == 0:
            ctrl.append("set wr_singlescale\nset wr_vecnames\noption numdgt=12")
            ctrl.append(f"wrdata presets_wave{wave_tag}.txt v(dco_out) v(eoc) v(fb)")
        ctrl.append("reset")
    return (f"* coqtile presets: DCO, divider and output buffer, band {band}\n"
            + models(c) + parents("dco", "divider") + supplies(c)
            + "\n".join(src) + "\n"
            + "xdco band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6 "
              "fine7 fine8 dco_out vdda vssa dco\n"
            + "xdiv dco_out p0 p1 p2 eoc fb vdd vss divider\n"
            + "xob dco_out clk_en clk_out vdd vss outbuf\n"
            + "* decoupling as in the macro, 200 pF on vdd and 100 pF on vdda: without it the ring's\n"
            + "* current through 1 nH ran the DCO 0.15-0.2 % fast (loop-presets-decap.md)\n"
            + "xdc1 vdd vss decap\nxdc2 vdd vss decap\nxdc3 vdda vssa decap\n"
            + "* the clock spine: 3-section RC, 300 fF, 50 ohm (architecture, outbuf)\n"
            + "rw1 clk_out sp1 16.7\ncw1 sp1 0 100f\nrw2 sp1 sp2 16.7\ncw2 sp2 0 100f\n"
              "rw3 sp2 sp3 16.7\ncw3 sp3 0 100f\n"
            + "* load on eoc and fb as in the macro: a kit inverter each (logic, PFD/TDC)\n"
            + "xleoc eoc vss vss vdd vdd nleoc sky130_fd_sc_hd__inv_1\n"
            + "xlfb fb vss vss vdd vdd nlfb sky130_fd_sc_hd__inv_1\n"
            + "* the ring and its output held low while the operating point is found, as in the\n"
            + "* whole deck: from the ring's mid-rail point the operating point fails at ff\n"
            + ".ic v(xdco.xring.r1)=0 v(dco_out)=0\n"
            + ".options method=trap klu\n.control\n" + "\n".join(ctrl) + "\n.endc\n.end\n")


def freq_at(c, band, fines, name, **kw):
    out, _ = ngspice(c, name, presets_deck(c, band, fines, **kw))
    v = parse_values(out)
    f = []
    r1, r2 = kw.get("r1", 5), kw.get("r2", 13)
    for k in range(len(fines)):
        t1, t2 = v.get(f"v_t1_{k}"), v.get(f"v_t2_{k}")
        if t1 is None or t2 is None or t2 <= t1:
            raise BenchError(f"run {name}: the DCO did not run at band {band}, "
                             f"fine {fines[k]}")
        f.append((r2 - r1) / (t2 - t1))
    return np.array(f)


def nearest_band(seen, f_target=F_TARGET):
    """The band whose fine-256 frequency is nearest f_target, when it is bracketed by measured
    neighbours (or at an end of the range); else the neighbour to measure next."""
    best = min(seen, key=lambda b: abs(seen[b] - f_target))
    side = best + 1 if seen[best] < f_target else best - 1
    if side < 0 or side > 31 or side in seen:
        return best, None
    return None, side


def measure_presets(c, f_target=F_TARGET, tag=""):
    """Band of f_target (750 MHz) nearest mid-fine: bands 8 and 12 at fine 256 in one run, a
    linear estimate between them, then bands next to it until f_target is bracketed. Then the
    band's curve at five fine codes, fitted by a quadratic, and the divider's delays (N = 15).
    tag names the runs of another target."""
    probe = {}
    kw = dict(f_target=f_target)
    for b in (8, 12):
        probe[b] = freq_at(c, b, [256], f"presets_b{b}{tag}", **kw)[0]
    slope = (probe[12] - probe[8]) / 4
    if slope <= 0:
        raise BenchError(f"band 12 ({probe[12] / 1e6:.1f} MHz) is not above band 8 "
                         f"({probe[8] / 1e6:.1f} MHz)")
    guess = int(np.clip(round(8 + (f_target - probe[8]) / slope), 0, 31))
    if guess not in probe:
        probe[guess] = freq_at(c, guess, [256], f"presets_b{guess}{tag}", **kw)[0]
    for _ in range(31):
        band, nxt = nearest_band(probe, f_target)
        if band is not None:
            break
        probe[nxt] = freq_at(c, nxt, [256], f"presets_b{nxt}{tag}", **kw)[0]
    else:
        raise BenchError(f"the band search did not bracket {f_target / 1e6:.0f} MHz")
    fines = [0, 128, 256, 384, 511]
    f = freq_at(c, band, fines, f"presets_curve{tag}", divider_run=True, wave_tag=tag, **kw)
    coef = np.polyfit(fines, f, 2)
    roots = np.roots(coef - np.array([0, 0, f_target]))
    roots = [r.real for r in roots if abs(r.imag) < 1e-9 and -0.5 <= r.real <= 511.5]
    if not roots:
        raise BenchError(f"{f_target / 1e6:.0f} MHz is outside band {band}'s fine span "
                         f"({f[0] / 1e6:.1f}-{f[-1] / 1e6:.1f} MHz)")
    fine = int(round(roots[0]))
    kfine = float(np.polyval(np.polyder(coef), fine))

    # divider delays from the first fine code's waveform
    w = read_wrdata(c.dir / f"presets_wave{tag}.txt")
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
    return dict(band=band, fine=fine, kfine=kfine, coef=coef, fines=fines, f=f,
                d_eoc=d_eoc, d_fb=d_fb, band_search={b: float(x) for b, x in sorted(probe.items())})


# the logic and the reference

Q = [f"lg_q{i}" for i in range(32)]
OUT_NETS = ([f"lg_p{i}" for i in range(3)] + [f"lg_band{i}" for i in range(5)]
            + [f"lg_fine{i}" for i in range(9)] + ["lg_tdc_en", "lg_clk_en", "lg_locked", "lg_wide"])


def check_first_active_rise():
    wrapper = ROOT / "rtl" / "coqtile_cosim.sv"
    text = wrapper.read_text(errors="replace")
    for name, value in (("RESTORE_REQ_RISE", RESTORE_REQ_RISE), ("LOAD_EOC", LOAD_EOC)):
        m = re.search(rf"{name}\s*=\s*(\d+)", text)
        if m is None:
            raise BenchError(f"the d_cosim wrapper names no {name}; the bench takes {value}")
        if int(m.group(1)) != value:
            raise BenchError(f"the d_cosim wrapper gives {name} = {m.group(1)}, the bench "
                             f"{value}: set {name}")


def build_cosim(c):
    """The Verilated logic for d_cosim, built in this run's own folder (no shared cache)."""
    bdir = c.dir / "cosim"
    r = subprocess.run(["make", "-s", "-f", str(ROOT / "benches" / "cosim.mk"),
                        f"BUILD={bdir}"], cwd=ROOT, capture_output=True, text=True)
    so = sorted(bdir.glob("*.so"))
    if r.returncode != 0 or not so:
        raise BenchError(f"building the Verilated logic failed: {r.stdout[-800:]} {r.stderr[-800:]}")
    return so[0]


def preset_bits(p, band, fine):
    return ([("pp%d" % i, v) for i, v in enumerate(bits(p, 3))]
            + [("pb%d" % i, v) for i, v in enumerate(bits(band, 5))]
            + [("pf%d" % i, v) for i, v in enumerate(bits(fine, 9))])


def logic_deck(c, so, band, fine, p=7, hold=0, change=None):
    """The loop logic through d_cosim, and its bridges (20 ps delays and edges). change:
    (p, band, fine) of a level that the presets switch to at a time set by `alter` (the
    sources vlc_*), which the wrapper writes as a level change."""
    h = c.vdd / 2
    pre = preset_bits(p, band, fine)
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
    if change is None:
        s += [f"v{n} {n} 0 {c.vdd * v}" for n, v in pre]
    else:
        s.append("* presets of the level changed to: steps parked at 1 s until placed")
        for (n, v), (_, v2) in zip(pre, preset_bits(*change)):
            s.append(f"v{n} {n} 0 {c.vdd * v}" if v == v2 else
                     f"vlc_{n} {n} 0 pulse({c.vdd * v} {c.vdd * v2} 1 20p 20p 1 2)")
    s.append(f"aadc [{' '.join(ins)}] [{' '.join(din)}] adcb")
    s.append(f"alogic [{' '.join(reversed(din))}] [{' '.join(reversed(dout))}] mlogic")
    s.append(f"adac [{' '.join(dout)}] [{' '.join(OUT_NETS)}] dacb")
    return "\n".join(s) + "\n"


def preamble_rises():
    """Reference rises ahead of the placed train: 0 .. FIRST_ACTIVE_RISE - 2, the last of
    them RESTORE_REQ_RISE."""
    return [FIRST_RISE + k * PRE_PERIOD for k in range(FIRST_ACTIVE_RISE - 1)]


# settle's breakpoint grid: with its 1 ns step cap, the receiver's Schmitt trigger met the
# pad's 0.5 ns ramp with steps of 100-200 ps and its output edge moved by up to +-27 ps from
# cycle to cycle, even with the ramp's corners as breakpoints (doc/failures/loop-run-time.md).
# Pulse sources with no load put a breakpoint every EDGE_GRID over the ramp and the receiver's
# trip, from EDGE_LEAD before the ramp opens, in every reference cycle.
EDGE_GRID = 50e-12
EDGE_LEAD = 100e-12
EDGE_SOURCES = 5             # four corners each: 20 breakpoints over 0.95 ns


def edge_grid_lines(td):
    """Settle's breakpoint sources, for a train whose ramp opens at td, and a PWL source with
    the same grid over the preamble's rises (the placement reads the receiver's delay on the
    last of them)."""
    g = EDGE_GRID
    pts = []
    for t in preamble_rises():
        t0 = t - EDGE / 2 - EDGE_LEAD
        pts += [(t0 + j * g, j % 2) for j in range(4 * EDGE_SOURCES)]
    return ("".join(f"vbp{k} bp{k} 0 pulse(0 1 {td - EDGE_LEAD + 4 * k * g:.6e} {g:.1e} {g:.1e}"
                    f" {g:.1e} {TREF:.4e})\n" for k in range(EDGE_SOURCES))
            + "vbp_pre bp_pre 0 pwl(0 0 " + " ".join(f"{t:.6e} {v}" for t, v in pts) + ")\n")


def reference_lines(c, step=False, td=1.0):
    """ref_in: a 50 ohm source with 0.5 ns edges into a 1 pF pad, 50 % duty. The preamble
    rises clock the logic through reset and the restore; the train that follows starts with
    rise FIRST_ACTIVE_RISE - 1, its source's ramp opening at td: placed by the prelude run
    (settle), or parked at 1 s until `alter` places it at the deck's stop (tran10 and the
    whole loop). With step, a copy of the train 100 ps later takes over at the first
    reference rise after the logic's lock flag rises, and a timer counts cycles from there."""
    pts = [(0.0, 0.0)]
    for t in preamble_rises():
        pts += [(t - EDGE / 2, 0.0), (t + EDGE / 2, 1.0), (t + PRE_PERIOD / 2 - EDGE / 2, 1.0),
                (t + PRE_PERIOD / 2 + EDGE / 2, 0.0)]
    pre = " ".join(f"{t:.6e} {v * c.vdd:.4f}" for t, v in pts)
    pulse = f"{EDGE:.3e} {EDGE:.3e} {TREF / 2 - EDGE:.4e} {TREF:.4e}"
    s = ["* reference: 50 ohm source with 0.5 ns edges into a 1 pF pad",
         f"vref_pre ref_pre 0 pwl({pre})",
         f"vref_a ref_a 0 pulse(0 {c.vdd} {td:.6e} {pulse})"]
    if step:
        s += [f"vref_s ref_s 0 pulse(0 {c.vdd} {td + STEP_PS * 1e-12:.6e} {pulse})",
              f"bref ref_src 0 v = v(ref_pre) + v(ref_a) + (v(ref_s) - v(ref_a))*v(step_sel)/{c.vdd}",
              "* the step: the lock flag arms a flop; a second flop, clocked mid-way through the",
              "* reference's low phase, switches trains while both are low",
              f"vstep_clk step_clk 0 pulse(0 {c.vdd} {td + 0.75 * TREF:.6e} 20p 20p 5n {TREF:.4e})",
              ".model step_ff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p"
              " fall_delay=20p ic=0)",
              ".model step_one d_pullup(load=0)",
              f".model step_adc adc_bridge(in_low={c.vdd / 2} in_high={c.vdd / 2} rise_delay=20p"
              " fall_delay=20p)",
              f".model step_dac dac_bridge(out_low=0 out_high={c.vdd} out_undef={c.vdd / 2}"
              " t_rise=20p t_fall=20p)",
              "astep_one step_high step_one",
              "astep_adc [lg_locked step_clk] [step_lockd step_clkd] step_adc",
              "astep_arm step_high step_lockd null null step_armed null step_ff",
              "astep_sel step_armed step_clkd null null step_seld null step_ff",
              "astep_dac [step_seld] [step_sel] step_dac",
              "* cycles since the switch: 1 V a reference cycle",
              f"btimer 0 step_timer i = {1e-9 / TREF:.4e}*v(step_sel)/{c.vdd}",
              "ctimer step_timer 0 1n",
              "rtimer step_timer 0 1e12"]
    else:
        s.append("bref ref_src 0 v = v(ref_pre) + v(ref_a)")
    s += ["rref ref_src ref_in 50", "cpad ref_in 0 1p"]
    return "\n".join(s) + "\n"


def step_stop():
    """`stop when` for a stepped run: its last cycle is RUN_AFTER_STEP cycles after the
    step, and its code is read at that rise's refb. The timer starts 5 ns ahead of the
    stepped rise."""
    return f"stop when v(step_timer) > {(0.25 * TREF + RUN_AFTER_STEP * TREF + 11e-9) / TREF:.4f}\n"


def placement_stop():
    """The time at which the train is placed, after the preamble."""
    pre = preamble_rises()
    return max(pre[-1] + PRE_PERIOD / 2 + 2.5e-9, 50e-9)


def placement_measures(c, ref_net, fb_net, e0):
    """Control lines that, run on the preamble's waveform, find place_td, the time at which
    the train's source opens its ramp so that fb is e0 late at the first active comparison:
    the restore's request leaves on the refb of the preamble's last rise, the load lands on
    the LOAD_EOC-th eoc after it, and the fb after that eoc is the first the logic acts on;
    fb's rises from its last two before the stop, the receiver's delay from the last preamble
    rise."""
    pre = preamble_rises()
    t_stop = placement_stop()
    h = c.vdd / 2
    return [f"meas tran place_ref when v({ref_net})={h} rise={len(pre)}",
            f"meas tran place_req when v(lg_refb)={h} rise=1 td=$&place_ref",
            f"meas tran place_eoc when v(lg_eoc)={h} rise=last to=$&place_req",
            f"meas tran place_fb2 when v({fb_net})={h} rise=last",
            "let place_to = place_fb2 - 5n",
            f"meas tran place_fb1 when v({fb_net})={h} rise=last to=$&place_to",
            "let place_period = place_fb2 - place_fb1",
            f"let place_rx = place_ref - {pre[-1]:.6e}",
            f"let place_load = place_eoc + {LOAD_EOC} * place_period",
            "let place_m = ceil((place_load - place_fb2) / place_period)",
            f"let place_first = place_fb2 + place_m * place_period - {e0:.4e} - place_rx - {TREF:.6e}",
            f"let place_td = place_first - {EDGE / 2:.3e}",
            "print place_ref place_req place_eoc place_fb1 place_fb2 place_rx place_load place_first"
            " place_td"]


def placement(c, ref_net, fb_net, e0, step, t_end=None):
    """For the transistor decks: control lines that place the train by `alter` at the deck's
    stop after the preamble, and resume. After `resume` ngspice (45) keeps no breakpoints at
    the sources' corners, so these decks rely on their 27 ps step cap over the edges; settle,
    with its 1 ns cap, places its train by a prelude run instead (settle)."""
    pulse = f"{EDGE:.3e} {EDGE:.3e} {TREF / 2 - EDGE:.4e} {TREF:.4e}"
    s = placement_measures(c, ref_net, fb_net, e0) + [
        "delete all",
        f"alter @vref_a[pulse] = [ 0 {c.vdd} $&place_td {pulse} ]"]
    if step:
        s += [f"let place_ts = place_td + {STEP_PS * 1e-12:.3e}",
              f"let place_tc = place_td + {0.75 * TREF:.4e}",
              f"alter @vref_s[pulse] = [ 0 {c.vdd} $&place_ts {pulse} ]",
              f"alter @vstep_clk[pulse] = [ 0 {c.vdd} $&place_tc 20p 20p 5n {TREF:.4e} ]",
              step_stop().strip()]
    if t_end is not None:
        s += [f"let place_end = place_first + {t_end:.6e}", "stop when time > $&place_end"]
    return f"stop when time > {placement_stop():.6e}\n", "\n".join(s) + "\n"


def top_instance(gate="lg_clk_en"):
    outs = OUT_NETS[:18] + [gate]
    return ("xtop ref_in clk_out lg_refb lg_eoc lg_lead " + " ".join(Q) + " "
            + " ".join(outs) + " vdd vss vdda vssa coqtile\n"
            "* the clock spine: 3-section RC, 300 fF, 50 ohm\n"
            "rw1 clk_out sp1 16.7\ncw1 sp1 0 100f\nrw2 sp1 sp2 16.7\ncw2 sp2 0 100f\n"
            "rw3 sp2 sp3 16.7\ncw3 sp3 0 100f\n")


LOGIC_NETS = ["lg_refb", "lg_eoc", "lg_lead", "lg_locked", "lg_wide", "lg_clk_en"] + Q + OUT_NETS[:17]


def wave_lines(name, nets):
    return ("save " + " ".join(nets) + "\n"), (
        "set wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
        f"wrdata {name}_wave.txt {' '.join(nets)}\n")


def transistor_deck(c, so, name, band, fine, e0, t_cap, step, t_end=None, gate=None, p=7,
                    change=None, trtol=1):
    """The whole macro on transistors with the logic through d_cosim. gate: a time at which
    the bench opens clk_out's gate itself (None: the logic's clk_en drives it). change:
    (p, band, fine, cycles): the presets switch to that level 5 ns after active rise
    `cycles` - 1, and from the next refb the wrapper writes a level change. trtol: above 1,
    the deck is a driver that sets xtrtol (see driver)."""
    tmax = 1.0 / (50 * F_TARGET)    # 50 steps a DCO cycle at 750 MHz (knowhow)
    nets = ([f"v({n})" for n in LOGIC_NETS + ["ref_in", "clk_out", "xtop.ref", "xtop.fb",
                                              "xtop.dco_out"]]
            + ["i(v_vdd)", "i(v_vdda)"] + (["v(step_sel)", "v(step_timer)"] if step else [])
            + (["v(gate_en)"] if gate is not None else []))
    save, write = wave_lines(name, nets)
    first_stop, place = placement(c, "xtop.ref", "xtop.fb", e0, step, t_end)
    if change is not None:
        # active rise k comes at place_first + (k + 1) TREF; the switch comes 5 ns after
        # active rise cycles - 1, ahead of its refb (the reference's fall)
        place += f"let place_lc = place_first + {(change[3] + 0.25) * TREF:.6e}\n"
        for (n, v), (_, v2) in zip(preset_bits(p, fine=fine, band=band),
                                   preset_bits(*change[:3])):
            if v != v2:
                place += (f"alter @vlc_{n}[pulse] = [ {c.vdd * v} {c.vdd * v2} $&place_lc "
                          "20p 20p 1 2 ]\n")
    gate_lines = ""
    if gate is not None:
        gate_lines = ("* clk_out's gate opened by the bench through logic_io and outbuf's synchroniser,\n"
                      "* as the logic's clk_en opens it at its lock flag\n"
                      f"vgate gate_en 0 pwl(0 0 {gate:.4e} 0 {gate + 20e-12:.4e} {c.vdd})\n")
    circuit = (f"* {name}: the macro on transistors, the logic through d_cosim\n"
               + models(c) + parents("tdc", "divider", "dco", "coqtile")
               + supplies(c) + reference_lines(c, step)
               + top_instance("gate_en" if gate is not None else "lg_clk_en") + gate_lines
               + logic_deck(c, so, band, fine, p=p, change=None if change is None else change[:3])
               + "* the ring and its output held low while the operating point is found: without it\n"
               + "* the ring's mid-rail point leaves the divider, PFD and TDC latches metastable and the\n"
               + "* operating point fails at ff (doc/failures/loop-op-ff.md); released at t = 0\n"
               + ".ic v(xtop.xdco.xring.r1)=0 v(xtop.dco_out)=0\n"
               + ".options method=trap klu\n")
    control = (save + first_stop + f"tran 2p {t_cap:.4e} 0 {tmax:.3e}\n" + place + "resume\n"
               + write)
    if trtol != 1:
        return driver(c, name, circuit + ".end\n", control, trtol)
    return circuit + ".control\n" + control + ".endc\n.end\n"


# analysis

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


def tdc_step_from_run(cy, k0):
    """TDC step (s a code) from the run's own (error, code) pairs in range, from the first
    active comparison on (the preamble's rises come every 5 ns, so their pairs mean nothing)."""
    e, code = cy["e"], cy["code"]
    m = (code >= 2) & (code <= 30) & np.isfinite(e) & (np.arange(len(code)) >= k0)
    if np.sum(m) < 6 or np.ptp(code[m]) < 4:
        raise BenchError("too few in-range TDC codes in the run to measure the TDC step")
    slope = float(np.polyfit(code[m], e[m], 1)[0])
    if slope <= 0:
        raise BenchError(f"the TDC code falls as the error rises (slope {slope:.3g} s/code)")
    return slope


def first_active_index(cy):
    k0 = FIRST_ACTIVE_RISE
    if len(cy["ref"]) <= k0 + 1:
        raise BenchError(f"the run holds {len(cy['ref'])} reference rises, the first active "
                         f"one is rise {k0}")
    return k0


def check_first_move(cy, run):
    """The logic holds the restored fine until the eoc after the first active fb, which shows
    at the refb of the next rise. A move before it means the train was placed late on the
    restore's load; a saturated first code moves fine at once, so a later first move then means
    it was placed early. A small first code may leave fine where it is (the proportional term
    rounds to nothing)."""
    k0 = first_active_index(cy)
    fine = cy["fine"]
    start = k0 - 2
    moved = next((k for k in range(start, len(fine)) if fine[k] != fine[start]), None)
    code = int(cy["code"][k0])
    say(f"# run {run}: fine {fine[start]} at rise {start}, first moved at rise {moved} "
        f"(the eoc after the first active fb shows at rise {k0 + 1}; its code {code})")
    if moved is not None and moved < k0 + 1:
        raise BenchError(f"run {run}: fine moved at reference rise {moved}, before rise {k0 + 1}: "
                         "the train is placed late on the restore's load")
    if code in (0, 32) and moved != k0 + 1:
        raise BenchError(f"run {run}: fine first moved at reference rise {moved} after a saturated "
                         f"first code, not at rise {k0 + 1}: the train is placed early")


def reference_step(c, w, cy):
    """Index of the stepped reference rise (the first after the step select rose), checked
    against the reference's own period; None when the select never rose."""
    if "v(step_sel)" not in w or np.max(w["v(step_sel)"]) < c.vdd / 2:
        return None
    ts = crossings(w["time"], w["v(step_sel)"], c.vdd / 2, "rise")[0]
    ref = np.asarray(cy["ref"])
    s = int(np.searchsorted(ref, ts))
    if s >= len(ref):
        return None
    # the step is read as the mean shift of ten rises after it against ten before it, from the
    # reference's own grid (before settle had its breakpoint grid, the receiver's delay moved
    # by up to +-27 ps from cycle to cycle there: loop-run-time.md)
    n = min(STEP_CHECK_CYCLES, s - first_active_index(cy), len(ref) - s)
    if n < 3:
        return s
    k = np.arange(s - n, s + n)
    grid = ref[s - n] + (k - (s - n)) * TREF
    off = ref[s - n:s + n] - grid
    jump = float(np.mean(off[n:]) - np.mean(off[:n]))
    say(f"# step: {jump * 1e12:+.1f} ps at the detector, mean of {n} rises after it against "
        f"{n} before; the single cycle's {(ref[s] - ref[s - 1] - TREF) * 1e12:+.1f} ps")
    if abs(jump - STEP_PS * 1e-12) > 20e-12:
        raise BenchError(f"the reference step at rise {s} measured {jump * 1e12:+.1f} ps at the "
                         f"detector, {STEP_PS:.0f} ps intended")
    return s


def last_cycle(cy):
    """The last reference rise whose code the logic read."""
    k = np.flatnonzero(cy["code"] >= 0)
    return int(k[-1])


def analyse_loop(c, w, cy, run):
    """Lock cycle, largest excursion, the reference step and the static error of a run from
    the preset start (settle or whole). Returns what the model comparison and the following
    runs need."""
    k0 = first_active_index(cy)
    check_first_move(cy, run)
    ref, e = np.asarray(cy["ref"]), cy["e"]
    lsb = tdc_step_from_run(cy, k0)
    figure("tdc_step_in_loop_ps", lsb * 1e12, run)
    last = last_cycle(cy)
    s = reference_step(c, w, cy)
    end = s if s is not None else last + 1
    say(f"# run {run}: error at the first active comparison (reference rise {k0}) "
        f"{e[k0] * 1e12:+.0f} ps, code {cy['code'][k0]}, fine {cy['fine'][k0]}")
    say(f"# run {run}: error by cycle (ps): "
        + " ".join(f"{x * 1e12:+.0f}" for x in e[k0:last + 1]))
    say(f"# run {run}: fine by cycle: " + " ".join(str(x) for x in cy["fine"][k0:last + 1]))

    # acquisition: largest excursion and lock, up to the step
    lacks = []
    if end - k0 >= 2:
        exc, k_exc = largest_excursion(e, k0 + 1, end)
        figure("excursion_ps", abs(exc) * 1e12, run)
        figure("excursion_cycle", k_exc - k0, run)
        say(f"# run {run}: largest excursion {exc * 1e12:+.0f} ps at cycle {k_exc - k0} "
            f"(TDC span +-{16 * lsb * 1e12:.0f} ps)")
    lock_cycle = None
    if end - k0 >= LOCK_HOLD:
        acq = lock_state(ref[:end + 1], cy["dco"], e[:end + 1], N_LOOP, lsb,
                         t0=ref[k0], t1=ref[end])
        lock_cycle = None if acq.lock_cycle is None else acq.lock_cycle - k0
    if lock_cycle is not None:
        figure("lock_cycle", lock_cycle, run)
    else:
        lacks.append("lock_cycle")

    out = dict(k0=k0, step=s, lsb=lsb, last=last)
    if s is None:
        FIG.lack(run, lacks + ["step_counted", "step_peak_ps", "step_settle_cycles",
                               "static_phase_error_ps"],
                 f"short of lock: the logic's lock flag did not rise in {last - k0 + 1} cycles, "
                 f"so no reference step came")
        return out
    say(f"# run {run}: the 100 ps reference step came at cycle {s - k0}, the first reference "
        f"rise after the logic's lock flag")
    counted = int(lock_cycle is not None and lock_cycle <= s - k0 - LOCK_HOLD)
    figure("step_counted", counted, run)
    if not counted:
        say(f"# run {run}: the step is refused: lock had not held {LOCK_HOLD} cycles before it")
    w0, w1 = s + WINDOW_DELAY, s + WINDOW_DELAY + WINDOW_CYCLES
    if last < w1:
        FIG.lack(run, lacks + ["step_peak_ps", "step_settle_cycles", "static_phase_error_ps"],
                 f"the run ended {last - s} cycles after the step, "
                 f"{WINDOW_DELAY + WINDOW_CYCLES} needed")
        return out
    final = lock_state(ref[:w1 + 1], cy["dco"], e[:w1 + 1], N_LOOP, lsb,
                       t0=ref[w1 - LOCK_HOLD], t1=ref[w1])
    mean_final = float(np.mean(e[w0:w1]))
    e_after = e[s:s + COMPARE_CYCLES]
    back = np.flatnonzero(np.abs(e_after - mean_final) > 2 * lsb)
    figure("step_peak_ps", float(np.max(np.abs(e_after - mean_final))) * 1e12, run)
    figure("step_settle_cycles", float(back[-1] + 1 if len(back) else 0), run)
    say(f"# run {run}: mean error over cycles {w0 - k0}-{w1 - k0}: {mean_final * 1e12:+.1f} ps, "
        f"spread {final.spread * 1e12:.1f} ps, final fine {cy['fine'][w1]}")
    if counted and final.locked:
        figure("static_phase_error_ps", abs(mean_final) * 1e12, run)
    else:
        lacks.append("static_phase_error_ps")
    if lacks:
        FIG.lack(run, lacks, "not in lock " + ("before the step" if "lock_cycle" in lacks
                                               else "over the window"))
    out.update(locked=int(counted and final.locked), window=(w0, w1))
    return out


def clk_out_running(c, w, t0, t1):
    """clk_out's rising edges over [t0, t1], running when no gap exceeds 1.5 DCO periods. (A
    count a reference cycle would read 14 or 16 whenever an edge sits on a reference rise,
    since clk_out lags the DCO by the gate's and buffer's delay.)"""
    up = crossings(w["time"], w["v(clk_out)"], c.vdd / 2, "rise") \
        if np.max(w["v(clk_out)"]) > c.vdd / 2 else []
    return clock_running(up, t0, t1, 1.0 / F_TARGET)


def macro_power_mw(c, w, t0, t1):
    """Power drawn from the vdd and vdda sources (ahead of their 0.5 ohm and 1 nH) over [t0, t1]."""
    t = w["time"]
    vdd_src = np.full_like(t, c.vdd)
    return (mean_power_mw(t, vdd_src, w["i(v_vdd)"], t0, t1)
            + mean_power_mw(t, vdd_src, w["i(v_vdda)"], t0, t1))


def spur_and_power(c, w, ref, k_from, k_to, k0, run):
    """Spur and power over reference cycles k_from..k_to. Both are read with clk_out
    running: clk_out's rising edges are counted in every cycle of the window."""
    running, count = clk_out_running(c, w, ref[k_from], ref[k_to])
    say(f"# run {run}: spur and power window: cycles {k_from - k0}-{k_to - k0} after the first "
        f"active comparison ({ref[k_from] * 1e9:.1f}-{ref[k_to] * 1e9:.1f} ns); clk_out rose "
        f"{count} times in its {k_to - k_from} cycles"
        + ("" if running else ", with a gap of more than 1.5 DCO periods"))
    if not running:
        FIG.lack(run, ["spur_dbc", "worst_spur_dbc", "power_mw"],
                 "clk_out was not running over the whole window")
        return
    t = w["time"]
    rs = ref_spur(t, w["v(clk_out)"], FREF, ref[k_from], ref[k_to])
    figure("spur_dbc", rs["dbc"], run)
    off, ws = worst_spur(t, w["v(clk_out)"], ref[k_from], ref[k_to], max_offset=100e6)
    figure("worst_spur_dbc", ws, run)
    say(f"# run {run}: spectrum of clk_out; worst spur at {off / 1e6:+.1f} MHz from the carrier "
        f"({rs['fc'] / 1e6:.2f} MHz)")
    figure("power_mw", macro_power_mw(c, w, ref[k_from], ref[k_to]), run)
    say(f"# run {run}: power with clk_out running into the 300 fF spine; the transistor blocks' "
        f"only, the logic's figure waits for its routed flow")


# runs

def settle(c, so, pre):
    """The loop from the preset start with a behavioural DCO and divider fitted to this
    corner's presets run; every other block on transistors. A prelude run of the preamble
    alone places the train; the run itself then goes through without a stop, so that the
    reference's pulse corners stay breakpoints (doc/failures/loop-run-time.md)."""
    band, fine0 = pre["band"], pre["fine"] + FINE_START_OFFSET
    kf = float(np.polyval(np.polyder(pre["coef"]), pre["fine"]))
    f0 = float(np.polyval(pre["coef"], pre["fine"])) - kf * pre["fine"]
    t_cap = preamble_rises()[-1] + (SETTLE_CYCLES + 5) * TREF
    params = " ".join([f"f0_{b}={f0:.6e}" for b in range(32)]
                      + [f"kf_{b}={kf:.6e}" for b in range(32)])

    def deck(name, td, control):
        return driver(c, name, (
            "* settle: the loop with a behavioural DCO and divider fitted to this corner\n"
            + models(c) + parents("tdc")
            + f".include {ROOT / 'benches' / 'behav_dco_div.sp'}\n"
            + supplies(c, ("vdd",)) + reference_lines(c, True, td)
            + "* breakpoints over each reference rise (EDGE_GRID)\n" + edge_grid_lines(td)
            + detector_blocks()
            + "* decoupling as in the macro: 200 pF on vdd\nxdc1 vdd vss decap\nxdc2 vdd vss decap\n"
            + "xbdco band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6"
              " fine7 fine8 p0 p1 p2 lg_eoc fb vdd vss bdco_div\n"
            + f"+ psi0=-0.5 tdiv={pre['d_fb']:.4e} tedge=40p tstart=1n n0={N_LOOP} {params}\n"
            + logic_deck(c, so, band, fine0)
            + ".options method=trap klu\n.end\n"), control, SETTLE_TRTOL)

    # the prelude: the preamble alone, the same circuit up to the placement's stop, with a
    # 20 ps step cap: under the 1 ns cap, with no TDC activity yet to shorten the steps, fb's
    # edges in the preamble came out up to 50 ps off the behavioural divider's own phase at ss
    # (the first error read +425 ps against the 300 asked, loop-run-time.md)
    out, dt_p = ngspice(c, "settle_place", deck("settle_place", 1.0, (
        "save v(ref) v(fb) v(lg_refb) v(lg_eoc)\n"
        f"tran 2p {placement_stop():.6e} 0 20p\n"
        + "\n".join(placement_measures(c, "ref", "fb", PHASE_START_PS * 1e-12)) + "\n")))
    vals = parse_values(out)
    if "place_td" not in vals:
        raise BenchError("run settle_place printed no place_td; see settle_place.log")
    nets = ([f"v({n})" for n in LOGIC_NETS + ["ref", "fb", "step_sel", "step_timer"]]
            + ["v(xbdco.psi)", "v(xbdco.nh)"])
    save, write = wave_lines("settle", nets)
    _, dt = ngspice(c, "settle", deck("settle", vals["place_td"], (
        save + step_stop() + f"tran 2p {t_cap:.4e} 0 1n\n" + write)), stops=True)
    w, cy = settle_cycles(c)
    return w, cy, dt + dt_p


def settle_cycles(c):
    """settle's waveform and its cycles, with the behavioural DCO's edges."""
    w = read_wrdata(c.dir / "settle_wave.txt")
    cy = cycles_from_wave(c, w, "ref", "fb")
    # DCO edges of the behavioural oscillator: nh * (psi + psi0) crossing integers
    t = w["time"]
    m = t > 2e-9
    cyc = w["v(xbdco.nh)"][m] * (w["v(xbdco.psi)"][m] - 0.5)
    cyc, first = np.unique(np.maximum.accumulate(cyc), return_index=True)
    kk = np.arange(np.ceil(cyc[0]), np.floor(cyc[-1]) + 1)
    cy["dco"] = np.interp(kk, cyc, t[m][first])
    return w, cy


def detector_blocks():
    """Reference receiver, PFD, TDC and the logic boundary, as in cells/coqtile.spice."""
    return ("xrx ref_in ref lg_refb vdd vss ref_rx\n"
            "xpfd ref fb up dn lg_lead vdd vss pfd\n"
            "xtdc ref fb tdc_en " + " ".join(Q) + " vdd vss tdc\n"
            "xio " + " ".join(OUT_NETS[:19]) + "\n"
            "+ p0 p1 p2 band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6"
            " fine7 fine8 tdc_en clk_en lg_refb lg_eoc lg_lead\n"
            "+ " + " ".join(Q) + " vdd vss logic_io\n")


def tran10(c, so, band, fine):
    """Every block on transistors, started in lock (fb 40 ps late, about three TDC codes) at
    the presets' 750 MHz code, ten reference cycles with clk_out running: the count, the sign
    of the correction, spur and power. The logic raises clk_en only 32 cycles after its
    restore, so the bench opens clk_out's gate at the first refb, through the same buffer and
    synchroniser. Returns the run's time; analyse_tran10 reads its waveform."""
    run = "tran10"
    t_cap = preamble_rises()[-1] + (TRAN10_CYCLES + 8) * TREF
    text = transistor_deck(c, so, run, band, fine, TRAN10_START_PS * 1e-12, t_cap, False,
                           t_end=(TRAN10_CYCLES + 1) * TREF + 11e-9, gate=TRAN10_GATE,
                           trtol=TRAN10_TRTOL)
    _, dt = ngspice(c, run, text, stops=True)
    return dt


def analyse_tran10(c, gate):
    run = "tran10"
    w = read_wrdata(c.dir / f"{run}_wave.txt")
    cy = cycles_from_wave(c, w, "xtop.ref", "xtop.fb", "xtop.dco_out")
    k0 = first_active_index(cy)
    check_first_move(cy, run)
    ref = np.asarray(cy["ref"])
    cyc = ref[k0:k0 + TRAN10_CYCLES + 1]
    if len(cyc) < TRAN10_CYCLES + 1:
        raise BenchError(f"run {run} holds {len(ref) - k0} reference cycles, "
                         f"{TRAN10_CYCLES + 1} needed")
    counts = [int(np.sum((cy["dco"] >= a) & (cy["dco"] < b))) for a, b in zip(cyc[:-1], cyc[1:])]
    say(f"# run {run}: DCO cycles in each reference cycle: {counts}")
    count_ok = int(all(n == N_LOOP for n in counts))
    figure("count_ok", count_ok, run)

    # the correction: fb late (codes above 15.5) must move fine up, fb early down. The first
    # move has the sign of the offset of the cycle before it, and the net move over the ten
    # cycles is not against the mean offset; a loop already centred (mean offset under one
    # code) holds fine within two codes. Started in lock, the proportional part's move
    # returns once the error crosses zero, so the net move may be nil (tt), and in wide gear
    # the error swings through zero within the ten cycles (ss: +37 to -65 ps): neither a net
    # move with the offset's sign nor a shrinking error marks a right correction there
    # (loop-presets-decap.md).
    e = cy["e"][k0:k0 + TRAN10_CYCLES]
    fines = cy["fine"][k0:k0 + TRAN10_CYCLES + 1]
    say(f"# run {run}: error by cycle (ps): {' '.join(f'{x * 1e12:+.0f}' for x in e)}")
    say(f"# run {run}: code by cycle: {' '.join(str(x) for x in cy['code'][k0:k0 + TRAN10_CYCLES])}")
    say(f"# run {run}: fine by cycle: {' '.join(str(x) for x in fines)}")
    codes = cy["code"][k0:k0 + TRAN10_CYCLES].astype(float)
    off = codes - 15.5
    moves = np.flatnonzero(np.diff(fines[:TRAN10_CYCLES]) != 0)
    if abs(np.mean(off)) >= 1:
        first_ok = len(moves) > 0 and np.sign(fines[moves[0] + 1] - fines[moves[0]]) == np.sign(off[moves[0]])
        net = np.sign(fines[-2] - fines[0])
        sign_ok = int(bool(first_ok) and net in (0, np.sign(np.mean(off))))
    else:
        sign_ok = int(np.max(np.abs(fines[:TRAN10_CYCLES] - fines[0])) <= 2)
    say(f"# run {run}: mean code offset {np.mean(off):+.2f}, net fine move {fines[-2] - fines[0]:+d}, "
        f"mean |error| {np.mean(np.abs(e[:3])) * 1e12:.1f} ps over the first three cycles, "
        f"{np.mean(np.abs(e[-3:])) * 1e12:.1f} ps over the last three")
    figure("correction_sign_ok", sign_ok, run)
    say(f"# run {run}: clk_out's gate opened by the bench at {gate * 1e9:.1f} ns (the logic's "
        f"clk_en follows its lock flag, 32 cycles in)")
    spur_and_power(c, w, ref, k0, k0 + TRAN10_CYCLES, k0, run)
    return count_ok and sign_ok


def whole(c, so, pre, n_cycles):
    """The whole transistor loop from the preset start, stepped and ended as settle; at most
    n_cycles cycles."""
    run = "whole"
    t_cap = preamble_rises()[-1] + (n_cycles + 5) * TREF
    text = transistor_deck(c, so, run, pre["band"], pre["fine"] + FINE_START_OFFSET,
                           PHASE_START_PS * 1e-12, t_cap, True)
    _, dt = ngspice(c, run, text, stops=True)
    return analyse_whole(c), dt


def analyse_whole(c):
    run = "whole"
    w = read_wrdata(c.dir / "whole_wave.txt")
    cy = cycles_from_wave(c, w, "xtop.ref", "xtop.fb", "xtop.dco_out")
    res = analyse_loop(c, w, cy, run)
    ref, k0 = np.asarray(cy["ref"]), res["k0"]
    t = w["time"]
    en = crossings(t, w["v(lg_clk_en)"], c.vdd / 2, "rise") \
        if np.max(w["v(lg_clk_en)"]) > c.vdd / 2 else []
    if len(en):
        high = float(np.max(w["v(clk_out)"][t < en[0] - 0.5e-9]))
        say(f"# run {run}: clk_en rose in cycle {int(np.searchsorted(ref, en[0])) - 1 - k0}; "
            f"clk_out before it peaked at {high * 1e3:.1f} mV (held low until first lock, R7)")
    else:
        say(f"# run {run}: clk_en never rose: clk_out held low over the whole run")
    if "window" in res:
        spur_and_power(c, w, ref, *res["window"], k0, run)
        return res, cy
    # a run ended short of the step's windows: its last cycles, when it is in lock there
    last = res["last"]
    if last - k0 >= LOCK_HOLD:
        st = lock_state(ref[:last + 1], cy["dco"], cy["e"][:last + 1], N_LOOP, res["lsb"],
                        t0=ref[last - LOCK_HOLD], t1=ref[last])
        if st.locked:
            say(f"# run {run}: no step windows; static error, spur and power over its last "
                f"{WINDOW_CYCLES} cycles, in lock")
            figure("static_phase_error_ps",
                   abs(float(np.mean(cy["e"][last - WINDOW_CYCLES:last]))) * 1e12, run)
            spur_and_power(c, w, ref, last - WINDOW_CYCLES, last, k0, run)
        res["locked"] = st.locked
    else:
        res["locked"] = 0
    rest = [n for n in ("spur_dbc", "worst_spur_dbc", "power_mw")
            if n not in FIG.values and n not in FIG.lacking]
    if rest:
        FIG.lack(run, rest, "the run ended out of lock, short of the windows")
    return res, cy


# the level change (design review R6)

def level_change(c, so, pre_to):
    """The whole macro on transistors, started in lock at LEVEL_FROM (N = 12) from that
    level's presets; before active rise LEVEL_BEFORE the presets switch to 750 MHz's level
    (N = 15) and the cosim wrapper writes it as software would (INDEX, LBAND, LFINE, LSHIFT,
    then CTRL.level with en), so that the logic changes level while the macro runs."""
    pre = measure_presets(c, LEVEL_FROM, "_600")
    figure("level_from_band", pre["band"], "presets_600")
    figure("level_from_fine", pre["fine"], "presets_600")
    p_from, p_to = LEVEL_N_FROM - 8, N_LOOP - 8
    n = LEVEL_BEFORE + LEVEL_AFTER
    t_cap = preamble_rises()[-1] + (n + 8) * TREF
    text = transistor_deck(c, so, "level", pre["band"], pre["fine"], LEVEL_START_PS * 1e-12,
                           t_cap, False, t_end=(n + 1) * TREF + 11e-9, p=p_from,
                           change=(p_to, pre_to["band"], pre_to["fine"], LEVEL_BEFORE))
    _, dt = ngspice(c, "level", text, stops=True)
    figure("level_run_min", dt / 60, "level")
    return analyse_level(c, LEVEL_N_FROM, N_LOOP)


def analyse_level(c, n_from, n_to):
    """Per cycle from the first active rise: error, TDC code, p, band and fine at refb, and
    the DCO cycles in every fb period (the divider's modulus in use). The change passes when
    every fb period counts n_from or n_to, the count goes to n_to once and stays, and the
    error ends under 50 ps for the last ten cycles."""
    run = "level"
    w = read_wrdata(c.dir / f"{run}_wave.txt")
    cy = cycles_from_wave(c, w, "xtop.ref", "xtop.fb", "xtop.dco_out")
    k0 = first_active_index(cy)
    t, h = w["time"], c.vdd / 2
    ref, fb, dco = np.asarray(cy["ref"]), np.asarray(cy["fb"]), np.asarray(cy["dco"])
    refb = crossings(t, w["v(lg_refb)"], h, "rise")

    def bus(name, width, ts):
        return sum(int(np.interp(ts, t, w[f"v(lg_{name}{i})"]) > h) << i for i in range(width))

    last = min(len(ref) - 1, k0 + LEVEL_BEFORE + LEVEL_AFTER)
    rows = []
    for k in range(k0, last):
        later = refb[refb > ref[k]]
        ts = later[0] - 0.2e-9 if len(later) else t[-1]
        rows.append((k - k0, cy["e"][k] * 1e12, int(cy["code"][k]), bus("p", 3, ts),
                     bus("band", 5, ts), int(cy["fine"][k]),
                     int(np.interp(ts, t, w["v(lg_locked)"]) > h),
                     int(np.interp(ts, t, w["v(lg_wide)"]) > h)))
    say(f"# run {run}: cycle, error (ps), code, p, band, fine, lock, wide at each refb:")
    for r in rows:
        say("#   " + " ".join(f"{x:+.1f}" if isinstance(x, float) else str(x) for x in r))
    fbs = fb[(fb > ref[k0] - 0.5 * TREF) & (fb < ref[last])]
    counts = [int(np.sum((dco >= a) & (dco < b))) for a, b in zip(fbs[:-1], fbs[1:])]
    say(f"# run {run}: DCO cycles in each fb period from the first active rise: {counts}")
    odd = sum(1 for x in counts if x not in (n_from, n_to))
    figure("level_odd_counts", odd, run)
    to = [i for i, x in enumerate(counts) if x == n_to]
    held = bool(to) and all(x == n_to for x in counts[to[0]:])
    figure("level_count_switched", int(held), run)
    sw = LEVEL_BEFORE
    e = np.array([r[1] for r in rows])
    figure("level_error_before_ps", float(np.max(np.abs(e[max(0, sw - 5):sw]))), run)
    figure("level_max_error_ps", float(np.max(np.abs(e[sw:]))), run)
    under = np.abs(e) < 50.0
    settle = next((j for j in range(sw, len(e)) if under[j:].all()), None)
    if settle is not None and len(e) - settle >= 10:
        figure("level_settle_cycles", settle - sw, run)
        figure("level_settle_us", (settle - sw) * TREF * 1e6, run)
    else:
        FIG.lack(run, ["level_settle_us"], "the error was not under 50 ps for the run's last ten cycles")
    return int(odd == 0 and held and "level_settle_us" in FIG.values)


# the model comparison

class TablesRun:
    """The model's trajectory tables, made at this corner by the blocks bench's own runs in a
    process of their own while the loop runs; its figure lines go to tables.log, so that none
    is taken for this bench's."""

    def __init__(self):
        self.proc = None
        self.log = None

    def start(self, c, pre):
        self.log = c.dir / "tables.log"
        curve = c.dir / "presets_curve.txt"
        curve.write_text("".join(f"dco {pre['band']} {k} {f / 1e6:.4f}\n"
                                 for k, f in zip(pre["fines"], pre["f"])))
        fh = open(self.log, "w")
        self.proc = subprocess.Popen([sys.executable, str(Path(__file__).resolve()),
                                      "trajectory-tables", str(c.dir / "tables.txt"), str(curve)],
                                     cwd=ROOT, stdout=fh, stderr=subprocess.STDOUT)
        fh.close()

    def wait(self):
        if self.proc is None:
            return False
        t = time.time()
        code = self.proc.wait()
        if time.time() - t > 1:
            say(f"# model: waited {time.time() - t:.0f} s for the tables")
        return code == 0


TABLES = TablesRun()


def table_code(path, band, f_target):
    """The fine code of f_target in band from the model's tables (quadratic through the band's
    rows), as the model will find it."""
    rows = []
    for ln in Path(path).read_text().splitlines():
        w = ln.split("#")[0].split()
        if len(w) == 4 and w[0] == "dco" and int(w[1]) == band:
            rows.append((int(w[2]), float(w[3]) * 1e6))
    if len(rows) < 3:
        raise BenchError(f"{path}: band {band} has {len(rows)} dco rows, three needed")
    x, f = np.array(rows).T
    _, root = fine_for(x, f, f_target)
    if root is None:
        raise BenchError(f"{path}: {f_target / 1e6:.0f} MHz lies outside band {band}")
    return int(round(root))


def model_agreement(c, band, e0_ps, errors_ps, step_index, fine_offset):
    """step_agreement_pct: the C++ model's --trajectory from the run's own start (band, the
    fine code fine_offset above the tables' 750 MHz code as the run starts fine_offset above
    the presets', first error), against the run's error trajectory (ps, from the first active
    comparison, the step at step_index), RMS over the 40 cycles after each one's step as a
    share of the step. Prints a '#' line and no figure while the model or its tables are not
    there."""
    run = "model"
    tables = c.dir / "tables.txt"
    if not TABLES.wait():
        say(f"# {run}: step_agreement_pct not measured: the tables could not be made; "
            f"see {TABLES.log}")
        return None
    say(f"# {run}: tables.txt made at this corner from the presets curve and the blocks bench's "
        f"trajectory runs (log {TABLES.log.name})")
    build = c.dir / "model"
    r = subprocess.run(["make", "-s", "-f", "model/model.mk", f"MODEL_BUILD={build}",
                        "model-bin"], cwd=ROOT, capture_output=True, text=True)
    exe = build / "coqtile_model"
    if r.returncode != 0 or not exe.is_file():
        say(f"# {run}: step_agreement_pct not measured: the model build failed: "
            f"{(r.stdout + r.stderr)[-400:]!r}")
        return None
    out = c.dir / "model_trajectory.txt"
    # the tables' dco rows are the presets curve, so this is the presets' code; both loops
    # start the same frequency step above their lock code
    code = table_code(tables, band, F_TARGET)
    fine = min(511, code + fine_offset)
    say(f"# {run}: 750 MHz at fine {code} in the tables' band {band}; the model starts at "
        f"{code} {fine_offset:+d}")
    # the model takes its step as the run does, at the first rise after its lock flag; each
    # trajectory is compared from its own step
    cmd = [str(exe), "--tables", str(tables), "--trajectory", str(out),
           "--start-band", str(band), "--start-fine", str(fine),
           "--start-error-ps", f"{e0_ps:.1f}", "--step-ps", f"{STEP_PS:.0f}",
           "--cycles", str(SETTLE_CYCLES + COMPARE_CYCLES)]
    r = subprocess.run(cmd, cwd=c.dir, capture_output=True, text=True)
    (c.dir / "model_trajectory.log").write_text(r.stdout + r.stderr)
    m = re.search(r"(?m)^step_cycle = (\d+)$", r.stdout)
    if r.returncode != 0 or m is None:
        say(f"# {run}: step_agreement_pct not measured: the model's trajectory took no step "
            f"(its lock flag never rose) or failed; see {out.name}'s log")
        FIG.lack(run, ["step_agreement_pct"], "the model's trajectory took no step")
        return None
    traj = read_trajectory(out)
    s_model = int(m.group(1))
    seen = step_cycle(traj["error_ps"], STEP_PS, start=max(s_model - 2, 1))
    if seen != s_model:
        raise BenchError(f"the model's trajectory says its step came at cycle {s_model}, its "
                         f"errors show it at {seen}")
    say(f"# {run}: model trajectory from band {band}, fine {fine}, {e0_ps:+.0f} ps at cycle 0; "
        f"its step at cycle {s_model} (the first rise after its lock flag), the run's at "
        f"{step_index}")
    pct = step_agreement_pct(np.asarray(errors_ps), step_index, traj["error_ps"], s_model,
                             STEP_PS, COMPARE_CYCLES)
    figure("step_agreement_pct", pct, "settle and model")
    return pct


def compare_with_model(c, cy, res, band, preset_fine):
    if res.get("step") is None:
        say("# model: step_agreement_pct not measured: the run has no reference step")
        return
    k0 = res["k0"]
    e_ps = cy["e"][k0:res["last"] + 1] * 1e12
    model_agreement(c, band, float(e_ps[0]), e_ps, res["step"] - k0,
                    int(cy["fine"][k0]) - preset_fine)


# main

def finish():
    need = [n for n in ROW_FIGURES if n not in FIG.values]
    if need:
        say(f"# loop bench: no figure for {', '.join(need)}; "
            + "; ".join(f"{n}: {FIG.lacking.get(n, 'not reached')}" for n in need))
        return 1
    return 0


def loop(c):
    mode = os.environ.get("COQTILE_LOOP", "split")
    if mode not in ("split", "whole", "level"):
        raise BenchError(f"COQTILE_LOOP={mode}: expected 'whole', 'level' or unset")
    t_all = time.time()
    say(f"# coqtile loop bench at {c.name}, {c.vdd} V; mode {mode}")
    check_first_active_rise()
    pre = measure_presets(c)
    figure("preset_band", pre["band"], "presets")
    figure("preset_fine", pre["fine"], "presets")
    figure("kfine_khz", pre["kfine"] / 1e3, "presets")
    figure("div_clk_to_fb_ps", pre["d_fb"] * 1e12, "presets")
    say("# presets: band search at fine 256 (MHz): "
        + ", ".join(f"{b}: {f / 1e6:.1f}" for b, f in pre["band_search"].items()))
    say("# presets: band curve (fine: MHz): "
        + ", ".join(f"{k}: {f / 1e6:.2f}" for k, f in zip(pre["fines"], pre["f"])))
    figure("presets_run_min", (time.time() - t_all) / 60, "presets")
    so = build_cosim(c)
    if mode == "level":
        ok = level_change(c, so, pre)
        figure("level_change_ok", ok, "level")
        figure("bench_run_min", (time.time() - t_all) / 60, "all")
        return 0 if ok else 1
    TABLES.start(c, pre)
    if mode == "whole":
        n = int(os.environ.get("COQTILE_CYCLES", WHOLE_CYCLES))
        (res, cy), dt = whole(c, so, pre, n)
        figure("locked", res.get("locked", 0), "whole")
        figure("whole_run_min", dt / 60, "whole")
        compare_with_model(c, cy, res, pre["band"], pre["fine"])
    else:
        # settle and tran10 side by side: tran10 starts at the presets' code, the code of
        # 750 MHz on the transistor DCO, which settle's fitted DCO locks to as well
        with ThreadPoolExecutor(2) as pool:
            job_t = pool.submit(tran10, c, so, pre["band"], pre["fine"])
            job_s = pool.submit(settle, c, so, pre)
            w, cy, dt_s = job_s.result()
            dt_t = job_t.result()
        res = analyse_loop(c, w, cy, "settle")
        figure("settle_run_min", dt_s / 60, "settle")
        settle_locked = res.get("locked", 0)
        figure("settle_locked", settle_locked, "settle")
        if settle_locked:
            fine_end = int(cy["fine"][res["window"][1]])
            say(f"# run settle: final fine {fine_end}, {fine_end - pre['fine']:+d} codes from the "
                f"presets' code {pre['fine']} that tran10 starts at")
        compare_with_model(c, cy, res, pre["band"], pre["fine"])
        ok10 = analyse_tran10(c, TRAN10_GATE)
        figure("tran10_run_min", dt_t / 60, "tran10")
        figure("locked", int(bool(settle_locked) and bool(ok10)), "settle and tran10")
    figure("bench_run_min", (time.time() - t_all) / 60, "all")
    return finish()


def netlist_origin():
    """Which cells of $SIGNOFF_NETLIST are extracted layouts, for the log."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not os.path.isfile(path):
        return
    drawn = re.findall(r"(?m)^\* (\S+), extracted by Magic$", Path(path).read_text(errors="replace"))
    say(f"# netlist {path}: extracted {', '.join(drawn) if drawn else 'none'}; every other cell schematic")


def main(argv):
    if len(argv) >= 2 and argv[1] == "blocks":
        netlist_origin()
        import blocks
        return blocks.main(argv)
    if len(argv) == 4 and argv[1] == "trajectory-tables":
        import blocks
        try:
            blocks.write_trajectory_tables(argv[2], argv[3])
        except (blocks.BenchError, MeasError) as err:
            print(f"# trajectory tables failed: {err}", flush=True)
            return 1
        return 0
    if len(argv) == 2 and argv[1] == "whole-analysis":
        c = Corner()
        res, _ = analyse_whole(c)
        figure("locked", res.get("locked", 0), "whole")
        return finish()
    if len(argv) == 2 and argv[1] == "settle-analysis":
        c = Corner()
        w, cy = settle_cycles(c)
        res = analyse_loop(c, w, cy, "settle")
        figure("settle_locked", res.get("locked", 0), "settle")
        return 0
    if len(argv) == 2 and argv[1] == "level-analysis":
        ok = analyse_level(Corner(), LEVEL_N_FROM, N_LOOP)
        figure("level_change_ok", ok, "level")
        return 0 if ok else 1
    if len(argv) == 2 and argv[1] == "tran10-analysis":
        figure("tran10_ok", int(analyse_tran10(Corner(), TRAN10_GATE)), "tran10")
        return 0
    if len(argv) != 2 or argv[1] != "loop":
        print(__doc__)
        return 2
    netlist_origin()
    return loop(Corner())


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BenchError, MeasError) as err:
        print(f"# loop bench failed: {err}", flush=True)
        sys.exit(1)

#!/usr/bin/env python3
"""Plots for the README and datasheet, from recorded runs (runs/). Generated PNGs:
  doc/plots/dco_tuning_tt.png   DCO f(band, fine) at tt (runs/dco-table-tt.txt, schematic)
  doc/plots/lock_tt.png         phase error and fine code by cycle of the whole transistor loop
                                 at tt (runs/loop-tt-*.txt, schematic)
Run: python3 doc/plots/make_plots.py   (needs matplotlib; not part of CI)."""
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "doc" / "plots"


def dco_tuning():
    rows = []
    for ln in (ROOT / "runs" / "dco-table-tt.txt").read_text().splitlines():
        if ln.startswith("tab "):
            v = ln.split()
            rows.append((int(v[1]), [float(x) for x in v[2:7]]))
    if len(rows) != 32:
        sys.exit(f"runs/dco-table-tt.txt: {len(rows)} bands, 32 expected")
    fines = [0, 128, 256, 384, 511]
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for b, f in rows:
        ax.plot(fines, f, color="C0" if b % 2 else "C1", lw=1)
    ax.axhspan(390, 770, color="0.9", zorder=0, label="required 390-770 MHz")
    ax.set_xlabel("fine code")
    ax.set_ylabel("frequency (MHz)")
    ax.set_title("DCO tuning, 32 bands, tt (schematic, benches/dco_table.sp)", fontsize=9)
    ax.legend(loc="upper left", fontsize=8)
    fig.tight_layout()
    fig.savefig(OUT / "dco_tuning_tt.png")


def lock_transient():
    # the longest recorded run (runs/loop-tt-CYCLES.txt)
    runs = sorted((ROOT / "runs").glob("loop-tt-*.txt"),
                  key=lambda p: int(re.sub(r"\D", "", p.stem.split("-")[-1]) or 0))
    if not runs:
        sys.exit("no runs/loop-tt-*.txt")
    text = runs[-1].read_text()
    m_e = re.search(r"# run whole: error by cycle \(ps\): (.*)", text)
    m_f = re.search(r"# run whole: fine by cycle: (.*)", text)
    if not (m_e and m_f):
        sys.exit(f"{runs[-1].name}: no per-cycle error and fine lines")
    e = [float(x) for x in m_e.group(1).split()]
    f = [int(x) for x in m_f.group(1).split()]
    fig, ax = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    ax[0].plot(range(len(e)), e, "o-", ms=2, lw=1)
    ax[0].axhline(0, color="0.6", lw=0.8)
    ax[0].set_ylabel("t(fb) - t(ref) (ps)")
    ax[0].set_title(f"whole transistor loop at tt ({runs[-1].name}, schematic)", fontsize=9)
    ax[1].step(range(len(f)), f, where="post", lw=1)
    ax[1].set_ylabel("fine code")
    ax[1].set_xlabel("reference cycle (from the first the logic acts on)")
    fig.tight_layout()
    fig.savefig(OUT / "lock_tt.png")


if __name__ == "__main__":
    dco_tuning()
    lock_transient() if any((ROOT / "runs").glob("loop-tt-*.txt")) else None

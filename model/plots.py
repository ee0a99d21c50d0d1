#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "doc" / "plots"


def columns(path):
    rows = []
    for line in path.read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        rows.append([float(x) for x in line.split()])
    if not rows:
        sys.exit(f"{path}: no data")
    return list(zip(*rows))


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py DIR RUN_NAME")
    data, run = Path(sys.argv[1]), sys.argv[2]
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("plots: matplotlib is not installed, so no plot was written")
        return 1

    f, free, dco, tdc, ref, total = columns(data / "phase_noise_by_source.txt")
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    ax.semilogx(f, free, "k:", lw=1, label="DCO free-running")
    ax.semilogx(f, dco, label="DCO in loop")
    ax.semilogx(f, tdc, label="TDC quantization")
    ax.semilogx(f, ref, label="reference path")
    ax.semilogx(f, total, "k", lw=1.5, label="total")
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8)
    fig.text(0.01, 0.01, f"Phase noise at 750 MHz by source, model estimate, {run}", fontsize=7)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(OUT / "phase_noise_by_source.png")

    t, err, band, fine, lock = columns(data / "level_change_600_750_600.txt")
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    a1.plot(t, err, lw=0.8)
    a1.axhline(50, color="k", lw=0.5, ls="--")
    a1.axhline(-50, color="k", lw=0.5, ls="--")
    a1.set_ylabel("phase error (ps)")
    a1.set_ylim(-400, 400)
    a2.plot(t, fine, lw=0.8)
    a2.set_ylabel("fine code")
    a2.set_xlabel("time after the first change (us)")
    fig.text(0.01, 0.01, f"Level change 600 -> 750 -> 600 MHz, model, {run}", fontsize=7)
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(OUT / "level_change_600_750_600.png")
    print("plots: wrote doc/plots/phase_noise_by_source.png and doc/plots/level_change_600_750_600.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())

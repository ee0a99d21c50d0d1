"""Known-answer tests for the divider p-step analysis (benches/pstep.py)."""

import sys
from pathlib import Path

import numpy as np
import pytest

import make_cases as mc
from meas import MeasError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pstep  # noqa: E402
from pstep import PstepError  # noqa: E402

T = 1.3e-9                       # DCO period of the synthetic divider
FB_DELAY = 0.2 * T               # DCO rise to fb rise
P_DELAY = 0.35e-9                # eoc rise to p at the cells
READ_BEFORE_FB = {0: 1.2 * T, 1: 2.7 * T, 2: 4.7 * T}   # where each bit is read, before fb
SEQ = ["100"] * 4 + ["011"] * 4 + ["100"] * 4 + ["111"] * 4 + ["100"] * 4


def counts_for(seq, latch):
    """Count after eoc j when bit i uses the p registered latch[i] eocs earlier."""
    out = []
    for j in range(len(seq)):
        n = 8
        for bit in range(3):
            p = seq[max(j - latch[bit], 0)]
            n += int(p[2 - bit]) << bit
        out.append(n)
    return out


def synth_wave(path, seq, latch, vdd=mc.VDD, period=T):
    """A behavioural divider's waveforms in the bench's wrdata layout."""
    counts = counts_for(seq, latch)
    d0 = 3.0 * period
    fb_idx = [10]
    for c in counts:
        fb_idx.append(fb_idx[-1] + c)
    n_dco = fb_idx[-1] + 4
    dco_r = d0 + np.arange(n_dco) * period
    dco_f = dco_r + 0.5 * period
    fb_r = np.array([dco_r[k] + FB_DELAY for k in fb_idx])
    eoc_r = fb_r - period
    t_stop = dco_r[-1] + period
    tr = {"dco": mc.pwl_clock(dco_r, dco_f, t_stop=t_stop, vdd=vdd),
          "eoc": mc.pwl_clock(eoc_r, eoc_r + period, t_stop=t_stop, vdd=vdd),
          "fb": mc.pwl_clock(fb_r, fb_r + 2 * period, t_stop=t_stop, vdd=vdd),
          "xdiv.fo1": mc.pwl_clock(dco_r, dco_f, t_stop=t_stop, vdd=vdd),
          "xdiv.fo2": mc.pwl_clock(dco_r, dco_f, t_stop=t_stop, vdd=vdd)}
    reads = {}
    for bit, name, edges in ((0, "xdiv.xc1.m", dco_r), (1, "xdiv.m2", dco_f),
                             (2, "xdiv.m3", dco_f)):
        r = np.array([edges[np.argmin(np.abs(edges - (f - READ_BEFORE_FB[bit])))] for f in fb_r])
        reads[bit] = r
        tr[name] = mc.pwl_clock(r - 0.6 * period, r + 0.2 * period, t_stop=t_stop, vdd=vdd)
    for bit in range(3):
        rises, falls = [], []
        level = "0"
        for j, p in enumerate(seq):
            if p[2 - bit] != level:
                (rises if p[2 - bit] == "1" else falls).append(eoc_r[j] + P_DELAY)
                level = p[2 - bit]
        tr[f"p{bit}"] = mc.pwl_clock(rises, falls, t_stop=t_stop, vdd=vdd)
    t, vals = mc.merge(*tr.values())
    cols = {"time": t}
    cols.update({f"v({k})": v for k, v in zip(tr, vals)})
    Path(path).write_text(mc.wrdata_text(cols))
    return counts, eoc_r, reads


def test_n_of():
    assert pstep.n_of("000") == 8
    assert pstep.n_of("011") == 11
    assert pstep.n_of("100") == 12
    assert pstep.n_of("111") == 15
    with pytest.raises(PstepError):
        pstep.n_of("12")


def test_counts_from_fb_exact_and_refusals():
    fb = 1e-9 + np.cumsum([0, 12, 11, 15, 8]) * T
    assert list(pstep.counts_from_fb(fb, T)) == [12, 11, 15, 8]
    # a period read twice too long halves every count
    assert list(pstep.counts_from_fb(fb, 2 * T, tol=0.5)) != [12, 11, 15, 8]
    bad = fb.copy(); bad[2] += 0.5 * T
    with pytest.raises(PstepError, match="whole count"):
        pstep.counts_from_fb(bad, T)
    with pytest.raises(PstepError):
        pstep.counts_from_fb(fb[::-1], T)
    with pytest.raises(PstepError):
        pstep.counts_from_fb([1e-9], T)
    with pytest.raises(PstepError):
        pstep.counts_from_fb(fb, 0.0)
    with pytest.raises(PstepError):
        pstep.counts_from_fb([1e-9, np.nan], T)


def test_pair_eoc_fb():
    fb = np.array([10, 25, 40]) * 1e-9
    assert pstep.pair_eoc_fb(fb - T, fb, T) == [0, 1, 2]
    with pytest.raises(PstepError, match="no fb rise"):
        pstep.pair_eoc_fb(fb - 3 * T, fb, T)


def test_registered_p_bit_order_and_mid_level():
    t = np.array([0.0, 10e-9])
    tr = [np.full(2, 1.8), np.full(2, 1.8), np.zeros(2)]       # p0 = p1 = 1, p2 = 0
    assert pstep.registered_p(t, tr, [1e-9, 5e-9], 1.8) == ["011"]
    tr[2] = np.full(2, 0.9)
    with pytest.raises(PstepError, match="between the levels"):
        pstep.registered_p(t, tr, [1e-9, 5e-9], 1.8)


@pytest.mark.parametrize("latch", [(1, 1, 1), (0, 0, 0), (0, 1, 1), (1, 0, 0), (1, 1, 0)])
def test_analyse_latches_both_orders(latch):
    counts = counts_for(SEQ, latch)
    r = pstep.analyse(counts, SEQ)
    assert [s["step"] for s in r["steps"]] == ["100->011", "011->100", "100->111", "111->100"]
    assert r["latch"] == {0: latch[0], 1: latch[1], 2: latch[2]}
    if len(set(latch)) == 1:
        assert r["wrong"] == []
    else:
        assert len(r["wrong"]) >= 2


def test_analyse_wrong_count_011_to_100():
    # p0 and p1 in the count after eoc k, p2 one count later: N = 8 at 011 -> 100
    counts = counts_for(SEQ, (0, 0, 1))
    r = pstep.analyse(counts, SEQ)
    s = [x for x in r["steps"] if x["step"] == "011->100"][0]
    assert s["counts"][0] == 8 and s["counts"][1] == 12 and s["counts"][-1] == 11
    assert {"eoc": s["eoc"], "count": 8, "allowed": [11, 12]} in r["wrong"]
    s = [x for x in r["steps"] if x["step"] == "100->011"][0]
    assert s["counts"][0] == 15                          # and N = 15 the other way


def test_analyse_latch_two_and_varies():
    counts = counts_for(SEQ, (2, 1, 1))
    r = pstep.analyse(counts, SEQ)
    assert r["latch"][0] is None
    counts = counts_for(SEQ, (1, 1, 1))
    counts[8] = counts_for(SEQ, (0, 0, 0))[8]            # 011 -> 100 alone at latch 0
    r = pstep.analyse(counts, SEQ)
    assert r["latch"] == {0: "varies", 1: "varies", 2: "varies"}
    with pytest.raises(PstepError):
        pstep.table_lines({"p_latch": r["latch"]})
    assert pstep.table_lines({"p_latch": {0: 1, 1: 0, 2: 1}}) == \
        ["p_latch 0 1", "p_latch 1 0", "p_latch 2 1"]


def test_analyse_wave_known_divider(tmp_path):
    wave = tmp_path / "w.txt"
    counts, eoc, reads = synth_wave(wave, SEQ, (0, 1, 1))
    r = pstep.analyse_wave(wave, mc.VDD, t0=0.0)
    assert r["counts"] == counts[:len(r["counts"])]
    assert len(r["counts"]) >= len(SEQ) - 1
    assert r["latch"] == {0: 0, 1: 1, 2: 1}
    assert abs(r["f_mhz"] - 1e-6 / T) < 1e-3
    assert abs(r["eoc_fb_ps"] - T * 1e12) < 0.5
    m = [x for x in r["margins"] if x["step"] == "011->100"]
    assert sorted(x["bit"] for x in m) == [0, 1, 2]
    for x in m:
        j, bit = x["eoc"], x["bit"]
        ta = eoc[j] + P_DELAY
        assert abs(x["eoc_to_p_ps"] - P_DELAY * 1e12) < 0.5
        assert abs(x["from_last_read_ps"] - (ta - reads[bit][j]) * 1e12) < 0.5
        assert abs(x["to_next_read_ps"] - (reads[bit][j + 1] - ta) * 1e12) < 0.5


def test_analyse_wave_garbled(tmp_path):
    wave = tmp_path / "w.txt"
    synth_wave(wave, SEQ, (1, 1, 1))
    lines = wave.read_text().splitlines()
    names = lines[0].split()
    k = names.index("v(xdiv.m3)")
    cut = ["".join(f" {f:<15}" for i, f in enumerate(ln.split()) if i != k) for ln in lines]
    (tmp_path / "cut.txt").write_text("\n".join(cut) + "\n")
    with pytest.raises(MeasError, match="xdiv.m3"):
        pstep.analyse_wave(tmp_path / "cut.txt", mc.VDD, t0=0.0)
    lines[40] = lines[40].replace(lines[40].split()[3], "nan", 1)
    (tmp_path / "nan.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasError):
        pstep.analyse_wave(tmp_path / "nan.txt", mc.VDD, t0=0.0)
    with pytest.raises(MeasError):
        pstep.analyse_wave(tmp_path / "missing.txt", mc.VDD, t0=0.0)


def test_deck_lines_present(tmp_path, monkeypatch):
    text = pstep.deck_text("h.spice", "n.spice", 9, 256, 400e-9, 25e-12, "w.txt")
    assert ".param band0=1 band1=0 band2=0 band3=1 band4=0" in text
    assert ".param fine0=0 fine1=0 fine2=0 fine3=0 fine4=0 fine5=0 fine6=0 fine7=0 fine8=1" in text
    assert "$ROOT" not in text and ".include h.spice" in text
    bad = tmp_path / "deck.sp"
    bad.write_text("\n".join(ln for ln in pstep.DECK.read_text().splitlines()
                             if not ln.startswith("tran ")))
    monkeypatch.setattr(pstep, "DECK", bad)
    with pytest.raises(PstepError, match="tran"):
        pstep.deck_text("h.spice", "n.spice", 9, 256, 400e-9, 25e-12, "w.txt")


def test_scan_log():
    log = "Circuit: x\n tspc_fmax_mhz = 1.4e+03\nNo. of Data Rows : 10\n tspc_meas_failures = 0\n"
    assert pstep.scan_log(log) == ["tspc_fmax_mhz = 1.4e+03", "tspc_meas_failures = 0"]
    with pytest.raises(PstepError, match="fail"):
        pstep.scan_log(log + " meas tran t2 when v(fo)=0.9 rise=16 failed!\n")
    with pytest.raises(PstepError, match="interval"):
        pstep.scan_log(log + "Error: measure  t2  when(WHEN) : out of interval\n")
    with pytest.raises(PstepError, match="not a number"):
        pstep.scan_log(" x = nan(ind)\n")
    with pytest.raises(PstepError, match="no figures"):
        pstep.scan_log("Circuit: x\n")

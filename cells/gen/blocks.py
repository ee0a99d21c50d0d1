import os, re, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lib import mos, inv, write as _write
import line
P = line.P
def nand(name, a, b, y, note=""):
    return [mos(name + "pa", y, a, "vdd", "vdd", "p", 4.0, note=note),
            mos(name + "pb", y, b, "vdd", "vdd", "p", 4.0),
            mos(name + "na", y, a, name + "_m", "vss", "n", 1.3, note="series nmos 1.3: fall ~ rise"),
            mos(name + "nb", name + "_m", b, "vss", "vss", "n", 1.3)]
def splitter(pre, x, s, sb):
    p = P
    L = ["* splitter: x (falling) -> level 1: inverter (xa, rising) and always-on transmission gate (xb,",
         "* falling), cross-coupled; level 2: stage-0 inverters 2.0/4.7, cross-coupled as a line stage"]
    L += inv(pre + "i1", x, pre + "xa", p["wn"], p["wp"], note="level 1 inverter, as a line stage")
    L.append(mos(pre + "tgn", x, "vdd", pre + "xb", "vss", "n", 1.0, note="TG nmos 1.0: TG delay ~ level-1 inverter delay"))
    L.append(mos(pre + "tgp", x, "vss", pre + "xb", "vdd", "p", 2.0, note="TG pmos 2.0"))
    L += inv(pre + "c1a", pre + "xa", pre + "xb", p["cn"], p["cp"], note="coupling, as the line's")
    L += inv(pre + "c1b", pre + "xb", pre + "xa", p["cn"], p["cp"])
    L += inv(pre + "i2a", pre + "xb", s, 2.0, 4.7, note="level 2 = stage 0: drives stage 1 (2x gates) + ladder 0 with no ladder behind it; pmos 4.7 sets start-startb skew ~0")
    L += inv(pre + "i2b", pre + "xa", sb, 2.0, 4.7)
    L += inv(pre + "c2a", s, sb, p["cn"], p["cp"], note="coupling, as the line's")
    L += inv(pre + "c2b", sb, s, p["cn"], p["cp"])
    L.append(f"cw_{pre}xa {pre}xa vss 0.8f  $ ~10 um met1")
    L.append(f"cw_{pre}xb {pre}xb vss 0.8f  $ ~10 um met1")
    return L
TN1, TP1, TN2, TP2 = 4.0, 8.0, 5.0, 10.0
TRIMW = float(sys.argv[2]) if len(sys.argv) > 2 else 14.0   # start-tree trim load width, um (sets the zero, R3)
def tree_top(pre, i, o1):
    L = inv(pre + "t1", i, o1, TN1, TP1, note="tree root: drives 4 leaf inverters + ~80 um of met1")
    L.append(f"cw_{pre}t1 {o1} vss 6f  $ ~80 um met1 H-tree trunk at ~0.075 fF/um")
    return L
def write(path, lines):
    _write(path, lines, __file__)

# ---------------- tdc_split
S = ["* tdc_split: start splitter - ref gated by en (NAND), a copy of the stop tree with dummy comparator-clock",
     "* loads (so start and stop see the same insertion delay), then a coupled true/complement splitter",
     "* driving start (rises with ref) and startb (falls) into the line. en = 0 parks start low.",
     ".subckt tdc_split ref en start startb vdd vss"]
S += nand("g", "ref", "en", "g", note="en gate: pmos 4.0 each, as tdc_stop's NAND (there one pmos must overpower the splitter's level-1 coupling through the TG)")
S.append("cw_g g vss 1f  $ ~13 um met1")
S += tree_top("", "g", "t1o")
for j in range(4):
    o = "x" if j == 0 else f"lf{j}"
    S += inv(f"t2_{j}", "t1o", o, TN2, TP2, note="tree leaf, as tdc_stop's: 5/10 drives 8 comparator clocks" if j == 0 else "")
    S.append(mos(f"dn{j}", "vss", o, "vss", "vss", "n", 16.0, note="dummy clock load: 8 comparator tails (8 x 2.0)" if j == 0 else ""))
    S.append(mos(f"dp{j}", "vdd", o, "vdd", "vdd", "p", 6.72, note="dummy clock load: 8 x 2 precharge pmos (16 x 0.42)" if j == 0 else ""))
    S.append(f"cw_lf{j} {o} vss 5f  $ ~65 um met1 leaf branch")
S.append("* leaf 0 (x) also feeds the splitter. Decision-delay trim: the comparators decide ~75 ps after their")
S.append("* clock and that delay scales like a gate (1.65x at ss) while the line scales like its ladders (1.27x);")
S.append("* the stop path drops two line stages and this MOS load on x adds the gate-like remainder (~16 ps at tt)")
S.append(mos("trim", "vss", "x", "vss", "vss", "n", TRIMW, note="trim: sets the 16th threshold at e = 0 (zero_ps) at tt, ss and ff"))
S += splitter("s", "x", "start", "startb")
S.append(".ends tdc_split")
write(sys.argv[1] + "/tdc_split.spice", S)

# ---------------- tdc_stop
T = ["* tdc_stop: stop path - fb through a NAND and splitter like tdc_split's, a replica of four line stages",
     "* (coupled pair, stage 1 tri-state, same ladders and comparator-input loads, two dummy stages), then",
     "* the balanced clock tree: root + 4 leaves, each leaf to 8 comparator clocks through met1 branches.",
     ".subckt tdc_stop fb " + " ".join(f"ck{i}" for i in range(32)) + " vdd vss"]
T += nand("g", "fb", "vdd", "g", note="as tdc_split's en gate (input b tied high)")
T.append("cw_g g vss 1f  $ ~13 um met1")
T += splitter("s", "g", "rs", "rsb")
body = line.line_body(nst=2)
def ren(l):
    if l.startswith("*"):
        return l
    l = re.sub(r"\btp(\d+)\b", r"rp\1", l); l = re.sub(r"\btn(\d+)\b", r"rn\1", l)
    l = re.sub(r"\bstartb\b", "rsb", l); l = re.sub(r"\bstart\b", "rs", l)
    l = re.sub(r"\benb\b", "vss", l); l = re.sub(r"\ben\b", "vdd", l)
    l = re.sub(r"^X(\S+)", r"Xr\1", l); l = re.sub(r"^cw_(\S+)", r"cw_r\1", l)
    l = re.sub(r"\b([ab]\dm_[pn]|d[pn]\d_\d|[rf]\d)\b", r"r\1", l)
    return l
T.append("* replica of line stages 1-4 (tdc_line's devices, en tied high): stop leaves at stage 2; stages 3-4 are its termination")
T += [ren(l) for l in body]
T.append("* comparator input loads on the replica taps: one nmos gate each, as tdc_comp's input device")
for i in range(8):
    for s_ in "pn":
        T.append(mos(f"ld{s_}{i}", "vss", f"r{s_}{i}", "vss", "vss", "n", 0.84, note="as tdc_comp input 0.84/0.15" if i == 0 else ""))
T.append("* rising stage-2 output rp7 starts the tree: two line stages + tree + the comparator's decision delay")
T.append("* (~75 ps at tt, ~1.3 stages) match the start path to the 16th tap (stage 4)")
T += tree_top("", "rp7", "t1o")
for j in range(4):
    T += inv(f"t2_{j}", "t1o", f"lf{j}", TN2, TP2, note="tree leaf 5/10: 8 comparator clocks (~35 fF) + branch, edge ~25 ps" if j == 0 else "")
    T.append(f"cw_lf{j} lf{j} vss 5f  $ ~65 um met1 leaf branch")
    for k in range(8):
        i = 8 * j + k
        T.append(f"Rb{i} lf{j} ck{i} sky130_fd_pr__res_generic_m1 w=0.14 l=8" + ("  $ branch wire to comparator: 8 um met1, ~7 ohm" if i == 0 else ""))
T.append(".ends tdc_stop")
write(sys.argv[1] + "/tdc_stop.spice", T)

# ---------------- tdc parent
q = " ".join(f"q{i}" for i in range(32))
Pn = ["* tdc: LPI-TDC, 32-level thermometer code q (q[i] = 1 when e = t(fb) - t(ref) lies above threshold i+1;",
      "* e = 0 falls on threshold 16). Instances only: splitter, line, stop path, 32 comparators.",
      f".subckt tdc ref fb en {q} vdd vss",
      "xsplit ref en start startb vdd vss tdc_split",
      "xline start startb en " + " ".join(f"tp{i}" for i in range(32)) + " " + " ".join(f"tn{i}" for i in range(32)) + " vdd vss tdc_line",
      "xstop fb " + " ".join(f"ck{i}" for i in range(32)) + " vdd vss tdc_stop"]
for i in range(32):
    Pn.append(f"xc{i} tp{i} tn{i} ck{i} q{i} qb{i} vdd vss tdc_comp")
Pn.append(".ends tdc")
write(sys.argv[1] + "/tdc.spice", Pn)

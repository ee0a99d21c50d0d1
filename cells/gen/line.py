import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lib import mos, inv, write
P = dict(wn=1.05, wp=2.1, cn=0.42, cp=0.84, tn=2.1, tp=4.2, rw="1p41", rl=0.4, cwst=0.8, dn=1.05, dp=2.1, cwtap=1.0)
def stage_nodes(nst=8):
    # chain A node k and chain B node k; rising node R_k, falling F_k
    def R0(k): return "start" if k == 0 else f"tp{4*k-1}"
    def F0(k): return "startb" if k == 0 else f"tn{4*k-1}"
    def Rn(k): return R0(k) if k <= nst else f"r{k}"
    def Fn(k): return F0(k) if k <= nst else f"f{k}"
    A = [Rn(k) if k % 2 == 0 else Fn(k) for k in range(nst + 3)]
    B = [Fn(k) if k % 2 == 0 else Rn(k) for k in range(nst + 3)]
    R, F = Rn, Fn
    return R, F, A, B
def line_body(p=P, nst=8, prefix="", en="en", enb="enb", taps=True, cmp_dummy=None, term=True):
    R, F, A, B = stage_nodes(nst)
    L = []
    L.append("* stage 1: tri-state inverters; en at the rails, input devices next to the output;")
    L.append("* both stacked devices twice a plain stage's width so stage 1 has a plain stage's delay")
    for ch, N in (("a", A), ("b", B)):
        L.append(mos(f"{ch}1pe", f"{ch}1m_p", enb, "vdd", "vdd", "p", p["tp"], note="enable, 2x plain pmos: stack of two"))
        L.append(mos(f"{ch}1pi", N[1], N[0], f"{ch}1m_p", "vdd", "p", p["tp"], note="input, 2x plain pmos"))
        L.append(mos(f"{ch}1ni", N[1], N[0], f"{ch}1m_n", "vss", "n", p["tn"], note="input, 2x plain nmos"))
        L.append(mos(f"{ch}1ne", f"{ch}1m_n", en, "vss", "vss", "n", p["tn"], note="enable, 2x plain nmos"))
    L.append((f"* stages 2..{nst}" if nst > 2 else "* stage 2") + ": min-length inverters (R8); pmos 2x nmos for equal rise/fall")
    for k in range(2, nst + 1):
        for ch, N in (("a", A), ("b", B)):
            L += inv(f"{ch}{k}", N[k - 1], N[k], p["wn"], p["wp"],
                     note="line stage: sets t_stage ~4 LSB with ladder + comparator load" if k == 2 else "")
    L.append("* cross-coupling a_k <-> b_k: weak inverter pairs (~0.4x) hold the chains complementary")
    L.append("* and pull their edges together; also hold stage 1 outputs when en = 0")
    for k in range(1, nst + 1):
        L += inv(f"ca{k}", A[k], B[k], p["cn"], p["cp"], note="coupling, 0.42x: aligns edges, no race" if k == 1 else "")
        L += inv(f"cb{k}", B[k], A[k], p["cn"], p["cp"])
    if taps:
        L.append("* interpolation ladders: 4 res_high_po segments a stage (w 1.41 l 0.4: ~370 ohm nominal,")
        L.append("* <= 400 ohm: tap lag leaves a stage's last step ~0.8x its first); rising taps tp, falling tn")
        for k in range(nst):
            for s, X in (("p", R), ("n", F)):
                nodes = [X(k)] + [f"t{s}{4*k+j}" for j in range(3)] + [X(k + 1)]
                for j in range(4):
                    L.append(f"XR{s}{k}_{j} {nodes[j]} {nodes[j+1]} vss sky130_fd_pr__res_high_po_{p['rw']} l={p['rl']}")
    if term:
        L.append(f"* termination: two dummy stage pairs ({nst + 1}, {nst + 2}) with coupling and dummy ladders (no comparators).")
        L.append("* The ladders feed each stage node forward from the previous one; a node with no ladder on its")
        L.append("* right switches early, so one dummy left the last taps at 7-10 ps steps; two bring them within 0.5 ps")
        for t in (1, 2):
            k = nst + t
            for ch, N in (("a", A), ("b", B)):
                L += inv(f"{ch}{k}", N[k - 1], N[k], p["dn"], p["dp"], note="dummy stage, as a line stage" if ch == "a" else "")
            L += inv(f"ca{k}", A[k], B[k], p["cn"], p["cp"])
            L += inv(f"cb{k}", B[k], A[k], p["cn"], p["cp"])
            for s_, X in (("p", R), ("n", F)):
                nodes = [X(k - 1)] + [f"d{s_}{k}_{j}" for j in range(3)] + [X(k)]
                for j in range(4):
                    L.append(f"XR{s_}{k-1}_{j} {nodes[j]} {nodes[j+1]} vss sky130_fd_pr__res_high_po_{p['rw']} l={p['rl']}")
                for j in range(3):
                    L.append(f"cw_d{s_}{k}_{j} d{s_}{k}_{j} vss {p['cwtap']}f  $ dummy tap, ~13 um met1")
            L.append(f"cw_r{k} {R(k)} vss {p['cwst']}f  $ ~10 um met1")
            L.append(f"cw_f{k} {F(k)} vss {p['cwst']}f  $ ~10 um met1")
    L.append("* wire loads (undrawn): stage nodes ~10 um met1, taps ~13 um met1 to their comparator")
    for k in range(1, nst + 1):
        if not taps or True:
            pass
    if taps:
        for i in range(4 * nst):
            for s in "pn":
                c = p["cwtap"] + (p["cwst"] if i % 4 == 3 else 0)
                L.append(f"cw_t{s}{i} t{s}{i} vss {c}f  $ ~{int(round(c/0.075))} um met1 at ~0.075 fF/um")
    return L
if __name__ == "__main__":
    ports = "start startb en " + " ".join(f"tp{i}" for i in range(32)) + " " + " ".join(f"tn{i}" for i in range(32)) + " vdd vss"
    out = ["* tdc_line: LPI-TDC delay line - two coupled 8-stage inverter chains (start, startb), stage 1 tri-state",
           "* (enabled by en), 4 res_high_po interpolation taps a stage: 32 tap pairs tp/tn (tp rises, tn falls;",
           "* pair i crosses (i+1)/4 of a stage after start). Ref: Kim 2012 thesis (0.18 um low-power ADPLL with",
           "* LPI-TDC based on tri-state inverter), sections 4.2.4.4 and 5.2.1.",
           "* Idle (start low): every tp low, every tn high; ladders carry no static current.",
           f".subckt tdc_line {ports}",
           "* en -> enb for the tri-state pmos (static control)"]
    out += inv("en", "en", "enb", 0.42, 0.84, note="static enable inverter, minimum")
    out += line_body()
    out.append(".ends tdc_line")
    write(sys.argv[1], out, __file__)

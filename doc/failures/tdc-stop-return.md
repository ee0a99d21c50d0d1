# tdc_stop: stop path stuck high after fb fell (ff)

**Seen.** Power and code-valid part of the tdc bench at ff (`signoff sim signoff/coqtile.toml tdc
--corner ff`, schematic, first cut of the TDC cells): after fb fell, the NAND output g rose only
to 0.53 V, the stop path never returned, ck0..31 stayed high, and the next conversion
(e = -200 ps) kept code 32 (t_valid_ns = 20.5). The bisection part did not show it: each of its
conversions starts from the operating point.

**Cause.** g feeds the splitter copy, whose level-1 transmission gate drives a node held by the
level-1 coupling inverter. In tdc_split the tree leaf (5/10) overpowers that coupling; in tdc_stop
only one NAND pmos (1.0 um, its other input tied high) pulls g up, and at -40 C, 1.89 V the
coupling nmos through the TG wins.

**Fix.** NAND pmos 4.0 um in both NANDs (tdc_split keeps the same gate as tdc_stop). ff: t_valid
0.45 ns, next conversion correct. The larger drain capacitance on g moved the zero at ss from
about -10 to about -24 ps, tt +2.2, ff +9.7 ps (zero_ps of `signoff sim signoff/coqtile.toml tdc
--corner tt,ss,ff`, schematic, first cut of the TDC cells).

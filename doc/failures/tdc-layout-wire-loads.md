# tdc layout: the drawn lines carry 2-4x the estimated wire load, and the stop replica stopped tracking them

**Seen.** The first drawing of tdc_line (layout/tdc_line.tcl, `make tdc-gds`) passed Magic's and
the kit's DRC, LVS and extraction at once, but two things moved. The kit's own generator draws a
res_high_po_1p41 of l = 0.5 with a 0.34 um body, which Magic's full rules refuse (poly.1a, 0.35 um
least); the schematic's l = 0.4 could not be drawn at all. And the tdc bench at tt with the
extracted lines (`signoff sim signoff/coqtile.toml tdc --corner tt --samples 0`) read a step of
17.2 ps against 14.0 on the schematic and a zero of +61 ps against +3.5.

**Cause.** Extracted capacitance (C only, Magic, nominal) against the schematic's estimates:

| node | extracted | estimate | parts |
|---|---|---|---|
| ladder tap (tp5) | 2.1 fF | 1.0 fF | two resistor heads (poly and m1, 1.41 x 2.16 um each), the m2 run to the edge, 1.4 fF of it to the neighbouring taps' runs |
| stage node (tp7) | 6.7 fF | 1.8 fF | m2 track across a tile, m3 spine to the ladder, two heads, run to the edge; 1.2 fF of it to tn7, which swings the other way |

The line alone (benches/tdc_line.sp, taps 4-28, comparator input devices as loads) gives the
slowdown directly:

| tap step (ps) | tt | ss | ff |
|---|---|---|---|
| schematic with wire estimates, l = 0.4 | 15.9 | 20.8 | 12.4 |
| schematic, no wire loads, l = 0.52 | 12.3 | 16.2 | 9.5 |
| extracted, first drawing (tracks 0.18 um apart) | 19.2 | 25.0 | 15.0 |
| extracted, tracks 0.58 um apart | | 24.7 | |

The factor against the schematic with its estimates is 1.20-1.21 at every corner, so ss stays
under the 26 ps of the architecture's budget (R8) and the line was not resized. The whole line was
drawn and extracted at once, its tile repeated eleven times, rather than one stage first. Spreading
the two tracks took 0.24 ps at ss: the r-f coupling lies mostly in the tile's crossings and spines,
not in the parallel tracks.

The stop path's replica of line stages 1-5 (tdc_stop) kept the old estimates, so the comparator
clocks came three replica stages too early for the slower line and the zero moved by +58 ps.

**Fix.** Ladder segments are drawn at l = 0.52 (0.36 um body, 398 ohm, under the 400 ohm of R8),
in the schematic too, and in the replica. The schematic loses its `cw` wire loads, since every
bench simulates the extracted lines. The replica's loads follow the extraction: 4.15 fF on a
stage node with 1.2 fF between its r and f nodes, 1.4 fF on a tap, the taps' neighbours counted
at about half since they switch within a step of each other. The start-tree trim (tdc_split)
then centres the zero over the corners. tdc bench (`signoff sim ... tdc --samples 0`, extracted
lines) on the way:

| replica stage / tap load, trim | zero tt (ps) | zero ss (ps) | zero ff (ps) |
|---|---|---|---|
| schematic estimates 0.8 / 1.0 fF, 25 um | +61.4 | | |
| extracted totals 5.5 + 1.2 / 2.1 fF, 25 um | -35.0 | | |
| 4.4 + 1.2 / 1.4 fF, 25 um | -5.0 | -22.0 | +8.5 |
| 4.15 + 1.2 / 1.4 fF, 25 um | -4.2 | -19.6 | +9.5 |
| 4.15 + 1.2 / 1.4 fF, 30 um | +2.0 | -12.6 | +14.5 |

With the last line the tdc bench reads steps of 17.1, 22.3 and 13.4 ps and spans of 243, 332 and
180 ps at tt, ss and ff, with no missing code (schematic before: 14.1, 18.4, 10.9 ps). The zero's
spread over the corners, 27 ps, is 5 ps wider than on the schematic, which leaves ff at the edge
of its 15 ps target.

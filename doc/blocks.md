# coqtile analog blocks

Each block is one hand-written subcircuit in cells/ on the kit's devices. This chapter gives the operation of each; the reasons for device sizes stand beside the devices in the cell files.

## DCO
The DCO is a three-stage ring starved from both rails, biased by a beta multiplier (dco_bias)
with a start-up leg and a kit resistor. The ring's frequency follows its current, so the bias
path's flicker noise is the DCO's phase noise. The core therefore runs at about 290 uA a branch
with long (l = 2) devices, its PMOS gate line reaches ibp through a 3 kohm kit resistor into a
120 pF MOS capacitor (0.36 us, so the bias is within 1 % about 3 us after a supply ramp, inside
the logic's 256-cycle wait), and ibn is a separate 1.1 mA diode outside the core's loop, which
the band legs' switching kicks settle on within a few ns. The coarse DAC (a base leg and five
binary band legs on ibn, each one width-scaled device at l = 1.2) sinks current from the PMOS
diode vp, whose 2:1 copies feed the top rail and, through an NMOS diode, drain the bottom rail, so
rises and falls are starved alike. The foot has 59 units for its diode's 64, which keeps the
duty near 50 % because the header loses a few per cent of its ratio at its low drain voltage. The fine DAC sinks into its own diode vpf with 2:1 copies onto both rails. Its top
three bits switch seven equal 64-unit segments, bits 4-5 are binary legs on the same bias, and
bits 0-3 are binary legs at 1/16 of the density on their own bias vbs. Every fine leg is steered
to vpf or to vdda, so its current never stops and a code change moves no bias node. Every fine
leg is one device of the same model bin (W >= 7 um, L = 9 um), because ngspice picks a bin from the
whole width of a multi-finger device and evaluates it at the finger width. A restorer and two
inverters square the third ring node into out.

## TDC
The TDC is a local passive interpolation converter with 32 comparators and a code range of
about +-16 steps around zero error. ref's rise enters tdc_split, which gates it with en, passes it
through a copy of the stop path's clock tree, and splits it into start and startb with a coupled
inverter and always-on transmission gate. tdc_line holds two coupled lines of eight stages, one
carrying the rising and one the falling edge. The first stage is a tri-state pair (after the
thesis cited in the cell), which also holds both lines while en is low, and an untapped front
stage gives the start edge the line's own shape before the first tap. Between adjacent stage
nodes, ladders of res_high_po resistors interpolate four taps a stage, so that the tap pairs
(tp, tn) cross one after the other at about a quarter of a stage delay apart.

fb's rise enters tdc_stop through the same gate and splitter, a replica of line stages 1-5 and
a clock tree of four leaves, which clocks all 32 comparators together. Each tdc_comp is a StrongARM
on one tap pair, followed by two equal inverters and a NOR SR latch, so that q[k] is high when
the rising line had passed tap k at the clock. The code is the number of high q bits, and zero
error sits between the 16th and 17th thresholds. The stop path leaves out two line stages, which
the comparators' decision stands for, and a load on one leaf of the start tree (tdc_split's trim)
centres the zero over the corners.

tdc_line is drawn (layout/tdc_line.tcl, `make tdc-gds`; 88 x 23 um) and every bench that
uses the TDC simulates its extraction (capacitance only). Each stage is one tile 7.56 um wide:
its p ladder lies above the wells and its n ladder below, four res_high_po columns each, joined
head to head so that every tap and stage node has a head on the tile's edge. The taps run
straight on metal 2 to the top edge (tp) and the bottom edge (tn), 1.89 um apart in tap order,
for the comparators. Between the ladders one row of devices holds the two stage inverters and
the coupling pair, nmos under the well and pmos in it. A stage node's run crosses one tile on a
metal-2 track and drops from its ladder heads on a metal-3 spine at the tile's edge; the r and f
nodes take the upper and lower track in turn from stage to stage, so that a node never changes
track. The ladder segments are drawn at the least length that passes the kit's rules (l = 0.52,
about 398 ohm). Extracted, a tap carries about 2.1 fF and a stage node about 6.7 fF, of which
1.2 fF is to the other line's node, and the line runs 1.20-1.21 times slower than the schematic
with its former wire estimates (doc/failures/tdc-layout-wire-loads.md). tdc_stop's replica stages
carry loads taken from this extraction, so that the stop path keeps pace with the drawn line.

![the drawn TDC lines](plots/tdc_line_layout.png)

The plot is drawn from the GDS by layout/plot_gds.py (`make tdc-png`).

A comparator whose taps are close at its clock does not decide at once. Its internal nodes hover
for up to 2 ns while the taps move on, and the latch follows the later state. The logic reads the
code at refb, long after every comparator has latched, so the tdc bench reads each conversion
2.7 ns after fb (doc/failures/tdc-late-decision.md).

## Divider
The divider is a Vaucher chain of three 2/3 cells and a retime flop, N = 8 + 4 p2 + 2 p1 + p0.
Each cell holds two states, fo+ = !(fo | m p) and m+ = fo modin, and modout = m. A cell divides
by 3 in the cycle in which modin and p are both high, otherwise by 2. The first cell (div_tspc23)
is true-single-phase-clock logic on the DCO clock's rise; each of its flops has a clock-gated
static first stage (transparent while the clock is low), a precharged second stage and a clocked
output stage. Its end-of-count pulse e1 is m delayed one DCO period. The second and third cells
(div23) are kit cells clocked on the fall of the cell below's fo, which puts each modout change
two to three input periods ahead of the edge where the cell below samples it. The last cell's
modin is tied high.

div_retime gives fb from e1: q1 is e1 one DCO period later, and fb = flop(e1 | q1) on the DCO
rise, so fb rises one DCO edge after e1 and is high two DCO periods. fb's rise is a clock-to-output
delay after a DCO rise, independent of the chain. eoc is e1 through a kit buffer, so it rises one
DCO period before fb and is high one period. The logic registers p, band and fine on eoc.

The cells read their p bits at or before the end of count: p2 about 3 DCO periods, p1 about one
period, and p0 at the DCO edge that launches eoc. A p registered on eoc k therefore sets the
count that starts at fb k+1 (p_latch 1 for every bit; divider p-step records at ss and ff), and
a level change must load p one eoc ahead of band and fine.

## PFD
Two kit reset flops with D high give up (ref's rise) and dn (fb's rise). The reset is
NAND(up, dn) through two kit buffers (up and dn pulses of 0.42 ns at tt, 0.57 ns at ss), so both
outputs are full pulses before the reset and there is no dead zone. lead comes from a NAND2
mutual-exclusion element on up and dn (the first rise wins). Its outputs pass a metastability
filter, in which a side passes only once it is |Vtp| below the other, and a NOR SR latch holds the
result until the next comparison. The filter passes only while up and dn are both high, so the
arbiter has from the later edge until the reset to decide, and the release of up and dn is no new
request. The sign threshold sits at e = 0 up to mismatch, and lead holds for |e| up to a period.
up and dn must carry equal loads wherever the cell is used.

## Reference receiver
A CMOS Schmitt trigger on the pad input (hysteresis about 0.55 V at tt, VT+ about 1.15 V and VT-
about 0.6 V) rejects noise on the slow 0.5 ns pad edge, and inverters sharpen its output to
below 60 ps. ref (= in) drives the TDC splitter and the PFD (about 20 fF). refb (= !in) drives the
logic's clock buffer (about 10 fF), and its rise is ref's fall.

## Output buffer
en is synchronised to the DCO clock by two kit flops and gates the clock in the kit's latch-AND
clock gate (latch transparent while the clock is low), so clk_out is held low while en = 0 and
starts and stops only with whole pulses. Two tapered inverters drive the clock spine (300 fF and
50 ohm in all), with edges of at most 100 ps and a duty of 45-55 % at ss.

## Decoupling and the logic boundary
Each decap cell is one thin-oxide nFET in inversion (gate on vdd; source, drain and bulk on vss),
660 fingers of 5 x 4 um for about 105 pF at 1.8 V and tt. The macro places two on vdd and one on
vdda. Logic outputs reach the analog inputs through kit buffers (logic_io), and every analog
output the logic reads (refb, eoc, lead, q) is loaded by a kit inverter standing for the logic's
input flop or buffer.

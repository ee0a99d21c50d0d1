# coqtile pins

The macro contains the analog loop (subcircuit coqtile in cells/coqtile.spice) and the loop logic
(coqtile_logic in rtl/), joined inside it. Its pins are the reference input, the output clock, two
supply domains, the logic's reset, its register port and three status outputs. Every digital pin
is a 1.8 V CMOS pin of the vdd domain.

## Macro pins

| pin | dir | width | domain | function |
|---|---|---|---|---|
| ref_in | in | 1 | | 50 MHz reference, CMOS levels, 40-60 % duty |
| clk_out | out | 1 | DCO | 400-750 MHz output clock, held low until the first lock and in every search |
| vdd, vss | supply | | | 1.8 V +-5 %, everything but the DCO |
| vdda, vssa | supply | | | 1.8 V +-5 %, the DCO bias and ring only |
| rst_n | in | 1 | async | logic reset, low active |
| reg_we | in | 1 | refb | register write enable |
| reg_addr | in | 4 | refb | register address |
| reg_wdata | in | 16 | refb | write data |
| reg_rdata | out | 16 | refb | read data of reg_addr |
| lock | out | 1 | refb | as STATUS.lock |
| busy | out | 1 | refb | as STATUS.busy |
| cal_fail | out | 1 | refb | as STATUS.cal_fail, for the running level |

The register map is given in the coqtile registers document.

## Timing of the digital pins

The logic is clocked by refb, the reference receiver's inverted output, so its rising edge follows
the fall of ref_in by the receiver's delay. Every register of the register block and the
sequencer is clocked there; the filter and the codes p, band and fine are clocked on the
divider's eoc. The figures below are from the routed run of commit 0653a1d (runs/flow.txt,
slow corner for the latest, fast for the earliest, 5 % derate), which missed setup on the
register port's combinational read (signoff/pending, flow_setup). The read is registered since
commit a1b08fa, which has not been routed yet, so the reg_rdata row below is the old read's and
not yet what a tile can rely on.

| pin | set-up to refb | hold | clock to output, latest / earliest |
|---|---|---|---|
| reg_we | 6.76 ns | 0.14 ns | |
| reg_addr | 5.85 ns | 0.42 ns | |
| reg_wdata | 5.03 ns | 0.53 ns | |
| reg_rdata | | | 21.5 / 2.13 ns (combinational read of 0653a1d; reg_addr to reg_rdata 13.5 ns) |
| p, band, fine (from eoc) | | | 3.53 / 1.14, 3.95 / 1.13, 4.16 / 1.28 ns |

The requirements below follow from the clocking.

| pin | timing |
|---|---|
| reg_we, reg_addr, reg_wdata | sampled at the rising edge of refb (the fall of ref_in). A source flop clocked on the rise of ref_in gives at least 8 ns to that edge at 40-60 % duty, and changes its output well clear of it. |
| reg_rdata | a register loaded at each rising edge of refb with the register that reg_addr names there, as it stands after that edge's write. It changes only after a refb edge and is read at the next rise of ref_in, so an address set at a rise of ref_in is read at the next one. |
| lock, busy, cal_fail | change after the rising edge of refb, once a reference cycle at most |
| rst_n | asserted asynchronously. Its release is synchronised by two flops on refb and two on the divider's eoc, so ref_in must run for the release to take effect. |

A power manager in a clock domain that is not synchronous to ref_in must bring reg_we, reg_addr
and reg_wdata into the ref_in domain itself (for example by a request and acknowledge handshake
through two flops on ref_in) and sample reg_rdata and the status outputs through synchronisers.
Note that every refb edge at which reg_we is high is a write, so the strobe is one reference
cycle long.

## Analog and supply pins

ref_in drives a CMOS Schmitt trigger (hysteresis about 0.55 V at tt, VT+ about 1.15 V and VT-
about 0.6 V) whose input is the gate of 2 um of nFET and 4 um of pFET. The benches drive it from
a 50 ohm source with 0.5 ns edges into a 1 pF pad, and the blocks bench estimates the reference
path's jitter from the receiver's input noise over such an edge. Its edge is the detector's
reference, so ref_in should be routed as a clock.

clk_out is driven by two tapered inverters behind the kit's clock gate, which is enabled through
two flops on the DCO clock, so the clock starts and stops with whole pulses. It is designed for
the tile's clock spine, 300 fF and 50 ohm in a three-section RC, with edges of at most 100 ps and
a duty of 45-55 % at ss.

vdd supplies the receiver, detector, TDC, divider, output buffer and logic, and vdda only the
DCO's bias and ring, so that digital current does not modulate the DCO. The macro contains about
200 pF of MOS decoupling on vdd and 100 pF on vdda. The loop bench feeds each supply pin through
0.5 ohm and 1 nH. The transistor blocks drew 10.8 mW at tt and 750 MHz with clk_out driving the
spine (CI run of 5cf1a22, tran10, extracted TDC lines), without the logic, whose figure waits for
its routed flow. The DCO's frequency moves with vdda (dco_vdda_pct_per_pct in the blocks bench's
tables), which the loop tracks like a drift.

## Logic interface inside the macro

The subcircuit coqtile brings the analog loop's side of the logic boundary out on lg_* ports,
which the benches connect to the logic through d_cosim. In the macro these nets join the logic
and are not pins. Direction is as seen from the analog loop. The logic's outputs reach the analog
blocks through kit buffers (sky130_fd_sc_hd__buf_1), and every net the logic reads is loaded by a
kit inverter (sky130_fd_sc_hd__inv_1) in the subcircuit logic_io.

| port | dir | width | clock | function |
|---|---|---|---|---|
| lg_refb | out | 1 | | the logic's clock, the inverse of ref |
| lg_eoc | out | 1 | | the divider's end of count, one DCO period before fb, the clock of p, band and fine |
| lg_lead | out | 1 | refb | PFD sign, 1 when fb is late |
| lg_q0 .. lg_q31 | out | 32 | refb | TDC thermometer, lg_q(k-1) high when the code is at least k, held by SR latches several ns before refb |
| lg_p0 .. lg_p2 | in | 3 | eoc | divider control, N = 8 + 4 p2 + 2 p1 + p0 |
| lg_band0 .. lg_band4 | in | 5 | eoc | DCO band |
| lg_fine0 .. lg_fine8 | in | 9 | eoc | DCO fine code |
| lg_tdc_en | in | 1 | refb | TDC enable (CTRL.en, registered) |
| lg_clk_en | in | 1 | refb | clk_out's gate, synchronised to the DCO clock in the output buffer |

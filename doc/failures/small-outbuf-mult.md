# outbuf: spine edges of ~600 ps - `mult=` is not a device multiplier

Run: benches/blk_outbuf.sp at ss (`python3 benches/pstep.py --corner ss --deck benches/blk_outbuf.sp`),
spine driver written as w=4 mult=9 (pFET) and w=3 mult=6 (nFET).

Seen: the spine's far end did not reach 90 % of vdd; edges of ~500-600 ps and 27 % duty.

Cause: the kit's sky130_fd_pr__nfet_01v8 and pfet_01v8 subcircuits take `mult` only as a
parameter of their mismatch expressions, and the device inside is not multiplied. The driver
therefore had the strength of one finger.

Fix: every multiplied device uses ngspice's instance multiplier `m=`. With the taper resized
(15/10 u first stage, 72/28 u spine driver), the same bench gave 94/92 ps edges and 50 % duty at ss.

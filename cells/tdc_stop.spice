* tdc_stop: stop path - fb through a NAND and splitter like tdc_split's, a replica of four line stages
* (coupled pair, stage 1 tri-state, same ladders and comparator-input loads, two dummy stages), then
* the balanced clock tree: root + 4 leaves, each leaf to 8 comparator clocks through met1 branches.
.subckt tdc_stop fb ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 ck8 ck9 ck10 ck11 ck12 ck13 ck14 ck15 ck16 ck17 ck18 ck19 ck20 ck21 ck22 ck23 ck24 ck25 ck26 ck27 ck28 ck29 ck30 ck31 vdd vss
Xgpa g fb vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as tdc_split's en gate (input b tied high)
Xgpb g vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xgna g fb g_m vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ series nmos 1.3: fall ~ rise
Xgnb g_m vdd vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cw_g g vss 1f  $ ~13 um met1
* splitter: x (falling) -> level 1: inverter (xa, rising) and always-on transmission gate (xb,
* falling), cross-coupled; level 2: stage-0 inverters 2.0/4.7, cross-coupled as a line stage
Xsi1n sxa g vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68  $ level 1 inverter, as a line stage
Xsi1p sxa g vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xstgn g vdd sxb vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ TG nmos 1.0: TG delay ~ level-1 inverter delay
Xstgp g vss sxb vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ TG pmos 2.0
Xsc1an sxb sxa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ coupling, as the line's
Xsc1ap sxb sxa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsc1bn sxa sxb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsc1bp sxa sxb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsi2an rs sxb vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ level 2 = stage 0: drives stage 1 (2x gates) + ladder 0 with no ladder behind it; pmos 4.7 sets start-startb skew ~0
Xsi2ap rs sxb vdd vdd sky130_fd_pr__pfet_01v8 w=4.7 l=0.15 ad=1.363 as=1.363 pd=9.98 ps=9.98
Xsi2bn rsb sxa vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsi2bp rsb sxa vdd vdd sky130_fd_pr__pfet_01v8 w=4.7 l=0.15 ad=1.363 as=1.363 pd=9.98 ps=9.98
Xsc2an rsb rs vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ coupling, as the line's
Xsc2ap rsb rs vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsc2bn rs rsb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsc2bp rs rsb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_sxa sxa vss 0.8f  $ ~10 um met1
cw_sxb sxb vss 0.8f  $ ~10 um met1
* replica of line stages 1-4 (tdc_line's devices, en tied high): stop leaves at stage 2; stages 3-4 are its termination
* stage 1: tri-state inverters; en at the rails, input devices next to the output;
* both stacked devices twice a plain stage's width so stage 1 has a plain stage's delay
Xra1pe ra1m_p vss vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98  $ enable, 2x plain pmos: stack of two
Xra1pi rn3 rs ra1m_p vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98  $ input, 2x plain pmos
Xra1ni rn3 rs ra1m_n vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78  $ input, 2x plain nmos
Xra1ne ra1m_n vdd vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78  $ enable, 2x plain nmos
Xrb1pe rb1m_p vss vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98  $ enable, 2x plain pmos: stack of two
Xrb1pi rp3 rsb rb1m_p vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98  $ input, 2x plain pmos
Xrb1ni rp3 rsb rb1m_n vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78  $ input, 2x plain nmos
Xrb1ne rb1m_n vdd vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78  $ enable, 2x plain nmos
* stage 2: min-length inverters (R8); pmos 2x nmos for equal rise/fall
Xra2n rp7 rn3 vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68  $ line stage: sets t_stage ~4 LSB with ladder + comparator load
Xra2p rp7 rn3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xrb2n rn7 rp3 vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68  $ line stage: sets t_stage ~4 LSB with ladder + comparator load
Xrb2p rn7 rp3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
* cross-coupling a_k <-> b_k: weak inverter pairs (~0.4x) hold the chains complementary
* and pull their edges together; also hold stage 1 outputs when en = 0
Xrca1n rp3 rn3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ coupling, 0.42x: aligns edges, no race
Xrca1p rp3 rn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrcb1n rn3 rp3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrcb1p rn3 rp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrca2n rn7 rp7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrca2p rn7 rp7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrcb2n rp7 rn7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrcb2p rp7 rn7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* interpolation ladders: 4 res_high_po segments a stage (w 1.41 l 0.4: ~370 ohm nominal,
* <= 400 ohm: tap lag leaves a stage's last step ~0.8x its first); rising taps tp, falling tn
XrRp0_0 rs rp0 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XrRp0_1 rp0 rp1 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XrRp0_2 rp1 rp2 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XrRp0_3 rp2 rp3 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XrRn0_0 rsb rn0 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XrRn0_1 rn0 rn1 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XrRn0_2 rn1 rn2 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XrRn0_3 rn2 rn3 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XrRp1_0 rp3 rp4 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XrRp1_1 rp4 rp5 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XrRp1_2 rp5 rp6 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XrRp1_3 rp6 rp7 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XrRn1_0 rn3 rn4 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XrRn1_1 rn4 rn5 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XrRn1_2 rn5 rn6 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XrRn1_3 rn6 rn7 vss sky130_fd_pr__res_high_po_1p41 l=0.4
* termination: two dummy stage pairs (3, 4) with coupling and dummy ladders (no comparators).
* The ladders feed each stage node forward from the previous one; a node with no ladder on its
* right switches early, so one dummy left the last taps at 7-10 ps steps; two bring them within 0.5 ps
Xra3n rf3 rp7 vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68  $ dummy stage, as a line stage
Xra3p rf3 rp7 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xrb3n rr3 rn7 vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
Xrb3p rr3 rn7 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xrca3n rr3 rf3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrca3p rr3 rf3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrcb3n rf3 rr3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrcb3p rf3 rr3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XrRp2_0 rp7 rdp3_0 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XrRp2_1 rdp3_0 rdp3_1 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XrRp2_2 rdp3_1 rdp3_2 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XrRp2_3 rdp3_2 rr3 vss sky130_fd_pr__res_high_po_1p41 l=0.4
cw_rdp3_0 rdp3_0 vss 1.0f  $ dummy tap, ~13 um met1
cw_rdp3_1 rdp3_1 vss 1.0f  $ dummy tap, ~13 um met1
cw_rdp3_2 rdp3_2 vss 1.0f  $ dummy tap, ~13 um met1
XrRn2_0 rn7 rdn3_0 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XrRn2_1 rdn3_0 rdn3_1 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XrRn2_2 rdn3_1 rdn3_2 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XrRn2_3 rdn3_2 rf3 vss sky130_fd_pr__res_high_po_1p41 l=0.4
cw_rdn3_0 rdn3_0 vss 1.0f  $ dummy tap, ~13 um met1
cw_rdn3_1 rdn3_1 vss 1.0f  $ dummy tap, ~13 um met1
cw_rdn3_2 rdn3_2 vss 1.0f  $ dummy tap, ~13 um met1
cw_rr3 rr3 vss 0.8f  $ ~10 um met1
cw_rf3 rf3 vss 0.8f  $ ~10 um met1
Xra4n rr4 rf3 vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68  $ dummy stage, as a line stage
Xra4p rr4 rf3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xrb4n rf4 rr3 vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
Xrb4p rf4 rr3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xrca4n rf4 rr4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrca4p rf4 rr4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrcb4n rr4 rf4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrcb4p rr4 rf4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XrRp3_0 rr3 rdp4_0 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XrRp3_1 rdp4_0 rdp4_1 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XrRp3_2 rdp4_1 rdp4_2 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XrRp3_3 rdp4_2 rr4 vss sky130_fd_pr__res_high_po_1p41 l=0.4
cw_rdp4_0 rdp4_0 vss 1.0f  $ dummy tap, ~13 um met1
cw_rdp4_1 rdp4_1 vss 1.0f  $ dummy tap, ~13 um met1
cw_rdp4_2 rdp4_2 vss 1.0f  $ dummy tap, ~13 um met1
XrRn3_0 rf3 rdn4_0 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XrRn3_1 rdn4_0 rdn4_1 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XrRn3_2 rdn4_1 rdn4_2 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XrRn3_3 rdn4_2 rf4 vss sky130_fd_pr__res_high_po_1p41 l=0.4
cw_rdn4_0 rdn4_0 vss 1.0f  $ dummy tap, ~13 um met1
cw_rdn4_1 rdn4_1 vss 1.0f  $ dummy tap, ~13 um met1
cw_rdn4_2 rdn4_2 vss 1.0f  $ dummy tap, ~13 um met1
cw_rr4 rr4 vss 0.8f  $ ~10 um met1
cw_rf4 rf4 vss 0.8f  $ ~10 um met1
* wire loads (undrawn): stage nodes ~10 um met1, taps ~13 um met1 to their comparator
cw_rtp0 rp0 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_rtn0 rn0 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_rtp1 rp1 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_rtn1 rn1 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_rtp2 rp2 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_rtn2 rn2 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_rtp3 rp3 vss 1.8f  $ ~24 um met1 at ~0.075 fF/um
cw_rtn3 rn3 vss 1.8f  $ ~24 um met1 at ~0.075 fF/um
cw_rtp4 rp4 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_rtn4 rn4 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_rtp5 rp5 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_rtn5 rn5 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_rtp6 rp6 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_rtn6 rn6 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_rtp7 rp7 vss 1.8f  $ ~24 um met1 at ~0.075 fF/um
cw_rtn7 rn7 vss 1.8f  $ ~24 um met1 at ~0.075 fF/um
* comparator input loads on the replica taps: one nmos gate each, as tdc_comp's input device
Xldp0 vss rp0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as tdc_comp input 0.84/0.15
Xldn0 vss rn0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as tdc_comp input 0.84/0.15
Xldp1 vss rp1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xldn1 vss rn1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xldp2 vss rp2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xldn2 vss rn2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xldp3 vss rp3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xldn3 vss rn3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xldp4 vss rp4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xldn4 vss rn4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xldp5 vss rp5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xldn5 vss rn5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xldp6 vss rp6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xldn6 vss rn6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xldp7 vss rp7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xldn7 vss rn7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* rising stage-2 output rp7 starts the tree: two line stages + tree + the comparator's decision delay
* (~75 ps at tt, ~1.3 stages) match the start path to the 16th tap (stage 4)
Xt1n t1o rp7 vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tree root: drives 4 leaf inverters + ~80 um of met1
Xt1p t1o rp7 vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cw_t1 t1o vss 6f  $ ~80 um met1 H-tree trunk at ~0.075 fF/um
Xt2_0n lf0 t1o vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ tree leaf 5/10: 8 comparator clocks (~35 fF) + branch, edge ~25 ps
Xt2_0p lf0 t1o vdd vdd sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
cw_lf0 lf0 vss 5f  $ ~65 um met1 leaf branch
Rb0 lf0 ck0 sky130_fd_pr__res_generic_m1 w=0.14 l=8  $ branch wire to comparator: 8 um met1, ~7 ohm
Rb1 lf0 ck1 sky130_fd_pr__res_generic_m1 w=0.14 l=8
Rb2 lf0 ck2 sky130_fd_pr__res_generic_m1 w=0.14 l=8
Rb3 lf0 ck3 sky130_fd_pr__res_generic_m1 w=0.14 l=8
Rb4 lf0 ck4 sky130_fd_pr__res_generic_m1 w=0.14 l=8
Rb5 lf0 ck5 sky130_fd_pr__res_generic_m1 w=0.14 l=8
Rb6 lf0 ck6 sky130_fd_pr__res_generic_m1 w=0.14 l=8
Rb7 lf0 ck7 sky130_fd_pr__res_generic_m1 w=0.14 l=8
Xt2_1n lf1 t1o vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xt2_1p lf1 t1o vdd vdd sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
cw_lf1 lf1 vss 5f  $ ~65 um met1 leaf branch
Rb8 lf1 ck8 sky130_fd_pr__res_generic_m1 w=0.14 l=8
Rb9 lf1 ck9 sky130_fd_pr__res_generic_m1 w=0.14 l=8
Rb10 lf1 ck10 sky130_fd_pr__res_generic_m1 w=0.14 l=8
Rb11 lf1 ck11 sky130_fd_pr__res_generic_m1 w=0.14 l=8
Rb12 lf1 ck12 sky130_fd_pr__res_generic_m1 w=0.14 l=8
Rb13 lf1 ck13 sky130_fd_pr__res_generic_m1 w=0.14 l=8
Rb14 lf1 ck14 sky130_fd_pr__res_generic_m1 w=0.14 l=8
Rb15 lf1 ck15 sky130_fd_pr__res_generic_m1 w=0.14 l=8
Xt2_2n lf2 t1o vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xt2_2p lf2 t1o vdd vdd sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
cw_lf2 lf2 vss 5f  $ ~65 um met1 leaf branch
Rb16 lf2 ck16 sky130_fd_pr__res_generic_m1 w=0.14 l=8
Rb17 lf2 ck17 sky130_fd_pr__res_generic_m1 w=0.14 l=8
Rb18 lf2 ck18 sky130_fd_pr__res_generic_m1 w=0.14 l=8
Rb19 lf2 ck19 sky130_fd_pr__res_generic_m1 w=0.14 l=8
Rb20 lf2 ck20 sky130_fd_pr__res_generic_m1 w=0.14 l=8
Rb21 lf2 ck21 sky130_fd_pr__res_generic_m1 w=0.14 l=8
Rb22 lf2 ck22 sky130_fd_pr__res_generic_m1 w=0.14 l=8
Rb23 lf2 ck23 sky130_fd_pr__res_generic_m1 w=0.14 l=8
Xt2_3n lf3 t1o vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xt2_3p lf3 t1o vdd vdd sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
cw_lf3 lf3 vss 5f  $ ~65 um met1 leaf branch
Rb24 lf3 ck24 sky130_fd_pr__res_generic_m1 w=0.14 l=8
Rb25 lf3 ck25 sky130_fd_pr__res_generic_m1 w=0.14 l=8
Rb26 lf3 ck26 sky130_fd_pr__res_generic_m1 w=0.14 l=8
Rb27 lf3 ck27 sky130_fd_pr__res_generic_m1 w=0.14 l=8
Rb28 lf3 ck28 sky130_fd_pr__res_generic_m1 w=0.14 l=8
Rb29 lf3 ck29 sky130_fd_pr__res_generic_m1 w=0.14 l=8
Rb30 lf3 ck30 sky130_fd_pr__res_generic_m1 w=0.14 l=8
Rb31 lf3 ck31 sky130_fd_pr__res_generic_m1 w=0.14 l=8
.ends tdc_stop

* tdc_line: LPI-TDC delay line - two coupled 8-stage inverter chains (start, startb), stage 1 tri-state
* (enabled by en), 4 res_high_po interpolation taps a stage: 32 tap pairs tp/tn (tp rises, tn falls;
* pair i crosses (i+1)/4 of a stage after start). Ref: Kim 2012 thesis (0.18 um low-power ADPLL with
* LPI-TDC based on tri-state inverter), sections 4.2.4.4 and 5.2.1.
* Idle (start low): every tp low, every tn high; ladders carry no static current.
.subckt tdc_line start startb en tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15 tp16 tp17 tp18 tp19 tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31 tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 tn16 tn17 tn18 tn19 tn20 tn21 tn22 tn23 tn24 tn25 tn26 tn27 tn28 tn29 tn30 tn31 vdd vss
* en -> enb for the tri-state pmos (static control)
Xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static enable inverter, minimum
Xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stage 1: tri-state inverters; en at the rails, input devices next to the output;
* both stacked devices twice a plain stage's width so stage 1 has a plain stage's delay
Xa1pe a1m_p enb vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98  $ enable, 2x plain pmos: stack of two
Xa1pi tn3 start a1m_p vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98  $ input, 2x plain pmos
Xa1ni tn3 start a1m_n vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78  $ input, 2x plain nmos
Xa1ne a1m_n en vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78  $ enable, 2x plain nmos
Xb1pe b1m_p enb vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98  $ enable, 2x plain pmos: stack of two
Xb1pi tp3 startb b1m_p vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98  $ input, 2x plain pmos
Xb1ni tp3 startb b1m_n vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78  $ input, 2x plain nmos
Xb1ne b1m_n en vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78  $ enable, 2x plain nmos
* stages 2..8: min-length inverters (R8); pmos 2x nmos for equal rise/fall
Xa2n tp7 tn3 vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68  $ line stage: sets t_stage ~4 LSB with ladder + comparator load
Xa2p tp7 tn3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xb2n tn7 tp3 vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68  $ line stage: sets t_stage ~4 LSB with ladder + comparator load
Xb2p tn7 tp3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xa3n tn11 tp7 vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
Xa3p tn11 tp7 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xb3n tp11 tn7 vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
Xb3p tp11 tn7 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xa4n tp15 tn11 vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
Xa4p tp15 tn11 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xb4n tn15 tp11 vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
Xb4p tn15 tp11 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xa5n tn19 tp15 vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
Xa5p tn19 tp15 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xb5n tp19 tn15 vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
Xb5p tp19 tn15 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xa6n tp23 tn19 vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
Xa6p tp23 tn19 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xb6n tn23 tp19 vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
Xb6p tn23 tp19 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xa7n tn27 tp23 vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
Xa7p tn27 tp23 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xb7n tp27 tn23 vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
Xb7p tp27 tn23 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xa8n tp31 tn27 vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
Xa8p tp31 tn27 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xb8n tn31 tp27 vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
Xb8p tn31 tp27 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
* cross-coupling a_k <-> b_k: weak inverter pairs (~0.4x) hold the chains complementary
* and pull their edges together; also hold stage 1 outputs when en = 0
Xca1n tp3 tn3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ coupling, 0.42x: aligns edges, no race
Xca1p tp3 tn3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcb1n tn3 tp3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb1p tn3 tp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xca2n tn7 tp7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xca2p tn7 tp7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcb2n tp7 tn7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb2p tp7 tn7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xca3n tp11 tn11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xca3p tp11 tn11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcb3n tn11 tp11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb3p tn11 tp11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xca4n tn15 tp15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xca4p tn15 tp15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcb4n tp15 tn15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb4p tp15 tn15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xca5n tp19 tn19 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xca5p tp19 tn19 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcb5n tn19 tp19 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb5p tn19 tp19 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xca6n tn23 tp23 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xca6p tn23 tp23 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcb6n tp23 tn23 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb6p tp23 tn23 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xca7n tp27 tn27 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xca7p tp27 tn27 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcb7n tn27 tp27 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb7p tn27 tp27 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xca8n tn31 tp31 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xca8p tn31 tp31 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcb8n tp31 tn31 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb8p tp31 tn31 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* interpolation ladders: 4 res_high_po segments a stage (w 1.41 l 0.4: ~370 ohm nominal,
* <= 400 ohm: tap lag leaves a stage's last step ~0.8x its first); rising taps tp, falling tn
XRp0_0 start tp0 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRp0_1 tp0 tp1 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRp0_2 tp1 tp2 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRp0_3 tp2 tp3 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRn0_0 startb tn0 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRn0_1 tn0 tn1 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRn0_2 tn1 tn2 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRn0_3 tn2 tn3 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRp1_0 tp3 tp4 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRp1_1 tp4 tp5 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRp1_2 tp5 tp6 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRp1_3 tp6 tp7 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRn1_0 tn3 tn4 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRn1_1 tn4 tn5 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRn1_2 tn5 tn6 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRn1_3 tn6 tn7 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRp2_0 tp7 tp8 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRp2_1 tp8 tp9 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRp2_2 tp9 tp10 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRp2_3 tp10 tp11 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRn2_0 tn7 tn8 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRn2_1 tn8 tn9 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRn2_2 tn9 tn10 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRn2_3 tn10 tn11 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRp3_0 tp11 tp12 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRp3_1 tp12 tp13 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRp3_2 tp13 tp14 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRp3_3 tp14 tp15 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRn3_0 tn11 tn12 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRn3_1 tn12 tn13 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRn3_2 tn13 tn14 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRn3_3 tn14 tn15 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRp4_0 tp15 tp16 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRp4_1 tp16 tp17 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRp4_2 tp17 tp18 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRp4_3 tp18 tp19 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRn4_0 tn15 tn16 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRn4_1 tn16 tn17 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRn4_2 tn17 tn18 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRn4_3 tn18 tn19 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRp5_0 tp19 tp20 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRp5_1 tp20 tp21 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRp5_2 tp21 tp22 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRp5_3 tp22 tp23 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRn5_0 tn19 tn20 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRn5_1 tn20 tn21 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRn5_2 tn21 tn22 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRn5_3 tn22 tn23 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRp6_0 tp23 tp24 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRp6_1 tp24 tp25 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRp6_2 tp25 tp26 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRp6_3 tp26 tp27 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRn6_0 tn23 tn24 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRn6_1 tn24 tn25 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRn6_2 tn25 tn26 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRn6_3 tn26 tn27 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRp7_0 tp27 tp28 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRp7_1 tp28 tp29 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRp7_2 tp29 tp30 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRp7_3 tp30 tp31 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRn7_0 tn27 tn28 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRn7_1 tn28 tn29 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRn7_2 tn29 tn30 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRn7_3 tn30 tn31 vss sky130_fd_pr__res_high_po_1p41 l=0.4
* termination: two dummy stage pairs (9, 10) with coupling and dummy ladders (no comparators).
* The ladders feed each stage node forward from the previous one; a node with no ladder on its
* right switches early, so one dummy left the last taps at 7-10 ps steps; two bring them within 0.5 ps
Xa9n f9 tp31 vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68  $ dummy stage, as a line stage
Xa9p f9 tp31 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xb9n r9 tn31 vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
Xb9p r9 tn31 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xca9n r9 f9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xca9p r9 f9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcb9n f9 r9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb9p f9 r9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRp8_0 tp31 dp9_0 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRp8_1 dp9_0 dp9_1 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRp8_2 dp9_1 dp9_2 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRp8_3 dp9_2 r9 vss sky130_fd_pr__res_high_po_1p41 l=0.4
cw_dp9_0 dp9_0 vss 1.0f  $ dummy tap, ~13 um met1
cw_dp9_1 dp9_1 vss 1.0f  $ dummy tap, ~13 um met1
cw_dp9_2 dp9_2 vss 1.0f  $ dummy tap, ~13 um met1
XRn8_0 tn31 dn9_0 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRn8_1 dn9_0 dn9_1 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRn8_2 dn9_1 dn9_2 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRn8_3 dn9_2 f9 vss sky130_fd_pr__res_high_po_1p41 l=0.4
cw_dn9_0 dn9_0 vss 1.0f  $ dummy tap, ~13 um met1
cw_dn9_1 dn9_1 vss 1.0f  $ dummy tap, ~13 um met1
cw_dn9_2 dn9_2 vss 1.0f  $ dummy tap, ~13 um met1
cw_r9 r9 vss 0.8f  $ ~10 um met1
cw_f9 f9 vss 0.8f  $ ~10 um met1
Xa10n r10 f9 vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68  $ dummy stage, as a line stage
Xa10p r10 f9 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xb10n f10 r9 vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
Xb10p f10 r9 vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xca10n f10 r10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xca10p f10 r10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcb10n r10 f10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb10p r10 f10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRp9_0 r9 dp10_0 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRp9_1 dp10_0 dp10_1 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRp9_2 dp10_1 dp10_2 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRp9_3 dp10_2 r10 vss sky130_fd_pr__res_high_po_1p41 l=0.4
cw_dp10_0 dp10_0 vss 1.0f  $ dummy tap, ~13 um met1
cw_dp10_1 dp10_1 vss 1.0f  $ dummy tap, ~13 um met1
cw_dp10_2 dp10_2 vss 1.0f  $ dummy tap, ~13 um met1
XRn9_0 f9 dn10_0 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRn9_1 dn10_0 dn10_1 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRn9_2 dn10_1 dn10_2 vss sky130_fd_pr__res_high_po_1p41 l=0.4
XRn9_3 dn10_2 f10 vss sky130_fd_pr__res_high_po_1p41 l=0.4
cw_dn10_0 dn10_0 vss 1.0f  $ dummy tap, ~13 um met1
cw_dn10_1 dn10_1 vss 1.0f  $ dummy tap, ~13 um met1
cw_dn10_2 dn10_2 vss 1.0f  $ dummy tap, ~13 um met1
cw_r10 r10 vss 0.8f  $ ~10 um met1
cw_f10 f10 vss 0.8f  $ ~10 um met1
* wire loads (undrawn): stage nodes ~10 um met1, taps ~13 um met1 to their comparator
cw_tp0 tp0 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tn0 tn0 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tp1 tp1 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tn1 tn1 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tp2 tp2 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tn2 tn2 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tp3 tp3 vss 1.8f  $ ~24 um met1 at ~0.075 fF/um
cw_tn3 tn3 vss 1.8f  $ ~24 um met1 at ~0.075 fF/um
cw_tp4 tp4 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tn4 tn4 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tp5 tp5 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tn5 tn5 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tp6 tp6 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tn6 tn6 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tp7 tp7 vss 1.8f  $ ~24 um met1 at ~0.075 fF/um
cw_tn7 tn7 vss 1.8f  $ ~24 um met1 at ~0.075 fF/um
cw_tp8 tp8 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tn8 tn8 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tp9 tp9 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tn9 tn9 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tp10 tp10 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tn10 tn10 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tp11 tp11 vss 1.8f  $ ~24 um met1 at ~0.075 fF/um
cw_tn11 tn11 vss 1.8f  $ ~24 um met1 at ~0.075 fF/um
cw_tp12 tp12 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tn12 tn12 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tp13 tp13 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tn13 tn13 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tp14 tp14 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tn14 tn14 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tp15 tp15 vss 1.8f  $ ~24 um met1 at ~0.075 fF/um
cw_tn15 tn15 vss 1.8f  $ ~24 um met1 at ~0.075 fF/um
cw_tp16 tp16 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tn16 tn16 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tp17 tp17 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tn17 tn17 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tp18 tp18 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tn18 tn18 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tp19 tp19 vss 1.8f  $ ~24 um met1 at ~0.075 fF/um
cw_tn19 tn19 vss 1.8f  $ ~24 um met1 at ~0.075 fF/um
cw_tp20 tp20 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tn20 tn20 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tp21 tp21 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tn21 tn21 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tp22 tp22 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tn22 tn22 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tp23 tp23 vss 1.8f  $ ~24 um met1 at ~0.075 fF/um
cw_tn23 tn23 vss 1.8f  $ ~24 um met1 at ~0.075 fF/um
cw_tp24 tp24 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tn24 tn24 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tp25 tp25 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tn25 tn25 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tp26 tp26 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tn26 tn26 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tp27 tp27 vss 1.8f  $ ~24 um met1 at ~0.075 fF/um
cw_tn27 tn27 vss 1.8f  $ ~24 um met1 at ~0.075 fF/um
cw_tp28 tp28 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tn28 tn28 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tp29 tp29 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tn29 tn29 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tp30 tp30 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tn30 tn30 vss 1.0f  $ ~13 um met1 at ~0.075 fF/um
cw_tp31 tp31 vss 1.8f  $ ~24 um met1 at ~0.075 fF/um
cw_tn31 tn31 vss 1.8f  $ ~24 um met1 at ~0.075 fF/um
.ends tdc_line

* decap: 100 pF supply decoupling capacitor - one thin-oxide nfet in inversion (gate on vdd, source/drain/bulk on vss)
* 660 fingers of 5 x 4 um: 13,200 um2, ~105 pF at 1.8 V tt (measured, ~7.9 fF/um2 in inversion); L = 4 um keeps the channel series resistance
* low (RC corner above 1 GHz per finger) while the area stays in one device. The macro places two on vdd/vss and one on vdda/vssa.
.subckt decap vdd vss
xmc1 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=4.0 m=660 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ gate = vdd plate, channel = vss plate; 660 x (5 x 4 um)
.ends decap

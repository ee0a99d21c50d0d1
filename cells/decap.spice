* decap: 100 pF supply decoupling, one thin-oxide nfet in inversion
.subckt decap vdd vss
xmc1 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=4.0 m=660 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 13,200 um2 at ~7.9 fF/um2: ~105 pF at tt; l=4 keeps each finger's rc corner above 1 GHz
.ends decap

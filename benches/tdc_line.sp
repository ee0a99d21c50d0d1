* tdc_line bench: mean delay between adjacent taps of the drawn lines
vsup vdd_s 0 {vdd}
rsup vdd_s vdd 0.5
ven en_s 0 {vdd}
ren en_s en 1k

* start and startb from equal kit inverters, edges aligned
vr r0 0 pulse({vdd} 0 200p 60p 60p 2n 4n)
vf f0 0 pulse(0 {vdd} 200p 60p 60p 2n 4n)
xr r0 0 0 vdd vdd start sky130_fd_sc_hd__inv_4
xf f0 0 0 vdd vdd startb sky130_fd_sc_hd__inv_4

xdut start startb en tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tp15
+ tp16 tp17 tp18 tp19 tp20 tp21 tp22 tp23 tp24 tp25 tp26 tp27 tp28 tp29 tp30 tp31
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15
+ tn16 tn17 tn18 tn19 tn20 tn21 tn22 tn23 tn24 tn25 tn26 tn27 tn28 tn29 tn30 tn31 vdd 0 tdc_line

* each tap loaded by a comparator's input device, its tail off
.subckt cin g vss
xm vss g vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends cin
xlp0 tp0 0 cin
xlp1 tp1 0 cin
xlp2 tp2 0 cin
xlp3 tp3 0 cin
xlp4 tp4 0 cin
xlp5 tp5 0 cin
xlp6 tp6 0 cin
xlp7 tp7 0 cin
xlp8 tp8 0 cin
xlp9 tp9 0 cin
xlp10 tp10 0 cin
xlp11 tp11 0 cin
xlp12 tp12 0 cin
xlp13 tp13 0 cin
xlp14 tp14 0 cin
xlp15 tp15 0 cin
xlp16 tp16 0 cin
xlp17 tp17 0 cin
xlp18 tp18 0 cin
xlp19 tp19 0 cin
xlp20 tp20 0 cin
xlp21 tp21 0 cin
xlp22 tp22 0 cin
xlp23 tp23 0 cin
xlp24 tp24 0 cin
xlp25 tp25 0 cin
xlp26 tp26 0 cin
xlp27 tp27 0 cin
xlp28 tp28 0 cin
xlp29 tp29 0 cin
xlp30 tp30 0 cin
xlp31 tp31 0 cin
xln0 tn0 0 cin
xln1 tn1 0 cin
xln2 tn2 0 cin
xln3 tn3 0 cin
xln4 tn4 0 cin
xln5 tn5 0 cin
xln6 tn6 0 cin
xln7 tn7 0 cin
xln8 tn8 0 cin
xln9 tn9 0 cin
xln10 tn10 0 cin
xln11 tn11 0 cin
xln12 tn12 0 cin
xln13 tn13 0 cin
xln14 tn14 0 cin
xln15 tn15 0 cin
xln16 tn16 0 cin
xln17 tn17 0 cin
xln18 tn18 0 cin
xln19 tn19 0 cin
xln20 tn20 0 cin
xln21 tn21 0 cin
xln22 tn22 0 cin
xln23 tn23 0 cin
xln24 tn24 0 cin
xln25 tn25 0 cin
xln26 tn26 0 cin
xln27 tn27 0 cin
xln28 tn28 0 cin
xln29 tn29 0 cin
xln30 tn30 0 cin
xln31 tn31 0 cin

* a tap's time: where its pair crosses, as its comparator sees it
.tran 1p 1.6n 0 1p
.meas tran t4 when v(tp4)=v(tn4) cross=1
.meas tran t28 when v(tp28)=v(tn28) cross=1
.meas tran tap_step_ps param='(t28-t4)/24*1e12'
.end

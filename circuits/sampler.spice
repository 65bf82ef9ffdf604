.subckt sampler inp inn xp xn outp outn f1 f1b f1e f1eb f2 f2b vdd vss

* input gates
* 100/200 sets the tracking delay's swing with level, so sfdr at slow_cold rose from 54.4 dB at 40/80
* to 61.4 dB. Near 1.0 V at slow_cold, where the pfet_01v8 is off, ron is about 785 ohm.
* the plate takes the shared inner strips, because it loads the output in hold
xinput_p_nmos plate_p f1 inp vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xinput_p_pmos plate_p f1b inp vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
xinput_n_nmos plate_n f1 inn vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xinput_n_pmos plate_n f1b inn vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18

* feedback gates
* the nfet sets ron at the output common mode, where the pfet_01v8 is off at slow_cold. 96/96 keeps
* the sampling capacitor's pole behind it far enough above the tracking loop's crossover for 66.9
* degrees at slow_cold with vcm at 0.93 V, where 48/96 gave 58.6. The pfet's feedthrough cancels
* part of the nfet's channel charge.
* xn and xp take the inner strips to keep the summing nodes small
xfeedback_p_nmos xn f1e outp vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22
xfeedback_p_pmos xn f1eb outp vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.64 ps=115.42
xfeedback_n_nmos xp f1e outn vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22
xfeedback_n_pmos xp f1eb outn vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.64 ps=115.42

* cancelling switches, always off
* each copies its half's feedback gate between the summing node and the opposite output. The feedback
* gate's strips couple outp to xn by 27 fF with no charge at the sampling instant, which cost 2.6 %
* of gain on the extraction; the copy's equal coupling to outn cancels it differentially
xcancel_p_nmos xn vss outn vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22
xcancel_p_pmos xn vdd outn vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.64 ps=115.42
xcancel_n_nmos xp vss outp vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22
xcancel_n_pmos xp vdd outp vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.64 ps=115.42

* flip gates
* ron sets a pole in the hold loop at the output common mode. 80/80 holds 67 degrees at slow_cold
* without the next stage's load, where 40/80 gave 60.7, because the load no longer slows the loop.
* the outputs take the inner strips, because they load the amplifier in both phases
xflip_p_nmos outp f2 plate_p vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xflip_p_pmos outp f2b plate_p vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xflip_n_nmos outn f2 plate_n vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xflip_n_pmos outn f2b plate_n vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* sampling capacitors, 4 x 4 common centroid
* xcap_p units (plate_p to xn) sit on the corners and in the centre, xcap_n units (plate_n to xp) on the edges
*   r1  p n n p
*   r2  n p p n
*   r3  n p p n
*   r4  p n n p
* 7.75 um drawn gives 124.8 fF, because the model widens each side by 0.15 um
xcap_p_r1c1 xn plate_p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcap_p_r1c4 xn plate_p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcap_p_r2c2 xn plate_p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcap_p_r2c3 xn plate_p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcap_p_r3c2 xn plate_p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcap_p_r3c3 xn plate_p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcap_p_r4c1 xn plate_p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcap_p_r4c4 xn plate_p sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcap_n_r1c2 xp plate_n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcap_n_r1c3 xp plate_n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcap_n_r2c1 xp plate_n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcap_n_r2c4 xp plate_n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcap_n_r3c1 xp plate_n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcap_n_r3c4 xp plate_n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcap_n_r4c2 xp plate_n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
xcap_n_r4c3 xp plate_n sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75

.ends sampler

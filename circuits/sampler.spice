.subckt sampler inp inn xp xn outp outn f1 f1b f1e f1eb f2 f2b vdd vss

* input gates
* ron at most 150 ohm from 0.6 to 1.2 V at slow_cold, worst near 1.0 V where both halves are weak
* plate on the inner strips, because the plate loads the output in hold
xinput_p_nmos plate_p f1 inp vss sky130_fd_pr__nfet_01v8_lvt w=220 l=0.15 nf=22 ad=31.9 as=34.8 pd=226.4 ps=247
xinput_p_pmos plate_p f1b inp vdd sky130_fd_pr__pfet_01v8 w=420 l=0.15 nf=42 ad=60.9 as=63.8 pd=432.2 ps=452.8
xinput_n_nmos plate_n f1 inn vss sky130_fd_pr__nfet_01v8_lvt w=220 l=0.15 nf=22 ad=31.9 as=34.8 pd=226.4 ps=247
xinput_n_pmos plate_n f1b inn vdd sky130_fd_pr__pfet_01v8 w=420 l=0.15 nf=42 ad=60.9 as=63.8 pd=432.2 ps=452.8

* feedback gates
* xn and xp on the one centre strip of each device to keep the summing node small
xfeedback_p_nmos xn f1e outp vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xfeedback_p_pmos xn f1eb outp vdd sky130_fd_pr__pfet_01v8 w=42 l=0.15 nf=2 ad=6.09 as=12.18 pd=42.58 ps=85.16
xfeedback_n_nmos xp f1e outn vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xfeedback_n_pmos xp f1eb outn vdd sky130_fd_pr__pfet_01v8 w=42 l=0.15 nf=2 ad=6.09 as=12.18 pd=42.58 ps=85.16

* flip gates
* outputs on the inner strips, because they load the amplifier in both phases
xflip_p_nmos outp f2 plate_p vss sky130_fd_pr__nfet_01v8_lvt w=220 l=0.15 nf=22 ad=31.9 as=34.8 pd=226.4 ps=247
xflip_p_pmos outp f2b plate_p vdd sky130_fd_pr__pfet_01v8 w=420 l=0.15 nf=42 ad=60.9 as=63.8 pd=432.2 ps=452.8
xflip_n_nmos outn f2 plate_n vss sky130_fd_pr__nfet_01v8_lvt w=220 l=0.15 nf=22 ad=31.9 as=34.8 pd=226.4 ps=247
xflip_n_pmos outn f2b plate_n vdd sky130_fd_pr__pfet_01v8 w=420 l=0.15 nf=42 ad=60.9 as=63.8 pd=432.2 ps=452.8

* sampling capacitors, 4 x 4 common centroid
* p units (plate_p to xn) on the corners and the centre, n units (plate_n to xp) on the edges:
*   r1  p n n p
*   r2  n p p n
*   r3  n p p n
*   r4  p n n p
* w = l = 7.75 um drawn is 124.8 fF, because the model adds 0.15 um to each side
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

* bottom plates to substrate, wire load
* met3 of 8.03 um square per unit, 12.37 aF/um2 and 40.99 aF/um, eight units a side
cbottom_p plate_p vss 17f
cbottom_n plate_n vss 17f

* routing, wire load
cwire_plate_p plate_p vss 15f
cwire_plate_n plate_n vss 15f
cwire_xn xn vss 5f
cwire_xp xp vss 5f

.ends sampler

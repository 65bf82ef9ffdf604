* sampler, extracted by Magic
.subckt sampler inp inn xp xn outp outn f1 f1b f1e f1eb f2 f2b vdd vss
X0 plate_p f1b inp vdd sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X1 xn plate_p sky130_fd_pr__cap_mim_m3_1 l=7.75 w=7.75
X2 outp f1e xn vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.29 as=0.87 ps=6.29
+ w=6 l=0.15
Cw0 vss xp 4e-15
Cw1 xp vss 2.5f
Cw2 xn vss 6.0e-15
Cw3 f1e xp 0.30f
Cw4 xn f1e 0.15fF
Cw5 xp vdd 1e-15
Cw6 vdd xn 1.2e-15
Cw7 plate_p vss 20f
Cw8 plate_n vss 1.8e-14
Cw9 xp xn 3f
Cw10 plate_p xn 47f
Cw11 plate_n xp 46f
Cw12 f2 plate_p 0.5f
.ends sampler

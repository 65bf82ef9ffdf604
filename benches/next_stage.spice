* next stage, 0.5 pF whose far plate f2e ties to vcm
xloadp farp outp sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
xloadn farn outn sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
xswp farp f2e vcm 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=4 ad=8.7 as=10.875 pd=64.64 ps=80.8 $ the far plate sits at vcm, where an nfet_01v8 is weak at slow_cold
xswn farn f2e vcm 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=4 ad=8.7 as=10.875 pd=64.64 ps=80.8
cwfarp farp 0 10f $ wire load, next stage input
cwfarn farn 0 10f $ wire load, next stage input

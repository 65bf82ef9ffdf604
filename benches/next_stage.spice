* next stage, 0.5 pF whose far plate f2e ties to vcm
* next_stage=0 holds the switch open: its gate is tied to ground by 1 ohm and cut from f2e by
* 1e15 ohm, so the outputs see only the far plate's junction and wiring
.param next_stage=1
xloadp farp outp sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
xloadn farn outn sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
rswon f2e swgate {1 + 1e15*(1 - next_stage)}
rswoff swgate 0 {1 + 1e15*next_stage}
xswp farp swgate vcm 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=4 ad=8.7 as=10.875 pd=64.64 ps=80.8 $ the far plate sits at vcm, where an nfet_01v8 is weak at slow_cold
xswn farn swgate vcm 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=4 ad=8.7 as=10.875 pd=64.64 ps=80.8
cwfarp farp 0 10f $ wire load, next stage input
cwfarn farn 0 10f $ wire load, next stage input

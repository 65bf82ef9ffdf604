* folded-cascode ota, nfet_01v8_lvt pair, cmfb on the nmos sinks
* ratioed devices are unit cells of the bias block, repeated with m and mult together
.subckt ota inp inn outp outn cmc vbn vbnc vbp vbpc vdd vss

* tail
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.6 m=40 mult=40 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ 40 units of 10 uA, short for vdsat 0.093 V, so 0.11 V is left with vcm at 0.87 V at slow_cold

* input pair
xinp foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.3 ad=8.7 as=10.44 pd=62.9 ps=72.5 $ 200 uA near weak inversion, vgs low enough for the tail
xinn foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.3 ad=8.7 as=10.44 pd=62.9 ps=72.5

* folding sources
xsrcp foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.6 m=36 mult=36 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 36 units, 360 uA, short for vdsat 0.14 V at slow_cold with the drain area unchanged
xsrcn foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.6 m=36 mult=36 ad=2.32 as=2.32 pd=16.6 ps=16.6

* pmos cascodes
xpcp outp vbpc foldp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 m=20 mult=20 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 160 uA at vdsat 0.11 V, so both pmos keep 0.1 V at 1.23 V out and 1.7 V
xpcn outn vbpc foldn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 m=20 mult=20 ad=2.32 as=2.32 pd=16.6 ps=16.6

* nmos cascodes
xncp outp vbnc sinkp vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 m=12 mult=12 ad=0.87 as=0.87 pd=7.6 ps=7.6
xncn outn vbnc sinkn vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 m=12 mult=12 ad=0.87 as=0.87 pd=7.6 ps=7.6

* sinks, gates driven by the cmfb
xsnp sinkp cmc vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 m=12 mult=12 ad=1.74 as=1.74 pd=13.2 ps=13.2 $ 160 uA, the slewing current of the falling output
xsnn sinkn cmc vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 m=12 mult=12 ad=1.74 as=1.74 pd=13.2 ps=13.2

* output capacitors
* 0.6 pF a side sets the hold-phase noise bandwidth: with them the estimate at slow_hot falls from
* 332 to 243 uV, and the slower loop keeps 64 degrees of margin
xcoutp1 outp vss sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51 $ 150 fF units, the cmfb's size
xcoutp2 outp vss sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcoutp3 outp vss sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcoutp4 outp vss sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcoutn1 outn vss sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcoutn2 outn vss sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcoutn3 outn vss sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
xcoutn4 outn vss sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
.ends ota

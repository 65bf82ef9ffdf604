* folded-cascode ota, nfet_01v8_lvt pair, cmfb on the nmos sinks
* ratioed devices are unit cells of the bias block, repeated with m and mult together
.subckt ota inp inn outp outn cmc vbn vbnc vbp vbpc vdd vss

* tail
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 m=18 mult=18 ad=0.73 as=0.73 pd=6.6 ps=6.6 $ 18 units of 10 uA

* input pair
xinp foldn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.3 ad=4.35 as=5.22 pd=31.7 ps=36.4 $ 90 uA near weak inversion, cgs near 60 fF
xinn foldp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.3 ad=4.35 as=5.22 pd=31.7 ps=36.4

* folding sources
xsrcp foldp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=15 mult=15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 15 units, 150 uA
xsrcn foldn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=15 mult=15 ad=2.32 as=2.32 pd=16.6 ps=16.6

* pmos cascodes
xpcp outp vbpc foldp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 m=3 mult=3 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 60 uA, short for a high fold pole
xpcn outn vbpc foldn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 m=3 mult=3 ad=2.32 as=2.32 pd=16.6 ps=16.6

* nmos cascodes
xncp outp vbnc sinkp vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 m=3 mult=3 ad=0.87 as=0.87 pd=7.6 ps=7.6
xncn outn vbnc sinkn vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 m=3 mult=3 ad=0.87 as=0.87 pd=7.6 ps=7.6

* sinks, gates driven by the cmfb
xsnp sinkp cmc vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 m=3 mult=3 ad=1.74 as=1.74 pd=13.2 ps=13.2 $ 60 uA at high overdrive for low gm, long so the replica unit matches
xsnn sinkn cmc vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 m=3 mult=3 ad=1.74 as=1.74 pd=13.2 ps=13.2
.ends ota

* switched-capacitor common-mode feedback
* mim top plates (c0) face cmc, so the bottom plates' substrate capacitance loads the outputs
.subckt cmfb outp outn cmc vcm vbcm f1 f1b f2 f2b vdd vss

* sense capacitors
xcsp cmc outp sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07 $ 100 fF, couples about 0.55 of the output common mode onto the sink gates
xcsn cmc outn sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

* refresh capacitors
xcrp rtopp rbotp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, half the sense value, so a start-up error at least halves each period
xcrn rtopn rbotn sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* f1, refresh capacitors charged to vcm - vbcm
xs1pn rtopp f1 vbcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1pp rtopp f1b vbcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2pn rbotp f1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2pp rbotp f1b vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1nn rtopn f1 vbcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1np rtopn f1b vbcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2nn rbotn f1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2np rbotn f1b vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* f2, refresh capacitors across the sense capacitors
xs3pn rtopp f2 cmc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3pp rtopp f2b cmc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4pn rbotp f2 outp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4pp rbotp f2b outp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3nn rtopn f2 cmc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3np rtopn f2b cmc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4nn rbotn f2 outn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4np rbotn f2b outn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
cwcmc cmc vss 5f $ wire load
cwrbp rbotp vss 3f $ wire load, bottom plate
cwrbn rbotn vss 3f $ wire load, bottom plate
cwsp outp vss 4f $ wire load, sense bottom plate
cwsn outn vss 4f $ wire load, sense bottom plate
.ends cmfb

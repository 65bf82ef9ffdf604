* switched-capacitor common-mode feedback
* mim top plates (c0) face cmc, so the bottom plates' substrate capacitance loads the outputs
.subckt cmfb outp outn cmc vcm vbcm f1 f1b f2 f2b pd vdd vss

* sense capacitors
xcsp cmc outp sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51 $ 150 fF against about 0.5 pF of sink gates on cmc
xcsn cmc outn sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51

* refresh capacitors
xcrp rtopp rbotp sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51 $ 150 fF, equal to the sense value, so switch charge is diluted
xcrn rtopn rbotn sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51

* f1, refresh capacitors charged to vcm - vbcm
* small switches, because their channel charge offsets the output common mode; twice the minimum
* width, because minimum ones at slow_cold (23 ns on 150 fF) never settled in a 24 ns phase
xs1pn rtopp f1 vbcm vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs1pp rtopp f1b vbcm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xs2pn rbotp f1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs2pp rbotp f1b vcm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xs1nn rtopn f1 vbcm vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs1np rtopn f1b vbcm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xs2nn rbotn f1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs2np rbotn f1b vcm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* f2, refresh capacitors across the sense capacitors
xs3pn rtopp f2 cmc vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs3pp rtopp f2b cmc vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xs4pn rbotp f2 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs4pp rbotp f2b outp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xs3nn rtopn f2 cmc vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs3np rtopn f2b cmc vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xs4nn rbotn f2 outn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs4np rbotn f2b outn vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* standby, pd high: the outputs tied to vcm and cmc to vbcm, whose value the bias block leaves on
* the capacitors, so the sense capacitors keep their nominal charge while the ota is off; slow and
* small, because they only hold nodes in standby and add junction to the outputs
xspdp outp pd vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspdn outn pd vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspdc cmc pd vbcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends cmfb

* cascode bias from the 10 uA bench current
* unit cells: nfet 2.5/1 and pfet 8/1 at 10 uA, shared with the ota
.subckt bias iref vbn vbnc vbp vbpc vbcm vdd vss

* input diode
xndio iref iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=6.6 ps=6.6

* folding-source gate, cascoded like the ota
xpsink vbp iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=6.6 ps=6.6
xprefc vbp vbpc prefc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ half a cascode unit
xpref prefc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* pmos cascode gate
xpbsink vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=6.6 ps=6.6
xpbdio vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ weak diode puts vbpc near vdd - 1.45 V

* nmos cascode gate, left uncascoded so that the bias has no zero-current state
xnbsrc vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xnbdio vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.29 as=0.29 pd=2.2 ps=2.2 $ weak diode puts vbnc near 1.15 V

* tail gate, low-voltage cascode so the diode sees the tail's vds
xtsrc vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xtrefc vbn vbnc tref vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.73 as=0.73 pd=6.6 ps=6.6
xtref tref vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=6.6 ps=6.6

* full-size half-circuit replica, its sink gate is the nominal cmc
* a scaled replica would multiply its current mismatch into the output common mode, because the sink
* current is the small difference of the folding-source and input currents
xrsrc rfold vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=15 mult=15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xrtailc rfold vbnc rtail vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 m=9 mult=9 ad=0.73 as=0.73 pd=6.6 ps=6.6 $ holds rtail at the tail's vds
xrtail rtail vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 m=9 mult=9 ad=0.73 as=0.73 pd=6.6 ps=6.6
xrpc vbcm vbpc rfold vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 m=3 mult=3 ad=2.32 as=2.32 pd=16.6 ps=16.6
xrnc vbcm vbnc rsink vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 m=3 mult=3 ad=0.87 as=0.87 pd=7.6 ps=7.6
xrsnk rsink vbcm vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 m=3 mult=3 ad=1.74 as=1.74 pd=13.2 ps=13.2 $ its threshold mismatch moves the output common mode one for one
.ends bias

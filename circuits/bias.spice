* cascode bias from the 10 uA bench current
* unit cells at 10 uA, shared with the ota: pfet 8/0.6 (folding sources), nfet 5/0.6 (tail)
.subckt bias iref vbn vbnc vbp vbpc vbcm vdd vss

* input diode
xndio iref iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=6.6 ps=6.6

* folding-source gate, cascoded like the ota
xpsink vbp iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=6.6 ps=6.6
xprefc vbp vbpc prefc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ half a cascode unit
xpref prefc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.6 ad=2.32 as=2.32 pd=16.6 ps=16.6

* pmos cascode gate
xpbsink vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=6.6 ps=6.6
xpbdio vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1.85 l=1 ad=0.54 as=0.54 pd=4.3 ps=4.3 $ weak diode, folding sources and cascodes each keep 0.11 V over vdsat at 1.23 V out at slow_cold

* nmos cascode gate, left uncascoded so that the bias has no zero-current state
xnbsrc vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.6 ad=2.32 as=2.32 pd=16.6 ps=16.6
xnbdio vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak diode puts vbnc near 1.1 V, sinks and nmos cascodes keep 0.11 V over vdsat at fast_hot

* tail gate, low-voltage cascode so the diode sees the tail's vds
xtsrc vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.6 ad=2.32 as=2.32 pd=16.6 ps=16.6
xtrefc vbn vbnc tref vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
xtref tref vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.6 ad=1.45 as=1.45 pd=10.6 ps=10.6

* half-scale replica of one ota half, its sink gate is the nominal cmc
* the sink current is the difference of the folding-source and input currents, so the replica's
* current mismatch reaches the output common mode multiplied by 2.25
xrsrc rfold vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.6 m=18 mult=18 ad=2.32 as=2.32 pd=16.6 ps=16.6
xrtailc rfold vbnc rtail vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=10 mult=10 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ holds rtail at the tail's vds
xrtail rtail vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.6 m=10 mult=10 ad=1.45 as=1.45 pd=10.6 ps=10.6
xrpc vbcm vbpc rfold vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 m=10 mult=10 ad=2.32 as=2.32 pd=16.6 ps=16.6
xrnc vbcm vbnc rsink vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 m=6 mult=6 ad=0.87 as=0.87 pd=7.6 ps=7.6
xrsnk rsink vbcm vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 m=6 mult=6 ad=1.74 as=1.74 pd=13.2 ps=13.2 $ its threshold mismatch moves the output common mode one for one
.ends bias

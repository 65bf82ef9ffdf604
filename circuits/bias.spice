* cascode bias from the 10 uA bench current
* unit cells at 10 uA, shared with the ota: pfet 8/0.6 (folding sources), nfet 5/0.6 (tail)
.subckt bias iref pd vbn vbnc vbp vbpc vbcm vdd vss

* power-down: pd high opens the iref path, clamps vbn and vbnc to vss and vbp and vbpc to vdd,
* which turns off the ota and every mirror here; vbcm is left on its capacitors, so the cmfb keeps
* its nominal charge through standby
xpdb_n pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, so that the off device leaks picoamperes at fast_hot
xpdb_p pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long, so that the off device leaks picoamperes at fast_hot
xiref_switch iref pdb irefd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 10 mV at 10 uA, lost in the current source's compliance
xiref_clamp irefd pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the mirror gates at vss; carries no current
xvbn_clamp vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ only discharges gates, so small and long
xvbnc_clamp vbnc pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ only discharges gates, so small and long
xvbp_clamp vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ only charges gates, so small and long
xvbpc_clamp vbpc pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ only charges gates, so small and long

* input diode
xndio irefd irefd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=6.6 ps=6.6

* folding-source gate, cascoded like the ota
xpsink vbp irefd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=6.6 ps=6.6
xprefc vbp vbpc prefc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ half a cascode unit
xpref prefc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.6 ad=2.32 as=2.32 pd=16.6 ps=16.6

* pmos cascode gate
xpbsink vbpc irefd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=6.6 ps=6.6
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

bias tail current against the 10 uA reference, with the ota's tail and gate loads

* supplies and reference
vsupply vdd 0 {vdd}
iref vdd iref 10u

xdut iref 0 vbn vbnc vbp vbpc vbcm vdd 0 bias

* the ota's tail, its drain held at the typical tail voltage (0.23 V at slow_cold, 0.31 V at fast_hot)
vtail tail 0 0.26
xtail tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.6 m=40 mult=40 ad=1.45 as=1.45 pd=10.6 ps=10.6

* ota gate area on each bias line, and the cmfb switches on vbcm
cvbnc vbnc 0 0.3p
cvbp vbp 0 2.5p
cvbpc vbpc 0 0.8p
cvbcm vbcm 0 0.3p

.control
op
let tail_ratio = -i(vtail) / 400u
print tail_ratio
.endc
.end

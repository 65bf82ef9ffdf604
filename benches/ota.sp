ota open-loop gain with the output common mode held by a testbench loop

* supplies and bias
vsupply vdd 0 {vdd}
vvcm vcm 0 {vcm}
iref vdd iref 10u
xbias iref 0 vbn vbnc vbp vbpc vbcm vdd 0 bias

xdut inp inn outp outn cmc vbn vbnc vbp vbpc vdd 0 ota

* loop closed for dc only, ac drive through the capacitors
lfbp outp inn 1g
lfbn outn inp 1g
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac 0.5 180
cinp acp inp 1
cinn acn inn 1

* stand-in common-mode loop, filtered so that it acts at dc only
bcm cmc_drive 0 v = v(vbcm) + 10 * ((v(outp) + v(outn)) / 2 - v(vcm))
rcm cmc_drive cmc 1
ccm cmc 0 1

* load of the next stage
cloadp outp 0 1p
cloadn outn 0 1p

.control
ac dec 20 100 10g
let gain = db(v(outp) - v(outn))
meas ac dc_gain_db find gain at=1k
meas ac ugf_hz when gain=0
op
print v(outp) v(outn) v(cmc) v(vbcm)
.endc
.end

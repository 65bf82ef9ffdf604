cmfb common-mode error with the outputs driven from the testbench

* supplies and references
vsupply vdd 0 {vdd}
vvcm vcm 0 {vcm}
vvbcm vbcm 0 0.74

* outputs at vcm + 50 mV through 100 ohm
* the difference toggles between +0.3 and -0.3 V in the middle of each f1
vsrcp srcp 0 pulse({vcm+0.2} {vcm-0.1} 12n 0.2n 0.2n 49.8n 100n)
vsrcn srcn 0 pulse({vcm-0.1} {vcm+0.2} 12n 0.2n 0.2n 49.8n 100n)
rsrcp srcp outp 100
rsrcn srcn outn 100

* sink gates of the ota
ccmc cmc 0 0.5p

* non-overlapping phases, 20 MHz, 200 ps edges, 1 ns gaps
* f1 starts high so that the operating point sets the refresh plates
vf1 f1_source 0 pulse({vdd} 0 24.3n 0.2n 0.2n 26n 50n)
vf1b f1b_source 0 pulse(0 {vdd} 24.3n 0.2n 0.2n 26n 50n)
vf2 f2_source 0 pulse(0 {vdd} 25.5n 0.2n 0.2n 23.6n 50n)
vf2b f2b_source 0 pulse({vdd} 0 25.5n 0.2n 0.2n 23.6n 50n)
rf1 f1_source f1 100
rf1b f1b_source f1b 100
rf2 f2_source f2 100
rf2b f2b_source f2b 100

xdut outp outn cmc vcm vbcm f1 f1b f2 f2b 0 vdd 0 cmfb

* cmc starts at vbcm, 50 mV from its settled value
.ic v(cmc)=0.82

* 20 periods, read at the end of the last hold
.tran 0.1n 1000n
.save v(outp) v(outn) v(cmc) v(vcm) v(vbcm)

.control
run
let error = (v(cmc) - v(vbcm)) - ((v(outp) + v(outn))/2 - v(vcm))
meas tran cm_error find error at=999.2n
let cm_error_mv = 1000*cm_error
print cm_error_mv
.endc
.end

neesa stability: loop gain with the clock frozen in each phase, middlebrook double injection
.include benches/fixture_loop.spice

.tran 0.1n 350n
.save v(jp) v(jn) vampp#branch vampn#branch veinjp#branch veinjn#branch v(vdd) v(vcm) v(outp) v(outn) v(cmc) v(xp) v(xn) v(xring.xsampler.plate_p) v(xring.xsampler.plate_n)

.control
* clocked settling, freeze instants mid-tracking and at the end of the hold
run
let sense_p = v(outp) - v(cmc)
let sense_n = v(outn) - v(cmc)
let samp_p = v(xring.xsampler.plate_p) - v(xn)
let samp_n = v(xring.xsampler.plate_n) - v(xp)
meas tran vdd_level find v(vdd) at=300n
meas tran sense_p1 find sense_p at=312n
meas tran sense_n1 find sense_n at=312n
meas tran cm1 find v(outp) at=312n
meas tran cmn1 find v(outn) at=312n
meas tran vcm_level find v(vcm) at=312n
meas tran sense_p2 find sense_p at=349.5n
meas tran sense_n2 find sense_n at=349.5n
meas tran samp_p2 find samp_p at=349.5n
meas tran samp_n2 find samp_n at=349.5n
meas tran cm2 find v(outp) at=349.5n
meas tran cmn2 find v(outn) at=349.5n
let tran_cm1 = (cm1 + cmn1)/2 - vcm_level
let tran_diff1 = cm1 - cmn1
let tran_cm2 = (cm2 + cmn2)/2 - vcm_level
let tran_diff2 = cm2 - cmn2

* sampling phase: clock held high, cmc kept by the sense-capacitor keepers
alter @vclk[pulse] = [ $&vdd_level $&vdd_level 25n 0.2n 0.2n 24.8n 50n ]
alter vksp dc = $&sense_p1
alter vksn dc = $&sense_n1
alter rksp 1e9
alter rksn 1e9
op
let op_cm_error = (v(outp) + v(outn))/2 - v(vcm) - tran1.tran_cm1
let op_diff_error = v(outp) - v(outn) - tran1.tran_diff1
print op_cm_error op_diff_error
let op_cm_error = abs(op_cm_error)
let op_diff_error = abs(op_diff_error)
set op_cm = "$&op_cm_error"
set op_diff = "$&op_diff_error"

alter veinjp ac = 1
alter veinjn ac = -1
ac dec 20 1k 10g
let tv = -(v(jp) - v(jn))/(v(outp) - v(outn))
alter veinjp ac = 0
alter veinjn ac = 0
alter iinjp ac = 1
alter iinjn ac = -1
ac dec 20 1k 10g
let ti = (i(vampp) - i(vampn))/(i(veinjp) - i(veinjn))
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
* op_ok is 2 only with both errors inside their limits, otherwise the gate falls through zero
let op_ok = (0.01 - $op_cm)/abs(0.01 - $op_cm) + (0.001 - $op_diff)/abs(0.001 - $op_diff)
let op_gate = (real(frequency) - 2e3)*(op_ok - 1)
meas ac op_valid_sample when op_gate=0 rise=1
meas ac dm_gain_sample_db find loop_db at=1e5
meas ac ugf_sample_hz when loop_db=0
meas ac phase_sample find loop_phase when loop_db=0
let pm_sample_deg = 180 + phase_sample + 0*op_valid_sample
print pm_sample_deg

alter iinjp ac = 0
alter iinjn ac = 0
alter veinjp ac = 1
alter veinjn ac = 1
ac dec 20 1k 10g
let tv = -(v(jp) + v(jn))/(v(outp) + v(outn))
alter veinjp ac = 0
alter veinjn ac = 0
alter iinjp ac = 1
alter iinjn ac = 1
ac dec 20 1k 10g
let ti = (i(vampp) + i(vampn))/(i(veinjp) + i(veinjn))
let loop = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac cm_gain_sample_db find loop_db at=1e5
meas ac cm_ugf_sample_hz when loop_db=0
meas ac cm_phase_sample find loop_phase when loop_db=0
let pm_cm_sample_deg = 180 + cm_phase_sample + 0*ac2.op_valid_sample
print pm_cm_sample_deg
alter iinjp ac = 0
alter iinjn ac = 0

* hold phase: clock held low, sampling capacitors kept as well
alter @vclk[pulse] = [ 0 0 25n 0.2n 0.2n 24.8n 50n ]
alter vksp dc = $&tran1.sense_p2
alter vksn dc = $&tran1.sense_n2
alter vkcp dc = $&tran1.samp_p2
alter vkcn dc = $&tran1.samp_n2
alter rkcp 1e9
alter rkcn 1e9
op
let op_cm_error = (v(outp) + v(outn))/2 - v(vcm) - tran1.tran_cm2
let op_diff_error = v(outp) - v(outn) - tran1.tran_diff2
print op_cm_error op_diff_error
let op_cm_error = abs(op_cm_error)
let op_diff_error = abs(op_diff_error)
set op_cm = "$&op_cm_error"
set op_diff = "$&op_diff_error"

alter veinjp ac = 1
alter veinjn ac = -1
ac dec 20 1k 10g
let tv = -(v(jp) - v(jn))/(v(outp) - v(outn))
alter veinjp ac = 0
alter veinjn ac = 0
alter iinjp ac = 1
alter iinjn ac = -1
ac dec 20 1k 10g
let ti = (i(vampp) - i(vampn))/(i(veinjp) - i(veinjn))
let loop = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
* op_ok is 2 only with both errors inside their limits, otherwise the gate falls through zero
let op_ok = (0.01 - $op_cm)/abs(0.01 - $op_cm) + (0.001 - $op_diff)/abs(0.001 - $op_diff)
let op_gate = (real(frequency) - 2e3)*(op_ok - 1)
meas ac op_valid_hold when op_gate=0 rise=1
meas ac dm_gain_hold_db find loop_db at=1e5
meas ac ugf_hold_hz when loop_db=0
meas ac phase_hold find loop_phase when loop_db=0
let pm_hold_deg = 180 + phase_hold + 0*op_valid_hold
print pm_hold_deg

alter iinjp ac = 0
alter iinjn ac = 0
alter veinjp ac = 1
alter veinjn ac = 1
ac dec 20 1k 10g
let tv = -(v(jp) + v(jn))/(v(outp) + v(outn))
alter veinjp ac = 0
alter veinjn ac = 0
alter iinjp ac = 1
alter iinjn ac = 1
ac dec 20 1k 10g
let ti = (i(vampp) + i(vampn))/(i(veinjp) + i(veinjn))
let loop = (ac7.tv*ti - 1)/(ac7.tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac cm_gain_hold_db find loop_db at=1e5
meas ac cm_ugf_hold_hz when loop_db=0
meas ac cm_phase_hold find loop_phase when loop_db=0
let pm_cm_hold_deg = 180 + cm_phase_hold + 0*ac6.op_valid_hold
print pm_cm_hold_deg

.endc
.end

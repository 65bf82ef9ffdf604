neesa noise: ota and bias noise with the clock frozen in each phase, sampling capacitance and feedback factor
.include benches/fixture_loop.spice

* frozen charge probe, noiseless: (plate_p - xn) - (plate_n - xp) - cp/cs (xn - xp)
efrozen_p frozen_p 0 xring.xsampler.plate_p xn 1
efrozen_n frozen_n frozen_p xp xring.xsampler.plate_n 1
efrozen_cp frozen frozen_n xp xn 0

.tran 0.1n 350n
.save v(vdd) v(vcm) v(outp) v(outn) v(cmc) v(xp) v(xn) v(xring.xsampler.plate_p) v(xring.xsampler.plate_n) vampp#branch

.control
* clocked settling, freeze instants mid-tracking and at the end of the hold
* free steps through the lead-in, then the 0.1 ns limit over the last period, which holds both
* freeze instants; delete all clears the stop, which would otherwise fire again on resume
set nostepsizelimit
stop when time > 300n
run
unset nostepsizelimit
delete all
resume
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

* hold phase, sampling capacitors kept as well
alter @vclk[pulse] = [ 0 0 25n 0.2n 0.2n 24.8n 50n ]
alter vksp dc = $&sense_p2
alter vksn dc = $&sense_n2
alter rksp 1e9
alter rksn 1e9
alter vkcp dc = $&samp_p2
alter vkcn dc = $&samp_n2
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

* feedback factor, so cp over cs comes from this operating point
* inject current, not series voltage: a series source drives the ota output about 1 V away from outp,
* and the input pair's gate-drain overlap then adds some 200 fF to the summing node that is not there
alter iinjp ac = 1
alter iinjn ac = -1
ac dec 10 100k 10meg
let beta_vector = mag((v(xn) - v(xp))/(v(outp) - v(outn)))
let op_ok = (0.01 - $op_cm)/abs(0.01 - $op_cm) + (0.001 - $op_diff)/abs(0.001 - $op_diff)
let op_gate = (real(frequency) - 2e5)*(op_ok - 1)
meas ac op_valid_hold when op_gate=0 rise=1
meas ac beta find beta_vector at=1e6
let cp_ratio = 1/beta - 1 + 0*op_valid_hold
print cp_ratio
set cp_keep = "$&cp_ratio"
alter iinjp ac = 0
alter iinjn ac = 0

* .save above also limits what .noise keeps, and with nothing saved it will not run
save all
noise v(outp,outn) vsigp dec 20 1k 10g 1
print all > noise_hold.txt


* sampling phase
* the keepers hold every capacitor that floats once the clock stops, and the op must land within
* 10 mV (common mode) and 1 mV (difference) of the transient, or the gate below voids the figures
alter @vclk[pulse] = [ $&tran1.vdd_level $&tran1.vdd_level 25n 0.2n 0.2n 24.8n 50n ]
alter vksp dc = $&tran1.sense_p1
alter vksn dc = $&tran1.sense_n1
alter rkcp 1e15
alter rkcn 1e15
op
let op_cm_error = (v(outp) + v(outn))/2 - v(vcm) - tran1.tran_cm1
let op_diff_error = v(outp) - v(outn) - tran1.tran_diff1
print op_cm_error op_diff_error
let op_cm_error = abs(op_cm_error)
let op_diff_error = abs(op_diff_error)
set op_cm = "$&op_cm_error"
set op_diff = "$&op_diff_error"

* sampling capacitance from the current the ota takes at its summing node
alter vsigp ac = 1
alter vsign ac = -1
ac dec 10 100k 10meg
let plate_swing = mag(v(xring.xsampler.plate_p) - v(xn))
let cs_vector = mag(i(vampp))/(2*pi*real(frequency)*plate_swing)
* op_ok is 2 only with both errors inside their limits, otherwise the gate falls through zero
* at 200 kHz and the rise=1 measure finds nothing
let op_ok = (0.01 - $op_cm)/abs(0.01 - $op_cm) + (0.001 - $op_diff)/abs(0.001 - $op_diff)
let op_gate = (real(frequency) - 2e5)*(op_ok - 1)
meas ac op_valid_sample when op_gate=0 rise=1
meas ac cs_farad find cs_vector at=1e6
let cs_pf = 1e12*cs_farad + 0*op_valid_sample
print cs_pf
alter vsigp ac = 0
alter vsign ac = 0

* the charge that f1e freezes, read out across cs in hold: v(plate, x) less cp/cs times v(x)
alter @efrozen_cp[gain] = $cp_keep
noise v(frozen) vsigp dec 20 1k 10g 1
print all > noise_sample.txt

.endc
.end

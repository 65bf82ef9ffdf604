neesa function: full-scale dc staircase at 20 MS/s
.include benches/fixture.spice

* level k is applied at 50k - 20 ns, inside the hold before its tracking phase
vsigp sigp vcm pwl(0 0 580n 0 581n 0.3 630n 0.3 631n -0.3 680n -0.3 681n 0.15 730n 0.15 731n -0.15)
vsign sign vcm pwl(0 0 580n 0 581n -0.3 630n -0.3 631n 0.3 680n 0.3 681n -0.15 730n -0.15 731n 0.15)

* start at the common mode so the cmfb needs no start-up
.ic v(outp)=0.9 v(outn)=0.9 v(xdut.xp)=0.9 v(xdut.xn)=0.9 v(xdut.cmc)=0.74

.tran 0.1n 803n
.save v(vcm) v(f2e) v(outp) v(outn) v(farp) v(farn) v(sigp) v(sign) i(vdd)

.control
* the lead-in takes the solver's own steps; from 5 ns before the first measured sampling edge on,
* the 0.1 ns limit, because the held values are made there and a coarse step through the holds
* moved the held value at vcm 0.93 V by 0.37 mV; delete all clears the stop, which would
* otherwise fire again
set nostepsizelimit
stop when time > 620n
run
unset nostepsizelimit
delete all
resume
let outd = v(outp) - v(outn)
let outcm = (v(outp) + v(outn))/2 - v(vcm)
let ind = v(sigp) - v(sign)
let loadd = v(outp) - v(farp) - v(outn) + v(farn)

* common mode at the first measured hold must be within 20 mV of vcm
meas tran cm_first find outcm at=649.9n
let cm_gate_ramp = (time - 1n) * (0.02 - abs(cm_first))
meas tran cm_valid when cm_gate_ramp=1e-15 rise=1

* held values at the end of each hold
meas tran held1 find outd at=649.9n
meas tran held2 find outd at=699.9n
meas tran held3 find outd at=749.9n
meas tran held4 find outd at=799.9n
meas tran in1 find ind at=620n
meas tran in2 find ind at=670n
meas tran in3 find ind at=720n
meas tran in4 find ind at=770n

* values the next stage took, read as its switch turns off
meas tran load1 find loadd when v(f2e)=0.2 fall=13
meas tran load2 find loadd when v(f2e)=0.2 fall=14
meas tran load3 find loadd when v(f2e)=0.2 fall=15
meas tran load4 find loadd when v(f2e)=0.2 fall=16

meas tran idd_avg avg i(vdd) from=600n to=800n

let err = abs(vector(4))
let err[0] = abs(held1 - in1)
let err[1] = abs(held2 - in2)
let err[2] = abs(held3 - in3)
let err[3] = abs(held4 - in4)
let lerr = abs(vector(4))
let lerr[0] = abs(load1 - in1)
let lerr[1] = abs(load2 - in2)
let lerr[2] = abs(load3 - in3)
let lerr[3] = abs(load4 - in4)
let end_error_mv = 1000*vecmax(err) + 0*cm_valid
let load_error_mv = 1000*vecmax(lerr) + 0*cm_valid
let held_error_mv = end_error_mv
if load_error_mv > end_error_mv
  let held_error_mv = load_error_mv
end
let idd_ma = -1000*idd_avg
let cm_first_mv = 1000*cm_first
print held_error_mv end_error_mv load_error_mv idd_ma cm_first_mv
.endc
.end

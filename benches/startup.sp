neesa startup: supply ramp from 0 V, then the function staircase
.include benches/fixture.spice

* supply, reference and bias current ramp from 0 V in 0.2 us
.param start_level=0 ramp=0.2u

* level k is applied at 50k - 20 ns, the staircase starts at 1 us
vsigp sigp vcm pwl(0 0 980n 0 981n 0.3 1030n 0.3 1031n -0.3 1080n -0.3 1081n 0.15 1130n 0.15 1131n -0.15)
vsign sign vcm pwl(0 0 980n 0 981n -0.3 1030n -0.3 1031n 0.3 1080n 0.3 1081n -0.15 1130n -0.15 1131n 0.15)

* every node starts at 0 V
.tran 0.1n 1200n uic
.save v(vcm) v(outp) v(outn) v(sigp) v(sign) v(vdd)

.control
* the supply ramp and the lead-in take the solver's own steps; from 5 ns before the first measured
* sampling edge on, the 0.1 ns limit, because the held values are made there and coarse steps
* through the holds moved held values by tens of microvolts in the transfer bench; delete all
* clears the stop, which would otherwise fire again
set nostepsizelimit
stop when time > 1020n
run
unset nostepsizelimit
delete all
resume
let outd = v(outp) - v(outn)
let outcm = (v(outp) + v(outn))/2 - v(vcm)
let ind = v(sigp) - v(sign)

meas tran held1 find outd at=1049.9n
meas tran held2 find outd at=1099.9n
meas tran held3 find outd at=1149.9n
meas tran held4 find outd at=1199.9n
meas tran in1 find ind at=1020n
meas tran in2 find ind at=1070n
meas tran in3 find ind at=1120n
meas tran in4 find ind at=1170n
meas tran cm_first find outcm at=1049.9n

let err = abs(vector(4))
let err[0] = abs(held1 - in1)
let err[1] = abs(held2 - in2)
let err[2] = abs(held3 - in3)
let err[3] = abs(held4 - in4)
let held_error_mv = 1000*vecmax(err)
let cm_first_mv = 1000*cm_first
print held_error_mv cm_first_mv
.endc
.end

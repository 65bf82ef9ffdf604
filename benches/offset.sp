neesa offset: zero input after the lead-in
.include benches/fixture.spice

* input_cm moves both legs together, for the offset against the input common mode
.param input_cm=0
vsigp sigp vcm {input_cm}
vsign sign vcm {input_cm}

* start at the common mode so the cmfb needs no start-up
.ic v(outp)=0.9 v(outn)=0.9 v(xdut.xp)=0.9 v(xdut.xn)=0.9 v(xdut.cmc)=0.74

.tran 0.05n 700n
.save v(vcm) v(outp) v(outn)

.control
* the lead-in takes the solver's own steps, because its figure is only the common mode that the
* gate below reads; the offset is the charge injected at the F1e edge before the measured holds,
* so from 5 ns before that edge on the step is 0.05 ns. Against a run at 0.025 ns and a relative
* tolerance of 1e-4 throughout, the old 0.1 ns step at the default 1e-3 left up to 38 uV of error
* on a mismatch sample, and 0.05 ns at 1e-4 still left 2.4 uV, from the common mode that the
* lead-in leaves at 1e-3; so the last four lead-in periods run at 1e-4 too
* resume takes up the step limit that nostepsizelimit gives at that moment, and delete all clears
* the stop, which would otherwise fire again
set nostepsizelimit
stop when time > 420n
run
option reltol=1e-4
delete all
stop when time > 620n
resume
unset nostepsizelimit
delete all
resume
let outd = v(outp) - v(outn)
let outcm = (v(outp) + v(outn))/2 - v(vcm)

* common mode at the first measured hold must be within 20 mV of vcm
meas tran cm_first find outcm at=649.9n
let cm_gate_ramp = (time - 1n) * (0.02 - abs(cm_first))
meas tran cm_valid when cm_gate_ramp=1e-15 rise=1

meas tran held1 find outd at=649.9n
meas tran held2 find outd at=699.9n
let offset_mv = 500*(held1 + held2) + 0*cm_valid
let cm_first_mv = 1000*cm_first
print offset_mv cm_first_mv
.endc
.end

neesa offset: zero input after the lead-in
.include benches/fixture.spice

* input_cm moves both legs together, for the offset against the input common mode
.param input_cm=0
vsigp sigp vcm {input_cm}
vsign sign vcm {input_cm}

* start at the common mode so the cmfb needs no start-up
.ic v(outp)=0.9 v(outn)=0.9 v(xdut.xp)=0.9 v(xdut.xn)=0.9 v(xdut.cmc)=0.74

.tran 0.1n 700n
.save v(vcm) v(outp) v(outn)

.control
run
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

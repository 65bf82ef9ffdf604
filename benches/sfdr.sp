neesa sfdr: 64 samples of a 7-cycle coherent tone
.include benches/fixture.spice

* 2.1875 MHz is 7/64 of the clock, full-scale 1.2 Vpp differential
vsigp sigp vcm sin(0 0.3 2.1875meg 0 0 10)
vsign sign vcm sin(0 -0.3 2.1875meg 0 0 10)

* start at the common mode so the cmfb needs no start-up
.ic v(outp)=0.9 v(outn)=0.9 v(xdut.xp)=0.9 v(xdut.xn)=0.9 v(xdut.cmc)=0.74

.tran 0.1n 3800n
.save v(vcm) v(outp) v(outn)

.control
* the lead-in takes the solver's own steps; from 5 ns before the first measured sampling edge on,
* the 0.1 ns limit, because a coarse step through the holds moved the 82 dB figure at typical by
* 1.3 dB; delete all clears the stop, which would otherwise fire again
set nostepsizelimit
stop when time > 620n
run
unset nostepsizelimit
delete all
resume
let outd = v(outp) - v(outn)
let outcm = (v(outp) + v(outn))/2 - v(vcm)

* common mode at the first measured hold must be within 20 mV of vcm
meas tran cm_first find outcm at=649.9n
let cm_gate_ramp = (time - 1n) * (0.02 - abs(cm_first))
meas tran cm_valid when cm_gate_ramp=1e-15 rise=1

* held value at the end of each of the 64 holds after twelve lead-in periods
let held = vector(64)
let k = 0
repeat 64
  let sample_time = (k + 13)*50n - 0.1n
  meas tran held_sample find outd at=$&sample_time > /dev/null
  let held[k] = held_sample
  let k = k + 1
end

setplot new
let index = vector(64)
let samples = tran1.held + 0*tran1.cm_valid
setscale index
wrdata held.dat samples
let cm_first_mv = 1000*tran1.cm_first
print cm_first_mv
.endc
.end

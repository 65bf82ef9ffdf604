neesa power-down: standby current with the clock running, then wake-up on the function staircase
.include circuits/neesa.spice

* The channel starts in standby from its operating point with pd high, which is where an
* arbitrarily long standby leaves every node that standby does not drive. The clock runs
* throughout. pd falls at 310 ns, in the tracking phase, and the staircase's levels follow one a
* period. The wake-up is the number of periods after pd falls until every held value stays within
* 5.1 mV: the index of the last sample that is further off, or 0. The output common mode is the
* very thing that settles here, so this bench has no common-mode gate.

* supplies and references; the channel's vdd pin is fed through vidd, so that the standby current
* is the pin's own and not the bench's iref source
vdd vdd 0 {vdd}
vidd vdd vdd_pin 0
vvcm vcm 0 {vcm}

* iref from a pmos mirror of 10 uA, as a chip's reference delivers it, so that the open iref path
* in standby leaves the pin at vdd rather than at an ideal source's unbounded compliance
iref_bench iref_gate 0 10u
xiref_diode iref_gate iref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xiref_mirror iref iref_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down, high from the start, falls at 310 ns
vpd pd 0 pwl(0 {vdd} 310n {vdd} 310.2n 0)

* clock, high for tracking, 200 ps edges through 100 ohm
vclk clks 0 pulse({vdd} 0 25n 0.2n 0.2n 24.8n 50n)
rclk clks clk 100

* input legs; level n is applied at 280 + 50(n - 1) ns, inside the hold before its tracking phase
vsigp sigp vcm pwl(0 0 280n 0 281n 0.3 330n 0.3 331n -0.3 380n -0.3 381n 0.15 430n 0.15 431n -0.15
+ 480n -0.15 481n 0.3 530n 0.3 531n -0.3 580n -0.3 581n 0.15 630n 0.15 631n -0.15
+ 680n -0.15 681n 0.3 730n 0.3 731n -0.3 780n -0.3 781n 0.15 830n 0.15 831n -0.15
+ 880n -0.15 881n 0.3 930n 0.3 931n -0.3 980n -0.3 981n 0.15 1030n 0.15 1031n -0.15
+ 1080n -0.15 1081n 0.3 1130n 0.3 1131n -0.3 1180n -0.3 1181n 0.15 1230n 0.15 1231n -0.15
+ 1280n -0.15 1281n 0.3 1330n 0.3 1331n -0.3)
vsign sign vcm pwl(0 0 280n 0 281n -0.3 330n -0.3 331n 0.3 380n 0.3 381n -0.15 430n -0.15 431n 0.15
+ 480n 0.15 481n -0.3 530n -0.3 531n 0.3 580n 0.3 581n -0.15 630n -0.15 631n 0.15
+ 680n 0.15 681n -0.3 730n -0.3 731n 0.3 780n 0.3 781n -0.15 830n -0.15 831n 0.15
+ 880n 0.15 881n -0.3 930n -0.3 931n 0.3 980n 0.3 981n -0.15 1030n -0.15 1031n 0.15
+ 1080n 0.15 1081n -0.3 1130n -0.3 1131n 0.3 1180n 0.3 1181n -0.15 1230n -0.15 1231n 0.15
+ 1280n 0.15 1281n -0.3 1330n -0.3 1331n 0.3)
rsigp sigp inp 100
rsign sign inn 100

xdut inp inn outp outn clk pd f1 f1b f2 f2b f2e f2eb iref vcm vdd_pin 0 neesa

.include benches/next_stage.spice

* 22 samples after pd falls, 325 ns to 1400 ns, and the last fall of f2e
.tran 0.1n 1405n
.save v(vcm) v(f2e) v(outp) v(outn) v(farp) v(farn) v(sigp) v(sign) i(vidd) i(vvcm) v(xdut.cmc)

.control
* the 0.1 ns limit holds through standby, because the clock's edges still move charge in and out
* of the vdd pin, which cancels over a period only when each edge is resolved (the solver's own
* steps gave -6 and -112 nA over two stretches of the same standby); after pd falls the solver
* takes its own steps, which move a held value by some tenths of a millivolt against the 5.1 mV
* that the count reads; delete all clears the stop, which would otherwise fire again
stop when time > 300n
run
set nostepsizelimit
delete all
resume
let outd = v(outp) - v(outn)
let ind = v(sigp) - v(sign)
let loadd = v(outp) - v(farp) - v(outn) + v(farn)

* standby current into the vdd pin, over four whole periods of standby that end before the first
* level is applied at 280 ns, because the input's step charges the input gates' wells from vdd
meas tran idd_standby avg i(vidd) from=50n to=250n
meas tran ivcm_standby avg i(vvcm) from=50n to=250n
let standby_na = 1e9*idd_standby
let vcm_standby_na = -1e9*ivcm_standby

* held error of each sample after pd falls: the worse of the output at the end of its hold and the
* value the load took as f2e fell, as in the function bench; f2e stays low in standby, so its
* first fall after 310 ns ends the first hold
let samples = 22
let errors = vector(samples)
let count = 0
let n = 1
while n <= samples
  let t_held = 349.9e-9 + 50e-9*(n - 1)
  let t_in = 320e-9 + 50e-9*(n - 1)
  meas tran held find outd at=$&t_held
  meas tran level find ind at=$&t_in
  meas tran load find loadd when v(f2e)=0.2 fall=$&n td=310n
  let e_end = abs(held - level)
  let e_load = abs(load - level)
  let errors[n - 1] = e_end
  if e_load > e_end
    let errors[n - 1] = e_load
  end
  if errors[n - 1] > 5.1e-3
    let count = n
  end
  let n = n + 1
end

* count is the last sample further off than 5.1 mV; a failed measure voids the figure when that is
* the last sample simulated, because the count is then undecided
let decided_ramp = (time - 1n) * (samples - 0.5 - count)
meas tran decided when decided_ramp=1e-15 rise=1
let wakeup_periods = count + 0*decided
let last_error_mv = 1000*errors[samples - 1]
print standby_na vcm_standby_na wakeup_periods last_error_mv
.endc
.end

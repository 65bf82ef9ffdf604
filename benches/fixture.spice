* clocked bench fixture: supplies, 20 MHz clock, source legs, next-stage load
.include circuits/neesa.spice

* supplies, references and bias current
* start_level and ramp are overridden by the startup bench
.param start_level=1 ramp=1n
vdd vdd 0 pwl(0 {vdd*start_level} {ramp} {vdd})
vvcm vcm 0 pwl(0 {vcm*start_level} {ramp} {vcm})
iiref vdd iref pwl(0 {10u*start_level} {ramp} 10u)

* clock, high for tracking, 200 ps edges through 100 ohm
vclk clks 0 pulse({vdd} 0 25n 0.2n 0.2n 24.8n 50n)
rclk clks clk 100

* power-down held low, the channel running
vpd pd 0 0

* input legs, sigp and sign are driven by the bench
rsigp sigp inp 100
rsign sign inn 100

xdut inp inn outp outn clk pd f1 f1b f2 f2b f2e f2eb iref vcm vdd 0 neesa

.include benches/next_stage.spice

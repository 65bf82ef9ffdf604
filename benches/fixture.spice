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

* input legs, sigp and sign are driven by the bench
rsigp sigp inp 100
rsign sign inn 100

xdut inp inn outp outn clk f2e iref vcm vdd 0 neesa

* next stage, 0.5 pF whose far plate f2e ties to vcm
xloadp farp outp sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
xloadn farn outn sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
xswp farp f2e vcm 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.6 ps=60.6 $ the far plate sits at vcm, where an nfet_01v8 is weak at slow_cold
xswn farn f2e vcm 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.6 ps=60.6
cwfarp farp 0 10f $ wire load, next stage input
cwfarn farn 0 10f $ wire load, next stage input


* frozen-clock fixture: the ota split from its ring, with loop probes on its outputs
.include circuits/neesa.spice

* supplies, references and bias current
vdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
iiref vdd iref 10u

* clock, high for tracking, 200 ps edges through 100 ohm, frozen later by alter
vclk clks 0 pulse({vdd} 0 25n 0.2n 0.2n 24.8n 50n)
rclk clks clk 100

* power-down held low, the channel running
vpd pd 0 0

* input legs at vcm, 100 ohm each
vsigp sigp vcm dc 0 ac 0
vsign sign vcm dc 0 ac 0
rsigp sigp inp 100
rsign sign inn 100

xring inp inn outp outn xp xn cmc vbn vbnc vbp vbpc clk pd f1 f1b f2 f2b f2e f2eb iref vcm vdd 0 neesa_ring
xota xp xn otap otan cmc vbn vbnc vbp vbpc vdd 0 ota

* loop probes: ammeter toward the ota, series voltage and shunt current injection
vampp otap jp dc 0
vampn otan jn dc 0
veinjp outp jp dc 0 ac 0
veinjn outn jn dc 0 ac 0
iinjp 0 jp dc 0 ac 0
iinjn 0 jn dc 0 ac 0

.include benches/next_stage.spice

* dc keepers for capacitors that float once the clock stops: a source set by alter to the
* capacitor's voltage at the freeze instant, behind 1 G, noiseless; 1e15 ohm leaves them out
* of the clocked transient
rksp outp ksp 1e15 noisy=0
vksp ksp cmc dc 0
rksn outn ksn 1e15 noisy=0
vksn ksn cmc dc 0
rkcp xring.xsampler.plate_p kcp 1e15 noisy=0
vkcp kcp xn dc 0
rkcn xring.xsampler.plate_n kcn 1e15 noisy=0
vkcn kcn xp dc 0

* start at the common mode so the cmfb needs no start-up
.ic v(outp)=0.9 v(outn)=0.9 v(xp)=0.9 v(xn)=0.9 v(cmc)=0.74

* the frozen operating points need a guess for the signal nodes: without it the hsa-mode op at
* slow_cold fails to converge and falls back to a transient op in the wrong state; a guess for
* the bias nodes as well makes the first op fail instead
.nodeset v(outp)=0.9 v(outn)=0.9 v(xp)=0.9 v(xn)=0.9 v(cmc)=0.74

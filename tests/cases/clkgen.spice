clkgen known answer: the eight phases as ideal pulses with known edges
* for each phase the test supplies PHASE_first and PHASE_second, the times at which it crosses
* vdd/2 after clk falls at 130 ns and after clk rises at 155 ns, and PHASE_ramp1 and PHASE_ramp2,
* the rail-to-rail ramps of those two edges, and every phase repeats each 50 ns
.param shift=100n

vsupply vdd 0 {vdd}
iload vdd 0 pwl(0 2m 79n 2m 80n 0.75m)

* high in tracking
vf1 f1 0 pulse({vdd} 0 {f1_first - shift - f1_ramp1/2} {f1_ramp1} {f1_ramp2}
+ {f1_second - f1_first - f1_ramp1/2 - f1_ramp2/2} 50n)
vf1e f1e 0 pulse({vdd} 0 {f1e_first - shift - f1e_ramp1/2} {f1e_ramp1} {f1e_ramp2}
+ {f1e_second - f1e_first - f1e_ramp1/2 - f1e_ramp2/2} 50n)
vf2b f2b 0 pulse({vdd} 0 {f2b_first - shift - f2b_ramp1/2} {f2b_ramp1} {f2b_ramp2}
+ {f2b_second - f2b_first - f2b_ramp1/2 - f2b_ramp2/2} 50n)
vf2eb f2eb 0 pulse({vdd} 0 {f2eb_first - shift - f2eb_ramp1/2} {f2eb_ramp1} {f2eb_ramp2}
+ {f2eb_second - f2eb_first - f2eb_ramp1/2 - f2eb_ramp2/2} 50n)

* high in hold
vf1b f1b 0 pulse(0 {vdd} {f1b_first - shift - f1b_ramp1/2} {f1b_ramp1} {f1b_ramp2}
+ {f1b_second - f1b_first - f1b_ramp1/2 - f1b_ramp2/2} 50n)
vf1eb f1eb 0 pulse(0 {vdd} {f1eb_first - shift - f1eb_ramp1/2} {f1eb_ramp1} {f1eb_ramp2}
+ {f1eb_second - f1eb_first - f1eb_ramp1/2 - f1eb_ramp2/2} 50n)
vf2 f2 0 pulse(0 {vdd} {f2_first - shift - f2_ramp1/2} {f2_ramp1} {f2_ramp2}
+ {f2_second - f2_first - f2_ramp1/2 - f2_ramp2/2} 50n)
vf2e f2e 0 pulse(0 {vdd} {f2e_first - shift - f2e_ramp1/2} {f2e_ramp1} {f2e_ramp2}
+ {f2e_second - f2e_first - f2e_ramp1/2 - f2e_ramp2/2} 50n)

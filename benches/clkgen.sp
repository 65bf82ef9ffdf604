clkgen timing: phase order, gaps, hold window and complement skew with the sampler's gate loads
* and the gain-of-two stage's: its summing-node gates on f2e and f2eb, its own phase buffers on the rest

* supplies and clock
vsupply vdd 0 {vdd}
vground vss 0 0
vcm vcm 0 {vcm}
vclock clock_source 0 pulse(0 {vdd} 5n 0.2n 0.2n 24.8n 50n)
rclock clock_source clk 100

vpd pd 0 0
xclkgen clk pd f1 f1b f1e f1eb f2 f2b f2e f2eb vdd vss clkgen

* f1 load
xf1_input1 vcm f1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xf1_input2 vcm f1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
xf1_cmfb1 vcm f1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xf1_cmfb2 vcm f1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xf1_cmfb3 vcm f1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xf1_cmfb4 vcm f1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
cf1_wire f1 vss 20f $ wire load

* f1b load
xf1b_input1 vcm f1b vcm vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
xf1b_input2 vcm f1b vcm vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
xf1b_cmfb1 vcm f1b vcm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xf1b_cmfb2 vcm f1b vcm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xf1b_cmfb3 vcm f1b vcm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xf1b_cmfb4 vcm f1b vcm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
cf1b_wire f1b vss 20f $ wire load

* f1e and f1eb loads
xf1e_switch1 vcm f1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22
xf1e_switch2 vcm f1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22
cf1e_wire f1e vss 10f $ wire load
xf1eb_switch1 vcm f1eb vcm vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.64 ps=115.42
xf1eb_switch2 vcm f1eb vcm vdd sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.64 ps=115.42
cf1eb_wire f1eb vss 10f $ wire load

* f2 load
xf2_flip1 vcm f2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xf2_flip2 vcm f2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xf2_cmfb1 vcm f2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xf2_cmfb2 vcm f2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xf2_cmfb3 vcm f2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xf2_cmfb4 vcm f2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
cf2_wire f2 vss 20f $ wire load

* f2b load
xf2b_flip1 vcm f2b vcm vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xf2b_flip2 vcm f2b vcm vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xf2b_cmfb1 vcm f2b vcm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xf2b_cmfb2 vcm f2b vcm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xf2b_cmfb3 vcm f2b vcm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xf2b_cmfb4 vcm f2b vcm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
cf2b_wire f2b vss 20f $ wire load

* the next stage's summing-node gates on f2e and f2eb, transmission gates of half the width of
* neesa's f1e gates, for half its sampling capacitance
xf2e_switch1 vcm f2e vcm vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=7.83 pd=50.32 ps=56.61
xf2e_switch2 vcm f2e vcm vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=7.83 pd=50.32 ps=56.61
cf2e_wire f2e vss 20f $ wire load, to the cell edge and across the next stage
xf2eb_switch1 vcm f2eb vcm vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=7.83 pd=50.32 ps=56.61
xf2eb_switch2 vcm f2eb vcm vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=7.83 pd=50.32 ps=56.61
cf2eb_wire f2eb vss 20f $ wire load

* the next stage's own phase buffers on f1, f1b, f2 and f2b, one inverter each, on a supply of
* their own so that idd_ma stays the clock generator's
vstage vdd_stage 0 {vdd}
xbuf_f1_n buf_f1 f1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf_f1_p buf_f1 f1 vdd_stage vdd_stage sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf_f1b_n buf_f1b f1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf_f1b_p buf_f1b f1b vdd_stage vdd_stage sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf_f2_n buf_f2 f2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf_f2_p buf_f2 f2 vdd_stage vdd_stage sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf_f2b_n buf_f2b f2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuf_f2b_p buf_f2b f2b vdd_stage vdd_stage sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* two lead-in periods, then clk falls at 130 ns and rises at 155 ns
.tran 10p 185n

* clk falling edge
.meas tran t_f1e_fall when v(f1e)={vdd/2} fall=1 td=125n
.meas tran t_f1eb_rise when v(f1eb)={vdd/2} rise=1 td=125n
.meas tran t_f1_fall when v(f1)={vdd/2} fall=1 td=125n
.meas tran t_f1b_rise when v(f1b)={vdd/2} rise=1 td=125n
.meas tran t_f2e_rise when v(f2e)={vdd/2} rise=1 td=125n
.meas tran t_f2_rise when v(f2)={vdd/2} rise=1 td=125n
.meas tran t_f2b_fall when v(f2b)={vdd/2} fall=1 td=125n
.meas tran t_f2eb_fall when v(f2eb)={vdd/2} fall=1 td=125n

* clk rising edge
.meas tran t_f2e_fall when v(f2e)={vdd/2} fall=1 td=150n
.meas tran t_f2_fall when v(f2)={vdd/2} fall=1 td=150n
.meas tran t_f2b_rise when v(f2b)={vdd/2} rise=1 td=150n
.meas tran t_f2eb_rise when v(f2eb)={vdd/2} rise=1 td=150n
.meas tran t_f1e_rise when v(f1e)={vdd/2} rise=1 td=150n
.meas tran t_f1eb_fall when v(f1eb)={vdd/2} fall=1 td=150n
.meas tran t_f1_rise when v(f1)={vdd/2} rise=1 td=150n
.meas tran t_f1b_fall when v(f1b)={vdd/2} fall=1 td=150n

* order, gaps and hold window
.meas tran f1e_lead_ns param='(t_f1_fall-t_f1e_fall)*1e9'
.meas tran f1_to_f2_gap_ns param='(t_f2_rise-t_f1_fall)*1e9'
.meas tran f1_to_f2e_gap_ns param='(t_f2e_rise-t_f1_fall)*1e9'
.meas tran f2e_lead_ns param='(t_f2_fall-t_f2e_fall)*1e9'
.meas tran f2_to_f1_gap_ns param='(t_f1_rise-t_f2_fall)*1e9'
.meas tran f2_to_f1e_gap_ns param='(t_f1e_rise-t_f2_fall)*1e9'
.meas tran hold_ns param='(t_f2_fall-t_f2_rise)*1e9'
.meas tran gap_max_ns param='max(max(f1e_lead_ns,f1_to_f2_gap_ns),max(f2e_lead_ns,f2_to_f1_gap_ns))'

* complement skew, worse of the two edges
.meas tran skew_f1_ps param='max(abs(t_f1_fall-t_f1b_rise),abs(t_f1_rise-t_f1b_fall))*1e12'
.meas tran skew_f1e_ps param='max(abs(t_f1e_fall-t_f1eb_rise),abs(t_f1e_rise-t_f1eb_fall))*1e12'
.meas tran skew_f2_ps param='max(abs(t_f2_rise-t_f2b_fall),abs(t_f2_fall-t_f2b_rise))*1e12'
.meas tran skew_f2e_ps param='max(abs(t_f2e_rise-t_f2eb_fall),abs(t_f2e_fall-t_f2eb_rise))*1e12'

* 10-90 % edge times
.meas tran edge_f1_fall trig v(f1) val={0.9*vdd} fall=1 td=125n targ v(f1) val={0.1*vdd} fall=1 td=125n
.meas tran edge_f1_rise trig v(f1) val={0.1*vdd} rise=1 td=150n targ v(f1) val={0.9*vdd} rise=1 td=150n
.meas tran edge_f1b_rise trig v(f1b) val={0.1*vdd} rise=1 td=125n targ v(f1b) val={0.9*vdd} rise=1 td=125n
.meas tran edge_f1b_fall trig v(f1b) val={0.9*vdd} fall=1 td=150n targ v(f1b) val={0.1*vdd} fall=1 td=150n
.meas tran edge_f1e_fall trig v(f1e) val={0.9*vdd} fall=1 td=125n targ v(f1e) val={0.1*vdd} fall=1 td=125n
.meas tran edge_f1e_rise trig v(f1e) val={0.1*vdd} rise=1 td=150n targ v(f1e) val={0.9*vdd} rise=1 td=150n
.meas tran edge_f1eb_rise trig v(f1eb) val={0.1*vdd} rise=1 td=125n targ v(f1eb) val={0.9*vdd} rise=1 td=125n
.meas tran edge_f1eb_fall trig v(f1eb) val={0.9*vdd} fall=1 td=150n targ v(f1eb) val={0.1*vdd} fall=1 td=150n
.meas tran edge_f2_rise trig v(f2) val={0.1*vdd} rise=1 td=125n targ v(f2) val={0.9*vdd} rise=1 td=125n
.meas tran edge_f2_fall trig v(f2) val={0.9*vdd} fall=1 td=150n targ v(f2) val={0.1*vdd} fall=1 td=150n
.meas tran edge_f2b_fall trig v(f2b) val={0.9*vdd} fall=1 td=125n targ v(f2b) val={0.1*vdd} fall=1 td=125n
.meas tran edge_f2b_rise trig v(f2b) val={0.1*vdd} rise=1 td=150n targ v(f2b) val={0.9*vdd} rise=1 td=150n
.meas tran edge_f2e_rise trig v(f2e) val={0.1*vdd} rise=1 td=125n targ v(f2e) val={0.9*vdd} rise=1 td=125n
.meas tran edge_f2e_fall trig v(f2e) val={0.9*vdd} fall=1 td=150n targ v(f2e) val={0.1*vdd} fall=1 td=150n
.meas tran edge_f2eb_fall trig v(f2eb) val={0.9*vdd} fall=1 td=125n targ v(f2eb) val={0.1*vdd} fall=1 td=125n
.meas tran edge_f2eb_rise trig v(f2eb) val={0.1*vdd} rise=1 td=150n targ v(f2eb) val={0.9*vdd} rise=1 td=150n
.meas tran f1_rise_ps param='edge_f1_rise*1e12'
.meas tran f1_fall_ps param='edge_f1_fall*1e12'
.meas tran f1b_rise_ps param='edge_f1b_rise*1e12'
.meas tran f1b_fall_ps param='edge_f1b_fall*1e12'
.meas tran f1e_rise_ps param='edge_f1e_rise*1e12'
.meas tran f1e_fall_ps param='edge_f1e_fall*1e12'
.meas tran f1eb_rise_ps param='edge_f1eb_rise*1e12'
.meas tran f1eb_fall_ps param='edge_f1eb_fall*1e12'
.meas tran f2_rise_ps param='edge_f2_rise*1e12'
.meas tran f2_fall_ps param='edge_f2_fall*1e12'
.meas tran f2b_rise_ps param='edge_f2b_rise*1e12'
.meas tran f2b_fall_ps param='edge_f2b_fall*1e12'
.meas tran f2e_rise_ps param='edge_f2e_rise*1e12'
.meas tran f2e_fall_ps param='edge_f2e_fall*1e12'
.meas tran f2eb_rise_ps param='edge_f2eb_rise*1e12'
.meas tran f2eb_fall_ps param='edge_f2eb_fall*1e12'

* supply current over two whole periods, load gates included
.meas tran supply_avg avg i(vsupply) from=80n to=180n
.meas tran idd_ma param='-supply_avg*1e3'

.end

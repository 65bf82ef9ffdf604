.subckt clkgen clk f1 f1b f1e f1eb f2 f2b f2e vdd vss

* clock buffer
xclock_bar_n clock_bar clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, keeps the clk pin light
xclock_bar_p clock_bar clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice n for even edges
xclock_buffer_n clock_buffer clock_bar vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one nor input
xclock_buffer_p clock_buffer clock_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice n for even edges

* nor latch
* The feedback inputs are the f1 and f2 pins themselves, after the last delay, so that
* neither phase can rise before the other has fallen.
xphase1_clock_n phase1 clock_bar vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pulls down alone
xphase1_feedback_n phase1 f2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pulls down alone
xphase1_clock_p phase1_stack clock_bar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, so four times n
xphase1_feedback_p phase1 f2 phase1_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latest input, nearest the output
xphase2_clock_n phase2 clock_buffer vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pulls down alone
xphase2_feedback_n phase2 f1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pulls down alone
xphase2_clock_p phase2_stack clock_buffer vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, so four times n
xphase2_feedback_p phase2 f1 phase2_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latest input, nearest the output

* f1e and f1eb, ahead of the f1 delay
xearly1_bar_n early1_bar phase1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout of two into the driver
xearly1_bar_p early1_bar phase1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice n for even edges
xf1e_n f1e early1_bar vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.25 pF of gates and wire, now as heavy as f1eb's, so the pair stays in step
xf1e_p f1e early1_bar vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice n for even edges
xearly1_pass_n early1_pass vdd phase1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always-on gate, matches the early1_bar delay
xearly1_pass_p early1_pass vss phase1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ always-on gate, matches the early1_bar delay
xf1eb_n f1eb early1_pass vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.16 pF of gates and wire, wider than f1e to keep the pair in step
xf1eb_p f1eb early1_pass vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice n for even edges

* f1 delay
xdelay1_n delay1 phase1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the f1e lead over f1
xdelay1_p delay1 phase1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for even edges
xlate1_n late1 delay1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharpens the slow delay1 edge
xlate1_p late1 delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n for even edges

* f1 and f1b drivers
xlate1_bar_n late1_bar late1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout of about four into the driver
xlate1_bar_p late1_bar late1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ twice n for even edges
xf1_n f1 late1_bar vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 0.3 pF of input gates and wire
xf1_p f1 late1_bar vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ trimmed against f1b for equal skew on both edges
xlate1_pass_n late1_pass vdd late1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ always-on gate, matches the late1_bar delay
xlate1_pass_p late1_pass vss late1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ always-on gate, matches the late1_bar delay
xf1b_n f1b late1_pass vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=0.15 ad=5.075 as=5.075 pd=35.58 ps=35.58 $ 0.6 pF of input gates and wire
xf1b_p f1b late1_pass vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=0.15 ad=10.15 as=10.15 pd=70.58 ps=70.58 $ twice n for even edges

* f1 and f1b alignment
* This cross-coupled pair pulls the two crossings together at the slow corners. Keep it
* well below the drivers, because a strong pair latches.
xf1b_align_n f1b f1 vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ a fifth of the f1b driver
xf1b_align_p f1b f1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ twice n for even edges
xf1_align_n f1 f1b vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ a quarter of the f1 driver
xf1_align_p f1 f1b vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ twice n for even edges

* f2e, ahead of the f2 delay
xearly2_bar_n early2_bar phase2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout of four into the driver
xearly2_bar_p early2_bar phase2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n for even edges
xf2e_n f2e early2_bar vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.14 pF of next-stage gates and wire
xf2e_p f2e early2_bar vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice n for even edges

* f2 delay
xdelay2_n delay2 phase2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the f2e lead over f2
xdelay2_p delay2 phase2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n for even edges
xlate2_n late2 delay2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharpens the slow delay2 edge
xlate2_p late2 delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n for even edges

* f2 and f2b drivers
xlate2_bar_n late2_bar late2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout of about four into the driver
xlate2_bar_p late2_bar late2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice n for even edges
xf2_n f2 late2_bar vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 170 fF of gates and wire
xf2_p f2 late2_bar vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ trimmed against f2b for equal skew on both edges
xlate2_pass_n late2_pass vdd late2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ always-on gate, matches the late2_bar delay
xlate2_pass_p late2_pass vss late2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ always-on gate, matches the late2_bar delay
xf2b_n f2b late2_pass vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 120 fF of gates and wire
xf2b_p f2b late2_pass vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ twice n for even edges

* f2 and f2b alignment
xf2b_align_n f2b f2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ a fifth of the f2b driver
xf2b_align_p f2b f2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice n for even edges
xf2_align_n f2 f2b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ a quarter of the f2 driver
xf2_align_p f2 f2b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice n for even edges

.ends clkgen

.subckt clkgen clk pd f1 f1b f1e f1eb f2 f2b f2e f2eb vdd vss
* Every short pfet is 0.18 um long: at fast_hot (85 C, 1.9 V) an off pfet_01v8 leaks about
* 29 nA/um at 0.15 um and 0.27 nA/um at 0.18 um, and drives 0.77 times as much, so it is 1.3
* times as wide. The pfets off in standby (f1b, f1eb, f2, f2e and their alignment pairs) would
* otherwise leak about 2.4 uA there. Stages ahead of the drivers are 1.3 times as wide to keep
* their fanout.

* clock buffer, a nor of clk and pd, so that pd high holds clock_bar low, the tracking state, and
* stops the clock's edges at the first gate; pd's pfet sits at vdd, so clk's edges then move no
* charge from vdd
xclock_bar_n clock_bar clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, keeps the clk pin light
xclock_bar_pd_n clock_bar pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds clock_bar low in standby
xclock_bar_pd_p clock_bar_stack pd vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.18 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ two in series, so twice the single pfet
xclock_bar_p clock_bar clk clock_bar_stack vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.18 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ clk nearest the output, the edge that counts
xclock_buffer_n clock_buffer clock_bar vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives one nor input
xclock_buffer_p clock_buffer clock_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.18 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ 2.6 times n at l 0.18, for even edges

* nor latch
* The feedback inputs are the f1 and f2 pins themselves, after the last delay, so that
* neither phase can rise before the other has fallen. The drawn cell adds about 14 fF of
* wiring to each phase node and its stack, which put F2 low to F1 high at 1.70 ns at
* slow_cold against 1.5 ns, so the pfet pairs are three times the single pfet, not twice.
xphase1_clock_n phase1 clock_bar vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ pulls down alone
xphase1_feedback_n phase1 f2 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ pulls down alone
xphase1_clock_p phase1_stack clock_bar vdd vdd sky130_fd_pr__pfet_01v8 w=5.07 l=0.18 ad=1.4703 as=1.4703 pd=10.72 ps=10.72 $ two in series, three times the single pfet for the wiring
xphase1_feedback_p phase1 f2 phase1_stack vdd sky130_fd_pr__pfet_01v8 w=5.07 l=0.18 ad=1.4703 as=1.4703 pd=10.72 ps=10.72 $ latest input, nearest the output, as wide as its partner
xphase2_clock_n phase2 clock_buffer vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ pulls down alone
xphase2_feedback_n phase2 f1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ pulls down alone
xphase2_clock_p phase2_stack clock_buffer vdd vdd sky130_fd_pr__pfet_01v8 w=5.07 l=0.18 ad=1.4703 as=1.4703 pd=10.72 ps=10.72 $ two in series, three times the single pfet for the wiring
xphase2_feedback_p phase2 f1 phase2_stack vdd sky130_fd_pr__pfet_01v8 w=5.07 l=0.18 ad=1.4703 as=1.4703 pd=10.72 ps=10.72 $ latest input, nearest the output, as wide as its partner

* f1e and f1eb, ahead of the f1 delay
xearly1_bar_n early1_bar phase1 vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ fanout of two into the driver
xearly1_bar_p early1_bar phase1 vdd vdd sky130_fd_pr__pfet_01v8 w=6.76 l=0.18 ad=1.96 as=1.96 pd=14.1 ps=14.1 $ 2.6 times n at l 0.18, for even edges
xf1e_n f1e early1_bar vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.25 pF of gates and wire, now as heavy as f1eb's, so the pair stays in step
xf1e_p f1e early1_bar vdd vdd sky130_fd_pr__pfet_01v8 w=10.4 l=0.18 ad=3.016 as=3.016 pd=21.38 ps=21.38 $ 2.6 times n at l 0.18, for even edges
xearly1_pass_n early1_pass vdd phase1 vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ always-on gate, matches the early1_bar delay
xearly1_pass_p early1_pass vss phase1 vdd sky130_fd_pr__pfet_01v8 w=6.76 l=0.18 ad=1.96 as=1.96 pd=14.1 ps=14.1 $ always-on gate, matches the early1_bar delay
xf1eb_n f1eb early1_pass vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.16 pF of gates and wire, wider than f1e to keep the pair in step
xf1eb_p f1eb early1_pass vdd vdd sky130_fd_pr__pfet_01v8 w=20.8 l=0.18 ad=6.032 as=6.032 pd=42.18 ps=42.18 $ 2.6 times n at l 0.18, for even edges

* f1 delay
xdelay1_n delay1 phase1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the f1e lead over f1, 0.5 to offset the drawn wiring on delay1 and late1
xdelay1_p delay1 phase1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2.6 times n at l 0.18, for even edges
xlate1_n late1 delay1 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ sharpens the slow delay1 edge
xlate1_p late1 delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.38 l=0.18 ad=0.9802 as=0.9802 pd=7.34 ps=7.34 $ 2.6 times n at l 0.18, for even edges

* f1 and f1b drivers
xlate1_bar_n late1_bar late1 vss vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ fanout of about four into the driver
xlate1_bar_p late1_bar late1 vdd vdd sky130_fd_pr__pfet_01v8 w=10.14 l=0.18 ad=2.941 as=2.941 pd=20.86 ps=20.86 $ 2.6 times n at l 0.18, for even edges
xf1_n f1 late1_bar vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 0.3 pF of input gates and wire
xf1_p f1 late1_bar vdd vdd sky130_fd_pr__pfet_01v8 w=32.5 l=0.18 ad=9.425 as=9.425 pd=65.58 ps=65.58 $ trimmed against f1b for equal skew on both edges
xlate1_pass_n late1_pass vdd late1 vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.15 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ always-on gate, matches the late1_bar delay
xlate1_pass_p late1_pass vss late1 vdd sky130_fd_pr__pfet_01v8 w=10.14 l=0.18 ad=2.941 as=2.941 pd=20.86 ps=20.86 $ always-on gate, matches the late1_bar delay
xf1b_n f1b late1_pass vss vss sky130_fd_pr__nfet_01v8 w=17.5 l=0.15 ad=5.075 as=5.075 pd=35.58 ps=35.58 $ 0.6 pF of input gates and wire
xf1b_p f1b late1_pass vdd vdd sky130_fd_pr__pfet_01v8 w=45.5 l=0.18 ad=13.19 as=13.19 pd=91.58 ps=91.58 $ 2.6 times n at l 0.18, for even edges

* f1 and f1b alignment
* This cross-coupled pair pulls the two crossings together at the slow corners. Keep it
* well below the drivers, because a strong pair latches.
xf1b_align_n f1b f1 vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ a fifth of the f1b driver
xf1b_align_p f1b f1 vdd vdd sky130_fd_pr__pfet_01v8 w=9.75 l=0.18 ad=2.827 as=2.827 pd=20.08 ps=20.08 $ 2.6 times n at l 0.18, for even edges
xf1_align_n f1 f1b vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ a quarter of the f1 driver
xf1_align_p f1 f1b vdd vdd sky130_fd_pr__pfet_01v8 w=9.75 l=0.18 ad=2.827 as=2.827 pd=20.08 ps=20.08 $ 2.6 times n at l 0.18, for even edges

* f2e, ahead of the f2 delay
xearly2_bar_n early2_bar phase2 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ fanout of four into the driver
xearly2_bar_p early2_bar phase2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.38 l=0.18 ad=0.9802 as=0.9802 pd=7.34 ps=7.34 $ 2.6 times n at l 0.18, for even edges
xf2e_n f2e early2_bar vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.14 pF of next-stage gates and wire
xf2e_p f2e early2_bar vdd vdd sky130_fd_pr__pfet_01v8 w=10.4 l=0.18 ad=3.016 as=3.016 pd=21.38 ps=21.38 $ 2.6 times n at l 0.18, for even edges

* f2 delay
xdelay2_n delay2 phase2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the f2e lead over f2
xdelay2_p delay2 phase2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.85 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2.6 times n at l 0.18, for even edges
xlate2_n late2 delay2 vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ sharpens the slow delay2 edge
xlate2_p late2 delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.38 l=0.18 ad=0.9802 as=0.9802 pd=7.34 ps=7.34 $ 2.6 times n at l 0.18, for even edges

* f2 and f2b drivers
xlate2_bar_n late2_bar late2 vss vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ fanout of about four into the driver
xlate2_bar_p late2_bar late2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.07 l=0.18 ad=1.47 as=1.47 pd=10.72 ps=10.72 $ 2.6 times n at l 0.18, for even edges
xf2_n f2 late2_bar vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 170 fF of gates and wire
xf2_p f2 late2_bar vdd vdd sky130_fd_pr__pfet_01v8 w=13 l=0.18 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ trimmed against f2b for equal skew on both edges
xlate2_pass_n late2_pass vdd late2 vss sky130_fd_pr__nfet_01v8 w=1.95 l=0.15 ad=0.5655 as=0.5655 pd=4.48 ps=4.48 $ always-on gate, matches the late2_bar delay
xlate2_pass_p late2_pass vss late2 vdd sky130_fd_pr__pfet_01v8 w=5.07 l=0.18 ad=1.47 as=1.47 pd=10.72 ps=10.72 $ always-on gate, matches the late2_bar delay
xf2b_n f2b late2_pass vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 120 fF of gates and wire
xf2b_p f2b late2_pass vdd vdd sky130_fd_pr__pfet_01v8 w=18.2 l=0.18 ad=5.278 as=5.278 pd=36.98 ps=36.98 $ 2.6 times n at l 0.18, for even edges

* f2 and f2b alignment
xf2b_align_n f2b f2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ a fifth of the f2b driver
xf2b_align_p f2b f2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.9 l=0.18 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ 2.6 times n at l 0.18, for even edges
xf2_align_n f2 f2b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ a quarter of the f2 driver
xf2_align_p f2 f2b vdd vdd sky130_fd_pr__pfet_01v8 w=3.9 l=0.18 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ 2.6 times n at l 0.18, for even edges

* f2eb, ahead of the f2 delay, the complement of f2e for the next stage's summing-node gates
xearly2_pass_n early2_pass vdd phase2 vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ always-on gate, matches the early2_bar delay
xearly2_pass_p early2_pass vss phase2 vdd sky130_fd_pr__pfet_01v8 w=3.38 l=0.18 ad=0.9802 as=0.9802 pd=7.34 ps=7.34 $ always-on gate, matches the early2_bar delay
xf2eb_n f2eb early2_pass vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as f2e's driver
xf2eb_p f2eb early2_pass vdd vdd sky130_fd_pr__pfet_01v8 w=10.4 l=0.18 ad=3.016 as=3.016 pd=21.38 ps=21.38 $ as f2e's driver

* f2e and f2eb alignment
xf2eb_align_n f2eb f2e vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ a fifth of the driver
xf2eb_align_p f2eb f2e vdd vdd sky130_fd_pr__pfet_01v8 w=2.08 l=0.18 ad=0.6032 as=0.6032 pd=5.32 ps=5.32 $ a fifth of the driver
xf2e_align_n f2e f2eb vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ a fifth of the driver
xf2e_align_p f2e f2eb vdd vdd sky130_fd_pr__pfet_01v8 w=2.08 l=0.18 ad=0.6032 as=0.6032 pd=5.32 ps=5.32 $ a fifth of the driver

.ends clkgen

function known answer: held outputs with known errors, and a far plate that moves as f2e falls
* the test supplies end_error1 to end_error4, the held errors (V) at the end of each hold,
* load_error1 to load_error4, the errors across the next-stage capacitors as f2e falls, and cm,
* the output common mode up to the end of the first measured hold

vvcm vcm 0 0.9

* the bench's four levels in its order
vsigp sigp vcm pwl(0 0 580n 0 581n 0.3 630n 0.3 631n -0.3 680n -0.3 681n 0.15 730n 0.15
+ 731n -0.15)
vsign sign vcm pwl(0 0 580n 0 581n -0.3 630n -0.3 631n 0.3 680n 0.3 681n -0.15 730n -0.15
+ 731n 0.15)

* each level with its end error, held from 45 ns to 94 ns after the level is applied
vheld held 0 pwl(0 -2m 625n -2m 626n {0.6 + end_error1} 675n {0.6 + end_error1}
+ 676n {-0.6 + end_error2} 725n {-0.6 + end_error2} 726n {0.3 + end_error3}
+ 775n {0.3 + end_error3} 776n {-0.3 + end_error4})

vcmoff cmref vcm pwl(0 {cm} 675n {cm} 676n 0)
eoutp outp cmref held 0 0.5
eoutn outn cmref held 0 -0.5

* next-stage switch, f2e crosses 0.2 V falling at 49.19 ns in each period
vf2e f2e 0 pulse(0 1.8 26n 0.1n 0.1n 23n 50n)

* far plates, moved for the last 9.5 ns before f2e falls so that the voltage across the
* capacitors carries the load error in place of the end error
vfar far 0 pwl(0 0 640n 0 640.1n {end_error1 - load_error1} 649.5n {end_error1 - load_error1}
+ 649.6n 0 690n 0 690.1n {end_error2 - load_error2} 699.5n {end_error2 - load_error2}
+ 699.6n 0 740n 0 740.1n {end_error3 - load_error3} 749.5n {end_error3 - load_error3}
+ 749.6n 0 790n 0 790.1n {end_error4 - load_error4} 799.5n {end_error4 - load_error4}
+ 799.6n 0)
efarp farp cmref far 0 0.5
efarn farn cmref far 0 -0.5

* supply, 3 mA until 599 ns and 1.25 mA from 600 ns
vdd vdd 0 1.8
iload vdd 0 pwl(0 3m 599n 3m 600n 1.25m)

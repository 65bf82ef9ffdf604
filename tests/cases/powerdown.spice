powerdown known answer: a standby current into the vdd pin, then held outputs with known errors
* the test replaces vheld with each sample's held difference and vfar with each sample's error
* across the next-stage capacitors less its end error; f2e pulses only after pd falls at 310 ns

* vdd pin, 37 nA until 270 ns and 1 mA from 280 ns
vdd vdd 0 1.8
vidd vdd vdd_pin 0
iload vdd_pin 0 pwl(0 37n 270n 37n 280n 1m)

* vcm, 0.2 nA drawn in standby
vvcm vcm 0 0.9
ivcm vcm 0 0.2n

* the bench's levels
vsigp sigp vcm pwl(0 0 280n 0 281n 0.3 330n 0.3 331n -0.3 380n -0.3 381n 0.15 430n 0.15 431n -0.15
+ 480n -0.15 481n 0.3 530n 0.3 531n -0.3 580n -0.3 581n 0.15 630n 0.15 631n -0.15
+ 680n -0.15 681n 0.3 730n 0.3 731n -0.3 780n -0.3 781n 0.15 830n 0.15 831n -0.15
+ 880n -0.15 881n 0.3 930n 0.3 931n -0.3 980n -0.3 981n 0.15 1030n 0.15 1031n -0.15
+ 1080n -0.15 1081n 0.3 1130n 0.3 1131n -0.3 1180n -0.3 1181n 0.15 1230n 0.15 1231n -0.15
+ 1280n -0.15 1281n 0.3 1330n 0.3 1331n -0.3)
esign sign vcm sigp vcm -1

* held difference and far plates, replaced by the test
vheld held 0 0
vfar far 0 0
eoutp outp vcm held 0 0.5
eoutn outn vcm held 0 -0.5
efarp farp vcm far 0 0.5
efarn farn vcm far 0 -0.5

* f2e crosses 0.2 V falling at about 349.2 ns and every 50 ns after
vf2e f2e 0 pulse(0 1.8 326n 0.1n 0.1n 23n 50n)

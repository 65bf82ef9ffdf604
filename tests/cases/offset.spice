offset known answer: two held values about a known mean, and other values around them
* the test supplies held1 and held2 (V), the differential outputs at the ends of the two measured
* holds, and cm, the output common mode up to the end of the first measured hold

vvcm vcm 0 0.9
vsigp sigp vcm 0
vsign sign vcm 0

* the holds before and after the two measured ones hold 5 mV and -3 mV
vheld held 0 pwl(0 5m 625n 5m 626n {held1} 675n {held1} 676n {held2} 725n {held2} 726n -3m)

vcmoff cmref vcm pwl(0 {cm} 675n {cm} 676n 0)
eoutp outp cmref held 0 0.5
eoutn outn cmref held 0 -0.5

transfer known answer: held output of a known gain and bow, stepped at each hold
* the test supplies gain, bow (V/V2) and cm, the output common mode until the end of the first
* measured hold (zero after it)
.func held(x) {gain*x + bow*x*x}

vvcm vcm 0 0.9

* the bench's nine levels in its order
vsigp sigp vcm pwl(0 0 630n 0 631n 0.3 680n 0.3 681n -0.225 730n -0.225 731n 0.15 780n 0.15
+ 781n -0.3 830n -0.3 831n 0.225 880n 0.225 881n -0.075 930n -0.075 931n 0.075 980n 0.075
+ 981n -0.15)
vsign sign vcm pwl(0 0 630n 0 631n -0.3 680n -0.3 681n 0.225 730n 0.225 731n -0.15 780n -0.15
+ 781n 0.3 830n 0.3 831n -0.225 880n -0.225 881n 0.075 930n 0.075 931n -0.075 980n -0.075
+ 981n 0.15)

* each level is held from 45 ns to 94 ns after it is applied, across the end of the hold that
* the bench reads
vheld held 0 pwl(0 {held(0)} 675n {held(0)} 676n {held(0.6)} 725n {held(0.6)}
+ 726n {held(-0.45)} 775n {held(-0.45)} 776n {held(0.3)} 825n {held(0.3)} 826n {held(-0.6)}
+ 875n {held(-0.6)} 876n {held(0.45)} 925n {held(0.45)} 926n {held(-0.15)} 975n {held(-0.15)}
+ 976n {held(0.15)} 1025n {held(0.15)} 1026n {held(-0.3)})

* outputs about vcm
vcmoff cmref vcm pwl(0 {cm} 675n {cm} 676n 0)
eoutp outp cmref held 0 0.5
eoutn outn cmref held 0 -0.5

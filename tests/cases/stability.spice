stability known answer: a two-pole loop with the probes, keepers and sources of the loop fixture
* the test supplies gd and gc, the differential and common-mode transconductances in tracking,
* hold_d and hold_c, their factors in hold, and slope, their change (1/V) with vsigp's dc value
* op_cm and op_diff are offsets that the operating points see and the transient does not, and
* op_hold_only = 1 keeps them out of the operating points in tracking

vdd vdd 0 1.8
vvcm vcm 0 0.9
vcmc cmc 0 0.74
vclk clk 0 pulse(1.8 0 25n 0.2n 0.2n 24.8n 50n)
vsigp sigp vcm dc 0 ac 0
vsign sign vcm dc 0 ac 0

* offsets at t = 0 only, which is where the operating point reads a pwl
voffc offc 0 pwl(0 {op_cm} 1n 0)
voffd offd 0 pwl(0 {op_diff} 1n 0)
boffc cm_offset 0 v = v(offc)*(1 - {op_hold_only}*v(clk)/v(vdd))
boffd diff_offset 0 v = v(offd)*(1 - {op_hold_only}*v(clk)/v(vdd))

* transconductances, set by the input leg and by the clock level
bgd gdiff 0 v = {gd}*(1 + {slope}*(v(sigp) - v(vcm)))*(1 + ({hold_d} - 1)*(1 - v(clk)/v(vdd)))
bgc gcommon 0 v = {gc}*(1 + {slope}*(v(sigp) - v(vcm)))*(1 + ({hold_c} - 1)*(1 - v(clk)/v(vdd)))

* amplifier, 20k and 8 pF on each output
bop otap vcm i = v(gdiff)*((v(xp) - v(xn))/2 + v(diff_offset)/2)
+ + v(gcommon)*((v(xp) + v(xn))/2 - v(vcm) + v(cm_offset))
bon otan vcm i = -v(gdiff)*((v(xp) - v(xn))/2 + v(diff_offset)/2)
+ + v(gcommon)*((v(xp) + v(xn))/2 - v(vcm) + v(cm_offset))
rop otap vcm 20k
ron otan vcm 20k
cop otap vcm 8p
con otan vcm 8p

* probes as in the fixture
vampp otap jp dc 0
vampn otan jn dc 0
veinjp outp jp dc 0 ac 0
veinjn outn jn dc 0 ac 0
iinjp 0 jp dc 0 ac 0
iinjn 0 jn dc 0 ac 0

* load, 20k and 8 pF on each output
rlp outp vcm 20k
rln outn vcm 20k
clp outp vcm 8p
cln outn vcm 8p

* feedback through a buffer and a 1 ns pole
efbp fbp vcm outp vcm 1
efbn fbn vcm outn vcm 1
rfp fbp xp 1k
rfn fbn xn 1k
cfp xp vcm 1p
cfn xn vcm 1p

* sampling plates at the fixture's inner names
.subckt sampler vcm
vplatep plate_p vcm 0.1
vplaten plate_n vcm -0.1
.ends
.subckt ring vcm
xsampler vcm sampler
.ends
xring vcm ring

* keepers as in the fixture
rksp outp ksp 1e15
vksp ksp cmc dc 0
rksn outn ksn 1e15
vksn ksn cmc dc 0
rkcp xring.xsampler.plate_p kcp 1e15
vkcp kcp xn dc 0
rkcn xring.xsampler.plate_n kcn 1e15
vkcn kcn xp dc 0

neesa transfer: nine dc levels from -0.6 to +0.6 V at 20 MS/s, alternating in sign
.include benches/fixture.spice

* level k is applied at 50k - 20 ns, inside the hold before its tracking phase
* the order 0, +0.6, -0.45, +0.3, -0.6, +0.45, -0.15, +0.15, -0.3 alternates in sign, so that the
* previous sample's share of each held value does not fold into the fitted line
vsigp sigp vcm pwl(0 0 630n 0 631n 0.3 680n 0.3 681n -0.225 730n -0.225 731n 0.15 780n 0.15 781n -0.3 830n -0.3 831n 0.225 880n 0.225 881n -0.075 930n -0.075 931n 0.075 980n 0.075 981n -0.15)
vsign sign vcm pwl(0 0 630n 0 631n -0.3 680n -0.3 681n 0.225 730n 0.225 731n -0.15 780n -0.15 781n 0.3 830n 0.3 831n -0.225 880n -0.225 881n 0.075 930n 0.075 931n -0.075 980n -0.075 981n 0.15)

* start at the common mode so the cmfb needs no start-up
.ic v(outp)=0.9 v(outn)=0.9 v(xdut.xp)=0.9 v(xdut.xn)=0.9 v(xdut.cmc)=0.74

.tran 0.1n 1050n
.save v(vcm) v(outp) v(outn) v(sigp) v(sign)

.control
* the lead-in takes the solver's own steps; from 5 ns before the first measured sampling edge on,
* the 0.1 ns limit, because each level's held value is made there and a coarse step through the
* holds moved a held value by 30 uV; delete all clears the stop, which would otherwise fire again
set nostepsizelimit
stop when time > 620n
run
unset nostepsizelimit
delete all
resume
let outd = v(outp) - v(outn)
let outcm = (v(outp) + v(outn))/2 - v(vcm)
let ind = v(sigp) - v(sign)

* common mode at the first measured hold must be within 20 mV of vcm
meas tran cm_first find outcm at=649.9n
let cm_gate_ramp = (time - 1n) * (0.02 - abs(cm_first))
meas tran cm_valid when cm_gate_ramp=1e-15 rise=1

* end of each hold, and the input it tracked
meas tran y0 find outd at=649.9n
meas tran y1 find outd at=699.9n
meas tran y2 find outd at=749.9n
meas tran y3 find outd at=799.9n
meas tran y4 find outd at=849.9n
meas tran y5 find outd at=899.9n
meas tran y6 find outd at=949.9n
meas tran y7 find outd at=999.9n
meas tran y8 find outd at=1049.9n
meas tran x0 find ind at=620n
meas tran x1 find ind at=670n
meas tran x2 find ind at=720n
meas tran x3 find ind at=770n
meas tran x4 find ind at=820n
meas tran x5 find ind at=870n
meas tran x6 find ind at=920n
meas tran x7 find ind at=970n
meas tran x8 find ind at=1020n

* least-squares line
let x = vector(9)
let y = vector(9)
let x[0] = x0
let x[1] = x1
let x[2] = x2
let x[3] = x3
let x[4] = x4
let x[5] = x5
let x[6] = x6
let x[7] = x7
let x[8] = x8
let y[0] = y0
let y[1] = y1
let y[2] = y2
let y[3] = y3
let y[4] = y4
let y[5] = y5
let y[6] = y6
let y[7] = y7
let y[8] = y8
let slope = (mean(x*y) - mean(x)*mean(y)) / (mean(x*x) - mean(x)*mean(x))
let intercept = mean(y) - slope*mean(x)
let residual = y - slope*x - intercept

let gain_error_pct = 100*abs(slope - 1) + 0*cm_valid
let inl_mv = 1000*vecmax(abs(residual)) + 0*cm_valid
let intercept_mv = 1000*intercept
let cm_first_mv = 1000*cm_first
print gain_error_pct inl_mv intercept_mv cm_first_mv

* the nine levels for the datasheet, written to the run folder
* wrdata pads a short vector to the length of its plot's scale with stray memory, so the levels
* are copied into a plot of their own first
set levels_plot = $curplot
setplot new
let level = vector(9)
let x = {$levels_plot}.x
let y = {$levels_plot}.y
let residual = {$levels_plot}.residual
set wr_singlescale
set wr_vecnames
wrdata transfer_levels.txt x y residual
.endc
.end

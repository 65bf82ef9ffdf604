neesa model blocks: 20 MS/s levels, settled levels, ramps, steps, tracking delay against level
.include benches/fixture_loop.spice

* tracked charge probe, noiseless: (plate_p - xn) - (plate_n - xp)
etrack_p track_p 0 xring.xsampler.plate_p xn 1
etrack track track_p xp xring.xsampler.plate_n 1

* the tracking phase as a guess for the frozen operating points: without it one of the thirteen
* at slow_hot lands with f1 low and f1e high, a state the clock generator never takes
.nodeset v(f1)={vdd} v(f1b)=0 v(xring.f1e)={vdd} v(xring.f1eb)=0 v(f2)=0 v(f2b)={vdd}

.save v(f1) v(f1b) v(f2b) v(xring.f1eb) v(vdd) v(vcm) v(clk) v(sigp) v(sign) v(outp) v(outn) v(cmc) v(xring.f1e) v(f2) v(f2e) v(track)

.control
* clock and input waveforms come from benches/model.py, which writes them below this line

let index = 0
let count = length(levels)

* the transient comes from benches/model.py too, which writes it below this line
linearize v(vdd) v(vcm) v(clk) v(sigp) v(sign) v(outp) v(outn) v(xring.f1e) v(f2) v(f2e) v(track)
let held = v(outp) - v(outn)
let input = v(sigp) - v(sign)
let common = (v(outp) + v(outn))/2 - v(vcm)
let clock = v(clk)
let f1e = v(xring.f1e)
let f2 = v(f2)
let f2e_phase = v(f2e)
let supply = v(vdd)
let tracked = v(track)
set wr_singlescale
set wr_vecnames
wrdata transient.txt held input common clock f1e f2 f2e_phase supply tracked
setplot tran1
let sense_p_wave = v(outp) - v(cmc)
let sense_n_wave = v(outn) - v(cmc)
let common_wave = (v(outp) + v(outn))/2 - v(vcm)
let difference_wave = v(outp) - v(outn)
meas tran sense_p find sense_p_wave at=$&const.freeze_time
meas tran sense_n find sense_n_wave at=$&const.freeze_time
meas tran freeze_common find common_wave at=$&const.freeze_time
meas tran freeze_difference find difference_wave at=$&const.freeze_time
meas tran vdd_level find v(vdd) at=$&const.freeze_time

* clock frozen in tracking, sense capacitors kept at their voltage at the freeze instant
alter @vclk[pwl] = [ 0 $&vdd_level 1 $&vdd_level ]
alter vksp dc = $&sense_p
alter vksn dc = $&sense_n
alter rksp 1e9
alter rksn 1e9
alter vsigp ac = 0.5
alter vsign ac = -0.5

* tracking delay from the phase of the tracked charge at each input level
while const.index < const.count
  let half = const.levels[const.index]/2
  alter vsigp dc = $&half
  let half = -half
  alter vsign dc = $&half
  op
  let op_common = (v(outp) + v(outn))/2 - v(vcm) - tran1.freeze_common
  let op_difference = v(outp) - v(outn) - tran1.freeze_difference
  let level = v(sigp) - v(sign)
  let f1_level = v(f1)/v(vdd)
  let f1b_level = v(f1b)/v(vdd)
  let f1e_level = v(xring.f1e)/v(vdd)
  let f2_level = v(f2)/v(vdd)
  set tag = "$&const.index"
  set name = op_{$tag}.txt
  wrdata $name level op_common op_difference f1_level f1b_level f1e_level f2_level
  ac lin 1 $&const.probe_frequency $&const.probe_frequency
  let transfer = v(track)/(v(sigp) - v(sign))
  let transfer_real = real(transfer)
  let transfer_imag = imag(transfer)
  set name = ac_{$tag}.txt
  wrdata $name transfer_real transfer_imag
  let const.index = const.index + 1
end

* further runs come from benches/model.py, which writes them below this line
.endc
.end

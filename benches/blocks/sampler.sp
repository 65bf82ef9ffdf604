sampler block bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 vcm=0.9
.include ../../circuits/sampler.spice

vsupply vdd 0 {vdd}

* gate resistance, every gate closed
* each source sits on a terminal that only the gate under test reaches, with its far side 1 mV up
vlevel level 0 {vcm}
vinp inp level 0
vplate_p xon.plate_p level 1m ac 1
voutp outp level 0
vxn xn level 0 ac 0
vinn inn level 1m
vplate_n xon.plate_n level 1m ac 1
voutn outn level 0
vxp xp level 1m ac 0
xon inp inn xp xn outp outn vdd 0 vdd 0 vdd 0 vdd 0 sampler

* parasitics, every gate open
* plates and summing nodes move together, so the sampling capacitors carry no current
vcommon common 0 {vcm}
vplate_p_off xoff.plate_p common 0 ac 1
vplate_n_off xoff.plate_n common 0 ac 1
vxn_off xn_off common 0 ac 1
vxp_off xp_off common 0 ac 1
xoff common common xp_off xn_off common common 0 vdd 0 vdd 0 vdd vdd 0 sampler

* output load in hold
voutp_hold outp_hold common 0 ac 1
voutn_hold outn_hold common 0 ac 1
vxn_hold xn_hold common 0 ac 1
vxp_hold xp_hold common 0 ac 1
xhold common common xp_hold xn_hold outp_hold outn_hold 0 vdd 0 vdd vdd 0 vdd 0 sampler

* output load in tracking
voutp_track outp_track common 0 ac 1
voutn_track outn_track common 0 ac 1
vxn_track xn_track common 0 ac 1
vxp_track xp_track common 0 ac 1
xtrack common common xp_track xn_track outp_track outn_track vdd 0 vdd 0 0 vdd vdd 0 sampler

* feedback gate release
* cota stands in for the amplifier gates and is set so that each summing node carries 1.15 pF
vf1e f1e 0 pwl(0 {vdd} 1n {vdd} 1.2n 0)
vf1eb f1eb 0 pwl(0 0 1n 0 1.2n {vdd})
cota_n xn_release 0 130f
cota_p xp_release 0 130f
xrelease common common xp_release xn_release common common vdd 0 f1e f1eb 0 vdd vdd 0 sampler

* clock loads
* each line switches once, with its complement, while every signal node is held at vcm
vload_f1 load_f1 0 pwl(0 0 2n 0 2.2n {vdd})
vload_f1b load_f1b 0 pwl(0 {vdd} 2n {vdd} 2.2n 0)
vload_f1e load_f1e 0 pwl(0 0 3n 0 3.2n {vdd})
vload_f1eb load_f1eb 0 pwl(0 {vdd} 3n {vdd} 3.2n 0)
vload_f2 load_f2 0 pwl(0 0 4n 0 4.2n {vdd})
vload_f2b load_f2b 0 pwl(0 {vdd} 4n {vdd} 4.2n 0)
vplate_p_load xload.plate_p common 0
vplate_n_load xload.plate_n common 0
xload common common common common common common load_f1 load_f1b load_f1e load_f1eb load_f2 load_f2b vdd 0 sampler

.control
set num_threads=1

* resistance
dc vlevel 0.6 1.2 0.01
let ron_input = abs(1m/i(vinp))
let ron_flip = abs(1m/i(vplate_n))
let ron_feedback = abs(1m/i(vxp))
let ron_input_0v6_ohm = ron_input[0]
let ron_input_0v9_ohm = ron_input[30]
let ron_input_1v2_ohm = ron_input[60]
let ron_input_max_ohm = vecmax(ron_input)
let ron_flip_0v6_ohm = ron_flip[0]
let ron_flip_0v9_ohm = ron_flip[30]
let ron_flip_1v2_ohm = ron_flip[60]
let ron_flip_max_ohm = vecmax(ron_flip)
let ron_feedback_0v6_ohm = ron_feedback[0]
let ron_feedback_0v9_ohm = ron_feedback[30]
let ron_feedback_1v2_ohm = ron_feedback[60]
echo "ron_input_0v6_ohm = $&ron_input_0v6_ohm"
echo "ron_input_0v9_ohm = $&ron_input_0v9_ohm"
echo "ron_input_1v2_ohm = $&ron_input_1v2_ohm"
echo "ron_input_max_ohm = $&ron_input_max_ohm"
echo "ron_flip_0v6_ohm = $&ron_flip_0v6_ohm"
echo "ron_flip_0v9_ohm = $&ron_flip_0v9_ohm"
echo "ron_flip_1v2_ohm = $&ron_flip_1v2_ohm"
echo "ron_flip_max_ohm = $&ron_flip_max_ohm"
echo "ron_feedback_0v6_ohm = $&ron_feedback_0v6_ohm"
echo "ron_feedback_0v9_ohm = $&ron_feedback_0v9_ohm"
echo "ron_feedback_1v2_ohm = $&ron_feedback_1v2_ohm"

* capacitance at 1 MHz
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let cs_p_pf = abs(imag(i(vxn)))/omega*1e12
let cs_n_pf = abs(imag(i(vxp)))/omega*1e12
let cpar_xn_ff = abs(imag(i(vxn_off)))/omega*1e15
let cpar_xp_ff = abs(imag(i(vxp_off)))/omega*1e15
let cpar_plate_p_ff = abs(imag(i(vplate_p_off)))/omega*1e15
let cload_hold_p_ff = abs(imag(i(voutp_hold)))/omega*1e15
let cload_track_p_ff = abs(imag(i(voutp_track)))/omega*1e15
let ctotal_xn_pf = cs_p_pf + cpar_xn_ff/1000
echo "cs_p_pf = $&cs_p_pf"
echo "cs_n_pf = $&cs_n_pf"
echo "cpar_xn_ff = $&cpar_xn_ff"
echo "cpar_xp_ff = $&cpar_xp_ff"
echo "cpar_plate_p_ff = $&cpar_plate_p_ff"
echo "cload_hold_p_ff = $&cload_hold_p_ff"
echo "cload_track_p_ff = $&cload_track_p_ff"
echo "ctotal_xn_pf = $&ctotal_xn_pf"

* injection and clock loads
* cota is held at 1 fF or more where the high MIM corner alone passes 1.15 pF
let cota_value = 1.15e-12 - ctotal_xn_pf*1e-12
if cota_value < 1e-15
  let cota_value = 1e-15
end
let ctotal_release = ctotal_xn_pf*1e-12 + cota_value
set ctotal_release = $&ctotal_release
alter cota_n = $&cota_value
alter cota_p = $&cota_value
tran 5p 6n
let last = length(time) - 1
let xn_level = v(xn_release)
let f1e_charge_fc = (xn_level[last] - xn_level[0])*$ctotal_release*1e15
let f1e_step_mv = f1e_charge_fc/1.15
echo "f1e_charge_fc = $&f1e_charge_fc"
echo "f1e_step_mv = $&f1e_step_mv"

* each clock source switches once, so the integral of its current is the charge of one edge
let vsupply = v(vdd)[0]
set unit = _ff
foreach line f1 f1b f1e f1eb f2 f2b
  let charge = integ(i(vload_$line))
  let cgate = abs(charge[last])/vsupply*1e15
  echo "cgate_$line$unit = $&cgate"
end
.endc

.end

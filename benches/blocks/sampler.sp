sampler block bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 vcm=0.9
.include ../../circuits/sampler.spice

vsupply vdd 0 {vdd}

* gate resistance, every gate closed
* each source sits on a terminal that only the gate under test reaches, and the far side is 1 mV up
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
vcm_off common 0 {vcm}
vplate_p_off xoff.plate_p common 0 ac 1
vplate_n_off xoff.plate_n common 0 ac 1
vxn_off xn_off common 0 ac 1
vxp_off xp_off common 0 ac 1
xoff common common xp_off xn_off common common 0 vdd 0 vdd 0 vdd vdd 0 sampler

* load on the outputs in hold
vouthold_p outp_hold common 0 ac 1
vouthold_n outn_hold common 0 ac 1
vxnhold xn_hold common 0 ac 1
vxphold xp_hold common 0 ac 1
xhold common common xp_hold xn_hold outp_hold outn_hold 0 vdd 0 vdd vdd 0 vdd 0 sampler

* feedback gate release
* cota stands in for the amplifier gates and is set so that xn carries 1.15 pF in all
vf1e f1e 0 pwl(0 {vdd} 1n {vdd} 1.2n 0)
vf1eb f1eb 0 pwl(0 0 1n 0 1.2n {vdd})
cota_n xn_inj 0 130f
cota_p xp_inj 0 130f
xinj common common xp_inj xn_inj common common vdd 0 f1e f1eb 0 vdd vdd 0 sampler

* clock loads
* each pair of lines switches on its own edge while every signal node is held at vcm
vf1 f1 0 pwl(0 0 5n 0 5.2n {vdd})
vf1b f1b 0 pwl(0 {vdd} 5n {vdd} 5.2n 0)
vf1e_clock f1e_clock 0 pwl(0 0 6n 0 6.2n {vdd})
vf1eb_clock f1eb_clock 0 pwl(0 {vdd} 6n {vdd} 6.2n 0)
vf2 f2 0 pwl(0 0 7n 0 7.2n {vdd})
vf2b f2b 0 pwl(0 {vdd} 7n {vdd} 7.2n 0)
vplate_p_clock xclock.plate_p common 0
vplate_n_clock xclock.plate_n common 0
xclock common common common common common common f1 f1b f1e_clock f1eb_clock f2 f2b vdd 0 sampler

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
let cload_hold_p_ff = abs(imag(i(vouthold_p)))/omega*1e15
let ctotal_xn_pf = cs_p_pf + cpar_xn_ff/1000
let cota_value = 1.15e-12 - ctotal_xn_pf*1e-12
echo "cs_p_pf = $&cs_p_pf"
echo "cs_n_pf = $&cs_n_pf"
echo "cpar_xn_ff = $&cpar_xn_ff"
echo "cpar_xp_ff = $&cpar_xp_ff"
echo "cpar_plate_p_ff = $&cpar_plate_p_ff"
echo "cload_hold_p_ff = $&cload_hold_p_ff"
echo "ctotal_xn_pf = $&ctotal_xn_pf"

* injection and clock loads
alter cota_n = $&cota_value
alter cota_p = $&cota_value
tran 5p 8n
meas tran xn_before find v(xn_inj) at=0.95n
meas tran xn_after find v(xn_inj) at=3n
meas tran charge_f1 integ i(vf1) from=4.9n to=5.9n
meas tran charge_f1b integ i(vf1b) from=4.9n to=5.9n
meas tran charge_f1e integ i(vf1e_clock) from=5.9n to=6.9n
meas tran charge_f1eb integ i(vf1eb_clock) from=5.9n to=6.9n
meas tran charge_f2 integ i(vf2) from=6.9n to=7.9n
meas tran charge_f2b integ i(vf2b) from=6.9n to=7.9n
let f1e_step_mv = (xn_after - xn_before)*1000
let f1e_charge_fc = f1e_step_mv*1.15
let vsupply = v(vdd)[0]
let cgate_f1_ff = abs(charge_f1)/vsupply*1e15
let cgate_f1b_ff = abs(charge_f1b)/vsupply*1e15
let cgate_f1e_ff = abs(charge_f1e)/vsupply*1e15
let cgate_f1eb_ff = abs(charge_f1eb)/vsupply*1e15
let cgate_f2_ff = abs(charge_f2)/vsupply*1e15
let cgate_f2b_ff = abs(charge_f2b)/vsupply*1e15
echo "f1e_step_mv = $&f1e_step_mv"
echo "f1e_charge_fc = $&f1e_charge_fc"
echo "cgate_f1_ff = $&cgate_f1_ff"
echo "cgate_f1b_ff = $&cgate_f1b_ff"
echo "cgate_f1e_ff = $&cgate_f1e_ff"
echo "cgate_f1eb_ff = $&cgate_f1eb_ff"
echo "cgate_f2_ff = $&cgate_f2_ff"
echo "cgate_f2b_ff = $&cgate_f2b_ff"
.endc

.end

sampler capacitance in tracking, p side against n side

* supplies and phases, tracking held by dc levels
vsupply vdd 0 {vdd}
vf1 f1 0 {vdd}
vf1e f1e 0 {vdd}
vf2b f2b 0 {vdd}
vf1b f1b 0 0
vf1eb f1eb 0 0
vf2 f2 0 0

* inputs at vcm with opposite ac drive through 100 ohm
vsrcp srcp 0 dc {vcm} ac 1
vsrcn srcn 0 dc {vcm} ac 1 180
rsrcp srcp inp 100
rsrcn srcn inn 100

* outputs held at vcm, so each source carries its side's capacitor current
voutp outp 0 {vcm}
voutn outn 0 {vcm}

xdut inp inn xp xn outp outn f1 f1b f1e f1eb f2 f2b vdd 0 sampler

.ac lin 1 1meg 1meg
.save i(voutp) i(voutn)

.control
run
let cs_p_pf = 1e12*imag(i(voutp))/(2*pi*1e6)
let cs_n_pf = -1e12*imag(i(voutn))/(2*pi*1e6)
let cs_mismatch_ff = 1000*(cs_p_pf - cs_n_pf)
print cs_p_pf cs_n_pf cs_mismatch_ff
.endc
.end

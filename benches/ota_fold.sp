ota folding-node pole: current gain from the folding node to the output, outputs held
* the pmos cascode passes the folding node's small-signal current to its output with a gain of
* gm/(gm + gds + s Cfold), so the -3 dB point of i(out)/i(fold) is the folding-node pole

* supplies and bias
vsupply vdd 0 {vdd}
iref vdd iref 10u
xbias iref 0 vbn vbnc vbp vbpc vbcm vdd 0 bias

* inputs at vcm, outputs held at vcm by 0 V sources that read the output current, cmc at nominal
vinp inp 0 {vcm}
vinn inn 0 {vcm}
voutp outp 0 {vcm}
voutn outn 0 {vcm}
xota inp inn outp outn vbcm vbn vbnc vbp vbpc vdd 0 ota

* unit ac current into the folding node of the outp side
ifold xota.foldp 0 dc 0 ac 1

.control
ac dec 40 1meg 100g
let transfer = abs(i(voutp))
let low = transfer[0]
let edge = transfer/low
meas ac fold_pole_hz when edge=0.7071 fall=1
print low fold_pole_hz
.endc
.end

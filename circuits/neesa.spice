* neesa track-and-hold, one channel
.subckt neesa inp inn outp outn clk pd f1 f1b f2 f2b f2e f2eb iref vcm vdd vss
xring inp inn outp outn xp xn cmc vbn vbnc vbp vbpc clk pd f1 f1b f2 f2b f2e f2eb iref vcm vdd vss neesa_ring
xota xp xn outp outn cmc vbn vbnc vbp vbpc vdd vss ota
.ends neesa

* everything around the ota, so that loop probes can sit on the ota outputs
.subckt neesa_ring inp inn outp outn xp xn cmc vbn vbnc vbp vbpc clk pd f1 f1b f2 f2b f2e f2eb iref vcm vdd vss
xclkgen clk pd f1 f1b f1e f1eb f2 f2b f2e f2eb vdd vss clkgen
xbias iref pd vbn vbnc vbp vbpc vbcm vdd vss bias
xcmfb outp outn cmc vcm vbcm f1 f1b f2 f2b pd vdd vss cmfb
xsampler inp inn xp xn outp outn f1 f1b f1e f1eb f2 f2b vdd vss sampler
.ends neesa_ring

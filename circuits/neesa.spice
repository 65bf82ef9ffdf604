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

* wire loads
cwxp xp vss 5f $ wire load, sampler to ota, equal on both summing nodes
cwxn xn vss 5f $ wire load
cwoutp outp vss 15f $ wire load, ota to sampler and load
cwoutn outn vss 15f $ wire load
cwf1 f1 vss 20f $ wire load, clock lines across the cell
cwf1b f1b vss 20f $ wire load
cwf1e f1e vss 10f $ wire load
cwf1eb f1eb vss 10f $ wire load
cwf2 f2 vss 20f $ wire load
cwf2b f2b vss 20f $ wire load
cwf2e f2e vss 10f $ wire load, to the cell edge
cwf2eb f2eb vss 10f $ wire load, to the cell edge
cwvbn vbn vss 10f $ wire load, bias lines
cwvbnc vbnc vss 10f $ wire load
cwvbp vbp vss 10f $ wire load
cwvbpc vbpc vss 10f $ wire load
cwvbcm vbcm vss 10f $ wire load
.ends neesa_ring

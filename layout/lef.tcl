# abstract of the macro for placement: every labelled port with its direction and use
gds readonly true
gds read build/gds/neesa.gds
load neesa
select top cell
port makeall

# labels that the testbenches set, which are not ports
foreach net {xp xn cmc} {
  port $net remove
}

foreach net {inp inn clk pd iref vcm} {
  port $net class input
  port $net use signal
}
foreach net {outp outn f1 f1b f2 f2b f2e f2eb} {
  port $net class output
  port $net use signal
}
port vdd class inout
port vdd use power
port vss class inout
port vss use ground

lef write build/lef/neesa.lef -hide
quit -noprompt

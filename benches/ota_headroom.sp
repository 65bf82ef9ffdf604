ota headroom: vds - vdsat of every device with the outputs held 0.3 V either side of vcm

* supplies and bias
vsupply vdd 0 {vdd}
iref vdd iref 10u
xbias iref 0 vbn vbnc vbp vbpc vbcm vdd 0 bias

* inputs at vcm, outputs held apart, cmc at its nominal
vinp inp 0 {vcm}
vinn inn 0 {vcm}
voutp outp 0 {vcm + 0.3}
voutn outn 0 {vcm - 0.3}
xota inp inn outp outn vbcm vbn vbnc vbp vbpc vdd 0 ota

.control
op
* one line a device and output polarity, then the least margin over all of them
set least = 10000
foreach polarity 1 -1
  if $polarity < 0
    let output_low = v(outn)
    let output_high = v(outp)
    alter voutp dc = $&output_low
    alter voutn dc = $&output_high
    op
  end
  foreach device xtail.msky130_fd_pr__nfet_01v8 xinp.msky130_fd_pr__nfet_01v8_lvt xinn.msky130_fd_pr__nfet_01v8_lvt xsrcp.msky130_fd_pr__pfet_01v8 xsrcn.msky130_fd_pr__pfet_01v8 xpcp.msky130_fd_pr__pfet_01v8 xpcn.msky130_fd_pr__pfet_01v8 xncp.msky130_fd_pr__nfet_01v8 xncn.msky130_fd_pr__nfet_01v8 xsnp.msky130_fd_pr__nfet_01v8 xsnn.msky130_fd_pr__nfet_01v8
    let vds = abs(@m.xota.{$device}[vds])
    let vdsat = abs(@m.xota.{$device}[vdsat])
    let margin_mv = 1000*(vds - vdsat)
    let id_ua = 1e6*abs(@m.xota.{$device}[id])
    echo outp_high $polarity $device
    print vds vdsat margin_mv id_ua
    if margin_mv < $least
      set least = "$&margin_mv"
    end
  end
end
let least_margin_mv = $least
print least_margin_mv
.endc
.end

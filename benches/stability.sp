neesa stability: loop gain with the clock frozen in each phase, middlebrook double injection
.include benches/fixture_loop.spice

.tran 0.1n 350n
.save v(jp) v(jn) vampp#branch vampn#branch veinjp#branch veinjn#branch v(vdd) v(vcm) v(outp) v(outn) v(cmc) v(xp) v(xn) v(xring.xsampler.plate_p) v(xring.xsampler.plate_n)

.control
* least margins over the three inputs
set pm_sample_least = 1000
set pm_hold_least = 1000
set pm_cm_sample_least = 1000
set pm_cm_hold_least = 1000

* inputs of 0, +0.6 and -0.6 V differential, each leg half of it
foreach leg 0 0.3 -0.3
  let sign_leg = -1*($leg)
  alter vsigp dc = $leg
  alter vsign dc = $&sign_leg

  * clocked settling, freeze instants mid-tracking and at the end of the hold
  if $?vdd_level
    alter @vclk[pulse] = [ $vdd_level 0 25n 0.2n 0.2n 24.8n 50n ]
  end
  alter rksp 1e15
  alter rksn 1e15
  alter rkcp 1e15
  alter rkcn 1e15

  * free steps through the lead-in, then the 0.1 ns limit over the last period, which holds both
  * freeze instants; delete all clears the stop, which would otherwise fire again on resume
  set nostepsizelimit
  stop when time > 300n
  tran 0.1n 350n
  unset nostepsizelimit
  delete all
  resume

  let sense_p = v(outp) - v(cmc)
  let sense_n = v(outn) - v(cmc)
  let samp_p = v(xring.xsampler.plate_p) - v(xn)
  let samp_n = v(xring.xsampler.plate_n) - v(xp)
  let outcm = (v(outp) + v(outn))/2 - v(vcm)
  let outd = v(outp) - v(outn)
  meas tran vdd_level find v(vdd) at=300n
  meas tran sense_p1 find sense_p at=312n
  meas tran sense_n1 find sense_n at=312n
  meas tran tran_cm1 find outcm at=312n
  meas tran tran_diff1 find outd at=312n
  meas tran sense_p2 find sense_p at=349.5n
  meas tran sense_n2 find sense_n at=349.5n
  meas tran samp_p2 find samp_p at=349.5n
  meas tran samp_n2 find samp_n at=349.5n
  meas tran tran_cm2 find outcm at=349.5n
  meas tran tran_diff2 find outd at=349.5n
  set vdd_level = "$&vdd_level"
  set sense_p1 = "$&sense_p1"
  set sense_n1 = "$&sense_n1"
  set sense_p2 = "$&sense_p2"
  set sense_n2 = "$&sense_n2"
  set samp_p2 = "$&samp_p2"
  set samp_n2 = "$&samp_n2"
  set tran_cm1 = "$&tran_cm1"
  set tran_diff1 = "$&tran_diff1"
  set tran_cm2 = "$&tran_cm2"
  set tran_diff2 = "$&tran_diff2"

  * clock held high (1) or low (0)
  foreach tracking 1 0
    * in tracking the sense capacitors float, in hold the sampling capacitors too
    if $tracking
      alter @vclk[pulse] = [ $vdd_level $vdd_level 25n 0.2n 0.2n 24.8n 50n ]
      alter vksp dc = $sense_p1
      alter vksn dc = $sense_n1
      set tran_cm = $tran_cm1
      set tran_diff = $tran_diff1
      set phase = sample
    else
      alter @vclk[pulse] = [ 0 0 25n 0.2n 0.2n 24.8n 50n ]
      alter vksp dc = $sense_p2
      alter vksn dc = $sense_n2
      alter vkcp dc = $samp_p2
      alter vkcn dc = $samp_n2
      alter rkcp 1e9
      alter rkcn 1e9
      set tran_cm = $tran_cm2
      set tran_diff = $tran_diff2
      set phase = hold
    end
    alter rksp 1e9
    alter rksn 1e9

    * the op must land within 10 mV (common mode) and 1 mV (difference) of the transient
    op
    let op_cm_error = abs((v(outp) + v(outn))/2 - v(vcm) - $tran_cm)
    let op_diff_error = abs(v(outp) - v(outn) - $tran_diff)
    print op_cm_error op_diff_error
    set op_cm = "$&op_cm_error"
    set op_diff = "$&op_diff_error"

    * differential (-1) and common-mode (+1) loops
    * only the zero-input differential sweeps feed the datasheet, so the others take ten points a
    * decade up to 1 GHz, which moves the margin by less than 0.15 degrees
    foreach mode -1 1
      set sweep = "dec 10 1k 1g"
      if $leg = 0
        if $mode < 0
          set sweep = "dec 20 1k 10g"
        end
      end
      alter veinjp ac = 1
      alter veinjn ac = $mode
      ac $sweep
      let tv = -(v(jp) + $mode*v(jn))/(v(outp) + $mode*v(outn))
      set tv_vector = "{$curplot}.tv"
      alter veinjp ac = 0
      alter veinjn ac = 0
      alter iinjp ac = 1
      alter iinjn ac = $mode
      ac $sweep
      alter iinjp ac = 0
      alter iinjn ac = 0
      let ti = (i(vampp) + $mode*i(vampn))/(i(veinjp) + $mode*i(veinjn))
      let loop = ($tv_vector*ti - 1)/($tv_vector + ti + 2)
      let loop_db = db(loop)
      let loop_phase = 180/pi*cph(loop)

      * op_ok is 2 only with both errors inside their limits, otherwise the gate falls through zero
      let op_ok = (0.01 - $op_cm)/abs(0.01 - $op_cm) + (0.001 - $op_diff)/abs(0.001 - $op_diff)
      let op_gate = (real(frequency) - 2e3)*(op_ok - 1)
      meas ac op_valid when op_gate=0 rise=1
      meas ac gain_db find loop_db at=1e5
      meas ac ugf_hz when loop_db=0
      meas ac crossing_phase find loop_phase when loop_db=0
      let pm_deg = 180 + crossing_phase + 0*op_valid
      echo input $leg phase $phase mode $mode
      print pm_deg gain_db ugf_hz

      * differential loop gain at zero input for the datasheet, one file a phase
      if $leg = 0
        if $mode < 0
          set wr_singlescale
          set wr_vecnames
          wrdata stability_loop_{$phase}.txt loop_db loop_phase
        end
      end

      * keep the least margin of this loop
      if $mode < 0
        if $tracking
          if pm_deg < $pm_sample_least
            set pm_sample_least = "$&pm_deg"
          end
        else
          if pm_deg < $pm_hold_least
            set pm_hold_least = "$&pm_deg"
          end
        end
      else
        if $tracking
          if pm_deg < $pm_cm_sample_least
            set pm_cm_sample_least = "$&pm_deg"
          end
        else
          if pm_deg < $pm_cm_hold_least
            set pm_cm_hold_least = "$&pm_deg"
          end
        end
      end
    end
  end
end

let pm_sample_deg = $pm_sample_least
let pm_hold_deg = $pm_hold_least
let pm_cm_sample_deg = $pm_cm_sample_least
let pm_cm_hold_deg = $pm_cm_hold_least
print pm_sample_deg pm_hold_deg pm_cm_sample_deg pm_cm_hold_deg
.endc
.end

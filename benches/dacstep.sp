Kedlo DAC adjacent-code frequency step, both bands
* The core is spelled out leaf by leaf (as in kedlo_core and kedlo) so that a 0 V source can sense
* the DAC output current on its way into the ring.

* supply and pins
vsupply vdd 0 {vdd}
vref ref_source 0 pulse(0 {vdd} 0 50p 50p 1.715n 3.529n)
rref ref_source ref_in 50
vrf rf_source 0 0
rrf rf_source rf_in 50
vinj inj_en 0 0
vdiv div_en 0 0
vband band 0 0
* code pins from one swept value, so the code sweep is a single DC analysis
vcode code_value 0 0.5
bcode5 code5 0 v={vdd}*(floor(v(code_value)/32) - 2*floor(v(code_value)/64))
bcode4 code4 0 v={vdd}*(floor(v(code_value)/16) - 2*floor(v(code_value)/32))
bcode3 code3 0 v={vdd}*(floor(v(code_value)/8) - 2*floor(v(code_value)/16))
bcode2 code2 0 v={vdd}*(floor(v(code_value)/4) - 2*floor(v(code_value)/8))
bcode1 code1 0 v={vdd}*(floor(v(code_value)/2) - 2*floor(v(code_value)/4))
bcode0 code0 0 v={vdd}*(floor(v(code_value)/1) - 2*floor(v(code_value)/2))

* core
xbias vdd 0 vbp bias
xdac vdd 0 vbp code5 code4 code3 code2 code1 code0 dac_out dac
vdac_sense dac_out vring 0
xring vdd 0 vring inj s0p s0n s1p s1n s2p s2n s3p s3n t0p t0n t1p t2p t2n ring
xbank vdd 0 band s0p s0n s1p s1n s2p s2n s3p s3n band_bank

* ring loads
xpulse vdd 0 vring ref_in band inj_en inj ref_clk pulse_gen
xmixi vdd 0 t0p t0n rf_in bb_ip bb_in mixer
xmixq vdd 0 t2p t2n rf_in bb_qp bb_qn mixer
xdiv vdd 0 t1p div_en div_out prescaler
cdiv div_out 0 5f
cclk ref_clk 0 5f

* Holds vring at the running ring's average voltage during the DC sweep only. A ring at its DC point
* sits near vdd, which pushes the DAC units into triode and would misstate every step.
vhold hold 0 0.9
rhold vring hold 1e12

.ic v(s0p)={vdd} v(s0n)=0
.csparam supply = {vdd}

.control
set num_threads=1

* free-running runs at two codes in each band: frequency, DAC current and vring averaged over the same
* window. The reference runs mid band, as calibration steps the code at a fixed reference rate. A phase
* reads once the DAC has settled within 0.1% from the ring's start or a code step (dacsettle); the
* ring's start kicks the DAC current by up to 70%. A band change at a fixed code halves or doubles the
* reference rate with the frequency, so vring hardly moves and that phase starts sooner.
let start_settle = 60e-9
let step_settle = 70e-9
let band_settle = 20e-9
let lower_code = 2
let upper_code = 61
let frequency = vector(4)
let run_current = vector(4)
let run_vring = vector(4)
let phase_band = vector(4)
let phase_code = vector(4)
compose phase_band values 0 1 1 0
compose phase_code values 2 2 61 61
let swing_ok = 1
let phase_end = 0
let phase = 0
while phase lt 4
  let band_now = phase_band[phase]
  let code = phase_code[phase]
  let run = 2*band_now + (code gt 2)
  if band_now eq 0
    alter vband dc=0
    alter @vref[pulse] = [ 0 $&supply 0 50p 50p 3.479n 7.059n ]
    let read = 40e-9
  else
    alter vband dc=$&supply
    alter @vref[pulse] = [ 0 $&supply 0 50p 50p 1.715n 3.529n ]
    let read = 20e-9
  end
  if code gt 2
    let read = 0.7*read
  end
  let code_point = code + 0.5
  alter vcode dc=$&code_point

  * about eight cycles at the slowest corner
  let settled = phase_end + step_settle
  if phase eq 0
    let settled = start_settle
  else
    if code eq phase_code[phase - 1]
      let settled = phase_end + band_settle
    end
  end
  let phase_end = settled + read
  delete all
  stop when time > $&phase_end
  if phase eq 0
    * delete all clears save entries too, so the vectors to keep are named here, after it
    save s0p vring vdac_sense#branch
    tran 15p 2u 0 15p
  else
    resume
  end
  meas tran ring_average avg v(vring) from=$&settled to=$&phase_end
  let half = ring_average/2
  let period = -1
  let t_first = -1
  let t_last = -1
  let top = 0
  let bottom = supply
  meas tran t_first when v(s0p)=$&half rise=2 td=$&settled
  meas tran t_last when v(s0p)=$&half rise=6 td=$&settled
  meas tran top max v(s0p) from=$&settled to=$&phase_end
  meas tran bottom min v(s0p) from=$&settled to=$&phase_end
  if t_first > 0
    if t_last > t_first
      let period = (t_last - t_first)/4
      meas tran current_average avg vdac_sense#branch from=$&t_first to=$&t_last
      meas tran vring_average avg v(vring) from=$&t_first to=$&t_last
    end
  end
  if period <= 0
    let swing_ok = 0
  else
    let frequency[run] = 1/period
    let run_current[run] = abs(current_average)
    let run_vring[run] = vring_average
  end
  if top < 0.9*ring_average
    let swing_ok = 0
  end
  if bottom > 0.1*ring_average
    let swing_ok = 0
  end
  let phase = phase + 1
end

* the DC sweep has no time, so the stop conditions go first
delete all
destroy all

* DAC current over codes 0 to 63 in each band, at half-integer sweep values, vring held at the band's average
let current = vector(128)
alter rhold resistance=1e-3
foreach band 0 1
  let first = 2*$band
  let held = (run_vring[first] + run_vring[first + 1])/2
  alter vhold dc=$&held
  dc vcode 0.5 63.5 1
  let band_current = abs(i(vdac_sense))
  let offset = 64*$band
  let index = 0
  while index < 64
    let const.current[offset + index] = band_current[index]
    let index = index + 1
  end
  destroy all
end

* linear f(I) through the two runs, then the largest step magnitude
let max_step_pct = 1000
if swing_ok = 1
  let max_step_pct = 0
  foreach band 0 1
    let first = 2*$band
    let offset = 64*$band
    let f_lower = frequency[first]
    let f_upper = frequency[first + 1]
    let gain = (f_upper - f_lower)/(run_current[first + 1] - run_current[first])
    let band_current = current[offset, offset + 63]
    let f_code = f_lower + gain*(band_current - run_current[first])
    let step = 100*abs(f_code[1,63] - f_code[0,62])/f_code[0,62]
    if maximum(step) > max_step_pct
      let max_step_pct = maximum(step)
    end
    if gain <= 0
      let max_step_pct = 1000
    end
  end
end
echo max_step_pct = $&max_step_pct
.endc

.end

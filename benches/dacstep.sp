Kedlo DAC adjacent-code frequency step, both bands
* The core is spelled out leaf by leaf (as in kedlo_core and kedlo) so that a 0 V source can sense
* the DAC output current on its way into the ring.

* supply and pins
vsupply vdd 0 {vdd}
vref ref_source 0 0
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
xdac vdd 0 vbp code5 code4 code3 code2 code1 code0 iout dac
vdac_sense iout ictl 0
xring vdd 0 ictl injp injn vcn vcp s0p s0n s1p s1n s2p s2n s3p s3n ring
xbank vdd 0 band s0p s0n s1p s1n s2p s2n s3p s3n band_bank

* ring loads
xpulse vdd 0 ref_in band inj_en vcn vcp injp injn ref_clk pulse_gen
xmixi vdd 0 s0p s0n rf_in bb_ip bb_in mixer
xmixq vdd 0 s2p s2n rf_in bb_qp bb_qn mixer
xdiv vdd 0 s1p div_en div_out prescaler

.ic v(s0p)={vdd} v(s0n)=0
.csparam supply = {vdd}

.control
set num_threads=1
save s0p vdac_sense#branch

* DAC current over codes 0 to 63, at half-integer sweep values
dc vcode 0.5 63.5 1
let current = abs(i(vdac_sense))
setplot const
let current = dc1.current
destroy all

* free-running frequency at two codes in each band
let lower_code = 2
let upper_code = 61
let frequency = vector(4)
let swing_ok = 1
let run = 0
let half = supply/2
foreach band 0 1
  if $band = 0
    alter vband dc=0
    let base_stop = 30e-9
  else
    alter vband dc=$&supply
    let base_stop = 15e-9
  end
  foreach code 2 61
    let code_point = $code + 0.5
    alter vcode dc=$&code_point

    * about eight cycles at the slowest corner
    let stop = base_stop
    if $code > 2
      let stop = 0.7*base_stop
    end
    let window_start = stop/3
    tran 15p $&stop 0 15p
    let period = -1
    let top = 0
    let bottom = supply
    meas tran period trig v(s0p) val=$&half rise=3 targ v(s0p) val=$&half rise=7
    meas tran top max v(s0p) from=$&window_start to=$&stop
    meas tran bottom min v(s0p) from=$&window_start to=$&stop
    if period <= 0
      let swing_ok = 0
    else
      let frequency[run] = 4/period
    end
    if top < 0.9*supply
      let swing_ok = 0
    end
    if bottom > 0.1*supply
      let swing_ok = 0
    end
    let run = run + 1
    destroy all
  end
end

* linear f(I) through the two runs, then the largest relative step; a falling step counts by its size
let max_step_pct = 1000
if swing_ok = 1
  let max_step_pct = 0
  foreach band 0 1
    let first = 2*$band
    let f_lower = frequency[first]
    let f_upper = frequency[first + 1]
    let gain = (f_upper - f_lower)/(current[upper_code] - current[lower_code])
    let f_code = f_lower + gain*(current - current[lower_code])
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

Kedlo DAC current settling into the running ring, from the ring's start and after a one-LSB step
.param step_ns = 250 stop_ns = 400
.csparam supply = {vdd}
.csparam step_at = {step_ns*1e-9}
.csparam stop_at = {stop_ns*1e-9}

vsupply vdd 0 {vdd}
vref ref_source 0 0
rref ref_source ref_in 50
vrf rf_source 0 0
rrf rf_source rf_in 50
vinj inj_en 0 0
vdiv div_en 0 0
vband band 0 {vdd}

* code 31 from the start, code 32 from step_ns: the one-LSB step that moves every switch
vcode5 code5_source 0 pwl(0 0 {step_ns*1n} 0 {step_ns*1n + 0.1n} {vdd})
rcode5 code5_source code5 1k
vcode4 code4_source 0 pwl(0 {vdd} {step_ns*1n} {vdd} {step_ns*1n + 0.1n} 0)
rcode4 code4_source code4 1k
vcode3 code3_source 0 pwl(0 {vdd} {step_ns*1n} {vdd} {step_ns*1n + 0.1n} 0)
rcode3 code3_source code3 1k
vcode2 code2_source 0 pwl(0 {vdd} {step_ns*1n} {vdd} {step_ns*1n + 0.1n} 0)
rcode2 code2_source code2 1k
vcode1 code1_source 0 pwl(0 {vdd} {step_ns*1n} {vdd} {step_ns*1n + 0.1n} 0)
rcode1 code1_source code1 1k
vcode0 code0_source 0 pwl(0 {vdd} {step_ns*1n} {vdd} {step_ns*1n + 0.1n} 0)
rcode0 code0_source code0 1k

* core, leaf by leaf so that a 0 V source senses the DAC current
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

.ic v(s0p)={vdd} v(s0n)=0
.save s0p vring vbp vdac_sense#branch

.control
set num_threads=1
tran 10p $&stop_at 0 20p

* DAC current averaged over each ring cycle, from rising crossings of s0p at half vring
meas tran ring_mid avg v(vring) from=$&step_at to=$&stop_at
let half = ring_mid/2
let cycles = 800
let cycle_end = vector(cycles)
let cycle_current = vector(cycles)
let count = 0
let previous = -1
let crossing = 1
let done = 0
let last_rise = -1
meas tran last_rise when v(s0p)=$&half rise=LAST
if last_rise < 0
  let done = 1
end
while done = 0
  meas tran t_cross when v(s0p)=$&half rise=$&crossing
  if previous > 0
    meas tran cycle_average avg vdac_sense#branch from=$&previous to=$&t_cross
    let cycle_end[count] = t_cross
    let cycle_current[count] = abs(cycle_average)
    let count = count + 1
  end
  let previous = t_cross
  let crossing = crossing + 1
  if t_cross >= last_rise
    let done = 1
  end
  if count >= cycles
    let done = 1
  end
end

* final values over the last 20 ns of each phase, then the last cycle outside 0.1%
let before_start = step_at - 20e-9
let after_start = stop_at - 20e-9
meas tran final_start avg vdac_sense#branch from=$&before_start to=$&step_at
meas tran final_step avg vdac_sense#branch from=$&after_start to=$&stop_at
let final_start = abs(final_start)
let final_step = abs(final_step)
let start_settle_ns = 10000
let step_settle_ns = 10000
let peak_start_pct = 0
let peak_step_pct = 0
if count > 20
  let start_settle_ns = 0
  let step_settle_ns = 0
  let index = 0
  while index < count
    let t_end = cycle_end[index]
    if t_end < step_at
      let error = 100*(cycle_current[index] - final_start)/final_start
      if abs(error) > 0.1
        let start_settle_ns = t_end*1e9
      end
      if abs(error) > abs(peak_start_pct)
        let peak_start_pct = error
      end
    else
      let error = 100*(cycle_current[index] - final_step)/final_step
      if t_end > step_at + 2e-9
        if abs(error) > 0.1
          let step_settle_ns = (t_end - step_at)*1e9
        end
        if abs(error) > abs(peak_step_pct)
          let peak_step_pct = error
        end
      end
    end
    let index = index + 1
  end
end
let cycle_count = count
let current_31_ua = 1e6*final_start
let current_32_ua = 1e6*final_step
echo cycle_count = $&cycle_count
echo current_31_ua = $&current_31_ua
echo current_32_ua = $&current_32_ua
echo peak_start_pct = $&peak_start_pct
echo peak_step_pct = $&peak_step_pct
echo start_settle_ns = $&start_settle_ns
echo step_settle_ns = $&step_settle_ns
.endc

.end

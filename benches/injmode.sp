Kedlo free-running frequency with inj_en low and high, whole IP, reference running
.include $ROOT/spice/kedlo_core.spice
.include $ROOT/spice/kedlo.spice

* supply and pins
vsupply vdd 0 {vdd}
vref ref_source 0 pulse(0 {vdd} 0 50p 50p 1.715n 3.529n)
rref ref_source ref_in 50
vrf rf_source 0 0
rrf rf_source rf_in 50
vinj inj_drive 0 0
rinj inj_drive inj_en 1k
cinj inj_en 0 100f
vdiv div_en 0 0
vband band 0 {vdd}
* code 32
vcode5 code5 0 {vdd}
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

xk vdd 0 ref_in band code5 code4 code3 code2 code1 code0 inj_en div_en div_out ref_clk
+ rf_in bb_ip bb_in bb_qp bb_qn kedlo
cdiv div_out 0 5f
cclk ref_clk 0 5f

* The injection gates inside the IP are held at vss, so the ring runs free in both modes and only
* what inj_en itself changes (pulse generator, replica, buffers) can move its frequency. The pulse
* driver then works into this source, whose current shows whether the pulse is there.
vhold xk.inj 0 0

.ic v(xk.s0p)={vdd} v(xk.s0n)=0
.csparam supply = {vdd}

.control
set num_threads=1
let half = supply/2
let shift_pct = 1000
let worst = 0
let ok = 1

* One run: high band with a 283.33 MHz reference, then low band with 141.67 MHz, 24 LO cycles
* (8 reference periods) with inj_en low and then high in each. The first window opens once the DAC
* has settled within 0.1% from the ring's start (dacsettle). The band change halves the reference
* rate with the frequency, so the ring and the replica draw the same charge per second and vring
* hardly moves. inj_en moves no code, so its windows follow after the 1 kohm and 100 fF edge.
let start_settle = 60n
let band_settle = 20n
let enable_settle = 5n
let frequency = vector(4)
let pulse_peak = vector(4)
let phase_end = 0
let phase = 0
while phase lt 4
  let band_now = 1
  let read = 60n
  if phase ge 2
    let band_now = 0
    let read = 120n
  end
  let enable = phase - 2*floor(phase/2)
  let settled = phase_end + enable_settle
  if phase eq 0
    let settled = start_settle
  end
  if phase eq 2
    let settled = phase_end + band_settle
    alter vband dc = 0
    alter @vref[pulse] = [ 0 $&supply 0 50p 50p 3.479n 7.059n ]
  end
  let level_enable = enable*supply
  alter vinj dc = $&level_enable
  let phase_end = settled + read
  delete all
  stop when time > $&phase_end
  if phase eq 0
    * delete all clears save entries too, so the vectors to keep are named here, after it
    save v(xk.xmixi.gp) i(vhold)
    tran 10p 2u 0 10p
  else
    resume
  end
  let t_first = -1
  let t_last = -1
  let peak = 0
  let dip = 0
  meas tran t_first when v(xk.xmixi.gp)=$&half rise=1 td=$&settled
  meas tran t_last when v(xk.xmixi.gp)=$&half rise=25 td=$&settled
  meas tran peak max i(vhold) from=$&settled to=$&phase_end
  meas tran dip min i(vhold) from=$&settled to=$&phase_end
  if abs(dip) gt abs(peak)
    let peak = dip
  end
  if t_first gt settled and t_last gt t_first and t_last lt phase_end
    let frequency[phase] = 24/(t_last - t_first)
  else
    let ok = 0
  end
  let pulse_peak[phase] = peak
  let peak_ua = peak*1e6
  echo "phase $&phase: pulse current peak $&peak_ua uA"
  let phase = phase + 1
end

* the pulse must be there with inj_en high (about 0.4 mA into vhold at tt) and absent with it low,
* where the reference still couples about 10 uA through the gate
let index = 0
while index lt 4
  let enable = index - 2*floor(index/2)
  if enable eq 1 and abs(pulse_peak[index]) lt 100u
    let ok = 0
  end
  if enable eq 0 and abs(pulse_peak[index]) gt 40u
    let ok = 0
  end
  let index = index + 1
end

if ok
  foreach band 1 0
    let first = 2*(1 - $band)
    let mhz_off = frequency[first]/1e6
    let mhz_on = frequency[first + 1]/1e6
    let shift = 100*abs(mhz_on - mhz_off)/mhz_off
    if shift gt worst
      let worst = shift
    end
    echo "band $band: $&mhz_off MHz with inj_en low, $&mhz_on MHz with inj_en high"
  end
  let shift_pct = worst
else
  echo "error: no full-swing LO in a window, or the pulse follows no inj_en level"
end
echo "shift_pct = $&shift_pct"
.endc

.end

Kedlo free-running frequency at codes 2 and 61 in both bands, and 32 for the spread table
.param spread=0
.csparam spread={spread}
.include $ROOT/spice/kedlo_core.spice
.include $ROOT/spice/kedlo.spice

vsupply vdd 0 {vdd}
* the reference runs as in calibration, injection off; each phase sets its rate
vrefsrc ref_src 0 pulse(0 {vdd} 0 50p 50p 1.825n 3.75n)
rref ref_src ref_in 50
vrfsrc rf_src 0 0
rrf rf_src rf_in 50
vband band 0 {vdd}
vinj inj_en 0 0
vdiv div_en 0 0
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 1.2
vcode0 code0 0 0

xip vdd 0 ref_in band code5 code4 code3 code2 code1 code0 inj_en div_en div_out ref_clk
+ rf_in bb_ip bb_in bb_qp bb_qn kedlo
cdiv div_out 0 5f
cclk ref_clk 0 5f

.ic v(xip.s0p)={vdd} v(xip.s0n)=0
.csparam vdd={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vhigh = vdd
let level = 0.5*vdd
let top = 0.9*vdd
let bottom = 0.1*vdd

* One run through both bands. Each code is read with the reference at the rate that calibration
* judges it against: code 2 at the band's bottom, 61 at its top, 32 mid band. The replica draws
* from vring in proportion to that rate. A phase reads only once the DAC has settled within 0.1%
* from the ring's start or from a code step (dacsettle). A band change at a fixed code halves the
* reference rate with the frequency, so the ring and the replica draw the same charge per second
* and vring hardly moves, which lets that phase start sooner.
let start_settle = 60n
let step_settle = 70n
let band_settle = 20n
let phases = 4
let phase_band = vector(6)
let phase_code = vector(6)
compose phase_band values 1 0 0 1 0 0
compose phase_code values 2 2 61 61 0 0
if spread eq 1
  let phases = 6
  compose phase_band values 1 0 0 1 1 0
  compose phase_code values 2 2 32 32 61 61
end

let phase_end = 0
let phase = 0
while phase lt phases
  let band_now = phase_band[phase]
  let code = phase_code[phase]
  set name = high
  let cycles = 5
  let read = 20n
  let frequency = 283.333e6
  if code eq 2
    let frequency = 266.667e6
  end
  if code eq 61
    let frequency = 300e6
  end
  if band_now eq 0
    set name = low
    let cycles = 4
    let read = 30n
    let frequency = frequency/2
  end
  let band_level = band_now*vhigh
  alter vband dc = $&band_level
  let ref_period = 1/frequency
  let ref_width = 0.5*ref_period - 50p
  alter @vrefsrc[pulse] = [ 0 $&vhigh 0 50p 50p $&ref_width $&ref_period ]
  alter vcode5 dc = floor(code/32)*vhigh
  alter vcode4 dc = (floor(code/16) - 2*floor(code/32))*vhigh
  alter vcode3 dc = (floor(code/8) - 2*floor(code/16))*vhigh
  alter vcode2 dc = (floor(code/4) - 2*floor(code/8))*vhigh
  alter vcode1 dc = (floor(code/2) - 2*floor(code/4))*vhigh
  alter vcode0 dc = (code - 2*floor(code/2))*vhigh
  let settled = phase_end + step_settle
  if phase gt 0
    if code eq phase_code[phase - 1]
      let settled = phase_end + band_settle
    end
  else
    let settled = start_settle
  end
  let phase_end = settled + read
  delete all
  stop when time > $&phase_end
  if phase eq 0
    * delete all clears save entries too, so the vectors to keep are named here, after it
    save xip.t0p xip.s0p
    tran 20p 2u
  else
    resume
  end

  * full swing at the restored tap over the window, which must close inside the phase
  let t_start = -1
  let t_end = -1
  let last = 1 + cycles
  meas tran t_start when v(xip.t0p)=$&level rise=1 td=$&settled
  meas tran t_end when v(xip.t0p)=$&level rise=$&last td=$&settled
  let ok = (t_start gt settled) and (t_end gt t_start) and (t_end lt phase_end)
  if ok
    meas tran swing_max max v(xip.t0p) from=$&t_start to=$&t_end
    meas tran swing_min min v(xip.t0p) from=$&t_start to=$&t_end
    let ok = (swing_max gt top) and (swing_min lt bottom)
  end
  if ok
    let mhz = cycles/(t_end - t_start)/1e6
    echo "{$name}_code{$&code}_mhz = $&mhz"
  else
    echo "{$name}_code{$&code}: no full-swing oscillation in the window"
  end
  let phase = phase + 1
end
wrdata tuning.txt v(xip.t0p) v(xip.s0p)
.endc
.end
